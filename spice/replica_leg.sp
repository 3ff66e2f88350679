* replica_leg: one driver leg with its series resistor, for impedance calibration
.subckt replica_leg code0 code1 code2 code3 code4 code5 code6 half node vdd vss
* pullup=1 gives the pull-up leg, pullup=0 the pull-down leg
.param pullup=0
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
.param rseries=300 rbase_pu=1150 rbase_pd=1800 rfinger_pu=19000 rfinger_pd=21000

Rseries node leg {rseries*rspread} $ the cell's series resistor, with node where the pad would be
Cw_node node vss {wire_c}
Cw_leg leg vss {wire_c}
Cw_bank bank vss {wire_c}

.if (pullup == 1)

* code inverters, as in the cell
Nncode0 codeb0 code0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Npcode0 codeb0 code0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Nncode1 codeb1 code1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Npcode1 codeb1 code1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Nncode2 codeb2 code2 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Npcode2 codeb2 code2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Nncode3 codeb3 code3 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Npcode3 codeb3 code3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Nncode4 codeb4 code4 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Npcode4 codeb4 code4 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Nncode5 codeb5 code5 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Npcode5 codeb5 code5 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Nncode6 codeb6 code6 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Npcode6 codeb6 code6 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, as the cell's zpu inverter
Nnhalf halfb half vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, like the code inverters
Nphalf halfb half vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, like the code inverters
Cw_codeb0 codeb0 vss {wire_c}
Cw_codeb1 codeb1 vss {wire_c}
Cw_codeb2 codeb2 vss {wire_c}
Cw_codeb3 codeb3 vss {wire_c}
Cw_codeb4 codeb4 vss {wire_c}
Cw_codeb5 codeb5 vss {wire_c}
Cw_codeb6 codeb6 vss {wire_c}
Cw_halfb halfb vss {wire_c}

* switches and base resistor
* The other leg's switch is copied too, held off, because at ss and 125 C it leaks about 1.5 uA
* into the half, which put the replica up to 2.5% off the cell at low codes.
Nnswitch_off leg vss vss vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim} $ the cell's pull-down switch, held off
Npswitch leg vss bank vdd pmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim} $ the cell's pull-up switch, gate tied on
Rbase bank vdd {rbase_pu*rspread} $ the cell's base resistor

* binary fingers, each with its ballast
Rfinger0 bank finger0 {rfinger_pu/1*rspread} $ ballast of weight 1
Npfinger0 finger0 codeb0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ weight 1
Rfinger1 bank finger1 {rfinger_pu/2*rspread} $ ballast of weight 2
Npfinger1 finger1 codeb1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ weight 2
Rfinger2 bank finger2 {rfinger_pu/4*rspread} $ ballast of weight 4
Npfinger2 finger2 codeb2 vdd vdd pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ weight 4
Rfinger3 bank finger3 {rfinger_pu/8*rspread} $ ballast of weight 8
Npfinger3 finger3 codeb3 vdd vdd pmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ weight 8
Rfinger4 bank finger4 {rfinger_pu/16*rspread} $ ballast of weight 16
Npfinger4 finger4 codeb4 vdd vdd pmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ weight 16
Rfinger5 bank finger5 {rfinger_pu/32*rspread} $ ballast of weight 32
Npfinger5 finger5 codeb5 vdd vdd pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim} $ weight 32
Rfinger6 bank finger6 {rfinger_pu/64*rspread} $ ballast of weight 64
Npfinger6 finger6 codeb6 vdd vdd pmos_rvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim} $ weight 64

* half-weight finger: twice the unit ballast and two unit fins in series, so both parts of the
* unit finger's resistance double and the weight stays 0.5 over corners. Only the upper fin is
* switched, because a node between two off fins has no operating point at ff and -40 C.
Rfinger_half bank finger_half {2*rfinger_pu*rspread} $ twice the unit ballast
Npfinger_half finger_half halfb half_stack vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ upper unit fin of the stack
Npfinger_half_low half_stack vss vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ lower unit fin of the stack, held on

.else

* switches and base resistor, with the other leg's switch held off as in the pull-up leg
Npswitch_off leg vdd vdd vdd pmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim} $ the cell's pull-up switch, held off
Nnswitch leg vdd bank vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim} $ the cell's pull-down switch, gate tied on
Rbase bank vss {rbase_pd*rspread} $ the cell's base resistor

* binary fingers, each with its ballast, gated by the codes directly as zpd is in the cell
Rfinger0 bank finger0 {rfinger_pd/1*rspread} $ ballast of weight 1
Nnfinger0 finger0 code0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ weight 1
Rfinger1 bank finger1 {rfinger_pd/2*rspread} $ ballast of weight 2
Nnfinger1 finger1 code1 vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ weight 2
Rfinger2 bank finger2 {rfinger_pd/4*rspread} $ ballast of weight 4
Nnfinger2 finger2 code2 vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ weight 4
Rfinger3 bank finger3 {rfinger_pd/8*rspread} $ ballast of weight 8
Nnfinger3 finger3 code3 vss vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ weight 8
Rfinger4 bank finger4 {rfinger_pd/16*rspread} $ ballast of weight 16
Nnfinger4 finger4 code4 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ weight 16
Rfinger5 bank finger5 {rfinger_pd/32*rspread} $ ballast of weight 32
Nnfinger5 finger5 code5 vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim} $ weight 32
Rfinger6 bank finger6 {rfinger_pd/64*rspread} $ ballast of weight 64
Nnfinger6 finger6 code6 vss vss nmos_rvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim} $ weight 64

* half-weight finger, built as in the pull-up leg
Rfinger_half bank finger_half {2*rfinger_pd*rspread} $ twice the unit ballast
Nnfinger_half finger_half half half_stack vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ upper unit fin of the stack
Nnfinger_half_low half_stack vdd vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ lower unit fin of the stack, held on

.endif

Cw_finger0 finger0 vss {wire_c}
Cw_finger1 finger1 vss {wire_c}
Cw_finger2 finger2 vss {wire_c}
Cw_finger3 finger3 vss {wire_c}
Cw_finger4 finger4 vss {wire_c}
Cw_finger5 finger5 vss {wire_c}
Cw_finger6 finger6 vss {wire_c}
Cw_finger_half finger_half vss {wire_c}
Cw_half_stack half_stack vss {wire_c}
.ends replica_leg
