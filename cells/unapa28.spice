* Passives fitted to their EM models, and the hand-set xfmr_is
.include "../passives/fitted/xfmr_in.spice"
.include "../passives/xfmr_is.spice"
.include "../passives/fitted/balun_out.spice"
.include "../passives/fitted/lambda4.spice"
.include "../passives/fitted/le_line.spice"
.include "../passives/fitted/ct_feed.spice"

* ANALOG CORE
* The two centre-tap supplies are pins of their own so that the kick bench can feed
* them through separate package models. unapa28 ties both to vcc.
.subckt unapa28_core rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en
+ cmp_lo cmp_hi clk vcc vcc_drv vcc_out vddd gnd

* RF chain
xin rfin_p rfin_n b1_p b1_n ct_drv gnd xfmr_in
* The centre tap is fed through 20 ohm to damp the driver's common mode above the band,
* where its input resistance is still negative (30 to 42 GHz).
xrct ct_drv vb_drv gnd rppd w=10u l=0.5u b=0 m=1

* input match
* 1.07 kohm across the driver bases lowers the input's Q, so that with the drawn
* xfmr_in and 20 fF across the bases the input return loss is 10 dB or more over the
* band. The MIM is split into two with their plates swapped, so that both bases see
* the same bottom-plate load.
xrb1 b1_p b1_n gnd rppd w=2u l=8u b=0 m=1
xcb1a b1_p b1_n cap_cmim w=2.5u l=2.5u m=1
xcb1b b1_n b1_p cap_cmim w=2.5u l=2.5u m=1

* stages
xdrv b1_p b1_n c1_p c1_n vb_drv isense gnd pa_driver
* The driver's collectors are fed through drv_feed, which puts Rs/3 in their supply in
* test, so that they sit as far below vcc as the driver replica's on isense.
xfeed vcc_drv ct_is test_en vcc gnd drv_feed
xis c1_p c1_n ct_is b2_p b2_n vb_rf gnd xfmr_is
xout b2_p b2_n e2_p e2_n c2_p c2_n vb_rf vcas isense gnd pa_output
* The output stage's bases and replicas take their bias through 10 ohm, which damps a
* common-mode oscillation near 42 GHz through le_line's shared return. Replicas and
* stage share it, so the drop does not move their ratio.
xrvb vb_rf vb_out gnd rppd w=20u l=0.5u b=0 m=1
xle e2_p e2_n gnd le_line
xbal c2_p c2_n ct_out ant gnd balun_out
xsw ant rxo sw_on gnd trx_switch
xl4 ant rxo gnd lambda4

* second-harmonic trap
* Even harmonics are common mode at the collectors and flow in the balun centre tap. The
* tap is fed through a choke and returned through 63 fF, which series-resonates with the
* halves' common-mode inductance, so the collectors see 9 to 13 ohm of common mode from
* 48.5 to 59 GHz on the fitted balun_out. 200 ohm across the choke damps its parallel
* resonance near 13 GHz.
xct ct_out vcc_out gnd ct_feed
xcct ct_out gnd cap_cmim w=6.4u l=6.4u m=1
xrct2 ct_out vcc_out gnd rppd w=1u l=0.5u b=0 m=1

* cascode base bias
xcas vcas vcc gnd cas_bias

* bias and reference
xref iref en_drv en_out i_drv i_out i_win i_osc vcc gnd iref_dist
xbias_drv i_drv en_drv vb_drv vcc gnd pa_bias
xbias_out i_out en_out vb_out vcc gnd pa_bias

* self-test
xwin isense i_win test_en cmp_lo cmp_hi vcc vddd gnd wincmp
xosc test_en i_osc clk vddd gnd st_osc
.ends unapa28_core

* WHOLE IP
* unapa28_seq_cosim comes from rtl/unapa28_seq_cosim.spice, which the deck includes
* because it needs the Icarus image built by make.
.subckt unapa28 rfin_p rfin_n ant rxo iref tx_en rx_en test_en st_start
+ st_word6 st_word5 st_word4 st_word3 st_word2 st_word1 st_word0 vcc vddd gnd
xcore rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en cmp_lo cmp_hi clk
+ vcc vcc vcc vddd gnd unapa28_core
xseq clk tx_en rx_en test_en st_start cmp_lo cmp_hi en_drv en_out sw_on
+ st_word6 st_word5 st_word4 st_word3 st_word2 st_word1 st_word0 vddd gnd unapa28_seq_cosim
.ends unapa28
