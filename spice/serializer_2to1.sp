* serializer_2to1: 2:1 stage of the latch tree, static C2MOS latches and clocked-inverter select
.subckt serializer_2to1 d0 d1 clk clkb q vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* d0 flop, x0 = d0 at the rising edge
Npm0d sp_m0 d0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin master, d0 is stable for a whole clk period around the edge
Npm0c m0b clk sp_m0 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm0c m0b clkb sn_m0 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm0d sn_m0 d0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin master, d0 is stable for a whole clk period around the edge
Cw_sp_m0 sp_m0 vss {wire_c}
Cw_sn_m0 sn_m0 vss {wire_c}
Nnm0k m0f m0b vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npm0k m0f m0b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npm0hd sp_m0h m0f vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper, closes while the master is opaque
Npm0hc m0b clkb sp_m0h vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm0hc m0b clk sn_m0h vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm0hd sn_m0h m0f vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper, closes while the master is opaque
Cw_sp_m0h sp_m0h vss {wire_c}
Cw_sn_m0h sn_m0h vss {wire_c}
Npx0d sp_x0 m0b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin slave, loads only the select and its keeper
Npx0c x0 clkb sp_x0 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx0c x0 clk sn_x0 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx0d sn_x0 m0b vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin slave, loads only the select and its keeper
Cw_sp_x0 sp_x0 vss {wire_c}
Cw_sn_x0 sn_x0 vss {wire_c}
Nnx0k x0f x0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npx0k x0f x0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npx0hd sp_x0h x0f vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Npx0hc x0 clk sp_x0h vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx0hc x0 clkb sn_x0h vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx0hd sn_x0h x0f vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Cw_sp_x0h sp_x0h vss {wire_c}
Cw_sn_x0h sn_x0h vss {wire_c}
Cw_m0b m0b vss {wire_c}
Cw_m0f m0f vss {wire_c}
Cw_x0 x0 vss {wire_c}
Cw_x0f x0f vss {wire_c}

* d1 flop and the low-transparent latch after it; the input inverter gives x1 the polarity of x0
Nnd1 d1b d1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, sets the d1 input load equal to d0
Npd1 d1b d1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, sets the d1 input load equal to d0
Npm1d sp_m1 d1b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin master
Npm1c m1 clk sp_m1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm1c m1 clkb sn_m1 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm1d sn_m1 d1b vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin master
Cw_sp_m1 sp_m1 vss {wire_c}
Cw_sn_m1 sn_m1 vss {wire_c}
Nnm1k m1f m1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npm1k m1f m1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npm1hd sp_m1h m1f vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Npm1hc m1 clkb sp_m1h vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm1hc m1 clk sn_m1h vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnm1hd sn_m1h m1f vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Cw_sp_m1h sp_m1h vss {wire_c}
Cw_sn_m1h sn_m1h vss {wire_c}
Npy1d sp_y1 m1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin slave
Npy1c y1b clkb sp_y1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nny1c y1b clk sn_y1 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nny1d sn_y1 m1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin slave
Cw_sp_y1 sp_y1 vss {wire_c}
Cw_sn_y1 sn_y1 vss {wire_c}
Nny1k y1f y1b vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npy1k y1f y1b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npy1hd sp_y1h y1f vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Npy1hc y1b clk sp_y1h vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nny1hc y1b clkb sn_y1h vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nny1hd sn_y1h y1f vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Cw_sp_y1h sp_y1h vss {wire_c}
Cw_sn_y1h sn_y1h vss {wire_c}
Npx1d sp_x1 y1b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin latch, takes y1 at the falling edge
Npx1c x1 clk sp_x1 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx1c x1 clkb sn_x1 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx1d sn_x1 y1b vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one-fin latch, takes y1 at the falling edge
Cw_sp_x1 sp_x1 vss {wire_c}
Cw_sn_x1 sn_x1 vss {wire_c}
Nnx1k x1f x1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npx1k x1f x1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper inverter
Npx1hd sp_x1h x1f vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Npx1hc x1 clkb sp_x1h vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx1hc x1 clk sn_x1h vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnx1hd sn_x1h x1f vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Cw_sp_x1h sp_x1h vss {wire_c}
Cw_sn_x1h sn_x1h vss {wire_c}
Cw_d1b d1b vss {wire_c}
Cw_m1 m1 vss {wire_c}
Cw_m1f m1f vss {wire_c}
Cw_y1b y1b vss {wire_c}
Cw_y1f y1f vss {wire_c}
Cw_x1 x1 vss {wire_c}
Cw_x1f x1f vss {wire_c}

* select, q = clk ? x1 : x0
Nps0d sp_s0 x0 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ three slvt fins, the clk edge to q is part of Tc
Nps0c sel clk sp_s0 vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ clocked device next to the output
Nns0c sel clkb sn_s0 vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ clocked device next to the output
Nns0d sn_s0 x0 vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ three slvt fins, the clk edge to q is part of Tc
Cw_sp_s0 sp_s0 vss {wire_c}
Cw_sn_s0 sn_s0 vss {wire_c}
Nps1d sp_s1 x1 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ three slvt fins, the clk edge to q is part of Tc
Nps1c sel clkb sp_s1 vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ clocked device next to the output
Nns1c sel clk sn_s1 vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ clocked device next to the output
Nns1d sn_s1 x1 vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ three slvt fins, the clk edge to q is part of Tc
Cw_sp_s1 sp_s1 vss {wire_c}
Cw_sn_s1 sn_s1 vss {wire_c}
Nnq q sel vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ drives one serializer or retiming input, also on the Tc path
Npq q sel vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ drives one serializer or retiming input, also on the Tc path
Cw_sel sel vss {wire_c}
Cw_q q vss {wire_c}
.ends serializer_2to1
