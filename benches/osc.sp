* st_osc start-up from test_en and its frequency
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* SUPPLIES AND REFERENCE
* The supplies and the reference ramp up from zero in 20 ns. With every block off, an
* operating point at full supply does not converge at every corner, while the ramp
* starts from the trivial one. test_en waits 200 ns for the bias to settle.
vcc vcc 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vddd})
iref vcc iref pwl(0 0 20n 100u)
rref vcc iref 100meg                          ; output resistance of the reference source

* TEST ENABLE
* The tester pin rises at 200 ns with a 50 ps edge through the kit buffer that drives test_en.
vtest a_test 0 pwl(0 0 200n 0 200.05n {vddd})
xbtest test_en a_test vddd 0 sg13g2_buf_1
xwten test_en 0 cparasitic c=20f

* REFERENCE AND ITS OTHER LOADS
* Both stages stay off. wincmp takes i_win and runs with test_en as it does in the IP.
xref iref 0 0 i_drv i_out i_win i_osc vcc 0 iref_dist
xbias_drv i_drv 0 vb_drv vcc 0 pa_bias
xbias_out i_out 0 vb_out vcc 0 pa_bias
xwin vcc i_win test_en cmp_lo cmp_hi vcc vddd 0 wincmp

* OSCILLATOR AND CLOCK LOAD
* Four kit buffers stand for the sequencer's clock tree.
xosc test_en i_osc clk vddd 0 st_osc
xwclk clk 0 cparasitic c=20f
xl1 l1 clk vddd 0 sg13g2_buf_1
xl2 l2 clk vddd 0 sg13g2_buf_1
xl3 l3 clk vddd 0 sg13g2_buf_1
xl4 l4 clk vddd 0 sg13g2_buf_1

.options method=gear
.control
save v(test_en) v(clk) v(vddd)
* The 15th rise comes by 0.75 us even with the slowest clock of 30 MHz.
tran 20p 0.85u 0 0.1n
let vddd_end = v(vddd)[length(v(vddd)) - 1]
let half = vddd_end/2
let top = 0.9*vddd_end
let bottom = 0.1*vddd_end
set half_value = "$&half"
set top_value = "$&top"
set bottom_value = "$&bottom"

* START
* The third full-swing edge is the second rise through 90 %, after a fall through 10 %.
* Edges are counted from the enable on, so a stir of clk while the supplies ramp is not one.
meas tran t_enable when v(test_en)=$half_value rise=1
set enable_value = "$&t_enable"
meas tran t_edge1 when v(clk)=$top_value rise=1 td=$enable_value
meas tran t_edge2 when v(clk)=$bottom_value fall=1 td=$enable_value
meas tran t_edge3 when v(clk)=$top_value rise=2 td=$enable_value
* Edges out of order count as a start a millisecond late.
let order = (t_edge1 gt t_enable) & (t_edge2 gt t_edge1) & (t_edge3 gt t_edge2)
let start_ns = 1e9*(t_edge3 - t_enable) + 1e6*(1 - order)
echo "start_ns = $&start_ns"

* FREQUENCY
meas tran t_rise5 when v(clk)=$half_value rise=5 td=$enable_value
meas tran t_rise15 when v(clk)=$half_value rise=15 td=$enable_value
let freq_mhz = 10/(t_rise15 - t_rise5)/1e6
echo "freq_mhz = $&freq_mhz"
.endc
