.subckt trx_switch ant rx sw_on gnd

* PI CAPACITORS
* The ant capacitor is the pi's 114 fF plus what tunes out the leakage of balun_out's
* secondary in TX and its shunt inductance in RX.
xcant ant gnd cap_cmim w=10.6u l=10.6u m=1
xcrx rx gnd cap_cmim w=2.42u l=2.42u m=1

* SHUNT SWITCH
* 46 fingers of 5 um, with the gate behind 10 kohm so that Cgs floats when off
xmsw rx gate gnd gnd sg13_lv_nmos w=230u l=0.13u ng=46 as=45.2p ad=43.7p ps=258.1u pd=247.5u
xrg sw_on gate gnd rppd w=0.5u l=20u b=0 m=1
.ends trx_switch
