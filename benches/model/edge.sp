model bench: pad edges of 16 driver cells behind the three muxes, into the channel

.include spice/channel.sp
.include codes.inc

* bench phases at 6.25 GHz with 10 ps edges behind 50 ohm; ck0 crosses mid-rail at 20 ps
vclk vclk 0 {vdd}
vck0 sck0 0 pulse(0 {vdd} 15p 10p 10p 70p 160p)
vck90 sck90 0 pulse(0 {vdd} 55p 10p 10p 70p 160p)
vck180 sck180 0 pulse(0 {vdd} 95p 10p 10p 70p 160p)
vck270 sck270 0 pulse(0 {vdd} 135p 10p 10p 70p 160p)
rck0 sck0 ick0 50
rck90 sck90 ick90 50
rck180 sck180 ick180 50
rck270 sck270 ick270 50
xbuf0 ick0 k0 vclk 0 clock_buffer
xbuf90 ick90 k90 vclk 0 clock_buffer
xbuf180 ick180 k180 vclk 0 clock_buffer
xbuf270 ick270 k270 vclk 0 clock_buffer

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
.tran 0.5p 1600p 0 2p uic

.control
run
let near = v(padp) - v(padn)
let phase = v(ick0)
wrdata edge.txt near phase
echo edge_run_complete
quit
.endc
.end
