* unapa28 S-parameters in TX
.include "../cells/unapa28.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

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
xcore rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en cmp_lo cmp_hi clk
+ vcc vcc vcc vddd 0 unapa28_core

* PORTS AND LOADS
* The input port floats, so the two 10 kohm resistors only give the input its DC level.
vrfin rfin_p rfin_n dc 0 ac 1 portnum 1 z0 100
rcmp rfin_p 0 10k
rcmn rfin_n 0 10k
vant ant 0 dc 0 ac 1 portnum 2 z0 50
rlna rxo 0 50

.control
op
set wr_singlescale
* lv MOS nets, written by benches/mos_nets.py --update
wrdata sp_tx_op.dat v(clk) v(cmp_hi) v(cmp_lo) v(rxo) v(test_en) v(vcc)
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
sp lin 237 1g 60g
wrdata sp_tx.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc
