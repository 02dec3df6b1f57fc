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

* FINE WINDOWS
* As vwin is swept from 0 to 2.2, bwin takes the driver through a window of +-half
* around the low edge (0 to 1), across to the high edge (1 to 1.2) and through a window
* around it (1.2 to 2.2). It gives nothing until the control block sets half.
.param lo_centre=0 hi_centre=0 half=0
vwin win 0 0
bwin 0 xcore.i_drv i = {lo_centre-half} + {2*half}*(uramp(v(win))-uramp(v(win)-1))
+ + {(hi_centre-lo_centre-2*half)/0.2}*(uramp(v(win)-1)-uramp(v(win)-1.2)) + {2*half}*(uramp(v(win)-1.2)-uramp(v(win)-2.2))

* rshunt puts 10 pS from every node to ground (25 pA at 2.5 V), without which the sweep's
* first operating point fails with some mismatch draws. 10 fS served ss_hot sample 9
* but not ff_cold sample 1, and 1 pS failed at tt sample 9.
.options method=gear rshunt=1e11
.control

* The comparators see only isense against their taps, so each flips at one value of
* v(isense) - v(tap) whichever stage is on. The driver is swept through both flips to
* find those values, and the output stage is then swept once and read where it reaches
* them. ngspice 45 reads freed memory when one analysis follows another in a control
* block (valgrind shows it, and an output-stage sweep came out 2.5 % off), so every
* analysis starts from reset, and the pins and windows are kept in variables and
* parameters across it.

* DRIVER, COARSE
* With mismatch the flip lay up to 0.56 uA of added current from where the comparator's
* first pair balances (40 seeds at tt and ff_cold).
save v(vddd) v(xcore.xwin.ys_lo) v(xcore.xwin.yt_lo) v(xcore.xwin.ys_hi) v(xcore.xwin.yt_hi)
dc iadd_drv -50u 50u 2.5u
let full = v(vddd)[0]
set vddd_value = "$&full"
let balance_lo = v(xcore.xwin.ys_lo) - v(xcore.xwin.yt_lo)
let balance_hi = v(xcore.xwin.ys_hi) - v(xcore.xwin.yt_hi)
meas dc centre_lo when balance_lo=0 rise=1
meas dc centre_hi when balance_hi=0 rise=1
set lo_value = "$&centre_lo"
set hi_value = "$&centre_hi"

* DRIVER, FINE
* Windows of +-1 uA in 0.02 uA steps (0.02 to 0.03 % of stage current). The output
* moves from rail to rail within one step, so a flip is known to half of that.
alterparam lo_centre=$lo_value
alterparam hi_centre=$hi_value
alterparam half=1u
reset
save i(vmdrv) v(cmp_lo) v(cmp_hi) v(vddd) v(vcc) v(xcore.isense) v(xcore.xwin.tap_lo) v(xcore.i_win)
+ @q.xcore.xdrv.xqr1.qnpn13g2[ic] @q.xcore.xdrv.xqr2.qnpn13g2[ic] @q.xcore.xdrv.xqr3.qnpn13g2[ic] @q.xcore.xdrv.xqr4.qnpn13g2[ic]
+ @q.xcore.xwin.xqls1.qnpn13g2[ib] @q.xcore.xwin.xqls2.qnpn13g2[ib] @q.xcore.xwin.xqls3.qnpn13g2[ib] @q.xcore.xwin.xqls4.qnpn13g2[ib]
+ @q.xcore.xwin.xqhs1.qnpn13g2[ib] @q.xcore.xwin.xqhs2.qnpn13g2[ib] @q.xcore.xwin.xqhs3.qnpn13g2[ib] @q.xcore.xwin.xqhs4.qnpn13g2[ib]
dc vwin 0 2.205 0.01
let replica = @q.xcore.xdrv.xqr1.qnpn13g2[ic] + @q.xcore.xdrv.xqr2.qnpn13g2[ic] + @q.xcore.xdrv.xqr3.qnpn13g2[ic] + @q.xcore.xdrv.xqr4.qnpn13g2[ic]
let bases = @q.xcore.xwin.xqls1.qnpn13g2[ib] + @q.xcore.xwin.xqls2.qnpn13g2[ib] + @q.xcore.xwin.xqls3.qnpn13g2[ib] + @q.xcore.xwin.xqls4.qnpn13g2[ib] + @q.xcore.xwin.xqhs1.qnpn13g2[ib] + @q.xcore.xwin.xqhs2.qnpn13g2[ib] + @q.xcore.xwin.xqhs3.qnpn13g2[ib] + @q.xcore.xwin.xqhs4.qnpn13g2[ib]

* SENSE CONDUCTANCE
* The drawn pa_output's devices are renumbered in its extraction, so its replica current
* is read from the sense resistors instead. Their conductance is taken here, where the
* driver replica and the comparator bases carry all of the isense current.
let conductance = (replica + bases) / (v(vcc) - v(xcore.isense))
let mean_conductance = mean(conductance)
set conductance_value = "$&mean_conductance"
let stage = i(vmdrv)
let low = v(cmp_lo)
let high = v(cmp_hi)
let logic = v(vddd)
let sense_lo = v(xcore.isense) - v(xcore.xwin.tap_lo)
let sense_hi = v(xcore.isense) - v(xcore.i_win)
set sweep = $curplot
setplot new
let stage = {$sweep}.stage[0,100]
let output = {$sweep}.low[0,100]
let logic = {$sweep}.logic[0,100]
let replica = {$sweep}.replica[0,100]
let sense = {$sweep}.sense_lo[0,100]
wrdata trip_drv_lo.txt stage output logic replica sense
let stage = {$sweep}.stage[120,220]
let output = {$sweep}.high[120,220]
let logic = {$sweep}.logic[120,220]
let replica = {$sweep}.replica[120,220]
let sense = {$sweep}.sense_hi[120,220]
wrdata trip_drv_hi.txt stage output logic replica sense

* OUTPUT STAGE
alterparam half=0
alterparam lo_centre=0
alterparam hi_centre=0
reset
alter vdrv dc=0
alter vout dc=$vddd_value
save i(vmout) v(vcc) v(xcore.isense) v(xcore.xwin.tap_lo) v(xcore.i_win)
+ @q.xcore.xdrv.xqr1.qnpn13g2[ic] @q.xcore.xdrv.xqr2.qnpn13g2[ic] @q.xcore.xdrv.xqr3.qnpn13g2[ic] @q.xcore.xdrv.xqr4.qnpn13g2[ic]
+ @q.xcore.xwin.xqls1.qnpn13g2[ib] @q.xcore.xwin.xqls2.qnpn13g2[ib] @q.xcore.xwin.xqls3.qnpn13g2[ib] @q.xcore.xwin.xqls4.qnpn13g2[ib]
+ @q.xcore.xwin.xqhs1.qnpn13g2[ib] @q.xcore.xwin.xqhs2.qnpn13g2[ib] @q.xcore.xwin.xqhs3.qnpn13g2[ib] @q.xcore.xwin.xqhs4.qnpn13g2[ib]
dc iadd_out -50u 50u 2.5u
let driver_replica = @q.xcore.xdrv.xqr1.qnpn13g2[ic] + @q.xcore.xdrv.xqr2.qnpn13g2[ic] + @q.xcore.xdrv.xqr3.qnpn13g2[ic] + @q.xcore.xdrv.xqr4.qnpn13g2[ic]
let bases = @q.xcore.xwin.xqls1.qnpn13g2[ib] + @q.xcore.xwin.xqls2.qnpn13g2[ib] + @q.xcore.xwin.xqls3.qnpn13g2[ib] + @q.xcore.xwin.xqls4.qnpn13g2[ib] + @q.xcore.xwin.xqhs1.qnpn13g2[ib] + @q.xcore.xwin.xqhs2.qnpn13g2[ib] + @q.xcore.xwin.xqhs3.qnpn13g2[ib] + @q.xcore.xwin.xqhs4.qnpn13g2[ib]
let replica = (v(vcc) - v(xcore.isense)) * $conductance_value - bases - driver_replica
let sense_lo = v(xcore.isense) - v(xcore.xwin.tap_lo)
let sense_hi = v(xcore.isense) - v(xcore.i_win)
wrdata trip_out.txt i(vmout) replica sense_lo sense_hi

* The release of this block's plots at the end of a batch run has aborted with a
* double free after every file was written. quit leaves before that.
quit
.endc
