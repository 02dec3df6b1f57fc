.subckt cas_bias vcas vcc gnd

* FEED
xrf vcc vcas gnd rppd w=30u l=9u b=0 m=1      ; 79 ohm, 10 mA at tt, 0.33 mA a um of width

* TWO-VBE STACK
* Twenty units a level at 0.5 mA each keep the stack at 5 ohm. Under the full drive hold
* the cascode bases draw about 1.8 mA at tt and more at the slow corners, which the stack
* gives up with vcas some 10 mV lower. A 6 mA feed left 18 mV at tt. Diodes rather than
* a VBE multiplier keep every Vcb at zero and leave no loop to compensate.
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
xqa13 mid mid gnd gnd npn13G2 Nx=1
xqa14 mid mid gnd gnd npn13G2 Nx=1
xqa15 mid mid gnd gnd npn13G2 Nx=1
xqa16 mid mid gnd gnd npn13G2 Nx=1
xqa17 mid mid gnd gnd npn13G2 Nx=1
xqa18 mid mid gnd gnd npn13G2 Nx=1
xqa19 mid mid gnd gnd npn13G2 Nx=1
xqa20 mid mid gnd gnd npn13G2 Nx=1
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
xqb13 vcas vcas mid gnd npn13G2 Nx=1
xqb14 vcas vcas mid gnd npn13G2 Nx=1
xqb15 vcas vcas mid gnd npn13G2 Nx=1
xqb16 vcas vcas mid gnd npn13G2 Nx=1
xqb17 vcas vcas mid gnd npn13G2 Nx=1
xqb18 vcas vcas mid gnd npn13G2 Nx=1
xqb19 vcas vcas mid gnd npn13G2 Nx=1
xqb20 vcas vcas mid gnd npn13G2 Nx=1

* DECOUPLING
xcd vcas gnd cap_cmim w=40u l=40u m=1         ; 2.4 pF

* WIRE LOADS
xwvcas vcas gnd cparasitic c=10f
xwmid mid gnd cparasitic c=10f
.ends cas_bias
