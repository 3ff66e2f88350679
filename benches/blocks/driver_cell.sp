driver_cell bench: 16-cell driver into 100 ohm with 1 pre, 13 main and 2 post cells

.param ui=40p edge=10p
.param zpu_code=47 zpd_code=54

vsup vsup 0 {vdd}

* data at 25 Gb/s, a 24-bit pattern repeated; pre leads main by one bit and post lags it by one
vpre pre_source 0 pwl(0 0 {5*ui-edge/2} 0 {5*ui+edge/2} {vdd} {11*ui-edge/2} {vdd} {11*ui+edge/2} 0 {17*ui-edge/2} 0 {17*ui+edge/2} {vdd} {18*ui-edge/2} {vdd} {18*ui+edge/2} 0 {19*ui-edge/2} 0 {19*ui+edge/2} {vdd} {21*ui-edge/2} {vdd} {21*ui+edge/2} 0 {24*ui} 0) r=0
vpreb preb_source 0 pwl(0 {vdd} {5*ui-edge/2} {vdd} {5*ui+edge/2} 0 {11*ui-edge/2} 0 {11*ui+edge/2} {vdd} {17*ui-edge/2} {vdd} {17*ui+edge/2} 0 {18*ui-edge/2} 0 {18*ui+edge/2} {vdd} {19*ui-edge/2} {vdd} {19*ui+edge/2} 0 {21*ui-edge/2} 0 {21*ui+edge/2} {vdd} {24*ui} {vdd}) r=0
vmain main_source 0 pwl(0 0 {6*ui-edge/2} 0 {6*ui+edge/2} {vdd} {12*ui-edge/2} {vdd} {12*ui+edge/2} 0 {18*ui-edge/2} 0 {18*ui+edge/2} {vdd} {19*ui-edge/2} {vdd} {19*ui+edge/2} 0 {20*ui-edge/2} 0 {20*ui+edge/2} {vdd} {22*ui-edge/2} {vdd} {22*ui+edge/2} 0 {24*ui} 0) r=0
vmainb mainb_source 0 pwl(0 {vdd} {6*ui-edge/2} {vdd} {6*ui+edge/2} 0 {12*ui-edge/2} 0 {12*ui+edge/2} {vdd} {18*ui-edge/2} {vdd} {18*ui+edge/2} 0 {19*ui-edge/2} 0 {19*ui+edge/2} {vdd} {20*ui-edge/2} {vdd} {20*ui+edge/2} 0 {22*ui-edge/2} 0 {22*ui+edge/2} {vdd} {24*ui} {vdd}) r=0
vpost post_source 0 pwl(0 0 {7*ui-edge/2} 0 {7*ui+edge/2} {vdd} {13*ui-edge/2} {vdd} {13*ui+edge/2} 0 {19*ui-edge/2} 0 {19*ui+edge/2} {vdd} {20*ui-edge/2} {vdd} {20*ui+edge/2} 0 {21*ui-edge/2} 0 {21*ui+edge/2} {vdd} {23*ui-edge/2} {vdd} {23*ui+edge/2} 0 {24*ui} 0) r=0
vpostb postb_source 0 pwl(0 {vdd} {7*ui-edge/2} {vdd} {7*ui+edge/2} 0 {13*ui-edge/2} 0 {13*ui+edge/2} {vdd} {19*ui-edge/2} {vdd} {19*ui+edge/2} 0 {20*ui-edge/2} 0 {20*ui+edge/2} {vdd} {21*ui-edge/2} {vdd} {21*ui+edge/2} 0 {23*ui-edge/2} 0 {23*ui+edge/2} {vdd} {24*ui} {vdd}) r=0
rpre pre_source pre 50
rpreb preb_source preb 50
rmain main_source main 50
rmainb mainb_source mainb 50
rpost post_source post 50
rpostb postb_source postb 50

* trim codes
vzpu0 zpu0 0 {vdd*(floor(zpu_code/1) - 2*floor(zpu_code/2))}
vzpu1 zpu1 0 {vdd*(floor(zpu_code/2) - 2*floor(zpu_code/4))}
vzpu2 zpu2 0 {vdd*(floor(zpu_code/4) - 2*floor(zpu_code/8))}
vzpu3 zpu3 0 {vdd*(floor(zpu_code/8) - 2*floor(zpu_code/16))}
vzpu4 zpu4 0 {vdd*(floor(zpu_code/16) - 2*floor(zpu_code/32))}
vzpu5 zpu5 0 {vdd*(floor(zpu_code/32) - 2*floor(zpu_code/64))}
vzpu6 zpu6 0 {vdd*(floor(zpu_code/64) - 2*floor(zpu_code/128))}
vzpd0 zpd0 0 {vdd*(floor(zpd_code/1) - 2*floor(zpd_code/2))}
vzpd1 zpd1 0 {vdd*(floor(zpd_code/2) - 2*floor(zpd_code/4))}
vzpd2 zpd2 0 {vdd*(floor(zpd_code/4) - 2*floor(zpd_code/8))}
vzpd3 zpd3 0 {vdd*(floor(zpd_code/8) - 2*floor(zpd_code/16))}
vzpd4 zpd4 0 {vdd*(floor(zpd_code/16) - 2*floor(zpd_code/32))}
vzpd5 zpd5 0 {vdd*(floor(zpd_code/32) - 2*floor(zpd_code/64))}
vzpd6 zpd6 0 {vdd*(floor(zpd_code/64) - 2*floor(zpd_code/128))}

* cell modes: pre 01, main 10, post 11
vpre_mode0 pre_mode0 0 {vdd}
vpre_mode1 pre_mode1 0 0
vmain_mode0 main_mode0 0 0
vmain_mode1 main_mode1 0 {vdd}
vpost_mode0 post_mode0 0 {vdd}
vpost_mode1 post_mode1 0 {vdd}

* the 16 cells as three grouped instances
xpre pre preb main mainb post postb pre_mode0 pre_mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vsup 0 driver_cell cells=1
xmain pre preb main mainb post postb main_mode0 main_mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vsup 0 driver_cell cells=13
xpost pre preb main mainb post postb post_mode0 post_mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vsup 0 driver_cell cells=2

* pad and ESD capacitance, and the receiver's 100 ohm
cpadp padp 0 {200f*cspread}
cpadn padn 0 {200f*cspread}
rterm padp padn 100

* pad forcing for the capacitance and idle-leakage checks, open during the transients
vforcep forcep 0 dc {0.25*vdd} ac 1
vforcen forcen 0 dc {0.75*vdd} ac 1
rforcep forcep padp 1e12
rforcen forcen padn 1e12

.tran 0.5p {50*ui}

.control
* every run opens a new plot, so what must outlive a run is kept in variables
run
let supply = v(vsup)[0]
set vsupply = "$&supply"
let ui = 40e-12
let second = 24*ui
let vdiff = v(padp) - v(padn)

* bit centres of the second pattern, timed from the output's own crossing into bit 6; both pads must
* be driven, so a common mode more than 10% of the supply off its middle voids the levels
let vcommon = v(padp) + v(padn) - supply
let cross_at = 1
meas tran cross_at when vdiff=0 rise=1 td=$&second
if cross_at lt 1
  let level = vector(24)
  let common_worst = 0
  foreach bit 6 9 11 12 15 17 18 19
    let at = cross_at + ($bit - 6 + 0.5)*ui
    meas tran sample find vdiff at=$&at
    let level[$bit] = sample
    meas tran common find vcommon at=$&at
    let common_worst = max(common_worst, abs(common))
  end

* levels of the 13 - 1 - 2 weights: long run, first and last bit of a run, single bit
  if common_worst lt 0.1*supply
    let driver_run_mvppd = (level[9] - level[15])*1000
    let driver_first_mvppd = (level[6] - level[12])*1000
    let driver_last_mvppd = (level[11] - level[17])*1000
    let driver_single_mvppd = (level[18] - level[19])*1000
    let driver_post_step_db = 20*log10(driver_first_mvppd/driver_run_mvppd)
    let driver_pre_step_db = 20*log10(driver_last_mvppd/driver_run_mvppd)
    print driver_run_mvppd driver_first_mvppd driver_last_mvppd driver_single_mvppd
    print driver_post_step_db driver_pre_step_db
  end
end

* pre-driver edges, 20% to 80%, at the four switch gates of the main group
let low = 0.2*supply
let high = 0.8*supply
set worst_edge = 0
foreach gate xmain.pullup_p xmain.pulldown_p xmain.pullup_n xmain.pulldown_n
  let edge_time = 1
  meas tran edge_time trig v($gate) val=$&low rise=1 td=$&second targ v($gate) val=$&high rise=1 td=$&second
  let worst = max(edge_time, $worst_edge)
  set worst_edge = "$&worst"
  let edge_time = 1
  meas tran edge_time trig v($gate) val=$&high fall=1 td=$&second targ v($gate) val=$&low fall=1 td=$&second
  let worst = max(edge_time, $worst_edge)
  set worst_edge = "$&worst"
end
if $worst_edge lt 1
  let driver_gate_edge_ps = $worst_edge*1e12
  print driver_gate_edge_ps
end

* supply current over the whole second pattern
let until = 48*ui
meas tran supply_current avg i(vsup) from=$&second to=$&until
let driver_supply_ma = -supply_current*1000
print driver_supply_ma

* every cell on main data, FFE off; old plots are dropped first, so a run that fails leaves no
* vectors to be measured in its place
destroy all
alter vpre_mode0 dc = 0
alter vpre_mode1 dc = $vsupply
alter vpost_mode0 dc = 0
run
let supply = $vsupply
let ui = 40e-12
let second = 24*ui
let vdiff = v(padp) - v(padn)
let vcommon = v(padp) + v(padn) - supply
let cross_at = 1
meas tran cross_at when vdiff=0 rise=1 td=$&second
if cross_at lt 1
  let at = cross_at + 3.5*ui
  meas tran high_level find vdiff at=$&at
  meas tran high_common find vcommon at=$&at
  let at = cross_at + 9.5*ui
  meas tran low_level find vdiff at=$&at
  meas tran low_common find vcommon at=$&at
  if max(abs(high_common), abs(low_common)) lt 0.1*supply
    let driver_swing_vppd = high_level - low_level
    print driver_swing_vppd
  end
end

* input charge of the main pins on their two edges, shared by the 16 cells that select them
set worst_pin = 0
foreach pin vmain vmainb
  let from = second + 5.5*ui
  let until = second + 11.5*ui
  meas tran charge integ i($pin) from=$&from to=$&until
  let worst = max(abs(charge)/supply/16, $worst_pin)
  set worst_pin = "$&worst"
  let from = second + 11.5*ui
  let until = second + 17.5*ui
  meas tran charge integ i($pin) from=$&from to=$&until
  let worst = max(abs(charge)/supply/16, $worst_pin)
  set worst_pin = "$&worst"
end
let driver_pin_cap_ff = $worst_pin*1e15
print driver_pin_cap_ff

* capacitance the 16 cells add to each pad at 6.25 GHz, pads held at their levels with main low;
* both pads move together, so the termination carries no signal, and the pad capacitors are removed.
* Each pad must show the conductance of its legs, so an open pad cannot pass as a small capacitance.
alter rforcep = 1e-3
alter rforcen = 1e-3
alter cpadp = 0
alter cpadn = 0
destroy all
ac lin 1 6.25e9 6.25e9
let omega = 2*pi*6.25e9
let cap_p = -imag(i(vforcep))/omega
let cap_n = -imag(i(vforcen))/omega
let conductance = min(-real(i(vforcep)), -real(i(vforcen)))
if conductance gt 2e-3
  let driver_pad_cap_ff = max(cap_p, cap_n)*1e15
  let driver_cell_pad_cap_ff = driver_pad_cap_ff/16
  print driver_pad_cap_ff driver_cell_pad_cap_ff
end

* idle leakage: both pads held at one rail with every cell in mode 00; at each rail the same hold with
* the cells on main data is run first, and each pad must draw leg current at one of the rails
set active_p = 0
set active_n = 0
set leak_worst = 0
foreach rail $vsupply 0
  alter vforcep dc = $rail
  alter vforcen dc = $rail
  alter vpre_mode1 dc = $vsupply
  alter vmain_mode1 dc = $vsupply
  alter vpost_mode1 dc = $vsupply
  destroy all
  op
  let active = max(abs(i(vforcep)), $active_p)
  set active_p = "$&active"
  let active = max(abs(i(vforcen)), $active_n)
  set active_n = "$&active"
  alter vpre_mode1 dc = 0
  alter vmain_mode1 dc = 0
  alter vpost_mode1 dc = 0
  destroy all
  op
  let leak = max(max(abs(i(vforcep)), abs(i(vforcen))), $leak_worst)
  set leak_worst = "$&leak"
end
if ($active_p gt 1e-3) and ($active_n gt 1e-3)
  let driver_idle_leak_ua = $leak_worst*1e6
  print driver_idle_leak_ua
end
quit
.endc
.end
