driver bench: 16 driver cells behind the three muxes, runs of ones and zeros into the pads and 100 ohm
.include spice/phase_buffer.sp

* The rows take ideal phases. For a hand run on phase errors, set the I and Q duty errors and the
* quadrature skew here, for example phase_d_i=4p phase_d_q=-4p phase_q=4p for E1.
.param phase_d_i=0 phase_d_q=0 phase_q=0

* delay of the trim stages ahead of the clock buffers, measured by the first run below
.param trim_delay=0

* bench phases at 6.25 GHz with 10 ps edges behind 50 ohm, through the phase buffers; ck0 crosses
* mid-rail at 20 ps, so slot n starts at 20 ps + trim_delay + n*40 ps at the clock buffers' inputs
vck0 sck0 0 pulse(0 {vdd} 15p 10p 10p {70p+phase_d_i} 160p)
vck90 sck90 0 pulse(0 {vdd} {55p+phase_q} 10p 10p {70p+phase_d_q} 160p)
vck180 sck180 0 pulse(0 {vdd} {95p+phase_d_i} 10p 10p {70p-phase_d_i} 160p)
vck270 sck270 0 pulse(0 {vdd} {135p+phase_q+phase_d_q} 10p 10p {70p-phase_d_q} 160p)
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

* streams as the retiming flops send them, each bit held for four slots
* streams and run length, added here by the driver bench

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

* pad and ESD capacitance, and the receiver's 100 ohm
cpadp padp 0 {200f*cspread}
cpadn padn 0 {200f*cspread}
rterm padp padn 100

.save v(padp) v(padn) v(vdrv) v(vclk) v(sck0) v(xbuf0.skew_fall_out)

.control
* The streams are timed from the bench phases, so they must follow the trim stages' delay. A short
* first run finds it on the second rising edge of k0's line, as the first crossing of the clock
* buffer's input after that bench edge, since the lines start from rest.
tran 1p 360p 0 2p uic
let mid = v(vclk)[0]/2
meas tran bench_edge when v(sck0)=$&mid rise=2
meas tran trim_edge when v(xbuf0.skew_fall_out)=$&mid rise=1 td=$&bench_edge
let delay = trim_edge - bench_edge
let trim_delay_ps = delay*1e12
print trim_delay_ps
rusage all
alterparam trim_delay = $&delay
reset

run
let vdiff = v(padp) - v(padn)
let vcommon = v(padp) + v(padn) - v(vdrv)
wrdata pattern.txt vdiff vcommon
echo driver_pattern_complete
rusage all
quit
.endc
.end
