.subckt cas_bias vcas vcc gnd

* FEED
xrf vcc vcas gnd rppd w=30u l=9u b=0 m=1      ; 79 ohm, 10 mA at tt, 0.33 mA a um of width

* TWO-VBE STACK
* Two Nx = 10 devices a level at 0.5 mA a unit length keep the stack at 5 ohm. Under the
* full drive hold the cascode bases draw about 1.8 mA at tt and more at the slow
* corners, which the stack gives up with vcas some 10 mV lower. A 6 mA feed left 18 mV
* at tt. Diodes rather than a VBE multiplier keep every Vcb at zero and leave no loop
* to compensate. Matching does not matter here, so the units are long devices, which
* also keeps the device count of every bench down.
xqa1 mid mid gnd gnd npn13G2 Nx=10
xqa2 mid mid gnd gnd npn13G2 Nx=10
xqb1 vcas vcas mid gnd npn13G2 Nx=10
xqb2 vcas vcas mid gnd npn13G2 Nx=10

* DECOUPLING
xcd vcas gnd cap_cmim w=40u l=40u m=1         ; 2.4 pF

* WIRE LOADS
xwvcas vcas gnd cparasitic c=10f
xwmid mid gnd cparasitic c=10f
.ends cas_bias
