.subckt cas_bias vcas vcc gnd

* FEED
xrf vcc vcas gnd rppd w=12u l=6u b=0 m=1      ; 134 ohm, 6 mA at tt

* TWO-VBE STACK
* Twelve units a level at 0.5 mA each keep the stack at 9 ohm. Under full drive the
* cascode bases draw up to about 1.3 mA at ff_cold, and the stack gives it up with vcas
* some 10 mV lower. A 4 mA feed left 18 mV there. Diodes rather than a VBE multiplier
* keep every Vcb at zero and leave no loop to compensate.
xqa1 mid mid gnd gnd npn13G2 Nx=1
xqa2 mid mid gnd gnd npn13G2 Nx=1
xqa3 mid mid gnd gnd npn13G2 Nx=1
xqa4 mid mid gnd gnd npn13G2 Nx=1
xqa5 mid mid gnd gnd npn13G2 Nx=1
xqa6 mid mid gnd gnd npn13G2 Nx=1
xqa7 mid mid gnd gnd npn13G2 Nx=1
xqa8 mid mid gnd gnd npn13G2 Nx=1
xqa9 mid mid gnd gnd npn13G2 Nx=1
xqa10 mid mid gnd gnd npn13G2 Nx=1
xqa11 mid mid gnd gnd npn13G2 Nx=1
xqa12 mid mid gnd gnd npn13G2 Nx=1
xqb1 vcas vcas mid gnd npn13G2 Nx=1
xqb2 vcas vcas mid gnd npn13G2 Nx=1
xqb3 vcas vcas mid gnd npn13G2 Nx=1
xqb4 vcas vcas mid gnd npn13G2 Nx=1
xqb5 vcas vcas mid gnd npn13G2 Nx=1
xqb6 vcas vcas mid gnd npn13G2 Nx=1
xqb7 vcas vcas mid gnd npn13G2 Nx=1
xqb8 vcas vcas mid gnd npn13G2 Nx=1
xqb9 vcas vcas mid gnd npn13G2 Nx=1
xqb10 vcas vcas mid gnd npn13G2 Nx=1
xqb11 vcas vcas mid gnd npn13G2 Nx=1
xqb12 vcas vcas mid gnd npn13G2 Nx=1

* DECOUPLING
xcd vcas gnd cap_cmim w=40u l=40u m=1         ; 2.4 pF

* WIRE LOADS
xwvcas vcas gnd cparasitic c=10f
xwmid mid gnd cparasitic c=5f
.ends cas_bias
