Design review
=============

The plan was read against the specification by reviewers who had no part in
it, each looking for one kind of failure, and later read a second time for
cases that the first reading missed. Nothing in either reading was simulated.
The table keeps every finding that held, the fix now in the design, and the
test or run that covers it. "Exists" says whether that test runs today; a
finding whose test does not exist yet stays open in ``signoff/pending``.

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
       of both legs); ``zcal`` at every corner. The driver cell carries the
       7-bit fingers today, and the block bench ``blk_driver_leg`` sweeps both
       legs at tt, ss and ff (800 ohm codes 25 to 98 over both rspread ends,
       worst step 1.26%), run by hand, not in CI.
     - partly: fingers and the block sweep; the model bench and zcal are not
       built
   * - 2
     - Comparator offset eats the spare codes. A 2.5% step is 4.2 mV at the
       compare node at ss, and an 8 to 16 fin input pair has a sigma of 11 to
       15 mV, so one of two swapped searches ends at the top code.
     - serious
     - The StrongARM gets a 5-bit offset trim (steps of at most 1 mV, range
       at least four sigma), found first with both inputs on the reference.
     - ``zcal`` prints the trim code and both search codes of every seed;
       logic bench case with a +4 sigma offset; ``zout`` over 8 seeds.
     - no (comparator, zcal and logic bench not built)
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
     - no (replica, SAR and model not built)
   * - 4
     - The 32:16 to 16:8 handoff was launched and captured on the same c1
       edge, so the bit order differed between ss and ff.
     - serious
     - The logic launches on the rising edge of c1 and the 16:8 stage
       captures on the falling edge, 320 ps later. Bridge thresholds sit at
       vdd/2 and every bridge and cosimulation delay is set.
     - ``timing_margin`` (model bench) including the handoff; ``prbs7`` at
       every corner. Today ``prbs7_tt`` runs the handoff on transistors.
     - partly: ``prbs7_tt``; timing_margin and the other corners are open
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
       logic bench case with an out-of-range preset.
     - no (driver bench and logic not built); the cell has high impedance
       only in mode 00
   * - 7
     - The clock check counted word clocks, which stop with ck0, and a
       missing ck90 or ck270 changed nothing the logic sampled.
     - minor
     - Three phase monitors sampled on cw; a phase that does not toggle in
       32 word clocks sets clock fault. See A2 below for the monitor ratio.
     - ``make bist`` case with one phase removed.
     - no (monitors and logic not built)
   * - 8
     - The flow, run twice for its fault, made CI about 40 minutes.
     - minor
     - The constraints fault runs on a short synthesis and OpenSTA bench;
       each bench prints its CPU time.
     - CI log with each bench's CPU time.
     - partly: the lane prints ``cpu_s``
   * - A1
     - With the half-unit finger on during the search, the search keeps the
       largest code that is still too weak at code plus one half. For an
       ideal code of 50.4 it keeps 49, not 50. The error is 0.5 to 1.5 codes,
       always weak, so the pull-up can reach about 57 ohm at a 2.5% step.
     - serious
     - After the end-of-range check the logic stores the found code plus
       one, and the pull-down copy uses that final code, half finger off,
       during the pull-up search.
     - Logic bench case with a known fractional ideal code; ``zout_model``
       and ``zout``.
     - no (SAR and replica not built)
   * - A2
     - Each phase monitor divides its phase by 2, to 3.125 GHz, and cw is
       exactly four monitor periods, so every cw edge samples the same point
       of the monitor and sees no toggle. Clock fault is set with every
       phase healthy.
     - serious
     - Each monitored phase is divided by 32 and synchronised to cw, which
       gives about 16 toggles in 32 word clocks. The logic bench drives the
       monitor inputs at that true rate.
     - ``make bist`` with all phases present (no fault) and with one
       removed (fault).
     - no (monitors and logic not built)
   * - A3
     - The routed logic adds clock-tree, clock-to-output and buffer delay to
       the 320 ps c1 handoff, while the lane and timing_margin see the
       cosimulation's few picoseconds. An ordinary output constraint to the
       next rising edge passes a 350 ps path that lands 30 ps after capture.
     - serious
     - The SDC constrains data[15:0] to the c1 falling edge at the latch
       tree, with its setup, hold and a 10 ps margin, and timing_margin uses
       the routed slow and fast delays.
     - ``constraints`` and ``flow`` benches; ``timing_margin``.
     - no (constraints and flow not built)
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
