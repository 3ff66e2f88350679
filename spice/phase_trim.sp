* phase_trim: inverter whose falling edge is delayed by a 7-bit bank of switched capacitance
.subckt phase_trim in out code0 code1 code2 code3 code4 code5 code6 vdd vss slow=11 fast=72
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* Bit k connects 2^k units to out, each unit one switch fin with its junctions and the wire of one
* unit of bank, so every code step adds the same charge to the falling edge. The bank node of bit k
* therefore carries 2^k wire loads. With one wire load a bank, bit 0 was worth 1.8 units and the
* code went back by 0.5 ps from 63 to 64. A switch conducts whenever out is above its threshold,
* so the bank also loads the rising edge, and the wide PMOS keeps that shift small.

* inverter
Nnslow out in vss vss nmos_slvt l=20n nfin={slow} asej={{slow}*fin_area} adej={{slow}*fin_area} psej={{slow}*fin_perim+end_perim} pdej={{slow}*fin_perim+end_perim} $ sets the falling edge; 11 fins give 6.5 ps either side of mid code at ff with the lane loads
Npfast out in vdd vdd pmos_slvt l=20n nfin={fast} asej={{fast}*fin_area} adej={{fast}*fin_area} psej={{fast}*fin_perim+end_perim} pdej={{fast}*fin_perim+end_perim} $ charges the bank on the rising edge; with three PMOS fins to each NMOS fin that edge moved by 40% of the trim at ss

* select drivers, selb low while the bit is set
Nnsel0 selb0 code0 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin for the small switches
Npsel0 selb0 code0 vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ as the NMOS
Nnsel1 selb1 code1 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ as bit 0
Npsel1 selb1 code1 vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ as the NMOS
Nnsel2 selb2 code2 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ as bit 0
Npsel2 selb2 code2 vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ as the NMOS
Nnsel3 selb3 code3 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ one fin for every four switch fins; a one-fin driver on the 64-fin switch left bit 6 worth about 37 units
Npsel3 selb3 code3 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ as the NMOS
Nnsel4 selb4 code4 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ as bit 3
Npsel4 selb4 code4 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ as the NMOS
Nnsel5 selb5 code5 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ as bit 3
Npsel5 selb5 code5 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ as the NMOS
Nnsel6 selb6 code6 vss vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 3
Npsel6 selb6 code6 vdd vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as the NMOS

* bank
Npswitch0 out selb0 bank0 vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin a unit; a PMOS conducts well at the top of the falling edge, where the delay is made. rvt because an slvt switch that had just turned off leaked into out at 125 C and made the step of bit 0 depend on the code before
Npswitch1 out selb1 bank1 vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ 2 units
Npswitch2 out selb2 bank2 vdd pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ 4 units
Npswitch3 out selb3 bank3 vdd pmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ 8 units
Npswitch4 out selb4 bank4 vdd pmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ 16 units
Npswitch5 out selb5 bank5 vdd pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim} $ 32 units
Npswitch6 out selb6 bank6 vdd pmos_rvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim} $ 64 units

* wire
Cw_out out vss {wire_c}
Cw_selb0 selb0 vss {wire_c}
Cw_selb1 selb1 vss {wire_c}
Cw_selb2 selb2 vss {wire_c}
Cw_selb3 selb3 vss {wire_c}
Cw_selb4 selb4 vss {wire_c}
Cw_selb5 selb5 vss {wire_c}
Cw_selb6 selb6 vss {wire_c}
Cw_bank0 bank0 vss {1*wire_c}
Cw_bank1 bank1 vss {2*wire_c}
Cw_bank2 bank2 vss {4*wire_c}
Cw_bank3 bank3 vss {8*wire_c}
Cw_bank4 bank4 vss {16*wire_c}
Cw_bank5 bank5 vss {32*wire_c}
Cw_bank6 bank6 vss {64*wire_c}
.ends phase_trim
