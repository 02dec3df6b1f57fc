.subckt le_line e_p e_n gnd
lp e_p np 170p
rp np gnd 1.994
ln e_n nn 170p
rn nn gnd 1.994
cp e_p gnd 2f
cn e_n gnd 2f
.ends le_line
