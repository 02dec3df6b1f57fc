.subckt trx_switch ant rx sw_on gnd

* PI CAPACITORS
* The ant capacitor is about the pi's 114 fF alone. With the shorter balun_out primary
* and the extracted collector capacitance, more here costs TX gain and RX loss near 29.5 GHz.
xcant ant gnd cap_cmim w=8.8u l=8.8u m=1
xcrx rx gnd cap_cmim w=2.42u l=2.42u m=1

* SHUNT SWITCH
* 46 fingers of 5 um, with the gate behind 10 kohm so that Cgs floats when off
xmsw rx gate gnd gnd sg13_lv_nmos w=230u l=0.13u ng=46 as=45.2p ad=43.7p ps=258.1u pd=247.5u
xrg sw_on gate gnd rppd w=0.5u l=20u b=0 m=1
* The gate sits at 0.93 of sw_on. In TX the drain swings about 70 mV below ground at
* full power, and a gate at the full 1.32 V would then put 1.36 V across gate and drain.
xrgd gate gnd gnd rppd w=0.5u l=25.7u b=9 m=1  ; 133 kohm
.ends trx_switch
