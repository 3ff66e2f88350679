divider held bench, c1: TSPC divider on c3, one holding device at three sigma towards leakage

* c3 at 3.125 GHz behind 50 ohm through its clock_buffer, so every node holds for a 160 ps phase
vbuf vbuf 0 {vdd}
vck sck 0 pulse(0 {vdd} 20p 10p 10p 150p 320p)
rck sck ick 50
xck ick ck vbuf 0 clock_buffer
* the four 8:4 serializers on c3
cck ck 0 1.5f

* six copies: nominal, then one holding device each at +3 sigma of its own fin count (positive
* delvtrand leaks more in both device types). np2 holds x low and np3 holds y low while clk is high,
* nn2 holds y high while clk is high, nn4 holds z high and np4 holds z low while clk is low.
vdiv vdiv 0 {vdd}
xnom ck qnom qbnom vdiv 0 divider_tspc
xp2 ck qp2 qbp2 vdiv 0 divider_tspc
xp3 ck qp3 qbp3 vdiv 0 divider_tspc
xn2 ck qn2 qbn2 vdiv 0 divider_tspc
xn4 ck qn4 qbn4 vdiv 0 divider_tspc
xp4 ck qp4 qbp4 vdiv 0 divider_tspc
vshift2 shift2 0 {3*vt_sigma/sqrt(2)}
vshift3 shift3 0 {3*vt_sigma/sqrt(3)}
vshift4 shift4 0 {3*vt_sigma/sqrt(4)}
vshift6 shift6 0 {3*vt_sigma/sqrt(6)}

* next stage: c1 and c1b clock_buffers, with the 16:8 serializers on both and the word-clock divider
* on c1
xbnom qnom c1nom vbuf 0 clock_buffer
xbp2 qp2 c1p2 vbuf 0 clock_buffer
xbp3 qp3 c1p3 vbuf 0 clock_buffer
xbn2 qn2 c1n2 vbuf 0 clock_buffer
xbn4 qn4 c1n4 vbuf 0 clock_buffer
xbp4 qp4 c1p4 vbuf 0 clock_buffer
xbbnom qbnom c1bnom vbuf 0 clock_buffer
xbbp2 qbp2 c1bp2 vbuf 0 clock_buffer
xbbp3 qbp3 c1bp3 vbuf 0 clock_buffer
xbbn2 qbn2 c1bn2 vbuf 0 clock_buffer
xbbn4 qbn4 c1bn4 vbuf 0 clock_buffer
xbbp4 qbp4 c1bp4 vbuf 0 clock_buffer
cc1nom c1nom 0 3.5f
cc1p2 c1p2 0 3.5f
cc1p3 c1p3 0 3.5f
cc1n2 c1n2 0 3.5f
cc1n4 c1n4 0 3.5f
cc1p4 c1p4 0 3.5f
cc1bnom c1bnom 0 3f
cc1bp2 c1bp2 0 3f
cc1bp3 c1bp3 0 3f
cc1bn2 c1bn2 0 3f
cc1bn4 c1bn4 0 3f
cc1bp4 c1bp4 0 3f

.tran 1p 3600p uic
.save v(vdiv) v(shift2) v(shift3) v(shift4) v(shift6) v(ck)
+ v(qnom) v(qp2) v(qp3) v(qn2) v(qn4) v(qp4) v(qbnom) v(qbp2) v(qbp3) v(qbn2) v(qbn4) v(qbp4)
+ v(xnom.x) v(xnom.y) v(xnom.z) v(xp2.x) v(xp3.y) v(xn2.y) v(xn4.z) v(xp4.z)

.control
* the shifts are parameters of the corner, so a first step of the transient reads them
tran 1p 1p uic
let shift2 = v(shift2)[0]
let shift3 = v(shift3)[0]
let shift4 = v(shift4)[0]
let shift6 = v(shift6)[0]
if shift2 le 0
  echo divider held: no positive vt_sigma in the corner
  quit 1
end
alter @n.xp2.np2[delvtrand] = shift2
alter @n.xp3.np3[delvtrand] = shift2
alter @n.xn2.nn2[delvtrand] = shift4
alter @n.xn4.nn4[delvtrand] = shift3
alter @n.xp4.np4[delvtrand] = shift6
set shift_p2 = "$&shift2"
set shift_p3 = "$&shift2"
set shift_n2 = "$&shift4"
set shift_n4 = "$&shift3"
set shift_p4 = "$&shift6"
run
let vsupply = v(vdiv)[0]
let mid = vsupply/2

* each shifted device must still hold its shift
let held = vector(5)
let wanted = vector(5)
let held[0] = @n.xp2.np2[delvtrand]
let wanted[0] = $shift_p2
let held[1] = @n.xp3.np3[delvtrand]
let wanted[1] = $shift_p3
let held[2] = @n.xn2.nn2[delvtrand]
let wanted[2] = $shift_n2
let held[3] = @n.xn4.nn4[delvtrand]
let wanted[3] = $shift_n4
let held[4] = @n.xp4.np4[delvtrand]
let wanted[4] = $shift_p4
let readback_errors = mean(abs(held - wanted) gt 1e-6)*length(held)
if readback_errors gt 0
  echo divider held: a shifted device lost its delvtrand
  quit 1
end

* held nodes under short names: x, y and z of the nominal copy, and the node each shifted device holds
foreach node x_nom y_nom z_nom x_p2 y_p3 y_n2 z_n4 z_p4
  let $node = 0
end
let x_nom = v(xnom.x)
let y_nom = v(xnom.y)
let z_nom = v(xnom.z)
let x_p2 = v(xp2.x)
let y_p3 = v(xp3.y)
let y_n2 = v(xn2.y)
let z_n4 = v(xn4.z)
let z_p4 = v(xp4.z)
foreach node x_nom y_nom z_nom x_p2 y_p3 y_n2 z_n4 z_p4
  if length($node) ne length(time)
    echo divider held: no waveform for $node
    quit 1
  end
  let low_$node = 0
  let high_$node = 0
  let lowdrift_$node = 0
  let highdrift_$node = 0
end
foreach copy nom p2 p3 n2 n4 p4
  let previous_$copy = -1
  let failures_$copy = 0
end

* clk high from rise k holds x and y, clk low up to rise k + 1 holds z. A node's level at the start of
* a phase sets the rail it is held at; we keep its worst distance from that rail and its worst drift
* from its level at the start, because a clock edge can leave a node some way past its rail. q, read at
* the end of every low phase, must toggle with no crossing from the falling edge on, and qb must be its
* complement.
let failures = 0
let phases = 0
let k = 3
while k le 10
  let trise = -1
  let tfall = -1
  let tnext = -1
  meas tran trise when v(ck)=$&mid rise=$&k
  meas tran tfall when v(ck)=$&mid fall=$&k
  let next = k + 1
  meas tran tnext when v(ck)=$&mid rise=$&next
  if (trise lt 0) or (tfall le trise) or (tnext le tfall)
    echo divider held: the clock has no full period $&k
    quit 1
  end
  let from = trise + 30e-12
  let to = tfall - 5e-12
  foreach node x_nom x_p2 y_nom y_p3 y_n2
    let vstart = -10
    let vworst = -10
    meas tran vstart find $node at=$&from
    if vstart gt mid
      meas tran vworst min $node from=$&from to=$&to
      let high_$node = max(high_$node, vsupply - vworst)
      let highdrift_$node = max(highdrift_$node, vstart - vworst)
    else
      meas tran vworst max $node from=$&from to=$&to
      let low_$node = max(low_$node, vworst)
      let lowdrift_$node = max(lowdrift_$node, vworst - vstart)
    end
    if (vstart lt -1) or (vworst lt -1)
      echo divider held: $node was not read in period $&k
      quit 1
    end
  end
  let from = tfall + 30e-12
  let to = tnext - 5e-12
  foreach node z_nom z_n4 z_p4
    let vstart = -10
    let vworst = -10
    meas tran vstart find $node at=$&from
    if vstart gt mid
      meas tran vworst min $node from=$&from to=$&to
      let high_$node = max(high_$node, vsupply - vworst)
      let highdrift_$node = max(highdrift_$node, vstart - vworst)
    else
      meas tran vworst max $node from=$&from to=$&to
      let low_$node = max(low_$node, vworst)
      let lowdrift_$node = max(lowdrift_$node, vworst - vstart)
    end
    if (vstart lt -1) or (vworst lt -1)
      echo divider held: $node was not read in period $&k
      quit 1
    end
  end
  foreach copy nom p2 p3 n2 n4 p4
    let vq = -10
    let vqb = -10
    let qmin = -10
    let qmax = -10
    meas tran vq find v(q$copy) at=$&to
    meas tran vqb find v(qb$copy) at=$&to
    meas tran qmin min v(q$copy) from=$&tfall to=$&to
    meas tran qmax max v(q$copy) from=$&tfall to=$&to
    if (vq lt -1) or (vqb lt -1) or (qmin lt -1) or (qmax lt -1)
      echo divider held: q of copy $copy was not read in period $&k
      quit 1
    end
    let bit = vq gt mid
    if (bit eq (vqb gt mid)) or (bit eq previous_$copy) or ((qmin lt mid) and (qmax gt mid))
      let failures = failures + 1
      let failures_$copy = failures_$copy + 1
    end
    let previous_$copy = bit
  end
  let phases = phases + 1
  let k = k + 1
end

let div_shift_p2_mv = $shift_p2*1e3
let div_shift_n2_mv = $shift_n2*1e3
let div_shift_n4_mv = $shift_n4*1e3
let div_shift_p4_mv = $shift_p4*1e3
let div_held_readback_errors = readback_errors
let div_held_periods = phases
let div_held_failures = failures
let div_failures_nom = failures_nom
let div_failures_p2 = failures_p2
let div_failures_p3 = failures_p3
let div_failures_n2 = failures_n2
let div_failures_n4 = failures_n4
let div_failures_p4 = failures_p4
let div_x_low_nominal_mv = low_x_nom*1e3
let div_x_low_nominal_drift_mv = lowdrift_x_nom*1e3
let div_x_low_shifted_mv = low_x_p2*1e3
let div_x_low_shifted_drift_mv = lowdrift_x_p2*1e3
let div_y_low_nominal_mv = low_y_nom*1e3
let div_y_low_nominal_drift_mv = lowdrift_y_nom*1e3
let div_y_low_shifted_mv = low_y_p3*1e3
let div_y_low_shifted_drift_mv = lowdrift_y_p3*1e3
let div_y_high_nominal_mv = high_y_nom*1e3
let div_y_high_nominal_drift_mv = highdrift_y_nom*1e3
let div_y_high_shifted_mv = high_y_n2*1e3
let div_y_high_shifted_drift_mv = highdrift_y_n2*1e3
let div_z_high_nominal_mv = high_z_nom*1e3
let div_z_high_nominal_drift_mv = highdrift_z_nom*1e3
let div_z_high_shifted_mv = high_z_n4*1e3
let div_z_high_shifted_drift_mv = highdrift_z_n4*1e3
let div_z_low_nominal_mv = low_z_nom*1e3
let div_z_low_nominal_drift_mv = lowdrift_z_nom*1e3
let div_z_low_shifted_mv = low_z_p4*1e3
let div_z_low_shifted_drift_mv = lowdrift_z_p4*1e3
print div_shift_p2_mv div_shift_n2_mv div_shift_n4_mv div_shift_p4_mv div_held_readback_errors
print div_held_periods div_held_failures
print div_failures_nom div_failures_p2 div_failures_p3 div_failures_n2 div_failures_n4 div_failures_p4
print div_x_low_nominal_mv div_x_low_shifted_mv div_x_low_nominal_drift_mv div_x_low_shifted_drift_mv
print div_y_low_nominal_mv div_y_low_shifted_mv div_y_low_nominal_drift_mv div_y_low_shifted_drift_mv
print div_y_high_nominal_mv div_y_high_shifted_mv div_y_high_nominal_drift_mv div_y_high_shifted_drift_mv
print div_z_high_nominal_mv div_z_high_shifted_mv div_z_high_nominal_drift_mv div_z_high_shifted_drift_mv
print div_z_low_nominal_mv div_z_low_shifted_mv div_z_low_nominal_drift_mv div_z_low_shifted_drift_mv
rusage all
quit
.endc
.end
