.subckt xfmr_is p n pct sp sn sct gnd

* PRIMARY
lp1 p p1 607.1p
rp1 p1 pct 7.121
lp2 pct p2 607.1p
rp2 p2 n 7.121

* SECONDARY
ls1 sp s1 328.6p
rs1 s1 sct 3.854
ls2 sct s2 328.6p
rs2 s2 sn 3.854

* COUPLING
kpp lp1 lp2 0.4
kss ls1 ls2 0.4
ka1 lp1 ls1 0.5100
ka2 lp2 ls2 0.5100
kb1 lp1 ls2 0.3300
kb2 lp2 ls1 0.3300

* WINDING CAPACITANCE
cw1 p sp 5f
cw2 n sn 5f
cg1 p gnd 5f
cg2 n gnd 5f
cg3 sp gnd 5f
cg4 sn gnd 5f
.ends xfmr_is
