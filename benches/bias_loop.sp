* unapa28 loop gain of the two pa_bias helper loops in TX
.include "../cells/unapa28.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/build/mos_nets.spice"

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref dc 100u
rref vcc iref 100meg

* MODE PINS, TX
vdrv a_drv 0 {vddd}
vout a_out 0 {vddd}
vsw a_sw 0 {vddd}
vtest a_test 0 0
xbdrv en_drv a_drv vddd 0 sg13g2_buf_1
xbout en_out a_out vddd 0 sg13g2_buf_1
xbsw sw_on a_sw vddd 0 sg13g2_buf_1
xbtest test_en a_test vddd 0 sg13g2_buf_1

* CORE, NO DRIVE
* The two centre-tap supply pins are tied to vcc, as every deck that saves the lv MOS
* nets places the core alike. The ties are 1 mohm: with 0 V sources there, KLU found
* no operating point for the power deck at ss_hot.
rtdrv vcc vcc_drv 1m
rtout vcc vcc_out 1m
xcore rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en cmp_lo cmp_hi clk
+ vcc vcc_drv vcc_out vddd 0 unapa28_core
rinp rfin_p 0 50
rinn rfin_n 0 50
rant ant 0 50
rlna rxo 0 50

* LOOP BREAKS
* Each loop is broken at the reference base, behind its 5 kohm base resistor. The 1 F
* capacitor leaves the operating point alone and forces the base in AC. The base resistor
* then loads vb in AC, which moves the low-frequency loop gain by a few percent and the
* crossover by less, because vb is far below 5 kohm there.
cbrkd xcore.xbias_drv.qb injd 1
vinjd injd 0 dc 0 ac 0
cbrko xcore.xbias_out.qb injo 1
vinjo injo 0 dc 0 ac 0

* The extra nodes of the breaks slow the operating point at -40 C, and a transient
* fallback would leave the 1 F capacitors uncharged, so DC gets more iterations.
.options itl1=500

.control
op
set wr_singlescale
wrdata bias_op.dat v(xcore.vb_drv) v(xcore.xbias_drv.qb) v(xcore.vb_out) v(xcore.xbias_out.qb)
wrdata mos_nets.dat $mos_nets

alter vinjd ac=1
ac dec 40 1k 10g
let tdrv = -v(xcore.vb_drv)/v(xcore.xbias_drv.qb)
alter vinjd ac=0
alter vinjo ac=1
ac dec 40 1k 10g
let tout = -v(xcore.vb_out)/v(xcore.xbias_out.qb)
wrdata loop.dat ac1.tdrv tout
.endc
.end
