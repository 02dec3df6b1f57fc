.subckt lambda4 ant rxo
l1 ant n1 271.7p
r1 n1 n2 0.350 tc1=3.8e-3       ; TopMetal2, 10 um by 318 um
ra1 n2 rxo 3.668
la1 n2 rxo 41.69p
.ends lambda4
