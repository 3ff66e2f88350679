phasecal bench: the logic's phase searches around the transistor phase buffers, detector and comparator
.include spice/phase_buffer.sp
.include spice/clock_divider.sp
.include spice/latch_tree.sp

.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* supplies
vpb vpb 0 {vdd}
vdiv vdiv 0 {vdd}
vtree vtree 0 {vdd}
vmux vmux 0 {vdd}
vdet vdet 0 {vdd}
vcmp vcmp 0 {vdd}
vbench vbench 0 {vdd}
.ic v(vpb)={vdd} v(vdiv)={vdd} v(vtree)={vdd} v(vmux)={vdd} v(vdet)={vdd} v(vcmp)={vdd} v(vbench)={vdd}

* bench phases, added here by the phasecal bench

* logic, added here by the phasecal bench

* every logic output reaches its pins through about 1 kohm, as a small flop output would
r_duty_i0 l_duty_i0 duty_i0 1k
r_duty_i1 l_duty_i1 duty_i1 1k
r_duty_i2 l_duty_i2 duty_i2 1k
r_duty_i3 l_duty_i3 duty_i3 1k
r_duty_i4 l_duty_i4 duty_i4 1k
r_duty_i5 l_duty_i5 duty_i5 1k
r_duty_i6 l_duty_i6 duty_i6 1k
r_duty_q0 l_duty_q0 duty_q0 1k
r_duty_q1 l_duty_q1 duty_q1 1k
r_duty_q2 l_duty_q2 duty_q2 1k
r_duty_q3 l_duty_q3 duty_q3 1k
r_duty_q4 l_duty_q4 duty_q4 1k
r_duty_q5 l_duty_q5 duty_q5 1k
r_duty_q6 l_duty_q6 duty_q6 1k
r_skew_q0 l_skew_q0 skew_q0 1k
r_skew_q1 l_skew_q1 skew_q1 1k
r_skew_q2 l_skew_q2 skew_q2 1k
r_skew_q3 l_skew_q3 skew_q3 1k
r_skew_q4 l_skew_q4 skew_q4 1k
r_skew_q5 l_skew_q5 skew_q5 1k
r_skew_q6 l_skew_q6 skew_q6 1k
r_trim0 l_trim0 trim0 1k
r_trim1 l_trim1 trim1 1k
r_trim2 l_trim2 trim2 1k
r_trim3 l_trim3 trim3 1k
r_trim4 l_trim4 trim4 1k
r_trim5 l_trim5 trim5 1k
r_trim6 l_trim6 trim6 1k
r_sel0 l_sel0 sel0 1k
r_sel1 l_sel1 sel1 1k
r_window l_window window 1k

* phase buffers wired as in tx_lane, each starting at the level of a low bench phase
xbuf0 ck0 k0 0 0 0 0 0 0 vpb duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_i6 0 0 0 0 0 0 vpb vpb 0 phase_buffer
xbuf180 ck180 k180 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_i6 0 0 0 0 0 0 vpb 0 0 0 0 0 0 vpb vpb 0 phase_buffer
xbuf90 ck90 k90 0 0 0 0 0 0 vpb duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_q6 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_q6 vpb 0 phase_buffer
xbuf270 ck270 k270 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_q6 0 0 0 0 0 0 vpb skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_q6 vpb 0 phase_buffer
.ic v(xbuf0.rise_out)={vdd} v(xbuf0.fall_out)=0 v(xbuf0.skew_rise_out)={vdd} v(xbuf0.skew_fall_out)=0 v(xbuf0.xbuffer.mid)={vdd} v(k0)=0
.ic v(xbuf90.rise_out)={vdd} v(xbuf90.fall_out)=0 v(xbuf90.skew_rise_out)={vdd} v(xbuf90.skew_fall_out)=0 v(xbuf90.xbuffer.mid)={vdd} v(k90)=0
.ic v(xbuf180.rise_out)={vdd} v(xbuf180.fall_out)=0 v(xbuf180.skew_rise_out)={vdd} v(xbuf180.skew_fall_out)=0 v(xbuf180.xbuffer.mid)={vdd} v(k180)=0
.ic v(xbuf270.rise_out)={vdd} v(xbuf270.fall_out)=0 v(xbuf270.skew_rise_out)={vdd} v(xbuf270.skew_fall_out)=0 v(xbuf270.xbuffer.mid)={vdd} v(k270)=0

* dividers start with c3, c1 and cw low, so the first k0 edge raises all three
xdiv k0 c3 c3b c1 c1b cw vdiv 0 clock_divider
.ic v(xdiv.xdiv_c3.x)={vdd} v(xdiv.xdiv_c3.y)={vdd} v(xdiv.xdiv_c3.z)=0 v(xdiv.xdiv_c3.s1)={vdd} v(xdiv.xdiv_c3.s2)=0 v(xdiv.xdiv_c3.s3)=0 v(xdiv.xdiv_c3.zb)={vdd} v(xdiv.q_c3)=0 v(xdiv.qb_c3)={vdd} v(xdiv.xbuf_c3.mid)={vdd} v(c3)=0 v(xdiv.xbuf_c3b.mid)=0 v(c3b)={vdd}
.ic v(xdiv.xdiv_c1.x)={vdd} v(xdiv.xdiv_c1.y)={vdd} v(xdiv.xdiv_c1.z)=0 v(xdiv.xdiv_c1.s1)={vdd} v(xdiv.xdiv_c1.s2)=0 v(xdiv.xdiv_c1.s3)=0 v(xdiv.xdiv_c1.zb)={vdd} v(xdiv.q_c1)=0 v(xdiv.qb_c1)={vdd} v(xdiv.xbuf_c1.mid)={vdd} v(c1)=0 v(xdiv.xbuf_c1b.mid)=0 v(c1b)={vdd}
.ic v(xdiv.xdiv_cw.x)={vdd} v(xdiv.xdiv_cw.y)={vdd} v(xdiv.xdiv_cw.z)=0 v(xdiv.xdiv_cw.s1)={vdd} v(xdiv.xdiv_cw.s2)=0 v(xdiv.xdiv_cw.s3)=0 v(xdiv.xdiv_cw.zb)={vdd} v(xdiv.q_cw)=0 v(xdiv.qb_cw)={vdd} v(xdiv.xbuf_cw.mid)={vdd} v(cw)=0

* the routed logic's clock pins add about 1 fF to c1 and cw
ccw cw 0 1f
cc1 c1 0 1f

* retiming, added here by the phasecal bench

* the three muxes as in tx_lane, each output on 16 driver-cell pins (0.43 fF a pin with its stub)
xmain s0 s1 s2 s3 k0 k90 k180 k270 main mainb vmux 0 mux_4to1
xpre s0 s1 s2 s3 k270 k0 k90 k180 pre preb vmux 0 mux_4to1
xpost s0 s1 s2 s3 k90 k180 k270 k0 post postb vmux 0 mux_4to1
cmain main 0 7f
cmainb mainb 0 7f
cpre pre 0 7f
cpreb preb 0 7f
cpost post 0 7f
cpostb postb 0 7f

* detector on the phase nets where the muxes take them
xdetector k0 k90 k180 k270 sel0 sel1 window c1 outp outn vdet 0 phase_detector

* The operating point does not converge with the detector's flops, so the run starts from initial
* conditions. The detector's reference and bias nodes, which settle slowly, start near their levels,
* and its integrators and outputs at the reference.
.ic v(xdetector.vref)={vdd/2} v(xdetector.vx)={vdd/2} v(xdetector.vc)={0.1*vdd} v(xdetector.vcn)={0.9*vdd} v(xdetector.vbn)={vdd/2} v(xdetector.vbp0)={vdd/2} v(xdetector.vbp)={vdd/2}
.ic v(xdetector.x1p)={vdd/2} v(xdetector.x1n)={vdd/2} v(xdetector.x2p)={vdd/2} v(xdetector.x2n)={vdd/2} v(xdetector.ba)={vdd/2} v(xdetector.bb)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

* detector comparator, clocked through 1 kohm and a clock buffer as zcal's comparator
rcmpck l_cmpck ick_cmp 1k
cick_cmp ick_cmp 0 2f
xbuf_cmp ick_cmp cmpck vbench 0 clock_buffer
vshort short_source 0 0
rshort short_source short 1k
xcmp outp outn short trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmpck decp decn vcmp 0 comparator_strongarm

* each comparator output into the data input of the kit's DFFHQNx1 over a short route
.subckt flop_input d vdd vss
Nn q d vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ as the flop's data input
Np q d vdd vdd pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ as the flop's data input
Cw_q q vss {wire_c}
.ends flop_input
xloadp decp vbench 0 flop_input
xloadn decn vbench 0 flop_input
croutep decp 0 {2*wire_c}
crouten decn 0 {2*wire_c}

.save v(k0) v(k90) v(k180) v(k270) v(cw) v(c1) v(window) v(cmpck) v(l_cmpck) v(outp) v(outn) v(decp) v(decn)
.save v(vpb) v(duty_i0) v(duty_i1) v(duty_i2) v(duty_i3) v(duty_i4) v(duty_i5) v(duty_i6)
.save v(duty_q0) v(duty_q1) v(duty_q2) v(duty_q3) v(duty_q4) v(duty_q5) v(duty_q6)
.save v(skew_q0) v(skew_q1) v(skew_q2) v(skew_q3) v(skew_q4) v(skew_q5) v(skew_q6)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(sel0) v(sel1)

.control
* mismatch, added here by the phasecal bench
* analysis, added here by the phasecal bench
.endc
.end
