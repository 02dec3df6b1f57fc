.subckt drv_feed vcc_drv ct test_en vcc gnd

* TEST FEED
* The driver's collectors take their supply through the xfmr_is centre tap (ct). In test
* it is fed through Rs/3, made of the same rppd unit as the window comparator's Rs, so
* the stage's 12 units drop as much on it as the replica's 4 units on Rs, and stage and
* replica run at the same Vce at every current and corner. Outside test the PMOS shorts
* it.
xrct vcc_drv ct gnd rppd w=4u l=20u b=0 m=15     ; 15 units in parallel, 87 ohm against Rs's 5
xmsw ct g vcc_drv vcc_drv sg13_lv_pmos w=2400u l=0.13u ng=240 as=459p ad=456p ps=2511.8u pd=2491.2u ; 0.85 to 1.4 ohm, 5 to 8 mV at the quiescent current

* GATE DRIVE
* A current is steered, not switched: outside test xqs sinks about 50 uA from the diode
* xmd, which sets the gate one Vsg (about 1 V) below vcc, and the PMOS, with its drain
* near its source, sits in triode at that overdrive. In test xmt shorts the mirror's
* base, xqs is cut off, and xrpu takes the gate to vcc. Every npn stays active or off,
* and the gate is held by a diode, not by a resistor divider. The drive returns to vcc,
* which the IP ties to vcc_drv, so that vcc_drv carries the stage's current alone.
xrref vcc bq gnd rppd w=0.5u l=110u b=0 m=1     ; 58k, about 24 uA at tt
xqd bq bq eqd gnd npn13G2 Nx=1
xreqd eqd gnd gnd rppd w=0.5u l=19u b=0 m=1     ; 10k, 0.24 V, the unit of the mirror
xqs1 g bq eqs1 gnd npn13G2 Nx=1                  ; two units, 1:2
xreqs1 eqs1 gnd gnd rppd w=0.5u l=19u b=0 m=1
xqs2 g bq eqs2 gnd npn13G2 Nx=1
xreqs2 eqs2 gnd gnd rppd w=0.5u l=19u b=0 m=1
xmt bq test_en gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shorts the mirror in test
xmd g g vcc vcc sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; long, 0.89 to 1.06 V of Vsg over the corners and their crossings
xrpu vcc g gnd rhigh w=0.5u l=73u b=0 m=1   ; 200k, holds the gate off in test

* WIRE LOADS
xwct ct gnd cparasitic c=20f
xwg g gnd cparasitic c=10f
.ends drv_feed
