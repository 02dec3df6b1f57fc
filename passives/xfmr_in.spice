.subckt xfmr_in p n sp sn ct gnd

* PRIMARY
lp1 p p1 268p
rp1 p1 q1 0.539 tc1=3.8e-3      ; TopMetal2, 6 um by 294 um
rap1 q1 pc 3.368
lap1 q1 pc 38.29p
lp2 pc p2 268p
rp2 p2 q2 0.539 tc1=3.8e-3
rap2 q2 n 3.368
lap2 q2 n 38.29p

* SECONDARY
ls1 sp s1 131.4p
rs1 s1 t1 0.301 tc1=3.8e-3      ; TopMetal2, 6 um by 164 um
ras1 t1 ct 1.603
las1 t1 ct 18.22p
ls2 ct s2 131.4p
rs2 s2 t2 0.301 tc1=3.8e-3
ras2 t2 sn 1.603
las2 t2 sn 18.22p

* COUPLING
kpp lp1 lp2 0.4114
kss ls1 ls2 0.4111
ka1 lp1 ls1 0.6683
ka2 lp2 ls2 0.6683
kb1 lp1 ls2 0.4832
kb2 lp2 ls1 0.4832

* WINDING CAPACITANCE
cw1 p sp 5f
cw2 n sn 5f
cg1 p gnd 5f
cg2 n gnd 5f
cg3 sp gnd 5f
cg4 sn gnd 5f
.ends xfmr_in
