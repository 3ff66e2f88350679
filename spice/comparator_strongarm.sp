* comparator_strongarm: StrongARM comparator with offset trim, for the impedance calibration
.subckt comparator_strongarm inp inn short trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk outp outn vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
.param rtrim=40k rswitch=365

* input select
Nnshortb shortb short vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, drives four pass-gate fins
Npshortb shortb short vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ static, drives four pass-gate fins
Nnpass_p inp shortb gp vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ slvt because the inputs sit at vdd/2; two fins give about 3 kohm, 60 ps with Cgp
Nppass_p inp short gp vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ as the NMOS half
Nnshort_p inn short gp vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ same as the inp pass gate, so gp sees the same resistance in both modes
Npshort_p inn shortb gp vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ as the NMOS half
Nnpass_n inn vdd gn vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ always on, gives gn the same resistance and junctions as gp
Nppass_n inn vss gn vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ always on, as the NMOS half
Cgp gp vss {20f*cspread} $ holds the tail kick on the pair gates to about 13 mV
Cgn gn vss {20f*cspread} $ as Cgp
Cw_shortb shortb vss {wire_c}
Cw_gp gp vss {wire_c}
Cw_gn gn vss {wire_c}

* trim ladders
* Two R-2R ladders move trimp and trimn in opposite directions about vdd/2. The trimn ladder takes the
* complement of the code and its end leg goes to vdd, which adds one LSB, so the two sides are equal at
* code 64 and their common mode stays at vdd/2 for every code.
Nnbar0 bar0 trim0 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ about 370 ohm on, under 0.5% of a leg; rswitch takes it out of the leg resistor
Npbar0 bar0 trim0 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ same on resistance as the NMOS at tt
Nntrue0 true0 bar0 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as the bar inverter
Nptrue0 true0 bar0 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as the bar inverter
Nnbar1 bar1 trim1 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Npbar1 bar1 trim1 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nntrue1 true1 bar1 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Nptrue1 true1 bar1 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nnbar2 bar2 trim2 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Npbar2 bar2 trim2 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nntrue2 true2 bar2 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Nptrue2 true2 bar2 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nnbar3 bar3 trim3 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Npbar3 bar3 trim3 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nntrue3 true3 bar3 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Nptrue3 true3 bar3 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nnbar4 bar4 trim4 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Npbar4 bar4 trim4 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nntrue4 true4 bar4 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Nptrue4 true4 bar4 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nnbar5 bar5 trim5 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Npbar5 bar5 trim5 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nntrue5 true5 bar5 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Nptrue5 true5 bar5 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nnbar6 bar6 trim6 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Npbar6 bar6 trim6 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Nntrue6 true6 bar6 vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as bit 0
Nptrue6 true6 bar6 vdd vdd pmos_rvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+end_perim} pdej={22*fin_perim+end_perim} $ as bit 0
Rlegp0 true0 rungp0 {2*rtrim*rspread-rswitch} $ 2R less the inverter's on resistance at tt
Rlegp1 true1 rungp1 {2*rtrim*rspread-rswitch}
Rlegp2 true2 rungp2 {2*rtrim*rspread-rswitch}
Rlegp3 true3 rungp3 {2*rtrim*rspread-rswitch}
Rlegp4 true4 rungp4 {2*rtrim*rspread-rswitch}
Rlegp5 true5 rungp5 {2*rtrim*rspread-rswitch}
Rlegp6 true6 trimp {2*rtrim*rspread-rswitch}
Rendp rungp0 vss {2*rtrim*rspread} $ no inverter in the end leg
Rrungp0 rungp0 rungp1 {rtrim*rspread} $ 40 kohm: 60 ps differential settling on the trim nodes, about 15 uA through both ladders
Rrungp1 rungp1 rungp2 {rtrim*rspread}
Rrungp2 rungp2 rungp3 {rtrim*rspread}
Rrungp3 rungp3 rungp4 {rtrim*rspread}
Rrungp4 rungp4 rungp5 {rtrim*rspread}
Rrungp5 rungp5 trimp {rtrim*rspread}
Rlegn0 bar0 rungn0 {2*rtrim*rspread-rswitch}
Rlegn1 bar1 rungn1 {2*rtrim*rspread-rswitch}
Rlegn2 bar2 rungn2 {2*rtrim*rspread-rswitch}
Rlegn3 bar3 rungn3 {2*rtrim*rspread-rswitch}
Rlegn4 bar4 rungn4 {2*rtrim*rspread-rswitch}
Rlegn5 bar5 rungn5 {2*rtrim*rspread-rswitch}
Rlegn6 bar6 trimn {2*rtrim*rspread-rswitch}
Rendn rungn0 vdd {2*rtrim*rspread} $ to vdd: one LSB more, so trimn equals trimp at code 64
Rrungn0 rungn0 rungn1 {rtrim*rspread}
Rrungn1 rungn1 rungn2 {rtrim*rspread}
Rrungn2 rungn2 rungn3 {rtrim*rspread}
Rrungn3 rungn3 rungn4 {rtrim*rspread}
Rrungn4 rungn4 rungn5 {rtrim*rspread}
Rrungn5 rungn5 trimn {rtrim*rspread}
Rdivide trimp trimn {0.3*rtrim*rspread} $ about 1.4 mV a code across the trim pair, 0.75 mV at the input at tt
Ctrimp trimp vss {10f*cspread} $ 10 fF for 16 fins, the ratio of Cgp to the input pair, so both pairs take the same tail kick
Ctrimn trimn vss {10f*cspread} $ as Ctrimp
Cw_bar0 bar0 vss {wire_c}
Cw_bar1 bar1 vss {wire_c}
Cw_bar2 bar2 vss {wire_c}
Cw_bar3 bar3 vss {wire_c}
Cw_bar4 bar4 vss {wire_c}
Cw_bar5 bar5 vss {wire_c}
Cw_bar6 bar6 vss {wire_c}
Cw_true0 true0 vss {wire_c}
Cw_true1 true1 vss {wire_c}
Cw_true2 true2 vss {wire_c}
Cw_true3 true3 vss {wire_c}
Cw_true4 true4 vss {wire_c}
Cw_true5 true5 vss {wire_c}
Cw_true6 true6 vss {wire_c}
Cw_rungp0 rungp0 vss {wire_c}
Cw_rungp1 rungp1 vss {wire_c}
Cw_rungp2 rungp2 vss {wire_c}
Cw_rungp3 rungp3 vss {wire_c}
Cw_rungp4 rungp4 vss {wire_c}
Cw_rungp5 rungp5 vss {wire_c}
Cw_rungn0 rungn0 vss {wire_c}
Cw_rungn1 rungn1 vss {wire_c}
Cw_rungn2 rungn2 vss {wire_c}
Cw_rungn3 rungn3 vss {wire_c}
Cw_rungn4 rungn4 vss {wire_c}
Cw_rungn5 rungn5 vss {wire_c}
Cw_trimp trimp vss {wire_c}
Cw_trimn trimn vss {wire_c}

* StrongARM core, evaluates while clk is high
Nntail tail clk vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ settles the decision within 100 ps at ss
Nnin_p dinp gp tail vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim} $ lvt for headroom at 0.33 V; 32 fins put the pair's offset sigma at 7.5 mV, 4 sigma well inside the trim range
Nnin_n dinn gn tail vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim} $ as Nnin_p
Nntrim_p dinp trimp tail vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ half the input pair, same flavour and common mode, so the trim gain tracks over corners
Nntrim_n dinn trimn tail vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ as Nntrim_p
Nnlatch_p latn latp dinp vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ a quarter of the input pair, so its mismatch is divided by the pair gain
Nnlatch_n latp latn dinn vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim} $ as Nnlatch_p
Nplatch_p latn latp vdd vdd pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ regenerates and restores latn to vdd
Nplatch_n latp latn vdd vdd pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ as Nplatch_p
Npreset_latn latn clk vdd vdd pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ restores latn well inside the low phase
Npreset_latp latp clk vdd vdd pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ as Npreset_latn
Npreset_dinp dinp clk vdd vdd pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ clears the last decision from the pair drains
Npreset_dinn dinn clk vdd vdd pmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ as Npreset_dinp
Cw_tail tail vss {wire_c}
Cw_dinp dinp vss {wire_c}
Cw_dinn dinn vss {wire_c}
Cw_latp latp vss {wire_c}
Cw_latn latn vss {wire_c}

* set-reset latch, holds the decision through the precharge
* latn and latp drive equal inverters, not the NOR gates, so their load does not depend on the state
* the latch holds.
Nnbuf_p setp latn vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ small, equal load on latn and latp
Npbuf_p setp latn vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ as the NMOS
Nnbuf_n setn latp vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ as Nnbuf_p
Npbuf_n setn latp vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ as the NMOS
Nnsetn outn setp vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ NOR gate, drives one logic input and the other NOR
Nnholdn outn outp vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ NOR gate
Npsetn stackn setp vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ NOR gate
Npholdn outn outp stackn vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ NOR gate
Nnsetp outp setn vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ NOR gate, drives one logic input and the other NOR
Nnholdp outp outn vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ NOR gate
Npsetp stackp setn vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ NOR gate
Npholdp outp outn stackp vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ NOR gate
Cw_setp setp vss {wire_c}
Cw_setn setn vss {wire_c}
Cw_stackp stackp vss {wire_c}
Cw_stackn stackn vss {wire_c}
Cw_outp outp vss {wire_c}
Cw_outn outn vss {wire_c}
.ends comparator_strongarm
