# Real-number model

The model is real-number SystemVerilog, one block a module, written as the
equations of the block it stands for. It takes every parameter from block runs
on transistors at the same corner, which the model bench makes and writes into
one folder. The model reads that folder at run time (`+params=FOLDER`), so one
build serves every corner.

## Parameter folder

Every value is in SI units. A missing file, a missing name or a line that does
not read as a number stops the model with an error.

`params.txt` holds one `name value` pair a line (`#` starts a comment):

| Name | Meaning |
|---|---|
| `vdd` | supply of the corner (V) |
| `ui` | unit interval (s) |
| `rref` | bench reference resistor for the pull-down search, to vdd (ohm) |
| `cmp_offset` | raw input-referred offset of the comparator in this run (V) |
| `cmp_trim_step` | offset trim step (V) |
| `cmp_trim_bits` | offset trim width |
| `cell_cap` | driver capacitance on each pad for one cell, off fingers included (F) |
| `edge_time` | 0 to 100% ramp of a cell's Thevenin voltage (s) |
| `delay_pre`, `delay_main`, `delay_post` | from a slot boundary (bench phase crossing) to the middle of that tap's Thevenin edge (s) |
| `slot_edge_0` to `slot_edge_3` | error of the start of slot k against k UI, mean removed (s) |
| `rise_skew` | rising Thevenin edges later than falling ones by this (s) |
| `latency_word` | from the c1 edge that launches a word's first half to that word's first bit at the pad (s) |
| `channel_rsource` | source resistance on each pad used for `channel_step.txt` (ohm) |
| `channel_dt` | sample spacing of `channel_step.txt` (s) |

`leg_pu.txt` and `leg_pd.txt` hold 128 rows `code r_cal r_cal_half r_link`,
one driver leg at the corner's own rspread: `r_cal` with half the supply
across the leg (the calibration point), `r_cal_half` the same with the
half-weight finger on, and `r_link` with a quarter of the supply across it
(the link's operating point). `r_cal` and `r_cal_half` are taken from the
replica leg, which is what the calibration compares, and `r_link` from the
driver cell, so a replica that differs from the cell moves the calibrated
impedance in the model as it would on the chip.

`channel_step.txt` holds rows `t v`, uniform in `t` from 0: the far-end
differential voltage for a 1 V differential step of the driver's Thevenin
source at t = 0, behind `channel_rsource` and the driver capacitance of 16
cells on each pad, through pads, ladder and termination.

The model applies `rise_skew` half each way: a cell's Thevenin voltage rises
`rise_skew`/2 after and falls `rise_skew`/2 before the tap's delay, so each
`delay_` figure is the mean of the rising and falling edges. Pre and post cells
carry their taps inverted, so their rising edge follows a falling tap.

## Blocks

The data path is modelled a half word at a time. Each launch of `data_i` on
c1 becomes a frame of 16 bits, and each block passes its result for that frame
to the next as a transaction: tap edges with their times, then changes of the
driver's Thevenin source, then far-end samples on a grid of UI/64.

| Module | Block | What it computes |
|---|---|---|
| `tura_model_latch_tree` | 16:8, 8:4 and retiming | frame origin `t0 = t_launch + latency_word - delay_main - slot_edge_0`, with the c1 period checked against 16 UI |
| `tura_model_mux` | pre, main and post muxes | slot j starts at `t0 + j UI + slot_edge_(j mod 4)`; main carries bit j, pre bit j+1 and post bit j-1, each edge `delay_pre`, `delay_main` or `delay_post` after its slot start |
| `tura_model_driver` | 16 cells | per pad `G = sum 1/r_link`, `V = sum(vdd/r_pu over pulled-up legs)/G`; emits `V_p - V_n` and `1/G_p + 1/G_n` at every change |
| `tura_model_channel` | pads, ladder, termination | `v[n] = sum_k dE_k r(n dt - t_k)` with `r` the step averaged over `edge_time` |
| `tura_model_receiver` | bench receiver | decisions at the eye centre, words to the checker, eye folds on request |
| `tura_model_lane` | the lane | the five blocks above, behind the ports the logic's bench uses |

The channel's step was taken behind `channel_rsource` on each pad. A driver
with other Thevenin resistances drives the same network through a different
divider, so the model replaces its differential voltage `V` by the source that
gives the same far end behind `channel_rsource`:

    E = V (R_L + 2 channel_rsource) / (R_L + R_p + R_n),   R_L = 100 / s_final - 2 channel_rsource

where `s_final` is the last value of `channel_step.txt` and 100 ohm is the
bench receiver. This is exact at DC and, because R_L / 2 is close to the 50 ohm
of the route, also well above the pad's RC corner. The shift of that corner
itself is left out: 45 or 55 ohm instead of 50 moves the 6.7 ps pad time
constant by about 0.35 ps. Mode and code changes reach the pads `delay_main`
after they reach the driver, as they pass through the same select and
pre-driver path. Every leg keeps its link-point resistance whatever the
voltage across it, so the compression when main and post cells drive against
each other (about 0.15 dB at four post cells, a hand estimate) is left out.

The step is taken as zero until it first exceeds 1e-4 of its final value and as
settled after its last sample, so `channel_step.txt` must reach far enough for
its last tenth to move by less than 1%. The skin-effect tail beyond the end is
left out. For the project's channel behind 50 ohm and 67 fF, a 4 ns step stops
1.6% short of its value at 60 ns (0.4545 against 0.4616, a passive ngspice run
of spice/channel.sp), which shifts only the level after long runs of equal
bits.

## Receiver and eye

The receiver decides every bit at one phase of the UI grid and hands the
decisions to the checker in words of 32 (`rx_word_o[0]` earliest) once the
last bit of the word has been sampled. Until an eye has been measured it
samples at the peak of the pulse response (the middle of a flat top).

An eye request (`eye_start_i` held high with `eye_bits_i` set, until
`eye_done_o` rises) collects `eye_bits_i + 2` UI of far-end samples from a UI
boundary and folds them exactly as the transistor lane's eye measurement does:
the first centre is the circular mean of the zero-crossing phases plus half a
UI, the centre then moves to the middle of the open run, and every bit whose
span of one UI either side lies in the window is sorted by the bit sent (not
the decision). The height is the lowest one less the highest zero at the
centre column, and the width is the open run around it, with 64 columns a UI.
The receiver then decides at the new centre. The model has no noise or jitter,
so its eye is the worst case of the pattern and its error count is a count of
bits, not a rate.

## Testbench

`tb_tura_model` runs tura_digital with the replica, comparator and phase
monitor models and the lane model. `make model` builds it once with Verilator
for every corner. The bench phases, the host, tura_digital and the calibration
models are wired in `tura_model_logic.svh`, which the logic bench includes as
well. The host writes registers half a word clock away from the
edge that takes them, and counts a received word as error-free when all its
bits follow the pattern's recurrence from the bits received before it and the
word is not all zeros (the far end of idle cells).

| Mode | Runs | Prints |
|---|---|---|
| `+mode=bist` | cold bring-up, training, PRBS31, wake, then a calibration with Rref at 1.2 times the weakest pull-down leg | everything below, `fail_cal_failed`, `failures` |
| `+mode=wake` | cold bring-up, training and wake on PRBS7 | as bist without PRBS31 |
| `+mode=lane +zpu=N +zpd=N +pre=N +post=N` | PRBS7 from the logic on these codes and cells | `eye_height_mv`, `eye_width_ui`, `eye_centre_ui`, `eye_bits`, `eye_errors` |
| `+mode=rref_sweep` | a cold calibration at each of `+sweep_points` values of Rref, from one pull-down code step below the nearest code to one above | for each point `rref_ohm`, `cal_failed`, the codes and both `zout_` figures |
| `+mode=scan` | cold bring-up and training, then one eye of `+lane_bits` on the trained preset | a `trace` line at every word clock of bring-up (time in ns, sequencer state, trim, pull-down and pull-up replica codes, comparator), the preset search, and a `scan` line for each of the 129 columns (phase in UI from the centre, inner eye height in mV) |

| Figure | Meaning |
|---|---|
| `bringup_ns` | reset release to the first error-free word |
| `wake_ns` | the edge that takes the idle-off write to the first error-free word, codes kept |
| `zpu_code`, `zpd_code`, `trim_code`, `cal_failed` | as read from the registers |
| `zout_pu_ohm`, `zout_pd_ohm` | `r_link` at the found code divided by 16 |
| `eye_height_mv_preP_postQ`, `eye_width_ui_preP_postQ` | far-end PRBS7 eye of every legal preset |
| `preset_pre`, `preset_post`, `eye_height_mv`, `eye_width_ui` | the trained preset, the one with the highest eye |
| `prbs31_bits`, `prbs31_errors`, `prbs31_checker_errors` | PRBS31 on the trained preset: bits folded, errors at the far end and at the logic's checker |
| `noise_mv_rms`, `jitter_ps_rms` | noise and jitter the PRBS31 estimate assumes (none) |

Run lengths are bit and word counts: `+train_bits` (508), `+prbs31_bits`
(32768), `+lane_bits` (508).

`make bist` and `make wake` run on the model bench's folder at tt, which
`signoff sim signoff/tura.toml model --corner tt` writes; `MODEL_PARAMS=DIR`
takes another. `tests/cases/model_tt` is a synthetic folder computed by
`tests/cases/model_params.py` from stated formulas, not from a transistor run.

## Calibration models

Three models stand for the analog side of the impedance calibration and the
clock check, so that the logic's loops close in the logic bench.

| Module | Reads | Does |
|---|---|---|
| `tura_model_replica` | `vdd`, `rref`, `leg_pd.txt`, `leg_pu.txt` | node of the pull-down replica against `rref`, or of the pull-up replica against the pull-down copy (`pullup_i`), settling with a 20 ps time constant; the reference is `vdd/2` |
| `tura_model_comparator` | `cmp_offset`, `cmp_trim_step`, `cmp_trim_bits` | decides `inp - inn + cmp_offset + (trim - 2^(TrimBits-1)) x cmp_trim_step > 0` 60 ps after each rising clock edge, and returns to 0 while the clock is low |
| `tura_model_monitor` | nothing | one bench phase divided by 32, held while `stop_i` is high |

The replica uses `r_cal` and `r_cal_half`, the calibration point, and checks
that every leg falls as its code rises and that the half finger lowers it. The
comparator checks that `cmp_trim_bits` equals the logic's `TrimBits` and that
the trim step is positive. A bench may overwrite `rref` in the replica and
`offset` in the comparator between runs, and may give the comparator input
noise (`noise`, in V rms, with the seed `noise_state`), which is 0 unless set.
The 20 ps settling constant and the 60 ps decision delay are round values
(the replica was estimated to settle in about 90 ps), not characterised ones.

Both read `params.txt` through `tura_model_params_pkg`, which a compile must
list ahead of them.
