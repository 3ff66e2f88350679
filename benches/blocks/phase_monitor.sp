phase_monitor bench: divide by 32 of a 6.25 GHz phase from four forced start states
.include spice/phase_monitor.sp
.include spice/phase_buffer.sp

* one bench phase, and a phase buffer at mid code behind 50 ohm for each monitor, as the monitors sit
* on the phase nets in the lane, every stage at the level of a low phase from the start
vck src 0 pulse(0 {vdd} 20p 10p 10p 70p 160p)
vbuf vbuf 0 {vdd}
rck0 src ckin0 50
xck0 ckin0 ck0 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf vbuf 0 phase_buffer
rck1 src ckin1 50
xck1 ckin1 ck1 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf vbuf 0 phase_buffer
rck2 src ckin2 50
xck2 ckin2 ck2 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf vbuf 0 phase_buffer
rck3 src ckin3 50
xck3 ckin3 ck3 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf vbuf 0 phase_buffer
.ic v(xck0.rise_out)={vdd} v(xck0.fall_out)=0 v(xck0.skew_rise_out)={vdd} v(xck0.skew_fall_out)=0 v(xck0.xbuffer.mid)={vdd}
.ic v(xck1.rise_out)={vdd} v(xck1.fall_out)=0 v(xck1.skew_rise_out)={vdd} v(xck1.skew_fall_out)=0 v(xck1.xbuffer.mid)={vdd}
.ic v(xck2.rise_out)={vdd} v(xck2.fall_out)=0 v(xck2.skew_rise_out)={vdd} v(xck2.skew_fall_out)=0 v(xck2.xbuffer.mid)={vdd}
.ic v(xck3.rise_out)={vdd} v(xck3.fall_out)=0 v(xck3.skew_rise_out)={vdd} v(xck3.skew_fall_out)=0 v(xck3.xbuffer.mid)={vdd}
* the muxes' and retiming flops' share of each phase
cck0 ck0 0 6f
cck1 ck1 0 6f
cck2 ck2 0 6f
cck3 ck3 0 6f

* monitors, each on its own supply, each TSPC stage started from the x, y and z levels given and
* each static stage from the m and s levels given
vmon0 vmon0 0 {vdd}
xmon0 ck0 mon0 vmon0 0 phase_monitor
vmon1 vmon1 0 {vdd}
xmon1 ck1 mon1 vmon1 0 phase_monitor
vmon2 vmon2 0 {vdd}
xmon2 ck2 mon2 vmon2 0 phase_monitor
vmon3 vmon3 0 {vdd}
xmon3 ck3 mon3 vmon3 0 phase_monitor
.ic v(xmon0.xstage1.x)=0 v(xmon0.xstage1.y)=0 v(xmon0.xstage1.z)=0
.ic v(xmon0.xstage2.x)=0 v(xmon0.xstage2.y)=0 v(xmon0.xstage2.z)=0
.ic v(xmon0.xstage3.m)=0 v(xmon0.xstage3.s)=0
.ic v(xmon0.xstage4.m)=0 v(xmon0.xstage4.s)=0
.ic v(xmon0.xstage5.m)=0 v(xmon0.xstage5.s)=0
.ic v(xmon1.xstage1.x)={vdd} v(xmon1.xstage1.y)={vdd} v(xmon1.xstage1.z)={vdd}
.ic v(xmon1.xstage2.x)={vdd} v(xmon1.xstage2.y)={vdd} v(xmon1.xstage2.z)={vdd}
.ic v(xmon1.xstage3.m)={vdd} v(xmon1.xstage3.s)={vdd}
.ic v(xmon1.xstage4.m)={vdd} v(xmon1.xstage4.s)={vdd}
.ic v(xmon1.xstage5.m)={vdd} v(xmon1.xstage5.s)={vdd}
.ic v(xmon2.xstage1.x)=0 v(xmon2.xstage1.y)=0 v(xmon2.xstage1.z)={vdd}
.ic v(xmon2.xstage2.x)=0 v(xmon2.xstage2.y)={vdd} v(xmon2.xstage2.z)=0
.ic v(xmon2.xstage3.m)=0 v(xmon2.xstage3.s)={vdd}
.ic v(xmon2.xstage4.m)={vdd} v(xmon2.xstage4.s)=0
.ic v(xmon2.xstage5.m)=0 v(xmon2.xstage5.s)={vdd}
.ic v(xmon3.xstage1.x)={vdd} v(xmon3.xstage1.y)={vdd} v(xmon3.xstage1.z)=0
.ic v(xmon3.xstage2.x)={vdd} v(xmon3.xstage2.y)={vdd} v(xmon3.xstage2.z)={vdd}
.ic v(xmon3.xstage3.m)={vdd} v(xmon3.xstage3.s)=0
.ic v(xmon3.xstage4.m)=0 v(xmon3.xstage4.s)={vdd}
.ic v(xmon3.xstage5.m)={vdd} v(xmon3.xstage5.s)=0

* next stage: the logic's synchroniser input, sized as the kit's INVx1
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
Nnsync0 sync0 mon0 0 0 nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Npsync0 sync0 mon0 vbuf vbuf pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
cw_sync0 sync0 0 {wire_c}
Nnsync1 sync1 mon1 0 0 nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Npsync1 sync1 mon1 vbuf vbuf pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
cw_sync1 sync1 0 {wire_c}
Nnsync2 sync2 mon2 0 0 nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Npsync2 sync2 mon2 vbuf vbuf pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
cw_sync2 sync2 0 {wire_c}
Nnsync3 sync3 mon3 0 0 nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Npsync3 sync3 mon3 vbuf vbuf pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
cw_sync3 sync3 0 {wire_c}

.tran 1p 10.6n uic

.control
set found = 1
run
let mid = v(vbuf)[0]/2
let low = 0.4*mid
let high = 1.6*mid

* input period, from sixty periods of the buffered phase
let rise_first = -1
let rise_last = -1
meas tran rise_first when v(ck0)=$&mid rise=2
meas tran rise_last when v(ck0)=$&mid rise=62
let input_period = (rise_last - rise_first)/60
if input_period < 1e-12
  set found = 0
end

* the last three output crossings of each monitor, after its start-up; each half period must be 16
* input periods, and the full period exactly 32
let half_low = 1e3
let half_high = -1e3
let period_low = 1e3
let period_high = -1e3
let failures = 0
foreach copy 0 1 2 3
  let last = -1
  meas tran last when v(mon$copy)=$&mid cross=LAST
  let window = last - 40*input_period
  if window < 0
    set found = 0
    let window = 0
  end
  let crossings = vector(3)
  foreach n 1 2 3
    let at = -1
    meas tran at when v(mon$copy)=$&mid cross=$n td=$&window
    if at < 0
      set found = 0
    end
    let crossings[$n - 1] = at/input_period
  end
  let halves = vector(2)
  let halves[0] = crossings[1] - crossings[0]
  let halves[1] = crossings[2] - crossings[1]
  let period = crossings[2] - crossings[0]
  if vecmax(abs(halves - 16)) > 0.25
    let failures = failures + 1
  end
  let half_low = min(half_low, vecmin(halves))
  let half_high = max(half_high, vecmax(halves))
  let period_low = min(period_low, period)
  let period_high = max(period_high, period)
  if $copy eq 0
    let edges = crossings*input_period
    let edge_window = edges[0] - 2*input_period
  end
end

* edges and supply current of the first monitor, over one whole output period. The edges are looked
* for from two input periods before its first crossing, because the window itself can start on an edge.
let edge_rise = -1
let edge_fall = -1
let supply = 0
if $found
  let from = edges[0]
  let to = edges[2]
  meas tran edge_rise trig v(mon0) val=$&low rise=1 td=$&edge_window targ v(mon0) val=$&high rise=1 td=$&edge_window
  meas tran edge_fall trig v(mon0) val=$&high fall=1 td=$&edge_window targ v(mon0) val=$&low fall=1 td=$&edge_window
  meas tran supply avg i(vmon0) from=$&from to=$&to
  if (edge_rise < 0) or (edge_fall < 0)
    set found = 0
  end
end

if $found
  let monitor_start_failures = failures
  let monitor_period_inputs_min = period_low
  let monitor_period_inputs_max = period_high
  let monitor_half_inputs_min = half_low
  let monitor_half_inputs_max = half_high
  let monitor_input_period_ps = input_period*1e12
  print monitor_start_failures monitor_period_inputs_min monitor_period_inputs_max
  print monitor_half_inputs_min monitor_half_inputs_max monitor_input_period_ps
  let monitor_edge1_ns = edges[0]*1e9
  let monitor_edge2_ns = edges[1]*1e9
  let monitor_edge3_ns = edges[2]*1e9
  let monitor_rise_ps = edge_rise*1e12
  let monitor_fall_ps = edge_fall*1e12
  let monitor_supply_ua = -supply*1e6
  print monitor_edge1_ns monitor_edge2_ns monitor_edge3_ns
  print monitor_rise_ps monitor_fall_ps monitor_supply_ua
end

rusage all
quit
.endc
.end
