TURA logic cosimulation: PRBS7 and the 32:16 launch through the bench buffers
.include $ROOT/benches/lane/logic_cosim.inc

* supplies
vbench vbench 0 {vdd}
vload vload 0 {vdd}

* c1 at 1.5625 GHz, and cw 15 ps after it as from the divider, 10 ps edges behind 50 ohm
vc1 c1_source 0 pulse(0 {vdd} 100p 10p 10p 310p 640p)
rc1 c1_source c1 50
vcw cw_source 0 pulse(0 {vdd} 115p 10p 10p 630p 1280p)
rcw cw_source cw 50

* reset released at a c1 falling edge, clear of both rising edges
vreset reset_source 0 pwl(0 {vdd} 2.975n {vdd} 2.995n 0)
rreset reset_source reset 1k

xlogic reset c1 cw d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vbench 0 logic_cosim

* latch-tree input on every bit: the gates of a one-fin C2MOS master
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
Nload_n0 0 d0 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p0 vload d0 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n1 0 d1 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p1 vload d1 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n2 0 d2 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p2 vload d2 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n3 0 d3 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p3 vload d3 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n4 0 d4 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p4 vload d4 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n5 0 d5 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p5 vload d5 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n6 0 d6 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p6 vload d6 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n7 0 d7 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p7 vload d7 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n8 0 d8 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p8 vload d8 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n9 0 d9 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p9 vload d9 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n10 0 d10 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p10 vload d10 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n11 0 d11 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p11 vload d11 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n12 0 d12 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p12 vload d12 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n13 0 d13 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p13 vload d13 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n14 0 d14 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p14 vload d14 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_n15 0 d15 0 0 nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1
Nload_p15 vload d15 vload vload pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin C2MOS master input, as in serializer_2to1


.control
set num_threads=1

* d_cosim only warns when its library is missing and the run goes on with the outputs stuck,
* so the library is linked and checked first (tools/build_cosim.sh build/cosim builds it)
shell ln -sf $ROOT/build/cosim/tura_lane_cosim.so tura_lane_cosim.so
set silent_fileio
fopen library tura_lane_cosim.so
if $library < 0
  echo Error: no cosimulation library at $ROOT/build/cosim/tura_lane_cosim.so
  quit 1
end
fclose $library
unset silent_fileio

tran 1p 20.5n 0 1p

* launch delay at the first data change after reset
let half = v(vbench)[0]/2
meas tran data_change when v(d1)=$&half cross=1
let search_from = data_change - 640p
meas tran launch_edge when v(c1)=$&half rise=1 from=$&search_from
let logic_launch_ps = (data_change - launch_edge)*1e12
print logic_launch_ps

set wr_singlescale
wrdata cosim.txt v(c1) v(cw) v(reset) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
echo cosim_complete
rusage all
quit
.endc
.end
