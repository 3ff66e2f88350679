* retime_flop: static positive-edge flop for the quarter-rate streams
.subckt retime_flop d clk q vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* local clock complement, and a delayed clock that closes the master's PMOS two stages after the edge.
* This gives up about 5 ps of hold for 2 ps of setup at tt, because r arrives late in the s0 window and
* early in the s2 window.
Nnck clkb clk vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ one stage of skew to clk, drives 7 clocked fins and the clkd inverter
Npck clkb clk vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ one stage of skew to clk, drives 7 clocked fins and the clkd inverter
Nnckd clkd clkb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, drives only the master PMOS
Npckd clkd clkb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, drives only the master PMOS

* master, open while clk is low
Nnm d clkb m vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ four slvt fins; the master's d-to-m time sets the flop's setup, which bounds the s0 window at ss
Npm d clkd m vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ four slvt fins; the master's d-to-m time sets the flop's setup, which bounds the s0 window at ss
Nnmk mf m vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ four fins for the wider master's junctions on m; drives the slave pass gate and the q inverter gates
Npmk mf m vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ four fins for the wider master's junctions on m; drives the slave pass gate and the q inverter gates
Npmhd sp_mh mf vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Npmhc m clkb sp_mh vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnmhc m clk sn_mh vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnmhd sn_mh mf vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Cw_sp_mh sp_mh vss {wire_c}
Cw_sn_mh sn_mh vss {wire_c}
Cw_m m vss {wire_c}
Cw_mf mf vss {wire_c}

* slave, open while clk is high; q closes the keeper loop
Nns mf clk s vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ three fins, on the clock-to-q path
Nps mf clkb s vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ three fins, on the clock-to-q path
Nnq q s vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ six gate inputs of 2-3 fins and wire, about 2 fF
Npq q s vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ six gate inputs of 2-3 fins and wire, about 2 fF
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
