mux_4to1 bench: main mux on the full driver load, post mux on one cell, from four buffered bench phases

* bench phases at 6.25 GHz with 10 ps edges behind 50 ohm; ck0 crosses mid-rail at 20 ps, so slot j starts at 20 ps + j*40 ps
vbuf vbuf 0 {vdd}
vck0 sck0 0 pulse(0 {vdd} 15p 10p 10p 70p 160p)
vck90 sck90 0 pulse(0 {vdd} 55p 10p 10p 70p 160p)
vck180 sck180 0 pulse(0 {vdd} 95p 10p 10p 70p 160p)
vck270 sck270 0 pulse(0 {vdd} 135p 10p 10p 70p 160p)
rck0 sck0 ick0 50
rck90 sck90 ick90 50
rck180 sck180 ick180 50
rck270 sck270 ick270 50
xbuf0 ick0 k0 vbuf 0 clock_buffer
xbuf90 ick90 k90 vbuf 0 clock_buffer
xbuf180 ick180 k180 vbuf 0 clock_buffer
xbuf270 ick270 k270 vbuf 0 clock_buffer

* the third mux, two retiming clocks and wire on each phase
cph0 k0 0 7f
cph90 k90 0 7f
cph180 k180 0 7f
cph270 k270 0 7f

* streams: s[k] carries bit 4n+k of the main pattern below and changes in the middle of slot k+2,
* 15 ps after the bench phases to follow the clock buffer delay
vs0 src0 0 pwl(0 0 610p 0 620p {vdd} 770p {vdd} 780p 0 930p 0 940p {vdd})
vs1 src1 0 pwl(0 0 170p 0 180p {vdd} 490p {vdd} 500p 0 810p 0 820p {vdd} 970p {vdd} 980p 0)
vs2 src2 0 pwl(0 0 1010p 0 1020p {vdd} 1490p {vdd} 1500p 0)
vs3 src3 0 pwl(0 0 250p 0 260p {vdd} 570p {vdd} 580p 0 1050p 0 1060p {vdd} 1210p {vdd} 1220p 0 1530p 0 1540p {vdd})
rs0 src0 s0 50
rs1 src1 s1 50
rs2 src2 s2 50
rs3 src3 s3 50

* devices under test on their own supply; post sends s[k-1] in slot k
vmux vmux 0 {vdd}
xmain s0 s1 s2 s3 k0 k90 k180 k270 qmain qbmain vmux 0 mux_4to1
xpost s0 s1 s2 s3 k90 k180 k270 k0 qpost qbpost vmux 0 mux_4to1

* data pins of 15 driver cells and their route on main, one cell on post
cqmain qmain 0 16f
cqbmain qbmain 0 16f
cqpost qpost 0 2f
cqbpost qbpost 0 2f

.tran 0.5p 1700p uic

.control
run
let vsupply = v(vmux)[0]
let mid = vsupply/2
let low = 0.2*vsupply
let high = 0.8*vsupply
let ui = 40e-12
let origin = 20e-12

* frames 0 and 1 are start-up; slots 8 to 38 are checked
let first = 8
let last = 38
compose bits_main values 0 0 0 0 0 1 0 1 0 1 0 1 0 0 0 0 1 0 0 0 0 1 0 0 1 0 1 1 1 0 1 0 1 0 1 0 1 0 0 1
compose bits_post values 0 0 0 0 0 0 1 0 1 0 1 0 1 0 0 0 0 1 0 0 0 0 1 0 0 1 0 1 1 1 0 1 0 1 0 1 0 1 0 0

* Every crossing is looked for only between two slot centres whose samples show it, because a failed
* measure keeps its old value. A slot width is the time between two q crossings less the whole slots
* between them, so runs and isolated bits both count.
let errors = 0
let glitches = 0
let found = 1
let edges_found = 1
let slot_min = 1
let slot_max = 0
let skew = 0
let edge = 0
foreach mux main post
  let bits = bits_$mux

* delay from the slot boundary to the q crossing, taken at the first change after a run of three,
* so any delay under three slots is found without ambiguity
  let jd = first + 3
  while (jd lt last) and ((bits[jd] eq bits[jd - 1]) or (bits[jd - 1] ne bits[jd - 2]) or (bits[jd - 1] ne bits[jd - 3]))
    let jd = jd + 1
  end
  let t0 = origin + jd*ui
  let t1 = t0 + 3*ui
  meas tran vstart find v(q$mux) at=$&t0
  meas tran vmin min v(q$mux) from=$&t0 to=$&t1
  meas tran vmax max v(q$mux) from=$&t0 to=$&t1
  let rising = bits[jd]
  let moves = (vstart lt mid) and (vmax gt mid)
  if rising eq 0
    let moves = (vstart gt mid) and (vmin lt mid)
  end
  let delay = 0
  if moves
    meas tran tx when v(q$mux)=$&mid td=$&t0 cross=1
    let delay = tx - t0
  else
    let found = 0
    let errors = errors + 2*(last - first + 1)
  end

* samples at slot centres, crossings between centres
  let j = first
  let ok_before = 0
  let j_before = -1
  let tq_before = 0
  while (j le last) and moves
    let tc = origin + j*ui + delay + ui/2
    let tp = tc - ui
    meas tran vq find v(q$mux) at=$&tc
    meas tran vqb find v(qb$mux) at=$&tc
    let bit = bits[j]
    let ok_q = (vq gt mid) eq bit
    let ok_qb = (vqb gt mid) ne bit
    if ok_q eq 0
      let errors = errors + 1
    end
    if ok_qb eq 0
      let errors = errors + 1
    end
    let ok = ok_q and ok_qb
    let change = bit ne bits[j - 1]
    if (change eq 0) and (j gt first)
      meas tran vmin min v(q$mux) from=$&tp to=$&tc
      meas tran vmax max v(q$mux) from=$&tp to=$&tc
      if (vmin lt mid) and (vmax gt mid)
        let glitches = glitches + 1
      end
      meas tran vmin min v(qb$mux) from=$&tp to=$&tc
      meas tran vmax max v(qb$mux) from=$&tp to=$&tc
      if (vmin lt mid) and (vmax gt mid)
        let glitches = glitches + 1
      end
    end
    if change and (j gt first)
      if ok and ok_before
        meas tran tq when v(q$mux)=$&mid td=$&tp cross=1
        meas tran tqb when v(qb$mux)=$&mid td=$&tp cross=1
        let gap = abs(tq - tqb)
        if gap gt skew
          let skew = gap
        end
        if j_before ge 0
          let width = tq - tq_before - ui*(j - j_before - 1)
          if width lt slot_min
            let slot_min = width
          end
          if width gt slot_max
            let slot_max = width
          end
        end
        let j_before = j
        let tq_before = tq

* 20-80% edges, where both levels are reached at the centres on either side
        meas tran vq_before find v(q$mux) at=$&tp
        meas tran vqb_before find v(qb$mux) at=$&tp
        let settled = (vq_before lt low) and (vq gt high) and (vqb_before gt high) and (vqb lt low)
        if bit eq 0
          let settled = (vq_before gt high) and (vq lt low) and (vqb_before lt low) and (vqb gt high)
        end
        if settled
          meas tran ta when v(q$mux)=$&low td=$&tp cross=1
          meas tran tb when v(q$mux)=$&high td=$&tp cross=1
          let rise_fall = abs(tb - ta)
          if rise_fall gt edge
            let edge = rise_fall
          end
          meas tran ta when v(qb$mux)=$&low td=$&tp cross=1
          meas tran tb when v(qb$mux)=$&high td=$&tp cross=1
          let rise_fall = abs(tb - ta)
          if rise_fall gt edge
            let edge = rise_fall
          end
        else
          let edges_found = 0
        end
      else
        let found = 0
      end
    end
    let ok_before = ok
    let j = j + 1
  end
end

* supply over eight whole frames
let t0 = origin + first*ui
let t1 = t0 + 32*ui
meas tran isupply avg i(vmux) from=$&t0 to=$&t1

* timing figures only from a mux that sends every bit
let mux_bit_errors = errors
print mux_bit_errors
if (errors eq 0) and found
  let mux_glitches = glitches
  let mux_slot_min_ps = slot_min*1e12
  let mux_slot_max_ps = slot_max*1e12
  let mux_skew_ps = skew*1e12
  let mux_supply_ua = -isupply*1e6
  print mux_glitches mux_slot_min_ps mux_slot_max_ps mux_skew_ps mux_supply_ua
  if edges_found
    let mux_edge_ps = edge*1e12
    print mux_edge_ps
  end
end
quit
.endc
.end
