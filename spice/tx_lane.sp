* tx_lane: one transmitter lane from the 16-bit latch-tree input to the pads
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ck90 ck180 ck270 mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7 mode8 mode9 mode10 mode11 mode12 mode13 mode14 mode15 mode16 mode17 mode18 mode19 mode20 mode21 mode22 mode23 mode24 mode25 mode26 mode27 mode28 mode29 mode30 mode31 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 c1 cw padp padn vdd vss

* phase buffers
xbuf0 ck0 k0 vdd vss clock_buffer
xbuf90 ck90 k90 vdd vss clock_buffer
xbuf180 ck180 k180 vdd vss clock_buffer
xbuf270 ck270 k270 vdd vss clock_buffer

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
