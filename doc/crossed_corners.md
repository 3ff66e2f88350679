# Crossed corners

The locked corners pair slow transistors with a hot die, a low supply and high
passives, and fast transistors with a cold die, a high supply and low
passives. The specification allows 0.665 to 0.735 V, -40 to 125 C and any
rspread from 0.85 to 1.15 with cspread from 0.90 to 1.10, so we ran each
block's shortest bench once more at four crossings that the locked corners
leave out. These runs stay outside CI. They live in a configuration of their
own, `benches/crossed/crossed.toml`, which includes nothing from the locked limits. It
holds the project's mux and tap rows with their usual limits, and rows that
guard the cases mended after the first runs (Guarded cases). `make crossed`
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
least swing, so ff_hot is where a floating node is most at risk. Four benches
put one holding device at three sigma of `vt_sigma` towards leakage, with a
nominal copy of the block beside the shifted ones.

| Bench | Block and rate | Held node and shifted device | Shift |
|---|---|---|---|
| `blk_serializer_held` | serializer_2to1 at the 16:8 rate, 320 ps phases, next stage an 8:4 serializer | x0 and y1b through the low phase, Npx0c and Npy1c (held 0), Nnx0c and Nny1c (held 1), one fin each | 90 mV |
| `blk_divider_held` | divider_tspc on c1 (the word-clock divider), 320 ps phases, next stage its clock_buffer | x held 0 (Np2), y held 0 (Np3), y held 1 (Nn2), z held 1 (Nn4), z held 0 (Np4) | 63.6, 63.6, 45, 52, 36.7 mV |
| `blk_divider_held_c1` | divider_tspc on c3 (the c1 divider), 160 ps phases, next stage the c1 and c1b clock_buffers | as in `blk_divider_held` | as in `blk_divider_held` |
| `blk_monitor_held`, stage 2 | phase_monitor stage 2 (divider_tspc), 160 ps phases, six copies each clocked by its own first stage on the buffered 6.25 GHz phase, next stage its own third stage | as in `blk_divider_held` | as in `blk_divider_held` |
| `blk_monitor_held`, stage 5 | phase_monitor stage 5 (divider_static), 1280 ps phases, five copies each clocked by its own fourth stage, which a clock_buffer at 781.25 MHz drives in place of stage 3, next stage the synchroniser input | m through the high phase, Nnm or Npm (master pass gate), s through the low phase, Nns or Nps (slave pass gate), at either level, one fin each | 90 mV |

Stage 1 of the monitor is the stage 2 cell holding for 80 ps, and stages 3
and 4 are the stage 5 cell with shorter phases, so the two stages run cover all
five. The shift is 3 x `vt_sigma`/sqrt(fins), set with `delvtrand`. In the kit's
BSIM-CMG cards a positive `delvtrand` lowers the threshold of both device
types, and the serializer bench checks it. Each shifted one-fin device passes
at least 12.0 times the off current of its nominal twin at ff_hot. In the
serializer bench the data changes just after clk falls, as the logic launches
it on c1 rising, and toggles every period, so x0 and y1b hold against a master
of the opposite value for the whole low phase. The masters m0b and m1 were not
shifted, because in the lane their data only moves while they are open, and x1
is held behind two devices that are both off.

`divider_tspc` now has a keeper on x (Word-clock divider, below) and a
two-fin rvt Nn1 (c1 divider, below). In both divider benches and in stage 2
of the monitor bench Np2 is therefore shifted against the keeper rather than
against a floating node.

For each held node we take two figures over every hold phase, the worst
distance from the rail it holds, and the worst drift from its level 60 ps into
the phase (30 ps for the c1 divider and stage 2 of the phase monitor, whose
phases last 160 ps). A
static node only settles back towards its rail after the kick of an edge, so
for divider_static the first figure is that settling and the drift is zero. A clock edge can kick a node up to 30 mV past its rail, which the
first figure counts as margin and the second ignores. Both are held to 60 mV,
the droop in the serializer's design note and in finding R3 of the design
review (Design review of the plan, Review at the first landing). We also ran
the four benches at ss_fast_rc, which for these blocks is the locked ss
corner, to see how much of each figure the crossing adds.

## Results

CPU time is user plus system time of the whole `signoff sim` run, on a
machine shared with other runs. The Run at column names the commit each row
was run at, and no deck or netlist that the row's bench reads has changed
since, so every row holds for the current tree. Since commit 174a3d8 the 8:4
select and output inverter of `serializer_2to1` and the master of
`retime_flop` are wider (Design failures, Doubled wire loads), and since
2ce9b54 `divider_tspc` has a two-fin rvt Nn1 (c1 divider, below). The rows
run at 3ac0e61 carry both changes. The divider rows at ss_fast_rc and
ff_slow_rc and the phase monitor row at ss_fast_rc were run at the locked ss
and ff corners of `signoff/tura.toml`, which for these blocks are the same
crossings. The serializer and monitor held benches also ran at ss_cold and
ff_slow_rc, which their guard rows do not cover.

| Block | Bench | Corner | Key figures | Budget | Result | Run at | CPU s |
|---|---|---|---|---|---|---|---|
| clock_buffer | `blk_clock_buffer` | ss_cold | delay 14.3 / 14.8 ps, edges 8.5 / 8.4 ps | none in the plan (sized for 10 ps edges at tt) | pass | 1853789 | 2.4 |
| | | ff_hot | 12.0 / 12.5 ps, 7.1 / 6.9 ps | | pass | 1853789 | 2.2 |
| | | ss_fast_rc | 16.3 / 17.0 ps, 10.9 / 10.1 ps (the locked ss) | | pass | 1853789 | 2.3 |
| | | ff_slow_rc | 10.1 / 10.5 ps, 5.4 / 5.5 ps | | pass | 1853789 | 2.5 |
| divider_tspc | `blk_divider` | ss_cold | 0 start failures of 8 states, 35.3 ps to the buffered clock, supply 15.0 uA | starts from any state | pass | 3ac0e61 | 22.3 |
| | | ff_hot | 0, 30.4 ps, 19.7 uA | | pass | 3ac0e61 | 25.6 |
| | | ss_fast_rc | 0, 41.1 ps, 16.5 uA (the locked ss) | | pass | 2ce9b54 | 24.2 |
| | | ff_slow_rc | 0, 24.3 ps, 20.2 uA (the locked ff) | | pass | 2ce9b54 | 32.5 |
| serializer_2to1 | `blk_serializer` | ss_cold | 0 bit errors, 0 glitches, clk to q 13.8 ps | no errors or glitches | pass | 678c9d6 | 20.1 |
| | | ff_hot | 0, 0, 11.5 ps | | pass | 678c9d6 | 17.3 |
| | | ss_fast_rc | 0, 0, 16.8 ps | | pass | 678c9d6 | 17.9 |
| | | ff_slow_rc | 0, 0, 8.9 ps | | pass | 678c9d6 | 15.6 |
| retime_flop, retime_latch | `blk_retime` | ss_cold | flop setup 5.8, hold 6.1, clk to q 18.4 ps, latch setup 22.7, hold -8.5 ps | feed the margins below | pass | 678c9d6 | 43.3 |
| | | ff_hot | 5.6, 5.6, 14.5, 19.0, -8.0 ps | | pass | 678c9d6 | 46.8 |
| | | ss_fast_rc | 7.2, 7.9, 20.9, 26.2, -10.3 ps | | pass | 678c9d6 | 43.3 |
| | | ff_slow_rc | 4.4, 4.0, 11.8, 15.0, -6.2 ps | | pass | 678c9d6 | 45.0 |
| latch tree | `blk_latch_tree` | ss_cold | Tc 40.8 to 48.8 ps, worst margin 28.0 ps (s0 setup), streams change 14.0 ps inside their slot, 0 errors in 40 bits | margin 10 ps, change 8 ps | pass | 3ac0e61 | 266.3 |
| | | ff_hot | 35.1 to 42.9 ps, 29.5 ps (s2 hold), 12.3 ps, 0 | | pass | 3ac0e61 | 229.0 |
| | | ss_fast_rc | 47.4 to 57.7 ps, 18.0 ps (s0 setup), 16.1 ps, 0 (the locked ss) | | pass | 3ac0e61 | 240.1 |
| | | ff_slow_rc | 28.0 to 34.0 ps, 24.0 ps (s2 hold), 10.1 ps, 0 | | pass | 3ac0e61 | 267.2 |
| mux_4to1 | `blk_mux` | ss_cold | slots 39.4 to 40.5 ps, edge 9.2 ps, skew 0.39 ps, delay 38.6 ps | rows mux_slot_min, mux_slot_max, mux_edge, mux_skew, mux_delay | pass | 3ac0e61 | 94.8 |
| | | ff_hot | 39.2 to 40.8 ps, 8.7 ps, 0.65 ps, 33.9 ps | | pass | 3ac0e61 | 95.9 |
| | | ss_fast_rc | 38.8 to 41.1 ps, 11.0 ps, 0.91 ps, 44.6 ps | | pass | 3ac0e61 | 89.1 |
| | | ff_slow_rc | 39.5 to 40.5 ps, 7.0 ps, 0.37 ps, 27.9 ps | | pass | 3ac0e61 | 97.3 |
| taps at the pad | `blk_taps` | ss_cold | spacing error 1.18 ps | row tap_spacing (3 ps) | pass | 3ac0e61 | 85.0 |
| | | ff_hot | 1.14 ps | | pass | 3ac0e61 | 86.7 |
| | | ss_fast_rc | 1.47 ps | | pass | 3ac0e61 | 77.0 |
| | | ff_slow_rc | 0.69 ps | | pass | 3ac0e61 | 92.8 |
| driver_cell legs | `blk_driver_leg` | ss_cold | 800 ohm codes 36 to 78 over rspread 0.85 and 1.15, worst step 0.94% | 8 codes from either end, step 2.5% | pass | 1853789 | 43.5 |
| | | ff_hot | codes 32 to 74, 1.01% | | pass | 1853789 | 38.1 |
| | | ss_fast_rc | codes 50 to 98, 0.72% | | pass | 1853789 | 34.9 |
| | | ff_slow_rc | codes 25 to 63, 1.26% | | pass | 1853789 | 38.4 |
| comparator_strongarm | `blk_comparator` | ss_cold | largest trim step 0.768 mV, range 46.9 mV, 0 wrong leg-step decisions, decision 99 ps | step 1 mV, range four sigma of the raw offset (37 mV) | pass | 4d7ea39 | 70.0 |
| | | ff_hot | 0.715 mV, 44.6 mV, 0, 66 ps | | pass | 4d7ea39 | 48.0 |
| | | ss_fast_rc | 0.718 mV, 44.5 mV, 0, 98 ps | | pass | 4d7ea39 | 56.7 |
| | | ff_slow_rc | 0.837 mV, 50.7 mV, 0, 52 ps | | pass | 4d7ea39 | 68.2 |
| phase_monitor | `blk_monitor` | ss_cold | 0 start failures, period 32.000 inputs, halves 15.975 to 16.025, supply 25.3 uA | divide by 32 from any state | pass | 3ac0e61 | 143.0 |
| | | ff_hot | 0, 32.000, 15.980 to 16.020, 32.7 uA | | pass | 3ac0e61 | 157.2 |
| | | ss_fast_rc | 0, 32.000, 15.975 to 16.025, 28.1 uA (the locked ss) | | pass | 2ce9b54 | 200.6 |
| | | ff_slow_rc | 0, 32.000, 15.983 to 16.017, 33.0 uA (the locked ff) | | pass | 3ac0e61 | 169.2 |
| replica_leg | `blk_replica` | ss_cold | worst replica to cell 0.05%, half finger 0.49 to 0.51 codes | within the 1.5% replica share of the calibration budget | pass | 1853789 | 49.2 |
| | | ff_hot | 0.25%, 0.49 to 0.52 codes | | pass | 1853789 | 50.3 |
| | | ss_fast_rc | 0.19%, 0.50 to 0.51 codes | | pass | 1853789 | 41.0 |
| | | ff_slow_rc | 0.05%, 0.49 to 0.53 codes | | pass | 1853789 | 54.8 |
| serializer, held | `blk_serializer_held` | ff_hot | worst 42.0 mV from the rail (x0 held 0, Npx0c shifted, 35.9 mV nominal), drift 23.1 mV at most (y1b held 0, Npy1c shifted), 0 errors | 60 mV | pass | 678c9d6 | 58.8 |
| | | ss_fast_rc | 46.6 mV (x0 held 0, Npx0c shifted, 42.6 mV nominal), drift 19.8 mV at most (y1b held 0), 0 errors | | pass | 678c9d6 | 63.8 |
| | | ss_cold | 40.3 mV (x0 held 0, the same nominal), drift 6.0 mV at most, 0 errors | | pass | 678c9d6 | 65.6 |
| | | ff_slow_rc | 37.9 mV (x0 held 0, the same nominal), drift 3.0 mV at most, 0 errors | | pass | 678c9d6 | 68.2 |
| divider, held | `blk_divider_held` | ff_hot | x held 0 with Np2 shifted: 1.5 mV from ground, drift 0.6 mV (nominal 0.8 and 0.7 mV). Every other node 55.1 mV at most (y held 0, Np3 shifted), 0 failures in 8 periods | 60 mV | pass | 2ce9b54 | 18.8 |
| | | ss_fast_rc | x 1.3 mV, drift 0.7 mV, every other node 45.9 mV at most (y held 1, Nn2 shifted), 0 failures | | pass | 2ce9b54 | 20.8 |
| c1 divider, held | `blk_divider_held_c1` | ff_hot | x held 0 with Np2 shifted: 1.6 mV from ground, drift 2.3 mV (nominal 0.9 and 2.3 mV). Every other node 40.3 mV at most (y held 1, Nn2 shifted), 0 failures in 8 periods | 60 mV | pass | 2ce9b54 | 16.1 |
| | | ss_fast_rc | x 25.5 mV, drift 4.1 mV (nominal 24.6 and 3.8 mV), every other node 38.9 mV at most (y held 1, Nn2 shifted), 0 failures | | pass | 2ce9b54 | 20.4 |
| phase monitor, held | `blk_monitor_held` | ff_hot | 0 failures in 8 stage 2 and 3 stage 5 periods. Stage 2: worst 37.8 mV from the rail (y held 1, Nn2 shifted, 28.8 mV nominal), x 1.4 mV, drift 18.0 mV at most (z held 0, Np4 shifted). Stage 5: 7.9 mV at most, no drift | 60 mV, divide by 2 | pass | 2ce9b54 | 207.0 |
| | | ss_fast_rc | 0 failures. Stage 2: worst 36.5 mV (y held 1, Nn2 shifted, 32.1 mV nominal), x 30.1 mV (29.0 mV nominal), drift 16.5 mV at most. Stage 5: 36.2 mV at most (m held 1, the same nominal), no drift | | pass | 2ce9b54 | 208.8 |
| | | ss_cold | 0 failures. Stage 2: worst 30.3 mV (y held 1, 29.8 mV nominal), x 2.3 mV, drift 2.9 mV at most. Stage 5: 13.5 mV at most, no drift | | pass | 3ac0e61 | 198.2 |
| | | ff_slow_rc | 0 failures. Stage 2: worst 28.5 mV (y held 1, 27.7 mV nominal), x 0.8 mV, drift 2.2 mV at most. Stage 5: 2.1 mV at most, no drift | | pass | 3ac0e61 | 217.9 |

The wider select and flop master moved the benches that read only the
serializer, the retiming elements and the clock buffer as follows (before at
1853789 or b349569, after at 678c9d6).

| Figure | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| Serializer clk to q (ps) | 16.3, 13.8 | 13.4, 11.5 | 19.8, 16.8 | 10.3, 8.9 |
| Flop setup (ps) | 9.2, 5.8 | 8.3, 5.6 | 11.4, 7.2 | 6.3, 4.4 |
| Flop hold (ps) | 3.8, 6.1 | 3.6, 5.6 | 5.3, 7.9 | 2.2, 4.0 |
| Flop clk to q (ps) | 18.8, 18.4 | 14.9, 14.5 | 21.5, 20.9 | 12.0, 11.8 |
| Latch setup (ps) | 22.2, 22.7 | 18.5, 19.0 | 25.4, 26.2 | 14.6, 15.0 |
| Latch hold (ps) | -9.1, -8.5 | -8.3, -8.0 | -10.9, -10.3 | -6.6, -6.2 |
| Held serializer, worst (mV) | 23.8, 40.3 | 31.2, 42.0 | 32.5, 46.6 | 20.4, 37.9 |
| Held serializer, drift (mV) | 3.1, 6.0 | 19.5, 23.1 | 16.3, 19.8 | 2.4, 3.0 |

No run had a bit error or a glitch. The flop's setup fell by 1.9 to 4.2 ps
and its hold rose by 1.8 to 2.6 ps, as at the locked ss corner with doubled
wires. The latch moved by less than 1 ps, because in the bench it drives the
wider master of the flop that follows it. x0 of the held serializer now sits
11 to 18 mV further from its rail, in the nominal copy as well, while its
drift stays under 7.5 mV, so most of the distance is already there 60 ps into
the phase. This is most likely coupling from the select's internal nodes
through twice the gate area that x0 drove before, and it was not probed
further. The worst figure (46.6 mV at ss_fast_rc) leaves 13.4 mV of the
60 mV budget, and no row guards it.

The two-fin Nn1 slowed the divider by 0.3 ps at ss_cold and ff_hot (35.0 to
35.3 ps and 30.1 to 30.4 ps) and raised its supply by about 1%, as at the
locked corners. The phase monitor at ss_cold, ff_hot and ff_slow_rc and its
held bench at ss_cold and ff_slow_rc gave the figures of commit b349569 again
in the digits shown, because their TSPC stages had the same devices in
`divider_tspc_monitor`.

The latch-tree deck takes its setup and hold from its own fixture runs at
the same corner. At ss_fast_rc, which is the locked ss corner for this bench,
the s0 setup margin is now 18.0 ps against the 10 ps of row timing_margin
(11.9 ps at 2ce9b54, before the wider select and flop master). The longest
Tc fell by 0.4 to 1.8 ps at the four crossings, and the s0 setup margin at
ss_cold rose from 23.5 to 28.0 ps. With the flop's longer hold the worst margin at ff_hot is now s2 hold (29.5 ps) rather
than s0 setup (30.4 ps before), and at ff_slow_rc s2 hold fell from 25.9 to
24.0 ps. The mux and tap figures did not move at any crossing in the digits
shown, and `blk_mux` at 678c9d6, before the two-fin Nn1, gave the same.

The mux and tap figures are judged by their rows in `benches/crossed/crossed.toml`,
which `signoff sim` prints as met at every crossing. The comparator range is
held to four times the 9.3 mV rms raw offset of the eight mismatch seeds
(Calibration comparator, Results).

## Guarded cases

The cases mended after the first runs are kept as rows of the crossed
configuration, so that `make crossed` fails if one of them comes back. The
held benches run only at ff_hot and ss_fast_rc, so their rows are limited to
those two corners.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| `divider_held_x` | `blk_divider_held.div_x_low_shifted_mv` | 60 mV | ff_hot, ss_fast_rc |
| `divider_held_x_drift` | `blk_divider_held.div_x_low_shifted_drift_mv` | 60 mV | ff_hot, ss_fast_rc |
| `divider_held_failures` | `blk_divider_held.div_held_failures` | 0 periods | ff_hot, ss_fast_rc |
| `divider_c1_held_x` | `blk_divider_held_c1.div_x_low_shifted_mv` | 60 mV | ff_hot, ss_fast_rc |
| `divider_c1_held_x_drift` | `blk_divider_held_c1.div_x_low_shifted_drift_mv` | 60 mV | ff_hot, ss_fast_rc |
| `divider_c1_held_failures` | `blk_divider_held_c1.div_held_failures` | 0 periods | ff_hot, ss_fast_rc |
| `monitor_held_failures` | `blk_monitor_held.mon_held_failures` | 0 periods | ff_hot, ss_fast_rc |
| `monitor_held_worst` | `blk_monitor_held.mon_held_worst_mv` | 60 mV | ff_hot, ss_fast_rc |
| `comparator_trim_step` | `blk_comparator.cmp_trim_step_mv` | 1 mV | all four |

A comparator run that stops on its time step prints no trim step, so the
last row fails it. Each row was run after it was added: both held benches at
both corners, and `blk_comparator` at ff_slow_rc (0.837 mV, 60.1 CPU-s). The
three c1 divider rows were added at commit 2ce9b54 and are met at both
corners. The keeper keeps x of either divider well below the 60 mV limit at
ff_hot, so the two x figures of each divider bench are listed as printed in
mV (`as_printed`), which the sign-off tool otherwise takes for a wrong unit. Both monitor rows are met at both corners since the
change to stages 1 and 2 (Stage 2 of the phase monitor, below).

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
keepers whose q is inverted back to its input, in a netlist of its own. Stages
1 and 2 keep a TSPC cell, so the bench phase sees the same load as before.
At the locked corners `blk_monitor` gave the following (schematic), before the
keeper went into `divider_tspc`.

| Corner | Before: halves, edges, supply | After: halves, edges, supply | CPU s before, after |
|---|---|---|---|
| tt | 15.989 to 16.011, 3.3 / 3.2 ps, 29.0 uA | 15.979 to 16.021, 12.1 / 10.4 ps, 28.8 uA | 126.7, 156.6 |
| ss | 15.984 to 16.016, 4.7 / 4.5 ps, 28.2 uA | 15.975 to 16.025, 18.2 / 15.3 ps, 27.4 uA | 139.5, 178.6 |
| ff | 15.994 to 16.006, 2.5 / 2.4 ps, 32.5 uA | 15.983 to 16.017, 8.8 / 7.7 ps, 32.2 uA | 114.1, 163.9 |

Every run had 0 start failures and a period of exactly 32 input periods. The
slower output edges come from the two-fin rvt output inverter, which drives
only the synchroniser's flop input. The bench has 84 more devices, and the
CPU times were taken on a shared machine, so they compare only roughly.
With the keeper the supply rose to 29.3, 27.8 and 32.7 uA at tt, ss and ff,
the halves stayed the same and the edges moved by less than 0.1 ps (128.9,
118.2 and 134.4 CPU-s).

**Word-clock divider.** In the first runs x of the divider, held low with Np2
at three sigma, rose to 63.0 mV from ground (71.0 mV of drift) within its
320 ps high phase at ff_hot. Once z falls in that phase nothing drives x.
A one-fin rvt keeper now runs from x to the clocked foot s2, with y on its
gate. y is x inverted while clk is high and s2 floats while clk is low, so the
keeper holds x low through the high phase and never fights p1 and p2 while
they charge x. After a rising edge that finds x high it conducts only until y
falls. `divider_tspc` is the lane's divider for c3, c1 and cw, it also sits
in the latch-tree, mux and tap benches, and the first two stages of the phase
monitor are a copy of it, so all of them carry the keeper. At the locked corners
`blk_divider` gave the following (schematic).

| Corner | Delay to the buffered clock, before and after | Supply before and after | CPU s before, after |
|---|---|---|---|
| tt | 30.65, 30.64 ps | 17.23, 17.54 uA | 23.6, 28.4 |
| ss | 40.73, 40.68 ps | 16.06, 16.34 uA | 23.2, 30.1 |
| ff | 24.06, 24.05 ps | 19.67, 20.02 uA | 20.6, 32.0 |

Every run started from all eight states. At ss `blk_latch_tree` kept its
timing margin at 12.5 ps (s0 setup, 12.541 ps before and 12.535 ps after), its
shortest Tc went from 47.4 to 48.0 ps and the clock divider's supply from
94.1 to 94.6 uA (205.9 and 174.7 CPU-s, the first from a copy of the tree
without the keeper, both with the mux before its output stage was made
stronger).

**Stage 2 of the phase monitor.** The keeper on x of `divider_tspc` puts one
more gate fin on y. After a rising edge that finds x high, y falls about 1 ps
later, z rises later and Nn1 starts to pull x down later. At ss_fast_rc, 30 ps
into the 160 ps high phase of stage 2, x was still 86.9 mV above ground with
Np2 shifted (83.9 mV nominal), where it had been 42.7 mV without the keeper,
against the 60 mV budget. x is driven in that phase and was down to 5.8 mV
40 ps after the edge, and the stage divided. For this bench ss_fast_rc is the
locked ss corner, so the same reading held there.

We first made stage 2 a `divider_static`. The monitor still divided by 32 at
ss_cold, but the static stage is sized to settle 60 ps after a clock edge,
and 30 ps after one its s was 138.0 mV from the supply at ss_fast_rc. Stages 1
and 2 then became `divider_tspc_monitor`, a netlist of its own that was
`divider_tspc` with Nn1 as two rvt fins in place of one lvt fin, and the
lane's dividers were left alone at first. That Nn1 is now in `divider_tspc`
itself (c1 divider, below). Every other device is the same, so stage 1 loads
the bench phase exactly as before. Two lvt fins were tried first. They brought
x down to 8.9 mV at ss_fast_rc, but they turn Nn2 off before y has fully
discharged, and at ff_hot y held low then sat 53.2 mV from ground with Np3
shifted, 36.0 mV with the rvt fins. The three versions of stage 2 compare as
follows (`blk_monitor_held`, schematic, one lvt fin at commit 55427dd and two
at a229ab4).

| Nn1 | x at ss_fast_rc, Np2 shifted | Worst at ss_fast_rc | Worst at ff_hot |
|---|---|---|---|
| one lvt fin, as in `divider_tspc` | 86.9 mV | 86.9 mV (x) | 37.6 mV (y held 1) |
| two lvt fins | 8.9 mV | 36.4 mV (y held 1) | 53.2 mV (y held 0) |
| two rvt fins | 30.1 mV | 36.5 mV (y held 1) | 37.8 mV (y held 1) |

At the locked corners `blk_monitor` gave the following (schematic).

| Corner | Halves, before and after (input periods) | Edges after | Supply before and after | CPU s before, after |
|---|---|---|---|---|
| tt | 15.979 to 16.021, the same | 12.2 / 10.4 ps | 29.3, 29.5 uA | 128.9, 183.8 |
| ss | 15.975 to 16.025, the same | 18.2 / 15.4 ps | 27.8, 28.1 uA | 118.2, 169.8 |
| ff | 15.983 to 16.017, the same | 8.8 / 7.7 ps | 32.7, 33.0 uA | 134.4, 167.1 |

Every run had 0 start failures and a period of exactly 32 input periods. The
second fin on Nn1 adds about 1% to the supply current.

**c1 divider.** The lane's c1 divider is a `divider_tspc` clocked by c3, so
like stage 2 of the monitor it holds its nodes for 160 ps, and it kept the
one-fin lvt Nn1 when the monitor got its own copy. A copy of the word-clock
held bench with the clock at 3.125 GHz, read 30 ps into each phase, gave x
82.7 mV from ground with Np2 shifted (79.6 mV nominal, 3 mV of drift) at
ss_fast_rc and 4.6 mV at ff_hot, and every copy divided. The two-fin rvt Nn1
is now in `divider_tspc`, and `divider_tspc_monitor` is gone, so the monitor's
first two stages are the lane's cell again and load the bench phase exactly as
before. The c1 divider has a held bench of its own, `blk_divider_held_c1`,
with the c3 clock_buffer in front of it and the c1 and c1b clock_buffers
behind it, and three guard rows (Guarded cases).

The held figures compare as follows (schematic). The one-fin column of
`blk_divider_held_c1` is the new deck run on the tree of commit 95bc38a (19.4
and 17.5 CPU-s), whose loads follow the c1 divider's own, and the two-fin
column is commit 2ce9b54.

| Bench and corner | Figure | One lvt fin | Two rvt fins |
|---|---|---|---|
| `blk_divider_held_c1`, ss_fast_rc | x, Np2 shifted (nominal) | 79.0 mV (76.4 mV), row divider_c1_held_x missed | 25.5 mV (24.6 mV) |
| `blk_divider_held_c1`, ss_fast_rc | worst other node | 39.2 mV (y held 1) | 38.9 mV (y held 1) |
| `blk_divider_held_c1`, ff_hot | x, Np2 shifted | 5.0 mV | 1.6 mV |
| `blk_divider_held_c1`, ff_hot | worst other node | 40.7 mV (y held 1) | 40.3 mV (y held 1) |
| `blk_divider_held`, ff_hot | x, Np2 shifted | 1.5 mV | 1.5 mV |
| `blk_divider_held`, ff_hot | worst other node | 53.2 mV (y held 0) | 55.1 mV (y held 0) |
| `blk_divider_held`, ss_fast_rc | worst other node | 46.2 mV (y held 1) | 45.9 mV (y held 1) |
| `blk_monitor_held`, both corners | every figure | as at b349569 | the same to 0.1 mV |

Every copy divided in every run. The rows of the word-clock divider before the
change are those of commit 55427dd. Its y held low with Np3 shifted at ff_hot
moved from 53.2 to 55.1 mV. This is most likely the effect that ruled out
two lvt fins, a faster fall of x turning Nn2 off before y is down, at a
smaller size, and it was not probed further. It stays within the 60 mV
budget, but no row guards it.

At the locked corners of `signoff/tura.toml` the blocks that carry the
lane's dividers gave the following (schematic, before at the commits named,
after at 2ce9b54).

| Bench | Corner | Before | After | CPU s after |
|---|---|---|---|---|
| `blk_divider` | tt | 30.64 ps to the buffered clock, 17.54 uA (55427dd) | 30.94 ps, 17.72 uA | 25.0 |
| `blk_divider` | ss | 40.68 ps, 16.34 uA | 41.09 ps, 16.50 uA | 24.2 |
| `blk_divider` | ff | 24.05 ps, 20.02 uA | 24.32 ps, 20.22 uA | 32.5 |
| `blk_latch_tree` | ss | smallest margin 12.32 ps (timing_margin in the datasheet run) | 11.94 ps (s0 setup), Tc 48.0 to 59.5 ps, 0 errors in 40 bits, clock divider 94.9 uA | 319.0 |
| `blk_latch_tree` | tt | 30.11 ps (the same) | 29.80 ps (s0 setup), Tc 36.0 to 44.3 ps, 0 errors in 40 bits, clock divider 98.1 uA | 301.9 |
| `blk_latch_tree_startup` | tt | 0 order errors, spread 27 UI (datasheet run) | 0, 27 UI (first bit 20 to 47 UI) | 669.4 |
| `blk_mux` | ss | slots 38.83 to 41.14 ps, edge 10.96 ps, skew 0.915 ps, delay 44.61 ps (datasheet run) | the same to the digits printed | 114.6 |
| `blk_monitor` | ss | halves 15.975 to 16.025, edges 18.2 / 15.4 ps, 28.1 uA (b349569) | the same | 200.6 |

Every divider run started from all eight states. The second rvt fin adds about
1% to the divider's supply and 0.3 to 0.4 ps to its delay.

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
- The two divider held benches ran at ff_hot and ss_fast_rc only, and the
  serializer and monitor held benches at all four crossings, always with one
  device shifted at a time. The 8:4 serializers (160 ps phases), the serializer
  masters, the retiming elements and the comparator were not run with a
  shifted device.
- The lane and model benches were not run with the keeper or the two-fin Nn1
  in `divider_tspc` at any corner, so the CI figures that come from them (the
  lane's eye, energy and timing margin) were not rechecked.
- No run carries device noise.
