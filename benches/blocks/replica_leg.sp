replica_leg bench: replica legs against the legs of a driver cell over every code

vsup vsup 0 {vdd}

* cells in main mode with main high, so padp is pulled up and padn pulled down
vmain main 0 {vdd}
vmainb mainb 0 0
vpre pre 0 0
vpreb preb 0 {vdd}
vpost post 0 0
vpostb postb 0 {vdd}
vmode0 mode0 0 0
vmode1 mode1 0 {vdd}

* codes 0 to 127, bit i on zpu[i], zpd[i] and the replicas' code[i], each from a logic output of
* about 1 kohm. Each code is held 400 ps, because a one-fin code inverter needs over 100 ps to settle
* a 64-fin finger gate.
.param code_time=400p
vz0 zsource0 0 pulse(0 {vdd} {1*code_time} 4p 4p {1*code_time-4p} {2*code_time})
vz1 zsource1 0 pulse(0 {vdd} {2*code_time} 4p 4p {2*code_time-4p} {4*code_time})
vz2 zsource2 0 pulse(0 {vdd} {4*code_time} 4p 4p {4*code_time-4p} {8*code_time})
vz3 zsource3 0 pulse(0 {vdd} {8*code_time} 4p 4p {8*code_time-4p} {16*code_time})
vz4 zsource4 0 pulse(0 {vdd} {16*code_time} 4p 4p {16*code_time-4p} {32*code_time})
vz5 zsource5 0 pulse(0 {vdd} {32*code_time} 4p 4p {32*code_time-4p} {64*code_time})
vz6 zsource6 0 pulse(0 {vdd} {64*code_time} 4p 4p {64*code_time-4p} {128*code_time})
rz0 zsource0 z0 1k
rz1 zsource1 z1 1k
rz2 zsource2 z2 1k
rz3 zsource3 z3 1k
rz4 zsource4 z4 1k
rz5 zsource5 z5 1k
rz6 zsource6 z6 1k

* half finger off, and on from the first code
vhalf_off half_off 0 0
vhalf_on half_source 0 pulse(0 {vdd} 100p 4p 4p 1 2)
rhalf half_source half_on 1k

* calibration point: half the supply across every leg
vcell_cal_p cell_cal_p 0 {0.5*vdd}
vcell_cal_n cell_cal_n 0 {0.5*vdd}
xcell_cal pre preb main mainb post postb mode0 mode1 z0 z1 z2 z3 z4 z5 z6 z0 z1 z2 z3 z4 z5 z6 cell_cal_p cell_cal_n vsup 0 driver_cell
vpu_cal pu_cal 0 {0.5*vdd}
vpd_cal pd_cal 0 {0.5*vdd}
xpu_cal z0 z1 z2 z3 z4 z5 z6 half_off pu_cal vsup 0 replica_leg pullup=1
xpd_cal z0 z1 z2 z3 z4 z5 z6 half_off pd_cal vsup 0 replica_leg pullup=0

* link point: a quarter of the supply across every leg
vcell_link_p cell_link_p 0 {0.75*vdd}
vcell_link_n cell_link_n 0 {0.25*vdd}
xcell_link pre preb main mainb post postb mode0 mode1 z0 z1 z2 z3 z4 z5 z6 z0 z1 z2 z3 z4 z5 z6 cell_link_p cell_link_n vsup 0 driver_cell
vpu_link pu_link 0 {0.75*vdd}
vpd_link pd_link 0 {0.25*vdd}
xpu_link z0 z1 z2 z3 z4 z5 z6 half_off pu_link vsup 0 replica_leg pullup=1
xpd_link z0 z1 z2 z3 z4 z5 z6 half_off pd_link vsup 0 replica_leg pullup=0

* replicas with the half finger on, at the calibration point
vpu_half pu_half 0 {0.5*vdd}
vpd_half pd_half 0 {0.5*vdd}
xpu_half z0 z1 z2 z3 z4 z5 z6 half_on pu_half vsup 0 replica_leg pullup=1
xpd_half z0 z1 z2 z3 z4 z5 z6 half_on pd_half vsup 0 replica_leg pullup=0

.tran 20p {128*code_time}

.control
set found = 1
run
let supply = v(vsup)[0]
if supply < 0.1
  set found = 0
end
set supply_volts = "$&supply"

* every leg's conductance on a 20 ps grid, each code read 20 ps before the next one
linearize
let supply = $supply_volts
let g_cell_pu_cal = i(vcell_cal_p)/(0.5*supply)
let g_cell_pd_cal = -i(vcell_cal_n)/(0.5*supply)
let g_pu_cal = i(vpu_cal)/(0.5*supply)
let g_pd_cal = -i(vpd_cal)/(0.5*supply)
let g_cell_pu_link = i(vcell_link_p)/(0.25*supply)
let g_cell_pd_link = -i(vcell_link_n)/(0.25*supply)
let g_pu_link = i(vpu_link)/(0.25*supply)
let g_pd_link = -i(vpd_link)/(0.25*supply)
let g_pu_half = i(vpu_half)/(0.5*supply)
let g_pd_half = -i(vpd_half)/(0.5*supply)
let per_code = (length(time) - 1)/128

* every leg must conduct between 10 ohm and 1 Mohm, so an open or reversed leg gives no figures
let worst_pu_cal = 0
let worst_pd_cal = 0
let worst_pu_link = 0
let worst_pd_link = 0
let rpu = vector(128)
let rpd = vector(128)
let rpu_half = vector(128)
let rpd_half = vector(128)
let code = 0
while code < 128
  let at = (code + 1)*per_code - 1
  let legs = vector(10)
  let legs[0] = g_cell_pu_cal[at]
  let legs[1] = g_cell_pd_cal[at]
  let legs[2] = g_pu_cal[at]
  let legs[3] = g_pd_cal[at]
  let legs[4] = g_cell_pu_link[at]
  let legs[5] = g_cell_pd_link[at]
  let legs[6] = g_pu_link[at]
  let legs[7] = g_pd_link[at]
  let legs[8] = g_pu_half[at]
  let legs[9] = g_pd_half[at]
  if (vecmin(legs) < 1e-6) or (vecmax(legs) > 0.1)
    set found = 0
    break
  end
  let legs = 1/legs
  let rpu[code] = legs[2]
  let rpd[code] = legs[3]
  let rpu_half[code] = legs[8]
  let rpd_half[code] = legs[9]
  let worst_pu_cal = max(worst_pu_cal, abs(legs[2]/legs[0] - 1)*100)
  let worst_pd_cal = max(worst_pd_cal, abs(legs[3]/legs[1] - 1)*100)
  let worst_pu_link = max(worst_pu_link, abs(legs[6]/legs[4] - 1)*100)
  let worst_pd_link = max(worst_pd_link, abs(legs[7]/legs[5] - 1)*100)
  let code = code + 1
end

* largest difference from the cell over every code
if $found
  let replica_pu_diff_cal_pct = worst_pu_cal
  let replica_pd_diff_cal_pct = worst_pd_cal
  let replica_pu_diff_link_pct = worst_pu_link
  let replica_pd_diff_link_pct = worst_pd_link
  let replica_diff_worst_pct = max(max(worst_pu_cal, worst_pd_cal), max(worst_pu_link, worst_pd_link))
  print replica_pu_diff_cal_pct replica_pd_diff_cal_pct replica_pu_diff_link_pct replica_pd_diff_link_pct
  print replica_diff_worst_pct

* half finger in codes: how far it moves the leg towards the next code, read where only bit 0
* changes on the way to the next code
  let half_low = 10
  let half_high = -10
  foreach at 16 48 80 112
    let half_pu = (rpu[$at] - rpu_half[$at])/(rpu[$at] - rpu[$at + 1])
    let half_pd = (rpd[$at] - rpd_half[$at])/(rpd[$at] - rpd[$at + 1])
    let replica_pu_half_code$at = half_pu
    let replica_pd_half_code$at = half_pd
    print replica_pu_half_code$at replica_pd_half_code$at
    let half_low = min(half_low, min(half_pu, half_pd))
    let half_high = max(half_high, max(half_pu, half_pd))
  end
  let replica_half_min_codes = half_low
  let replica_half_max_codes = half_high
  print replica_half_min_codes replica_half_max_codes
end

rusage all
quit
.endc
.end
