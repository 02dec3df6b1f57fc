.subckt le_line e_p e_n gnd
lp e_p np 184.1p
rp np qp 0.1435 tc1=3.8e-3      ; TopMetal2, 20 um by 261 um
rap qp gnd 2.606
lap qp gnd 29.63p
ln e_n nn 184.1p
rn nn qn 0.1435 tc1=3.8e-3
ran qn gnd 2.606
lan qn gnd 29.63p
cp e_p gnd 2f
cn e_n gnd 2f
.ends le_line
