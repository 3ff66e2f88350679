latch_tree bench: bench phases, clock_divider and latch_tree carrying a five-frame code

.include spice/clock_divider.sp
.include spice/latch_tree.sp

* bench phases at 6.25 GHz, 10 ps edges behind 50 ohm
vph0 src0 0 pulse(0 {vdd} 95p 10p 10p 70p 160p)
rph0 src0 in0 50
vph90 src90 0 pulse(0 {vdd} 135p 10p 10p 70p 160p)
rph90 src90 in90 50
vph180 src180 0 pulse(0 {vdd} 175p 10p 10p 70p 160p)
rph180 src180 in180 50
vph270 src270 0 pulse(0 {vdd} 215p 10p 10p 70p 160p)
rph270 src270 in270 50
vclk vclk 0 {vdd}
xbuf0 in0 ck0 vclk 0 clock_buffer
xbuf90 in90 ck90 vclk 0 clock_buffer
xbuf180 in180 ck180 vclk 0 clock_buffer
xbuf270 in270 ck270 vclk 0 clock_buffer
* the muxes' share of each phase: 12 NAND inputs of 3+3 fins and wire
cmux0 ck0 0 5f
cmux90 ck90 0 5f
cmux180 ck180 0 5f
cmux270 ck270 0 5f

* dividers start from a fixed state, c1 high, so the first frame is captured on the first c3 edge
vdiv vdiv 0 {vdd}
xdiv ck0 c3 c3b c1 c1b cw vdiv 0 clock_divider
.ic v(xdiv.xdiv_c3.z)=0 v(xdiv.xdiv_c3.x)={vdd} v(xdiv.xdiv_c3.y)={vdd}
.ic v(xdiv.xdiv_c1.z)={vdd} v(xdiv.xdiv_c1.x)=0 v(xdiv.xdiv_c1.y)={vdd}
.ic v(xdiv.xdiv_cw.z)=0 v(xdiv.xdiv_cw.x)={vdd} v(xdiv.xdiv_cw.y)={vdd}
* the logic's clock inputs
ccw cw 0 1f
cc1 c1 0 1f

* latch tree; each stream drives three mux inputs of 2-3 fins (about 2 fF)
vtree vtree 0 {vdd}
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 c1 c1b c3 c3b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vtree 0 latch_tree
cs0 s0 0 2f
cs1 s1 0 2f
cs2 s2 0 2f
cs3 s3 0 2f

* data: a one-hot ring of five flops on c1 rising. In frame f < 4, d[i] is bit f of i; in frame 4 it is
* the complement of bit 0 of i. Every input toggles and every position has its own five-bit code.
.model c1_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p)
.model ring_set d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=1 rise_delay=2p fall_delay=2p)
.model ring_clear d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=2p fall_delay=2p)
.model code_or d_or(rise_delay=3p fall_delay=3p input_load=1e-15)
.model code_buf d_buffer(rise_delay=3p fall_delay=3p input_load=1e-15)
.model code_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
asense [c1] [c1_logic] c1_sense
aring0 h4 c1_logic NULL NULL h0 NULL ring_set
aring1 h0 c1_logic NULL NULL h1 NULL ring_clear
aring2 h1 c1_logic NULL NULL h2 NULL ring_clear
aring3 h2 c1_logic NULL NULL h3 NULL ring_clear
aring4 h3 c1_logic NULL NULL h4 NULL ring_clear
acode0 h4 code0 code_buf
acode1 h0 code1 code_buf
acode2 [h1 h4] code2 code_or
acode3 [h0 h1] code3 code_or
acode4 [h2 h4] code4 code_or
acode5 [h0 h2] code5 code_or
acode6 [h1 h2 h4] code6 code_or
acode7 [h0 h1 h2] code7 code_or
acode8 [h3 h4] code8 code_or
acode9 [h0 h3] code9 code_or
acode10 [h1 h3 h4] code10 code_or
acode11 [h0 h1 h3] code11 code_or
acode12 [h2 h3 h4] code12 code_or
acode13 [h0 h2 h3] code13 code_or
acode14 [h1 h2 h3 h4] code14 code_or
acode15 [h0 h1 h2 h3] code15 code_or
adrive [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15] [dsrc0 dsrc1 dsrc2 dsrc3 dsrc4 dsrc5 dsrc6 dsrc7 dsrc8 dsrc9 dsrc10 dsrc11 dsrc12 dsrc13 dsrc14 dsrc15] code_out
* each logic output reaches the tree through 50 ohm
rdat0 dsrc0 d0 50
rdat1 dsrc1 d1 50
rdat2 dsrc2 d2 50
rdat3 dsrc3 d3 50
rdat4 dsrc4 d4 50
rdat5 dsrc5 d5 50
rdat6 dsrc6 d6 50
rdat7 dsrc7 d7 50
rdat8 dsrc8 d8 50
rdat9 dsrc9 d9 50
rdat10 dsrc10 d10 50
rdat11 dsrc11 d11 50
rdat12 dsrc12 d12 50
rdat13 dsrc13 d13 50
rdat14 dsrc14 d14 50
rdat15 dsrc15 d15 50

* start from zero state with the dividers set by .ic: the operating point of the keepers does not converge
.tran 1p 4950p uic

.control
run
let vsupply = v(vtree)[0]
let mid = vsupply/2

* reference: buffered ck0 rising edge 10, one frame after the first captured frame, which at ss can still
* carry start-up state; then 20 periods (80 bits, five frames)
let periods = 20
meas tran t0 when v(ck0)=$&mid rise=10
meas tran t90 when v(ck90)=$&mid rise=10
meas tran t180 when v(ck180)=$&mid rise=10
meas tran t270 when v(ck270)=$&mid rise=10
meas tran f180 when v(ck180)=$&mid fall=10
let off90 = t90 - t0
let off180 = t180 - t0
let off270 = t270 - t0
let close180 = f180 - t0
if close180 lt off180
  let close180 = close180 + 160e-12
end
let tstart = t0
let tstop = t0 + periods*160e-12

* Tc: r0..r3 after each ck0 rising edge. A crossing is looked for only where the levels at both ends of
* the 120 ps window differ, so no measure can come back empty.
let tc_min = 1
let tc_max = -1
let tc_count = 0
let p = 0
repeat 20
  let te = t0 + p*160e-12
  let tw = te + 120e-12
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
repeat 19
  let te = t0 + p*160e-12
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
  repeat 20
    let ts = t0 + p*160e-12 + ((k + 2) % 4)*40e-12
    let te = ts + 40e-12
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

* serial order: the main mux sends s[n mod 4] in UI n; sample each stream in the middle of its main slot
let bits = 4*periods
let sent = vector(bits)*0
let n = 0
repeat 80
  let ts = t0 + n*40e-12 + 20e-12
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

* expected stream: frame f, d[0] first; the best of the 80 alignments must match every bit
let expected = vector(2*bits)*0
let m = 0
repeat 160
  let position = m % 16
  let frame = floor(m/16) % 5
  if frame lt 4
    let expected[m] = floor(position/(2^frame)) % 2
  else
    let expected[m] = 1 - (position % 2)
  end
  let m = m + 1
end
let order_errors = bits
let shift = 0
repeat 80
  let last = shift + bits - 1
  let errors = mean(abs(sent - expected[shift,last]))*bits
  if errors lt order_errors
    let order_errors = errors
  end
  let shift = shift + 1
end

* supply currents over the analysed periods
meas tran itree avg i(vtree) from=$&tstart to=$&tstop
meas tran idiv avg i(vdiv) from=$&tstart to=$&tstop
meas tran iclk avg i(vclk) from=$&tstart to=$&tstop

* setup and hold margins of each retiming element; setup and hold are from benches/blocks/retime.sp at tt
let flop_setup = 8.1e-12
let flop_hold = 3.4e-12
let latch_setup = 19.0e-12
let latch_hold = -8.3e-12
let margin_s0_setup_ps = (off180 - tc_max - flop_setup)*1e12
let margin_s0_hold_ps = (tc_min + 160e-12 - off180 - flop_hold)*1e12
let margin_s1_setup_ps = (off270 - tc_max - flop_setup)*1e12
let margin_s1_hold_ps = (tc_min + 160e-12 - off270 - flop_hold)*1e12
let margin_s2_setup_ps = (160e-12 - tc_max - flop_setup)*1e12
let margin_s2_hold_ps = (tc_min - flop_hold)*1e12
let margin_latch_setup_ps = (close180 - tc_max - latch_setup)*1e12
let margin_latch_hold_ps = (tc_min + 160e-12 - close180 - latch_hold)*1e12
let margin_s3_setup_ps = (160e-12 + off90 - held_max - flop_setup)*1e12
let margin_s3_hold_ps = (held_min - off90 - flop_hold)*1e12
let timing_margin_min_ps = margin_s0_setup_ps
foreach margin margin_s0_hold_ps margin_s1_setup_ps margin_s1_hold_ps margin_s2_setup_ps margin_s2_hold_ps margin_latch_setup_ps margin_latch_hold_ps margin_s3_setup_ps margin_s3_hold_ps
  if $margin lt timing_margin_min_ps
    let timing_margin_min_ps = $margin
  end
end
let tc_min_ps = tc_min*1e12
let tc_max_ps = tc_max*1e12
let tc_edges = tc_count
let held_r3_min_ps = held_min*1e12
let held_r3_max_ps = held_max*1e12
let stream_change_margin_ps = change_margin*1e12
let stream_slot_violations = slot_violations
let order_bit_errors = order_errors
let order_bits_compared = bits
let latch_tree_supply_ua = -itree*1e6
let clock_divider_supply_ua = -idiv*1e6
let phase_buffers_supply_ua = -iclk*1e6
print tc_edges tc_min_ps tc_max_ps held_r3_min_ps held_r3_max_ps
print margin_s0_setup_ps margin_s0_hold_ps margin_s1_setup_ps margin_s1_hold_ps margin_s2_setup_ps margin_s2_hold_ps
print margin_latch_setup_ps margin_latch_hold_ps margin_s3_setup_ps margin_s3_hold_ps timing_margin_min_ps
print stream_change_margin_ps stream_slot_violations order_bit_errors order_bits_compared
print latch_tree_supply_ua clock_divider_supply_ua phase_buffers_supply_ua
quit
.endc
.end
