* unapa28 loop gain of the two pa_bias helper loops in TX
.include "../cells/unapa28.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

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
xcore rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en cmp_lo cmp_hi clk
+ vcc vcc vcc vddd 0 unapa28_core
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
* lv MOS nets, written by benches/mos_nets.py --update
wrdata mos_nets.dat v(clk) v(cmp_hi) v(cmp_lo) v(rxo) v(test_en) v(vcc)
+ v(vddd) v(xcore.i_drv) v(xcore.i_osc) v(xcore.i_out) v(xcore.xbias_drv.gk) v(xcore.xbias_drv.kb)
+ v(xcore.xbias_out.gk) v(xcore.xbias_out.kb) v(xcore.xosc.gn) v(xcore.xosc.gp) v(xcore.xosc.na1) v(xcore.xosc.sn1)
+ v(xcore.xosc.sn2) v(xcore.xosc.sn3) v(xcore.xosc.sn4) v(xcore.xosc.sn5) v(xcore.xosc.sp1) v(xcore.xosc.sp2)
+ v(xcore.xosc.sp3) v(xcore.xosc.sp4) v(xcore.xosc.sp5) v(xcore.xosc.x1) v(xcore.xosc.x2) v(xcore.xosc.x3)
+ v(xcore.xosc.x4) v(xcore.xosc.x5) v(xcore.xosc.y1) v(xcore.xref.cutd) v(xcore.xref.cuto) v(xcore.xref.gd)
+ v(xcore.xref.go) v(xcore.xref.pgd) v(xcore.xref.pgo) v(xcore.xref.vhalf) v(xcore.xref.xd) v(xcore.xref.xo)
+ v(xcore.xsw.gate) v(xcore.xwin.cs_hi) v(xcore.xwin.cs_lo) v(xcore.xwin.ct_hi) v(xcore.xwin.ct_lo) v(xcore.xwin.ds3_hi)
+ v(xcore.xwin.ds3_lo) v(xcore.xwin.dt3_hi) v(xcore.xwin.dt3_lo) v(xcore.xwin.enb) v(xcore.xwin.enbuf) v(xcore.xwin.g)
+ v(xcore.xwin.mr_hi) v(xcore.xwin.mr_lo) v(xcore.xwin.out_hi) v(xcore.xwin.out_lo) v(xcore.xwin.outb_hi) v(xcore.xwin.outb_lo)
+ v(xcore.xwin.s3_hi) v(xcore.xwin.s3_lo) v(xcore.xwin.vsw)
* end of lv MOS nets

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
