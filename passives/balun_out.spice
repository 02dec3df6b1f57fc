.subckt balun_out p n pct ant gnd

* PRIMARY
lp1 p p1 388.0p
rp1 p1 q1 0.4686 tc1=3.8e-3     ; TopMetal2, 10 um by 426 um
rap1 q1 pct 5.279
lap1 q1 pct 60.01p
lp2 pct p2 388.0p
rp2 p2 q2 0.4686 tc1=3.8e-3
rap2 q2 n 5.279
lap2 q2 n 60.01p

* SECONDARY
ls1 ant s1 130p
rs1 s1 t1 0.193 tc1=3.8e-3      ; TopMetal2, 10 um by 176 um
ras1 t1 sc 1.722
las1 t1 sc 19.57p
ls2 sc s2 130p
rs2 s2 t2 0.193 tc1=3.8e-3
ras2 t2 gnd 1.722
las2 t2 gnd 19.57p

* COUPLING
kpp lp1 lp2 0.4124
kss ls1 ls2 0.412
ka1 lp1 ls1 0.6699
ka2 lp2 ls2 0.6699
kb1 lp1 ls2 0.4844
kb2 lp2 ls1 0.4844

* WINDING CAPACITANCE
cw1 p ant 6f
cw2 n gnd 6f
cg1 p gnd 6f
cg2 n gnd 6f
cg3 ant gnd 6f
.ends balun_out
