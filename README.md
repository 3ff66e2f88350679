# TURA

TURA is one lane of a 25 Gb/s NRZ transmitter for chiplet-to-chiplet links on
an organic package, in ASAP7 at 0.7 V. A 32-bit word at 781.25 MHz is
serialised in three steps (32:16 in logic, 16:4 in a transistor latch tree,
4:1 in three quarter-rate muxes) and sent by a segmented SST driver of 16
identical unit cells. Each cell carries pre-cursor, main or post-cursor data,
so the FFE is set by how many cells are in each mode while the output stays
at 50 ohm. A SAR calibration trims both driver legs against an external
reference through replica legs and a StrongARM comparator, and the logic
trains the FFE preset on a real-number model of the lane. Clocks come from
four 6.25 GHz bench phases through phase buffers, whose duty and skew trims
the logic sets, and a TSPC divider makes the latch-tree and word clocks. The
design is pre-layout, on the kit's predictive FinFET models.

```
 word[31:0] 781.25 MHz
      |
 +----v-------------+  data[15:0]  +------------+ r[3:0]  +---------+ s[3:0] +-----------+ pre/main/post +----------+ padp/padn +---------+   +----------------+
 | tura_digital (SV)|--1.5625Gb/s->| latch tree |-------->| retime  |------->| 3 x mux   |-------------->| 16 x SST |--200 fF---| channel |---| 200 fF, 100 R  |
 | PRBS, 32:16, SAR |              | 16:8, 8:4  | 6.25Gb/s| 4 flops |        | 4:1, q/qb |               | unit cell|           | RLGC    |   | bench receiver |
 | sequencer, regs  |              +-----^------+         | 1 latch |        +-----^-----+               +----^-----+           +---------+   +----------------+
 +--^---^------^----+                    | c1, c3         +----^----+              |                          | mode, zpu, zpd
    |   |      | c1, cw                  |                     |                   |
    |   |  +---+------------------+      |                     |                   |
    |   |  | TSPC divider /2/2/2  |<-----+---- ck0, ck90, ck180, ck270 (bench, through phase buffers)
    |   |  +----------------------+                            |
    |   +-- 3 phase monitors (/32) <---------------------------+
    +------ comparator_strongarm <-- replica_leg (pull-down, pull-up) and Rref
```

## Results

Every figure below is from the schematic (ASAP7 predictive models in ngspice,
estimated wire loads, no layout) or from the real-number model, as the Source
column says. The Specification column holds only the specification's limits.
The lane runs take their trim codes and FFE preset from the logic, which finds
them on the model with parameters that the same run characterised at the same
corner. A lane run compares a few hundred PRBS7 bits, so a zero is a count of
bits, not an error rate, and the model's eye is an estimate with no noise or
jitter.

| Row | Specification | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors (far end and tap check) | 0 at every corner | 0 | 0 | 0 | lane bench, schematic |
| PRBS7 bits compared | at least 254 | 328 | 327 | 329 | lane bench, schematic |
| Far-end eye height (trained preset) | at least 50 mV at ss | 240.5 mV | 221.3 mV | 251.0 mV | lane bench, schematic |
| Far-end eye width | at least 0.6 UI (stretch) | 0.892 UI | 0.903 UI | 0.890 UI | lane bench, schematic |
| Far-end eye width, bench phases at E1 on the found phase codes | at least 0.85 UI at ss | | 0.903 UI | | lane bench, schematic |
| Slot error after the phase calibration, E1 with mismatch seed 1 | at most 1 ps | 0.848 ps | 0.689 ps | 0.581 ps | phasecal bench, schematic (logic in Verilator, answering about 10 ps after the word clock edge) |
| Slot error after the phase searches on the model, worst of ten cases | at most 1 ps | 0.317 ps | 0.392 ps | 6.000 ps (missed) | model bench, model |
| Energy, latch-tree input to pad | at most 1.1 pJ/bit at tt | 0.327 pJ/bit | 0.300 pJ/bit | 0.375 pJ/bit | lane bench, schematic |
| Model against transistors, eye height | within 20% | 2.2% | 0.3% | 1.5% | lane bench, model and schematic |
| Model against transistors, eye width | within 20% | 0.7% | 1.4% | 1.4% | lane bench, model and schematic |
| Swing into 100 ohm, FFE off | at least 0.36 Vppd at ss | 0.699 Vppd | 0.669 Vppd | | driver bench, schematic |
| Largest de-emphasis (settled tap-state levels) | at least 5.5 dB at tt | 5.88 dB | 5.86 dB | | driver bench, schematic |
| Largest de-emphasis step | at most 2.3 dB at tt | 1.91 dB | 1.91 dB | | driver bench, schematic |
| Differential return loss up to 6.25 GHz, worst preset | at least 10 dB at ss | 11.60 dB | 11.54 dB | | driver bench, schematic |
| Calibrated Zout, both legs, eight mismatch seeds | 45 to 55 ohm | 49.3 to 50.4 ohm | 48.8 to 49.5 ohm | 49.7 to 50.4 ohm | zcal bench, schematic (logic in Verilator) |
| Seeds calibrated and measured | at least 8 | 8 | 8 | 8 | zcal bench, schematic |
| Trim codes zpu, zpd and preset found by the logic | | 48, 54; 0 pre, 4 post | 103, 95; 0 pre, 4 post | 25, 33; 0 pre, 4 post | model bench, logic on the model |
| Phase codes duty_i, duty_q, skew_q found by the logic on E1 | | 32, 98, 27 | 38, 93, 33 | 25, 108, 18 | lane bench, logic on the model |
| Zout of the calibrated legs, Rref swept at ss and ff | 45 to 55 ohm | 49.6 to 50.0 ohm | 49.1 to 50.0 ohm | 49.1 to 51.0 ohm | model bench, model on transistor leg tables |
| Trim codes spare at either end | at least 8 | 32 | 29 | 25 | model bench, schematic |
| Largest trim step | at most 2.5% | 1.06% | 0.75% | 1.32% | model bench, schematic |
| Timing margin, retiming and 16:8 handoff, worse of found and mid phase codes | at least 10 ps | 31.6 ps | 18.9 ps | 25.2 ps | latch-tree deck in the model bench, schematic |
| Wake, idle to first error-free word | at most 100 ns | 8.96 ns | 8.96 ns | 8.96 ns | model bench, model |
| Bring-up | at most 2000 ns (stretch) | 255.4 ns | 255.4 ns | 255.4 ns | model bench, model |
| Logic bench failures, cases | 0, at least 5 | 0, 24 | | | logic bench (Verilator, model) |
| Unknown outputs after reset | 0 | 0 | | | Icarus reset test |
| Unconstrained endpoints of the logic | 0 | 0 | | | constraints bench (Yosys, OpenSTA) |
| Setup slack of the routed logic, slow and fast | at least 0 | 21.1 ps, 130.1 ps | | | flow bench, extracted layout (kit's Liberty) |
| Hold slack of the routed logic, slow and fast | at least 0 | 24.5 ps, 11.5 ps | | | flow bench, extracted layout (kit's Liberty) |
| Derate, routing violations | at least 5%; 0 | 5%; 0 | | | flow bench |
| Placed area of the logic | stretch, no limit | 1354 um2 | | | flow bench |

The driver rows are specified at tt or ss only, so the driver bench runs at
those two corners. The flow times the kit's own slow and fast Liberty, so its
rows take no lane corner.

The project also holds its blocks to budgets of its own, which the
specification does not set. They are judged in the same run.

| Budget | Limit (project) | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Mux slots, shortest and longest | 36 to 44 ps | 38.7 to 41.2 ps | 38.1 to 41.6 ps | 39.0 to 41.1 ps | mux bench, schematic |
| Slowest mux edge (20-80%) | at most 12 ps | 8.3 ps | 11.2 ps | 7.0 ps | mux bench, schematic |
| Mux q to qb skew, mux delay | at most 3 ps, at most 50 ps | 1.0 ps, 36.7 ps | 1.3 ps, 49.3 ps | 0.8 ps, 28.9 ps | mux bench, schematic |
| Tap spacing error at the pad | at most 3 ps | 1.11 ps | 1.23 ps | 0.95 ps | tap bench, schematic |
| Mux data setup, worst stream | at least 5 ps | 13.8 ps | 7.2 ps | 18.3 ps | mux bench, schematic |
| Phase trim range about mid code, largest step | at least 6 ps, at most 0.3 ps | 8.80 ps, 0.181 ps | 11.38 ps, 0.283 ps | 6.93 ps, 0.144 ps | phase trim bench, schematic |
| Phase detector residual offset, wrong decisions, load spread | at most 0.15 ps, 0, at most 1% | 0.247 ps (missed), 2 (missed), 0.62% | 0.403 ps (missed), 4 (missed), 0.41% | 0.299 ps (missed), 4 (missed), 0.78% | phase detector bench, schematic |
| Start-up: order errors, spread over 16 forced states | 0, at most 32 UI | 0, 27 UI | 0, 27 UI | 0, 27 UI | start-up bench, schematic |
| Routed 16:8 handoff margin, setup and hold, worse of slow and fast | at least 10 ps | 125.8 ps, 399.5 ps | | | flow bench, extracted layout (kit's Liberty) against the schematic latch tree |

Every figure in the tables above comes from one whole `signoff run` of
commit 47ef343, made by `.ci/run` on a clean clone with an empty HOME on 8
cores, with the bench phases at E1 on the lane and model benches and the
phase codes that the logic found on the model. Its spec stage took 86
minutes (bench CPU 38683 s), and the faults of the driver, replica, SAR and
SDC were caught 98 minutes after the start, with `make test` passed beside
it. That run also carried the phase buffer fault, which signoff runs one
corner at a time. It caught the fault at ss (5.857 ps against 0.689 ps) and
was stopped during the next corner, so its verdict was not printed. The
fault's entry was then taken out to keep CI inside its limit
(`signoff/pending`, fault-phase), and three pending rows that the run showed
met were removed. It is far from the 30 minutes that CI aims
at, because the phase benches (phasecal about 2650 to 2950 CPU-s a corner,
the detector bench about 2000) come on top of the lane and model benches.
With every wire load doubled (`make wires2x`, `doc/wires2x.md`, run on
86d9505, before the phase path) every row still held. The closest were
mux_edge at ss (11.6 ps against 12), mux_delay at ss (48.3 ps against 50) and
timing_margin at ss (11.8 ps against 10). `signoff/pending` lists every row
not met and every part not built.

![Far-end eye at ss](doc/img/signoff/eye_ss.png)

The eye above is the lane at ss on the codes and preset that the logic found,
from the record of the last whole run that printed its report (86d9505, on
ideal bench phases, copied by `make record`; the tt and ff eyes are beside it
in `doc/img/signoff/`). The run of 47ef343 printed no report, so `make
record` could not take it, and `doc/datasheet.md` (every row at every corner,
the ports and registers, the area and each bench's CPU time) still holds the
record of 86d9505. The tables above and the section below give the figures
of 47ef343.

### The lane on real clock phases

The lane runs its phases through the phase buffers, and its bench phases
carry the error set E1 (d_I = +4 ps, d_Q = -4 ps, q = +4 ps) on every lane
and model run. The logic finds the phase codes on the model, with the trim
table and the detector's gains that the same bench characterised at the
corner, and the lane runs on them. These lane runs at ss are schematic,
327 bits each. The first row is from the whole run above, the others are
single runs.

| Run (commit) | Bench phases | Phase codes (duty_i, duty_q, skew_q) | Errors | Eye height | Eye width | Model height, width error |
|---|---|---|---|---|---|---|
| lane on E1 with the found codes (whole run of 47ef343) | E1 | 38, 93, 33 | 0 | 221.32 mV | 0.903 UI | 0.27%, 1.41% |
| lane on E1 with the found codes (9649cae, detector in the lane) | E1 | 37, 92, 33 | 0 | 221.64 mV | 0.906 UI | 0.19%, 1.20% |
| lane on E1 at mid code (9afebcb, `make lane PHASE_CODES=mid`) | E1 | 64, 64, 64 | 0 | 173.18 mV | 0.760 UI | 15.37%, 3.14% |
| lane on ideal phases (6e8b6fe, `make lane PHASES=ideal`) | ideal | 64, 64, 64 | 0 | 222.99 mV | 0.903 UI | 0.76%, 0.63% |

In the whole run the lane on E1 also compared 328 bits with no error at tt
(240.46 mV, 0.892 UI, 0.327 pJ/bit) and 329 at ff (250.97 mV, 0.890 UI), with
the model within 2.2%. So the phase codes give back the 0.14 UI that E1
costs at ss, and row eye_width_phase_ss (at least 0.85 UI) is met on them.
Left at mid code, E1 also pulls the model 15% off the transistor eye height.
In the same run the model bench closes its ten phase cases within 0.317 ps at
tt and 0.392 ps at ss, but at ff two of them (d_I and d_Q of -6 ps) run off
the end of the trims' range (6.93 ps at ff) and fail the calibration, so row
phase_residual_model is missed there with 6.000 ps (`doc/failures.md`). The
timing margin at ss is 18.93 ps at the found codes and 22.26 ps at mid code.

![Eye width against phase error at ss](doc/img/phase_eye_ss.png)

The plot sets the model's eye width on mid codes (dashed) and on the codes
that the logic finds (solid) against the worst slot error of the bench
phases, for E1 scaled and for single errors, with the three transistor runs
above as points (`make phase-eye`, `doc/runs/phase_eye.json`). At twice E1
the skew search runs out of range, the calibration fails and the lane keeps
mid codes.

![Phase searches on the model at ss](doc/img/phase_searches_ss.png)

The phasecal bench (`doc/phasecal.md`) closes the logic's searches through
d_cosim around the phase buffers, the detector and its comparator with a
mismatch seed, and in the whole run of 47ef343 it left slot errors of 0.848 ps
at tt, 0.689 ps at ss and 0.581 ps at ff against the limit of 1.0 ps (row
phase_residual, schematic). That holds on a bench whose logic answers about 10
ps after the word clock edge (2 ps input bridges, 5 ps of cosimulation delay
and 5 ps output edges, so the window reaches the detector about 11 ps after
cw). The routed logic answers much later: at the slow corner `data_o` leaves
133.4 ps after its clock edge (`doc/flow.md`), and the SDC lets the phase
ports reach their pins up to 256 ps after the edge that opens a window. The
detector takes the window on the first k90 rising edge after that edge, which
on the phase net came 110 to 118 ps after cw at tt, 82 to 92 ps at ss and 130
to 136 ps at ff over the windows of the runs below. A window that misses it is
taken one k0 period later, so by the detector's counting its halves become
three and five k0 periods instead of four and four, and they no longer cancel.
With the window 131 ps after cw, about as late as the routed logic's outputs
at the slow corner, the loop missed its row at tt and ss; with 256 ps, as late
as the SDC allows, it missed at ff as well. At ss 256 ps is past the second
k90 edge too; tt and ss were not run at 256 ps. Single runs of the same bench
on c9db2e8 with only the cosimulation delay changed (schematic, E1, seed 1):

| Corner | Cosimulation delay | Window after cw | Codes (duty_i, duty_q, skew_q, detector trim) | Slot error | phase_residual (at most 1.0 ps) |
|---|---|---|---|---|---|
| tt | 5 ps (whole run of 47ef343) | about 11 ps | 34, 106, 29, 80 | 0.848 ps | met |
| tt | 125 ps | 131 ps | 19, 94, 25, 87 | 1.130 ps | missed |
| ss | 5 ps (whole run of 47ef343) | about 11 ps | 37, 103, 30, 83 | 0.689 ps | met |
| ss | 125 ps | 131 ps | 22, 90, 29, 91 | 1.556 ps | missed |
| ff | 125 ps | 131 ps | 25, 110, 22, 78 | 0.468 ps | met |
| ff | 250 ps | 256 ps | 11, 99, 16, 83 | 1.259 ps | missed |

At ff a window 131 ps after cw came within a few ps of that edge and the loop
still met its row. So the loop is shown to work only with a logic that answers
before that k90 edge, and the routed logic's phase-port arrival has not been
checked against it. `make phasecal-sweep CORNER=ss` ran the model's ten cases
on transistors on 2af5f7b, before the detector's last fix
(`doc/phasecal_sweep.md`), and nine ended within the limit. The detector's own
bench (blk_phase_detector) still misses its offset row (0.403 ps at ss) and
its wrong-decision row, and both stay in `signoff/pending`.

The trained preset (0 pre, 4 post) sits at the end of the post range, so
`make presets CORNER=ss` also runs the transistor lane on its neighbours 0/3
and 1/3. `doc/presets.md` (lane runs of 9afebcb, on E1 with the found phase
codes) sets each eye beside the model's. The trained preset has the largest
eye on transistors (219.85 mV, 0.902 UI against 199.83 mV, 0.832 UI for 0/3
and 184.91 mV, 0.830 UI for 1/3), and the model ranks the three presets in
the same order by height and by width.

## Blocks

Every block between the cosimulated logic and the bench receiver is
transistors, one hand-written subcircuit a file under `spice/`, and so are the
calibration blocks. Each has a block bench in `signoff/tura.toml`, which CI
runs at tt, ss and ff.

| Block | Transistors | In the lane | Block bench |
|---|---|---|---|
| `clock_buffer` | 4 | 4 (the last stage of each phase buffer), 5 divided clocks | `blk_clock_buffer` |
| `phase_trim` | 23 | 16, four in each phase buffer | `blk_phase_trim` |
| `divider_tspc` | 16 | 3 (c3, c1, cw), 2 in each phase monitor | `blk_divider` |
| `divider_static` | 22 | 3 in each phase monitor | `blk_monitor` |
| `serializer_2to1` | 32 | 8 for 16:8, 4 for 8:4 | `blk_serializer`, `blk_latch_tree`, `blk_latch_tree_startup` |
| `retime_flop`, `retime_latch` | 20, 12 | 4, 1 | `blk_retime`, `blk_latch_tree` |
| `mux_4to1` | 80 | 3 (pre, main, post) | `blk_mux`, `blk_taps` |
| `driver_cell` | 113 | 16 | `blk_driver_leg`, `blk_driver_cell` |
| `replica_leg` | 38 | 2 (pull-down, pull-up), in calibration | `blk_replica` |
| `comparator_strongarm` | 61 | 1 in calibration, 1 behind the phase detector | `blk_comparator`, `blk_comparator_mismatch`, `blk_phase_detector` |
| `phase_detector` | 461 | 1, on k0 to k270 | `blk_phase_detector` |

Each of the four phase lines of `tx_lane` runs through a `phase_buffer`
(four `phase_trim` stages and a `clock_buffer`), which takes the duty and
skew codes on pins of the lane (`spice/README.md`). Every block bench drives
its block from its real previous stage, so the benches that clock a block
from the phase nets drive those nets through phase buffers at mid code, on
ideal bench phases unless a hand run sets the error parameters in the deck.
Stream sources and windows that those decks used to time from the bench
phases are timed from the clock buffers' inputs instead. A short first run of
each such deck measures how far the trim stages delay k0 (`trim_delay`), and
every stream source starts that much later.

The phase monitors (`phase_monitor`, two `divider_tspc` stages and three
static `divider_static` stages dividing a phase by 32) have their own bench,
`blk_monitor`. The lane bench merges the
driver cells of one mode into one instance with `cells=n`, which scales every
device and resistor of the cell, so the lane simulates three driver instances
instead of 16. `TURA_LANE_CELLS=explicit make lane` runs the 16 separate cells
of `spice/driver_array.sp` instead.

## Getting started

Two commands do all the set-up on a fresh machine and then run:

```
make lane          # the whole lane on transistors at tt (CORNER=ss or ff for the others)
make test          # unit tests: measurements, channel, cosimulation, model, RTL, reset test
```

Both create a Python environment under `build/venv` (numpy, matplotlib and
pytest from PyPI, pinned in `requirements.txt`) and build the Verilator
libraries of the logic and the model. They need these tools on the path:
ngspice 45 with OSDI and XSPICE, Verilator 5, Icarus Verilog, Yosys with
read_slang, OpenSTA, a C++ compiler, Python 3.11, and the ASAP7 kit under
`$PDK_ROOT` (`/opt/pdk/asap7`).

`make lane` first characterises the blocks at the corner and lets the logic
find the trim codes, the phase codes and the FFE preset on the model, then
runs the lane with them and prints the bits compared, the errors, the far-end
eye and the model's eye beside it. The bench phases carry the error set E1
(d_I = +4 ps, d_Q = -4 ps, q = +4 ps) on every run, the sign-off's included,
so the eye rows judge a lane that corrects real phase errors itself.
`make lane PHASES=ideal` runs ideal bench phases instead, on the codes that
the logic finds on the model with ideal phases, for comparison. The model's
eye always runs on the same bench phases and codes as the transistor lane.
`make lane CORNER=nokit` stops at once and names the
corners that exist, and so does every other target that takes a corner. The
zcal, driver, model and start-up benches and the lane's model step run their
independent ngspice decks four at a time, each in its own folder on one thread
(`TURA_WORKERS` sets another count; the figures do not depend on it). A bench
reads only what it simulated in its own folder, so the lane, driver and model
benches each characterise the blocks at their corner, even within one
sign-off run. Other targets:

| Target | What it runs |
|---|---|
| `make lane PHASES=ideal` | the lane on ideal bench phases, on the codes found with ideal phases |
| `make params CORNER=ss` | the model bench at one corner; keeps its parameter folder in `build/params/ss` |
| `make logic` | the logic bench and the Icarus reset test |
| `make bist`, `make wake` | the sequencer and checker around the model at tt, a calibration that cannot converge included; the time from idle to the first error-free word |
| `make blocks BENCH=blk_mux CORNER=ss` | one block bench at one corner |
| `make driver CORNER=ss` | the driver bench (swing, de-emphasis, Zout and return loss of every preset) |
| `make zcal CORNER=ss` | the calibration on transistors over eight mismatch seeds, and the calibrated output impedance |
| `make phasecal CORNER=ss` | the phase calibration on transistors on E1 with a mismatch seed, and the four slot widths on the codes it found |
| `make phasecal-sweep CORNER=ss` | the model bench's phase cases on transistors, each its own run, and the table `doc/phasecal_sweep.md`; run by hand |
| `make presets CORNER=ss` | the transistor lane on the trained preset and on its neighbours, the model's eye beside each, and the table `doc/presets.md`; run by hand |
| `make constraints` | synthesis and OpenSTA on the logic with its SDC |
| `make flow` | the kit's stock OpenROAD flow on the logic, timed at slow and fast; about 11 minutes on 3 threads |
| `make crossed` | every block bench at the crossed corners, outside CI (`doc/crossed_corners.md`) |
| `make wires2x` | every transistor row again with doubled wire loads, and its table `doc/wires2x.md`; run by hand |
| `make signoff` | the whole sign-off |
| `make record`, `make datasheet` | the record of a whole sign-off run with its plots, and `doc/datasheet.md` rebuilt from committed files |

## Sign-off

The project needs the `signoff` tool. `signoff run signoff/tura.toml` runs
every bench of the configuration at each corner that its rows name and holds
each figure to its limit. CI (`.ci/run`) builds everything, runs the unit
tests beside the whole sign-off, and prints each bench's CPU time and the open
items. Only a last line of `SIGNOFF PASS` is signed off. While items stay in
`signoff/pending` the verdict is `SIGNOFF OPEN`; `signoff/pending` lists every
row not met yet and every part not built yet, each with its reason.

Nothing analog is drawn on ASAP7, so each local net carries an estimated load
instead, the corner parameter `wire_c` (0.15 fF). `make wires2x` stands in for
the layout step. It writes a copy of the limits with `wire_c` doubled at every
corner and a copy of `signoff/tura.toml` that includes it, without the benches
that take no corner and without the faults. It then runs the `spec` group on
that copy (`build/signoff/tura-wires2x/`) and writes `doc/wires2x.md` and
`doc/wires2x.csv`, which set each row's figure at each corner beside the one of
the last whole run (`WIRES1X=path/report.json` picks another). The limits stay
as they are. A figure missing from either run makes the step fail unless its
row is pending in that run. The step costs as much as the whole sign-off, so
it is run by hand when the designs are final and is not part of CI.

`make datasheet` rebuilds `doc/datasheet.md` from committed files only: the
record of a whole sign-off run (`doc/runs/signoff.json`), the model's
calibration trace and margin scan (`doc/runs/training.json`),
`doc/wires2x.csv`, the RTL for the port and register tables, and `spice/*.sp`
for the fin count behind the analog area estimate. After a whole
`make signoff`, `make record` writes the record, copies each corner's lane eye
into `doc/img/signoff/`, reruns the model in its scan mode on the run's
parameters for the training and margin-scan plots, and rebuilds the
datasheet. A unit test fails when the committed datasheet differs from a
rebuild, so they are committed together.

## Repository

| Path | Contents |
|---|---|
| `spice/` | Transistor blocks, one subcircuit a file, the parents `clock_divider`, `latch_tree`, `driver_array`, `tx_lane`, `phase_monitor`, the generated channel, and the phase detector written by `tools/gen_phase_detector.py` |
| `rtl/` | `tura_digital` and its modules (sequencer, registers, SAR, clock check, PRBS generator and checker, 32:16 stage), the cosimulation top |
| `model/` | Real-number SystemVerilog model of the lane and its testbench |
| `benches/lane/`, `benches/model/`, `benches/logic/`, `benches/driver/`, `benches/zcal/`, `benches/phasecal/` | Command benches |
| `benches/blocks/` | Block benches |
| `benches/crossed/` | Configuration of the crossed corners |
| `flow/` | OpenROAD flow script, SDC and constraints bench of the logic |
| `tools/tura/` | Channel generator, eye, lock, tap and energy measurements, PRBS reference, CPU report, doubled-wire configuration and table, preset table |
| `tests/` | Unit tests; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, failure log, logic, comparator, flow and crossed-corner notes, plots |
