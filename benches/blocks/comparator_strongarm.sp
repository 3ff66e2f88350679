comparator_strongarm bench: trim step and range, offset search, leg-step resolution and decision time

* word-clock phase at 781.25 MHz through a clock buffer, with 2 fF of route on ick; the comparator
* evaluates while ck is high
vbuf vbuf 0 {vdd}
vck sck 0 pulse(0 {vdd} 100p 10p 10p 630p 1280p)
rck sck ick 50
cick ick 0 2f
xbuf ick ck vbuf 0 clock_buffer

* inp is the replica node (an 800 ohm leg against the 800 ohm reference, 400 ohm), inn the on-chip
* reference divider (two 2 kohm resistors)
vinp sinp 0 dc {vdd/2}
rinp sinp inp 400
vinn sinn 0 dc {vdd/2}
rinn sinn inn 1k

* trim code and short from the logic, each bit behind 1 kohm; vcode holds the code as a number
vcode code 0 dc 64
bbit0 sbit0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bbit1 sbit1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bbit2 sbit2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bbit3 sbit3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bbit4 sbit4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bbit5 sbit5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bbit6 sbit6 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
rbit0 sbit0 trim0 1k
rbit1 sbit1 trim1 1k
rbit2 sbit2 trim2 1k
rbit3 sbit3 trim3 1k
rbit4 sbit4 trim4 1k
rbit5 sbit5 trim5 1k
rbit6 sbit6 trim6 1k
vshort sshort 0 dc 0
rshort sshort short 1k

* device under test on its own supply
vcmp vcmp 0 {vdd}
xdut inp inn short trim0 trim1 trim2 trim3 trim4 trim5 trim6 ck outp outn vcmp 0 comparator_strongarm

* each output drives the data input of the kit's DFFHQNx1 (three-fin NMOS and PMOS gates) over a
* short route
.subckt flop_input d vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
Nn q d vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ as the flop's data input
Np q d vdd vdd pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ as the flop's data input
Cw_q q vss {wire_c}
.ends flop_input
xloadp outp vbuf 0 flop_input
xloadn outn vbuf 0 flop_input
croutep outp 0 {2*wire_c}
crouten outn 0 {2*wire_c}

* step breakpoints every 5 ps from 20 to 80 ps after each rising clock edge
* At ff a 5 ps step into the latch's regeneration can fail to converge, and the step then collapses
* ("timestep too small", reported at ick as the first node that no source holds). After each breakpoint
* ngspice restarts at a tenth of the gap, so every decision is crossed in steps of 2 ps or less.
vgrid grid 0 pwl(0 0 120p 0 125p 0 130p 0 135p 0 140p 0 145p 0 150p 0 155p 0 160p 0 165p 0 170p 0 175p 0 180p 0 1280p 0) r=0
rgrid grid 0 1k

.save v(outp) v(outn) v(ck) i(vcmp) v(vcmp) v(xdut.trimp) v(xdut.trimn)

.control
* Everything set before the first analysis lives in the constants plot and outlives each analysis.
let period = 1280p
let first_stop = 800p
let stop_time = 0
let vsupply = 0
let vref = 0
let high_level = 0
let low_level = 0
let decision = 0
let held_errors = 0
let v = 0
let low = 0
let high = 0
let window_low = 0
let window_high = 0
let steps = 0
let index = 0
let trip = vector(128)*0
let dac = vector(128)*0
let step = vector(127)*0
let gains = vector(4)*0
let static_current = 0
let sar_code = 0
let residual = 0
let leg = 0
let leg_errors = 0
let leg_stops = vector(4)*0
let decision_time = 0
let power = 0
compose anchors values 0 127 64 32 96
compose bounds values 0 32 64 96 127
compose weights values 64 32 16 8 4 2 1

* trim ladders at every code, clock low
dc vcode 0 127 1
if length(v(vcmp)) ne 128
  echo comparator bench: the code sweep did not reach every code
  quit 1
end
let vsupply = v(vcmp)[0]
let vref = vsupply/2
let high_level = 0.9*vsupply
let low_level = 0.1*vsupply
let dac = v(xdut.trimp) - v(xdut.trimn)
let static_current = -i(vcmp)[64]
destroy all

* trip points at five anchor codes
* Each comparison sets the inputs 50 ps after the clock falls, so they settle for 580 ps, and reads
* the held outputs after the next fall.
let stop_time = first_stop
stop when time > $&stop_time
tran 1p 2u 0 5p
let anchor = 0
while anchor lt 5
  let code_now = anchors[anchor]
  alter vcode dc = $&code_now
  if code_now eq 64
    let window_low = -10m
    let window_high = 10m
    let steps = 11
  else
    if (code_now eq 0) or (code_now eq 127)
      let window_low = -100m
      let window_high = 100m
      let steps = 14
    else
      let end_code = 0
      if code_now gt 64
        let end_code = 127
      end
      let guess = trip[64] + (trip[end_code] - trip[64])*(dac[code_now] - dac[64])/(dac[end_code] - dac[64])
      let window_low = guess - 3m
      let window_high = guess + 3m
      let steps = 9
    end
  end
  let low = window_low
  let high = window_high
  let index = 0
  while index lt steps
    let v = (low + high)/2
    let vp = vref + v/2
    let vn = vref - v/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    let stop_time = stop_time + period
    delete all
    stop when time > $&stop_time
    resume
    let last = length(time) - 1
    if time[last] lt stop_time
      echo comparator bench: the transient stopped early
      quit 1
    end
    let decision = v(outp)[last] gt vref
    if not (((v(outp)[last] gt high_level) and (v(outn)[last] lt low_level)) or ((v(outp)[last] lt low_level) and (v(outn)[last] gt high_level)))
      let held_errors = held_errors + 1
    end
    if decision
      let high = v
    else
      let low = v
    end
    let index = index + 1
  end
  if (low eq window_low) or (high eq window_high)
    echo comparator bench: a trip point lies outside its search window
    quit 1
  end
  let trip[code_now] = (low + high)/2
  let anchor = anchor + 1
end

* input-referred step of every code: the ladder step times the trim gain between the anchors around it
let segment = 0
while segment lt 4
  let lower = bounds[segment]
  let upper = bounds[segment + 1]
  let gains[segment] = (trip[lower] - trip[upper])/(dac[upper] - dac[lower])
  let segment = segment + 1
end
if vecmin(gains) le 0
  echo comparator bench: a higher trim code does not move the decision towards outp high
  quit 1
end
let c = 0
while c lt 127
  let segment = floor(c/32)
  let step[c] = gains[segment]*(dac[c + 1] - dac[c])
  let c = c + 1
end

* trim figures
let cmp_trim_bits = 7
let cmp_trim_step_mv = vecmax(step)*1000
let cmp_trim_step_min_mv = vecmin(step)*1000
let cmp_trim_step_mean_mv = (trip[0] - trip[127])/127*1000
let cmp_trim_range_up_mv = (trip[64] - trip[127])*1000
let cmp_trim_range_down_mv = (trip[0] - trip[64])*1000
let cmp_trim_range_mv = cmp_trim_range_up_mv
if cmp_trim_range_down_mv lt cmp_trim_range_mv
  let cmp_trim_range_mv = cmp_trim_range_down_mv
end
let cmp_offset_mv = trip[64]*1000
print cmp_trim_bits cmp_trim_step_mv cmp_trim_step_min_mv cmp_trim_step_mean_mv
print cmp_trim_range_mv cmp_trim_range_up_mv cmp_trim_range_down_mv cmp_offset_mv
* The model bench reads only the trim figures, so it ends its copy of this deck here.

* offset search as the logic runs it: both inputs on inn, one trial bit a comparison, the bit kept
* while the decision stays low
alter vshort dc = $&vsupply
alter vinp dc = $&vref
alter vinn dc = $&vref
let bit = 0
while bit lt 7
  let trial = sar_code + weights[bit]
  alter vcode dc = $&trial
  let stop_time = stop_time + period
  delete all
  stop when time > $&stop_time
  resume
  let last = length(time) - 1
  if time[last] lt stop_time
    echo comparator bench: the transient stopped early
    quit 1
  end
  let decision = v(outp)[last] gt vref
  if not (((v(outp)[last] gt high_level) and (v(outn)[last] lt low_level)) or ((v(outp)[last] lt low_level) and (v(outn)[last] gt high_level)))
    let held_errors = held_errors + 1
  end
  if decision eq 0
    let sar_code = trial
  end
  let bit = bit + 1
end
alter vshort dc = 0
alter vcode dc = $&sar_code

* residual offset at the found code
let window_low = -3m
let window_high = 3m
let low = window_low
let high = window_high
let index = 0
while index lt 10
  let v = (low + high)/2
  let vp = vref + v/2
  let vn = vref - v/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let stop_time = stop_time + period
  delete all
  stop when time > $&stop_time
  resume
  let last = length(time) - 1
  if time[last] lt stop_time
    echo comparator bench: the transient stopped early
    quit 1
  end
  let decision = v(outp)[last] gt vref
  if not (((v(outp)[last] gt high_level) and (v(outn)[last] lt low_level)) or ((v(outp)[last] lt low_level) and (v(outn)[last] gt high_level)))
    let held_errors = held_errors + 1
  end
  if decision
    let high = v
  else
    let low = v
  end
  let index = index + 1
end
if (low eq window_low) or (high eq window_high)
  echo comparator bench: the residual offset at the found code lies outside 3 mV
  quit 1
end
let residual = (low + high)/2

* one leg code step at the compare node (2.5% of a leg moves it by vdd*0.025/4), both signs twice;
* every decision after the first flips the outputs and is timed
let leg = vsupply*0.025/4
let sign = 1
let index = 0
while index lt 4
  let v = sign*leg
  let vp = vref + v/2
  let vn = vref - v/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let leg_stops[index] = stop_time
  let stop_time = stop_time + period
  delete all
  stop when time > $&stop_time
  resume
  let last = length(time) - 1
  if time[last] lt stop_time
    echo comparator bench: the transient stopped early
    quit 1
  end
  let decision = v(outp)[last] gt vref
  if not (((v(outp)[last] gt high_level) and (v(outn)[last] lt low_level)) or ((v(outp)[last] lt low_level) and (v(outn)[last] gt high_level)))
    let held_errors = held_errors + 1
  end
  if decision ne (sign gt 0)
    let leg_errors = leg_errors + 1
  end
  let sign = -sign
  let index = index + 1
end

* decision time, from ck rising to the later of the two output crossings
let index = 1
while index lt 4
  let start = leg_stops[index]
  let edge = -1
  meas tran edge when v(ck)=$&vref rise=1 td=$&start
  let cross_p = -1
  let cross_n = -1
  meas tran cross_p when v(outp)=$&vref cross=1 td=$&edge
  meas tran cross_n when v(outn)=$&vref cross=1 td=$&edge
  if (edge lt 0) or (cross_p lt 0) or (cross_n lt 0)
    echo comparator bench: a decision at one leg step was not timed
    quit 1
  end
  let delay = cross_p - edge
  if cross_n gt cross_p
    let delay = cross_n - edge
  end
  if delay gt period/2
    echo comparator bench: a decision at one leg step came after the clock fell
    quit 1
  end
  if delay gt decision_time
    let decision_time = delay
  end
  let index = index + 1
end

* supply over the four leg-step cycles, ladder current included
let start = leg_stops[0]
let finish = start + 4*period
let supply = 1
meas tran supply avg i(vcmp) from=$&start to=$&finish
if supply ge 0
  echo comparator bench: no supply current over the leg steps
  quit 1
end
let power = -supply*vsupply

* search, resolution, timing and supply figures
let cmp_trim_code = sar_code
let cmp_resolve_mv = abs(residual)*1000
let cmp_leg_step_mv = leg*1000
let cmp_leg_step_errors = leg_errors
let cmp_decision_ps = decision_time*1e12
let cmp_hold_errors = held_errors
let cmp_static_ua = static_current*1e6
let cmp_power_uw = power*1e6
print cmp_trim_code cmp_resolve_mv cmp_leg_step_mv cmp_leg_step_errors cmp_decision_ps cmp_hold_errors
print cmp_static_ua cmp_power_uw

rusage all
quit
.endc
.end
