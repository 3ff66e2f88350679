serializer held bench: 16:8 rate, one clocked device of a dynamic latch at three sigma towards leakage

* clk and clkb at 1.5625 GHz from separate sources behind 50 ohm, each through its own clock_buffer
vbuf vbuf 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 100p 10p 10p 310p 640p)
vclkb sclkb 0 pulse({vdd} 0 100p 10p 10p 310p 640p)
rclk sclk iclk 50
rclkb sclkb iclkb 50
xclk iclk clk vbuf 0 clock_buffer
xclkb iclkb clkb vbuf 0 clock_buffer
* the other three 16:8 serializers and the divider on the same clocks
cclk clk 0 3f
cclkb clkb 0 3f

* d0 and d1 change just after clk falls, as the logic launches on c1 rising, and toggle every
* period, so x0 and y1b hold the opposite of their master for the whole low phase
vd0 sd0 0 pulse(0 {vdd} 435p 10p 10p 630p 1280p)
vd1 sd1 0 pulse({vdd} 0 435p 10p 10p 630p 1280p)
rd0 sd0 d0 50
rd1 sd1 d1 50

* five copies: nominal, then one holding device each at +3 sigma (positive delvtrand leaks more in
* both device types)
vser vser 0 {vdd}
xnom d0 d1 clk clkb qnom vser 0 serializer_2to1
xpx0 d0 d1 clk clkb qpx0 vser 0 serializer_2to1
xnx0 d0 d1 clk clkb qnx0 vser 0 serializer_2to1
xpy1 d0 d1 clk clkb qpy1 vser 0 serializer_2to1
xny1 d0 d1 clk clkb qny1 vser 0 serializer_2to1
vshift shift 0 {3*vt_sigma/sqrt(1)}

* next stage of each copy: the d0 input of an 8:4 serializer, its clocks parked
xloadnom qnom 0 0 vbuf lnom vbuf 0 serializer_2to1
xloadpx0 qpx0 0 0 vbuf lpx0 vbuf 0 serializer_2to1
xloadnx0 qnx0 0 0 vbuf lnx0 vbuf 0 serializer_2to1
xloadpy1 qpy1 0 0 vbuf lpy1 vbuf 0 serializer_2to1
xloadny1 qny1 0 0 vbuf lny1 vbuf 0 serializer_2to1

.tran 1p 5300p uic
.save v(vser) v(shift) v(clk) v(qnom) v(qpx0) v(qnx0) v(qpy1) v(qny1)
+ v(xnom.x0) v(xnom.y1b) v(xpx0.x0) v(xnx0.x0) v(xpy1.y1b) v(xny1.y1b)
+ @n.xnom.npx0c[ids] @n.xpx0.npx0c[ids] @n.xnom.nnx0c[ids] @n.xnx0.nnx0c[ids]
+ @n.xnom.npy1c[ids] @n.xpy1.npy1c[ids] @n.xnom.nny1c[ids] @n.xny1.nny1c[ids]

.control
* the shift is a parameter of the corner, so a first step of the transient reads it
tran 1p 1p uic
let held_shift = v(shift)[0]
if held_shift le 0
  echo serializer held: no positive vt_sigma in the corner
  quit 1
end
alter @n.xpx0.npx0c[delvtrand] = held_shift
alter @n.xnx0.nnx0c[delvtrand] = held_shift
alter @n.xpy1.npy1c[delvtrand] = held_shift
alter @n.xny1.nny1c[delvtrand] = held_shift
set held_shift_volts = "$&held_shift"
run
let vsupply = v(vser)[0]
let mid = vsupply/2

* held nodes and holding devices under short names, so that each can carry a figure of its own
foreach name nomx0 nomy1 px0 nx0 py1 ny1
  let w_$name = 0
end
foreach name px0 nx0 py1 ny1
  let l_$name = 0
  let n_$name = 0
end
let w_nomx0 = v(xnom.x0)
let w_nomy1 = v(xnom.y1b)
let w_px0 = v(xpx0.x0)
let w_nx0 = v(xnx0.x0)
let w_py1 = v(xpy1.y1b)
let w_ny1 = v(xny1.y1b)
let l_px0 = @n.xpx0.npx0c[ids]
let l_nx0 = @n.xnx0.nnx0c[ids]
let l_py1 = @n.xpy1.npy1c[ids]
let l_ny1 = @n.xny1.nny1c[ids]
let n_px0 = @n.xnom.npx0c[ids]
let n_nx0 = @n.xnom.nnx0c[ids]
let n_py1 = @n.xnom.npy1c[ids]
let n_ny1 = @n.xnom.nny1c[ids]
foreach name nomx0 nomy1 px0 nx0 py1 ny1
  if length(w_$name) ne length(time)
    echo serializer held: no waveform for the held node of $name
    quit 1
  end
end
foreach name px0 nx0 py1 ny1
  if (length(l_$name) ne length(time)) or (length(n_$name) ne length(time))
    echo serializer held: no current for the holding device of $name
    quit 1
  end
end

* low phases after rises 2 to 8; x0 and y1b hold (k - 1) mod 2 after rise k, and q shows x0. We keep
* each node's worst distance from its rail and its worst drift from its level at the start of the phase,
* because a clock edge can leave a node some way past its rail.
let errors = 0
let glitches = 0
let windows = 0
foreach name nomx0 nomy1 px0 nx0 py1 ny1
  let low_$name = 0
  let high_$name = 0
  let lowdrift_$name = 0
  let highdrift_$name = 0
end
let k = 2
while k le 8
  let tfall = -1
  let trise = -1
  meas tran tfall when v(clk)=$&mid fall=$&k
  let next = k + 1
  meas tran trise when v(clk)=$&mid rise=$&next
  if (tfall lt 0) or (trise le tfall)
    echo serializer held: the clock has no full period $&k
    quit 1
  end
  let from = tfall + 60e-12
  let to = trise - 5e-12
  let expected = (k - 1) % 2
  if expected
    let to_high = to
  else
    let to_low = to
  end
  foreach name nomx0 nomy1 px0 nx0 py1 ny1
    let vend = -10
    let vstart = -10
    let vworst = -10
    meas tran vend find w_$name at=$&to
    if (vend gt mid) ne expected
      let errors = errors + 1
    end
    meas tran vstart find w_$name at=$&from
    if expected
      meas tran vworst min w_$name from=$&from to=$&to
      let high_$name = max(high_$name, vsupply - vworst)
      let highdrift_$name = max(highdrift_$name, vstart - vworst)
    else
      meas tran vworst max w_$name from=$&from to=$&to
      let low_$name = max(low_$name, vworst)
      let lowdrift_$name = max(lowdrift_$name, vworst - vstart)
    end
    if (vend lt -1) or (vstart lt -1) or (vworst lt -1)
      echo serializer held: $name was not read in period $&k
      quit 1
    end
  end
  foreach copy nom px0 nx0 py1 ny1
    let vend = -10
    let qmin = -10
    let qmax = -10
    meas tran vend find v(q$copy) at=$&to
    if (vend gt mid) ne expected
      let errors = errors + 1
    end
    meas tran qmin min v(q$copy) from=$&from to=$&to
    meas tran qmax max v(q$copy) from=$&from to=$&to
    if (vend lt -1) or (qmin lt -1) or (qmax lt -1)
      echo serializer held: q of copy $copy was not read in period $&k
      quit 1
    end
    if (qmin lt mid) and (qmax gt mid)
      let glitches = glitches + 1
    end
  end
  let windows = windows + 1
  let k = k + 1
end

* leakage of each shifted device against its nominal twin at the end of the last phase in which both
* are off across the full supply: a held 0 for the PMOS, a held 1 for the NMOS
let ratio_min = 1e6
foreach name px0 py1
  let ishift = 1e3
  let inom = 1e3
  meas tran ishift find l_$name at=$&to_low
  meas tran inom find n_$name at=$&to_low
  if (ishift gt 1) or (inom gt 1)
    echo serializer held: the current of $name was not read
    quit 1
  end
  let ratio_min = min(ratio_min, abs(ishift)/max(abs(inom), 1e-18))
end
foreach name nx0 ny1
  let ishift = 1e3
  let inom = 1e3
  meas tran ishift find l_$name at=$&to_high
  meas tran inom find n_$name at=$&to_high
  if (ishift gt 1) or (inom gt 1)
    echo serializer held: the current of $name was not read
    quit 1
  end
  let ratio_min = min(ratio_min, abs(ishift)/max(abs(inom), 1e-18))
end
if ratio_min lt 2
  echo serializer held: a shifted device leaks no more than its nominal twin
  quit 1
end

let held_shift_mv = $held_shift_volts*1e3
let held_windows = windows
let ser_x0_low_nominal_mv = low_nomx0*1e3
let ser_x0_low_nominal_drift_mv = lowdrift_nomx0*1e3
let ser_x0_low_shifted_mv = low_px0*1e3
let ser_x0_low_shifted_drift_mv = lowdrift_px0*1e3
let ser_x0_high_nominal_mv = high_nomx0*1e3
let ser_x0_high_nominal_drift_mv = highdrift_nomx0*1e3
let ser_x0_high_shifted_mv = high_nx0*1e3
let ser_x0_high_shifted_drift_mv = highdrift_nx0*1e3
let ser_y1b_low_nominal_mv = low_nomy1*1e3
let ser_y1b_low_nominal_drift_mv = lowdrift_nomy1*1e3
let ser_y1b_low_shifted_mv = low_py1*1e3
let ser_y1b_low_shifted_drift_mv = lowdrift_py1*1e3
let ser_y1b_high_nominal_mv = high_nomy1*1e3
let ser_y1b_high_nominal_drift_mv = highdrift_nomy1*1e3
let ser_y1b_high_shifted_mv = high_ny1*1e3
let ser_y1b_high_shifted_drift_mv = highdrift_ny1*1e3
let ser_held_bit_errors = errors
let ser_held_glitches = glitches
let ser_held_leak_ratio_min = ratio_min
print held_shift_mv held_windows ser_held_bit_errors ser_held_glitches ser_held_leak_ratio_min
print ser_x0_low_nominal_mv ser_x0_low_shifted_mv ser_x0_low_nominal_drift_mv ser_x0_low_shifted_drift_mv
print ser_x0_high_nominal_mv ser_x0_high_shifted_mv ser_x0_high_nominal_drift_mv ser_x0_high_shifted_drift_mv
print ser_y1b_low_nominal_mv ser_y1b_low_shifted_mv ser_y1b_low_nominal_drift_mv ser_y1b_low_shifted_drift_mv
print ser_y1b_high_nominal_mv ser_y1b_high_shifted_mv ser_y1b_high_nominal_drift_mv ser_y1b_high_shifted_drift_mv
rusage all
quit
.endc
.end
