model bench: pull-up and pull-down legs of one driver cell over every code, link and calibration bias

* one cell in main mode with main high, so padp is pulled up and padn pulled down
vsup vsup 0 {vdd}
vdata vdata 0 {vdd}
rmain vdata main 1k
rmainb mainb 0 1k
rpre pre 0 1k
rpreb vdata preb 1k
rpost post 0 1k
rpostb vdata postb 1k
rmode0 mode0 0 1k
rmode1 vdata mode1 1k

* codes 0 to 127 on zpu and zpd together, bit i a square wave of 2^(i+1) code times
* A code is held 400 ps before the link reading, because a one-fin code inverter takes over 100 ps
* to settle a 64-fin finger gate.
vz0 z0 0 pulse(0 {vdd} {1*code_time} 4p 4p {1*code_time-4p} {2*code_time})
vz1 z1 0 pulse(0 {vdd} {2*code_time} 4p 4p {2*code_time-4p} {4*code_time})
vz2 z2 0 pulse(0 {vdd} {4*code_time} 4p 4p {4*code_time-4p} {8*code_time})
vz3 z3 0 pulse(0 {vdd} {8*code_time} 4p 4p {8*code_time-4p} {16*code_time})
vz4 z4 0 pulse(0 {vdd} {16*code_time} 4p 4p {16*code_time-4p} {32*code_time})
vz5 z5 0 pulse(0 {vdd} {32*code_time} 4p 4p {32*code_time-4p} {64*code_time})
vz6 z6 0 pulse(0 {vdd} {64*code_time} 4p 4p {64*code_time-4p} {128*code_time})

* pads at the link point (a quarter of the supply across each leg) for 400 ps of every code, then
* at the calibration point (half the supply) for the rest
vpadp padp 0 pulse({0.75*vdd} {0.5*vdd} {link_time} 4p 4p {code_time-link_time-8p} {code_time})
vpadn padn 0 pulse({0.25*vdd} {0.5*vdd} {link_time} 4p 4p {code_time-link_time-8p} {code_time})

xcell pre preb main mainb post postb mode0 mode1 z0 z1 z2 z3 z4 z5 z6 z0 z1 z2 z3 z4 z5 z6 padp padn vsup 0 driver_cell

* replica legs, added here by the model bench when the netlist holds them

* A 20 ps step limit moved the legs by up to 0.04%, a twentieth of a code step, so 10 ps is kept.
.tran 10p {128*code_time}

.control
alterparam rspread = $rspread_value
reset
run
wrdata legs.txt v(vsup) v(padp) v(padn) i(vpadp) i(vpadn)
* replica currents, added here by the model bench with the replicas
echo legs_run_complete
quit
.endc
.end
