model bench: capacitance of 16 driver cells on each pad at the 800 ohm codes

.include codes.inc

* all cells on main data with main low, so padp is pulled down and padn pulled up
vsup vsup 0 {vdd}
vdata vdata 0 {vdd}
rmain main 0 1k
rmainb vdata mainb 1k
rpre pre 0 1k
rpreb vdata preb 1k
rpost post 0 1k
rpostb vdata postb 1k
rmode0 mode0 0 1k
rmode1 vdata mode1 1k
xcells pre preb main mainb post postb mode0 mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vsup 0 driver_cell cells=16

* pads held at their link levels; the 200 fF of pad and ESD is not in this deck
vforcep padp 0 dc {0.25*vdd} ac 1
vforcen padn 0 dc {0.75*vdd} ac 1

.control
ac lin 1 6.25e9 6.25e9
let omega = 2*pi*6.25e9
let pad_cap_p = -imag(i(vforcep))/omega
let pad_cap_n = -imag(i(vforcen))/omega
let pad_conductance = min(-real(i(vforcep)), -real(i(vforcen)))
print pad_cap_p pad_cap_n pad_conductance
echo pad_cap_run_complete
quit
.endc
.end
