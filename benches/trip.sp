* unapa28 window-comparator trip points, each stage swept alone through both edges
.include "../cells/unapa28.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vmdrv vcc vcc_drv 0                           ; driver collector current, through the xfmr_is centre tap
vmout vcc vcc_out 0                           ; output-stage collector current, through the balun centre tap
iref vcc iref dc 100u

* MODE PINS
* Test mode with the driver alone. The output stage is swept after the pins are altered.
vdrv a_drv 0 {vddd}
vout a_out 0 0
vsw a_sw 0 {vddd}
vtest a_test 0 {vddd}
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

* STAGE CURRENT SWEEP
* Current added at a pa_bias input moves its stage alone and leaves i_win, and so the
* thresholds, where they are.
iadd_drv 0 xcore.i_drv dc 0
iadd_out 0 xcore.i_out dc 0

.options method=gear
.control
save i(vmdrv) i(vmout) v(cmp_lo) v(cmp_hi) v(vddd)
op
let half = v(vddd)/2
let full = v(vddd)
set half_value = "$&half"
set vddd_value = "$&full"

* A coarse sweep finds each flip and a fine one resolves it, because the comparator
* output moves from rail to rail within a few tenths of a percent of current. The
* replica current comes from an operating point at each flip. ngspice 45 reads freed
* memory when one analysis follows another in a control block (valgrind shows it, and
* the output-stage sweep came out 2.5 % off), so every analysis starts from reset, and
* the pins and windows are kept in variables across it.

* DRIVER
reset
dc iadd_drv -50u 50u 1u
meas dc at_drv_lo when v(cmp_lo)=$half_value rise=1
meas dc at_drv_hi when v(cmp_hi)=$half_value rise=1
let edge = at_drv_lo - 1u
set lo_start = "$&edge"
let edge = at_drv_lo + 1u
set lo_stop = "$&edge"
let edge = at_drv_hi - 1u
set hi_start = "$&edge"
let edge = at_drv_hi + 1u
set hi_stop = "$&edge"

reset
dc iadd_drv $lo_start $lo_stop 20n
wrdata trip_drv_lo.txt i(vmdrv) v(cmp_lo) v(vddd)
meas dc flip_drv_lo when v(cmp_lo)=$half_value rise=1
set flip = "$&flip_drv_lo"
reset
alter iadd_drv dc=$flip
op
let replica = @q.xcore.xdrv.xqr1.qnpn13g2[ic] + @q.xcore.xdrv.xqr2.qnpn13g2[ic] + @q.xcore.xdrv.xqr3.qnpn13g2[ic] + @q.xcore.xdrv.xqr4.qnpn13g2[ic]
wrdata trip_drv_lo_replica.txt replica

reset
dc iadd_drv $hi_start $hi_stop 20n
wrdata trip_drv_hi.txt i(vmdrv) v(cmp_hi) v(vddd)
meas dc flip_drv_hi when v(cmp_hi)=$half_value rise=1
set flip = "$&flip_drv_hi"
reset
alter iadd_drv dc=$flip
op
let replica = @q.xcore.xdrv.xqr1.qnpn13g2[ic] + @q.xcore.xdrv.xqr2.qnpn13g2[ic] + @q.xcore.xdrv.xqr3.qnpn13g2[ic] + @q.xcore.xdrv.xqr4.qnpn13g2[ic]
wrdata trip_drv_hi_replica.txt replica

* OUTPUT STAGE
reset
alter vdrv dc=0
alter vout dc=$vddd_value
dc iadd_out -50u 50u 1u
meas dc at_out_lo when v(cmp_lo)=$half_value rise=1
meas dc at_out_hi when v(cmp_hi)=$half_value rise=1
let edge = at_out_lo - 1u
set lo_start = "$&edge"
let edge = at_out_lo + 1u
set lo_stop = "$&edge"
let edge = at_out_hi - 1u
set hi_start = "$&edge"
let edge = at_out_hi + 1u
set hi_stop = "$&edge"

reset
alter vdrv dc=0
alter vout dc=$vddd_value
dc iadd_out $lo_start $lo_stop 20n
wrdata trip_out_lo.txt i(vmout) v(cmp_lo) v(vddd)
meas dc flip_out_lo when v(cmp_lo)=$half_value rise=1
set flip = "$&flip_out_lo"
reset
alter vdrv dc=0
alter vout dc=$vddd_value
alter iadd_out dc=$flip
op
let replica = @q.xcore.xout.xkr1.qnpn13g2[ic] + @q.xcore.xout.xkr2.qnpn13g2[ic] + @q.xcore.xout.xkr3.qnpn13g2[ic] + @q.xcore.xout.xkr4.qnpn13g2[ic]
wrdata trip_out_lo_replica.txt replica

reset
alter vdrv dc=0
alter vout dc=$vddd_value
dc iadd_out $hi_start $hi_stop 20n
wrdata trip_out_hi.txt i(vmout) v(cmp_hi) v(vddd)
meas dc flip_out_hi when v(cmp_hi)=$half_value rise=1
set flip = "$&flip_out_hi"
reset
alter vdrv dc=0
alter vout dc=$vddd_value
alter iadd_out dc=$flip
op
let replica = @q.xcore.xout.xkr1.qnpn13g2[ic] + @q.xcore.xout.xkr2.qnpn13g2[ic] + @q.xcore.xout.xkr3.qnpn13g2[ic] + @q.xcore.xout.xkr4.qnpn13g2[ic]
wrdata trip_out_hi_replica.txt replica

* The release of this block's plots at the end of a batch run has aborted with a
* double free after every file was written. quit leaves before that.
quit
.endc
