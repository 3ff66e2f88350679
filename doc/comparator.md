# Calibration comparator

The comparator (`spice/comparator_strongarm.sp`) tells the calibration logic,
once a word clock, whether its inp sits above its inn. It is a StrongARM latch
with an NMOS input pair at vdd/2, a second pair of half the size that carries
the offset trim, and a set-reset latch that holds full-swing outputs for the
logic through the precharge. It only works during calibration: first with both
pair gates on the reference (`short` high) for the offset search, then with a
replica leg on inp and the on-chip reference divider on inn.

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | compare nodes, near vdd/2 |
| `short` | in | high: the inp pair gate is taken from inn instead of inp |
| `trim0` to `trim6` | in | offset trim, offset binary: code 64 is zero trim, and a higher code moves the decision towards outp high |
| `clk` | in | evaluates while high, precharges while low |
| `outp`, `outn` | out | full-swing decision, outp high when inp is above inn plus the trim; held from the decision until the next one |
| `vdd`, `vss` | supply | |

Inputs, `short` and the trim code must be settled when clk rises. Both the
input gates and the trim nodes settle with time constants near 60 ps, and the
block bench changes them 580 ps before each rising edge. With one leg code step
at the input the outputs settle at most 97 ps after the rising edge (ss).
Smaller inputs take longer, so the logic should read the outputs late in the
high phase or after it.

## Design

The input pair has 32 lvt fins on each side. lvt gives the pair enough
overdrive at a 0.33 V common mode, and 32 fins put the pair's own offset sigma at
7.5 mV (30 mV/sqrt(32), times sqrt(2) for the two devices). Each gate sits
behind a two-fin slvt pass gate and carries 20 fF. When clk rises the tail
falls by about 0.3 V and kicks both gates through the pair's capacitance. The
20 fF holds that kick to about 13 mV and makes it nearly the same on both
gates, whatever the source resistance behind each input.

The trim pair has 16 lvt fins on each side, on the same tail. Its gates,
trimp and trimn, come from two R-2R ladders (R = 40 kohm) driven by inverters
from the trim bits. One ladder takes the code and the other its complement, so
trimp rises and trimn falls about vdd/2 as the code goes up. The complementary
ladder ends on vdd, which adds one LSB, so the two sides are equal at code 64
and their common mode is vdd/2 at every code. A resistor of 0.3 R between
trimp and trimn cuts the ladder swing to about 1.4 mV a code, which moves the
trip point by about 0.75 mV a code at tt. Each leg resistor is 2R less the
inverter's on resistance at tt, and the inverters are large (16 and 22 fins),
so the step at the 63 to 64 carry stays within 10% of the mean step at every
corner. Each trim node carries 10 fF, the same capacitance per fin as the
input pair, so the tail kick moves both pairs alike and the trim gain holds.

The ladders draw about 15 uA whenever vdd is up, whatever the code. Firing
once a word clock adds about 10 fJ a decision at tt.

## Block benches

`blk_comparator` (`benches/blocks/comparator_strongarm.sp`) runs the nominal
comparator, and `blk_comparator_mismatch` (`benches/blocks/comparator_mismatch.py`)
runs eight fixed seeds of device mismatch around the same circuit. Run either
at one corner with `make blocks BENCH=blk_comparator CORNER=ss`.

A bench phase at 781.25 MHz with 10 ps edges, behind 50 ohm and 2 fF of route,
drives a `clock_buffer`, which clocks the comparator. inp is driven through
400 ohm, the replica node (an 800 ohm leg against the 800 ohm reference), and
inn through 1 kohm, a divider of two 2 kohm resistors. Both are bench sources,
so a differential input v is applied as vdd/2 + v/2 on inp and vdd/2 - v/2 on
inn, which keeps the input common mode where calibration holds it. The trim
bits and `short` come through 1 kohm each. Each output drives the data input
of the kit's DFFHQNx1 (three-fin NMOS and PMOS gates) and 0.3 fF of route.

Every comparison changes the inputs or the code 50 ps after clk falls and reads
the held outputs after the next fall. A decision whose outputs are not within
10% of the rails counts as a hold error. A trip point is the differential
input at which the decision changes, found by a binary search in that window.

The model bench reads `cmp_trim_step_mv`, `cmp_trim_range_mv` and
`cmp_trim_bits`, which are measured as follows.

1. With the clock low, a DC sweep of the code records trimp - trimn at all 128
   codes.
2. Trip points are found at codes 0, 127 (14 steps over 200 mV), 64 (11 steps
   over 20 mV), 32 and 96 (9 steps over 6 mV about the value the ladder
   predicts), all to about 12 uV.
3. Between each pair of neighbouring anchor codes, the trim gain is the change
   of the trip point over the change of trimp - trimn. The step of code c is
   that gain times the ladder's own step from c to c + 1. This takes every
   ladder carry from the DC sweep and the gain, which changes only slowly along
   the range, from the comparator itself.
4. The range on each side is the distance of the trip point at code 127, or
   code 0, from the trip point at code 64.

The bench stops with an error when a trip point lies outside its search window
or a higher code does not move the decision towards outp high.

After the trim figures, the bench runs the offset search as the logic does:
`short` high, one trial bit a comparison from the MSB, and a bit kept while the
decision stays low. It then finds the trip point at that code with `short` low
and applies one leg code step (vdd x 0.025/4 at the compare node) in each sign,
twice.

| Figure | Meaning |
|---|---|
| `cmp_trim_bits` | trim width, 7 |
| `cmp_trim_step_mv` | largest step over the 127 code steps |
| `cmp_trim_step_min_mv`, `cmp_trim_step_mean_mv` | smallest step, and (trip(0) - trip(127))/127 |
| `cmp_trim_range_mv` | the smaller of `cmp_trim_range_up_mv` (trip(64) - trip(127)) and `cmp_trim_range_down_mv` (trip(0) - trip(64)) |
| `cmp_offset_mv` | trip point at code 64 |
| `cmp_trim_code` | code found by the offset search |
| `cmp_resolve_mv` | trip point at that code: the smallest differential input resolved correctly in both signs |
| `cmp_leg_step_mv`, `cmp_leg_step_errors` | one leg code step, and wrong decisions at plus and minus that input |
| `cmp_decision_ps` | ck rising to the later of the two output crossings, worst of the three leg-step decisions that flip the outputs |
| `cmp_hold_errors` | decisions whose outputs were not full swing |
| `cmp_static_ua`, `cmp_power_uw` | supply current with the clock low, and average power while firing at 781.25 MHz |
| `cpu_s` | CPU time of the bench |

The mismatch bench draws, for seeds 1 to 8, a threshold offset for every device
of the comparator from a normal distribution with sigma vt_sigma/sqrt(fins)
(Python's `random.Random(seed)`, in netlist order) and sets it with
`delvtrand`. For each seed it prints the raw offset (`cmp_seedN_offset_mv`, the
trip point at code 64, 12 steps over 160 mV), the code of the offset search
(`cmp_seedN_trim_code`) and the trip point left at that code
(`cmp_seedN_residual_mv`), then the worst of each over the seeds, the smallest
distance of a code from either end (`cmp_mismatch_code_margin`) and the number
of seeds whose code is 0 or 127 (`cmp_mismatch_end_codes`).

Both benches step at most 5 ps. A run of `blk_comparator` at ff with a 1 ps
limit gave the same code and decision time, trim figures within 0.5% and
offsets within 12 uV (155 CPU-s against 75).

At ff the latch regenerates within a few picoseconds. When a 5 ps step lands
on the start of a regeneration, Newton's method can fail to converge, and the
retries at ever smaller steps never recover, so the transient stops with
"timestep too small". ngspice names the first node of the netlist that has not
converged, which is `ick`, the clock buffer input, because it is the first
node of the deck that no source holds. The trouble lies in the latch rather
than at `ick`. In copies of the deck whose clock edge was moved by 0 to 0.8
ps, this stopped three runs of five at ff with slow passives (ff_slow_rc) and
none of five at ff. A dummy source (`vgrid`) therefore places a step
breakpoint every 5 ps from 20 to 80 ps after each rising clock edge. After a
breakpoint ngspice restarts its step at a tenth of the gap, so every decision
is crossed in steps of 2 ps or less while the rest of the cycle keeps its 5 ps
steps. That costs about 18% more time points and 21% more Newton iterations.
With the breakpoints all ten of those runs completed. At tt, ss and ff every
trim, range, decision and power figure moved by less than 1%, and the offsets
and the smallest resolved inputs by 12 uV or less. The mismatch bench and the
model bench run the same circuit, so both take the breakpoints with it. Gear
integration was tried first. It ended the step-to-step ringing of `ick` that
the trapezoidal rule leaves after each clock edge, but the run at ff then
stopped in the same way.

## Results

Schematic, `blk_comparator`, with the step breakpoints:

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest trim step | 0.766 mV | 0.731 mV | 0.827 mV |
| Smallest trim step | 0.750 mV | 0.652 mV | 0.775 mV |
| Mean trim step | 0.757 mV | 0.720 mV | 0.782 mV |
| Trim range, smaller side | 47.7 mV | 45.4 mV | 49.2 mV |
| Offset at code 64 | -0.16 mV | 0.00 mV | -0.30 mV |
| Code found | 63 | 64 | 63 |
| Smallest input resolved | 0.58 mV | 0.03 mV | 0.53 mV |
| One leg step, wrong decisions | 4.38 mV, 0 | 4.16 mV, 0 | 4.59 mV, 0 |
| Decision time | 72 ps | 97 ps | 52 ps |
| Static current | 14.9 uA | 13.5 uA | 18.4 uA |
| Power while firing | 18.5 uW | 8.9 uW | 23.1 uW |
| CPU time | 78 s | 68 s | 123 s |

Without the breakpoints the same runs gave a largest step of 0.760, 0.730 and
0.826 mV, a range of 47.4, 45.4 and 49.2 mV, decisions of 71, 97 and 52 ps and
18.3, 8.9 and 23.3 uW, with the same codes (92, 54 and 69 CPU-s). The CPU
times were taken on a shared machine and vary by tens of percent from one run
to the next (114 s for a second run at tt without the breakpoints), so the
time points above are the better measure of cost.

Schematic, `blk_comparator_mismatch` (raw offset in mV, code, residual in mV):

| Seed | tt | ss | ff |
|---|---|---|---|
| 1 | 16.39 / 83 / 0.20 | 17.17 / 85 / 0.26 | 15.53 / 81 / 0.32 |
| 2 | 13.38 / 83 / 0.02 | 13.93 / 84 / 0.45 | 12.95 / 82 / -0.14 |
| 3 | 5.33 / 70 / 0.52 | 5.18 / 70 / 0.60 | 5.53 / 70 / 0.50 |
| 4 | 10.18 / 79 / 0.56 | 9.63 / 79 / 0.36 | 10.41 / 80 / -0.10 |
| 5 | -6.50 / 54 / -0.01 | -6.19 / 53 / 0.63 | -6.78 / 54 / -0.12 |
| 6 | -0.76 / 62 / 0.48 | 0.21 / 64 / 0.20 | -1.50 / 61 / 0.45 |
| 7 | -6.19 / 56 / 0.27 | -6.23 / 55 / 0.58 | -5.88 / 57 / 0.06 |
| 8 | -5.10 / 57 / 0.26 | -4.04 / 58 / 0.25 | -5.72 / 57 / -0.10 |
| rms raw offset | 9.27 mV | 9.37 mV | 9.11 mV |
| codes from the nearer end | 44 | 42 | 45 |
| codes at an end, hold errors | 0, 0 | 0, 0 | 0, 0 |
| CPU time | 121 s | 121 s | 112 s |

This table was run before the step breakpoints. With them, the mismatch bench
at tt gave an rms raw offset of 9.31 mV, codes 44 from the nearer end and a
largest residual of 0.54 mV, and at ff 9.12 mV, 45 codes and 0.51 mV, with no
code at an end and no hold error (110 and 129 CPU-s). Every seed kept its
code within one step; ss was not rerun.

The 8-seed rms of 9.3 mV puts four sigma near 37 mV, inside the smaller trim
range of 45.4 mV at ss, and every seed's code lies at least 42 codes from
either end. The residual offset stays within one trim step, under 0.7 mV. That
is inside the residual-offset share of the calibration error budget (0.5% of a
leg, 0.84 mV at ss) and well under one leg code step (4.2 mV at ss).

## Not covered

The transient runs carry no device noise, so the resolution figures are
noiseless, and no noise analysis of the comparator was run. The crossed
corners are reported in Crossed corners, Results. The inputs come from resistors standing in for the
replica node and the reference divider; the zcal bench runs the real chain.
Only a 1 kohm reference was run. A divider of higher resistance takes more of
the kick through the pass gates and should be checked there.
