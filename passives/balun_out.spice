.subckt balun_out p n pct ant gnd

* PRIMARY
lp1 p p1 492.9p
rp1 p1 pct 5.781
lp2 pct p2 492.9p
rp2 p2 n 5.781

* SECONDARY
ls1 ant s1 133.9p
rs1 s1 sc 1.571
ls2 sc s2 133.9p
rs2 s2 gnd 1.571

* COUPLING
kpp lp1 lp2 0.4
kss ls1 ls2 0.4
ka1 lp1 ls1 0.6500
ka2 lp2 ls2 0.6500
kb1 lp1 ls2 0.4700
kb2 lp2 ls1 0.4700

* WINDING CAPACITANCE
cw1 p ant 6f
cw2 n gnd 6f
cg1 p gnd 6f
cg2 n gnd 6f
cg3 ant gnd 6f
.ends balun_out
