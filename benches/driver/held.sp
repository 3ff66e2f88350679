driver bench: 16 driver cells behind the three muxes with the phases stopped, levels and pad impedance
.include spice/phase_buffer.sp

* The bench phases are held where ck0 and ck90 are high, inside slot 1, so each mux holds one
* stream on its output: main s1, pre s2 and post s0, and every tap state settles to a DC level.
vck0 sck0 0 {vdd}
vck90 sck90 0 {vdd}
vck180 sck180 0 0
vck270 sck270 0 0
rck0 sck0 ick0 50
rck90 sck90 ick90 50
rck180 sck180 ick180 50
rck270 sck270 ick270 50

* phase buffers at mid code, as in tx_lane
vclk vclk 0 {vdd}
xbuf0 ick0 k0 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer
xbuf90 ick90 k90 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer
xbuf180 ick180 k180 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer
xbuf270 ick270 k270 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer

* streams behind about the retiming flop's output resistance
* streams, added here by the driver bench
rs0 s0_source s0 2.7k
rs1 s1_source s1 2.7k
rs2 s2_source s2 2.7k
rs3 s3_source s3 2.7k

* muxes: main sends s[k] in slot k, pre s[k+1], post s[k-1]
vmux vmux 0 {vdd}
xpre s0 s1 s2 s3 k270 k0 k90 k180 pre preb vmux 0 mux_4to1
xmain s0 s1 s2 s3 k0 k90 k180 k270 main mainb vmux 0 mux_4to1
xpost s0 s1 s2 s3 k90 k180 k270 k0 post postb vmux 0 mux_4to1

* The phase detector's input stages at rest (select 3 holds rotation 1), as tx_lane carries them on
* the phase nets. The rest of the detector (365 of its 445 devices) sits behind these stages, so it is
* left out to save CPU time.
vpd vpd 0 {vdd}
xpd_inputs k0 k90 k180 k270 0 vpd 0 0 vpd 0 vpd vpd pd_ck0 pd_ck90 pd_ck180 pd_ck270 pd_ckb0 pd_ckb90 pd_ckb180 pd_ckb270 pd_ct0 pd_ct90 pd_ct180 pd_ct270 pd_s0 pd_s1 pd_s2 pd_s3 pd_sb0 pd_sb1 pd_sb2 pd_sb3 vpd 0 phase_detector_inputs

* driver cells, grouped by mode, with their modes and codes; added here by the driver bench
vdrv vdrv 0 {vdd}
xdriver pre preb main mainb post postb mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7 mode8 mode9 mode10 mode11 mode12 mode13 mode14 mode15 mode16 mode17 mode18 mode19 mode20 mode21 mode22 mode23 mode24 mode25 mode26 mode27 mode28 mode29 mode30 mode31 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdrv 0 driver_array

* pad and ESD capacitance, the receiver's 100 ohm, and a probe that puts 1 A into padp and takes
* it out of padn, so v(padp) - v(padn) reads the pads' impedance in parallel with the 100 ohm
cpadp padp 0 {200f*cspread}
cpadn padn 0 {200f*cspread}
rterm padp padn 100
iprobe padn padp dc 0 ac 1

* analysis, added here by the driver bench
.end
