* unapa28 S-parameters in TX
.include "../cells/unapa28.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/build/mos_nets.spice"

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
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
* The two centre-tap supply pins are tied to vcc, as every deck that saves the lv MOS
* nets places the core alike. The ties are 1 mohm: with 0 V sources there, KLU found
* no operating point for the power deck at ss_hot.
rtdrv vcc vcc_drv 1m
rtout vcc vcc_out 1m
xcore rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en cmp_lo cmp_hi clk
+ vcc vcc_drv vcc_out vddd 0 unapa28_core

* PORTS AND LOADS
* Each input pin is a 50 ohm port of its own, so that post_sp.py reads the input's
* common mode as well as its differential mode.
vrfp rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vrfn rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vant ant 0 dc 0 ac 1 portnum 3 z0 50
rlna rxo 0 50

.control
op
set wr_singlescale
wrdata sp_tx_op.dat $mos_nets
sp lin 237 1g 60g
wrdata sp_tx.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
