.subckt le_line e_p e_n gnd
lp e_p np 164.7p
rp np qp 0.1315 tc1=3.8e-3      ; TopMetal2, 20 um by 239 um
rap qp gnd 2.328
lap qp gnd 26.47p
ln e_n nn 164.7p
rn nn qn 0.1315 tc1=3.8e-3
ran qn gnd 2.328
lan qn gnd 26.47p
cp e_p gnd 2f
cn e_n gnd 2f
.ends le_line
