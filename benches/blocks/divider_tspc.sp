divider_tspc bench: start-up from eight stored states at 6.25 GHz, hold at 1.5625 GHz
.include spice/phase_buffer.sp

* ck0 bench phase behind 50 ohm and its phase buffer at mid code, as in the lane, every stage at the
* level of a low phase from the start
vck src 0 pulse(0 {vdd} 20p 10p 10p 70p 160p)
rck src ckin 50
vbuf vbuf 0 {vdd}
xck ckin ck 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf vbuf 0 phase_buffer
.ic v(xck.rise_out)={vdd} v(xck.fall_out)=0 v(xck.skew_rise_out)={vdd} v(xck.skew_fall_out)=0 v(xck.xbuffer.mid)={vdd} v(ck)=0
* mux and retiming share of the ck0 load; the eight dividers add about 3.6 fF
cck ck 0 6f

* eight dividers, one for each stored state of x, y and z
vdiv vdiv 0 {vdd}
xd0 ck q0 qb0 vdiv 0 divider_tspc
xd1 ck q1 qb1 vdiv 0 divider_tspc
xd2 ck q2 qb2 vdiv 0 divider_tspc
xd3 ck q3 qb3 vdiv 0 divider_tspc
xd4 ck q4 qb4 vdiv 0 divider_tspc
xd5 ck q5 qb5 vdiv 0 divider_tspc
xd6 ck q6 qb6 vdiv 0 divider_tspc
xd7 ck q7 qb7 vdiv 0 divider_tspc
.ic v(xd0.x)=0 v(xd0.y)=0 v(xd0.z)=0
.ic v(xd1.x)=0 v(xd1.y)=0 v(xd1.z)={vdd}
.ic v(xd2.x)=0 v(xd2.y)={vdd} v(xd2.z)=0
.ic v(xd3.x)=0 v(xd3.y)={vdd} v(xd3.z)={vdd}
.ic v(xd4.x)={vdd} v(xd4.y)=0 v(xd4.z)=0
.ic v(xd5.x)={vdd} v(xd5.y)=0 v(xd5.z)={vdd}
.ic v(xd6.x)={vdd} v(xd6.y)={vdd} v(xd6.z)=0
.ic v(xd7.x)={vdd} v(xd7.y)={vdd} v(xd7.z)={vdd}

* next stage of every divider: a clock_buffer on q and on qb, each with 5 fF of serializer clock inputs
xb0 q0 c0 vbuf 0 clock_buffer
xbb0 qb0 cb0 vbuf 0 clock_buffer
cl0 c0 0 5f
clb0 cb0 0 5f
xb1 q1 c1 vbuf 0 clock_buffer
xbb1 qb1 cb1 vbuf 0 clock_buffer
cl1 c1 0 5f
clb1 cb1 0 5f
xb2 q2 c2 vbuf 0 clock_buffer
xbb2 qb2 cb2 vbuf 0 clock_buffer
cl2 c2 0 5f
clb2 cb2 0 5f
xb3 q3 c3 vbuf 0 clock_buffer
xbb3 qb3 cb3 vbuf 0 clock_buffer
cl3 c3 0 5f
clb3 cb3 0 5f
xb4 q4 c4 vbuf 0 clock_buffer
xbb4 qb4 cb4 vbuf 0 clock_buffer
cl4 c4 0 5f
clb4 cb4 0 5f
xb5 q5 c5 vbuf 0 clock_buffer
xbb5 qb5 cb5 vbuf 0 clock_buffer
cl5 c5 0 5f
clb5 cb5 0 5f
xb6 q6 c6 vbuf 0 clock_buffer
xbb6 qb6 cb6 vbuf 0 clock_buffer
cl6 c6 0 5f
clb6 cb6 0 5f
xb7 q7 c7 vbuf 0 clock_buffer
xbb7 qb7 cb7 vbuf 0 clock_buffer
cl7 c7 0 5f
clb7 cb7 0 5f

* last divider of the chain: 1.5625 GHz clock, x, y and z held for 320 ps
vslow slowsrc 0 pulse(0 {vdd} 20p 10p 10p 310p 640p)
rslow slowsrc slowin 50
xslowck slowin slowck vbuf 0 clock_buffer
cslowck slowck 0 5f
xd8 slowck q8 qb8 vbuf 0 divider_tspc
xb8 q8 c8 vbuf 0 clock_buffer
xbb8 qb8 cb8 vbuf 0 clock_buffer
cl8 c8 0 5f
clb8 cb8 0 5f
.ic v(xd8.x)=0 v(xd8.y)={vdd} v(xd8.z)=0

.tran 1p 3900p uic

.control
run
let mid = v(vdiv)[0]/2
let failures = 0

* q after each of ten ck0 edges, read 105 ps after the buffered edge; from the second edge on, each
* edge must toggle q and keep qb its complement
meas tran first_edge when v(ck)=$&mid rise=1
foreach copy 0 1 2 3 4 5 6 7
  let previous = -1
  let edge = 1
  while edge <= 10
    let at = first_edge + (edge - 1)*160e-12 + 105e-12
    meas tran vq find v(q$copy) at=$&at
    meas tran vqb find v(qb$copy) at=$&at
    let bit = vq > mid
    let bitb = vqb > mid
    if bit = bitb
      let failures = failures + 1
    end
    if edge >= 2
      if bit = previous
        let failures = failures + 1
      end
    end
    let previous = bit
    let edge = edge + 1
  end
end

* slow divider, six edges of 640 ps
let previous = -1
let edge = 1
while edge <= 6
  let at = 25e-12 + (edge - 1)*640e-12 + 400e-12
  meas tran vq find v(q8) at=$&at
  meas tran vqb find v(qb8) at=$&at
  let bit = vq > mid
  let bitb = vqb > mid
  if bit = bitb
    let failures = failures + 1
  end
  if edge >= 2
    if bit = previous
      let failures = failures + 1
    end
  end
  let previous = bit
  let edge = edge + 1
end

* delays from the buffered ck0 edge, ninth edge of divider 0
meas tran tedge when v(ck)=$&mid rise=9
meas tran tq when v(q0)=$&mid td=$&tedge cross=1
meas tran tqb when v(qb0)=$&mid td=$&tedge cross=1
meas tran tc when v(c0)=$&mid td=$&tedge cross=1
meas tran tcb when v(cb0)=$&mid td=$&tedge cross=1
meas tran idiv avg i(vdiv) from=1305p to=3225p

let divider_start_failures = failures
let divider_delay_q_ps = (tq - tedge)*1e12
let divider_delay_qb_ps = (tqb - tedge)*1e12
let divider_delay_buffered_ps = (tc - tedge)*1e12
let divider_skew_buffered_ps = (tcb - tc)*1e12
let divider_supply_ua = -idiv/8*1e6
print divider_start_failures divider_delay_q_ps divider_delay_qb_ps divider_delay_buffered_ps divider_skew_buffered_ps divider_supply_ua
rusage all
quit
.endc
.end
