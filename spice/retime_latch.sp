* retime_latch: static latch for the wrapped stream, transparent while clk is high
.subckt retime_latch d clk q vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* local clock complement; the clocked NMOS takes clk itself so the latch closes on the clk edge
Nnck clkb clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, drives two clocked fins
Npck clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, drives two clocked fins

* latch, q closes the keeper loop
Npld sp_l d vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ two lvt fins for a short d-to-q
Nplc db clkb sp_l vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ clocked device next to the output
Nnlc db clk sn_l vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ clocked device next to the output
Nnld sn_l d vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ two lvt fins for a short d-to-q
Cw_sp_l sp_l vss {wire_c}
Cw_sn_l sn_l vss {wire_c}
Nnq q db vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ drives the pass gate and master node of one retime_flop
Npq q db vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ drives the pass gate and master node of one retime_flop
Nplhd sp_lh q vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Nplhc db clk sp_lh vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnlhc db clkb sn_lh vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ clocked device next to the output
Nnlhd sn_lh q vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ keeper
Cw_sp_lh sp_lh vss {wire_c}
Cw_sn_lh sn_lh vss {wire_c}
Cw_clkb clkb vss {wire_c}
Cw_db db vss {wire_c}
Cw_q q vss {wire_c}
.ends retime_latch
