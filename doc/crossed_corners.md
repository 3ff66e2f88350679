# Crossed corners

The locked corners pair slow transistors with a hot die, a low supply and high
passives, and fast transistors with a cold die, a high supply and low
passives. The specification allows 0.665 to 0.735 V, -40 to 125 C and any
rspread from 0.85 to 1.15 with cspread from 0.90 to 1.10, so we ran each
block's shortest bench once more at four crossings that the locked corners
leave out. These runs stay outside CI. They live in a configuration of their
own, `benches/crossed/crossed.toml`, which includes nothing from the locked limits and
holds the project's mux and tap rows with their usual limits. `make crossed`
runs every bench one after the other, and each run can be repeated alone with
`signoff sim benches/crossed/crossed.toml BENCH --corner NAME`. Every figure below
comes from the schematic (ASAP7 predictive models in ngspice, estimated wire
loads, no layout).

| Corner | Models | Supply | Temperature | rspread | cspread |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | 1.15 | 1.10 |
| ff_hot | ff | 0.665 V | 125 C | 0.85 | 0.90 |
| ss_fast_rc | ss | 0.665 V | 125 C | 0.85 | 0.90 |
| ff_slow_rc | ff | 0.735 V | -40 C | 1.15 | 1.10 |

Every corner keeps `wire_c` at 0.15 fF and `vt_sigma` at 30 mV. The clock
buffer, divider, serializer, retiming elements, latch tree and phase monitor
contain no resistor or capacitor that rspread or cspread scales, so for their
benches ss_fast_rc is the locked ss corner and ff_slow_rc the locked ff corner.

## Dynamic nodes at the leakage corner

Fast transistors at 125 C and 0.665 V leak the most while the supply gives the
least swing, so ff_hot is where a floating node is most at risk. Three benches
put one holding device at three sigma of `vt_sigma` towards leakage, with a
nominal copy of the block beside the shifted ones.

| Bench | Block and rate | Held node and shifted device | Shift |
|---|---|---|---|
| `blk_serializer_held` | serializer_2to1 at the 16:8 rate, 320 ps phases, next stage an 8:4 serializer | x0 and y1b through the low phase, Npx0c and Npy1c (held 0), Nnx0c and Nny1c (held 1), one fin each | 90 mV |
| `blk_divider_held` | divider_tspc on c1 (the word-clock divider), 320 ps phases, next stage its clock_buffer | x held 0 (Np2), y held 0 (Np3), y held 1 (Nn2), z held 1 (Nn4), z held 0 (Np4) | 63.6, 63.6, 45, 52, 36.7 mV |
| `blk_monitor_held`, stage 2 | phase_monitor stage 2 (divider_tspc), 160 ps phases, six copies each clocked by its own first stage on the buffered 6.25 GHz phase, next stage its own third stage | as in `blk_divider_held` | as in `blk_divider_held` |
| `blk_monitor_held`, stage 5 | phase_monitor stage 5 (divider_static), 1280 ps phases, five copies each clocked by its own fourth stage, which a clock_buffer at 781.25 MHz drives in place of stage 3, next stage the synchroniser input | m through the high phase, Nnm or Npm (master pass gate), s through the low phase, Nns or Nps (slave pass gate), at either level, one fin each | 90 mV |

Stage 1 of the monitor is the stage 2 cell holding for 80 ps, and stages 3
and 4 are the stage 5 cell with shorter phases, so the two stages run cover all
five. The shift is 3 x `vt_sigma`/sqrt(fins), set with `delvtrand`. In the kit's
BSIM-CMG cards a positive `delvtrand` lowers the threshold of both device
types, and the serializer bench checks it. Each shifted one-fin device passes
at least 12.3 times the off current of its nominal twin at ff_hot. In the
serializer bench the data changes just after clk falls, as the logic launches
it on c1 rising, and toggles every period, so x0 and y1b hold against a master
of the opposite value for the whole low phase. The masters m0b and m1 were not
shifted, because in the lane their data only moves while they are open, and x1
is held behind two devices that are both off.

For each held node we take two figures over every hold phase, the worst
distance from the rail it holds, and the worst drift from its level 60 ps into
the phase (30 ps for stage 2 of the phase monitor, whose phases last 160 ps). A
static node only settles back towards its rail after the kick of an edge, so
for divider_static the first figure is that settling and the drift is zero. A clock edge can kick a node up to 30 mV past its rail, which the
first figure counts as margin and the second ignores. Both are held to 60 mV,
the droop in the serializer's design note and in finding R3 of the design
review (Design review of the plan, Review at the first landing). We also ran
the three benches at ss_fast_rc, which for these blocks is the locked ss
corner, to see how much of each figure the crossing adds.

## Results

CPU time is user plus system time of the whole `signoff sim` run.

| Block | Bench | Corner | Key figures | Budget | Result | CPU s |
|---|---|---|---|---|---|---|
| clock_buffer | `blk_clock_buffer` | ss_cold | delay 14.3 / 14.8 ps, edges 8.5 / 8.4 ps | none in the plan (sized for 10 ps edges at tt) | pass | 2.2 |
| | | ff_hot | 12.0 / 12.5 ps, 7.1 / 6.9 ps | | pass | 2.4 |
| | | ss_fast_rc | 16.3 / 17.0 ps, 10.9 / 10.1 ps (the locked ss) | | pass | 2.2 |
| | | ff_slow_rc | 10.1 / 10.5 ps, 5.4 / 5.5 ps | | pass | 2.2 |
| divider_tspc | `blk_divider` | ss_cold | 0 start failures of 8 states, 35.0 ps to the buffered clock | starts from any state | pass | 33.5 |
| | | ff_hot | 0, 30.1 ps | | pass | 33.2 |
| | | ss_fast_rc | 0, 40.7 ps | | pass | 38.2 |
| | | ff_slow_rc | 0, 24.1 ps | | pass | 33.1 |
| serializer_2to1 | `blk_serializer` | ss_cold | 0 bit errors, 0 glitches, clk to q 16.3 ps | no errors or glitches | pass | 18.3 |
| | | ff_hot | 0, 0, 13.4 ps | | pass | 21.9 |
| | | ss_fast_rc | 0, 0, 19.8 ps | | pass | 22.2 |
| | | ff_slow_rc | 0, 0, 10.3 ps | | pass | 22.1 |
| retime_flop, retime_latch | `blk_retime` | ss_cold | flop setup 9.2, hold 3.8, clk to q 18.8 ps, latch setup 22.2, hold -9.1 ps | feed the margins below | pass | 54.3 |
| | | ff_hot | 8.4, 3.6, 14.9, 18.5, -8.3 ps | | pass | 53.6 |
| | | ss_fast_rc | 11.4, 5.3, 21.5, 25.4, -10.9 ps | | pass | 52.0 |
| | | ff_slow_rc | 6.3, 2.2, 12.0, 14.6, -6.6 ps | | pass | 50.3 |
| latch tree | `blk_latch_tree` | ss_cold | Tc 39.8 to 49.0 ps, worst margin 21.7 ps (s0 setup), streams change 15.7 ps inside their slot, 0 errors in 80 bits | margin 10 ps, change 8 ps | pass | 144.0 |
| | | ff_hot | 34.7 to 42.1 ps, 29.3 ps (s0 setup), 12.5 ps, 0 | | pass | 137.7 |
| | | ss_fast_rc | 46.1 to 57.0 ps, 11.5 ps (s0 setup), 17.7 ps, 0 | | pass | 112.2 |
| | | ff_slow_rc | 27.7 to 33.9 ps, 25.5 ps (s2 hold), 10.2 ps, 0 | | pass | 129.6 |
| mux_4to1 | `blk_mux` | ss_cold | slots 39.4 to 40.6 ps, edge 9.5 ps, skew 0.38 ps, delay 38.5 ps | rows mux_slot_min, mux_slot_max, mux_edge, mux_skew, mux_delay | pass | 105.3 |
| | | ff_hot | 39.7 to 40.3 ps, 8.7 ps, 0.13 ps, 33.7 ps | | pass | 104.5 |
| | | ss_fast_rc | 39.4 to 40.6 ps, 11.7 ps, 0.17 ps, 44.4 ps | | pass | 94.7 |
| | | ff_slow_rc | 39.7 to 40.4 ps, 6.9 ps, 0.18 ps, 27.7 ps | | pass | 108.0 |
| taps at the pad | `blk_taps` | ss_cold | spacing error 1.12 ps | row tap_spacing (3 ps) | pass | 83.9 |
| | | ff_hot | 1.07 ps | | pass | 78.4 |
| | | ss_fast_rc | 1.43 ps | | pass | 83.7 |
| | | ff_slow_rc | 0.71 ps | | pass | 69.4 |
| driver_cell legs | `blk_driver_leg` | ss_cold | 800 ohm codes 36 to 78 over rspread 0.85 and 1.15, worst step 0.94% | 8 codes from either end, step 2.5% | pass | 33.6 |
| | | ff_hot | codes 32 to 74, 1.01% | | pass | 27.4 |
| | | ss_fast_rc | codes 50 to 98, 0.72% | | pass | 33.9 |
| | | ff_slow_rc | codes 25 to 63, 1.26% | | pass | 30.8 |
| comparator_strongarm | `blk_comparator` | ss_cold | largest trim step 0.768 mV, range 46.9 mV, 0 wrong leg-step decisions, decision 99 ps | step 1 mV, range four sigma of the raw offset (37 mV) | pass | 70.0 |
| | | ff_hot | 0.715 mV, 44.6 mV, 0, 66 ps | | pass | 48.0 |
| | | ss_fast_rc | 0.718 mV, 44.5 mV, 0, 98 ps | | pass | 56.7 |
| | | ff_slow_rc | 0.837 mV, 50.7 mV, 0, 52 ps | | pass | 68.2 |
| phase_monitor | `blk_monitor` | ss_cold | 0 start failures, period 32.000 inputs, halves 15.975 to 16.025, supply 24.7 uA | divide by 32 from any state | pass | 120.3 |
| | | ff_hot | 0, 32.000, 15.980 to 16.020, 32.0 uA | | pass | 156.0 |
| | | ss_fast_rc | 0, 32.000, 15.975 to 16.025, 27.4 uA (the locked ss) | | pass | 167.1 |
| | | ff_slow_rc | 0, 32.000, 15.983 to 16.017, 32.2 uA (the locked ff) | | pass | 163.9 |
| replica_leg | `blk_replica` | ss_cold | worst replica to cell 0.05%, half finger 0.49 to 0.51 codes | within the 1.5% replica share of the calibration budget | pass | 50.1 |
| | | ff_hot | 0.25%, 0.49 to 0.52 codes | | pass | 49.2 |
| | | ss_fast_rc | 0.19%, 0.50 to 0.51 codes | | pass | 49.5 |
| | | ff_slow_rc | 0.05%, 0.49 to 0.53 codes | | pass | 40.1 |
| serializer, held | `blk_serializer_held` | ff_hot | worst 31.2 mV from the rail (x0 held 0, Npx0c shifted, 21.7 mV nominal), drift 19.6 mV at most, 0 errors | 60 mV | pass | 41.6 |
| | | ss_fast_rc | 32.5 mV, drift 16.3 mV at most, 0 errors | | pass | 43.9 |
| divider, held | `blk_divider_held` | ff_hot | x held 0 with Np2 shifted: 63.0 mV from ground, drift 71.0 mV (nominal 0.5 and 14.6 mV). Every other node 56 mV at most, 0 failures in 8 periods | 60 mV | miss | 25.7 |
| | | ss_fast_rc | x 31.8 mV, drift 44.0 mV, every other node 46 mV at most, 0 failures | | pass | 21.0 |
| phase monitor, held | `blk_monitor_held` | ff_hot | 0 failures in 8 stage 2 and 3 stage 5 periods. Stage 2: worst 37.0 mV from the rail (y held 1, Nn2 shifted, 31.1 mV nominal), drift 36.1 mV at most (x held 0, Np2 shifted). Stage 5: 7.9 mV at most, no drift | 60 mV, divide by 2 | pass | 242.4 |
| | | ss_fast_rc | 0 failures. Stage 2: worst 44.9 mV (x held 0, Np2 shifted, 42.7 mV nominal), drift 20.0 mV at most. Stage 5: 36.2 mV at most (m held 1, the same nominal), no drift | | pass | 242.2 |

The latch-tree margins above use the setup and hold that `blk_retime` gives
at the same corner. The latch-tree deck itself still subtracts the tt setup
and hold (flop 8.1 and 3.4 ps, latch 19.0 and -8.3 ps), so each of its printed
margins was corrected by the difference. At ss_fast_rc, which is the locked ss
corner for this bench, the s0 setup margin is 11.5 ps, close to the 10 ps of
row timing_margin.

The mux and tap figures are judged by their rows in `benches/crossed/crossed.toml`,
which `signoff sim` prints as met at every crossing. The comparator range is
held to four times the 9.3 mV rms raw offset of the eight mismatch seeds
(Calibration comparator, Results).

## Misses

**Word-clock divider at ff_hot.** The divider keeps dividing, but with Np2 at
three sigma x rises to 63 mV from ground (71 mV of drift) within its 320 ps
high phase, 3 mV past the 60 mV budget. The same cell as the last stage of
the first phase monitor failed only near 150 mV, so the divider has margin to
work but not to the droop budget. We
propose a keeper on x, a weak NMOS to ground whose gate is x inverted. It has
to be sized so that the first divider still charges x within its 80 ps low
phase at 6.25 GHz and ss, which `blk_divider` at ss and `blk_divider_held` at
ff_hot would then confirm. This mend was not simulated.

## Mended after the first runs

**Phase monitor.** In the first runs all five stages were `divider_tspc`. At
ff_hot, with Np2 of the last stage at three sigma, x charged to about 150 mV
through the 1280 ps high phase, the stage changed state on both clock edges
and the monitor divided by 16. The nominal copy still divided, but its y sat
61 mV off the rail, and at ss_fast_rc the shifted x sat 158 mV off ground.
`divider_tspc` was sized for the 320 ps phases of the word-clock divider,
while stages 4 and 5 of the monitor hold their nodes for 640 and 1280 ps, and
even 320 ps (stage 3) leaves the word-clock divider 3 mV past the budget.
Stages 3 to 5 are now `divider_static`, a master-slave flop with clocked
keepers whose q is inverted back to its input, defined in the phase monitor's
netlist. Stages 1 and 2 keep the TSPC cell, so the bench phase sees the same
load as before. The tables above hold the new figures. At the locked corners
`blk_monitor` gave the following (schematic).

| Corner | Before: halves, edges, supply | After: halves, edges, supply | CPU s before, after |
|---|---|---|---|
| tt | 15.989 to 16.011, 3.3 / 3.2 ps, 29.0 uA | 15.979 to 16.021, 12.1 / 10.4 ps, 28.8 uA | 126.7, 156.6 |
| ss | 15.984 to 16.016, 4.7 / 4.5 ps, 28.2 uA | 15.975 to 16.025, 18.2 / 15.3 ps, 27.4 uA | 139.5, 178.6 |
| ff | 15.994 to 16.006, 2.5 / 2.4 ps, 32.5 uA | 15.983 to 16.017, 8.8 / 7.7 ps, 32.2 uA | 114.1, 163.9 |

Every run had 0 start failures and a period of exactly 32 input periods. The
slower output edges come from the two-fin rvt output inverter, which drives
only the synchroniser's flop input. The bench has 84 more devices, and the
CPU times were taken on a shared machine, so they compare only roughly.

**Comparator bench at ff_slow_rc.** The transient stopped at 12.9 ns with
"timestep too small" at `ick`, so the first run gave no figures. ngspice names
the first node of the netlist that has not converged, and `ick` is the first
node of the deck that no source holds. The stop came 47 ps after a rising
clock edge, where a 5 ps step ran into the regeneration of the latch, and
Newton's method then failed at every smaller step. The deck now places step
breakpoints every 5 ps from 20 to 80 ps after each rising clock edge, so every
decision is crossed in steps of 2 ps or less (Calibration comparator, Block
benches). The four comparator rows above were run with them. Before, at the
other three crossings, the largest step was 0.762, 0.709 and 0.717 mV, the
range 46.7, 44.4 and 44.5 mV and the decision 98, 66 and 98 ps. A copy of the
first deck with a 1 ps step limit had given 0.839 mV, 50.8 mV and 52 ps at
ff_slow_rc for 182 CPU-s.

## Not run

- The lane, model and command benches (`lane`, `model`, `logic`), and the
  block benches `blk_driver_cell` and `blk_cosim`, were not run at the
  crossings. `blk_comparator_mismatch` ran at tt and ff only, with the step
  breakpoints (Calibration comparator, Results).
- The held benches ran at ff_hot and ss_fast_rc only, with one device shifted
  at a time. The 8:4 serializers (160 ps phases), the serializer masters, the
  retiming elements and the comparator were not run with a shifted device.
  After the checks for missing edges and nodes were added to the serializer
  and divider held benches, they were rerun at ff_hot only and gave the same
  figures (43.3 and 18.1 CPU-s).
- The word-clock divider keeps its miss at ff_hot. Its keeper was not
  designed or simulated.
- No run carries device noise.
