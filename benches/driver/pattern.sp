driver bench: 16 driver cells behind the three muxes, runs of ones and zeros into the pads and 100 ohm

* bench phases at 6.25 GHz with 10 ps edges behind 50 ohm, through the clock buffers; ck0 crosses
* mid-rail at 20 ps, so slot n starts at 20 ps + n*40 ps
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

* streams as the retiming flops send them, each bit held for four slots
* streams and run length, added here by the driver bench

* muxes: main sends s[k] in slot k, pre s[k+1], post s[k-1]
vmux vmux 0 {vdd}
xpre s0 s1 s2 s3 k270 k0 k90 k180 pre preb vmux 0 mux_4to1
xmain s0 s1 s2 s3 k0 k90 k180 k270 main mainb vmux 0 mux_4to1
xpost s0 s1 s2 s3 k90 k180 k270 k0 post postb vmux 0 mux_4to1

* driver cells, grouped by mode, with their modes and codes; added here by the driver bench
vdrv vdrv 0 {vdd}
xdriver pre preb main mainb post postb mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7 mode8 mode9 mode10 mode11 mode12 mode13 mode14 mode15 mode16 mode17 mode18 mode19 mode20 mode21 mode22 mode23 mode24 mode25 mode26 mode27 mode28 mode29 mode30 mode31 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdrv 0 driver_array

* pad and ESD capacitance, and the receiver's 100 ohm
cpadp padp 0 {200f*cspread}
cpadn padn 0 {200f*cspread}
rterm padp padn 100

.save v(padp) v(padn) v(vdrv)

.control
run
let vdiff = v(padp) - v(padn)
let vcommon = v(padp) + v(padn) - v(vdrv)
wrdata pattern.txt vdiff vcommon
echo driver_pattern_complete
rusage all
quit
.endc
.end
