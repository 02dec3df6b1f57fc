.subckt lambda4 ant rxo
l1 ant n1 280p
r1 n1 rxo 3.284
.ends lambda4
