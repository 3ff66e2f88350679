zcal bench: Zout of 16 driver cells at the link point on the codes that calibration found

* cells in main mode with main high, so padp is pulled up and padn pulled down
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

* codes, added here by the zcal bench

xcells pre preb main mainb post postb mode0 mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vsup 0 driver_cell cells=16

* link point: a quarter of the supply across the pull-up leg of padp and the pull-down leg of padn
vpadp padp 0 {0.75*vdd}
vpadn padn 0 {0.25*vdd}

.control
* analysis, added here by the zcal bench

let last = length(time) - 1
let end_time = time[last]
echo zout_end_time = $&end_time
let supply = v(vsup)[last]
echo zout_supply = $&supply
let current_pu = i(vpadp)[last]
let current_pd = -i(vpadn)[last]
echo zout_current_pu = $&current_pu
echo zout_current_pd = $&current_pd
meas tran early_pu find i(vpadp) at=$&early_time
meas tran early_pd find i(vpadn) at=$&early_time
let current_pu_early = early_pu
let current_pd_early = -early_pd
echo zout_current_pu_early = $&current_pu_early
echo zout_current_pd_early = $&current_pd_early
echo zout_finished
quit
.endc
.end
