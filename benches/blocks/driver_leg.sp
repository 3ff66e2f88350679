driver_leg bench: pull-up and pull-down leg resistance of one driver cell over the trim codes

* one cell in main mode with main high, so padp is pulled up and padn pulled down
vsup vsup 0 {vdd}
vmain main 0 {vdd}
vmainb mainb 0 0
vpre pre 0 0
vpreb preb 0 {vdd}
vpost post 0 0
vpostb postb 0 {vdd}
vmode0 mode0 0 0
vmode1 mode1 0 {vdd}

* both codes count from 0 to 127, bit i on zpu[i] and zpd[i]
* Each code is held 400 ps, because a one-fin code inverter needs over 100 ps to settle a 64-fin
* finger gate to 0.1% of the leg.
.param code_time=400p
vz0 z0 0 pulse(0 {vdd} {1*code_time} 4p 4p {1*code_time-4p} {2*code_time})
vz1 z1 0 pulse(0 {vdd} {2*code_time} 4p 4p {2*code_time-4p} {4*code_time})
vz2 z2 0 pulse(0 {vdd} {4*code_time} 4p 4p {4*code_time-4p} {8*code_time})
vz3 z3 0 pulse(0 {vdd} {8*code_time} 4p 4p {8*code_time-4p} {16*code_time})
vz4 z4 0 pulse(0 {vdd} {16*code_time} 4p 4p {16*code_time-4p} {32*code_time})
vz5 z5 0 pulse(0 {vdd} {32*code_time} 4p 4p {32*code_time-4p} {64*code_time})
vz6 z6 0 pulse(0 {vdd} {64*code_time} 4p 4p {64*code_time-4p} {128*code_time})

* pads held at the link operating point, a quarter of the supply across each conducting leg
vpadp padp 0 {0.75*vdd}
vpadn padn 0 {0.25*vdd}

x1 pre preb main mainb post postb mode0 mode1 z0 z1 z2 z3 z4 z5 z6 z0 z1 z2 z3 z4 z5 z6 padp padn vsup 0 driver_cell

* We sweep the codes in a slow transient. A .dc sweep or one op run for each code needs a few hundred
* Newton iterations for every code, because the model has no voltage limiting when a finger gate jumps.
.tran 20p {128*code_time}

.control
* every run opens a new plot, so what must outlive a run is kept in variables
set worst_step = 0
set worst_margin = 127
set found = 1
set run_index = 0
repeat 3
  if $run_index eq 1
    alterparam rspread = 0.85
    reset
  end
  if $run_index eq 2
    alterparam rspread = 1.15
    reset
  end
  set supply_volts = 0
  destroy all
  run
  let supply = v(vsup)[0]
  set supply_volts = "$&supply"
  if $supply_volts eq 0
    set found = 0
    break
  end
  let code_time = time[length(time) - 1]/128

* each code read 5 ps before the next one
  let rpu = vector(128)
  let rpd = vector(128)
  let codes = vector(128)
  let code = 0
  while code < 128
    let at = (code + 1)*code_time - 5e-12
    meas tran ipu find i(vpadp) at=$&at
    meas tran ipd find i(vpadn) at=$&at
    let rpu[code] = 0.25*supply/ipu
    let rpd[code] = -0.25*supply/ipd
    let code = code + 1
  end

* code nearest 800 ohm, and the larger step to either neighbour
  let pick = abs(rpu - 800) eq vecmin(abs(rpu - 800))
  let pu_code = mean(pick*codes)*length(codes)
  let pu_at = mean(pick*rpu)*length(codes)
  let below = mean((codes eq pu_code - 1)*rpu)*length(codes)
  let above = mean((codes eq pu_code + 1)*rpu)*length(codes)
  let pu_step = max(abs(below - pu_at), abs(pu_at - above))/pu_at*100
  let pick = abs(rpd - 800) eq vecmin(abs(rpd - 800))
  let pd_code = mean(pick*codes)*length(codes)
  let pd_at = mean(pick*rpd)*length(codes)
  let below = mean((codes eq pd_code - 1)*rpd)*length(codes)
  let above = mean((codes eq pd_code + 1)*rpd)*length(codes)
  let pd_step = max(abs(below - pd_at), abs(pd_at - above))/pd_at*100

* a leg more than 3% from 800 ohm at its best code has no valid code, and a code at an end has one neighbour
  let ok = (abs(pu_at - 800) lt 24) and (abs(pd_at - 800) lt 24)
  let ok = ok and (pu_code gt 0) and (pu_code lt 127) and (pd_code gt 0) and (pd_code lt 127)
  if ok eq 0
    set found = 0
  end
  let margin = min(min(pu_code, 127 - pu_code), min(pd_code, 127 - pd_code))
  let worst = max(max(pu_step, pd_step), $worst_step)
  set worst_step = "$&worst"
  let worst = min(margin, $worst_margin)
  set worst_margin = "$&worst"

  if $run_index eq 0
    let leg_pu_code0_ohm = rpu[0]
    let leg_pu_code32_ohm = rpu[32]
    let leg_pu_code64_ohm = rpu[64]
    let leg_pu_code127_ohm = rpu[127]
    let leg_pd_code0_ohm = rpd[0]
    let leg_pd_code32_ohm = rpd[32]
    let leg_pd_code64_ohm = rpd[64]
    let leg_pd_code127_ohm = rpd[127]
    if ok
      print leg_pu_code0_ohm leg_pu_code32_ohm leg_pu_code64_ohm leg_pu_code127_ohm
      print leg_pd_code0_ohm leg_pd_code32_ohm leg_pd_code64_ohm leg_pd_code127_ohm
    end
    if ok
      let zpu_code_800 = pu_code
      let zpd_code_800 = pd_code
      let leg_pu_800_ohm = pu_at
      let leg_pd_800_ohm = pd_at
      let zpu_step_pct = pu_step
      let zpd_step_pct = pd_step
      let zpu_from_low = pu_code
      let zpu_from_high = 127 - pu_code
      let zpd_from_low = pd_code
      let zpd_from_high = 127 - pd_code
      print zpu_code_800 zpd_code_800 leg_pu_800_ohm leg_pd_800_ohm zpu_step_pct zpd_step_pct
      print zpu_from_low zpu_from_high zpd_from_low zpd_from_high
    end
  else
    echo rspread end $run_index: zpu $&pu_code, zpd $&pd_code, steps $&pu_step and $&pd_step %
  end
  let next = $run_index + 1
  set run_index = "$&next"
end

* worst over the corner's own rspread and both ends of the 0.85 to 1.15 range
if $found
  let leg_step_worst_pct = $worst_step
  let leg_code_margin_worst = $worst_margin
  print leg_step_worst_pct leg_code_margin_worst
end
rusage all
quit
.endc
.end
