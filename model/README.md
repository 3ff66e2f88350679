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
| `pd_gain_i`, `pd_gain_q`, `pd_gain_s` | phase detector output (outp - outn, V) per second of its measure over the window |
| `pd_offset` | detector output with zero measure, after chopping (V) |
| `pd_cmp_offset` | the detector comparator's trip point with its sign turned, as `cmp_offset` (V) |

`leg_pu.txt` and `leg_pd.txt` hold 128 rows `code r_cal r_cal_half r_link`,
one driver leg at the corner's own rspread: `r_cal` with half the supply
across the leg (the calibration point), `r_cal_half` the same with the
half-weight finger on, and `r_link` with a quarter of the supply across it
(the link's operating point). `r_cal` and `r_cal_half` are taken from the
replica leg, which is what the calibration compares, and `r_link` from the
driver cell, so a replica that differs from the cell moves the calibrated
impedance in the model as it would on the chip.

`phase_trim.txt` holds 128 rows `code rise_r rise_f fall_r fall_f skew_r
skew_f`: the shift in s of a phase buffer output's rising (`_r`) and falling
(`_f`) edge when that one trim (rise, fall or skew) is at `code` and the other
two at mid code, against all three at mid code. Lines that start with `#` are
comments.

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
| `tura_model_mux` | pre, main and post muxes | slot j starts at `t0 + j UI + slot_edge_(j mod 4) + shift_(j mod 4)`, with the shifts from the phase model; main carries bit j, pre bit j+1 and post bit j-1, each edge `delay_pre`, `delay_main` or `delay_post` after its slot start |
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

`tb_tura_model` runs tura_digital with the replica, comparator, phase monitor,
phase and detector models and the lane model. `make model` builds it once with Verilator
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
| `+mode=lane +zpu=N +zpd=N +pre=N +post=N` | PRBS7 from the logic on these codes and cells, and on `+duty_i`, `+duty_q` and `+skew_q` (64 unless given) through the phase_code override | the codes, `eye_height_mv`, `eye_width_ui`, `eye_centre_ui`, `eye_bits`, `eye_errors` |
| `+mode=rref_sweep` | a cold calibration at each of `+sweep_points` values of Rref, from one pull-down code step below the nearest code to one above | for each point `rref_ohm`, `cal_failed`, the codes and both `zout_` figures |
| `+mode=scan` | cold bring-up and training, then one eye of `+lane_bits` on the trained preset | a `trace` line at every word clock of bring-up (time in ns, sequencer state, trim, pull-down and pull-up replica codes, comparator), the preset search, and a `scan` line for each of the 129 columns (phase in UI from the centre, inner eye height in mV) |
| `+mode=phase_cases` | the phase calibration from reset for each of ten cases: d_I, d_Q and q alone at +6 and -6 ps, E1, a common rise and fall difference of 2 ps, k180 delayed alone by 3 ps, and E1 with a mismatch draw | a `phase case` line for each case (codes, failed flag, width - 40 ps of each slot), `phase_slot_error_ps` and `phase_cases` |

| Figure | Meaning |
|---|---|
| `bringup_ns` | reset release to the first error-free word |
| `wake_ns` | the edge that takes the idle-off write to the first error-free word, codes kept |
| `zpu_code`, `zpd_code`, `trim_code`, `cal_failed` | as read from the registers |
| `duty_i_code`, `duty_q_code`, `skew_q_code`, `pd_trim_code`, `phase_cal_failed` | the phase codes in use and the phase calibration's flag after bring-up |
| `phase_slot_error_ps` | the largest departure of a slot width from 40 ps over every phase case, failed cases included |
| `phase_cases` | phase cases run |
| `zout_pu_ohm`, `zout_pd_ohm` | `r_link` at the found code divided by 16 |
| `eye_height_mv_preP_postQ`, `eye_width_ui_preP_postQ` | far-end PRBS7 eye of every legal preset |
| `preset_pre`, `preset_post`, `eye_height_mv`, `eye_width_ui` | the trained preset, the one with the highest eye |
| `prbs31_bits`, `prbs31_errors`, `prbs31_checker_errors` | PRBS31 on the trained preset: bits folded, errors at the far end and at the logic's checker |
| `noise_mv_rms`, `jitter_ps_rms` | noise and jitter the PRBS31 estimate assumes (none) |

Run lengths are bit and word counts: `+train_bits` (508), `+prbs31_bits`
(32768), `+lane_bits` (508).

The bench phases carry E1 (d_I = +4 ps, d_Q = -4 ps, q = +4 ps) in every mode
unless `+phases=ideal` is given. Any of `+d_i_ps`, `+d_q_ps`, `+q_ps`,
`+rise_fall_ps` and `+late_line=0|90|180|270` with `+late_ps` then sets one
error on top, in ps. The phase cases set their own errors.

The mismatch case draws from seed 7, in the order k0 rising and falling, then
k90, k180 and k270, then the detector offset and the detector comparator's
offset, and adds comparator noise:

| Draw | Sigma | Where it comes from |
|---|---|---|
| each edge of each phase buffer | 0.5 ps | a hand estimate: six inverter stages at 30 mV/sqrt(fins) and about 0.25% of a stage delay per mV give about 0.3 ps, rounded up |
| detector offset after chopping | 0.5 mV | the residue that the detector's design budgets |
| detector comparator offset | 9.3 mV | rms raw offset of `comparator_strongarm` over its eight mismatch seeds at tt (`doc/comparator.md`) |
| comparator noise | 0.5 mV rms | kT/C on 20 fF at 125 C |

`make bist` and `make wake` run on the model bench's folder at tt, which
`signoff sim signoff/tura.toml model --corner tt` writes; `MODEL_PARAMS=DIR`
takes another. `tests/cases/model_tt` is a synthetic folder computed by
`tests/cases/model_params.py` from stated formulas, not from a transistor run.

## Calibration models

Five models stand for the analog side of the two calibrations and the clock
check, so that the logic's loops close in the logic bench.

| Module | Reads | Does |
|---|---|---|
| `tura_model_phases` | `phase_trim.txt` | every edge of k0, k90, k180 and k270 from the bench's phase errors and the trims at the codes in use; the slot starts, shifts and widths |
| `tura_model_phase_detector` | `pd_gain_i`, `pd_gain_q`, `pd_gain_s`, `pd_offset` | the measure of the select over the window, held for the comparator |
| `tura_model_replica` | `vdd`, `rref`, `leg_pd.txt`, `leg_pu.txt` | node of the pull-down replica against `rref`, or of the pull-up replica against the pull-down copy (`pullup_i`), settling with a 20 ps time constant; the reference is `vdd/2` |
| `tura_model_comparator` | `cmp_offset` (`pd_cmp_offset` for the detector's), `cmp_trim_step`, `cmp_trim_bits` | decides `inp - inn + offset + (trim - 2^(TrimBits-1)) x cmp_trim_step > 0` 60 ps after each rising clock edge, and returns to 0 while the clock is low |
| `tura_model_monitor` | nothing | one bench phase divided by 32, held while `stop_i` is high |

The replica uses `r_cal` and `r_cal_half`, the calibration point, and checks
that every leg falls as its code rises and that the half finger lowers it. The
comparator checks that `cmp_trim_bits` equals the logic's `TrimBits` and that
the trim step is positive. A bench may overwrite `rref` in the replica and
`offset` in the comparator between runs, and may give the comparator input
noise (`noise`, in V rms, with the seed `noise_state`), which is 0 unless set.
The 20 ps settling constant and the 60 ps decision delay are round values
(the replica was estimated to settle in about 90 ps), not characterised ones.

They read the folder through `tura_model_params_pkg`, which a compile must
list ahead of them.

## Phase path

The bench phases are two differential pairs with 160 ps period. Line k has its
rising edge at k x 40 ps and its falling edge 80 ps later, and the errors move
them: d_I moves k0 falling and k180 rising, d_Q moves k90 falling and k270
rising, q moves both edges of k90 and k270, a rise and fall difference c
moves every rising edge c/2 earlier and every falling edge c/2 later, and one
line can be delayed alone. The trims then add their shifts from
`phase_trim.txt`:

| Line | Rising edge | Falling edge |
|---|---|---|
| k0 | `fall_r[duty_i]` | `fall_f[duty_i]` |
| k180 | `rise_r[duty_i]` | `rise_f[duty_i]` |
| k90 | `fall_r[duty_q] + skew_r[skew_q]` | `fall_f[duty_q] + skew_f[skew_q]` |
| k270 | `rise_r[duty_q] + skew_r[skew_q]` | `rise_f[duty_q] + skew_f[skew_q]` |

The three trims of one buffer add, which the table's one-trim-at-a-time shifts
assume. Slot k starts where its pair crosses, at the mean of the two edges
that bound it (slot 0 at k0 rising and k180 falling, slot 1 at k90 rising and
k270 falling, slot 2 at k0 falling and k180 rising, slot 3 at k90 falling and
k270 rising), and its width runs to the next slot's start. With d_I = 3 ps
alone, for example, the slots are 40, 43, 37 and 40 ps. The shift of each slot
start from k x 40 ps, with the mean of the four removed, moves the mux's slots
on top of the characterised `slot_edge_k`, so the lane model's eye sees both
the errors and their correction.

The detector forms its measure from the same edge times, in exact high-time
arithmetic over one period (the high time of a xor is the two high times less
twice their overlap), times the eight periods of the window:

    m_I = high(k0) - high(k180)
    m_Q = high(k90) - high(k270)
    m_S = high(k0 xor k90) + high(k180 xor k270) - high(k0 xor k270) - high(k180 xor k90)

For the bench errors alone these are 2 d_I, 2 d_Q and 8 q + 4 (d_Q - d_I) a
period. When the window falls, the detector's output becomes `pd_gain_x` x 8 x
m + `pd_offset`, and it holds that for the comparator until the next window
opens. Select 3 rests at 0. The comparator is `tura_model_comparator` with its
own trim and `pd_cmp_offset`, clocked by the logic's `pd_cmp_clk_o`.

The assertions stop the model when a trim table is not 128 rows of seven
numbers in code order, when a trim does not delay its own edge more at every
higher code (`rise_r`, `fall_f`, `skew_r`, `skew_f`), when mid code moves an
edge, when a shift or an edge leaves its quarter period, when a line is not
high for part of a period or a slot has no width, when a detector gain is not
positive, when a phase code is unknown, and when the select changes inside a
window.
