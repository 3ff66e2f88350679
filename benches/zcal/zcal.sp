zcal bench: the logic's offset trim and leg searches around the transistor replica legs and comparator

.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* supplies
vsup vsup 0 {vdd}
vbench vbench 0 {vdd}

* logic clock, 10 ps edges behind 50 ohm; reset released at a falling edge
vcw cw_source 0 pulse(0 {vdd} 115p 10p 10p {word/2-10p} {word})
rcw cw_source cw 50
ccw cw 0 0.539f
vreset reset_source 0 pwl(0 {vdd} {reset_release-10p} {vdd} {reset_release+10p} 0)
rreset reset_source reset 1k

* logic: the lane's sequencer and SAR searches in Verilator
* d_cosim hands a vector's bits over MSB first, so in[2:0] is cmp, cw, reset.
abridge_in [outp cw reset] [d_cmp d_cw d_reset] zcal_adc
.model zcal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
acosim [d_cmp d_cw d_reset] [d_pu6 d_pu5 d_pu4 d_pu3 d_pu2 d_pu1 d_pu0 d_pdc6 d_pdc5 d_pdc4 d_pdc3 d_pdc2 d_pdc1 d_pdc0 d_pd6 d_pd5 d_pd4 d_pd3 d_pd2 d_pd1 d_pd0 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_pd_half d_pullup d_short d_cmp_clk] null zcal_logic
.model zcal_logic d_cosim simulation="./tura_zcal_cosim.so" delay=5p
abridge_out [d_pu6 d_pu5 d_pu4 d_pu3 d_pu2 d_pu1 d_pu0 d_pdc6 d_pdc5 d_pdc4 d_pdc3 d_pdc2 d_pdc1 d_pdc0 d_pd6 d_pd5 d_pd4 d_pd3 d_pd2 d_pd1 d_pd0 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_pd_half d_pullup d_short d_cmp_clk] [l_pu6 l_pu5 l_pu4 l_pu3 l_pu2 l_pu1 l_pu0 l_pdc6 l_pdc5 l_pdc4 l_pdc3 l_pdc2 l_pdc1 l_pdc0 l_pd6 l_pd5 l_pd4 l_pd3 l_pd2 l_pd1 l_pd0 l_trim6 l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_pd_half l_pullup l_short l_cmp_clk] zcal_dac
.model zcal_dac dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p

* every logic output reaches its pins through about 1 kohm, as a small flop output would
r_pu6 l_pu6 pu6 1k
r_pu5 l_pu5 pu5 1k
r_pu4 l_pu4 pu4 1k
r_pu3 l_pu3 pu3 1k
r_pu2 l_pu2 pu2 1k
r_pu1 l_pu1 pu1 1k
r_pu0 l_pu0 pu0 1k
r_pdc6 l_pdc6 pdc6 1k
r_pdc5 l_pdc5 pdc5 1k
r_pdc4 l_pdc4 pdc4 1k
r_pdc3 l_pdc3 pdc3 1k
r_pdc2 l_pdc2 pdc2 1k
r_pdc1 l_pdc1 pdc1 1k
r_pdc0 l_pdc0 pdc0 1k
r_pd6 l_pd6 pd6 1k
r_pd5 l_pd5 pd5 1k
r_pd4 l_pd4 pd4 1k
r_pd3 l_pd3 pd3 1k
r_pd2 l_pd2 pd2 1k
r_pd1 l_pd1 pd1 1k
r_pd0 l_pd0 pd0 1k
r_trim6 l_trim6 trim6 1k
r_trim5 l_trim5 trim5 1k
r_trim4 l_trim4 trim4 1k
r_trim3 l_trim3 trim3 1k
r_trim2 l_trim2 trim2 1k
r_trim1 l_trim1 trim1 1k
r_trim0 l_trim0 trim0 1k
r_pd_half l_pd_half pd_half 1k
r_pullup l_pullup pullup 1k
r_short l_short short 1k

* comparator clock through a clock buffer, as in the comparator bench
rck l_cmp_clk ick 50
cick ick 0 2f
xbuffer ick ck vbench 0 clock_buffer

* pull-down replica against the bench reference resistor on the zq pad
rref vsup zq 816.4
czq zq 0 {200f*cspread}
xpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd_half zq vsup 0 replica_leg pullup=0

* pull-up replica against the pull-down copy, whose half finger stays off. The pull-up half
* finger is on exactly while the leg pair is selected, so it takes the select line.
xpdc pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 0 legs vsup 0 replica_leg pullup=0
xpu pu0 pu1 pu2 pu3 pu4 pu5 pu6 pullup legs vsup 0 replica_leg pullup=1
cw_legs legs 0 {wire_c}

* compare node select: zq in the pull-down search, the leg pair in the pull-up search
.subckt zcal_select zq legs pullup node vdd vss
Nninv pullupb pullup vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Npinv pullupb pullup vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nnzq zq pullupb node vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ slvt because both nodes sit at vdd/2
Npzq zq pullup node vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nnlegs legs pullup node vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nplegs legs pullupb node vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Cw_pullupb pullupb vss {wire_c}
Cw_node node vss {wire_c}
.ends zcal_select
xselect zq legs pullup inp vbench 0 zcal_select

* on-chip reference divider, whose ratio cancels rspread
rdivide_top vsup ref {2k*rspread}
rdivide_bottom ref 0 {2k*rspread}
cw_ref ref 0 {wire_c}

* comparator, each output into the data input of the kit's DFFHQNx1 over a short route
xcmp inp ref short trim0 trim1 trim2 trim3 trim4 trim5 trim6 ck outp outn vsup 0 comparator_strongarm
.subckt flop_input d vdd vss
Nn q d vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ as the flop's data input
Np q d vdd vdd pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ as the flop's data input
Cw_q q vss {wire_c}
.ends flop_input
xloadp outp vbench 0 flop_input
xloadn outn vbench 0 flop_input
croutep outp 0 {2*wire_c}
crouten outn 0 {2*wire_c}

.save v(vsup) v(ck) v(inp) v(ref) v(zq) v(legs) v(outp) v(outn) v(short) v(pullup) v(pd_half) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pu0) v(pu1) v(pu2) v(pu3) v(pu4) v(pu5) v(pu6)

.control
* mismatch, added here by the zcal bench
* analysis, added here by the zcal bench

let last = length(time) - 1
let end_time = time[last]
echo zcal_end_time = $&end_time
let supply = v(vsup)[last]
echo zcal_supply = $&supply
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6
  let level = v($node)[last]
  echo zcal_level_$node = $&level
end

set wr_singlescale
wrdata zcal_wave.txt v(ck) v(inp) v(ref) v(zq) v(legs) v(outp) v(short) v(pullup) v(pd_half)
rusage all
echo zcal_seed_finished
quit
.endc
.end
