# Logic flow

`tura_digital` is placed and routed by the kit's stock OpenROAD flow scripts
for asap7 (the flow in `$FLOW_HOME`), with our own configuration, SDC and two
hooks, and nothing else. `make flow` runs the bench `flow` of
`signoff/tura.toml`, whose command `flow/flow.py` copies the RTL, the files of
`flow/` and the SDC into its run folder under `build/`, runs the flow's
`make finish` there, and then times the routed block at the kit's slow and
fast corners. One run takes about 11 minutes of wall time on three threads (see Run time),
so it runs in CI beside the other benches. `make constraints` runs the bench
`constraints`, which synthesises the RTL with Yosys and asks OpenSTA whether
the SDC leaves anything unconstrained.

![Routed tura_digital](img/tura_digital_layout.png)

The picture shows the metal layers of the flow's `6_final.gds` (M2 blue, M3
red, M4 green, M5 orange, M6 purple), drawn by `flow/plot_layout.py`. Run it
with `$PYTHON_EXE` after `make flow`.

## Flow settings

| Setting | Value | Why |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog with a package |
| `CORNER` | WC | synthesis maps against the slow Liberty (the flow's default is the fast one) |
| `CORNERS` | slow fast | repair sees both corners at once |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `$(WC_NLDM_LIB_FILES)`, `$(BC_NLDM_LIB_FILES)`, each with the RVT buffer Liberty | SS 0.63 V 100 C and FF 0.77 V 0 C |
| `ASAP7_USE_VT`, `DONT_USE_CELLS` | SLVT, the platform's list and every RVT cell | see Threshold flavour |
| `ABC_CLOCK_PERIOD_IN_PS` | 640 | the faster clock, `c1` |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 10 ps, 5 ps | repair aims a little past zero |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45%, 0.60 | |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | repair after the tree with the SDC read again |
| `FASTROUTE_TCL` | `fastroute.tcl` | the global router leaves 85% of M2 to pin access |
| `DETAILED_ROUTE_ARGS` | the flow's own, and `-no_pin_access` | the detailed router takes the access points that global routing found |
| `NUM_CORES` | 3 | OpenROAD runs on three threads |

The SDC carries the on-chip variation derate (5% early and late, on cells and
nets), so every repair step and the final timing see it. The word clock ports
count their budgets from the mean clock arrival at our registers, which only
exists once the tree is built. The stock CTS step therefore skips its own
repair, and `post_cts.tcl` reads the SDC again with the tree marked as built
before it repairs setup and hold and legalises.

## Threshold flavour

The logic uses SLVT cells only. With RVT cells alone the checker's error count
misses the word clock by about 590 ps at the slow corner, and with LVT alone
by about 160 ps. The flow can mix flavours, but every step then reads the
Liberty of each flavour at both corners, which cost about 25 s a step. The RVT
buffer Liberty is still read because the SDC names `BUFx2_ASAP7_75t_R` as the
input driver, and `DONT_USE_CELLS` keeps every RVT cell out of the netlist.

SLVT cells leak more. The table compares two runs listed in Design failures
(section Logic flow): run 1 with RVT, LVT and SLVT cells and run 9 with SLVT
only. The power comes from the flow's own report on the extracted layout with
the tool's default switching activity, so it is an estimate.

| Figure | RVT, LVT and SLVT | SLVT only |
|---|---|---|
| Cell area | 503.2 um2 | 498.6 um2 |
| Core area (`logic_area`) | 1053 um2 | 1039 um2 |
| Leakage, slow corner (SS, 100 C) | 62 uW | 348 uW |
| Leakage, fast corner (FF, 0 C) | 5.9 uW | 35.8 uW |
| Total power, slow corner | 1.68 mW | 2.48 mW |
| Total power, fast corner | 2.48 mW | 2.92 mW |

We accept this. The area does not grow, and the specification's energy limit
covers the path from the latch-tree input to the pad, which leaves the logic
out. The 0.35 mW of leakage at the slow corner is 4% of the lane's 8.75 mW
budget at typical (0.35 pJ/bit at 25 Gb/s). If a row ever bounds the logic's
own power, the three flavours of run 1 give back about 0.29 mW of leakage at
the slow corner, for about 25 s more in every step of the flow.

## Timing at the slow and fast corners

The flow repairs both corners in one session, but we judge each corner on its
own, because a session with several corners can mix their clock latencies.
`flow/report.tcl` opens `6_final.odb` in a fresh OpenROAD session with only
that corner's Liberty, reads our SDC with the tree marked as built, and reads
the flow's own extraction (`6_final.spef`, OpenRCX). It reports the worst path
of every path group, the single worst setup and hold paths with and without
the derate, and the worst derated setup and hold paths into `data_o` (see
Handoff). The two sessions run side by side on one thread each.
`flow/reports.py` reads those reports. The slack of each
corner is the worst over the groups, and the derate is measured as the ratio of
the cell and net delays on the worst path with and without it (external delays
and clock edges are left out, since the derate does not apply to them).

| Figure | Meaning |
|---|---|
| `setup_slack_slow_ps`, `setup_slack_fast_ps` | worst setup slack at each corner |
| `hold_slack_slow_ps`, `hold_slack_fast_ps` | worst hold slack at each corner |
| `late_derate_CORNER_pct`, `early_derate_CORNER_pct` | derate found on the worst setup and hold path |
| `setup_slack_ps`, `hold_slack_ps` | the worse corner (rows `flow_setup`, `flow_hold`) |
| `derate_pct` | the smallest of the four derates (row `flow_derate`) |
| `handoff_setup_slack_CORNER_ps`, `handoff_hold_slack_CORNER_ps` | worst setup and hold slack of the paths into `data_o` at each corner |
| `handoff_setup_margin_CORNER_ps`, `handoff_hold_margin_CORNER_ps` | that slack plus the SDC's handoff margin |
| `handoff_setup_margin_ps`, `handoff_hold_margin_ps` | the worse corner (rows `handoff_setup`, `handoff_hold`) |
| `route_violations` | violations left by the detailed router (row `flow_route`) |
| `core_area_um2` | core area of the floorplan (row `logic_area`) |
| `cpu_s`, `wall_s` | CPU time of every tool the bench ran, and its wall time |

Every slack and derate comes from the extracted layout. A missing report or
section, a path with no slack, a slack whose sign disagrees with MET or
VIOLATED, or a time unit other than ps stops the bench. So does a handoff path
that ends anywhere but a `data_o` port, is not launched on the rising and
captured on the falling edge of `c1`, or is worse than the worst path of all
groups, and so do two corners that read different handoff margins.

## Results

The run of `make flow` on commit a2e473b, with the phase calibration in the
logic, gave these figures, all from the extracted layout. The handoff margins
also rest on the schematic 16:8 setup and hold in the SDC.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | 21.1 ps | 130.1 ps | `flow_setup`: 21.1 ps, met |
| Worst hold slack | 24.5 ps | 11.4 ps | `flow_hold`: 11.4 ps, met |
| Derate, late and early | 5.00%, 5.00% | 5.00%, 5.00% | `flow_derate`: 5.00%, met |
| `data_o` setup slack | 115.8 ps | 168.4 ps | |
| `data_o` hold slack | 436.3 ps | 389.5 ps | |
| Handoff setup margin | 125.8 ps | 178.4 ps | `handoff_setup`: 125.8 ps, met (at least 10 ps) |
| Handoff hold margin | 446.3 ps | 399.5 ps | `handoff_hold`: 399.5 ps, met (at least 10 ps) |
| Route violations | | | `flow_route`: 0, met |
| Core area | | | `logic_area`: 1354 um2 |

At the slow corner the worst setup path is the phase detector's decision, from
`pd_cmp_i` into the phase searches' next state, which has the 320 ps after the
falling edge of `cw` that the SDC leaves it. At the fast corner it is a phase
code output (`skew_q_o[5]`) from the flop that selects the trial codes. The
worst hold path at both corners runs from `word_i` into the generator's word
register. At the slow corner `data_o` leaves 133.4 ps after the rising edge of
`c1` (49.1 ps of clock tree, 63.2 ps from the register's clock to its output
and 21.1 ps of output buffer and wire), against the 249.2 ps that the 16:8
setup and the margin leave. The run before the phase calibration (commit
ab2cd27) gave 59.5 and 168.5 ps of setup slack, 18.9 and 7.6 ps of hold slack
and a core area of 1039 um2.

## Run time

The previous run of the same settings gave the same figures and the same
layout picture. It
took 685 s of wall time and 1393 CPU-s, on a machine shared with other jobs
(load average about 6 on 8 cores), and the table splits it by step. Detailed
routing is half of it.
Its first two passes take about 4 minutes and leave 599 and 32 violations, and
two more passes clear the rest. Global routing includes the pin access
analysis, which the detailed router reuses, and a repair on the estimated
wires.

| Step | Wall | CPU |
|---|---|---|
| Synthesis | 23 s | 23 s |
| Floorplan | 29 s | 30 s |
| Placement | 69 s | 86 s |
| Clock tree and repair | 31 s | 41 s |
| Global routing | 127 s | 280 s |
| Detailed routing | 317 s | 832 s |
| Fill, extraction and final report | 49 s | 54 s |
| The flow's make between steps, and timing at slow and fast | 40 s | 48 s |

The run on commit ab2cd27, at a load average of about 8, took 899 s of wall
time and 1775 CPU-s, of which detailed routing took 433 s and 1103 CPU-s. The
wall time of one setting varies by about 15% with the load. With the same
routing input, detailed routing took 298 s in one run and 345 s in another.
Design failures (section Logic flow) lists every setting tried. The run on
commit a2e473b, with the phase calibration, took 760 s of wall time and
1526 CPU-s. `make constraints` takes about 14 CPU-s.

## Constraints

The SDC is `flow/tura_digital.sdc`, in ps and fF. Both clocks are defined on
their ports: `c1` at 640 ps on `clk_half_i`, and `cw` on `clk_word_i` as a clock
generated from `c1` divided by 2, as the lane's divider makes it. OpenROAD
warns that it finds no path from `clk_half_i` to `clk_word_i`. That is
expected, because the divider sits outside the logic, so `cw` gets no source
latency of its own.

| Ports | Constraint |
|---|---|
| `data_o` | to the falling edge of `c1`, see Handoff |
| `rst_i`, `reg_write_i`, `reg_address_i`, `reg_write_data_i`, `word_i`, `rx_word_i`, `rx_valid_i` | input delay on `cw`, 256 ps late, 0 early, from the mean clock arrival |
| `reg_read_data_o` | output delay on `cw`, 256 ps and 0 |
| `rep_pd_code_o`, `rep_pd_half_o`, `rep_pdc_code_o`, `rep_pu_code_o`, `rep_pu_half_o`, `cal_short_o`, `cal_pullup_o`, `cmp_trim_o` | output delay on `cw`, 90 ps (the replica's settling) and 0 |
| `cmp_clk_o` | output delay on `cw`, 256 ps and 0 |
| `cmp_i` | input delay on `cw`, 640 ps (half a word clock for the comparator) and 0 |
| `duty_i_o`, `duty_q_o`, `skew_q_o`, `pd_trim_o`, `pd_select_o`, `pd_window_o` | output delay on `cw`, 1024 ps and 0, so they reach the pins within 256 ps of the edge that opens a window. That is more than the detector accepts: it needs the window before the first k90 rising edge after that word clock edge, less than one k0 period (160 ps) later (see the phase detector's window timing). The routed logic's phase-port arrival has not been checked against that edge |
| `pd_cmp_clk_o` | output delay on `cw`, 448 ps and 0, so the rise from the negedge flop reaches the pin within 192 ps of the falling edge |
| `pd_cmp_i` | input delay on the falling edge of `cw`, 320 ps (192 ps for the clock, 60 ps for the comparator and 68 ps for the pins), and 0 on the rising edge for the hold |
| `mode_o`, `zpu_o`, `zpd_o` | false path: levels that change only with every cell off, two word clocks before the cells drive |
| `monitor_i` | false path: asynchronous, into two-flop synchronisers |

The reset is synchronous to `cw` in this logic, so it is timed like the host
port rather than cut. The word clock itself is also data: the 32:16 stage
samples `clk_word_i` on the falling edge of `c1`, and OpenSTA times that
path as a clock used as data, half a `c1` period from the `cw` edge.

The constraints bench maps the RTL with Yosys (`read_slang`, the slow RVT
Liberty), reads the SDC in OpenSTA and runs `check_setup -verbose`. Its figure
`unconstrained_endpoints` adds up the endpoints with no check, the register
clock pins with no clock, and the ports with no input or output delay (row
`constraints_unconstrained`, at most 0). If the SDC or the netlist draws a
warning while that count is zero, the bench stops instead of passing.

The planted fault `tests/faults/sdc_clock_wrong_port.patch` creates `c1` on
`clk_word_i`. The 32:16 stage then has no clock, and the bench counts 192
unconstrained endpoints (49 unclocked register pins, 1 port and 142 endpoints).

## Handoff

`data_o` leaves the 32:16 stage on the rising edge of `c1`, and the 16:8
stage of the latch tree captures it on the next falling edge, 320 ps later,
on the divider's own `c1`. The output delay therefore counts from the ideal
falling edge at the port, so the logic's clock tree, its clock-to-output delay
and the wire all come out of the 320 ps. The setup is the 16:8 inputs' setup
plus 10 ps, and the hold is their hold plus 10 ps.

The setup and hold come from the block bench `blk_latch_tree`, which times a
16:8 capture fixture in the same runs as its retiming elements, at its own
corner (figures `serializer_setup_ps` and `serializer_hold_ps`, schematic).
The fixture holds four `serializer_2to1`, for both data inputs and both
polarities, clocked like `c1` and `c1b` through a `clock_buffer` each and
loaded by one 8:4 input. Setup and hold are bisected over nine runs, and a pass
needs the right bit with a clock-to-output delay at most 10% over nominal.

| Value | ss | ff | In the SDC |
|---|---|---|---|
| 16:8 setup (`serializer_setup_ps`) | 60.777 ps | 28.511 ps | 60.8 ps (ss) |
| 16:8 hold (`serializer_hold_ps`) | -14.801 ps | -9.526 ps | -9.5 ps (ff) |
| margin | | | 10 ps |

Both figures come from `signoff sim signoff/tura.toml blk_latch_tree --corner ss`
and `--corner ff` on commit 1853789 (249 CPU-s at ss and 328 CPU-s at ff, on a
loaded machine), and the SDC names the bench, corner, figure and commit beside
each value. The output delays are therefore 70.8 ps (max) and -0.5 ps (min),
and at either corner `data_o` must reach its port within 249.2 ps of the
rising edge of `c1`. When the 16:8 stage or its clocking changes, the two
figures are taken again from `blk_latch_tree` at ss and ff, and the
constraints and flow benches are run again.

The flow bench judges the routed handoff from its own timing sessions. Because
the output delays already hold the 16:8 setup and hold plus the SDC's
`handoff_margin` (10 ps), the margin over the setup or hold is the worst
`data_o` slack plus 10 ps. A slack of zero is therefore a margin of 10 ps, the
least that rows `handoff_setup` and `handoff_hold` accept. For example, the
116.3 ps setup slack of `data_o[0]` at the slow corner (see Results) is a
setup margin of 126.3 ps.

OpenSTA checks the hold against the same falling edge, with the data launched
on the following rising edge 320 ps later. The hold margin therefore includes
the whole half period and is large by design. We still check it, because it
would shrink if the launch or capture edge ever moved.

The row `timing_margin` of the model bench keeps the handoff from the
cosimulation's few picoseconds. Benches share no results, so it cannot read
the routed delays, and the two handoff rows hold the routed logic to the same
10 ps instead.

## Not covered

The flow's own LVS (`make lvs`) fails as installed and is not run. No KLayout
DRC deck is run on the GDS either, so the route figure is the detailed
router's own count. The flow's IR drop analysis runs in its final report but
is not judged.
