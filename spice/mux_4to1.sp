* mux_4to1: quarter-rate 4:1 mux, one NAND3 per slot into a NAND4, then a true and complement splitter
.subckt mux_4to1 s0 s1 s2 s3 ck0 ck90 ck180 ck270 q qb vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* slot k: y[k] low while ck(90k) and ck(90k+270) are high and s[k] is high
* the phase that opens the slot sits next to the output, so the nodes below it are already discharged
Nnopen0 y0 ck0 ya0 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ opens the slot; two of these per phase pin with the PMOS, 18 fins in all
Nnclose0 ya0 ck270 yb0 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ closes the slot, same size as the opening device
Nndata0 yb0 s0 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ settled two slots before use; 6 fins on the s pin with the PMOS
Npopen0 y0 ck0 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ single pull-up, fast without more clock load
Npclose0 y0 ck270 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ single pull-up, fast without more clock load
Npdata0 y0 s0 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ only needs to hold y high between slots

Nnopen1 y1 ck90 ya1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ opens the slot; two of these per phase pin with the PMOS, 18 fins in all
Nnclose1 ya1 ck0 yb1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ closes the slot, same size as the opening device
Nndata1 yb1 s1 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ settled two slots before use; 6 fins on the s pin with the PMOS
Npopen1 y1 ck90 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ single pull-up, fast without more clock load
Npclose1 y1 ck0 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ single pull-up, fast without more clock load
Npdata1 y1 s1 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ only needs to hold y high between slots

Nnopen2 y2 ck180 ya2 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ opens the slot; two of these per phase pin with the PMOS, 18 fins in all
Nnclose2 ya2 ck90 yb2 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ closes the slot, same size as the opening device
Nndata2 yb2 s2 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ settled two slots before use; 6 fins on the s pin with the PMOS
Npopen2 y2 ck180 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ single pull-up, fast without more clock load
Npclose2 y2 ck90 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ single pull-up, fast without more clock load
Npdata2 y2 s2 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ only needs to hold y high between slots

Nnopen3 y3 ck270 ya3 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ opens the slot; two of these per phase pin with the PMOS, 18 fins in all
Nnclose3 ya3 ck180 yb3 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ closes the slot, same size as the opening device
Nndata3 yb3 s3 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ settled two slots before use; 6 fins on the s pin with the PMOS
Npopen3 y3 ck270 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ single pull-up, fast without more clock load
Npclose3 y3 ck180 vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ single pull-up, fast without more clock load
Npdata3 y3 s3 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ only needs to hold y high between slots

* NAND4: z is the selected bit
* The pull-down is split into two stacks in opposite order. In one stack the last input to switch
* charges the nodes below it, so a single stack gave each slot its own delay (8 ps spread at tt).
Nnup0 z y0 zup1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ two stacks of 6 fins balance the fall against the rise
Nnup1 zup1 y1 zup2 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ two stacks of 6 fins balance the fall against the rise
Nnup2 zup2 y2 zup3 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ two stacks of 6 fins balance the fall against the rise
Nnup3 zup3 y3 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ two stacks of 6 fins balance the fall against the rise
Nndown3 z y3 zdown1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ two stacks of 6 fins balance the fall against the rise
Nndown2 zdown1 y2 zdown2 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ two stacks of 6 fins balance the fall against the rise
Nndown1 zdown2 y1 zdown3 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ two stacks of 6 fins balance the fall against the rise
Nndown0 zdown3 y0 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ two stacks of 6 fins balance the fall against the rise
Npz0 z y0 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ rise matched to the split pull-down
Npz1 z y1 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ rise matched to the split pull-down
Npz2 z y2 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ rise matched to the split pull-down
Npz3 z y3 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ rise matched to the split pull-down

* splitter: zb drives the two output paths, one through an inverter and one through an always-on
* transmission gate of about the same delay; a weak cross-coupled pair pulls the two halves together
Nnzb zb z vss vss nmos_slvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim+end_perim} pdej={10*fin_perim+end_perim} $ drives the inverter, the transmission gate and its 2.4 fF output load
Npzb zb z vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim} $ drives the inverter, the transmission gate and its 2.4 fF output load
Nntrue ztrue zb vss vss nmos_slvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim+end_perim} pdej={10*fin_perim+end_perim} $ sized with the gate below for q and qb crossings within 3 ps
Nptrue ztrue zb vdd vdd pmos_slvt l=20n nfin=11 asej={11*fin_area} adej={11*fin_area} psej={11*fin_perim+end_perim} pdej={11*fin_perim+end_perim} $ sized with the gate below for q and qb crossings within 3 ps
Nnpass zcomp vdd zb vss nmos_slvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim+end_perim} pdej={10*fin_perim+end_perim} $ always on, stands in for one inverter delay
Nppass zcomp vss zb vdd pmos_slvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim+end_perim} pdej={10*fin_perim+end_perim} $ always on, stands in for one inverter delay
Nnholdt ztrue zcomp vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ weak, aligns the two halves without slowing them
Npholdt ztrue zcomp vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ weak, aligns the two halves without slowing them
Nnholdc zcomp ztrue vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ weak, aligns the two halves without slowing them
Npholdc zcomp ztrue vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ weak, aligns the two halves without slowing them

* outputs
Nnqb qb ztrue vss vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim} $ 16 fF of driver data pins and route, 12 ps edges at tt
Npqb qb ztrue vdd vdd pmos_slvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ 16 fF of driver data pins and route, 12 ps edges at tt
Nnq q zcomp vss vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim} $ 16 fF of driver data pins and route, 12 ps edges at tt
Npq q zcomp vdd vdd pmos_slvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ 16 fF of driver data pins and route, 12 ps edges at tt

Cw_y0 y0 vss {wire_c}
Cw_ya0 ya0 vss {wire_c}
Cw_yb0 yb0 vss {wire_c}
Cw_y1 y1 vss {wire_c}
Cw_ya1 ya1 vss {wire_c}
Cw_yb1 yb1 vss {wire_c}
Cw_y2 y2 vss {wire_c}
Cw_ya2 ya2 vss {wire_c}
Cw_yb2 yb2 vss {wire_c}
Cw_y3 y3 vss {wire_c}
Cw_ya3 ya3 vss {wire_c}
Cw_yb3 yb3 vss {wire_c}
Cw_zup1 zup1 vss {wire_c}
Cw_zup2 zup2 vss {wire_c}
Cw_zup3 zup3 vss {wire_c}
Cw_zdown1 zdown1 vss {wire_c}
Cw_zdown2 zdown2 vss {wire_c}
Cw_zdown3 zdown3 vss {wire_c}
Cw_z z vss {wire_c}
Cw_zb zb vss {wire_c}
Cw_true ztrue vss {wire_c}
Cw_comp zcomp vss {wire_c}
Cw_q q vss {wire_c}
Cw_qb qb vss {wire_c}
.ends mux_4to1
