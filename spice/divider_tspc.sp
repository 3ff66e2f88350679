* divider_tspc: true single-phase clock divide-by-2
.subckt divider_tspc clk q qb vdd vss
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9

* input stage, x = not z while clk is low
* After a rising edge that finds x high, z rises late behind the keeper's gate fin on y. With one lvt fin
* on Nn1, x was still 83 to 87 mV off ground 30 ps into a 160 ps phase at ss, 125 C and 0.665 V (the c1
* divider and stage 2 of the phase monitor). Two lvt fins turned Nn2 off before y was down at ff, 125 C
* (53 mV with Np3 shifted), so Nn1 has two rvt fins.
Np1 s1 z vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ lvt, with p2 it keeps x from charging through the 320 ps high phase of the last divider at ss 125 C
Np2 x clk s1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ series pair sized with p1 to charge x in the 80 ps low phase at 6.25 GHz
Nn1 x z vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ two rvt fins, see above
Cw1 s1 vss {wire_c}
Cw2 x vss {wire_c}

* precharge stage, y = not x while clk is high
Np3 y clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ precharges y in the low phase
Nn2 y x s2 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ four fins for the two-stage z rise that sets the later c3 edge; lvt so a held-high y does not leak away at ss 125 C
Nn3 s2 clk vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ slvt clocked foot, starts the y discharge on the clock edge
Cw3 y vss {wire_c}
Cw4 s2 vss {wire_c}

* keeper on x
* Once z falls in the high phase nothing drives x low, and at ff, 125 C and 0.665 V a leaky p2 lifts
* it past the droop budget in the 320 ps phase of the word-clock divider. y is x inverted while clk is
* high, and returning through the clocked foot s2 keeps the keeper from fighting p1 and p2 in the low phase.
Nnk x y s2 vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one rvt fin, as it only fights a high x for the few ps that y takes to fall after a rising edge

* output stage, z = not y while clk is high, held while clk is low
Np4 z y vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim} $ six fins for the z rise; lvt so a held-low z does not charge up in the 320 ps low phase
Nn4 z clk s3 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ clocked device next to z, so the precharge of y cannot share z with s3
Nn5 s3 y vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ stack to match p4; lvt keeps z from leaking away in the 320 ps low phase at ss
Cw5 z vss {wire_c}
Cw6 s3 vss {wire_c}

* outputs, q follows z
Nn6 zb z vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ drives the q inverter
Np6 zb z vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ drives the q inverter
Nn7 q zb vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ drives one clock_buffer input (13 fins)
Np7 q zb vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ drives one clock_buffer input (13 fins)
Nn8 qb z vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ drives one clock_buffer input (13 fins); one stage from z, so qb leads q by about 3 ps
Np8 qb z vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim} $ drives one clock_buffer input (13 fins); one stage from z, so qb leads q by about 3 ps
Cw7 zb vss {wire_c}
Cw8 q vss {wire_c}
Cw9 qb vss {wire_c}
.ends divider_tspc
