* Tiny cells for the fin count

.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=3 $ nfin=99 in a comment is not counted
Cw y vss 0.15f
.ends inv

.subckt leg a y vdd vss
.param cells=1 pullup=0
.if (pullup == 1)
Np y a vdd vdd pmos_lvt l=20n nfin={4*cells}
.else
Nn y a vss vss nmos_lvt l=20n nfin={6*cells}
.endif
.ends leg

.subckt top a y vdd vss
x1 a b vdd vss inv
x2 b c vdd vss inv
x3 c y vdd vss leg cells=3
Nk y a vss vss nmos_lvt l=20n nfin=1
.ends top
