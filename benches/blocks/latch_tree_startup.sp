latch_tree start-up bench: every start state of the dividers and of the 32:16 stage's phase
.include spice/clock_divider.sp
.include spice/latch_tree.sp
.include spice/phase_buffer.sp

* forced start state: c3, c1 and cw levels, and the 32:16 stage's phase
.param s3=0 s1=0 sw=0 phase=0

* The rows take ideal phases. For a hand run on phase errors, set the I and Q duty errors and the
* quadrature skew here, for example phase_d_i=4p phase_d_q=-4p phase_q=4p for E1.
.param phase_d_i=0 phase_d_q=0 phase_q=0

* bench phases at 6.25 GHz, 10 ps edges behind 50 ohm; buffered ck0 first rises a phase buffer delay
* after 20 ps
vph0 src0 0 pulse(0 {vdd} 15p 10p 10p {70p+phase_d_i} 160p)
rph0 src0 in0 50
vph90 src90 0 pulse(0 {vdd} {55p+phase_q} 10p 10p {70p+phase_d_q} 160p)
rph90 src90 in90 50
vph180 src180 0 pulse(0 {vdd} {95p+phase_d_i} 10p 10p {70p-phase_d_i} 160p)
rph180 src180 in180 50
vph270 src270 0 pulse(0 {vdd} {135p+phase_q+phase_d_q} 10p 10p {70p-phase_d_q} 160p)
rph270 src270 in270 50

* phase buffers at mid code, as in tx_lane
vclk vclk 0 {vdd}
xbuf0 in0 ck0 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer
xbuf90 in90 ck90 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer
xbuf180 in180 ck180 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer
xbuf270 in270 ck270 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer

* dividers in the forced state, every node at its level: a TSPC stage with its clock low has x = not z
* and y precharged; with its clock high x is low and y = not z
vdiv vdiv 0 {vdd}
xdiv ck0 c3 c3b c1 c1b cw vdiv 0 clock_divider
.ic v(xdiv.xdiv_c3.x)={vdd*(1-s3)} v(xdiv.xdiv_c3.y)={vdd} v(xdiv.xdiv_c3.z)={vdd*(s3)} v(xdiv.xdiv_c3.s1)={vdd} v(xdiv.xdiv_c3.s2)=0 v(xdiv.xdiv_c3.s3)=0 v(xdiv.xdiv_c3.zb)={vdd*(1-s3)} v(xdiv.q_c3)={vdd*(s3)} v(xdiv.qb_c3)={vdd*(1-s3)} v(xdiv.xbuf_c3.mid)={vdd*(1-s3)} v(c3)={vdd*(s3)} v(xdiv.xbuf_c3b.mid)={vdd*(s3)} v(c3b)={vdd*(1-s3)}
.ic v(xdiv.xdiv_c1.x)={vdd*((1-s3)*(1-s1))} v(xdiv.xdiv_c1.y)={vdd*(1-s3*s1)} v(xdiv.xdiv_c1.z)={vdd*(s1)} v(xdiv.xdiv_c1.s1)={vdd} v(xdiv.xdiv_c1.s2)=0 v(xdiv.xdiv_c1.s3)=0 v(xdiv.xdiv_c1.zb)={vdd*(1-s1)} v(xdiv.q_c1)={vdd*(s1)} v(xdiv.qb_c1)={vdd*(1-s1)} v(xdiv.xbuf_c1.mid)={vdd*(1-s1)} v(c1)={vdd*(s1)} v(xdiv.xbuf_c1b.mid)={vdd*(s1)} v(c1b)={vdd*(1-s1)}
.ic v(xdiv.xdiv_cw.x)={vdd*((1-s1)*(1-sw))} v(xdiv.xdiv_cw.y)={vdd*(1-s1*sw)} v(xdiv.xdiv_cw.z)={vdd*(sw)} v(xdiv.xdiv_cw.s1)={vdd} v(xdiv.xdiv_cw.s2)=0 v(xdiv.xdiv_cw.s3)=0 v(xdiv.xdiv_cw.zb)={vdd*(1-sw)} v(xdiv.q_cw)={vdd*(sw)} v(xdiv.qb_cw)={vdd*(1-sw)} v(xdiv.xbuf_cw.mid)={vdd*(1-sw)} v(cw)={vdd*(sw)}

* Logic: the 32:16 stage as in tura_ser32to16, fed by a word source that alternates the first two
* PRBS7 words (0x4f143040 and 0x70be5734) on each cw rising edge, and launching on c1 through bridges
* with the cosimulation's delays. The holding register starts with the first word, as the reset word
* fills it in the lane; the launch register starts low. The bridges drive the tree directly, because
* the lane's bench buffers are defined inside logic_cosim, where no other deck can reach them.
.model logic_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)
.model ring_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model phase_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={phase})
.model held_0 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model held_1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model launch_flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model word_and d_and(rise_delay=1p fall_delay=1p input_load=1e-15)
.model word_or d_or(rise_delay=1p fall_delay=1p input_load=1e-15)
.model word_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
.model tie_high d_pullup(load=1e-15)
.model tie_low d_pulldown(load=1e-15)
asense [c1 cw] [c1_logic cw_logic] logic_sense
ac1 c1_logic c1b_logic word_inv
aone one tie_high
azero zero tie_low
aring ringb cw_logic NULL NULL ring ringb ring_flop
aphase cw_logic c1b_logic NULL NULL word_phase word_phaseb phase_flop
ahold0a [word_phase zero] take0 word_and
ahold0b [word_phaseb held0] keep0 word_and
ahold0c [take0 keep0] next0 word_or
ahold0 next0 c1_logic NULL NULL held0 NULL held_0
ahold1a [word_phase zero] take1 word_and
ahold1b [word_phaseb held1] keep1 word_and
ahold1c [take1 keep1] next1 word_or
ahold1 next1 c1_logic NULL NULL held1 NULL held_0
ahold2a [word_phase ring] take2 word_and
ahold2b [word_phaseb held2] keep2 word_and
ahold2c [take2 keep2] next2 word_or
ahold2 next2 c1_logic NULL NULL held2 NULL held_0
ahold3a [word_phase zero] take3 word_and
ahold3b [word_phaseb held3] keep3 word_and
ahold3c [take3 keep3] next3 word_or
ahold3 next3 c1_logic NULL NULL held3 NULL held_0
ahold4a [word_phase ring] take4 word_and
ahold4b [word_phaseb held4] keep4 word_and
ahold4c [take4 keep4] next4 word_or
ahold4 next4 c1_logic NULL NULL held4 NULL held_0
ahold5a [word_phase ring] take5 word_and
ahold5b [word_phaseb held5] keep5 word_and
ahold5c [take5 keep5] next5 word_or
ahold5 next5 c1_logic NULL NULL held5 NULL held_0
ahold6a [word_phase ringb] take6 word_and
ahold6b [word_phaseb held6] keep6 word_and
ahold6c [take6 keep6] next6 word_or
ahold6 next6 c1_logic NULL NULL held6 NULL held_1
ahold7a [word_phase zero] take7 word_and
ahold7b [word_phaseb held7] keep7 word_and
ahold7c [take7 keep7] next7 word_or
ahold7 next7 c1_logic NULL NULL held7 NULL held_0
ahold8a [word_phase ring] take8 word_and
ahold8b [word_phaseb held8] keep8 word_and
ahold8c [take8 keep8] next8 word_or
ahold8 next8 c1_logic NULL NULL held8 NULL held_0
ahold9a [word_phase ring] take9 word_and
ahold9b [word_phaseb held9] keep9 word_and
ahold9c [take9 keep9] next9 word_or
ahold9 next9 c1_logic NULL NULL held9 NULL held_0
ahold10a [word_phase ring] take10 word_and
ahold10b [word_phaseb held10] keep10 word_and
ahold10c [take10 keep10] next10 word_or
ahold10 next10 c1_logic NULL NULL held10 NULL held_0
ahold11a [word_phase zero] take11 word_and
ahold11b [word_phaseb held11] keep11 word_and
ahold11c [take11 keep11] next11 word_or
ahold11 next11 c1_logic NULL NULL held11 NULL held_0
ahold12a [word_phase one] take12 word_and
ahold12b [word_phaseb held12] keep12 word_and
ahold12c [take12 keep12] next12 word_or
ahold12 next12 c1_logic NULL NULL held12 NULL held_1
ahold13a [word_phase ringb] take13 word_and
ahold13b [word_phaseb held13] keep13 word_and
ahold13c [take13 keep13] next13 word_or
ahold13 next13 c1_logic NULL NULL held13 NULL held_1
ahold14a [word_phase ring] take14 word_and
ahold14b [word_phaseb held14] keep14 word_and
ahold14c [take14 keep14] next14 word_or
ahold14 next14 c1_logic NULL NULL held14 NULL held_0
ahold15a [word_phase zero] take15 word_and
ahold15b [word_phaseb held15] keep15 word_and
ahold15c [take15 keep15] next15 word_or
ahold15 next15 c1_logic NULL NULL held15 NULL held_0
ahold16a [word_phase zero] take16 word_and
ahold16b [word_phaseb held16] keep16 word_and
ahold16c [take16 keep16] next16 word_or
ahold16 next16 c1_logic NULL NULL held16 NULL held_0
ahold17a [word_phase ring] take17 word_and
ahold17b [word_phaseb held17] keep17 word_and
ahold17c [take17 keep17] next17 word_or
ahold17 next17 c1_logic NULL NULL held17 NULL held_0
ahold18a [word_phase one] take18 word_and
ahold18b [word_phaseb held18] keep18 word_and
ahold18c [take18 keep18] next18 word_or
ahold18 next18 c1_logic NULL NULL held18 NULL held_1
ahold19a [word_phase ring] take19 word_and
ahold19b [word_phaseb held19] keep19 word_and
ahold19c [take19 keep19] next19 word_or
ahold19 next19 c1_logic NULL NULL held19 NULL held_0
ahold20a [word_phase one] take20 word_and
ahold20b [word_phaseb held20] keep20 word_and
ahold20c [take20 keep20] next20 word_or
ahold20 next20 c1_logic NULL NULL held20 NULL held_1
ahold21a [word_phase ring] take21 word_and
ahold21b [word_phaseb held21] keep21 word_and
ahold21c [take21 keep21] next21 word_or
ahold21 next21 c1_logic NULL NULL held21 NULL held_0
ahold22a [word_phase zero] take22 word_and
ahold22b [word_phaseb held22] keep22 word_and
ahold22c [take22 keep22] next22 word_or
ahold22 next22 c1_logic NULL NULL held22 NULL held_0
ahold23a [word_phase ring] take23 word_and
ahold23b [word_phaseb held23] keep23 word_and
ahold23c [take23 keep23] next23 word_or
ahold23 next23 c1_logic NULL NULL held23 NULL held_0
ahold24a [word_phase ringb] take24 word_and
ahold24b [word_phaseb held24] keep24 word_and
ahold24c [take24 keep24] next24 word_or
ahold24 next24 c1_logic NULL NULL held24 NULL held_1
ahold25a [word_phase ringb] take25 word_and
ahold25b [word_phaseb held25] keep25 word_and
ahold25c [take25 keep25] next25 word_or
ahold25 next25 c1_logic NULL NULL held25 NULL held_1
ahold26a [word_phase ringb] take26 word_and
ahold26b [word_phaseb held26] keep26 word_and
ahold26c [take26 keep26] next26 word_or
ahold26 next26 c1_logic NULL NULL held26 NULL held_1
ahold27a [word_phase ringb] take27 word_and
ahold27b [word_phaseb held27] keep27 word_and
ahold27c [take27 keep27] next27 word_or
ahold27 next27 c1_logic NULL NULL held27 NULL held_1
ahold28a [word_phase ring] take28 word_and
ahold28b [word_phaseb held28] keep28 word_and
ahold28c [take28 keep28] next28 word_or
ahold28 next28 c1_logic NULL NULL held28 NULL held_0
ahold29a [word_phase ring] take29 word_and
ahold29b [word_phaseb held29] keep29 word_and
ahold29c [take29 keep29] next29 word_or
ahold29 next29 c1_logic NULL NULL held29 NULL held_0
ahold30a [word_phase one] take30 word_and
ahold30b [word_phaseb held30] keep30 word_and
ahold30c [take30 keep30] next30 word_or
ahold30 next30 c1_logic NULL NULL held30 NULL held_1
ahold31a [word_phase zero] take31 word_and
ahold31b [word_phaseb held31] keep31 word_and
ahold31c [take31 keep31] next31 word_or
ahold31 next31 c1_logic NULL NULL held31 NULL held_0
alaunch0a [word_phase held16] high0 word_and
alaunch0b [word_phaseb held0] low0 word_and
alaunch0c [high0 low0] half0 word_or
alaunch0 half0 c1_logic NULL NULL q0 NULL launch_flop
alaunch1a [word_phase held17] high1 word_and
alaunch1b [word_phaseb held1] low1 word_and
alaunch1c [high1 low1] half1 word_or
alaunch1 half1 c1_logic NULL NULL q1 NULL launch_flop
alaunch2a [word_phase held18] high2 word_and
alaunch2b [word_phaseb held2] low2 word_and
alaunch2c [high2 low2] half2 word_or
alaunch2 half2 c1_logic NULL NULL q2 NULL launch_flop
alaunch3a [word_phase held19] high3 word_and
alaunch3b [word_phaseb held3] low3 word_and
alaunch3c [high3 low3] half3 word_or
alaunch3 half3 c1_logic NULL NULL q3 NULL launch_flop
alaunch4a [word_phase held20] high4 word_and
alaunch4b [word_phaseb held4] low4 word_and
alaunch4c [high4 low4] half4 word_or
alaunch4 half4 c1_logic NULL NULL q4 NULL launch_flop
alaunch5a [word_phase held21] high5 word_and
alaunch5b [word_phaseb held5] low5 word_and
alaunch5c [high5 low5] half5 word_or
alaunch5 half5 c1_logic NULL NULL q5 NULL launch_flop
alaunch6a [word_phase held22] high6 word_and
alaunch6b [word_phaseb held6] low6 word_and
alaunch6c [high6 low6] half6 word_or
alaunch6 half6 c1_logic NULL NULL q6 NULL launch_flop
alaunch7a [word_phase held23] high7 word_and
alaunch7b [word_phaseb held7] low7 word_and
alaunch7c [high7 low7] half7 word_or
alaunch7 half7 c1_logic NULL NULL q7 NULL launch_flop
alaunch8a [word_phase held24] high8 word_and
alaunch8b [word_phaseb held8] low8 word_and
alaunch8c [high8 low8] half8 word_or
alaunch8 half8 c1_logic NULL NULL q8 NULL launch_flop
alaunch9a [word_phase held25] high9 word_and
alaunch9b [word_phaseb held9] low9 word_and
alaunch9c [high9 low9] half9 word_or
alaunch9 half9 c1_logic NULL NULL q9 NULL launch_flop
alaunch10a [word_phase held26] high10 word_and
alaunch10b [word_phaseb held10] low10 word_and
alaunch10c [high10 low10] half10 word_or
alaunch10 half10 c1_logic NULL NULL q10 NULL launch_flop
alaunch11a [word_phase held27] high11 word_and
alaunch11b [word_phaseb held11] low11 word_and
alaunch11c [high11 low11] half11 word_or
alaunch11 half11 c1_logic NULL NULL q11 NULL launch_flop
alaunch12a [word_phase held28] high12 word_and
alaunch12b [word_phaseb held12] low12 word_and
alaunch12c [high12 low12] half12 word_or
alaunch12 half12 c1_logic NULL NULL q12 NULL launch_flop
alaunch13a [word_phase held29] high13 word_and
alaunch13b [word_phaseb held13] low13 word_and
alaunch13c [high13 low13] half13 word_or
alaunch13 half13 c1_logic NULL NULL q13 NULL launch_flop
alaunch14a [word_phase held30] high14 word_and
alaunch14b [word_phaseb held14] low14 word_and
alaunch14c [high14 low14] half14 word_or
alaunch14 half14 c1_logic NULL NULL q14 NULL launch_flop
alaunch15a [word_phase held31] high15 word_and
alaunch15b [word_phaseb held15] low15 word_and
alaunch15c [high15 low15] half15 word_or
alaunch15 half15 c1_logic NULL NULL q15 NULL launch_flop
adrive [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15] logic_out
Cw_d0 d0 0 {wire_c}
Cw_d1 d1 0 {wire_c}
Cw_d2 d2 0 {wire_c}
Cw_d3 d3 0 {wire_c}
Cw_d4 d4 0 {wire_c}
Cw_d5 d5 0 {wire_c}
Cw_d6 d6 0 {wire_c}
Cw_d7 d7 0 {wire_c}
Cw_d8 d8 0 {wire_c}
Cw_d9 d9 0 {wire_c}
Cw_d10 d10 0 {wire_c}
Cw_d11 d11 0 {wire_c}
Cw_d12 d12 0 {wire_c}
Cw_d13 d13 0 {wire_c}
Cw_d14 d14 0 {wire_c}
Cw_d15 d15 0 {wire_c}

* latch tree, loaded by the three muxes
vtree vtree 0 {vdd}
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 c1 c1b c3 c3b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vtree 0 latch_tree
vmux vmux 0 {vdd}
xmain s0 s1 s2 s3 ck0 ck90 ck180 ck270 main mainb vmux 0 mux_4to1
xpre s0 s1 s2 s3 ck270 ck0 ck90 ck180 pre preb vmux 0 mux_4to1
xpost s0 s1 s2 s3 ck90 ck180 ck270 ck0 post postb vmux 0 mux_4to1
cmain main 0 7f
cmainb mainb 0 7f
cpre pre 0 7f
cpreb preb 0 7f
cpost post 0 7f
cpostb postb 0 7f

* supplies and phase buffers at their levels from the start, so no stage glitches the dividers before
* the first ck0 edge
.ic v(vclk)={vdd} v(vdiv)={vdd} v(vtree)={vdd} v(vmux)={vdd}
.ic v(xbuf0.rise_out)={vdd} v(xbuf0.fall_out)=0 v(xbuf0.skew_rise_out)={vdd} v(xbuf0.skew_fall_out)=0 v(xbuf0.xbuffer.mid)={vdd}
.ic v(xbuf90.rise_out)={vdd} v(xbuf90.fall_out)=0 v(xbuf90.skew_rise_out)={vdd} v(xbuf90.skew_fall_out)=0 v(xbuf90.xbuffer.mid)={vdd}
.ic v(xbuf180.rise_out)={vdd} v(xbuf180.fall_out)=0 v(xbuf180.skew_rise_out)={vdd} v(xbuf180.skew_fall_out)=0 v(xbuf180.xbuffer.mid)={vdd}
.ic v(xbuf270.rise_out)={vdd} v(xbuf270.fall_out)=0 v(xbuf270.skew_rise_out)={vdd} v(xbuf270.skew_fall_out)=0 v(xbuf270.xbuffer.mid)={vdd}

* only what the control loop reads
.save v(vtree) v(ck0) v(c3) v(c1) v(cw) v(s0) v(s1) v(s2) v(s3)

.control
* Every state runs until the last 24 bits on the streams, read in the main slots from the first ck0
* edge on, match the logic's words in order, or until 130 bits. 24 bits span a half-word boundary, so a
* half word sent twice, late or out of turn shows. The order of the streams themselves is the latch-tree
* bench's check, over 40 PRBS7 bits. Runs stop at 4-bit steps, so each state is simulated only as long
* as its start-up needs.
let ui = 40e-12
let window = 24
let limit = 130

* states run here; the start-up command sets one state a run
let first_state = 0
let states = 16

* accumulators live in the const plot, which every run's plot can see
setplot const
let reference = vector(64)*0
let reference[6] = 1
let m = 7
repeat 57
  let reference[m] = (reference[m - 6] + reference[m - 7]) % 2
  let m = m + 1
end
let extended = vector(64 + 130)*0
let m = 0
repeat 194
  let extended[m] = reference[m % 64]
  let m = m + 1
end
let sent = vector(130)*0
let first_bit = vector(16)*0
let state_errors = vector(16)*0
let forced_errors = 0
let state = first_state
let last_state = first_state + states - 1
let checked = 0
let ordered = 0
let best_errors = 0
let best_shift = 0

while state le last_state
  let s3_state = state % 2
  let s1_state = floor(state/2) % 2
  let sw_state = floor(state/4) % 2
  let phase_state = floor(state/8)
  alterparam s3 = $&s3_state
  alterparam s1 = $&s1_state
  alterparam sw = $&sw_state
  alterparam phase = $&phase_state
  reset
  let checked = 0
  let ordered = 0
  let passes = 0
* the run may last a phase period past the limit's bits, since the first ck0 edge comes a phase buffer
* delay after 20 ps
  let stop_at = 48*ui
  let end_at = (limit + 6)*ui
  stop when time > $&stop_at

* a 1 ps step limit gave the same first ordered bits and order errors as 10 ps for states 0 to 3 at
* ss, for 2.6 times the CPU time. At 10 ps, state 2 at ff stopped 45 ps in on a time step too small
* once divider_tspc had its two-fin Nn1, so the limit is 5 ps.
  tran 1p $&end_at 0 5p uic

* the forced levels must be there at the first ck0 edge, before any divider has moved
  let vsupply = v(vtree)[0]
  let mid = vsupply/2
  meas tran tref when v(ck0)=$&mid rise=1
  meas tran level_c3 find v(c3) at=$&tref
  meas tran level_c1 find v(c1) at=$&tref
  meas tran level_cw find v(cw) at=$&tref
  let wrong = ((level_c3 gt mid) ne s3_state) + ((level_c1 gt mid) ne s1_state) + ((level_cw gt mid) ne sw_state)
  if wrong gt 0
    let forced_errors = forced_errors + 1
  end

* an aborted transient adds no bits, so a state that passes the loop more than limit times is
* failed instead of waiting for the time-out
  while ordered eq 0
    let passes = passes + 1
* new bits, each in the middle of its main slot
    let available = floor((time[length(time) - 1] - tref)/ui) - 1
    if available gt limit
      let available = limit
    end
    while checked lt available
      let at = tref + checked*ui + ui/2
      let lane = checked % 4
      if lane eq 0
        meas tran level find v(s0) at=$&at
      end
      if lane eq 1
        meas tran level find v(s1) at=$&at
      end
      if lane eq 2
        meas tran level find v(s2) at=$&at
      end
      if lane eq 3
        meas tran level find v(s3) at=$&at
      end
      let sent[checked] = level gt mid
      let checked = checked + 1
    end

* the best alignment over the last 24 bits; bit 0 of every half word belongs on s0, so only every
* fourth alignment is in order
    let best_errors = window
    let shift = 0
    repeat 16
      let from = checked - window
      let last = checked - 1
      let errors = mean(abs(sent[from,last] - extended[shift + from,shift + last]))*window
      if errors lt best_errors
        let best_errors = errors
        let best_shift = shift
      end
      let shift = shift + 4
    end
    if (best_errors eq 0) or (checked ge limit) or (wrong gt 0)
      let ordered = 1
    end
    if passes gt limit
      let ordered = 1
    end
    if ordered eq 0
      delete all
      let stop_at = tref + (checked + 5)*ui
      stop when time > $&stop_at
      resume
    end
  end
  delete all
  rusage time

* first correctly ordered bit: back from the window while the bits keep to the same alignment
  let first = checked - window
  let going = 1
  while (going eq 1) and (first gt 0)
    if sent[first - 1] eq extended[best_shift + first - 1]
      let first = first - 1
    else
      let going = 0
    end
  end
  if wrong gt 0
    let best_errors = window
  end
  if passes gt limit
    let best_errors = window
  end
  let state_errors[state] = best_errors
  let first_bit[state] = first
  let state = state + 1
end

let startup_states = state - first_state
let run_errors = state_errors[first_state,last_state]
let run_first_bits = first_bit[first_state,last_state]
let startup_order_errors = vecmax(run_errors)
let startup_forced_state_errors = forced_errors
let startup_first_bit_min_ui = vecmin(run_first_bits)
let startup_first_bit_max_ui = vecmax(run_first_bits)
let startup_spread_ui = startup_first_bit_max_ui - startup_first_bit_min_ui
print startup_states startup_order_errors startup_forced_state_errors
print startup_first_bit_min_ui startup_first_bit_max_ui startup_spread_ui
let state = first_state
while state le last_state
  let errors = state_errors[state]
  let first = first_bit[state]
  echo state $&state first ordered bit $&first UI after the first ck0 edge with $&errors order errors
  let state = state + 1
end
quit
.endc
.end
