.subckt le_line e_p e_n gnd
lp e_p np 93.04p
rp np qp 0.08415 tc1=3.8e-3     ; TopMetal2, 20 um by 153 um
rap qp gnd 1.302
lap qp gnd 14.80p
ln e_n nn 93.04p
rn nn qn 0.08415 tc1=3.8e-3
ran qn gnd 1.302
lan qn gnd 14.80p
cp e_p gnd 2f
cn e_n gnd 2f
.ends le_line
