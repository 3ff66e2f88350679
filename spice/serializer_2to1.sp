* serializer_2to1: 2:1 stage of the latch tree, dynamic C2MOS latches and clocked-inverter select
.subckt serializer_2to1 d0 d1 clk clkb q vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* The latches have no keepers. Each stored node floats for at most half a clk period (320 ps at c1) and
* stays within 60 mV of its rail at ss and 125 C. The stored bits are lost if clk stops.

* d0 flop, x0 = d0 at the rising edge
Npm0d sp_m0 d0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin master, d0 is stable for a whole clk period around the edge
Npm0c m0b clk sp_m0 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output, so the held node shares no charge
Nnm0c m0b clkb sn_m0 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output, so the held node shares no charge
Nnm0d sn_m0 d0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin master, d0 is stable for a whole clk period around the edge
Cw_sp_m0 sp_m0 vss {wire_c}
Cw_sn_m0 sn_m0 vss {wire_c}
Cw_m0b m0b vss {wire_c}
Npx0d sp_x0 m0b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin slave, loads only the select; rvt keeps the leakage of the held node low
Npx0c x0 clkb sp_x0 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx0c x0 clk sn_x0 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx0d sn_x0 m0b vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin slave, loads only the select; rvt keeps the leakage of the held node low
Cw_sp_x0 sp_x0 vss {wire_c}
Cw_sn_x0 sn_x0 vss {wire_c}
Cw_x0 x0 vss {wire_c}

* d1 flop and the low-transparent latch after it; the input inverter gives x1 the polarity of x0
Nnd1 d1b d1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, sets the d1 input load equal to d0
Npd1 d1b d1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, sets the d1 input load equal to d0
Cw_d1b d1b vss {wire_c}
Npm1d sp_m1 d1b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin master
Npm1c m1 clk sp_m1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm1c m1 clkb sn_m1 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm1d sn_m1 d1b vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin master
Cw_sp_m1 sp_m1 vss {wire_c}
Cw_sn_m1 sn_m1 vss {wire_c}
Cw_m1 m1 vss {wire_c}
Npy1d sp_y1 m1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin slave
Npy1c y1b clkb sp_y1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nny1c y1b clk sn_y1 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nny1d sn_y1 m1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin slave
Cw_sp_y1 sp_y1 vss {wire_c}
Cw_sn_y1 sn_y1 vss {wire_c}
Cw_y1b y1b vss {wire_c}
Npx1d sp_x1 y1b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin latch, takes y1 at the falling edge and loads only the select
Npx1c x1 clk sp_x1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx1c x1 clkb sn_x1 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx1d sn_x1 y1b vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin latch, takes y1 at the falling edge and loads only the select
Cw_sp_x1 sp_x1 vss {wire_c}
Cw_sn_x1 sn_x1 vss {wire_c}
Cw_x1 x1 vss {wire_c}

* select, q = clk ? x1 : x0
* The output inverter stays, because without it q moves before clk when clkb leads by 10 ps.
Nps0d sp_s0 x0 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ six slvt fins; on a c3 edge this source turns on while the other is still turning off, and that contest sets the latest Tc at ss
Nps0c sel clk sp_s0 vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ clocked device next to the output
Nns0c sel clkb sn_s0 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ clocked device next to the output
Nns0d sn_s0 x0 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ six slvt fins; on a c3 edge this source turns on while the other is still turning off, and that contest sets the latest Tc at ss
Cw_sp_s0 sp_s0 vss {wire_c}
Cw_sn_s0 sn_s0 vss {wire_c}
Nps1d sp_s1 x1 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ six slvt fins; on a c3 edge this source turns on while the other is still turning off, and that contest sets the latest Tc at ss
Nps1c sel clkb sp_s1 vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ clocked device next to the output
Nns1c sel clk sn_s1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ clocked device next to the output
Nns1d sn_s1 x1 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ six slvt fins; on a c3 edge this source turns on while the other is still turning off, and that contest sets the latest Tc at ss
Cw_sp_s1 sp_s1 vss {wire_c}
Cw_sn_s1 sn_s1 vss {wire_c}
Nnq q sel vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ eight fins for the wider retime_flop master on r, also on the Tc path
Npq q sel vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ eight fins for the wider retime_flop master on r, also on the Tc path
Cw_sel sel vss {wire_c}
Cw_q q vss {wire_c}
.ends serializer_2to1
