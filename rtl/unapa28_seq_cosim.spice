.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

.subckt unapa28_seq_cosim clk tx_en rx_en test_en st_start cmp_lo cmp_hi en_drv en_out sw_on
+ st_word6 st_word5 st_word4 st_word3 st_word2 st_word1 st_word0 vddd gnd

* INPUT BRIDGE
* One threshold, so an edge never passes through an unknown state that Icarus would
* count as a second clock edge.
aseqin [clk tx_en rx_en test_en st_start cmp_lo cmp_hi] [d_clk d_tx d_rx d_test d_start d_lo d_hi] seq_in
.model seq_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p)

* SEQUENCER
* The vector bits go most significant first, as unapa28_seq_cosim in the RTL expects.
aseq [d_clk d_tx d_rx d_test d_start d_lo d_hi]
+ [d_drv d_out d_sw d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/unapa28_seq.vvp"]

* OUTPUT BRIDGE AND DRIVERS
aseqout [d_drv d_out d_sw d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [a_drv a_out a_sw a_w6 a_w5 a_w4 a_w3 a_w2 a_w1 a_w0] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p)
xbdrv en_drv a_drv vddd gnd sg13g2_buf_2
xbout en_out a_out vddd gnd sg13g2_buf_2
xbsw sw_on a_sw vddd gnd sg13g2_buf_2
xbw6 st_word6 a_w6 vddd gnd sg13g2_buf_1
xbw5 st_word5 a_w5 vddd gnd sg13g2_buf_1
xbw4 st_word4 a_w4 vddd gnd sg13g2_buf_1
xbw3 st_word3 a_w3 vddd gnd sg13g2_buf_1
xbw2 st_word2 a_w2 vddd gnd sg13g2_buf_1
xbw1 st_word1 a_w1 vddd gnd sg13g2_buf_1
xbw0 st_word0 a_w0 vddd gnd sg13g2_buf_1

.ends unapa28_seq_cosim
