Design review
=============

The plan was read against the specification by reviewers who had no part in
it, each looking for one kind of failure, and later read a second time for
cases that the first reading missed. The first lane on transistors was then
reviewed with its block benches rerun and its netlists read, which gave the
findings R1 to R11. The table keeps every finding that held, the fix now in
the design, and the test or run that covers it. "Exists" says whether that
test runs today; a finding whose test does not exist yet stays open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - A 5-bit trim cannot give both the corner range and a 2.5% step. Sized
       for the step, the ss code needs 34 to 38 and the search stops at 31,
       so calibration fails at ss and the cells stay high impedance.
     - serious
     - 7-bit ``zpu`` and ``zpd``. The 800 ohm code stays at least 8 codes
       from each end at every corner and rspread end, and one step moves a
       leg by at most 2.5%.
     - Rows ``trim_spare`` and ``trim_step`` (model bench, transistor sweep
       of both legs over every code at both rspread ends, at tt, ss and ff);
       ``zcal`` at every corner.
     - yes
   * - 2
     - Comparator offset eats the spare codes. A 2.5% step is 4.2 mV at the
       compare node at ss, and an 8 to 16 fin input pair has a sigma of 11 to
       15 mV, so one of two swapped searches ends at the top code.
     - serious
     - The StrongARM gets an offset trim of steps of at most 1 mV and a
       range of at least four sigma (see R6), found first with both inputs
       on the reference.
     - ``zcal`` prints the trim code and both search codes of every seed;
       logic bench cases ``offset_plus_4sigma`` and ``offset_minus_4sigma``;
       ``zout`` over 8 seeds; ``blk_comparator_mismatch`` (8 fixed seeds a
       corner, none at an end of the trim).
     - yes
   * - 3
     - The search truncates, and the pull-up is matched to a pull-down copy
       that is already quantised, so the pull-up reaches 55.2 to 55.9 ohm at
       ff.
     - serious
     - A half-unit finger is on in the replica during each search, and the
       pull-up budget carries both legs' quantisation and mismatch. See A1
       below for the rounding rule this needs.
     - ``zout_model`` (Rref swept over two steps at ss and ff); ``zout`` with
       both legs for every seed.
     - yes
   * - 4
     - The 32:16 to 16:8 handoff was launched and captured on the same c1
       edge, so the bit order differed between ss and ff.
     - serious
     - The logic launches on the rising edge of c1 and the 16:8 stage
       captures on the falling edge, 320 ps later. Bridge thresholds sit at
       vdd/2 and every bridge and cosimulation delay is set.
     - ``timing_margin`` (model bench, from the latch-tree deck with setup
       and hold taken at its own corner) including the handoff; ``prbs7`` at
       every corner.
     - yes
   * - 5
     - A single bench inverter between each cosimulation output and the latch
       tree inverts every bit, and the complement of PRBS7 is no shift of it.
     - minor
     - A bench buffer of two inverters. The measurement never searches over
       polarity.
     - Measurement unit test where an inverted stream must report errors;
       cosimulation test where a single inverter fails every bit;
       ``prbs7_tt``.
     - yes
   * - 6
     - Presets with high-impedance cells give Zout = 800/(16 - h), 57.1 ohm
       for h = 2, and return loss under 10 dB at ss.
     - minor
     - High impedance is for idle only. A preset holds pre and post counts
       and every other cell carries main data; a preset out of range is
       refused.
     - Driver bench prints Zout and return loss of every preset at ss;
       logic bench case ``presets``; the model's driver asserts the preset
       rule.
     - yes
   * - 7
     - The clock check counted word clocks, which stop with ck0, and a
       missing ck90 or ck270 changed nothing the logic sampled.
     - minor
     - Three phase monitors sampled on cw; a phase that does not toggle in
       32 word clocks sets clock fault. See A2 below for the monitor ratio.
     - Logic bench cases ``missing_ck90``, ``missing_ck180`` and
       ``missing_ck270``, with the monitors at their true rate;
       ``blk_monitor`` divides by exactly 32 from four start states.
     - yes
   * - 8
     - The flow, run twice for its fault, made CI about 40 minutes.
     - minor
     - The constraints fault runs on a short synthesis and OpenSTA bench;
       each bench prints its CPU time.
     - CI log with each bench's CPU time (``tools/tura/cpu_report.py``
       after ``signoff run``).
     - yes
   * - A1
     - With the half-unit finger on during the search, the search keeps the
       largest code that is still too weak at code plus one half. For an
       ideal code of 50.4 it keeps 49, not 50. The error is 0.5 to 1.5 codes,
       always weak, so the pull-up can reach about 57 ohm at a 2.5% step.
     - serious
     - After the end-of-range check the logic stores the found code plus
       one, and the pull-down copy uses that final code, half finger off,
       during the pull-up search.
     - Logic bench cases ``fractional_code_504`` and ``fractional_code_506``;
       the planted fault ``tests/faults/sar_keeps_bit.patch`` must fail
       ``logic_failures``; ``zout_model`` and ``zout``.
     - yes
   * - A2
     - Each phase monitor divides its phase by 2, to 3.125 GHz, and cw is
       exactly four monitor periods, so every cw edge samples the same point
       of the monitor and sees no toggle. Clock fault is set with every
       phase healthy.
     - serious
     - Each monitored phase is divided by 32 and synchronised to cw, which
       gives about 16 toggles in 32 word clocks. The logic bench drives the
       monitor inputs at that true rate.
     - Logic bench: ``bring_up`` with every phase present (no fault) and the
       three ``missing_ck`` cases (fault); ``blk_monitor``.
     - yes
   * - A3
     - The routed logic adds clock-tree, clock-to-output and buffer delay to
       the 320 ps c1 handoff, while the lane and timing_margin see the
       cosimulation's few picoseconds. An ordinary output constraint to the
       next rising edge passes a 350 ps path that lands 30 ps after capture.
     - serious
     - The SDC constrains data[15:0] to the c1 falling edge at the latch
       tree, with the setup and hold of ``blk_latch_tree`` at ss and ff and a
       10 ps margin, so the flow's slack at its slow and fast corners judges
       the routed handoff. ``timing_margin`` keeps the cosimulation's delays,
       because benches share no results.
     - ``constraints`` bench; ``flow`` bench with rows ``handoff_setup`` and
       ``handoff_hold`` (margin of the routed ``data_o`` paths over the 16:8
       setup and hold, at least 10 ps at slow and fast).
     - yes
   * - A4
     - The lane runs only its preset. If the pre-cursor mux were wired to
       s[k+2], or took s[0] from the wrong group in slot 3, a preset with few
       or no pre cells would still pass every row.
     - minor
     - The lane decides the bits at the pre, main and post mux outputs and
       adds every pre[n] that differs from main[n+1] and every post[n] that
       differs from main[n-1] to ``lane.errors``.
     - ``prbs7_tt`` (tap check in the lane); unit tests of the tap check
       with a pre stream two UI ahead, post equal to main, and the two
       swapped.
     - yes
   * - R1
     - The quarter-rate mux did not settle at ss. Every node from its NAND4
       to q had 15 to 20.5 ps edges, slots spread from 31.8 to 46.5 ps, and
       charge left on the NAND4 stack made a pulse's width depend on the bits
       before it. The lane's eye at ss was closed (-22 mV, 10 errors).
     - serious
     - A new mux: NAND2 and NOR2 slot pulses drive pass gates onto a true and
       a complement bus, so no node holds stacked charge, and every node that
       carries a 40 ps pulse is sized for it at ss.
     - Project rows ``mux_slot_min``, ``mux_slot_max``, ``mux_edge``,
       ``mux_skew`` and ``mux_delay`` (``blk_mux``, PRBS7 with isolated ones
       and zeros, at every corner); ``prbs7`` and ``eye_height_ss``.
     - yes
   * - R2
     - A selected driver pin loaded its mux more than an unselected one, so
       the three mux loads changed with the preset. At ss a mux on 2 fF led
       one on 16 fF by 7.5 to 9.5 ps against a 3 ps budget, and the lane's
       tap check, sampling at the eye centre, could not see it.
     - serious
     - Every data pin of the driver cell is buffered inside the cell, so its
       load is the same in every mode.
     - Project row ``tap_spacing`` (``blk_taps``: each tap alone at the pad,
       compared at the same slot boundary, at every corner).
     - yes
   * - R3
     - Dynamic nodes were checked only at ss and 125 C. At fast, 125 C and
       0.665 V a three-sigma one-fin holding device leaks about 14 times
       more, past the 60 mV droop seen at ss.
     - serious (estimate)
     - Crossed corners. Stages 3 to 5 of the phase monitor are static, and
       ``divider_tspc`` has a keeper on x and a two-fin rvt Nn1, which pulls
       x down early in a 160 ps phase against the keeper.
     - Shortest bench of every block at four crossed corners, and held
       benches of the serializer, the word-clock and c1 dividers and the
       phase monitor with a three-sigma holding device (``make crossed``,
       outside CI, Crossed corners, Results). Rows of the crossed
       configuration guard the mended cases.
     - yes, run once outside CI: the serializer (42.0 mV), the word-clock
       divider (1.5 mV) and the phase monitor (37.8 mV) hold at fast,
       125 C, 0.665 V; the c1 divider and the monitor's stage 2 read 25.5
       and 30.1 mV 30 ps into their phase at slow, 125 C, 0.665 V
   * - R4
     - Block benches broke the bench rules: ideal capacitors on the mux
       outputs with the pre mux absent, 10 ps edges into the driver where the
       mux gives 18 ps at ss, an ss margin combined with tt setup and hold,
       and unloaded clock bridges in the lane.
     - serious
     - Every block bench loads its block with its real next stage, is driven
       by its real previous stage and takes setup and hold at its own corner.
     - ``blk_mux`` on retimed streams and 16 driver cells; ``blk_driver_cell``
       fed by the muxes; ``blk_latch_tree`` with setup and hold from its own
       run; the logic's clock pins loaded in the lane; ``timing_margin``.
     - yes
   * - R5
     - De-emphasis at the bit centre was 5.18 dB with four post cells (6.02
       ideal), and five post cells step 2.5 dB, over the 2.3 dB row. Most of
       the loss is the pad settling, not leg compression.
     - serious
     - De-emphasis is measured from the settled levels of the two tap
       states, with the bit-centre value printed beside it; presets stop at
       four post cells.
     - ``deemphasis_max`` and ``deemphasis_step`` on the driver bench at tt,
       with a known-answer test of the measurement
       (``tests/test_driver_bench.py``), and the post-cell fault
       (``driver_post_uninverted``), which must fail ``deemphasis_max``.
     - yes
   * - R6
     - A 5-bit trim of 1 mV steps spans 15.5 mV, but four sigma of an 8- to
       16-fin pair is 42 to 60 mV, so a 2 sigma seed at ss saturates it and
       leaves about 8.7% on the pull-down.
     - serious
     - A 32-fin pair with a 7-bit trim on a second pair (steps 0.65 to
       0.83 mV, range at least 45 mV), a rounding trim search, and a trim
       that ends at either end fails calibration.
     - Logic bench cases ``offset_plus_4sigma``, ``offset_minus_4sigma`` and
       the two rounding cases; ``blk_comparator`` and
       ``blk_comparator_mismatch``; zcal prints the trim code of every seed.
     - yes: zcal runs in CI at tt, ss and ff, and its trim codes over eight
       seeds lie 53 to 85, within one code of the comparator mismatch bench
   * - R7
     - Presets allowed post 0 to 6. Post 5 and 6 step 2.5 and 3.5 dB, and
       pre 2 with post 6 leaves no DC level.
     - serious
     - Post 0 to 4, pre 0 to 3, pre + post at most 6; any other preset is
       refused with a flag and the active one kept.
     - Logic bench case ``presets``; the model's driver asserts the rule.
     - yes
   * - R8
     - The plan's example mux paired even and odd slots in NAND2 stages, but
       a pair node still carries 40 ps return-to-zero pulses for 1x1x.
     - serious
     - No pairing; every node that carries a slot pulse is budgeted for a
       40 ps pulse at ss.
     - ``blk_mux`` with isolated ones and zeros at ss (``mux_edge``,
       ``mux_slot_min``, ``mux_slot_max``).
     - yes
   * - R9
     - Trim codes changed while active leave a leg near code 0 for several
       UI at the 63 to 64 carry, and a failed recalibration from active left
       a working link high impedance.
     - minor
     - Codes change only in idle, wake waits at least 1 ns after a code
       change, and a failed recalibration keeps the old codes and returns to
       idle.
     - Logic bench cases ``recalibration_fails_then_wake`` and
       ``idle_and_wake``, and two checks through every case.
     - yes
   * - R10
     - The CI estimate left out the zcal bench's cost (about 100 CPU-s a
       seed) and the faults' reruns.
     - minor
     - Faults are aimed at the shortest bench that their row reads, and each
       bench prints its CPU time.
     - CI log.
     - yes: zcal takes 374, 371 and 376 CPU-s at tt, ss and ff (eight seeds
       four at a time, schematic, run of 86d9505), the replica fault is aimed
       at ``zout`` on zcal, and the four faults took 241 s together
   * - R11
     - The lane's compared window began exactly at the first PRBS bit at tt.
       A start-up tipped 16 UI later put the reset word inside the window:
       5 errors, with the eye open after them.
     - serious
     - The window begins a stated margin after the far-end data is found to
       be PRBS; the reset word is a PRBS word; each start-up state of the
       dividers and the 32:16 stage is forced in turn at every corner.
     - Lane bench: the window starts 16 bits after the first 48 bits that
       obey the PRBS7 recurrence (``tools/tura/lock.py`` and its tests, which
       include the repeated reset word), and the run allows 64 UI of
       start-up phase; ``prbs7_bits`` at every corner.
       ``blk_latch_tree_startup`` forces the 16 start states at every corner,
       each state its own ngspice run, four at a time (project rows ``startup_order_errors`` and ``startup_spread``, at most
       32 UI of the 64 UI the lane allows).
     - yes

Lane review after the whole specification was met
-------------------------------------------------

The landed lane was read block by block and rerun at ss in copies with one
thing changed at a time: static errors on the bench phases, a sine on the
supply, a threshold mismatch draw on the muxes and phase buffers, and a
lossier channel. That gave R12 to R17, and a rerun of the phasecal bench with
a later logic gave R18.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R12
     - The lane and driver benches copied deck outputs that another bench
       had simulated in the same sign-off run, so the lane's edge
       characterisation at tt came from the driver bench's folder.
     - serious
     - The deck store is gone. Each bench simulates every deck it reads in
       its own folder, and the longest benches start first with worker
       pools inside them.
     - Every bench's command; the CI log prints each bench's CPU time
       (``tools/tura/cpu_report.py``).
     - yes
   * - R13
     - Every bench drove four ideal phases. At ss the set E1 (d_I = +4,
       d_Q = -4, q = +4 ps) cost 0.13 UI of far-end eye width, and the
       model, which knew no phase error, missed the transistor eye height
       by 12 to 87%.
     - serious
     - Phase trims on all four lines, a detector of pair differences and a
       second calibration loop in the logic. The lane and model benches run
       on E1 with the codes that the logic finds.
     - Rows ``eye_width_phase_ss`` and the model agreement rows (lane bench
       on E1), ``phase_residual_model`` and ``phase_cases`` (model bench),
       ``phase_residual`` (phasecal bench).
     - partly: ``eye_width_phase_ss``, the model agreement rows,
       ``phase_residual_model``, ``phase_cases`` and ``phase_residual`` run
       in CI. In the whole run of 47ef343 ``phase_residual`` read 0.848,
       0.689 and 0.581 ps at tt, ss and ff, but ``phase_residual_model``
       missed at ff (6.000 ps, two cases past the trims' range) and stays in
       ``signoff/pending``. The phase buffer fault is written but has no
       ``[[fault]]`` entry, since its run would take CI past its limit
   * - R14
     - The lane supply is an ideal source. A 15 mV sine at 211 MHz cost
       0.06 UI at ss and 40 mV cost 0.18 UI.
     - serious
     - None yet. Supply-induced and random jitter belong in the model and a
       statistical eye, which are not built.
     - None.
     - no: open, because no supply network or jitter model exists to judge
       it against
   * - R15
     - The s0 retime flop had the least data setup in the pre mux (5.3 ps
       at ss, 2.5 ps with doubled wires), no row judged it, and
       ``blk_mux`` overstated it because its s0 flop lacked the held-on pass
       gate of the latch tree.
     - serious
     - ``blk_mux`` clocks s0 through ``held_pass_gate`` as the latch tree
       does, the retime flop is larger, and every stream's setup at every
       mux is printed.
     - Project row ``mux_setup`` (at least 5 ps, every corner);
       ``make wires2x`` shows it with doubled wires.
     - yes: 7.24 ps at ss through the phase buffers with the detector load
       (6a0bc51), 6.94 ps at ss with
       doubled wires (before the phase buffers)
   * - R16
     - The trained preset is 0 pre, 4 post at every corner, the end of the
       range, and the model's ranking of presets was compared with
       transistors only at the trained preset.
     - minor
     - ``make presets CORNER=ss`` runs the transistor lane on the trained
       preset's neighbours and records both eyes side by side.
     - ``doc/presets.md``, written by ``tools/tura/presets.py``.
     - yes: ``doc/presets.md``, lane runs at ss of 9afebcb on
       phase buffers with the bench phases at E1
   * - R17
     - No mismatch in the timing path. A draw on every device of the muxes
       and phase buffers cost 8 mV and 0.005 UI at ss.
     - minor
     - The phase calibration corrects buffer mismatch, and its detector and
       trims carry a fixed mismatch seed in the phasecal bench.
     - ``phasecal`` (E1 with a fixed seed at every corner); the model's
       ``mismatch_seed`` phase case.
     - yes: phasecal draws seed 1 at every corner in CI (0.848, 0.689 and
       0.581 ps at tt, ss and ff in the whole run of 47ef343)
   * - R18
     - A phase window later than the first k90 edge after cw splits the
       detector's halves 3:5; phasecal at 125 ps logic delay missed at tt, ss.
     - serious
     - None yet.
     - None; the bench's logic answers in 10 ps.
     - no

Review of the plan for phase calibration and driver modes
---------------------------------------------------------

The plan's sections on phase calibration and driver modes were read against
the specification and the landed netlists, working cases by hand, which gave
P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - P1
     - Reduced swing with inverted data on the anode's other cells drives
       the junction forward by about 0.65 V at ff on the first one after a
       zero.
     - serious
     - The anode's other cells are grounded, so the anode swings from VSS
       to VDD x N/16.
     - ``mod_forward`` at every corner, ``mod_eye_height_ss`` and the
       anode-follows-cathode fault.
     - no: the modulator modes are not built (``signoff/pending``)
   * - P2
     - A detector that reads one line's duty would "correct" a rise and fall
       difference common to all four lines into slots of 40, 40 - d, 40 and
       40 + d ps, and could not see k180 delayed alone.
     - serious
     - ``phase_detector`` measures differences between the two lines of a
       pair through identical input stages, and chops inputs and currents.
     - The model's phase cases ``rise_fall_2`` and ``k180_late_3``
       (``phase_residual_model``, ``phase_cases``); ``blk_phase_detector``
       with a common rise and fall difference and one line delayed alone.
     - yes: both model cases close within 0.04 ps at ss; the
       detector's own offset row misses (``signoff/pending``)
   * - P3
     - A post or edge select in front of the post pins would move the post
       tap in every FFE preset.
     - serious
     - The choice is made inside each cell's pin select with an edge pin of
       its own.
     - ``tap_spacing`` at every corner in line mode and with edge
       pre-emphasis.
     - no: edge pre-emphasis is not built (``signoff/pending``)
   * - P4
     - A trim's range shrinks about twofold from ss to ff, so trial codes
       move the phases by up to 12 ps at ss, past the timing margin.
     - serious
     - The trims' insertion delay follows from their range, and
       ``timing_margin`` is judged at the found codes and at mid code.
     - The model bench prints ``timing_margin_found_codes_ps`` and
       ``timing_margin_mid_code_ps`` and judges the worse, every corner;
       ``make phasecal-sweep CORNER=ss``.
     - yes: timing_margin at both code sets runs in CI (18.93
       and 22.26 ps at ss on 7f0c922), and ``doc/phasecal_sweep.md`` records
       a sweep at ss
   * - P5
     - Eight transistor cases a corner would cost 9,000 to 15,000 CPU-s, and
       a long case tripped the calibration time-out's reset value.
     - serious
     - CI closes the loop on transistors for E1 with a mismatch seed at each
       corner and runs the eight cases on the model. A search takes at most
       four votes, and the phase calibration has its own time-out.
     - ``phasecal`` and the model's phase cases in CI; the logic bench's
       phase cases; the bring-up row; the CI CPU report.
     - yes: phasecal closes the loop at every corner in CI (about
       44 CPU-minutes a corner at ss, four times the plan's budget), the
       model runs ten cases, and the logic bench covers the four votes and
       the phase time-out
