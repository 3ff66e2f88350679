# Phase detector

The phase detector (`spice/phase_detector.sp`, written by
`tools/gen_phase_detector.py`) tells the phase calibration whether one of the
three phase errors is positive or negative. It senses k0, k90, k180 and k270
inside `tx_lane`, where the muxes take them, and measures each error as a
difference between two lines through identical input stages. A charge bridge
integrates that difference over exactly eight phase periods, and the result
is held on `outp` and `outn` for a second `comparator_strongarm`, which has its
own 7-bit offset trim. The block has 461 transistors. The 80 of them that the
phase nets see (taps, rotation and input stages) form their own subcircuit,
`phase_detector_inputs`, which the detector instances and which the decks that
copy the lane's phase nets use as the detector's load.

## Ports

| Port | Direction | Function |
|---|---|---|
| `k0`, `k90`, `k180`, `k270` | in | phase nets, each loaded by the same taps |
| `sel0`, `sel1` | in | select, binary (0: I duty, 1: Q duty, 2: skew, 3: rest) |
| `window` | in | integrate while high (cycle A), hold while low (cycle B) |
| `c1` | in | k0/4 from the lane's clock divider, counts the halves of the window |
| `outp`, `outn` | out | held result for the comparator, near vdd/2 |
| `vdd`, `vss` | supply | |

In `tx_lane` the select, window, comparator clock and comparator trim are lane
ports (`pd_sel0`, `pd_sel1`, `pd_window`, `pd_cmp_clk`, `pd_trim0` to
`pd_trim6`), and the decision leaves on `pd_cmp`. The comparator clock passes a
`clock_buffer` inside the lane, as the calibration comparator's does. The lane
bench ties these pins through 1 kohm at rest: select 3, window and comparator
clock low, trim at mid code.

## What it measures

Each select measures, in ps of high time over the window:

| Select | Measure | For the bench errors, a period | Code that trims it |
|---|---|---|---|
| 0 | m_I = high(k0) - high(k180) | 2 d_I | `duty_i` |
| 1 | m_Q = high(k90) - high(k270) | 2 d_Q | `duty_q` |
| 2 | m_S = high(k0 xor k90) + high(k180 xor k270) - high(k0 xor k270) - high(k180 xor k90) | 8 q + 4 (d_Q - d_I) | `skew_q` |
| 3 | none, the comparator trim runs here | | |

A positive measure gives outp above outn, so the comparator decides 1 when the
code is too high. For example, with d_I = +0.3 ps the window measure at select 0
is 8 x 2 x 0.3 = 4.8 ps.

## Principle

Four input stages take the four lines through a rotation of transmission
gates, so stage j sees line j + r. Each stage is two inverters. The first has 4
NMOS and 5 PMOS fins, so that its threshold sits at mid-rail at ss, and the
second has 6 fins of each. At selects 0 and 1 stages 0 and 2 drive the bridge
directly. At select 2 four transmission-gate xors, each between neighbouring
stages, drive it instead. The xors work on copies of the stage outputs (one
4-fin inverter from each of `s` and `sb`), because an xor moves its output node
between its b input and the complement whenever its a input switches. On the
stage outputs themselves, that kick came from the Q stages in the middle of the
I edges and made the select 0 reading depend on the Q pair's errors
(`doc/failures.md`). Each bridge input
opens a source switch into one side (`ba` or `bb`) and a sink switch out of the
other, so one 40 uA source and one 40 uA sink are always steered and
`ba - bb` integrates the pair difference. The switch gates swing only between
vdd and 0.1 vdd (PMOS) or vss and 0.9 vdd (NMOS), which keeps the switches near
saturation and halves the charge each edge couples into the bridge.

The bridge works into one pair of 25 fF integrators (`x1p`, `x1n`) during the
first half of the window and into the other pair (`x2p`, `x2n`) the other way
round during the second half. Between the halves the rotation moves on, so
each line passes through the other stage of its pair and the sign of the
measure at the bridge turns over. The routing turns it back. Signal thus adds
over both halves, while the offset of a stage and the mismatch of the source,
the sink and the switches cancel. At the end the four integrators are joined
onto the port, so outp - outn carries the sum of both halves.

| Select | Rotation, first half | Rotation, second half |
|---|---|---|
| 0 | 2 (k180, k0 on stages 0 and 2) | 0 (k0, k180) |
| 1 | 3 (k270, k90) | 1 (k90, k270) |
| 2 | 3 | 0 |
| 3 | 1 | 1 |

## Window timing

The logic raises `window` on a cw edge for one word clock (cycle A) and lowers
it for the next (cycle B). The comparator clock rises at the cw falling edge in
the middle of cycle B, 12 k0 periods after window rose, and the logic reads
the decision at the end of cycle B.

The detector takes window on k90 and then on k0, so the first half opens on
the second k0 edge after window rises (about 1.7 periods later at tt). The phase
codes change on the same cw edge as window, so the first k0 edge after that
meets the new codes, and the integration starts a whole period after it. Each
half lasts four k0 periods, counted on c1 for the first and by the retimed
window for the second. The second half opens on the next k180 edge (selects 0 and 1) or k90 edge
(select 2) after a retimed copy of the first half's end, where the rotated
bridge is in the state that it had at the start of the first half. At select 0
it opens 1.5 periods after the first half closes and closes about 11.2 periods
after window rises, some 140 ps ahead of the comparator clock (tt). The integrators are cleared at
the start of each window, the port is held at vref while the halves run, and a
c1 flop clears the integrators again after the decision.

The halves last four k0 periods each only when the window reaches the detector
before the first k90 rising edge after the cw edge that raises it. Over the
windows of the phasecal runs (schematic, E1, seed 1, c9db2e8 with the
cosimulation delay at 125 ps) that edge came, on the k90 net, 110 to 118 ps
after cw at tt, 82 to 92 ps at ss and 130 to 136 ps at ff; the trial codes move
it. The k90 flop's own clock buffer and setup shift the deadline at the window
pin by a few ps, which was not measured. A window that misses the edge is taken
one k0 period later. By the counting above, the first half, which still ends on
c1, then lasts three periods and the second, which ends on the retimed window,
five (the halves themselves were not measured in these runs), and the two no
longer cancel. In the phasecal bench the window arrives about 11 ps after cw,
which meets the edge at every corner; with 131 ps the loop missed its row at tt
and ss, and with 256 ps at ff (README, The lane on real clock phases). The
routed logic's phase-port arrival has not been checked against this edge.

A later start does not fit. With one more k0 flop in the window path, the
second half closed 17 ps after the comparator clock rose at tt (schematic,
nominal devices), see `doc/failures.md`.

## Offsets and trims

The comparator is trimmed at select 3, where both integrator pairs rest at the
same reference, so its trim takes up its own offset and the port's rest level
together. What is left at selects 0 to 2 is the residual offset: the window
measure at which the port meets its rest level, divided by the window measure
for 1 ps of that select's error (16 for selects 0 and 1, 64 for select 2).
Half a phase trim step is 0.15 ps, and the project row `pd_offset` holds every
seed and select to that.

## Equal load

Every line carries the same taps, used or not: a one-fin inverter that feeds
the window flops and the routing flop's clock mux, and four 4-fin
transmission gates of the rotation. The bench reads the charge that each phase
net delivers into the detector within 40 ps of each of its rising edges, which
takes in the whole edge and stops where the quadrature lines cross. It takes
the median over the edges of the select 3 windows and, separately, of the step
windows, and the row `pd_load` holds the larger spread of the four to 1%. The
median leaves out the few edges where the chop hands a stage input from one
line to another. A window of 20 ps cut off the tail of each edge and read the
differences in edge shape between the nets as load (see `doc/failures.md`).

## Bench

`blk_phase_detector` (`benches/blocks/phase_detector.py`) drives the four
lines from the bench phases through the real `phase_buffer` at mid code, loads
the phase nets with the lane's retiming clock pins and three muxes, takes c1
and cw from the real `clock_divider`, and produces window and the comparator
clock from cw with the logic's cycle A and cycle B timing through 1 kohm. It
runs two fixed mismatch seeds (vt_sigma/sqrt(fins) on every device of the
detector and of its comparator) side by side in the worker pool.

Each seed first runs 1.6 ns of the same deck at select 3 with no bench error,
and reads the nets' own window measures at mid code from k0 periods 3 to 9.
Its main deck then runs a warm-up window, the 7-bit trim search at select 3 as
the logic makes it, and each select at plus and minus 0.3 ps of its error,
placed about the nets' own error. For example, nets that read m_I = +0.72 ps
(0.045 ps of d_I) get d_I cases of +0.255 and -0.345 ps at the bench sources.
A decision counts as right when it matches the sign of the select's measure at
the phase nets in the same window. The extra cases (E1 at select 0 and a 2 ps
late rising edge on every line for seed 1, a -20 ps Q duty error and a 3 ps
late k180 for seed 2) run only when `PD_EXTRA_CASES=1` is set.

| Figure | Row | Limit |
|---|---|---|
| `pd_offset_max_ps`, worst residual offset over seeds and selects | `pd_offset` | at most 0.15 ps |
| `pd_wrong_decisions`, wrong decisions at +-0.3 ps | `pd_wrong_decisions` | 0 |
| `pd_load_spread_pct`, spread of the charge drawn from the four nets | `pd_load` | at most 1% |

### Results

Schematic runs, ss at commit ae09229 (xor copies and 6-fin second inverters)
and ff at commit 7c27ca4 (before them). tt has not been run on this bench. The
ss run was made with the bench script and the header and netlist that
`signoff sim` wrote for it, one seed after the other, because `signoff sim`
stops the bench at its 20-minute time-out on a loaded machine.

| Figure | ss | ff | Limit |
|---|---|---|---|
| `pd_offset_max_ps` | 0.388 (seed 2, select 2) | 0.210 (seed 1, select 0) | 0.15 |
| `pd_wrong_decisions` | 3 | 1 | 0 |
| `pd_load_spread_pct` | 0.35 (seed 2, select 3 windows) | 0.72 (seed 2, select 3 windows) | 1 |
| `cpu_s` | 2020 | 1639 | |

| Corner | Seed | Trim code | Rest level | Gain, selects 0, 1, 2 | Residual offset, selects 0, 1, 2 | Wrong decisions |
|---|---|---|---|---|---|---|
| ss | 1 | 83 | +0.73 mV | 6.98, 7.52, 26.4 mV/ps | +0.196, -0.108, +0.285 ps | select 0 plus |
| ss | 2 | 80 | -0.93 mV | 8.53, 9.23, 28.3 mV/ps | +0.145, -0.123, +0.388 ps | select 0 plus, select 2 plus |
| ff | 1 | 81 | +1.64 mV | 11.5, 11.1, 29.8 mV/ps | +0.210, +0.027, +0.132 ps | select 0 plus |
| ff | 2 | 85 | +0.21 mV | 6.61, 6.57, 18.0 mV/ps | +0.027, +0.108, +0.013 ps | none |

The gains are per ps of the select's own error, so 7.0 mV/ps at select 0 is
0.44 mV per ps of window measure. The detector misses `pd_offset` and
`pd_wrong_decisions`. Every wrong decision is a plus case that decided 0,
because a positive offset keeps the port under its rest level until the
measure passes it. At ss the xor copies took the select 0 offsets from +0.448
and +0.404 ps (7c27ca4) to +0.196 and +0.145 ps, while select 2 went from
+0.241 and +0.092 ps to +0.285 and +0.388 ps. The seeds' draws differ between
the two versions, because the detector has 16 devices more. At ff the select 0
case of seed 1 sat 0.232 ps of d_I from zero against an offset of 0.210 ps,
close enough for the comparator's trim residue to decide it.
`doc/failures.md` has the analysis so far and the attempts made.

At ss the nets read m_I = +0.67 and +0.68 ps and m_S = -21.0 and -22.3 ps of
window measure at mid code (+0.37, +0.34 and -12.9, -13.5 ps at ff). On
7c27ca4, while the
detector integrates they drift by up to -1.0 ps (select 0) and +2.4 ps
(select 2) from that, so the cases reached the detector at least 4.08 ps of
window measure from zero at ss and 3.63 ps at ff, which is 0.26 and 0.23 ps of
d_I.

The bench took 2020 CPU-s at ss (ae09229, on a machine with more runs than
cores) and 1639 CPU-s at ff (7c27ca4). Most of it is the
14 windows a seed that the logic's protocol fixes at 2.56 ns each.

## Model parameters

`benches/model/detector_gain.py` runs the same deck without mismatch (a warm-up
window, the rest level at select 3, and each select at +-0.3 ps) and writes
`pd_gain_i`, `pd_gain_q` and `pd_gain_s` (V of outp - outn per second of
window measure) and `pd_offset` (the port at zero measure less the rest level,
mean of the three selects). A short comparator deck finds `pd_cmp_offset` at
the port's common mode.

At ss (schematic, commit e6228db) the model bench read the values below, and
printed no stand-in line. The offset is the systematic part described above,
so the model carries it into the phase search (3.16 mV is about 5 ps of window
measure, or 0.32 ps of d_I).

| Parameter | ss |
|---|---|
| `pd_gain_i` | 6.22e8 V/s |
| `pd_gain_q` | 6.46e8 V/s |
| `pd_gain_s` | 6.25e8 V/s |
| `pd_offset` | -3.16 mV |
| `pd_cmp_offset` | -0.002 mV |

The detector deck is the costliest deck of the model step, about 650 CPU-s of
the model bench's 2039 CPU-s at ss.

## In the lane

The lane bench at ss (schematic, commit e6228db, bench phases E1, detector at
rest) used the phase codes 38, 93 and 33 that the logic found on the model, and
compared 327 PRBS7 bits with no error. The far-end eye was 221.33 mV and
0.903 UI (model 0.23% and 1.46% away), and the energy 0.2981 pJ/bit, against
0.2865 pJ/bit before the detector was added. The run took 2373 CPU-s (model
step 1387 s, transient 984 s). The model bench at the same commit kept
timing_margin at 23.33 ps on mid codes and 19.99 ps on the codes found, and
closed all 10 phase cases with a worst slot residual of 0.379 ps. The latch
tree, taps, mux and driver decks, which copy the lane's phase nets, now carry
`phase_detector_inputs` at rest (select 3 holds rotation 1) as the detector's
load. With that load the model bench at ss (schematic, commit 7f0c922) read
timing_margin 22.26 ps on mid codes and 18.93 ps on the codes found (38, 92
and 33), 1.07 and 1.06 ps less than without it, and still closed all 10 phase
cases with a worst slot residual of 0.379 ps.
