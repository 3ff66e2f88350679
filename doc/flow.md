# Logic flow

`tura_digital` is placed and routed by the kit's stock OpenROAD flow scripts
for asap7 (the flow in `$FLOW_HOME`), with our own configuration, SDC and one
hook, and nothing else. `make flow` runs `flow/flow.py`, which copies the
RTL, `flow/config.mk`, `flow/post_cts.tcl` and the SDC into its run folder
under `build/`, runs the flow's `make finish` there, and then times the routed
block at the kit's slow and fast corners. The script prints its figures as a
command bench would, but it is not yet a bench of `signoff/tura.toml`: one run
takes about 26 minutes, most of it detailed routing, which would take CI past
its 30 minutes. `make
constraints` runs the bench `constraints`, which synthesises the RTL with
Yosys and asks OpenSTA whether the SDC leaves anything unconstrained.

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
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `$(WC_NLDM_LIB_FILES)`, `$(BC_NLDM_LIB_FILES)` | SS 0.63 V 100 C and FF 0.77 V 0 C |
| `ASAP7_USE_VT` | RVT LVT SLVT | RVT alone cannot close the word clock at the slow corner |
| `ABC_CLOCK_PERIOD_IN_PS` | 640 | the faster clock, `c1` |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 10 ps, 5 ps | repair aims a little past zero |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45%, 0.60 | |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | repair after the tree with the SDC read again |
| `NUM_CORES` | 2 | OpenROAD runs on two threads |

The SDC carries the on-chip variation derate (5% early and late, on cells and
nets), so every repair step and the final timing see it. The word clock ports
count their budgets from the mean clock arrival at our registers, which only
exists once the tree is built. The stock CTS step therefore skips its own
repair, and `post_cts.tcl` reads the SDC again with the tree marked as built
before it repairs setup and hold and legalises.

## Timing at the slow and fast corners

The flow repairs both corners in one session, but we judge each corner on its
own, because a session with several corners can mix their clock latencies.
`flow/report.tcl` opens `6_final.odb` in a fresh OpenROAD session with only
that corner's Liberty, reads our SDC with the tree marked as built, and reads
the flow's own extraction (`6_final.spef`, OpenRCX). It reports the worst path
of every path group, then the single worst setup and hold paths with and
without the derate. `flow/reports.py` reads those reports. The slack of each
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
| `route_violations` | violations left by the detailed router (row `flow_route`) |
| `core_area_um2` | core area of the floorplan (row `logic_area`) |
| `cpu_s`, `wall_s` | CPU time of every tool the bench ran, and its wall time |

Every slack and derate comes from the extracted layout. A missing report or
section, a path with no slack, a slack whose sign disagrees with MET or
VIOLATED, or a time unit other than ps stops the bench.

## Results

One run of `make flow` gave these figures, all from the extracted layout.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | 26.2 ps | 156.8 ps | `flow_setup`: 26.2 ps, met |
| Worst hold slack | 19.5 ps | 13.5 ps | `flow_hold`: 13.5 ps, met |
| Derate, late and early | 5.00%, 5.00% | 5.00%, 5.00% | `flow_derate`: 5.00%, met |
| `data_o` setup slack | 47.1 ps | 156.8 ps | part of `flow_setup` |
| Route violations | | | `flow_route`: 0, met |
| Core area | | | `logic_area`: 1053 um2 |

At the slow corner the worst setup path is the checker's error count, from
`rx_word_i` through the count of differing bits into the 16-bit counter. At
the fast corner it is the handoff. At the slow corner `data_o` leaves
215 ps after the rising edge of `c1` (73 ps of clock tree, 116 ps from the
register's clock to its output and 26 ps of output buffer and wire), against
the 262.5 ps that the 16:8 setup and the margin leave. The whole bench took
2532 CPU-s and 26 minutes of wall time on two threads, most of it in the
detailed router. `make constraints` takes about 13 CPU-s.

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

| Value | ps | Corner | Source |
|---|---|---|---|
| setup | 47.5 | ss | schematic sweep of `serializer_2to1` |
| setup | 23.3 | ff | same sweep |
| hold | -24.3 | ss | same sweep |
| hold | -14.1 | ff | same sweep |
| margin | 10 | | every corner |

The SDC uses the worse of each (setup 47.5 ps, hold -14.1 ps). The block bench
`blk_latch_tree` prints no setup or hold of the 16:8 inputs today, only the
margins of the retiming elements with setup and hold from `retime.sp` at tt.
The values above come from a sweep of one `serializer_2to1` wired as in
`latch_tree` (clock on `c1b` and `c1` as its complement, from 1.5625 GHz
pulse sources, each through a `clock_buffer`), driven by 10 ps edges behind 50 ohm and loaded
by the input of an 8:4 serializer. Setup and hold were bisected to 0.25 ps,
with both data inputs and both polarities, and a pass needed the right bit at
the output and an output crossing no more than 10% later than with the data far
from the edge. That sweep is not kept in the project. Once `blk_latch_tree`
prints setup and hold of the 16:8 inputs at ss and ff, its figures replace
these in the SDC.

## Not covered

The flow's own LVS (`make lvs`) fails as installed and is not run. No KLayout
DRC deck is run on the GDS either, so the route figure is the detailed
router's own count. The flow's IR drop analysis runs in its final report but
is not judged.
