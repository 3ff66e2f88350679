* retime bench: setup, hold and clock-to-q of retime_flop, setup, hold and d-to-q of retime_latch
.include spice/phase_buffer.sp

* edge times of the data sources, set from the clock edges and by the searches below
.param tsf=200p thf=340p tsl=300p thl=420p t2=280p tf2=360p

* 6.25 GHz bench phase through its phase buffer at mid code, every stage at the level of a low phase
* from the start, so that no glitch counts as a clock edge; the eight elements and 7 fF of mux inputs
* load it
vck src 0 pulse(0 {vdd} 100p 10p 10p 70p 160p)
rck src ckin 50
vbuf vbuf 0 {vdd}
xck ckin ck 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf vbuf 0 phase_buffer
cck ck 0 7f
.ic v(xck.rise_out)={vdd} v(xck.fall_out)=0 v(xck.skew_rise_out)={vdd} v(xck.skew_fall_out)=0 v(xck.xbuffer.mid)={vdd} v(ck)=0

* elements under test and their loads on their own supply
vret vret 0 {vdd}

* flop setup: d moves to the new value at tsf, before the second rising edge (t2)
vfsr fsr 0 pwl(0 0 {tsf-5p} 0 {tsf+5p} {vdd})
vfsf fsf 0 pwl(0 {vdd} {tsf-5p} {vdd} {tsf+5p} 0)
rfsr fsr dfsr 50
rfsf fsf dfsf 50
xfsr dfsr ck qfsr vret 0 retime_flop
xfsf dfsf ck qfsf vret 0 retime_flop

* flop hold: d holds the value for the second edge and leaves it at thf
vfhr fhr 0 pwl(0 0 {t2-85p} 0 {t2-75p} {vdd} {thf-5p} {vdd} {thf+5p} 0)
vfhf fhf 0 pwl(0 {vdd} {t2-85p} {vdd} {t2-75p} 0 {thf-5p} 0 {thf+5p} {vdd})
rfhr fhr dfhr 50
rfhf fhf dfhf 50
xfhr dfhr ck qfhr vret 0 retime_flop
xfhf dfhf ck qfhf vret 0 retime_flop

* load of each flop: three muxes, a NAND and an inverter input each (2-3 fins), and wire
cfsr qfsr 0 2f
cfsf qfsf 0 2f
cfhr qfhr 0 2f
cfhf qfhf 0 2f

* latch setup: d moves at tsl, before the second falling edge (tf2)
vlsr lsr 0 pwl(0 0 {tsl-5p} 0 {tsl+5p} {vdd})
vlsf lsf 0 pwl(0 {vdd} {tsl-5p} {vdd} {tsl+5p} 0)
rlsr lsr dlsr 50
rlsf lsf dlsf 50
xlsr dlsr ck qlsr vret 0 retime_latch
xlsf dlsf ck qlsf vret 0 retime_latch

* latch hold: d takes the value while the latch is open and leaves it at thl
vlhr lhr 0 pwl(0 0 {t2+5p} 0 {t2+15p} {vdd} {thl-5p} {vdd} {thl+5p} 0)
vlhf lhf 0 pwl(0 {vdd} {t2+5p} {vdd} {t2+15p} 0 {thl-5p} 0 {thl+5p} {vdd})
rlhr lhr dlhr 50
rlhf lhf dlhf 50
xlhr dlhr ck qlhr vret 0 retime_latch
xlhf dlhf ck qlhf vret 0 retime_latch

* load of each latch: the retime_flop that follows it
xlsr_next qlsr ck nlsr vret 0 retime_flop
xlsf_next qlsf ck nlsf vret 0 retime_flop
xlhr_next qlhr ck nlhr vret 0 retime_flop
xlhf_next qlhf ck nlhf vret 0 retime_flop
cnlsr nlsr 0 2f
cnlsf nlsf 0 2f
cnlhr nlhr 0 2f
cnlhf nlhf 0 2f

.control
* The latch-tree bench includes this bench. It sets serializer_fixture when it holds a serializer_2to1
* capture fixture, whose clock rises once, at the capture edge, and these runs then time that fixture as
* well and go on to its fixture_stop.
* Each run opens a new plot, so every figure that must outlive a run is kept in a variable. ngspice
* restarts its analysis time at every reset, so each run prints its own.
if $?fixture_stop eq 0
  set fixture_stop = 440e-12
end

* start from zero state: at ff the operating point of the bistable keepers does not converge.
* The phase buffer's delay moves the clock edges, so a first run finds them, and the data edges of
* the nominal run and the stop follow them.
let x = 160e-12
let edges_stop = $fixture_stop + x
tran 1p $&edges_stop uic
rusage time
let vsupply = v(vbuf)[0]
let x = vsupply/2
set mid = "$&x"
let x = 0.1*vsupply
set lowband = "$&x"
let x = 0.9*vsupply
set highband = "$&x"
meas tran t2 when v(ck)=$mid rise=2
meas tran tf2 when v(ck)=$mid fall=2
set t2 = "$&t2"
set tf2 = "$&tf2"
let x = t2 - 60e-12
set fh_from = "$&x"
let x = tf2 - 50e-12
set lh_from = "$&x"
let x = t2 + 150e-12
set tend = "$&x"
let x = t2 + 160e-12
if x gt $fixture_stop
  set fixture_stop = "$&x"
end
destroy
let x = $t2 - 80e-12
alterparam tsf = $&x
let x = $t2 + 60e-12
alterparam thf = $&x
let x = $tf2 - 60e-12
alterparam tsl = $&x
let x = $tf2 + 60e-12
alterparam thl = $&x
alterparam t2 = $t2
alterparam tf2 = $tf2
reset

* the first data edges leave every margin wide, so this run gives the nominal delays
tran 1p $fixture_stop uic
rusage time

meas tran tq when v(qfsr)=$mid td=$t2 cross=1
let x = tq - $t2
set cq_setup_rise = "$&x"
meas tran tq when v(qfsf)=$mid td=$t2 cross=1
let x = tq - $t2
set cq_setup_fall = "$&x"
meas tran tq when v(qfhr)=$mid td=$t2 cross=1
let x = tq - $t2
set cq_hold_rise = "$&x"
meas tran tq when v(qfhf)=$mid td=$t2 cross=1
let x = tq - $t2
set cq_hold_fall = "$&x"
meas tran tdat when v(dlsr)=$mid cross=1
meas tran tq when v(qlsr)=$mid td=$&tdat cross=1
let x = tq - tdat
set dq_rise = "$&x"
meas tran tdat when v(dlsf)=$mid cross=1
meas tran tq when v(qlsf)=$mid td=$&tdat cross=1
let x = tq - tdat
set dq_fall = "$&x"

meas tran iret avg i(vret) from=150e-12 to=$tend
set iret = "$&iret"

* a dead or slow element must not make the 10% criteria below trivially true
let nominal = max($cq_setup_rise, $cq_setup_fall)
let nominal = max(nominal, $cq_hold_rise)
let nominal = max(nominal, $cq_hold_fall)
let nominal = max(nominal, $dq_rise)
let nominal = max(nominal, $dq_fall)

* serializer: clock to x0 for d0 and clock to y1b for d1, named by the direction of the data
if $?serializer_fixture
  meas tran ts2 when v(sck)=$mid rise=1
  set ts2 = "$&ts2"
  let x = ts2 - 60e-12
  set sh_from = "$&x"
  let x = ts2 + 150e-12
  set send = "$&x"
  meas tran tq when v(xssr.x0)=$mid td=$ts2 cross=1
  let x = tq - $ts2
  set sq0_rise = "$&x"
  meas tran tq when v(xssf.x0)=$mid td=$ts2 cross=1
  let x = tq - $ts2
  set sq0_fall = "$&x"
  meas tran tq when v(xssf.y1b)=$mid td=$ts2 cross=1
  let x = tq - $ts2
  set sq1_rise = "$&x"
  meas tran tq when v(xssr.y1b)=$mid td=$ts2 cross=1
  let x = tq - $ts2
  set sq1_fall = "$&x"
  let nominal = max(nominal, $sq0_rise)
  let nominal = max(nominal, $sq0_fall)
  let nominal = max(nominal, $sq1_rise)
  let nominal = max(nominal, $sq1_fall)
end
let dead = nominal gt 100e-12
set dead = "$&dead"

* the searches share each run; a search that never passes leaves its 1 s start value
set fs_pass = 60e-12
set fs_fail = -30e-12
set fh_pass = 60e-12
set fh_fail = -40e-12
set ls_pass = 60e-12
set ls_fail = -30e-12
set lh_pass = 60e-12
set lh_fail = -40e-12
set ss_pass = 250e-12
set ss_fail = -30e-12
set sh_pass = 60e-12
set sh_fail = -40e-12
set fs_rise = 1
set fs_fall = 1
set fh_rise = 1
set fh_fall = 1
set ls_rise = 1
set ls_fall = 1
set lh_rise = 1
set lh_fall = 1
set ss_rise = 1
set ss_fall = 1
set sh_rise = 1
set sh_fall = 1
repeat 9
  destroy
  let fs = ($fs_pass + $fs_fail)/2
  let fh = ($fh_pass + $fh_fail)/2
  let ls = ($ls_pass + $ls_fail)/2
  let lh = ($lh_pass + $lh_fail)/2
  let ss = ($ss_pass + $ss_fail)/2
  let sh = ($sh_pass + $sh_fail)/2
  set fs = "$&fs"
  set fh = "$&fh"
  set ls = "$&ls"
  set lh = "$&lh"
  set ss = "$&ss"
  set sh = "$&sh"

  let x = $t2 - fs
  alterparam tsf = $&x
  let x = $t2 + fh
  alterparam thf = $&x
  let x = $tf2 - ls
  alterparam tsl = $&x
  let x = $tf2 + lh
  alterparam thl = $&x
  alterparam t2 = $t2
  alterparam tf2 = $tf2
  if $?serializer_fixture
    let x = $ts2 - ss
    alterparam tss = $&x
    let x = $ts2 + sh
    alterparam ths = $&x
    alterparam ts2 = $ts2
  end
  reset
  tran 1p $fixture_stop uic
  rusage time

* flop setup: d leads the edge by fs; q must take the new value with clock-to-q at most 10% over nominal
* a crossing is looked for only where the levels show one, so no measure can come back empty
  meas tran vend find v(qfsr) at=$tend
  let ok = (vend gt $mid) and ($dead eq 0)
  if ok
    meas tran tq when v(qfsr)=$mid td=$t2 cross=1
    let ok = (tq - $t2) le 1.1*$cq_setup_rise
  end
  meas tran vend find v(qfsf) at=$tend
  let ok = ok and (vend lt $mid)
  if ok
    meas tran tq when v(qfsf)=$mid td=$t2 cross=1
    let ok = (tq - $t2) le 1.1*$cq_setup_fall
  end
  if ok
    set fs_pass = "$fs"
    meas tran tdat when v(dfsr)=$mid cross=1
    let x = $t2 - tdat
    set fs_rise = "$&x"
    meas tran tdat when v(dfsf)=$mid cross=1
    let x = $t2 - tdat
    set fs_fall = "$&x"
  else
    set fs_fail = "$fs"
  end

* flop hold: d leaves the captured value fh after the edge; clock-to-q at most 10% over nominal and no second crossing
* q must have left the previous value before the edge and hold the captured one to the end
  meas tran vend find v(qfhr) at=$tend
  meas tran vstart find v(qfhr) at=$t2
  let ok = (vend gt $mid) and (vstart lt $mid) and ($dead eq 0)
  if ok
    meas tran tq when v(qfhr)=$mid td=$t2 cross=1
    let ok = (tq - $t2) le 1.1*$cq_hold_rise
    let from = tq + 2e-12
    meas tran vworst min v(qfhr) from=$&from to=$tend
    let ok = ok and (vworst gt $mid)
  end
  meas tran vend find v(qfhf) at=$tend
  meas tran vstart find v(qfhf) at=$t2
  let ok = ok and (vend lt $mid) and (vstart gt $mid)
  if ok
    meas tran tq when v(qfhf)=$mid td=$t2 cross=1
    let ok = (tq - $t2) le 1.1*$cq_hold_fall
    let from = tq + 2e-12
    meas tran vworst max v(qfhf) from=$&from to=$tend
    let ok = ok and (vworst lt $mid)
  end
  if ok
    set fh_pass = "$fh"
    meas tran tdat when v(dfhr)=$mid td=$fh_from cross=1
    let x = tdat - $t2
    set fh_rise = "$&x"
    meas tran tdat when v(dfhf)=$mid td=$fh_from cross=1
    let x = tdat - $t2
    set fh_fall = "$&x"
  else
    set fh_fail = "$fh"
  end

* latch setup: d leads the closing edge by ls; d-to-q at most 10% over nominal and the value kept
  meas tran tdr when v(dlsr)=$mid cross=1
  meas tran tdf when v(dlsf)=$mid cross=1
  meas tran vend find v(qlsr) at=$tend
  let ok = (vend gt $mid) and ($dead eq 0)
  if ok
    meas tran tq when v(qlsr)=$mid td=$&tdr cross=1
    let ok = (tq - tdr) le 1.1*$dq_rise
  end
  meas tran vend find v(qlsf) at=$tend
  let ok = ok and (vend lt $mid)
  if ok
    meas tran tq when v(qlsf)=$mid td=$&tdf cross=1
    let ok = (tq - tdf) le 1.1*$dq_fall
  end
  if ok
    set ls_pass = "$ls"
    let x = $tf2 - tdr
    set ls_rise = "$&x"
    let x = $tf2 - tdf
    set ls_fall = "$&x"
  else
    set ls_fail = "$ls"
  end

* latch hold: d leaves the held value lh after the closing edge; q must not cross mid before the latch
* opens again and must end within 10% of its rail. The next flop's pass gate kicks q by about 20% at
* the same edge whatever d does, so a 10% band over the whole window would fail every lag.
  meas tran vworst min v(qlhr) from=$tf2 to=$tend
  let ok = vworst gt $mid
  meas tran vworst max v(qlhf) from=$tf2 to=$tend
  let ok = ok and (vworst lt $mid)
  meas tran vend find v(qlhr) at=$tend
  let ok = ok and (vend gt $highband)
  meas tran vend find v(qlhf) at=$tend
  let ok = ok and (vend lt $lowband) and ($dead eq 0)
  if ok
    set lh_pass = "$lh"
    meas tran tdat when v(dlhr)=$mid td=$lh_from cross=1
    let x = tdat - $tf2
    set lh_rise = "$&x"
    meas tran tdat when v(dlhf)=$mid td=$lh_from cross=1
    let x = tdat - $tf2
    set lh_fall = "$&x"
  else
    set lh_fail = "$lh"
  end

* serializer setup: both masters take the new bits; x0 and y1b move with at most 10% over nominal
  if $?serializer_fixture
    meas tran vend find v(xssr.x0) at=$send
    let ok = (vend gt $mid) and ($dead eq 0)
    meas tran vend find v(xssf.x0) at=$send
    let ok = ok and (vend lt $mid)
    meas tran vend find v(xssf.y1b) at=$send
    let ok = ok and (vend lt $mid)
    meas tran vend find v(xssr.y1b) at=$send
    let ok = ok and (vend gt $mid)
    if ok
      meas tran tq when v(xssr.x0)=$mid td=$ts2 cross=1
      let ok = (tq - $ts2) le 1.1*$sq0_rise
      meas tran tq when v(xssf.x0)=$mid td=$ts2 cross=1
      let ok = ok and ((tq - $ts2) le 1.1*$sq0_fall)
      meas tran tq when v(xssf.y1b)=$mid td=$ts2 cross=1
      let ok = ok and ((tq - $ts2) le 1.1*$sq1_rise)
      meas tran tq when v(xssr.y1b)=$mid td=$ts2 cross=1
      let ok = ok and ((tq - $ts2) le 1.1*$sq1_fall)
    end
    if ok
      set ss_pass = "$ss"
      meas tran tdat when v(dssr)=$mid cross=1
      let x = $ts2 - tdat
      set ss_rise = "$&x"
      meas tran tdat when v(dssf)=$mid cross=1
      let x = $ts2 - tdat
      set ss_fall = "$&x"
    else
      set ss_fail = "$ss"
    end

* serializer hold: the bits leave sh after the edge; x0 and y1b must have held the old bits before
* the edge, move with at most 10% over nominal and keep the new ones to the end
    meas tran vstart find v(xshr.x0) at=$ts2
    meas tran vend find v(xshr.x0) at=$send
    let ok = (vstart lt $mid) and (vend gt $mid) and ($dead eq 0)
    meas tran vstart find v(xshf.x0) at=$ts2
    meas tran vend find v(xshf.x0) at=$send
    let ok = ok and (vstart gt $mid) and (vend lt $mid)
    meas tran vstart find v(xshf.y1b) at=$ts2
    meas tran vend find v(xshf.y1b) at=$send
    let ok = ok and (vstart gt $mid) and (vend lt $mid)
    meas tran vstart find v(xshr.y1b) at=$ts2
    meas tran vend find v(xshr.y1b) at=$send
    let ok = ok and (vstart lt $mid) and (vend gt $mid)
    if ok
      meas tran tq when v(xshr.x0)=$mid td=$ts2 cross=1
      let ok = (tq - $ts2) le 1.1*$sq0_rise
      let from = tq + 2e-12
      meas tran vworst min v(xshr.x0) from=$&from to=$send
      let ok = ok and (vworst gt $mid)
      meas tran tq when v(xshf.x0)=$mid td=$ts2 cross=1
      let ok = ok and ((tq - $ts2) le 1.1*$sq0_fall)
      let from = tq + 2e-12
      meas tran vworst max v(xshf.x0) from=$&from to=$send
      let ok = ok and (vworst lt $mid)
      meas tran tq when v(xshf.y1b)=$mid td=$ts2 cross=1
      let ok = ok and ((tq - $ts2) le 1.1*$sq1_rise)
      let from = tq + 2e-12
      meas tran vworst max v(xshf.y1b) from=$&from to=$send
      let ok = ok and (vworst lt $mid)
      meas tran tq when v(xshr.y1b)=$mid td=$ts2 cross=1
      let ok = ok and ((tq - $ts2) le 1.1*$sq1_fall)
      let from = tq + 2e-12
      meas tran vworst min v(xshr.y1b) from=$&from to=$send
      let ok = ok and (vworst gt $mid)
    end
    if ok
      set sh_pass = "$sh"
      meas tran tdat when v(dshr)=$mid td=$sh_from cross=1
      let x = tdat - $ts2
      set sh_rise = "$&x"
      meas tran tdat when v(dshf)=$mid td=$sh_from cross=1
      let x = tdat - $ts2
      set sh_fall = "$&x"
    else
      set sh_fail = "$sh"
    end
  end
end
destroy

* worst of the two data polarities
let x = max($fs_rise, $fs_fall)
set flop_setup = "$&x"
let x = max($fh_rise, $fh_fall)
set flop_hold = "$&x"
let x = max($ls_rise, $ls_fall)
set latch_setup = "$&x"
let x = max($lh_rise, $lh_fall)
set latch_hold = "$&x"
let flop_setup_ps = $flop_setup*1e12
let flop_hold_ps = $flop_hold*1e12
let flop_clk_to_q_ps = max($cq_setup_rise, $cq_setup_fall)*1e12
let latch_setup_ps = $latch_setup*1e12
let latch_hold_ps = $latch_hold*1e12
let latch_d_to_q_ps = max($dq_rise, $dq_fall)*1e12
let retime_bench_supply_ua = -$iret*1e6
print flop_setup_ps flop_hold_ps flop_clk_to_q_ps latch_setup_ps latch_hold_ps latch_d_to_q_ps retime_bench_supply_ua
if $?serializer_fixture
  let x = max($ss_rise, $ss_fall)
  set serializer_setup = "$&x"
  let x = max($sh_rise, $sh_fall)
  set serializer_hold = "$&x"
  let serializer_setup_ps = $serializer_setup*1e12
  let serializer_hold_ps = $serializer_hold*1e12
  print serializer_setup_ps serializer_hold_ps
else
  quit
end
.endc
.end
