monitor held bench: phase monitor stages 2 and 5, one holding device at three sigma towards leakage
.include spice/phase_monitor.sp
.include spice/phase_buffer.sp

* stage 2, the last TSPC stage, holds its nodes for 160 ps. Six copies, each clocked by its own first
* stage on the 6.25 GHz phase net behind a phase buffer at mid code and loaded by its own third stage.
vbuf vbuf 0 {vdd}
vck sck 0 pulse(0 {vdd} 20p 10p 10p 70p 160p)
rck sck ick 50
xck ick ck 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf vbuf 0 phase_buffer
.ic v(xck.rise_out)={vdd} v(xck.fall_out)=0 v(xck.skew_rise_out)={vdd} v(xck.skew_fall_out)=0 v(xck.xbuffer.mid)={vdd}
* with the five other first stages, the muxes' and retiming flops' 6 fF share of the phase
cck ck 0 3f
vdiv vdiv 0 {vdd}
x1nom ck c2nom cb2nom vdiv 0 divider_tspc
x1p2 ck c2p2 cb2p2 vdiv 0 divider_tspc
x1p3 ck c2p3 cb2p3 vdiv 0 divider_tspc
x1n2 ck c2n2 cb2n2 vdiv 0 divider_tspc
x1n4 ck c2n4 cb2n4 vdiv 0 divider_tspc
x1p4 ck c2p4 cb2p4 vdiv 0 divider_tspc
x2nom c2nom q2nom qb2nom vdiv 0 divider_tspc
x2p2 c2p2 q2p2 qb2p2 vdiv 0 divider_tspc
x2p3 c2p3 q2p3 qb2p3 vdiv 0 divider_tspc
x2n2 c2n2 q2n2 qb2n2 vdiv 0 divider_tspc
x2n4 c2n4 q2n4 qb2n4 vdiv 0 divider_tspc
x2p4 c2p4 q2p4 qb2p4 vdiv 0 divider_tspc
x3nom q2nom q3nom qb3nom vdiv 0 divider_static
x3p2 q2p2 q3p2 qb3p2 vdiv 0 divider_static
x3p3 q2p3 q3p3 qb3p3 vdiv 0 divider_static
x3n2 q2n2 q3n2 qb3n2 vdiv 0 divider_static
x3n4 q2n4 q3n4 qb3n4 vdiv 0 divider_static
x3p4 q2p4 q3p4 qb3p4 vdiv 0 divider_static

* stage 5, the last static stage, holds m and s for 1280 ps. Five copies, each clocked by its own
* fourth stage and loaded by the synchroniser; a clock_buffer at 781.25 MHz stands in for stage 3.
vck4 sck4 0 pulse(0 {vdd} 20p 10p 10p 630p 1280p)
rck4 sck4 ick4 50
xck4 ick4 ck4 vbuf 0 clock_buffer
x4nom ck4 c5nom cb5nom vdiv 0 divider_static
x4nm ck4 c5nm cb5nm vdiv 0 divider_static
x4pm ck4 c5pm cb5pm vdiv 0 divider_static
x4ns ck4 c5ns cb5ns vdiv 0 divider_static
x4ps ck4 c5ps cb5ps vdiv 0 divider_static
x5nom c5nom q5nom qb5nom vdiv 0 divider_static
x5nm c5nm q5nm qb5nm vdiv 0 divider_static
x5pm c5pm q5pm qb5pm vdiv 0 divider_static
x5ns c5ns q5ns qb5ns vdiv 0 divider_static
x5ps c5ps q5ps qb5ps vdiv 0 divider_static

* every static stage of stage 4 and 5 starts with q low, so each fourth stage rises on the first edge
.ic v(x4nom.m)={vdd} v(x4nom.mb)=0 v(x4nom.s)={vdd} v(c5nom)=0 v(cb5nom)={vdd}
.ic v(x4nm.m)={vdd} v(x4nm.mb)=0 v(x4nm.s)={vdd} v(c5nm)=0 v(cb5nm)={vdd}
.ic v(x4pm.m)={vdd} v(x4pm.mb)=0 v(x4pm.s)={vdd} v(c5pm)=0 v(cb5pm)={vdd}
.ic v(x4ns.m)={vdd} v(x4ns.mb)=0 v(x4ns.s)={vdd} v(c5ns)=0 v(cb5ns)={vdd}
.ic v(x4ps.m)={vdd} v(x4ps.mb)=0 v(x4ps.s)={vdd} v(c5ps)=0 v(cb5ps)={vdd}
.ic v(x5nom.m)={vdd} v(x5nom.mb)=0 v(x5nom.s)={vdd} v(q5nom)=0 v(qb5nom)={vdd}
.ic v(x5nm.m)={vdd} v(x5nm.mb)=0 v(x5nm.s)={vdd} v(q5nm)=0 v(qb5nm)={vdd}
.ic v(x5pm.m)={vdd} v(x5pm.mb)=0 v(x5pm.s)={vdd} v(q5pm)=0 v(qb5pm)={vdd}
.ic v(x5ns.m)={vdd} v(x5ns.mb)=0 v(x5ns.s)={vdd} v(q5ns)=0 v(qb5ns)={vdd}
.ic v(x5ps.m)={vdd} v(x5ps.mb)=0 v(x5ps.s)={vdd} v(q5ps)=0 v(qb5ps)={vdd}

* next stage of stage 5: the logic's synchroniser input, sized as the kit's INVx1
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
.subckt sync_input a vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Np1 y a vdd vdd pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Cw y vss {wire_c}
.ends sync_input
xsnom q5nom vbuf 0 sync_input
xsnm q5nm vbuf 0 sync_input
xspm q5pm vbuf 0 sync_input
xsns q5ns vbuf 0 sync_input
xsps q5ps vbuf 0 sync_input

* shifts of one holding device, 3 x vt_sigma/sqrt(fins)
vshift1 shift1 0 {3*vt_sigma}
vshift2 shift2 0 {3*vt_sigma/sqrt(2)}
vshift3 shift3 0 {3*vt_sigma/sqrt(3)}
vshift4 shift4 0 {3*vt_sigma/sqrt(4)}
vshift6 shift6 0 {3*vt_sigma/sqrt(6)}

.tran 1p 10800p uic
.save v(vdiv) v(shift1) v(shift2) v(shift3) v(shift4) v(shift6)
+ v(c2nom) v(c2p2) v(c2p3) v(c2n2) v(c2n4) v(c2p4)
+ v(q2nom) v(q2p2) v(q2p3) v(q2n2) v(q2n4) v(q2p4) v(qb2nom) v(qb2p2) v(qb2p3) v(qb2n2) v(qb2n4) v(qb2p4)
+ v(c5nom) v(c5nm) v(c5pm) v(c5ns) v(c5ps)
+ v(q5nom) v(q5nm) v(q5pm) v(q5ns) v(q5ps) v(qb5nom) v(qb5nm) v(qb5pm) v(qb5ns) v(qb5ps)
+ v(x2nom.x) v(x2nom.y) v(x2nom.z) v(x2p2.x) v(x2p3.y) v(x2n2.y) v(x2n4.z) v(x2p4.z)
+ v(x5nom.m) v(x5nom.s) v(x5nm.m) v(x5pm.m) v(x5ns.s) v(x5ps.s)

.control
* the shifts are parameters of the corner, so a first step of the transient reads them
tran 1p 1p uic
let shift1 = v(shift1)[0]
let shift2 = v(shift2)[0]
let shift3 = v(shift3)[0]
let shift4 = v(shift4)[0]
let shift6 = v(shift6)[0]
if shift1 le 0
  echo monitor held: no positive vt_sigma in the corner
  quit 1
end

* np2 holds x low and np3 holds y low while clk is high, nn2 holds y high while clk is high, nn4 holds
* z high and np4 holds z low while clk is low. In the static stage the master pass gate (nm, pm) leaks
* into m while clk is high and the slave pass gate (ns, ps) into s while clk is low, at either level.
alter @n.x2p2.np2[delvtrand] = shift2
alter @n.x2p3.np3[delvtrand] = shift2
alter @n.x2n2.nn2[delvtrand] = shift4
alter @n.x2n4.nn4[delvtrand] = shift3
alter @n.x2p4.np4[delvtrand] = shift6
alter @n.x5nm.nnm[delvtrand] = shift1
alter @n.x5pm.npm[delvtrand] = shift1
alter @n.x5ns.nns[delvtrand] = shift1
alter @n.x5ps.nps[delvtrand] = shift1
set shift_1 = "$&shift1"
set shift_2 = "$&shift2"
set shift_3 = "$&shift3"
set shift_4 = "$&shift4"
set shift_6 = "$&shift6"
run
let vsupply = v(vdiv)[0]
let mid = vsupply/2

* each shifted device must still hold its shift
let held = vector(9)
let wanted = vector(9)
let held[0] = @n.x2p2.np2[delvtrand]
let wanted[0] = $shift_2
let held[1] = @n.x2p3.np3[delvtrand]
let wanted[1] = $shift_2
let held[2] = @n.x2n2.nn2[delvtrand]
let wanted[2] = $shift_4
let held[3] = @n.x2n4.nn4[delvtrand]
let wanted[3] = $shift_3
let held[4] = @n.x2p4.np4[delvtrand]
let wanted[4] = $shift_6
let held[5] = @n.x5nm.nnm[delvtrand]
let wanted[5] = $shift_1
let held[6] = @n.x5pm.npm[delvtrand]
let wanted[6] = $shift_1
let held[7] = @n.x5ns.nns[delvtrand]
let wanted[7] = $shift_1
let held[8] = @n.x5ps.nps[delvtrand]
let wanted[8] = $shift_1
let readback_errors = mean(abs(held - wanted) gt 1e-6)*length(held)
if readback_errors gt 0
  echo monitor held: a shifted device lost its delvtrand
  quit 1
end

* held nodes and their clocks under short names
set stage2 = ( x_nom y_nom z_nom x_p2 y_p3 y_n2 z_n4 z_p4 )
set stage5 = ( m_nom s_nom m_nm m_pm s_ns s_ps )
foreach node $stage2 $stage5
  let $node = 0
  let clock_$node = 0
end
let x_nom = v(x2nom.x)
let y_nom = v(x2nom.y)
let z_nom = v(x2nom.z)
let x_p2 = v(x2p2.x)
let y_p3 = v(x2p3.y)
let y_n2 = v(x2n2.y)
let z_n4 = v(x2n4.z)
let z_p4 = v(x2p4.z)
let m_nom = v(x5nom.m)
let s_nom = v(x5nom.s)
let m_nm = v(x5nm.m)
let m_pm = v(x5pm.m)
let s_ns = v(x5ns.s)
let s_ps = v(x5ps.s)
let clock_x_nom = v(c2nom)
let clock_y_nom = v(c2nom)
let clock_z_nom = v(c2nom)
let clock_x_p2 = v(c2p2)
let clock_y_p3 = v(c2p3)
let clock_y_n2 = v(c2n2)
let clock_z_n4 = v(c2n4)
let clock_z_p4 = v(c2p4)
let clock_m_nom = v(c5nom)
let clock_s_nom = v(c5nom)
let clock_m_nm = v(c5nm)
let clock_m_pm = v(c5pm)
let clock_s_ns = v(c5ns)
let clock_s_ps = v(c5ps)
foreach node $stage2 $stage5
  if (length($node) ne length(time)) or (length(clock_$node) ne length(time))
    echo monitor held: no waveform for $node or its clock
    quit 1
  end
  let low_$node = 0
  let high_$node = 0
  let lowdrift_$node = 0
  let highdrift_$node = 0
end

* A node held while its clock is high is read from rise k to fall k, one held while it is low from
* fall k to rise k + 1, each from settle after the edge to 5 ps before the next. Its level at the
* start sets the rail it is held at; we keep its worst distance from that rail and its worst drift
* from its level at the start, because a clock edge can leave a node some way past its rail. q, read
* at the end of every low phase, must toggle with no crossing from the falling edge on, and qb must be
* its complement.
let failures = 0
let phases = 0
foreach stage 2 5
  if $stage eq 2
    set high_nodes = ( x_nom y_nom x_p2 y_p3 y_n2 )
    set low_nodes = ( z_nom z_n4 z_p4 )
    set copies = ( nom p2 p3 n2 n4 p4 )
    let first = 3
    let last = 10
    let settle = 30p
  else
    set high_nodes = ( m_nom m_nm m_pm )
    set low_nodes = ( s_nom s_ns s_ps )
    set copies = ( nom nm pm ns ps )
    let first = 2
    let last = 4
    let settle = 60p
  end
  foreach copy $copies
    let previous_$stage$copy = -1
    let failures_$stage$copy = 0
  end
  let k = first
  while k le last
    let next = k + 1
    foreach held 1 0
      if $held eq 1
        set nodes = ( $high_nodes )
      else
        set nodes = ( $low_nodes )
      end
      foreach node $nodes
        let trise = -1
        let tfall = -1
        let tnext = -1
        meas tran trise when clock_$node=$&mid rise=$&k
        meas tran tfall when clock_$node=$&mid fall=$&k
        meas tran tnext when clock_$node=$&mid rise=$&next
        if (trise lt 0) or (tfall le trise) or (tnext le tfall)
          echo monitor held: the clock of $node has no full period $&k
          quit 1
        end
        let from = trise + settle
        let to = tfall - 5e-12
        if $held eq 0
          let from = tfall + settle
          let to = tnext - 5e-12
        end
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
          echo monitor held: $node was not read in period $&k
          quit 1
        end
      end
    end
    foreach copy $copies
      let trise = -1
      let tfall = -1
      let tnext = -1
      meas tran tfall when v(c$stage$copy)=$&mid fall=$&k
      meas tran tnext when v(c$stage$copy)=$&mid rise=$&next
      if (tfall lt 0) or (tnext le tfall)
        echo monitor held: the clock of copy $copy of stage $stage has no full period $&k
        quit 1
      end
      let to = tnext - 5e-12
      let vq = -10
      let vqb = -10
      let qmin = -10
      let qmax = -10
      meas tran vq find v(q$stage$copy) at=$&to
      meas tran vqb find v(qb$stage$copy) at=$&to
      meas tran qmin min v(q$stage$copy) from=$&tfall to=$&to
      meas tran qmax max v(q$stage$copy) from=$&tfall to=$&to
      if (vq lt -1) or (vqb lt -1) or (qmin lt -1) or (qmax lt -1)
        echo monitor held: q of copy $copy of stage $stage was not read in period $&k
        quit 1
      end
      let bit = vq gt mid
      if (bit eq (vqb gt mid)) or (bit eq previous_$stage$copy) or ((qmin lt mid) and (qmax gt mid))
        let failures = failures + 1
        let failures_$stage$copy = failures_$stage$copy + 1
      end
      let previous_$stage$copy = bit
    end
    let phases = phases + 1
    let k = k + 1
  end
end

let mon_shift_1_mv = $shift_1*1e3
let mon_shift_2_mv = $shift_2*1e3
let mon_shift_3_mv = $shift_3*1e3
let mon_shift_4_mv = $shift_4*1e3
let mon_shift_6_mv = $shift_6*1e3
let mon_held_readback_errors = readback_errors
let mon_held_periods = phases
let mon_held_failures = failures
let mon2_failures_nom = failures_2nom
let mon2_failures_p2 = failures_2p2
let mon2_failures_p3 = failures_2p3
let mon2_failures_n2 = failures_2n2
let mon2_failures_n4 = failures_2n4
let mon2_failures_p4 = failures_2p4
let mon5_failures_nom = failures_5nom
let mon5_failures_nm = failures_5nm
let mon5_failures_pm = failures_5pm
let mon5_failures_ns = failures_5ns
let mon5_failures_ps = failures_5ps
let mon2_x_low_nominal_mv = low_x_nom*1e3
let mon2_x_low_nominal_drift_mv = lowdrift_x_nom*1e3
let mon2_x_low_shifted_mv = low_x_p2*1e3
let mon2_x_low_shifted_drift_mv = lowdrift_x_p2*1e3
let mon2_y_low_nominal_mv = low_y_nom*1e3
let mon2_y_low_nominal_drift_mv = lowdrift_y_nom*1e3
let mon2_y_low_shifted_mv = low_y_p3*1e3
let mon2_y_low_shifted_drift_mv = lowdrift_y_p3*1e3
let mon2_y_high_nominal_mv = high_y_nom*1e3
let mon2_y_high_nominal_drift_mv = highdrift_y_nom*1e3
let mon2_y_high_shifted_mv = high_y_n2*1e3
let mon2_y_high_shifted_drift_mv = highdrift_y_n2*1e3
let mon2_z_high_nominal_mv = high_z_nom*1e3
let mon2_z_high_nominal_drift_mv = highdrift_z_nom*1e3
let mon2_z_high_shifted_mv = high_z_n4*1e3
let mon2_z_high_shifted_drift_mv = highdrift_z_n4*1e3
let mon2_z_low_nominal_mv = low_z_nom*1e3
let mon2_z_low_nominal_drift_mv = lowdrift_z_nom*1e3
let mon2_z_low_shifted_mv = low_z_p4*1e3
let mon2_z_low_shifted_drift_mv = lowdrift_z_p4*1e3
let mon5_m_low_nominal_mv = low_m_nom*1e3
let mon5_m_low_nominal_drift_mv = lowdrift_m_nom*1e3
let mon5_m_low_shifted_mv = max(low_m_nm, low_m_pm)*1e3
let mon5_m_low_shifted_drift_mv = max(lowdrift_m_nm, lowdrift_m_pm)*1e3
let mon5_m_high_nominal_mv = high_m_nom*1e3
let mon5_m_high_nominal_drift_mv = highdrift_m_nom*1e3
let mon5_m_high_shifted_mv = max(high_m_nm, high_m_pm)*1e3
let mon5_m_high_shifted_drift_mv = max(highdrift_m_nm, highdrift_m_pm)*1e3
let mon5_s_low_nominal_mv = low_s_nom*1e3
let mon5_s_low_nominal_drift_mv = lowdrift_s_nom*1e3
let mon5_s_low_shifted_mv = max(low_s_ns, low_s_ps)*1e3
let mon5_s_low_shifted_drift_mv = max(lowdrift_s_ns, lowdrift_s_ps)*1e3
let mon5_s_high_nominal_mv = high_s_nom*1e3
let mon5_s_high_nominal_drift_mv = highdrift_s_nom*1e3
let mon5_s_high_shifted_mv = max(high_s_ns, high_s_ps)*1e3
let mon5_s_high_shifted_drift_mv = max(highdrift_s_ns, highdrift_s_ps)*1e3
let worst = 0
foreach node $stage2 $stage5
  let worst = max(worst, max(max(low_$node, high_$node), max(lowdrift_$node, highdrift_$node)))
end
let mon_held_worst_mv = worst*1e3
print mon_shift_1_mv mon_shift_2_mv mon_shift_3_mv mon_shift_4_mv mon_shift_6_mv mon_held_readback_errors
print mon_held_periods mon_held_failures mon_held_worst_mv
print mon2_failures_nom mon2_failures_p2 mon2_failures_p3 mon2_failures_n2 mon2_failures_n4 mon2_failures_p4
print mon5_failures_nom mon5_failures_nm mon5_failures_pm mon5_failures_ns mon5_failures_ps
print mon2_x_low_nominal_mv mon2_x_low_shifted_mv mon2_x_low_nominal_drift_mv mon2_x_low_shifted_drift_mv
print mon2_y_low_nominal_mv mon2_y_low_shifted_mv mon2_y_low_nominal_drift_mv mon2_y_low_shifted_drift_mv
print mon2_y_high_nominal_mv mon2_y_high_shifted_mv mon2_y_high_nominal_drift_mv mon2_y_high_shifted_drift_mv
print mon2_z_high_nominal_mv mon2_z_high_shifted_mv mon2_z_high_nominal_drift_mv mon2_z_high_shifted_drift_mv
print mon2_z_low_nominal_mv mon2_z_low_shifted_mv mon2_z_low_nominal_drift_mv mon2_z_low_shifted_drift_mv
print mon5_m_low_nominal_mv mon5_m_low_shifted_mv mon5_m_low_nominal_drift_mv mon5_m_low_shifted_drift_mv
print mon5_m_high_nominal_mv mon5_m_high_shifted_mv mon5_m_high_nominal_drift_mv mon5_m_high_shifted_drift_mv
print mon5_s_low_nominal_mv mon5_s_low_shifted_mv mon5_s_low_nominal_drift_mv mon5_s_low_shifted_drift_mv
print mon5_s_high_nominal_mv mon5_s_high_shifted_mv mon5_s_high_nominal_drift_mv mon5_s_high_shifted_drift_mv
rusage all
quit
.endc
.end
