# Lane logic

`tura_digital` is the synthesised part of the lane. It makes the data (PRBS7,
PRBS15, PRBS31 or a host word), serialises each 32-bit word into two 16-bit
halves for the latch tree, checks received words, holds the host registers, and
runs the bring-up sequence with the phase calibration and the SAR impedance
calibration. Everything runs
on the word clock `cw` (781.25 MHz) except the 32:16 stage, which runs on `c1`
(1.5625 GHz) and launches `data_o` on the rising edge of `c1`.

The data path needs no register write. Reset loads the first PRBS7 word after a
register of all ones, so the word held in reset already belongs to the
sequence, and the 32:16 stage has no reset of its own. From the word clock edge
that first samples reset low, every half word sent continues PRBS7. This is
what the lane's cosimulation runs, with the host port and the calibration
inputs held quiet.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clk_word_i` | in | 1 | `cw`, 781.25 MHz |
| `clk_half_i` | in | 1 | `c1`, 1.5625 GHz, for the 32:16 stage only |
| `rst_i` | in | 1 | reset, active high, synchronous to `cw` |
| `reg_write_i`, `reg_address_i`, `reg_write_data_i` | in | 1, 5, 32 | host register write, taken on the `cw` edge |
| `reg_read_data_o` | out | 32 | register at `reg_address_i`, combinational |
| `word_i` | in | 32 | host word for the word pattern, bit 0 sent first |
| `data_o` | out | 16 | half word to the latch tree, bit 0 first |
| `rx_word_i`, `rx_valid_i` | in | 32, 1 | received bits for the checker, bit 0 earliest, any alignment |
| `mode_o` | out | 32 | cell n mode in bits 2n+1:2n (00 high impedance, 01 pre, 10 main, 11 post) |
| `zpu_o`, `zpd_o` | out | 7, 7 | driver trim codes, shared by every cell |
| `cal_short_o` | out | 1 | comparator inputs on the reference (offset trim) |
| `cal_pullup_o` | out | 1 | 0: pull-down replica against Rref, 1: pull-up replica against the pull-down copy |
| `cmp_trim_o` | out | `TrimBits` | comparator offset trim |
| `cmp_clk_o` | out | 1 | comparator evaluates while high |
| `cmp_i` | in | 1 | 1 when the comparator's inp is above inn |
| `rep_pd_code_o`, `rep_pd_half_o` | out | 7, 1 | pull-down replica code and half finger |
| `rep_pdc_code_o` | out | 7 | pull-down copy code (half finger off) |
| `rep_pu_code_o`, `rep_pu_half_o` | out | 7, 1 | pull-up replica code and half finger |
| `monitor_i` | in | 3 | ck90, ck180 and ck270, each divided by 32, asynchronous |
| `duty_i_o`, `duty_q_o`, `skew_q_o` | out | 7, 7, 7 | phase trims: I duty (k0 falling and k180 rising), Q duty (k90 falling and k270 rising), Q pair delay |
| `pd_select_o` | out | 2 | detector measure: 0 I duty, 1 Q duty, 2 skew, 3 rest |
| `pd_window_o` | out | 1 | detector integrates while high, one word clock |
| `pd_cmp_clk_o` | out | 1 | detector comparator evaluates while high |
| `pd_trim_o` | out | 7 | detector comparator offset trim |
| `pd_cmp_i` | in | 1 | 1 when the detector's measure is positive |

`TrimBits` is 7 by default (1 mV steps reach 63 mV either way) and may be 4 to 8.

## Registers

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0 | control | 0 enable, 1 idle, 3:2 pattern (0 word, 1 PRBS7, 2 PRBS15, 3 PRBS31), 4 checker enable, 5 calibrate (write 1, reads 0) | 0x4 (PRBS7) |
| 1 | status (read only) | 3:0 state, 4 calibration done, 5 calibration failed, 6 clock fault, 7 preset refused, 8 time-out, 9 checker locked, 10 phase calibration failed | 0 |
| 2 | preset_select | 2:0 active preset | 0 |
| 3 to 10 | preset0 to preset7 | 2:0 pre-cursor cells (0 to 3), 6:4 post-cursor cells (0 to 4), pre + post at most 6 | post 0, 1, 2, 3, 4; pre 1 with post 1, 2, 3 |
| 11 | zcal_code | 6:0 zpu, 14:8 zpd, 22:16 trim; a write with bit 31 set loads all three as found codes | 64, 64, 64 |
| 12 | errors | 15:0 checker error count, saturating; any write clears it | 0 |
| 13 | timeouts | 7:0 clock check window (word clocks), 15:8 calibration (4 word clocks a unit), 23:16 wake to checker lock (word clocks), 31:24 phase calibration (4 word clocks a unit) | 32, 32 (128 word clocks), 64, 32 (128 word clocks) |
| 14 | phase_code | 6:0 duty_i, 14:8 duty_q, 22:16 skew_q, 30:24 detector comparator trim; a read gives the codes in use, a write with bit 31 set loads all four as found codes | 64, 64, 64, 64 |

A preset write outside the rule is refused: the register keeps its value, the
refused flag is set, and the next preset write that is taken clears it. For
example pre 2 with post 6 (which would leave a DC level of zero) and pre 3 with
post 4 are refused, while pre 2 with post 4 is taken. Cell n carries pre-cursor
data for n below pre, post-cursor data for the next post cells, and main data
above. Mode changes always land on a word clock edge.

Calibration done means the stored codes are valid, from a calibration or an
override. Calibration failed and time-out describe the last calibration (the
time-out flag also covers a checker that has not locked within the wake
time-out after the cells start to drive), and clock fault the last clock check.
Phase calibration failed is set when a phase search ends within one code of
either end or the phase calibration runs out of time, and it stays set until
the next calibration starts. An override of the phase codes leaves it as it is.

## Bring-up sequence

| State | Code | Cells | Next |
|---|---|---|---|
| reset | 0 | high impedance | clock check when enable is set |
| clock check | 1 | high impedance | idle with clock fault, or phase calibration |
| phase calibration | 9 | high impedance | offset search, with the phase codes found or all at 64 |
| offset search | 2 | high impedance | pull-down search, or idle with calibration failed |
| pull-down search | 3 | high impedance | pull-up search, or idle with calibration failed |
| pull-up search | 4 | high impedance | load preset with the new codes, or idle with calibration failed |
| load preset | 5 | high impedance | active once the codes have settled, or idle if idle is set |
| active | 6 | the preset | idle on idle or calibrate |
| idle | 7 | high impedance | clock check on calibrate; wake when idle is cleared with valid codes and no clock fault |
| wake | 8 | high impedance | active once the codes have settled |

Clearing enable returns to reset from any state and keeps the codes. A failure
sets the idle bit itself, so the lane stays in idle until the host acts. After
a failed cold start there are no valid codes and only a calibrate command moves
on. After a failed recalibration the old codes are still valid, so clearing the
idle bit wakes the lane with them. A calibrate command in active first takes
the cells to high impedance in idle, then runs the clock check, the phase
calibration and the three impedance searches again.

The impedance and phase codes are found at the supply and temperature of the
calibration and do not follow later changes: idle and wake keep them as they
are. A host must therefore issue a calibrate command after a large change of
die temperature, since codes held from one end of the temperature range to the
other can leave 45 to 55 ohm. The project's benches calibrate and measure at
the same corner; none of them runs codes held from another temperature.

The driver codes and the phase codes follow the stored codes only while every
cell is off, one word clock after the modes go to high impedance, and the cells
drive again no sooner than two word clocks after the last code change. We need that gap
because a 64-fin finger settles in about 400 ps, and at the 63 to 64 carry the
leg would otherwise sit near code 0 for several UI.

## Clock check

Each monitor input is synchronised in two flops and its toggles are counted
over the clock check window (32 word clocks). A phase that runs gives 16
toggles, since a monitor period is exactly four word clocks. A phase with fewer
than a quarter of the window in toggles (8) is missing and sets clock fault.
The divide by 32 matters: a monitor divided by 2 runs at exactly four periods
of `cw`, so every sample sees the same level and a healthy phase reads as
missing (the unit test shows this). A stopped ck0 stops `cw` itself, which the
host sees on its own clock.

## Phase calibration

The phase calibration trims the four clock phases so that every mux slot is
40 ps wide. Its searches run in `tura_phasecal`, in this order:

| Search | `pd_select_o` | Code | Measure of the detector |
|---|---|---|---|
| comparator trim | 3 (rest) | `pd_trim_o` | none, the comparator's own offset |
| I duty | 0 | `duty_i_o` | high(k0) - high(k180) |
| Q duty | 1 | `duty_q_o` | high(k90) - high(k270) |
| skew | 2 | `skew_q_o` | high(k0 xor k90) + high(k180 xor k270) - high(k0 xor k270) - high(k180 xor k90) |

Each measure rises with its code, and `pd_cmp_i` = 1 means the measure is
positive, so the code is too high. A higher comparator trim moves the decision
towards 1, so the same rule serves the trim search at select 3. Each search is
a 7-bit SAR from mid code that clears the trial bit on a 1, so it ends on the
largest code whose measure still reads negative. The skew search comes last
because its measure carries the two duty errors too.

One decision takes two word clocks. In the first (cycle A) `pd_window_o` is
high and the detector integrates over eight phase periods. In the second
(cycle B) the window is low, and `pd_cmp_clk_o` rises at the falling edge of
`cw` in the middle of the cycle, from a negedge flop, and falls at its end,
where the logic reads `pd_cmp_i`. The trial code changes on the edge that opens
the window, so the detector should start integrating a few phase periods later,
once the trims have settled. The select is set one word clock ahead of a
search's first window and changes only between searches. For example, the I
duty search on a measure that crosses zero between codes 40 and 41 tries 64,
32, 48, 40, 44, 42 and 41 and ends on 40.

The last bit of each search takes up to four decisions on the same trial. It
is cleared when three of them read 1 and kept when two read 0, so a tie keeps
the code whose measure is nearest zero. A noiseless comparator gives two votes
when the last trial reads 0 and three when it reads 1.

A search that ends on code 0, 1, 126 or 127 stops the phase calibration and
sets phase calibration failed, and so does the phase time-out. Every phase code
then goes to 64 and the impedance searches follow as usual, because a lane on
uncorrected phases still carries data. During the phase calibration the trims
take the trial codes directly, and afterwards they take the stored codes under
the same rule as the driver codes.

## Time-outs

The searches take a fixed number of word clocks at every corner, because they
make the same number of decisions whatever the analog side answers. Only the
number of votes on a phase search's last bit varies. The time-out counters count
the word clocks spent in the states they guard.

| Counter | States | Word clocks | Time-out at reset |
|---|---|---|---|
| phase calibration | phase calibration | 70 to 86: 4 x (1 + 2 x (6 + votes)) + 2, with 2 to 4 votes a search; 72 on E1 in the logic bench | 128 |
| calibration | offset, pull-down and pull-up searches | 80 (48 + 16 + 16) | 128 |
| clock check window | clock check | 32 | 32 |

Neither calibration time-out trips on a healthy bring-up, with 42 word clocks
to spare on the phase calibration and 48 on the impedance searches. A cold
bring-up from enable to active now takes 191 word clocks (244 ns) in the logic
bench and 202 word clocks from reset release to the first error-free word on
the model bench at tt (257.9 ns, model).

## Impedance calibration

Each SAR trial puts its code on the replica and the comparator trim for one
word clock (the replica settles in about 90 ps), then raises `cmp_clk_o` for
one word clock and reads `cmp_i` at its end, so a trial takes two word clocks.

1. Offset trim. The comparator inputs are shorted to the reference and the
   search keeps the largest trim that still reads 0. It then takes 8 decisions
   at that code and 8 at the code above, and keeps the upper code when fewer
   than 8 of the 16 read 1. With comparator noise this picks the code nearer
   the threshold. A noiseless comparator ties and keeps the lower code, which
   leaves up to one step of offset. A trim of 0 or the top code fails.
2. Pull-down leg. The replica, with its half finger on, is compared with Rref
   at vdd/2. The search keeps the largest code still too weak, which is one
   below the nearest code, and stores that code plus one. For an ideal code of
   50.4 it stores 50, for 50.6 it stores 51.
3. Pull-up leg. The pull-up replica, half finger on, is compared with the
   pull-down copy at the new pull-down code (half finger off), and stores its
   code the same way.

A leg search that ends within one code of either end (found code 0, 1, 126 or
127) fails. The whole calibration also fails when it runs past its time-out.
The three codes are stored together only when all three searches succeed.

## Checker

The checker takes received words at any bit alignment. Unlocked, it checks
each word against the recurrence using the received bits themselves. After
two clean words in a row it seeds a local generator from the last word, and
from then on counts every bit that differs from it, so a single bit error
counts once. A word with more than 8 errors drops the lock and the checker
searches again. It runs only while the cells drive and the checker is enabled,
and not in the word pattern.

## Verification

`make rtl-test` runs the unit tests in Verilator: the generator against a
bit-serial reference in every pattern, the checker at seven alignments in every
pattern, the SAR searches against comparators with known thresholds, the phase
searches against a detector with known zero crossings (protocol timing, votes,
ends of the range, abort), the clock check, the registers over all 64 preset
codes with the phase code and time-out fields, and the 32:16 stage with both
divider phases. `make reset-test` runs tura_digital in Icarus and counts
outputs that are x or z in reset and three word clocks after it.

`make logic` runs the logic bench (`benches/logic/`) in Verilator, around the
replica, comparator and monitor models, and then the reset test. Its data loop
closes through the lane model (`tura_model_lane`) with the synthetic parameter
folder `tests/cases/model_tt`. In a tree without the lane model it closes
through a stand-in serial loopback of `data_o` with 77 bits of latency, which
models no FFE, codes or channel, and uses the leg tables of `tests/cases/logic`.
Neither folder comes from a transistor run: both are computed from stated
formulas. The bench prints which link it used.

| Case | Checks |
|---|---|
| bring_up | active, nearest codes, all cells main, PRBS7 error-free for 300 words |
| rref_above_range, rref_below_range | calibration failed within its time-out, reset codes kept, cells high impedance, idle bit set |
| calibration_timeout | a 16 word clock time-out fails the calibration with the time-out flag |
| offset_plus_4sigma, offset_minus_4sigma | trim inside its range for 60.4 mV of offset, residual under one step, pull-down code within one code |
| trim_rounds_up, trim_rounds_down | with 0.4 mV rms comparator noise, the nearer trim code in at least 6 of 8 runs |
| fractional_code_504, fractional_code_506 | ideal pull-down codes 50.4 and 50.6 store 50 and 51; the pull-up matches the copy |
| missing_ck90, missing_ck180, missing_ck270 | clock fault and high impedance with the monitors at their true rate, then recovery |
| presets | pre 2 with post 6, pre 4, pre 3 with post 4 and post 5 refused with the active preset kept; pre 2 with post 4 taken |
| recalibration_fails_then_wake | idle first, old codes kept after the failure, wake restores the preset |
| idle_and_wake | an override waits for idle, the PRBS runs in idle, wake waits 1 ns after a code change, checker lock within 100 ns |
| checker_errors | exact counts of injected errors, lock loss and relock, in PRBS7, PRBS15 and PRBS31; the word pattern |
| phase_e1 | phase calibration on E1 within its time-out, no flag, trim residual under one step, duty codes equal to the SAR's expected codes, every slot within 0.5 ps of 40 ps, PRBS7 error-free |
| phase_beyond_range | an I duty error of 10 ps: flag set, codes 64, active with PRBS7 error-free, flag kept, then cleared by a calibrate on E1 |
| phase_timeout | a phase time-out of 16 word clocks: flag and time-out after 17 word clocks, detector at rest, impedance searches and active on codes 64 |
| phase_override | an override of the phase codes waits for idle, is taken there and survives wake |
| pd_offset_plus_4sigma, pd_offset_minus_4sigma | detector comparator offset of 60.4 mV: trim inside its range, residual under one step, duty codes as expected, slots within 0.5 ps |
| phase_recalibration | new phase errors and a calibrate from active: the phase calibration runs again and the codes follow |

Two checks run through every case: the driver and phase codes change only with
every cell off, and no cell drives within 1 ns of a code change. The bench
phases carry E1 (d_I = +4 ps, d_Q = -4 ps, q = +4 ps) unless a case sets other
errors.

## Cosimulation tops

Three tops wrap the logic for ngspice's `d_cosim`, each with one input and one
output vector, because Verilator's bridge lists ports in its own order. A
vector of more than 32 bits reaches ngspice out of order.

| Top | Input, MSB first | Output, MSB first | Runs |
|---|---|---|---|
| `tura_lane_cosim` | `{cw, c1, reset}` | `data[15:0]` | `tura_digital` with the host and calibration inputs quiet |
| `tura_zcal_cosim` | `{cmp, cw, reset}` | replica codes, trim and controls | sequencer and impedance searches, clock check and phase calibration answered at once |
| `tura_phasecal_cosim` | `{pd_cmp, cw, reset}` | `{skew_q, duty_q, duty_i, pd_trim, pd_select, pd_window, pd_cmp_clk}` | sequencer and phase searches from reset; stops after the phase calibration |

`tura_phasecal_cosim` answers the clock check as healthy and never answers the
impedance searches, because its bench has no replica legs. One word clock after
the phase calibration ends it prints `phase_logic_done`, `phase_logic_failed`,
`phase_logic_timeout`, the four codes (`phase_logic_trim`, `phase_logic_duty_i`,
`phase_logic_duty_q`, `phase_logic_skew_q`) and `phase_logic_words`, the word
clocks spent in the phase calibration. `tests/test_phasecal_cosim.py` runs it in
ngspice against a digital stand-in detector and checks the vector order, the
trial codes and the comparator clock's edges.
