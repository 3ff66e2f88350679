* driver_cell stand-in: two Thevenin halves of 800 ohm, mode-selected data, no trim
.subckt driver_cell pre preb main mainb post postb mode0 mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss
.param steep=40
bselp selp vss V=(v(mode1)>vdd/2)*(v(mode0)<vdd/2)*v(main) + (v(mode1)<vdd/2)*(v(mode0)>vdd/2)*v(preb) + (v(mode1)>vdd/2)*(v(mode0)>vdd/2)*v(postb)
bseln seln vss V=(v(mode1)>vdd/2)*(v(mode0)<vdd/2)*v(mainb) + (v(mode1)<vdd/2)*(v(mode0)>vdd/2)*v(pre) + (v(mode1)>vdd/2)*(v(mode0)>vdd/2)*v(post)
ben en vss V=((v(mode1)>vdd/2)+(v(mode0)>vdd/2))>0
bp vss padp I=v(en)*(vdd/2*(1+tanh(steep*(v(selp)-vdd/2))) - v(padp))/800
bn vss padn I=v(en)*(vdd/2*(1+tanh(steep*(v(seln)-vdd/2))) - v(padn))/800
.ends
