* tx_lane: one transmitter lane from the 16-bit latch-tree input to the pads
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ck90 ck180 ck270 mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7 mode8 mode9 mode10 mode11 mode12 mode13 mode14 mode15 mode16 mode17 mode18 mode19 mode20 mode21 mode22 mode23 mode24 mode25 mode26 mode27 mode28 mode29 mode30 mode31 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_i6 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_q6 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_q6 pd_sel0 pd_sel1 pd_window pd_cmp_clk pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 pd_trim6 pd_cmp c1 cw padp padn vdd vss

* phase buffers, rise, fall and skew codes in that order; mid code (64) is bit 6 high
xbuf0 ck0 k0 vss vss vss vss vss vss vdd duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_i6 vss vss vss vss vss vss vdd vdd vss phase_buffer
xbuf180 ck180 k180 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_i6 vss vss vss vss vss vss vdd vss vss vss vss vss vss vdd vdd vss phase_buffer
xbuf90 ck90 k90 vss vss vss vss vss vss vdd duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_q6 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_q6 vdd vss phase_buffer
xbuf270 ck270 k270 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_q6 vss vss vss vss vss vss vdd skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_q6 vdd vss phase_buffer

* phase detector on the phase nets where the muxes take them, with its own comparator behind a
* clock buffer as the calibration comparator has. pd_cmp goes to the logic and pd_cmpb stays inside.
xpd k0 k90 k180 k270 pd_sel0 pd_sel1 pd_window c1 pd_outp pd_outn vdd vss phase_detector
xpd_clk pd_cmp_clk pd_ck vdd vss clock_buffer
xpd_cmp pd_outp pd_outn vss pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 pd_trim6 pd_ck pd_cmp pd_cmpb vdd vss comparator_strongarm

* dividers
xdiv k0 c3 c3b c1 c1b cw vdd vss clock_divider

* latch tree and retiming
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 c1 c1b c3 c3b k0 k90 k180 k270 s0 s1 s2 s3 vdd vss latch_tree

* muxes: main sends s[k] in slot k, pre s[k+1], post s[k-1]
xmain s0 s1 s2 s3 k0 k90 k180 k270 main mainb vdd vss mux_4to1
xpre s0 s1 s2 s3 k270 k0 k90 k180 pre preb vdd vss mux_4to1
xpost s0 s1 s2 s3 k90 k180 k270 k0 post postb vdd vss mux_4to1

* driver cells
xdrivers pre preb main mainb post postb mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7 mode8 mode9 mode10 mode11 mode12 mode13 mode14 mode15 mode16 mode17 mode18 mode19 mode20 mode21 mode22 mode23 mode24 mode25 mode26 mode27 mode28 mode29 mode30 mode31 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_array
.ends tx_lane
