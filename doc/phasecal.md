# Phase calibration on transistors

The phasecal bench closes the lane's phase calibration loop on transistors.
The logic runs in Verilator through `d_cosim`, exactly as it is synthesised,
and it trims the four transistor phase buffers from the decisions of the
transistor phase detector and its comparator. When the logic has stored its
codes, a second run on the same circuit holds those codes and reads the four
mux slot widths from the phase nets. Row phase_residual takes the worst slot's
departure from 40 ps (`slot_error_ps`) at every corner. `make phasecal
CORNER=ss` runs it at one corner.

## Circuit

The bench phases carry E1 (d_I = +4 ps, d_Q = -4 ps, q = +4 ps) as 6.25 GHz
pulses with 10 ps edges behind 50 ohm. Everything between them and the logic
is transistors, wired as in `tx_lane`:

| Part | In the bench |
|---|---|
| Phase buffers | four `phase_buffer`, wired to the trim codes as in `tx_lane` (k0 fall and k180 rise on `duty_i`, k90 fall and k270 rise on `duty_q`, k90 and k270 skew on `skew_q`, every other trim at mid code) |
| Loads on k0 to k270 | the three muxes on held streams, each output on 7 fF (16 driver-cell pins), the four retiming flops and the s3 latch with the s0 flop behind `held_pass_gate`, the clock divider on k0, and the detector |
| Clock divider | `clock_divider` on k0, which makes c1 for the detector and cw for the logic, with 1 fF on each for the logic's clock pins |
| Detector | `phase_detector` on k0 to k270, its select and window from the logic |
| Comparator | `comparator_strongarm` on the detector's outputs, clocked from `pd_cmp_clk` through 1 kohm, 2 fF and a `clock_buffer`, trimmed by the logic, each output into a DFFHQNx1 data input |
| Logic | `tura_phasecal_cosim` (sequencer and phase searches from reset) on `{pd_cmp, cw, reset}` |

Every logic output reaches its pins through a `dac_bridge` and 1 kohm, and the
comparator's outp and cw reach the logic through an `adc_bridge` at vdd/2.
Every bridge and the cosimulation have their delays set: 2 ps in the input
bridges, 5 ps in the cosimulation and 5 ps edges out. So the logic answers
about 10 ps after the word clock edge, and the window reaches the detector
about 11 ps after cw. That is much earlier than the routed logic, whose
`data_o` leaves 133.4 ps after its clock edge at the slow corner
(`doc/flow.md`), and the SDC lets the phase ports arrive up to 256 ps after the
edge. The detector needs the window before the first k90 rising edge after cw
(`doc/phase_detector.md`, Window timing), and runs of this bench with a later
logic miss row phase_residual (README, The lane on real clock phases).
The streams are held at 0, 1, 0, 1, so the mux outputs toggle every UI.

The retiming elements are the latch tree's own four flops, latch and pass
gate, but the twelve serializers of `latch_tree` are left out. They load only
c1 and c3, never a phase net, and they cost about 30% of the run. The
reference run below keeps them.

## Mismatch

The bench draws one fixed seed (seed 1) and prints it with the sigma. Every
transistor of the four phase buffers (their 16 trim stages and four clock
buffers), of the detector and of its comparator gets a `delvtrand` drawn from
a normal distribution with sigma `vt_sigma`/sqrt(fins). The detector's draws
come from `random.Random(seed + 200)` in netlist order and the comparator's
from `random.Random(seed)`, as in `blk_phase_detector` and
`blk_comparator_mismatch`, so the three benches can be compared seed for
seed. The phase buffers draw from `random.Random(seed + 300)`, buffer by
buffer (k0, k90, k180, k270). The muxes, retiming and divider carry no
mismatch, since they only load the phase nets.

## Runs

The loop run starts from initial conditions with the logic in reset, which is
released at 1.8 ns. The phase calibration starts two word clocks later and takes 70 to 86
word clocks, and the logic prints its outcome (`phase_logic_*`) one word clock
after it ends. The run is checked once a word clock and stops when the
detector window has been low for four word clocks, which never happens inside
a search, where windows are at most two word clocks apart. A run that reaches
the phase time-out of 128 word clocks without that stops there and fails.

ngspice cuts trtol to 1 whenever XSPICE devices are present. The loop run sets
it back to 7 (`xtrtol`), the value that every analog deck of the project runs
at, and takes a 2 ps step limit with KLU. A loop run whose time step collapses
("Timestep too small") runs again from the start at 1 ps in its own folder,
and the bench prints the limit it ran at (`loop_step_ps`). The slot run has no
XSPICE devices and runs at a 1 ps step limit. It holds the codes that the
logic printed, select 3 with window and comparator clock low (where the logic
leaves them), and reads the slots over eight whole periods (one word clock)
after 1 ns. The two halves of that window must agree within 0.1 ps.

The bench fails (exits non-zero) when a run does not finish, when the loop run
ends without the window going idle, when a `phase_logic_*` line is missing or
garbled, when the code pins at the end of either run differ from what the
logic printed, or when the comparator outputs sit between the rails where the
logic reads them. A calibration that the logic reports as failed is not an
error of the bench: its codes are then at mid code, and the slot widths are
read on them, so the row judges the lane as it would run.

## Step limit and loads

The loop run's settings were checked against a reference run
(`TURA_PHASECAL_REFERENCE=1`) at ss with the bench of 875ce19 and the
detector netlist of e6228db, before the detector's input stages became a cell
of their own: trtol 1, a 1 ps step limit and the whole latch tree on held data, so
that c1 and c3 carry the twelve serializers as in the lane. What was compared
is every comparator decision of the four searches, in order, the stored codes
and the slot widths.

| Loop run at ss | Decisions by select (3, 0, 1, 2) | Codes (duty_i, duty_q, skew_q, trim) | Slot error | Loop CPU-s |
|---|---|---|---|---|
| reference: 1 ps, trtol 1, whole latch tree | 01010100, 101010111, 001011111, 10111000 | 42, 104, 35, 85 | 1.480 ps | 5306 |
| bench: 2 ps, trtol 7, retiming only | 01010100, 101010111, 001011111, 10111000 | 42, 104, 35, 85 | 1.481 ps | 1846 |
| 10 ps, trtol 7, retiming only | 01010100, 101000111, 00101100, 10110100 | 46, 105, 37, 85 | 1.890 ps | 1413 |
| 10 ps, trtol 7, whole latch tree | 01010100, 101000111, 00101100, 10110100 | 46, 105, 37, 85 | 1.889 ps | 1150 |

The 2 ps run made exactly the reference's decisions, and the detector's
output before each select-0 decision was within 0.15 mV of the reference's.
At 10 ps that output came out about 5 mV lower, the I duty search read its
fifth trial (code 44) the other way and ended four codes higher, so a 10 ps
limit is not kept. Leaving the serializers out changed no decision at 10 ps
and moved no slot by more than 0.002 ps in the slot run, so they do not bear
on the figure. The 2 ps and 10 ps rows without the reference were run by a
script around the bench's own functions, with only the step limit, the
options and the retiming loads set as shown.

## Results

Every figure is from the schematic, with the logic in Verilator, on E1 and
mismatch seed 1 (vt_sigma 30 mV). The 47ef343 rows come from one whole
sign-off run, and the ae09229 row from a single run of the same detector,
with its xors on their own copies of the stage outputs. The cc3a960 rows
are the detector before that change (as merged on main at 573c90d), and the
ss run of ae09229 was made with the bench script on the header and netlist
that `signoff sim` wrote.

| Detector | Corner | duty_i, duty_q, skew_q, trim | Word clocks | Slot 0 | Slot 1 | Slot 2 | Slot 3 | Slot error | phase_residual | CPU-s, loop and slots |
|---|---|---|---|---|---|---|---|---|---|---|
| 47ef343 (whole run) | tt | 34, 106, 29, 80 | 78 | 40.368 ps | 40.363 ps | 40.117 ps | 39.152 ps | 0.848 ps | met | 2948 in all |
| 47ef343 (whole run) | ss | 37, 103, 30, 83 | 72 | 40.142 ps | 40.689 ps | 39.637 ps | 39.531 ps | 0.689 ps | met | 2651 in all |
| 47ef343 (whole run) | ff | 26, 111, 22, 78 | 76 | 40.256 ps | 40.232 ps | 40.093 ps | 39.419 ps | 0.581 ps | met | 2892 in all |
| ae09229 | ss | 37, 103, 30, 83 | 72 | 40.142 ps | 40.689 ps | 39.637 ps | 39.531 ps | 0.689 ps | met | 2491, 102 |
| cc3a960 | tt | 37, 106, 30, 81 | 74 | 40.466 ps | 40.650 ps | 39.835 ps | 39.049 ps | 0.951 ps | met | 2563, 111 |
| cc3a960 | ss | 42, 104, 34, 83 | 76 | 40.784 ps | 40.792 ps | 39.662 ps | 38.762 ps | 1.238 ps | missed | 2542, 103 |


The loop's weak search is the I duty. On cc3a960, at the duty_i code where
the detector's select-0 decision turned, k0 was still high 3.2 ps longer than
k180 each period at ss, read at mid-rail on the phase nets, because the Q
stages kicked the I stage outputs through the xors in the middle of their
edges, so the I reading followed the Q codes. With the xors on their own
copies the I pair ends 0.83 ps long (w0 + w1) at ss. Part of what is left
comes with the phase buffers' mismatch, and the rest is not explained yet
(`doc/failures.md`, phase calibration bench).

A bench run costs about 44 CPU-minutes a corner on this machine, four times
the 10 minutes that the architecture budgets, and almost all of it is the loop
run: about 100 ns of transient at 2 ps on some 1700 BSIM-CMG devices. The
step limit cannot be raised without changing the decisions (see above), and
the loads on the phase nets are the lane's own.

## Sweep

`make phasecal-sweep CORNER=ss` runs the model bench's phase cases on
transistors, each case its own loop and slot run in its own folder, through
the worker pool. The cases are read from `model/tb_tura_model.sv`, so both
benches run one list. The case with mismatch takes this bench's seed, and the
others run without mismatch, as on the model. `tools/tura/phasecal_sweep.py`
writes `doc/phasecal_sweep.md` and `doc/phasecal_sweep.csv` from the sweep's
log, failures included. The sweep is not part of CI.

The recorded sweep (`doc/phasecal_sweep.md`) ran at ss on 2af5f7b, before the
detector's xors took their own copies of the stage outputs, with the ten cases
side by side (about 4000 CPU-s each on a full machine). Nine cases end within
the limit, the worst of them k180 delayed alone by 3 ps (0.859 ps). The case
with mismatch is this bench's own run and misses with 1.238 ps, as in the
results above, while the same case without mismatch (e1) ends at 0.605 ps.
The sweep has not been rerun on ae09229.

## Fault

`tests/faults/phase_buffer_fall_code.patch` puts the fall stage of every phase
buffer on the rise code, a slip in copying a port list. duty_i then moves k180
as a whole and no longer k0's falling edge, so the I duty search sees a
measure that its code hardly changes, runs to code 0 and fails the phase
calibration. The codes go to mid code and the slots carry E1 as it comes.

| Run at tt, cc3a960 | Codes (duty_i, duty_q, skew_q, trim) | Failed | Word clocks | Slots 0 to 3 | Slot error | phase_residual |
|---|---|---|---|---|---|---|
| design | 37, 106, 30, 81 | no | 74 | 40.466, 40.650, 39.835, 39.049 ps | 0.951 ps | met |
| with the fault | 64, 64, 64, 64 | yes | 38 | 43.864, 40.533, 34.902, 40.701 ps | 5.098 ps | missed |

In the whole run of 47ef343 signoff ran the patch on a copy after the spec
stage and caught it at ss with a slot error of 5.857 ps (0.689 ps without
it). It runs a fault's corners one after another, about 20 minutes each for
this bench, and the run had already reached 98 minutes, so it was stopped at
tt and the `[[fault]]` entry was taken out of `signoff/tura.toml` to keep CI
inside its limit (`signoff/pending`, fault-phase). On the earlier detector netlist (e6228db) the same fault gave 4.736 ps at ff against 0.474 ps
without it. The first candidate, a trim whose bank switches of bits 4 and 5
took each other's select line, gave 1.055 ps there, which misses the row by
only 0.055 ps, so it was replaced by the slip above, whose failure does not
hang on where the codes land.
