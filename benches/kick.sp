* unapa28 supply-step kick in TX with no drive
.include "../cells/unapa28.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/build/mos_nets.spice"

* SUPPLY STEP
* 100 mV up to the corner's vdd at 0.5 ns, fed to the three supply pins through separate
* package models, each with a damped decoupling capacitor at the pin.
vsup sup 0 pwl(0 {vdd - 0.1} 0.5n {vdd - 0.1} 0.55n {vdd})
lpkg sup pkg 0.3n
rpkg pkg vcc 0.1
cdec vcc dec 20p
rdec dec 0 0.5
lpkgd sup pkgd 0.3n
rpkgd pkgd vcc_drv 0.1
cdecd vcc_drv decd 20p
rdecd decd 0 0.5
lpkgo sup pkgo 0.3n
rpkgo pkgo vcc_out 0.1
cdeco vcc_out deco 20p
rdeco deco 0 0.5
vddd vddd 0 {vddd}
iref vcc iref dc 100u
rref vcc iref 10meg

* MODE PINS, TX
vdrv a_drv 0 {vddd}
vout a_out 0 {vddd}
vsw a_sw 0 {vddd}
vtest a_test 0 0
xbdrv en_drv a_drv vddd 0 sg13g2_buf_1
xbout en_out a_out vddd 0 sg13g2_buf_1
xbsw sw_on a_sw vddd 0 sg13g2_buf_1
xbtest test_en a_test vddd 0 sg13g2_buf_1

* CORE
xcore rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en cmp_lo cmp_hi clk
+ vcc vcc_drv vcc_out vddd 0 unapa28_core

* INPUT, A 1 MV STEP ON ONE SIDE
* A 100 ohm source whose centre-tapped winding returns the common mode through its tap
* lead, so that the input's common mode sees a reactance rather than 25 ohm.
vkp srcp rfin_p pwl(0 0 0.5n 0 0.52n 1m)
rsrc srcp rfin_n 100
lsrcp srcp tap 2n
lsrcn tap rfin_n 2n
ksrc lsrcp lsrcn 0.99
ltap tap tapr 0.2n
rtap tapr 0 1

* LOADS
rant ant 0 50
rlna rxo 0 50

* KLU factors the extracted core's matrix in half the time of the default solver. Under
* KLU the operating point at tt found no solution in gmin or source stepping once
* drv_feed's PMOS was in; 1 pS from every node to ground (rshunt) lets dynamic gmin
* stepping finish, with vcc, vcc_drv, the tap and the PMOS gate at the values that the
* default solver finds without shunts (six digits, scratch operating points).
.options klu rshunt=1e12
.control
save $mos_nets
save v(ant) v(xcore.b1_p) v(xcore.b1_n) v(xcore.c1_p) v(xcore.c1_n) v(xcore.c2_p) v(xcore.c2_n)
tran 1p 200n 0 4p
set wr_singlescale
wrdata kick.dat v(ant) v(xcore.b1_p) v(xcore.b1_n) v(xcore.c1_p) v(xcore.c1_n) v(xcore.c2_p) v(xcore.c2_n)
wrdata kick_mos.dat $mos_nets
.endc
