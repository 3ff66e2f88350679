latch_tree bench: bench phases, clock_divider and latch_tree carrying a five-frame code

* bench phases at 6.25 GHz, 10 ps edges behind 50 ohm; buffered ck0 rises near 115 ps + n*160 ps
vph0 src0 0 pulse(0 {vdd} 95p 10p 10p 70p 160p)
rph0 src0 in0 50
vph90 src90 0 pulse(0 {vdd} 135p 10p 10p 70p 160p)
rph90 src90 in90 50
vph180 src180 0 pulse(0 {vdd} 175p 10p 10p 70p 160p)
rph180 src180 in180 50
vph270 src270 0 pulse(0 {vdd} 215p 10p 10p 70p 160p)
rph270 src270 in270 50
vclk vclk 0 {vdd}
xbuf0 in0 ck0 vclk 0 clock_buffer
xbuf90 in90 ck90 vclk 0 clock_buffer
xbuf180 in180 ck180 vclk 0 clock_buffer
xbuf270 in270 ck270 vclk 0 clock_buffer
* mux share of each phase: 12 NAND inputs of 3+3 fins and wire
cmux0 ck0 0 5f
cmux90 ck90 0 5f
cmux180 ck180 0 5f
cmux270 ck270 0 5f

* divider chain, started in a known state so the run is repeatable
vdiv vdiv 0 {vdd}
xdiv ck0 c3 c3b c1 c1b cw vdiv 0 clock_divider
.ic v(xdiv.xdiv_c3.z)=0 v(xdiv.xdiv_c3.x)={vdd} v(xdiv.xdiv_c3.y)={vdd}
.ic v(xdiv.xdiv_c1.z)=0 v(xdiv.xdiv_c1.x)={vdd} v(xdiv.xdiv_c1.y)={vdd}
.ic v(xdiv.xdiv_cw.z)=0 v(xdiv.xdiv_cw.x)={vdd} v(xdiv.xdiv_cw.y)={vdd}
* the logic's clock inputs
ccw cw 0 1f
cc1 c1 0 1f

* latch tree, each stream loaded by three mux inputs of 2-3 fins (about 2 fF)
vtree vtree 0 {vdd}
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 c1 c1b c3 c3b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vtree 0 latch_tree
cs0 s0 0 2f
cs1 s1 0 2f
cs2 s2 0 2f
cs3 s3 0 2f

* data: a one-hot ring of five flops clocked by c1 rising; frame f sets d[i] to bit f of i for f < 4
* and to the complement of bit 0 of i for f = 4, so every input toggles and every position has its own code
.model c1_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p)
.model ring_set d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=1 rise_delay=2p fall_delay=2p)
.model ring_clear d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=2p fall_delay=2p)
.model code_or d_or(rise_delay=3p fall_delay=3p input_load=1e-15)
.model code_buf d_buffer(rise_delay=3p fall_delay=3p input_load=1e-15)
.model code_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
asense [c1] [c1_logic] c1_sense
aring0 h4 c1_logic NULL NULL h0 NULL ring_set
aring1 h0 c1_logic NULL NULL h1 NULL ring_clear
aring2 h1 c1_logic NULL NULL h2 NULL ring_clear
aring3 h2 c1_logic NULL NULL h3 NULL ring_clear
aring4 h3 c1_logic NULL NULL h4 NULL ring_clear
acode0 h4 code0 code_buf
acode1 h0 code1 code_buf
acode2 [h1 h4] code2 code_or
acode3 [h0 h1] code3 code_or
acode4 [h2 h4] code4 code_or
acode5 [h0 h2] code5 code_or
acode6 [h1 h2 h4] code6 code_or
acode7 [h0 h1 h2] code7 code_or
acode8 [h3 h4] code8 code_or
acode9 [h0 h3] code9 code_or
acode10 [h1 h3 h4] code10 code_or
acode11 [h0 h1 h3] code11 code_or
acode12 [h2 h3 h4] code12 code_or
acode13 [h0 h2 h3] code13 code_or
acode14 [h1 h2 h3 h4] code14 code_or
acode15 [h0 h1 h2 h3] code15 code_or
adrive [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15] [dsrc0 dsrc1 dsrc2 dsrc3 dsrc4 dsrc5 dsrc6 dsrc7 dsrc8 dsrc9 dsrc10 dsrc11 dsrc12 dsrc13 dsrc14 dsrc15] code_out
* each logic output reaches the tree through 50 ohm and a two-inverter bench buffer
vlogic vlogic 0 {vdd}
rdat0 dsrc0 din0 50
xdat0 din0 d0 vlogic 0 clock_buffer
rdat1 dsrc1 din1 50
xdat1 din1 d1 vlogic 0 clock_buffer
rdat2 dsrc2 din2 50
xdat2 din2 d2 vlogic 0 clock_buffer
rdat3 dsrc3 din3 50
xdat3 din3 d3 vlogic 0 clock_buffer
rdat4 dsrc4 din4 50
xdat4 din4 d4 vlogic 0 clock_buffer
rdat5 dsrc5 din5 50
xdat5 din5 d5 vlogic 0 clock_buffer
rdat6 dsrc6 din6 50
xdat6 din6 d6 vlogic 0 clock_buffer
rdat7 dsrc7 din7 50
xdat7 din7 d7 vlogic 0 clock_buffer
rdat8 dsrc8 din8 50
xdat8 din8 d8 vlogic 0 clock_buffer
rdat9 dsrc9 din9 50
xdat9 din9 d9 vlogic 0 clock_buffer
rdat10 dsrc10 din10 50
xdat10 din10 d10 vlogic 0 clock_buffer
rdat11 dsrc11 din11 50
xdat11 din11 d11 vlogic 0 clock_buffer
rdat12 dsrc12 din12 50
xdat12 din12 d12 vlogic 0 clock_buffer
rdat13 dsrc13 din13 50
xdat13 din13 d13 vlogic 0 clock_buffer
rdat14 dsrc14 din14 50
xdat14 din14 d14 vlogic 0 clock_buffer
rdat15 dsrc15 din15 50
xdat15 din15 d15 vlogic 0 clock_buffer

.tran 1p 2000p uic

.control
run
let mid = v(vtree)[0]/2
set mid = "$&mid"
foreach edge 6 7 8 9 10
  meas tran t0 when v(ck0)=$mid rise=$edge
  let tc = 1
  meas tran tc when v(xtree.r0)=$mid td=$&t0 cross=1
  let tc_ps = (tc - t0)*1e12
  print tc_ps
end
quit
.endc
.end
