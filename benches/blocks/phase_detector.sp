phase_detector bench: phases, divider and word-clock logic around the detector and its comparator
.include spice/clock_divider.sp
.include spice/phase_buffer.sp
.include spice/latch_tree.sp

.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* supplies, one for each phase buffer
vbench vbench 0 {vdd}
vdiv vdiv 0 {vdd}
vdet vdet 0 {vdd}
vcmp vcmp 0 {vdd}
vsup0 vsup0 0 {vdd}
vsup90 vsup90 0 {vdd}
vsup180 vsup180 0 {vdd}
vsup270 vsup270 0 {vdd}

* bench phases at 6.25 GHz with 10 ps edges behind 50 ohm, with no error; the bench alters each
* pulse between decisions
vck0 sck0 0 pulse(0 {vdd} 15p 10p 10p 70p 160p)
vck90 sck90 0 pulse(0 {vdd} 55p 10p 10p 70p 160p)
vck180 sck180 0 pulse(0 {vdd} 95p 10p 10p 70p 160p)
vck270 sck270 0 pulse(0 {vdd} 135p 10p 10p 70p 160p)
rck0 sck0 ick0 50
rck90 sck90 ick90 50
rck180 sck180 ick180 50
rck270 sck270 ick270 50

* phase buffers at mid code, as in tx_lane, every stage at the level of a low phase from the start
vmid mid 0 {vdd}
xbuf0 ick0 k0 0 0 0 0 0 0 mid 0 0 0 0 0 0 mid 0 0 0 0 0 0 mid vsup0 0 phase_buffer
xbuf90 ick90 k90 0 0 0 0 0 0 mid 0 0 0 0 0 0 mid 0 0 0 0 0 0 mid vsup90 0 phase_buffer
xbuf180 ick180 k180 0 0 0 0 0 0 mid 0 0 0 0 0 0 mid 0 0 0 0 0 0 mid vsup180 0 phase_buffer
xbuf270 ick270 k270 0 0 0 0 0 0 mid 0 0 0 0 0 0 mid 0 0 0 0 0 0 mid vsup270 0 phase_buffer
.ic v(xbuf0.rise_out)={vdd} v(xbuf0.fall_out)=0 v(xbuf0.skew_rise_out)={vdd} v(xbuf0.skew_fall_out)=0 v(xbuf0.xbuffer.mid)={vdd}
.ic v(xbuf90.rise_out)={vdd} v(xbuf90.fall_out)=0 v(xbuf90.skew_rise_out)={vdd} v(xbuf90.skew_fall_out)=0 v(xbuf90.xbuffer.mid)={vdd}
.ic v(xbuf180.rise_out)={vdd} v(xbuf180.fall_out)=0 v(xbuf180.skew_rise_out)={vdd} v(xbuf180.skew_fall_out)=0 v(xbuf180.xbuffer.mid)={vdd}
.ic v(xbuf270.rise_out)={vdd} v(xbuf270.fall_out)=0 v(xbuf270.skew_rise_out)={vdd} v(xbuf270.skew_fall_out)=0 v(xbuf270.xbuffer.mid)={vdd}

* lane loads on the phases: retiming clock pins as in latch_tree, with the s0 flop behind its
* held-on pass gate and data held low, and the three muxes as in tx_lane on held streams, each
* output on 16 driver-cell pins
vret vret 0 {vdd}
xlate k180 k180_late vret 0 held_pass_gate
xret0 0 k180_late s0 vret 0 retime_flop
xret1 0 k270 s1 vret 0 retime_flop
xret2 0 k0 s2 vret 0 retime_flop
xhold3 0 k180 held3 vret 0 retime_latch
xret3 held3 k90 s3 vret 0 retime_flop
vmux vmux 0 {vdd}
vs0 ds0 0 0
vs1 ds1 0 {vdd}
vs2 ds2 0 0
vs3 ds3 0 {vdd}
xmain ds0 ds1 ds2 ds3 k0 k90 k180 k270 main mainb vmux 0 mux_4to1
xpre ds0 ds1 ds2 ds3 k270 k0 k90 k180 pre preb vmux 0 mux_4to1
xpost ds0 ds1 ds2 ds3 k90 k180 k270 k0 post postb vmux 0 mux_4to1
cmain main 0 7f
cmainb mainb 0 7f
cpre pre 0 7f
cpreb preb 0 7f
cpost post 0 7f
cpostb postb 0 7f

* dividers start with c3, c1 and cw low, so the first k0 edge raises all three
xdiv k0 c3 c3b c1 c1b cw vdiv 0 clock_divider
.ic v(xdiv.xdiv_c3.x)={vdd} v(xdiv.xdiv_c3.y)={vdd} v(xdiv.xdiv_c3.z)=0 v(xdiv.xdiv_c3.s1)={vdd} v(xdiv.xdiv_c3.s2)=0 v(xdiv.xdiv_c3.s3)=0 v(xdiv.xdiv_c3.zb)={vdd} v(xdiv.q_c3)=0 v(xdiv.qb_c3)={vdd} v(xdiv.xbuf_c3.mid)={vdd} v(c3)=0 v(xdiv.xbuf_c3b.mid)=0 v(c3b)={vdd}
.ic v(xdiv.xdiv_c1.x)={vdd} v(xdiv.xdiv_c1.y)={vdd} v(xdiv.xdiv_c1.z)=0 v(xdiv.xdiv_c1.s1)={vdd} v(xdiv.xdiv_c1.s2)=0 v(xdiv.xdiv_c1.s3)=0 v(xdiv.xdiv_c1.zb)={vdd} v(xdiv.q_c1)=0 v(xdiv.qb_c1)={vdd} v(xdiv.xbuf_c1.mid)={vdd} v(c1)=0 v(xdiv.xbuf_c1b.mid)=0 v(c1b)={vdd}
.ic v(xdiv.xdiv_cw.x)={vdd} v(xdiv.xdiv_cw.y)={vdd} v(xdiv.xdiv_cw.z)=0 v(xdiv.xdiv_cw.s1)={vdd} v(xdiv.xdiv_cw.s2)=0 v(xdiv.xdiv_cw.s3)=0 v(xdiv.xdiv_cw.zb)={vdd} v(xdiv.q_cw)=0 v(xdiv.qb_cw)={vdd} v(xdiv.xbuf_cw.mid)={vdd} v(cw)=0

* the routed logic's clock pins add about 1 fF to c1 and cw
ccw cw 0 1f
cc1 c1 0 1f

* Logic: window toggles at every rising edge of cw, so cycle A (window high) and cycle B alternate.
* The comparator clock is high in the second half of cycle B, from the cw falling edge to the end
* of the cycle, where the decision is read.
abridge_cw [cw] [d_cw] pd_adc
.model pd_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
azero d_zero pd_low
.model pd_low d_pulldown
awindow d_windowb d_cw d_zero d_zero d_window d_windowb pd_flop
.model pd_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=20p fall_delay=20p
acwb d_cw d_cwb pd_inverter
.model pd_inverter d_inverter rise_delay=1p fall_delay=1p
acmp [d_windowb d_cwb] d_cmp pd_and
.model pd_and d_and rise_delay=20p fall_delay=20p
abridge_out [d_window d_cmp] [l_window l_cmp] pd_dac
.model pd_dac dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p

* every logic output reaches its pins through about 1 kohm, as a small flop output would; select
* and trim code are held as numbers that the bench alters between decisions
rwindow l_window window 1k
vselect select 0 dc 3
bsel0 l_sel0 0 v={vdd}*(floor(v(select)+0.5) - 2*floor((v(select)+0.5)/2))
bsel1 l_sel1 0 v={vdd}*floor((v(select)+0.5)/2)
rsel0 l_sel0 sel0 1k
rsel1 l_sel1 sel1 1k
vcode code 0 dc 64
bbit0 sbit0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bbit1 sbit1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bbit2 sbit2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bbit3 sbit3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bbit4 sbit4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bbit5 sbit5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bbit6 sbit6 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
rbit0 sbit0 trim0 1k
rbit1 sbit1 trim1 1k
rbit2 sbit2 trim2 1k
rbit3 sbit3 trim3 1k
rbit4 sbit4 trim4 1k
rbit5 sbit5 trim5 1k
rbit6 sbit6 trim6 1k
vshort sshort 0 dc 0
rshort sshort short 1k

* comparator clock through 1 kohm and a clock buffer, as the zcal comparator takes it
rcmp l_cmp ick_cmp 1k
cick_cmp ick_cmp 0 2f
xbuf_cmp ick_cmp cmpck vbench 0 clock_buffer

* detector, with a current probe on each phase input
vprobe0 k0 pk0 0
vprobe90 k90 pk90 0
vprobe180 k180 pk180 0
vprobe270 k270 pk270 0
xdut pk0 pk90 pk180 pk270 sel0 sel1 window c1 outp outn vdet 0 phase_detector

* The operating point does not converge with the detector's flops and the bench logic, so the run
* starts from initial conditions. The detector's reference and bias nodes, which settle slowly, start
* near their levels, and its integrators and outputs at the reference.
.ic v(xdut.vref)={vdd/2} v(xdut.vx)={vdd/2} v(xdut.vc)={0.1*vdd} v(xdut.vcn)={0.9*vdd} v(xdut.vbn)={vdd/2} v(xdut.vbp0)={vdd/2} v(xdut.vbp)={vdd/2}
.ic v(xdut.x1p)={vdd/2} v(xdut.x1n)={vdd/2} v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2} v(xdut.ba)={vdd/2} v(xdut.bb)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

* comparator, each output into the data input of the kit's DFFHQNx1 over a short route
xcmp outp outn short trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmpck decp decn vcmp 0 comparator_strongarm
.subckt flop_input d vdd vss
Nn q d vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ as the flop's data input
Np q d vdd vdd pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ as the flop's data input
Cw_q q vss {wire_c}
.ends flop_input
xloadp decp vbench 0 flop_input
xloadn decn vbench 0 flop_input
croutep decp 0 {2*wire_c}
crouten decn 0 {2*wire_c}

.save v(k0) v(k90) v(k180) v(k270) v(window) v(cmpck) v(outp) v(outn) v(decp) v(decn) v(cw) v(c1)
.save i(vprobe0) i(vprobe90) i(vprobe180) i(vprobe270)

.control
* mismatch, added here by the phase detector bench
* analysis, added here by the phase detector bench
.endc
.end
