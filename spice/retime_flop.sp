* retime_flop: static positive-edge flop for the quarter-rate streams
.subckt retime_flop d clk q vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* local clock complement, and a delayed clock that closes the master's PMOS two stages after the edge.
* This gives up about 5 ps of hold for 2 ps of setup at tt, because r arrives late in the s0 window and
* early in the s2 window.
Nnck clkb clk vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ one stage of skew to clk, drives 11 clocked fins and the clkd inverter; three fins cost 0.7 ps of clock-to-q and 0.35 ps of setup at ss with doubled wires
Npck clkb clk vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ one stage of skew to clk, drives 11 clocked fins and the clkd inverter; three fins cost 0.7 ps of clock-to-q and 0.35 ps of setup at ss with doubled wires
Nnckd clkd clkb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, drives only the master PMOS
Npckd clkd clkb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, drives only the master PMOS

* master, open while clk is low
Nnm d clkb m vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ four slvt fins; the master's d-to-m time sets the flop's setup, which bounds the s0 window at ss
Npm d clkd m vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ four slvt fins; the master's d-to-m time sets the flop's setup, which bounds the s0 window at ss
Nnmk mf m vss vss nmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ seven fins drive the wider slave and q inverter; with four the flop lost about 1 ps of setup to them
Npmk mf m vdd vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ seven fins drive the wider slave and q inverter; with four the flop lost about 1 ps of setup to them
Npmhd sp_mh mf vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Npmhc m clkb sp_mh vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnmhc m clk sn_mh vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnmhd sn_mh mf vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Cw_sp_mh sp_mh vss {wire_c}
Cw_sn_mh sn_mh vss {wire_c}
Cw_m m vss {wire_c}
Cw_mf mf vss {wire_c}

* slave, open while clk is high; q closes the keeper loop
Nns mf clk s vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ three fins; the NMOS passes a weak high, so the PMOS carries the rising edge of s
Nps mf clkb s vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim} $ five fins, because s rises through this device, and that edge set the clock-to-q of the slowest mux input
Nnq q s vss vss nmos_slvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perim+end_perim} pdej={9*fin_perim+end_perim} $ nine fins for the 33 fins of mux inputs on each stream and their wire
Npq q s vdd vdd pmos_slvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perim+end_perim} pdej={9*fin_perim+end_perim} $ nine fins for the 33 fins of mux inputs on each stream and their wire
Npshd sp_sh q vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Npshc s clk sp_sh vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnshc s clkb sn_sh vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnshd sn_sh q vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Cw_sp_sh sp_sh vss {wire_c}
Cw_sn_sh sn_sh vss {wire_c}
Cw_clkb clkb vss {wire_c}
Cw_clkd clkd vss {wire_c}
Cw_s s vss {wire_c}
Cw_q q vss {wire_c}
.ends retime_flop
