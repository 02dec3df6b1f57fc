.subckt xfmr_is p n pct sp sn sct gnd

* PRIMARY
lp1 p p1 588.7p
rp1 p1 q1 0.663 tc1=3.8e-3      ; TopMetal2, 10 um by 603 um
rap1 q1 pct 8.072
lap1 q1 pct 91.76p
lp2 pct p2 588.7p
rp2 p2 q2 0.663 tc1=3.8e-3
rap2 q2 n 8.072
lap2 q2 n 91.76p

* SECONDARY
ls1 sp s1 319.4p
rs1 s1 t1 0.624 tc1=3.8e-3      ; TopMetal2, 6 um by 340 um
ras1 t1 sct 4.038
las1 t1 sct 45.91p
ls2 sct s2 319.4p
rs2 s2 t2 0.624 tc1=3.8e-3
ras2 t2 sn 4.038
las2 t2 sn 45.91p

* COUPLING
kpp lp1 lp2 0.4125
kss ls1 ls2 0.4115
ka1 lp1 ls1 0.5253
ka2 lp2 ls2 0.5253
kb1 lp1 ls2 0.3399
kb2 lp2 ls1 0.3399

* WINDING CAPACITANCE
cw1 p sp 5f
cw2 n sn 5f
cg1 p gnd 5f
cg2 n gnd 5f
cg3 sp gnd 5f
cg4 sn gnd 5f
.ends xfmr_is
