model bench: pad edges of 16 driver cells behind the three muxes, into the channel

.include spice/channel.sp
.include spice/phase_buffer.sp
.include codes.inc

* The model takes its edge on ideal phases. For a hand run on phase errors, set the I and Q duty
* errors and the quadrature skew here, for example phase_d_i=4p phase_d_q=-4p phase_q=4p for E1.
.param phase_d_i=0 phase_d_q=0 phase_q=0

* delay of the phase buffers from the bench phases to the phase nets, measured by the first run below
.param phase_delay=0

* bench phases at 6.25 GHz with 10 ps edges behind 50 ohm; ck0 crosses mid-rail at 20 ps at the bench
* source and phase_delay later on k0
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

* streams, added here by the model bench
rs0 src0 s0 50
rs1 src1 s1 50
rs2 src2 s2 50
rs3 src3 s3 50

* the three muxes as in the lane; the retiming flops' share of each phase is left out
vmux vmux 0 {vdd}
xmain s0 s1 s2 s3 k0 k90 k180 k270 main mainb vmux 0 mux_4to1
xpre s0 s1 s2 s3 k270 k0 k90 k180 pre preb vmux 0 mux_4to1
xpost s0 s1 s2 s3 k90 k180 k270 k0 post postb vmux 0 mux_4to1

* every cell on main data, so the pad carries the main tap alone
vsup vsup 0 {vdd}
vmode mode_high 0 {vdd}
rmode0 mode0 0 1k
rmode1 mode_high mode1 1k
xcells pre preb main mainb post postb mode0 mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vsup 0 driver_cell cells=16

* channel and bench receiver
xchannel padp padn farp farn 0 channel
rterm farp farn 100

* A 2 ps step limit gave the same pad edges as 1 ps (14.21 against 14.23 ps at tt) and moved the
* delays by 0.24 ps, for 40% less time.
.tran 0.5p {1600p+phase_delay} 0 2p uic

.control
* The streams are timed from the bench phases, so they must follow the phase buffers. A short first
* run finds their delay on the second rising edge of k0, as the first crossing of k0 after that bench
* edge. A line that starts from rest can glitch before its first edge.
tran 0.5p 360p 0 2p uic
let mid = v(vclk)[0]/2
meas tran bench_edge when v(sck0)=$&mid rise=2
meas tran phase_edge when v(k0)=$&mid rise=1 td=$&bench_edge
let delay = phase_edge - bench_edge
let phase_delay_ps = delay*1e12
print phase_delay_ps
alterparam phase_delay = $&delay
reset

run
let near = v(padp) - v(padn)
let phase = v(k0)
wrdata edge.txt near phase
echo edge_run_complete
quit
.endc
.end
