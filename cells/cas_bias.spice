.subckt cas_bias vcas vcc gnd

* FEED
xrf vcc vcas gnd rppd w=4u l=6u b=0 m=1       ; 400 ohm, 2 mA at tt

* TWO-VBE STACK
* Four units a level at 0.5 mA each keep the stack at 26 ohm, so the cascode base current,
* which reverses between ss_hot and ff_cold under drive, moves vcas by a few mV. Diodes
* rather than a VBE multiplier keep every Vcb at zero and leave no loop to compensate.
xqa1 mid mid gnd gnd npn13G2 Nx=1
xqa2 mid mid gnd gnd npn13G2 Nx=1
xqa3 mid mid gnd gnd npn13G2 Nx=1
xqa4 mid mid gnd gnd npn13G2 Nx=1
xqb1 vcas vcas mid gnd npn13G2 Nx=1
xqb2 vcas vcas mid gnd npn13G2 Nx=1
xqb3 vcas vcas mid gnd npn13G2 Nx=1
xqb4 vcas vcas mid gnd npn13G2 Nx=1

* DECOUPLING
xcd vcas gnd cap_cmim w=40u l=40u m=1         ; 2.4 pF

* WIRE LOADS
xwvcas vcas gnd cparasitic c=10f
xwmid mid gnd cparasitic c=5f
.ends cas_bias
