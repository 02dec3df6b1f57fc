.subckt pa_bias iin en vb vcc gnd

* REFERENCE UNIT
* It runs at the 0.1 mA from iin, so its emitter resistor is the stage's 300 ohm scaled
* up to drop 0.2 V, and vb then sets 0.5 mA in a stage unit.
xqref iin qb eref gnd npn13G2 Nx=1            ; unit device
xrref eref gnd gnd rppd w=2u l=15.7u b=0 m=1  ; 2.06 kohm, same width as the stage resistor
xrb vb qb gnd rppd w=1u l=20u b=0 m=1         ; 5.2 kohm base stopper, also where bias_loop breaks the loop

* BETA HELPER
xqh vcc iin vb gnd npn13G2 Nx=1               ; unit device, 0.3 to 0.45 mA
xrpd vb gnd gnd rppd w=1u l=10.2u b=0 m=1     ; 2.7 kohm, 0.32 mA or more, sinks the driver's reversed base current
xcc iin gnd cap_cmim w=20u l=20u m=1          ; 0.6 pF, dominant pole, 75 deg margin
xcvb vb gnd cap_cmim w=60u l=60u m=1          ; 5.4 pF decoupling

* DISABLE
* With en low, qk pulls iin down to one VBE through qkd. The helper sits above BVceo, so
* a floating iin would be charged by its reversed base current and latch the stage half
* on. One VBE rather than ground keeps the isolating PMOS in iref_dist below 1.32 V.
xqkd iin iin kc gnd npn13G2 Nx=1
xqk kc kb gnd gnd npn13G2 Nx=1
xrkb vcc kb gnd rppd w=0.5u l=38.5u b=9 m=1   ; 200 kohm, 8 uA of base drive when off
* The divider puts the gate at 0.91 of en, so that the edge overshoot of a logic driver
* at 1.32 V stays off the gate.
xrgk en gk gnd rppd w=0.5u l=38u b=0 m=1      ; 20 kohm
xrgk2 gk gnd gnd rppd w=0.5u l=38.5u b=9 m=1  ; 200 kohm
xmk kb gk gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; holds 12 uA at a few mV
.ends pa_bias
