* divider_static: static master-slave divide-by-2 with clocked keepers, q inverted back to its input
.subckt divider_static clk q qb vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* local clocks
Nnck clkb clk vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, so the stage before sees two gate fins; rvt, nothing here is fast
Npck clkb clk vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ as the NMOS
Nnckd clkd clkb vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin for six clocked gate fins
Npckd clkd clkb vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin for six clocked gate fins

* master, open while clk is low
Nnm qb clkb m vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, m has a whole low phase to follow qb
Npm qb clkd m vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, as the NMOS
Nnmi mb m vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ two fins, so mb keeps its level while the slave pass gate shares its charge with s
Npmi mb m vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ as the NMOS
Npmkd sp_m mb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ keeper, two lvt fins to bring m back within 40 mV of its rail 60 ps after a clock edge at ss, 125 C
Npmkc m clkb sp_m vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ clocked device next to the output, off while the master is open; sized as the keeper
Nnmkc m clkd sn_m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ clocked device next to the output, off while the master is open; sized as the keeper
Nnmkd sn_m mb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ keeper, as the PMOS
Cw_m m vss {wire_c}
Cw_mb mb vss {wire_c}
Cw_sp_m sp_m vss {wire_c}
Cw_sn_m sn_m vss {wire_c}

* slave, open while clk is high
Nns mb clkd s vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, on the clock-to-q path of a stage that toggles at 1.5625 GHz at most
Nps mb clkb s vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, as the NMOS
Nnq q s vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ two fins for the next stage's clock input or the synchroniser (six gate fins), the keeper and qb
Npq q s vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ as the NMOS
Npskd sp_s q vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ keeper, as in the master
Npskc s clkd sp_s vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ clocked device next to the output, off while the slave is open; sized as the keeper
Nnskc s clkb sn_s vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ clocked device next to the output, off while the slave is open; sized as the keeper
Nnskd sn_s q vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ keeper, as in the master
Cw_s s vss {wire_c}
Cw_sp_s sp_s vss {wire_c}
Cw_sn_s sn_s vss {wire_c}

* q inverted back to the master
Nnqb qb q vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ drives only the master pass gate
Npqb qb q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ drives only the master pass gate
Cw_clkb clkb vss {wire_c}
Cw_clkd clkd vss {wire_c}
Cw_q q vss {wire_c}
Cw_qb qb vss {wire_c}
.ends divider_static
