* unapa28 whole IP: self-test, then TX from the pins at 28 GHz
.include "../cells/unapa28.spice"
.include "../rtl/unapa28_seq_cosim.spice"

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref dc 100u
rref vcc iref 100meg

* TESTER PINS
* Each pin is driven from 50 ohm into 1 pF with a 1 ns ramp. test_en rises at 50 ns and
* st_start at 300 ns. With 0.1 ns ramps the trapezoidal rule stalled at the st_start
* edge at ff_cold on whichever saturated npn switch was stiffest. Once the self-test is
* done the run pauses, test_en is dropped through the DC source in series with its PWL,
* tx_en is raised through its own DC source, and the run resumes.
vtest p_test 0 pwl(0 0 50n 0 51n {vddd})
vtestoff p_test_off p_test dc 0
vstart p_start 0 pwl(0 0 300n 0 301n {vddd})
vtx p_tx 0 dc 0
vrx p_rx 0 dc 0
rtest p_test_off test_en 50
rstart p_start st_start 50
rtx p_tx tx_en 50
rrx p_rx rx_en 50
ctest test_en 0 1p
cstart st_start 0 1p
ctx tx_en 0 1p
crx rx_en 0 1p

* RF SOURCE
* 100 ohm differential, started 150 ns after TX is set, once the bias has settled, and
* read over the last 1 ns of 2 ns. -39 dBm available keeps the chain small-signal.
vrfp src_p 0 dc 0 sin(0 0 28g 1)
vrfn src_n 0 dc 0 sin(0 0 28g 1)
rsp src_p rfin_p 50
rsn src_n rfin_n 50

* LOADS
rant ant 0 50
rlna rxo 0 50
cw6 st_word6 0 20f
cw5 st_word5 0 20f
cw4 st_word4 0 20f
cw3 st_word3 0 20f
cw2 st_word2 0 20f
cw1 st_word1 0 20f
cw0 st_word0 0 20f

xip rfin_p rfin_n ant rxo iref tx_en rx_en test_en st_start
+ st_word6 st_word5 st_word4 st_word3 st_word2 st_word1 st_word0 vcc vddd 0 unapa28

* Trapezoidal integration adds no loss at 28 GHz, but it shifts every resonance up by a
* fraction that grows with the square of the step. trtol=1 puts the gain within 0.3 dB
* of the AC analysis at tt and ss_cold. trtol=0.15 came within 0.1 dB, but with the
* fitted xfmr_in's couplings its step collapsed at ss_cold near 300 ns. It holds for the
* whole run, because ngspice takes no new options on resume. At ss_hot the step collapsed
* 5 ns after done, on a driver HBT at zero current, once drv_feed was in; 1 pS from every
* node to ground (rshunt) carries the run through.
.options method=trap trtol=1 klu rshunt=1e12
.control
* SELF-TEST
* SPICE's default reltol serves the whole run and halves its time. The run
* pauses once done is high (or at 8 us, which the slowest clock of 30 MHz reaches with
* some 2 us to spare) and the word is read 30 ns later.
option reltol=1e-3
save v(st_word6) v(st_word5) v(st_word4) v(st_word3) v(st_word2) v(st_word1) v(st_word0)
save v(ant) v(src_p) v(src_n) v(tx_en)
* The output stage's current is read in le_line's first section on the e_p side, because
* its drawn devices are renumbered in the extraction. It is saved as the inductor's
* current, @l...[i]: with the fitted balun_out in the core, the save of the same current
* as its branch vector, l...lp1#branch, was dropped at ss_cold, ss_hot and ff_cold.
save @q.xip.xcore.xdrv.xqp1.qnpn13g2[ic] @l.xip.xcore.xle.lp1[i]
stop when v(st_word6) > 0.8
tran 1n 8u
let t_done = time[length(time)-1]
let t_word = t_done + 30n
delete all
stop when time > $&t_word
resume
let half = @vddd[dc]/2
let fails = 0
let code = 0
foreach bit 6 5 4 3 2 1 0
  meas tran word$bit find v(st_word$bit) at=$&t_word
  let high = word$bit gt half
  let fails = fails + 1 - high
  let code = 2*code + high
end
let selftest_us = 1e6*t_done
echo "selftest_us = $&selftest_us"
echo "st_code = $&code"
echo "st_fail = $&fails"

* TX AT 28 GHZ
* The sequencer's Icarus image cannot be loaded twice in one ngspice process, so TX
* follows in the same transient, after a pause, rather than in a second one. The stage
* currents are written when the RF starts, for the turn-on time.
let t_rf = t_word + 150n
let t_stop = t_rf + 2.05n
let logic_high = @vddd[dc]
let logic_low = -logic_high
let rf_amp = 5m
let rf_amp_n = -rf_amp
delete all
alter vtestoff dc = $&logic_low
alter vtx dc = $&logic_high
alter @vrfp[sin] = [ 0 $&rf_amp 28g $&t_rf ]
alter @vrfn[sin] = [ 0 $&rf_amp_n 28g $&t_rf ]
stop when time > $&t_rf
resume
wrdata top_on.txt v(tx_en) @q.xip.xcore.xdrv.xqp1.qnpn13g2[ic] @l.xip.xcore.xle.lp1[i]
delete all
stop when time > $&t_stop
resume
wrdata top_rf.txt v(ant) v(src_p) v(src_n)
.endc
.end
