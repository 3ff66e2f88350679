clock_buffer bench: the last stage of a phase buffer on a 6.25 GHz bench phase, with a mux and retiming load
.include spice/phase_buffer.sp

* bench phase with 10 ps edges behind 50 ohm
vck src 0 pulse(0 {vdd} 20p 10p 10p 70p 160p)
rck src in 50

* The buffer under test is the last stage of a phase buffer at mid code, so the trim stage before it
* drives it as in the lane. The phase buffer has its own supply, which the figure includes.
vdut vbuf 0 {vdd}
xline in out 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf 0 0 0 0 0 0 vbuf vbuf 0 phase_buffer

* load: 12 mux NAND inputs of 3+3 fins (4 fF), two retime_flop clocks and wire, 10 fF in all
cload out 0 10f

.tran 0.2p 820p

.control
run
let mid = v(vbuf)[0]/2
let low = 0.4*mid
let high = 1.6*mid

* third and fourth cycles, clear of start-up
meas tran tdr trig v(xline.skew_fall_out) val=$&mid rise=3 targ v(out) val=$&mid rise=3
meas tran tdf trig v(xline.skew_fall_out) val=$&mid fall=3 targ v(out) val=$&mid fall=3
meas tran tlr trig v(in) val=$&mid rise=3 targ v(out) val=$&mid rise=3
meas tran tlf trig v(in) val=$&mid fall=3 targ v(out) val=$&mid fall=3
meas tran trise trig v(out) val=$&low rise=3 targ v(out) val=$&high rise=3
meas tran tfall trig v(out) val=$&high fall=3 targ v(out) val=$&low fall=3
meas tran iavg avg i(vdut) from=340p to=820p

let buffer_delay_rise_ps = tdr*1e12
let buffer_delay_fall_ps = tdf*1e12
let buffer_edge_rise_ps = trise*1e12
let buffer_edge_fall_ps = tfall*1e12
let phase_buffer_delay_rise_ps = tlr*1e12
let phase_buffer_delay_fall_ps = tlf*1e12
let phase_buffer_supply_ua = -iavg*1e6
print buffer_delay_rise_ps buffer_delay_fall_ps buffer_edge_rise_ps buffer_edge_fall_ps
print phase_buffer_delay_rise_ps phase_buffer_delay_fall_ps phase_buffer_supply_ua
rusage all
quit
.endc
.end
