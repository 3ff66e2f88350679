serializer_2to1 bench: 8:4 rate with clkb 10 ps late and 10 ps early, 16:8 rate without skew

* clk and clkb from separate sources behind 50 ohm, each through its own clock_buffer
vbuf vbuf 0 {vdd}
vclk_late sclk_late 0 pulse(0 {vdd} 100p 10p 10p 150p 320p)
vclkb_late sclkb_late 0 pulse({vdd} 0 110p 10p 10p 150p 320p)
rclk_late sclk_late iclk_late 50
rclkb_late sclkb_late iclkb_late 50
xclk_late iclk_late clk_late vbuf 0 clock_buffer
xclkb_late iclkb_late clkb_late vbuf 0 clock_buffer
* the other serializers and the divider on the same clocks
cclk_late clk_late 0 3f
cclkb_late clkb_late 0 3f
vclk_early sclk_early 0 pulse(0 {vdd} 100p 10p 10p 150p 320p)
vclkb_early sclkb_early 0 pulse({vdd} 0 90p 10p 10p 150p 320p)
rclk_early sclk_early iclk_early 50
rclkb_early sclkb_early iclkb_early 50
xclk_early iclk_early clk_early vbuf 0 clock_buffer
xclkb_early iclkb_early clkb_early vbuf 0 clock_buffer
* the other serializers and the divider on the same clocks
cclk_early clk_early 0 3f
cclkb_early clkb_early 0 3f
vclk_slow sclk_slow 0 pulse(0 {vdd} 100p 10p 10p 310p 640p)
vclkb_slow sclkb_slow 0 pulse({vdd} 0 100p 10p 10p 310p 640p)
rclk_slow sclk_slow iclk_slow 50
rclkb_slow sclkb_slow iclkb_slow 50
xclk_slow iclk_slow clk_slow vbuf 0 clock_buffer
xclkb_slow iclkb_slow clkb_slow vbuf 0 clock_buffer
* the other serializers and the divider on the same clocks
cclk_slow clk_slow 0 3f
cclkb_slow clkb_slow 0 3f

* data changes midway between capture edges (10 ps edges behind 50 ohm)
vd0_late sd0_late 0 pwl(0 {vdd} 265p {vdd} 275p 0 585p 0 595p {vdd} 1225p {vdd} 1235p 0 1865p 0 1875p {vdd} 2185p {vdd} 2195p 0 2505p 0 2515p {vdd})
vd1_late sd1_late 0 pwl(0 0 265p 0 275p {vdd} 905p {vdd} 915p 0 1225p 0 1235p {vdd} 1545p {vdd} 1555p 0 2185p 0 2195p {vdd} 2825p {vdd} 2835p 0)
rd0_late sd0_late d0_late 50
rd1_late sd1_late d1_late 50
vd0_early sd0_early 0 pwl(0 {vdd} 265p {vdd} 275p 0 585p 0 595p {vdd} 1225p {vdd} 1235p 0 1865p 0 1875p {vdd} 2185p {vdd} 2195p 0 2505p 0 2515p {vdd})
vd1_early sd1_early 0 pwl(0 0 265p 0 275p {vdd} 905p {vdd} 915p 0 1225p 0 1235p {vdd} 1545p {vdd} 1555p 0 2185p 0 2195p {vdd} 2825p {vdd} 2835p 0)
rd0_early sd0_early d0_early 50
rd1_early sd1_early d1_early 50
vd0_slow sd0_slow 0 pwl(0 {vdd} 425p {vdd} 435p 0 1065p 0 1075p {vdd} 2345p {vdd} 2355p 0 3625p 0 3635p {vdd} 4265p {vdd} 4275p 0 4905p 0 4915p {vdd})
vd1_slow sd1_slow 0 pwl(0 0 425p 0 435p {vdd} 1705p {vdd} 1715p 0 2345p 0 2355p {vdd} 2985p {vdd} 2995p 0 4265p 0 4275p {vdd} 5545p {vdd} 5555p 0)
rd0_slow sd0_slow d0_slow 50
rd1_slow sd1_slow d1_slow 50

* devices under test on their own supply
vser vser 0 {vdd}
xser_late d0_late d1_late clk_late clkb_late q_late vser 0 serializer_2to1
xser_early d0_early d1_early clk_early clkb_early q_early vser 0 serializer_2to1
xser_slow d0_slow d1_slow clk_slow clkb_slow q_slow vser 0 serializer_2to1
* 8:4 load: one retime_flop, clock held low so its input pass gate is on
xload_late q_late 0 qload_late vbuf 0 retime_flop
xload_early q_early 0 qload_early vbuf 0 retime_flop
cload_late qload_late 0 2f
cload_early qload_early 0 2f
* 16:8 load: the d0 input of one 8:4 serializer (two gate fins) and its wire
cload_slow q_slow 0 0.3f

* start from zero state: at ff the operating point of the bistable keepers does not converge
.tran 1p 2860p uic

.control
run
let vsupply = v(vser)[0]
let mid = vsupply/2
compose d0bits values 1 0 1 1 0 0 1 0 1 1
compose d1bits values 0 1 1 0 1 0 0 1 1 0

* after capture k, q shows d1 of capture k-1 while clk is high and d0 of capture k while clk is low;
* q may cross mid only within 60 ps of a clk edge. Delays are from clk; with clkb 10 ps early q can move
* before clk does, so the early case reports its shortest delay and the late case its longest. A crossing
* is looked for only where the levels 20 ps before and 60 ps after the edge differ.
let errors = 0
let glitches = 0
foreach case late early slow
  let delay_max_$case = 0
  let delay_min_$case = 1
  meas tran r2 when v(clk_$case)=$&mid rise=2
  meas tran r3 when v(clk_$case)=$&mid rise=3
  let period = r3 - r2
  let half = period/2
  let captures = 8
  if period gt 500e-12
    let captures = 4
  end
  let j = 1
  while j lt captures
    let edge = j + 1
    meas tran tr when v(clk_$case)=$&mid rise=$&edge
    meas tran tfall when v(clk_$case)=$&mid fall=$&edge
    let ts = tr + half - 10e-12
    meas tran vhigh find v(q_$case) at=$&ts
    let ts = tfall + half - 10e-12
    meas tran vlow find v(q_$case) at=$&ts
    if (vhigh gt mid) ne d1bits[j - 1]
      let errors = errors + 1
    end
    if (vlow gt mid) ne d0bits[j]
      let errors = errors + 1
    end
    let from = tr + 60e-12
    meas tran qmin min v(q_$case) from=$&from to=$&tfall
    meas tran qmax max v(q_$case) from=$&from to=$&tfall
    if (qmin lt mid) and (qmax gt mid)
      let glitches = glitches + 1
    end
    let from = tfall + 60e-12
    let to = tr + period
    meas tran qmin min v(q_$case) from=$&from to=$&to
    meas tran qmax max v(q_$case) from=$&from to=$&to
    if (qmin lt mid) and (qmax gt mid)
      let glitches = glitches + 1
    end
    let ta = tr - 20e-12
    let tb = tr + 60e-12
    meas tran va find v(q_$case) at=$&ta
    meas tran vb find v(q_$case) at=$&tb
    if (va gt mid) ne (vb gt mid)
      meas tran tq when v(q_$case)=$&mid td=$&ta cross=1
      let delay = tq - tr
      if delay gt delay_max_$case
        let delay_max_$case = delay
      end
      if delay lt delay_min_$case
        let delay_min_$case = delay
      end
    end
    let ta = tfall - 20e-12
    let tb = tfall + 60e-12
    meas tran va find v(q_$case) at=$&ta
    meas tran vb find v(q_$case) at=$&tb
    if (va gt mid) ne (vb gt mid)
      meas tran tq when v(q_$case)=$&mid td=$&ta cross=1
      let delay = tq - tfall
      if delay gt delay_max_$case
        let delay_max_$case = delay
      end
      if delay lt delay_min_$case
        let delay_min_$case = delay
      end
    end
    let j = j + 1
  end
end

meas tran iser avg i(vser) from=740e-12 to=2660e-12
let serializer_bit_errors = errors
let serializer_glitches = glitches
let serializer_clk_to_q_ps = delay_max_slow*1e12
let serializer_clk_to_q_skew_late_ps = delay_max_late*1e12
let serializer_clk_to_q_skew_early_ps = delay_min_early*1e12
let serializer_supply_ua = -iser/3*1e6
print serializer_bit_errors serializer_glitches serializer_clk_to_q_ps serializer_clk_to_q_skew_late_ps serializer_clk_to_q_skew_early_ps serializer_supply_ua
rusage all
quit
.endc
.end
