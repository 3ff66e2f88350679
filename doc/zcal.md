# Impedance calibration bench

The zcal bench runs the lane's own calibration logic around the transistor
replica legs and comparator, with a fixed set of mismatch seeds, and then
measures the driver cells on the codes that the logic stored. It is a command
bench (`benches/zcal/zcal.py`) that CI runs at tt, ss and ff, and
`make zcal CORNER=ss` runs it at one corner and prints each seed's
codes and Zout.

## Circuit

The logic is `tura_sequencer` and `tura_zcal`, built with Verilator for
d_cosim under a small top (`rtl/tura_zcal_cosim.sv`). The top holds enable
high from reset and answers the clock check at once as healthy, because the
bench has no phase monitors. The replica and comparator lines come from the
same assignments as in `tura_digital` (`rtl/tura_replica_drive.svh`), and each
reaches its pins through 1 kohm.

| Part | In the bench |
|---|---|
| Pull-down search | `replica_leg` (pull-down) on the zq pad, against Rref of 816.4 ohm to vdd. The pad carries 200 fF times `cspread`. |
| Pull-up search | `replica_leg` (pull-up) against a second pull-down replica at the code just found, half finger off |
| Compare node | two slvt pass gates pick zq or the leg pair, driven by `cal_pullup` |
| Reference | on-chip divider of two 2 kohm resistors, both times `rspread` |
| Comparator | `comparator_strongarm`, clocked from `cmp_clk` through a `clock_buffer`, each output into a DFFHQNx1 data input as in the comparator bench |
| Driver | `driver_cell` with `cells=16`, in main mode with main high, on the codes found |

Rref is the model bench's value (`rref_fit_ohm` at tt), a board resistor that
stays the same at every corner.

Mismatch is drawn for seeds 1 to 8. Every transistor of the comparator and
of the three replica legs gets a `delvtrand` from a normal distribution with
sigma `vt_sigma`/sqrt(fins), and the bench prints the sigma it used. The
comparator draws are those of `blk_comparator_mismatch` for the same seed
(Python's `random.Random(seed)` in netlist order), so the trim codes of the
two benches can be compared. The replica draws come from
`random.Random(seed + 100)`, over the pull-down, pull-down copy and pull-up
legs in that order. The clock buffer, the pass gates, the flop loads and the
driver cells carry no mismatch. The divider has no transistors.

## Timing

The logic runs at twice the word rate (640 ps), so the comparator fires once
every 1280 ps and its clock is high for 640 ps, as in the comparator's block
bench. Each trial code is applied 640 ps before the clock rises. The
transient runs 90 logic clocks after reset, which leaves about three clocks
after the sequencer reaches active, and ngspice steps at most 5 ps.

Both choices were checked on seed 1 at tt:

| Run | Codes (trim, zpd, zpu) | CPU time |
|---|---|---|
| 640 ps logic clock, 5 ps step (the bench) | 83, 54, 48 | 33 s |
| 1280 ps logic clock (the word rate), 5 ps step | 83, 54, 48 | 51 s |
| 640 ps logic clock, 1 ps step | 83, 54, 48 | 120 s |

## Measurement

When the sequencer reaches active, or calibration fails, the logic prints its
outcome and the codes it stored. At the end of the run the bench reads the
trim and replica lines, which then carry the stored codes, and requires that
they agree with what the logic printed.

Zout is defined as in the model bench: the link puts a quarter of the supply
across each leg, so padp is held at 0.75 vdd and padn at 0.25 vdd, and each
side's Zout is a quarter of the supply over its pad current. With 16 cells
that is the single-ended output impedance directly. The driver run is a 1 ns
transient operating point followed by a 2 ns transient at the found codes,
and the pad currents must have moved less than 0.1% over the last 500 ps. A
pair of codes that two seeds share is measured once.

A seed counts as calibrated only if the logic reports done with neither
failed nor time-out, the trim code is neither 0 nor 127, and neither leg code
is within one code of an end (0, 1, 126 or 127). A seed that fails any of
these prints `zout_ohm = 0`, so the row fails, and it is not counted in
`seeds`. A run that cannot give figures (an ngspice error, a missing or
garbled line, a level between the rails, an unsettled current, or lines that
disagree with the logic) also prints `zout_ohm = 0`, and the bench exits
non-zero.

| Figure | Meaning |
|---|---|
| `vt_sigma_mv` | threshold sigma of one fin at the corner |
| `zout_ohm` | both legs of every seed, so the `zout` row judges each of them |
| `zout_worst_ohm` | the value farthest from 50 ohm |
| `seeds` | seeds calibrated and measured |
| `cpu_s` | CPU time of the bench |

The seeds run side by side, each in its own folder and ngspice process,
`TURA_WORKERS` at a time (4 unless it is set). Each seed's deck and draws are
the same whatever the count, and the figures are printed in seed order, so
the count changes only the elapsed time. For runs by hand,
`TURA_ZCAL_SEEDS=1,2` picks seeds, `TURA_ZCAL_MAX_STEP` sets the step limit
and `TURA_ZCAL_WORD` the logic clock period.

## Results

Schematic, one `signoff sim signoff/tura.toml zcal --corner NAME` run a
corner on this tree, vt_sigma 30 mV. Each cell gives trim, zpd and zpu codes,
then the pull-up and pull-down Zout in ohm.

| Seed | tt | ss | ff |
|---|---|---|---|
| 1 | 83, 54, 48: 49.60 / 50.04 | 85, 97, 104: 49.15 / 49.47 | 82, 33, 25: 49.72 / 50.37 |
| 2 | 83, 54, 48: 49.60 / 50.04 | 84, 97, 105: 49.01 / 49.47 | 82, 33, 25: 49.72 / 50.37 |
| 3 | 70, 54, 49: 49.27 / 50.04 | 70, 97, 107: 48.75 / 49.47 | 70, 33, 25: 49.72 / 50.37 |
| 4 | 80, 54, 48: 49.60 / 50.04 | 79, 97, 105: 49.01 / 49.47 | 79, 33, 25: 49.72 / 50.37 |
| 5 | 54, 54, 48: 49.60 / 50.04 | 53, 97, 105: 49.01 / 49.47 | 53, 33, 25: 49.72 / 50.37 |
| 6 | 62, 54, 48: 49.60 / 50.04 | 64, 97, 103: 49.28 / 49.47 | 61, 33, 25: 49.72 / 50.37 |
| 7 | 56, 53, 48: 49.60 / 50.41 | 55, 97, 106: 48.88 / 49.47 | 56, 33, 25: 49.72 / 50.37 |
| 8 | 57, 54, 48: 49.60 / 50.04 | 58, 97, 105: 49.01 / 49.47 | 57, 33, 25: 49.72 / 50.37 |
| Farthest from 50 ohm | 49.27 | 48.75 | 50.37 |
| Seeds calibrated | 8 | 8 | 8 |
| CPU time | 247 s | 309 s | 280 s |

Every leg of every seed lies within 1.3 ohm of 50 ohm, well inside 45 to 55
ohm, and no search came near an end of its range. The trim codes match those
of `blk_comparator_mismatch` within one code, which is the difference
between its truncating search and the logic's rounding one. The pull-down
code moved by one code at most between seeds. The pull-up code spans four
codes at ss (103 to 107), because its search carries the pull-down copy's
mismatch as well as its own, and that spread is worth about 0.5 ohm.

## Replica fault

The replica fault (`tests/faults/replica_code_bits.patch`) swaps the code
bits of the replica's two largest fingers, so at codes 32 to 95 the replica
no longer matches the driver cells. Its `[[fault]]` entry fails row `zout` on
this bench. A fault run simulates its row at all three corners, so we
compared the two benches that could catch it, each run once at tt on a
patched copy of this tree:

| Bench with the fault, tt | Result | CPU time |
|---|---|---|
| zcal | zpd 85 or 86 and zpu 80 or 81 (54 and 48 without the fault), Zout 41.98 to 42.40 ohm, so `zout` is missed on every seed | 279 s |
| model | the model stops on its assertion that a leg falls from code 63 to 64, so `zout_model` gets no value | 497 s |

The zcal bench is cheaper, and it gives a failing figure where the model
bench only stops, so the fault is aimed at zcal. The ss and ff fault runs
were not made by hand.

## Not covered

The driver cells carry no mismatch, so the cell-to-cell spread of the 16
cells is not in these figures. The crossed corners were not run. The
transient carries no device noise.
