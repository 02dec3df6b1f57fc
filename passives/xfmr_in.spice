.subckt xfmr_in p n sp sn ct gnd

* PRIMARY
lp1 p p1 275.7p
rp1 p1 pc 3.234
lp2 pc p2 275.7p
rp2 p2 n 3.234

* SECONDARY
ls1 sp s1 135p
rs1 s1 ct 1.583
ls2 ct s2 135p
rs2 s2 sn 1.583

* COUPLING
kpp lp1 lp2 0.4
kss ls1 ls2 0.4
ka1 lp1 ls1 0.6500
ka2 lp2 ls2 0.6500
kb1 lp1 ls2 0.4700
kb2 lp2 ls1 0.4700

* WINDING CAPACITANCE
cw1 p sp 5f
cw2 n sn 5f
cg1 p gnd 5f
cg2 n gnd 5f
cg3 sp gnd 5f
cg4 sn gnd 5f
.ends xfmr_in
