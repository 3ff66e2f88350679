latch_tree bench: clock_divider and latch_tree between the cosimulated logic and the three muxes
.include spice/clock_divider.sp
.include spice/latch_tree.sp
.include benches/lane/logic_cosim.inc
* phase_buffer comes in with retime.sp in the fixture branch below. ngspice takes the subcircuits of
* every branch of an .if, and a second .include of the same file would redefine it.

.control
* the logic's library sits beside the run; d_cosim only warns when it is missing
shell ln -sf $ROOT/build/cosim/tura_lane_cosim.so tura_lane_cosim.so
set silent_fileio
fopen library tura_lane_cosim.so
if $library < 0
  echo Error: no cosimulation library at $ROOT/build/cosim/tura_lane_cosim.so
  quit 1
end
fclose $library
unset silent_fileio
set serializer_fixture
set fixture_stop = 500e-12
.endc

* Bench phase errors and phase codes. The block bench runs ideal phases at mid code. The model bench
* runs this deck on E1 (phase_d_i=4p phase_d_q=-4p phase_q=4p) twice, at mid code and at the codes
* that the logic finds on the model, and sets this line for each run.
.param phase_d_i=0 phase_d_q=0 phase_q=0 duty_i=64 duty_q=64 skew_q=64

* The fixture runs and the tree run are separate circuits, so that neither pays for the other's devices
.param tree=0
.if (tree == 1)

* bench phases at 6.25 GHz, 10 ps edges behind 50 ohm
vph0 src0 0 pulse(0 {vdd} 95p 10p 10p {70p+phase_d_i} 160p)
rph0 src0 in0 50
vph90 src90 0 pulse(0 {vdd} {135p+phase_q} 10p 10p {70p+phase_d_q} 160p)
rph90 src90 in90 50
vph180 src180 0 pulse(0 {vdd} {175p+phase_d_i} 10p 10p {70p-phase_d_i} 160p)
rph180 src180 in180 50
vph270 src270 0 pulse(0 {vdd} {215p+phase_q+phase_d_q} 10p 10p {70p-phase_d_q} 160p)
rph270 src270 in270 50

* phase codes, one source a bit
vduty_i0 duty_i0 0 {vdd*(floor(duty_i/1) - 2*floor(duty_i/2))}
vduty_i1 duty_i1 0 {vdd*(floor(duty_i/2) - 2*floor(duty_i/4))}
vduty_i2 duty_i2 0 {vdd*(floor(duty_i/4) - 2*floor(duty_i/8))}
vduty_i3 duty_i3 0 {vdd*(floor(duty_i/8) - 2*floor(duty_i/16))}
vduty_i4 duty_i4 0 {vdd*(floor(duty_i/16) - 2*floor(duty_i/32))}
vduty_i5 duty_i5 0 {vdd*(floor(duty_i/32) - 2*floor(duty_i/64))}
vduty_i6 duty_i6 0 {vdd*(floor(duty_i/64) - 2*floor(duty_i/128))}
vduty_q0 duty_q0 0 {vdd*(floor(duty_q/1) - 2*floor(duty_q/2))}
vduty_q1 duty_q1 0 {vdd*(floor(duty_q/2) - 2*floor(duty_q/4))}
vduty_q2 duty_q2 0 {vdd*(floor(duty_q/4) - 2*floor(duty_q/8))}
vduty_q3 duty_q3 0 {vdd*(floor(duty_q/8) - 2*floor(duty_q/16))}
vduty_q4 duty_q4 0 {vdd*(floor(duty_q/16) - 2*floor(duty_q/32))}
vduty_q5 duty_q5 0 {vdd*(floor(duty_q/32) - 2*floor(duty_q/64))}
vduty_q6 duty_q6 0 {vdd*(floor(duty_q/64) - 2*floor(duty_q/128))}
vskew_q0 skew_q0 0 {vdd*(floor(skew_q/1) - 2*floor(skew_q/2))}
vskew_q1 skew_q1 0 {vdd*(floor(skew_q/2) - 2*floor(skew_q/4))}
vskew_q2 skew_q2 0 {vdd*(floor(skew_q/4) - 2*floor(skew_q/8))}
vskew_q3 skew_q3 0 {vdd*(floor(skew_q/8) - 2*floor(skew_q/16))}
vskew_q4 skew_q4 0 {vdd*(floor(skew_q/16) - 2*floor(skew_q/32))}
vskew_q5 skew_q5 0 {vdd*(floor(skew_q/32) - 2*floor(skew_q/64))}
vskew_q6 skew_q6 0 {vdd*(floor(skew_q/64) - 2*floor(skew_q/128))}

* phase buffers wired as in tx_lane, each starting at the level of a low bench phase
vclk vclk 0 {vdd}
xbuf0 in0 ck0 0 0 0 0 0 0 vclk duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_i6 0 0 0 0 0 0 vclk vclk 0 phase_buffer
xbuf180 in180 ck180 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_i6 0 0 0 0 0 0 vclk 0 0 0 0 0 0 vclk vclk 0 phase_buffer
xbuf90 in90 ck90 0 0 0 0 0 0 vclk duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_q6 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_q6 vclk 0 phase_buffer
xbuf270 in270 ck270 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_q6 0 0 0 0 0 0 vclk skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_q6 vclk 0 phase_buffer
.ic v(xbuf0.rise_out)={vdd} v(xbuf0.fall_out)=0 v(xbuf0.skew_rise_out)={vdd} v(xbuf0.skew_fall_out)=0 v(xbuf0.xbuffer.mid)={vdd}
.ic v(xbuf90.rise_out)={vdd} v(xbuf90.fall_out)=0 v(xbuf90.skew_rise_out)={vdd} v(xbuf90.skew_fall_out)=0 v(xbuf90.xbuffer.mid)={vdd}
.ic v(xbuf180.rise_out)={vdd} v(xbuf180.fall_out)=0 v(xbuf180.skew_rise_out)={vdd} v(xbuf180.skew_fall_out)=0 v(xbuf180.xbuffer.mid)={vdd}
.ic v(xbuf270.rise_out)={vdd} v(xbuf270.fall_out)=0 v(xbuf270.skew_rise_out)={vdd} v(xbuf270.skew_fall_out)=0 v(xbuf270.xbuffer.mid)={vdd}

* dividers start with c3, c1 and cw low, every node at its level, so the first ck0 edge raises all three
vdiv vdiv 0 {vdd}
xdiv ck0 c3 c3b c1 c1b cw vdiv 0 clock_divider
.ic v(xdiv.xdiv_c3.x)={vdd} v(xdiv.xdiv_c3.y)={vdd} v(xdiv.xdiv_c3.z)=0 v(xdiv.xdiv_c3.s1)={vdd} v(xdiv.xdiv_c3.s2)=0 v(xdiv.xdiv_c3.s3)=0 v(xdiv.xdiv_c3.zb)={vdd} v(xdiv.q_c3)=0 v(xdiv.qb_c3)={vdd} v(xdiv.xbuf_c3.mid)={vdd} v(c3)=0 v(xdiv.xbuf_c3b.mid)=0 v(c3b)={vdd}
.ic v(xdiv.xdiv_c1.x)={vdd} v(xdiv.xdiv_c1.y)={vdd} v(xdiv.xdiv_c1.z)=0 v(xdiv.xdiv_c1.s1)={vdd} v(xdiv.xdiv_c1.s2)=0 v(xdiv.xdiv_c1.s3)=0 v(xdiv.xdiv_c1.zb)={vdd} v(xdiv.q_c1)=0 v(xdiv.qb_c1)={vdd} v(xdiv.xbuf_c1.mid)={vdd} v(c1)=0 v(xdiv.xbuf_c1b.mid)=0 v(c1b)={vdd}
.ic v(xdiv.xdiv_cw.x)={vdd} v(xdiv.xdiv_cw.y)={vdd} v(xdiv.xdiv_cw.z)=0 v(xdiv.xdiv_cw.s1)={vdd} v(xdiv.xdiv_cw.s2)=0 v(xdiv.xdiv_cw.s3)=0 v(xdiv.xdiv_cw.zb)={vdd} v(xdiv.q_cw)=0 v(xdiv.qb_cw)={vdd} v(xdiv.xbuf_cw.mid)={vdd} v(cw)=0

* logic: PRBS7 and the 32:16 stage, launched on c1 through its bridges and bench buffers. Reset covers
* the first cw edge, which loads the first word. The routed logic's clock pins add about 1 fF to c1 and cw.
vbench vbench 0 {vdd}
vreset reset_source 0 pwl(0 {vdd} 0.4n {vdd} 0.42n 0)
rreset reset_source reset 1k
xlogic reset c1 cw d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vbench 0 logic_cosim
ccw cw 0 1f
cc1 c1 0 1f

* latch tree
vtree vtree 0 {vdd}
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 c1 c1b c3 c3b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vtree 0 latch_tree

* the three muxes as in tx_lane, each output on 16 driver-cell pins (0.43 fF a pin with its stub)
vmux vmux 0 {vdd}
xmain s0 s1 s2 s3 ck0 ck90 ck180 ck270 main mainb vmux 0 mux_4to1
xpre s0 s1 s2 s3 ck270 ck0 ck90 ck180 pre preb vmux 0 mux_4to1
xpost s0 s1 s2 s3 ck90 ck180 ck270 ck0 post postb vmux 0 mux_4to1
cmain main 0 7f
cmainb mainb 0 7f
cpre pre 0 7f
cpreb preb 0 7f
cpost post 0 7f
cpostb postb 0 7f

* The phase detector's input stages at rest (select 3 holds rotation 1), as tx_lane carries them on
* the phase nets. The rest of the detector (365 of its 445 devices) sits behind these stages, so it is
* left out to save CPU time.
vpd vpd 0 {vdd}
xpd_inputs ck0 ck90 ck180 ck270 0 vpd 0 0 vpd 0 vpd vpd pd_ck0 pd_ck90 pd_ck180 pd_ck270 pd_ckb0 pd_ckb90 pd_ckb180 pd_ckb270 pd_ct0 pd_ct90 pd_ct180 pd_ct270 pd_s0 pd_s1 pd_s2 pd_s3 pd_sb0 pd_sb1 pd_sb2 pd_sb3 vpd 0 phase_detector_inputs

* supplies at their level from the start, so no rail step upsets the dividers' dynamic nodes
.ic v(vclk)={vdd} v(vdiv)={vdd} v(vbench)={vdd} v(vtree)={vdd} v(vmux)={vdd} v(vpd)={vdd}

.else

* 16:8 capture fixture, timed in the retime bench's runs. Its clock stays low for the first 320 ps, as
* long as c1b does, so the one-fin masters settle as they do at c1. The clock and its complement each
* pass a clock_buffer, as c1b and c1 do, and carry four more serializers' clock pins (about 3 fF).
* x0 and y1b start at the level of the data at the start, opposite to what the capture edge brings.
.param tss=40p ths=440p ts2=340p
vser vser 0 {vdd}
vsck ssrc 0 pulse(0 {vdd} 320p 10p 10p 150p 640p)
rsck ssrc sckin 50
xsck sckin sck vser 0 clock_buffer
vsckb ssrcb 0 pulse({vdd} 0 320p 10p 10p 150p 640p)
rsckb ssrcb sckbin 50
xsckb sckbin sckb vser 0 clock_buffer
csck sck 0 3f
csckb sckb 0 3f
.ic v(vser)={vdd} v(xsck.mid)={vdd} v(sckbin)={vdd} v(xsckb.mid)=0 v(sckb)={vdd}

* setup: d0 and d1 move the opposite way at tss, before the capture edge (ts2)
vssr ssr 0 pwl(0 0 {tss-5p} 0 {tss+5p} {vdd})
vssf ssf 0 pwl(0 {vdd} {tss-5p} {vdd} {tss+5p} 0)
rssr0 ssr dssr 50
rssf1 ssf dssf 50
xssr dssr dssf sck sckb qssr vser 0 serializer_2to1
rssf0 ssf essf 50
rssr1 ssr essr 50
xssf essf essr sck sckb qssf vser 0 serializer_2to1
.ic v(xssf.x0)={vdd} v(xssf.y1b)={vdd}

* hold: d0 and d1 take the value 40 ps after the start, hold it for the capture edge and leave it at ths
vshr shr 0 pwl(0 0 35p 0 45p {vdd} {ths-5p} {vdd} {ths+5p} 0)
vshf shf 0 pwl(0 {vdd} 35p {vdd} 45p 0 {ths-5p} 0 {ths+5p} {vdd})
rshr0 shr dshr 50
rshf1 shf dshf 50
xshr dshr dshf sck sckb qshr vser 0 serializer_2to1
rshf0 shf eshf 50
rshr1 shr eshr 50
xshf eshf eshr sck sckb qshf vser 0 serializer_2to1
.ic v(xshf.x0)={vdd} v(xshf.y1b)={vdd}

* load of each: one 8:4 input
cssr qssr 0 0.5f
cssf qssf 0 0.5f
cshr qshr 0 0.5f
cshf qshf 0 0.5f

* setup and hold of the retiming elements and the 16:8 capture, at this corner
.include retime.sp
.endif


.control
alterparam tree = 1
reset

* The checks below read up to 1728 ps after buffered ck0 edge 16, which the phase buffers delay to
* about 2.58 ns at ss, and the stop leaves room for the codes' shifts beyond that.
tran 1p 4460p uic
rusage time
let vsupply = v(vtree)[0]
let mid = vsupply/2
let ui = 40e-12
let tstop = 4460e-12

* window: ten periods (40 bits) from buffered ck0 edge 16, the first after the seed word's low half
* reaches the streams; every figure below is taken there unless it says otherwise
let periods = 10
meas tran t0 when v(ck0)=$&mid rise=16
meas tran t90 when v(ck90)=$&mid rise=16
meas tran t180 when v(ck180)=$&mid rise=16
meas tran t270 when v(ck270)=$&mid rise=16
meas tran f180 when v(ck180)=$&mid fall=16
meas tran t180late when v(xtree.ck180_late)=$&mid rise=16
let off90 = t90 - t0
let off180 = t180 - t0
let off180late = t180late - t0
let off270 = t270 - t0
let close180 = f180 - t0
if close180 lt off180
  let close180 = close180 + 4*ui
end
let tstart = t0
let tend = t0 + periods*4*ui

* Tc: r0..r3 after each ck0 rising edge. A crossing is looked for only where the levels at both ends of
* the 120 ps window differ, so no measure can come back empty.
let tc_min = 1
let tc_max = -1
let tc_count = 0
let p = 0
repeat 10
  let te = t0 + p*4*ui
  let tw = te + 3*ui
  foreach line xtree.r0 xtree.r1 xtree.r2 xtree.r3
    meas tran va find v($line) at=$&te
    meas tran vb find v($line) at=$&tw
    if (va gt mid) ne (vb gt mid)
      meas tran tx when v($line)=$&mid td=$&te cross=1
      let tc = tx - te
      let tc_count = tc_count + 1
      if tc lt tc_min
        let tc_min = tc
      end
      if tc gt tc_max
        let tc_max = tc
      end
    end
  end
  let p = p + 1
end

* the held r3 moves after ck180 rises; its change times relative to ck0
let held_min = 1
let held_max = -1
let held_count = 0
let p = 0
repeat 9
  let te = t0 + p*4*ui
  let ta = te + off180 - 20e-12
  let tb = ta + 150e-12
  meas tran va find v(xtree.r3_held) at=$&ta
  meas tran vb find v(xtree.r3_held) at=$&tb
  if (va gt mid) ne (vb gt mid)
    meas tran tx when v(xtree.r3_held)=$&mid td=$&ta cross=1
    let th = tx - te
    let held_count = held_count + 1
    if th lt held_min
      let held_min = th
    end
    if th gt held_max
      let held_max = th
    end
  end
  let p = p + 1
end

* no crossing found means nothing was measured, which must show as a failure
if tc_count eq 0
  let tc_min = -1
  let tc_max = 1
end
if held_count eq 0
  let held_min = -1
  let held_max = 1
end

* streams: stream k may change only in slot k+2, at least 8 ps inside it, and must hold from there
* to 8 ps into the next change slot
let slot_violations = 0
let change_margin = 1
let k = 0
foreach stream s0 s1 s2 s3
  let changes = 0
  let p = 0
  repeat 10
    let ts = t0 + p*4*ui + ((k + 2) % 4)*ui
    let te = ts + ui
    meas tran va find v($stream) at=$&ts
    meas tran vb find v($stream) at=$&te
    if (va gt mid) ne (vb gt mid)
      meas tran tx when v($stream)=$&mid td=$&ts cross=1
      let changes = changes + 1
      let edge_margin = tx - ts
      if te - tx lt edge_margin
        let edge_margin = te - tx
      end
      if edge_margin lt change_margin
        let change_margin = edge_margin
      end
    end
    let from = ts + 32e-12
    let to = ts + 168e-12
    meas tran vmin min v($stream) from=$&from to=$&to
    meas tran vmax max v($stream) from=$&from to=$&to
    if (vmin lt mid) and (vmax gt mid)
      let slot_violations = slot_violations + 1
    end
    let p = p + 1
  end
  if changes eq 0
    let slot_violations = slot_violations + 1
  end
  let k = k + 1
end
if change_margin lt 8e-12
  let slot_violations = slot_violations + 1
end

* serial order: the main mux sends s[n mod 4] in UI n; each stream is sampled in the middle of its
* main slot
let bits = 4*periods
let sent = vector(bits)*0
let n = 0
repeat 40
  let ts = t0 + n*ui + ui/2
  let lane = n % 4
  if lane eq 0
    meas tran vs find v(s0) at=$&ts
  end
  if lane eq 1
    meas tran vs find v(s1) at=$&ts
  end
  if lane eq 2
    meas tran vs find v(s2) at=$&ts
  end
  if lane eq 3
    meas tran vs find v(s3) at=$&ts
  end
  let sent[n] = vs gt mid
  let n = n + 1
end

* PRBS7 as the logic sends it, b[n] = b[n-6] xor b[n-7], one period and the window again; the
* best of the 127 alignments must match every bit
let reference = vector(127 + bits)*0
let reference[6] = 1
let m = 7
repeat 160
  let reference[m] = (reference[m - 6] + reference[m - 7]) % 2
  let m = m + 1
end
let order_errors = bits
let shift = 0
repeat 127
  let last = shift + bits - 1
  let errors = mean(abs(sent - reference[shift,last]))*bits
  if errors lt order_errors
    let order_errors = errors
  end
  let shift = shift + 1
end

* 16:8 handoff, over the whole run: each d change that a c1 rising edge launches, against the c1b
* rising edges (the 16:8 capture) before and after it. Each launched half word is kept for the latency.
meas tran c1_first when v(c1)=$&mid rise=1
meas tran c1_second when v(c1)=$&mid rise=2
let c1_period = c1_second - c1_first
let setup_slack = 1
let hold_slack = 1
let handoff_changes = 0
let launches = 0
let launch_time = vector(8)*0
let halves = vector(128)*0
let edge = 2
repeat 8
  let predicted = c1_first + (edge - 1)*c1_period
  if predicted + c1_period/2 + 20e-12 lt tstop
    meas tran launch when v(c1)=$&mid rise=$&edge
    meas tran capture when v(c1b)=$&mid rise=1 td=$&launch
    let back = launch - 0.75*c1_period
    meas tran before when v(c1b)=$&mid rise=1 td=$&back
    let settled = capture - 5e-12
    let bit = 0
    foreach pin d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
      meas tran va find v($pin) at=$&launch
      meas tran vb find v($pin) at=$&settled
      if (va gt mid) ne (vb gt mid)
        meas tran tx when v($pin)=$&mid td=$&launch cross=1
        let handoff_changes = handoff_changes + 1
        if capture - tx lt setup_slack
          let setup_slack = capture - tx
        end
        if tx - before lt hold_slack
          let hold_slack = tx - before
        end
      end
      let halves[16*launches + bit] = vb gt mid
      let bit = bit + 1
    end
    let launch_time[launches] = launch
    let launches = launches + 1
  end
  let edge = edge + 1
end
if handoff_changes eq 0
  let setup_slack = -1
  let hold_slack = -1
end

* latency: each launched half word found in the window, from its c1 edge to the change of s0 that
* carries its bit 0, 4, 8 or 12 (less 0, 4, 8 or 12 UI), where s0 changes at all
let latency_sum = 0
let latency_count = 0
let j = 0
repeat 8
  if j lt launches
    let half = halves[16*j,16*j + 15]
    let found = -1
    let matches = 0
    let n = 0
    repeat 25
      let last = n + 15
      if mean(abs(sent[n,last] - half)) eq 0
        let found = n
        let matches = matches + 1
      end
      let n = n + 1
    end
    if (matches eq 1) and (found % 4 eq 0)
      let i = 0
      repeat 4
        let ts = t0 + (found + i)*ui - 2*ui
        let te = ts + ui
        if ts gt 0
          meas tran va find v(s0) at=$&ts
          meas tran vb find v(s0) at=$&te
          if (va gt mid) ne (vb gt mid)
            meas tran tx when v(s0)=$&mid td=$&ts cross=1
            let latency_sum = latency_sum + tx - launch_time[j] - i*ui
            let latency_count = latency_count + 1
          end
        end
        let i = i + 4
      end
    end
  end
  let j = j + 1
end
if latency_count gt 0
  let tree_latency_ps = latency_sum/latency_count*1e12
else
  let tree_latency_ps = -1
end

* supply currents over the window
meas tran itree avg i(vtree) from=$&tstart to=$&tend
meas tran idiv avg i(vdiv) from=$&tstart to=$&tend
meas tran iclk avg i(vclk) from=$&tstart to=$&tend

* setup and hold margins of each retiming element and of the 16:8 capture, with this corner's setup
* and hold from the fixture runs above
let flop_setup = $flop_setup
let flop_hold = $flop_hold
let latch_setup = $latch_setup
let latch_hold = $latch_hold
let margin_s0_setup_ps = (off180late - tc_max - flop_setup)*1e12
let margin_s0_hold_ps = (tc_min + 4*ui - off180late - flop_hold)*1e12
let margin_s1_setup_ps = (off270 - tc_max - flop_setup)*1e12
let margin_s1_hold_ps = (tc_min + 4*ui - off270 - flop_hold)*1e12
let margin_s2_setup_ps = (4*ui - tc_max - flop_setup)*1e12
let margin_s2_hold_ps = (tc_min - flop_hold)*1e12
let margin_latch_setup_ps = (close180 - tc_max - latch_setup)*1e12
let margin_latch_hold_ps = (tc_min + 4*ui - close180 - latch_hold)*1e12
let margin_s3_setup_ps = (4*ui + off90 - held_max - flop_setup)*1e12
let margin_s3_hold_ps = (held_min - off90 - flop_hold)*1e12
let margin_handoff_setup_ps = (setup_slack - $serializer_setup)*1e12
let margin_handoff_hold_ps = (hold_slack - $serializer_hold)*1e12
let timing_margin_ps = margin_s0_setup_ps
foreach margin margin_s0_hold_ps margin_s1_setup_ps margin_s1_hold_ps margin_s2_setup_ps margin_s2_hold_ps margin_latch_setup_ps margin_latch_hold_ps margin_s3_setup_ps margin_s3_hold_ps margin_handoff_setup_ps margin_handoff_hold_ps
  if $margin lt timing_margin_ps
    let timing_margin_ps = $margin
  end
end
let tc_min_ps = tc_min*1e12
let tc_max_ps = tc_max*1e12
let tc_edges = tc_count
let held_r3_min_ps = held_min*1e12
let held_r3_max_ps = held_max*1e12
let handoff_setup_slack_ps = setup_slack*1e12
let handoff_hold_slack_ps = hold_slack*1e12
let handoff_edges = handoff_changes
let tree_latency_edges = latency_count
let stream_change_margin_ps = change_margin*1e12
let stream_slot_violations = slot_violations
let order_bit_errors = order_errors
let order_bits_compared = bits
let latch_tree_supply_ua = -itree*1e6
let clock_divider_supply_ua = -idiv*1e6
let phase_buffers_supply_ua = -iclk*1e6
print tc_edges tc_min_ps tc_max_ps held_r3_min_ps held_r3_max_ps
print margin_s0_setup_ps margin_s0_hold_ps margin_s1_setup_ps margin_s1_hold_ps margin_s2_setup_ps margin_s2_hold_ps
print margin_latch_setup_ps margin_latch_hold_ps margin_s3_setup_ps margin_s3_hold_ps
print handoff_edges handoff_setup_slack_ps handoff_hold_slack_ps margin_handoff_setup_ps margin_handoff_hold_ps
print timing_margin_ps tree_latency_edges tree_latency_ps
print stream_change_margin_ps stream_slot_violations order_bit_errors order_bits_compared
print latch_tree_supply_ua clock_divider_supply_ua phase_buffers_supply_ua
quit
.endc
.end
