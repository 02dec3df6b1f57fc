* unapa28 quiescent power in TX and stage currents in RX
.include "../cells/unapa28.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/build/mos_nets.spice"

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vmdrv vcc vcc_drv 0                           ; driver collectors, through the xfmr_is centre tap
vmout vcc vcc_out 0                           ; output collectors, through the balun centre tap
iref vcc iref dc 100u
rref vcc iref 100meg

* MODE PINS
* TX to 3 us, RX from 3 to 7 us, then TX again to check the turn-on.
vdrv a_drv 0 pwl(0 {vddd} 3u {vddd} 3.00005u 0 7u 0 7.00005u {vddd})
vout a_out 0 pwl(0 {vddd} 3u {vddd} 3.00005u 0 7u 0 7.00005u {vddd})
vsw a_sw 0 pwl(0 {vddd} 3u {vddd} 3.00005u 0 7u 0 7.00005u {vddd})
vtest a_test 0 0
xbdrv en_drv a_drv vddd 0 sg13g2_buf_1
xbout en_out a_out vddd 0 sg13g2_buf_1
xbsw sw_on a_sw vddd 0 sg13g2_buf_1
xbtest test_en a_test vddd 0 sg13g2_buf_1

* CORE, NO DRIVE
xcore rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en cmp_lo cmp_hi clk
+ vcc vcc_drv vcc_out vddd 0 unapa28_core
rinp rfin_p 0 50
rinn rfin_n 0 50
rant ant 0 50
rlna rxo 0 50

.options method=gear
.control
tran 1n 9u
let pvcc = -v(vcc)*i(vcc)
let pvddd = -v(vddd)*i(vddd)
let ibase = i(l.xcore.xin.ls2) - i(l.xcore.xin.ls1)
let vce = max(v(xcore.c1_p) - v(xcore.xdrv.ep1), v(xcore.c1_n) - v(xcore.xdrv.en1))
let vcb = max(v(xcore.c1_p) - v(xcore.b1_p), v(xcore.c1_n) - v(xcore.b1_n))

* TX
meas tran pcc_tx avg pvcc from=2.5u to=2.9u
meas tran pdd_tx avg pvddd from=2.5u to=2.9u
meas tran ib_tx avg ibase from=2.5u to=2.9u
meas tran vce_tx max vce from=0.5u to=2.9u
meas tran vcb_tx max vcb from=0.5u to=2.9u
let pdc_mw = 1000*(pcc_tx + pdd_tx)
let ib_drv_ua = 1e6*ib_tx
echo "pdc_mw = $&pdc_mw"
echo "ib_drv_ua = $&ib_drv_ua"
echo "vce_drv_tx_max_v = $&vce_tx"
echo "vcb_drv_tx_max_v = $&vcb_tx"

* RX
meas tran idrv_rx avg i(vmdrv) from=6.5u to=6.9u
meas tran iout_rx avg i(vmout) from=6.5u to=6.9u
meas tran icc_rx avg i(vcc) from=6.5u to=6.9u
meas tran ib_rx avg ibase from=6.5u to=6.9u
meas tran vce_rx max vce from=3u to=7u
meas tran vcb_rx max vcb from=3u to=7u
let idrv_rx_pct = 100*idrv_rx/6e-3
let iout_rx_pct = 100*iout_rx/12e-3
let irx_ma = -1000*icc_rx
let ib_drv_rx_ua = 1e6*ib_rx
echo "idrv_rx_pct = $&idrv_rx_pct"
echo "iout_rx_pct = $&iout_rx_pct"
echo "irx_ma = $&irx_ma"
echo "ib_drv_rx_ua = $&ib_drv_rx_ua"
echo "vce_drv_rx_max_v = $&vce_rx"
echo "vcb_drv_rx_max_v = $&vcb_rx"

set wr_singlescale
wrdata mos_nets.dat $mos_nets
.endc
.end
