* clock_buffer: non-inverting clock buffer
.subckt clock_buffer in out vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* first stage
Nn1 mid in vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ a quarter of the output stage, 0.7 fF seen by the divider or bench phase
Np1 mid in vdd vdd pmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim} $ one fin more than the NMOS to even the edges
Cw1 mid vss {wire_c}

* output stage
Nn2 out mid vss vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim} $ 10 fF with a fall under 10 ps at tt; slvt for the same edge with fewer fins and less delay on the divided clocks
Np2 out mid vdd vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim} $ PMOS weaker per fin, sized for the rise under 10 ps
Cw2 out vss {wire_c}
.ends clock_buffer
