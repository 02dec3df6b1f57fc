.subckt xfmr_in p n sp sn ct gnd

* PRIMARY
lp1 p p1 168.8p
rp1 p1 q1 0.539 tc1=3.8e-3      ; TopMetal2, 6 um by 294 um
rap1 q1 pc 2.122
lap1 q1 pc 24.12p
lp2 pc p2 168.8p
rp2 p2 q2 0.539 tc1=3.8e-3
rap2 q2 n 2.122
lap2 q2 n 24.12p

* SECONDARY
ls1 sp s1 162.9p
rs1 s1 t1 0.301 tc1=3.8e-3      ; TopMetal2, 6 um by 164 um
ras1 t1 ct 1.988
las1 t1 ct 22.59p
ls2 ct s2 162.9p
rs2 s2 t2 0.301 tc1=3.8e-3
ras2 t2 sn 1.988
las2 t2 sn 22.59p

* COUPLING
kpp lp1 lp2 0.4114
kss ls1 ls2 0.4111
ka1 lp1 ls1 0.6817
ka2 lp2 ls2 0.6817
kb1 lp1 ls2 0.4929
kb2 lp2 ls1 0.4929

* WINDING CAPACITANCE
cw1 p sp 5f
cw2 n sn 5f
cg1 p gnd 5f
cg2 n gnd 5f
cg3 sp gnd 5f
cg4 sn gnd 5f
.ends xfmr_in
