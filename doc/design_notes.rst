Design notes
============

Each note is a failure met while the design was brought up at the typical corner and
its corners were then closed, with its cause and the fix now in the design. Figures name the run that gave them.

Bias and reference
------------------

Helper avalanche latch in RX
   With the plan's wiring (PMOS mirror drain straight on iin, en pulling vb down), one
   pa_bias in RX latched half on: iin at 1.61 V, vb at 0.74 V and 0.33 mA from vcc at
   ff_cold, and the same at tt and ss_hot (direct ngspice runs of one pa_bias). The
   helper runs above BVceo with a beta near 2700, so its avalanche current leaves the
   base and charges the floating iin. The PMOS saw only about 1 V, because the latch
   held iin up. Grounding iin does not help either, because the isolating PMOS would
   then need its source held between 1.305 and 1.32 V (found by analysis, not run).
   Fix: an en-driven npn clamp in pa_bias holds iin at one VBE when off, an isolating
   PMOS in its own well with its gate at vcc/2 sits in iref_dist, and a 2 uA bleed
   defines each cut sink. Over TX, RX and TX again the worst lv MOS voltage of these
   cells was 1.19 V at ff_cold, 0.99 V at ss_hot and 0.97 V at ss_cold, and the RX
   supply current 0.49 to 0.58 mA (idle deck, run directly with ngspice at each
   corner).

Logic edge overshoot on enable gates
   The sg13g2_buf_1 enable edges overshoot vddd by about 30 mV for about 20 ps, so a
   gate tied straight to en saw 1.232 V at vddd = 1.2 V. Fix: 20 kohm over 200 kohm
   dividers put the bias cells' gates at 0.91 of en. The worst is 1.19 V at ff_cold.
   Other gates on the enable nets still see the overshoot (see the open items).

bias_loop operating point at ss_cold
   With the loop-break capacitors in, the operating point did not converge at
   ss_cold, and ngspice's fallback to a transient operating point left the break
   capacitors uncharged, which gave a false loop gain. Fix: ``.options itl1=500`` and a
   check in the post script that each reference base sits within 10 mV of its vb.

Driver 8% above the output stage at equal bias input
   At equal iin the driver units ran 0.543 mA against 0.500 mA, from self-heating and
   avalanche at Vce = vcc. Fix: i_drv is 93 uA and i_out 99 uA.

Lumped passives
---------------

Winding resistance at DC
   Each lumped winding first carried wL/Q at 28 GHz as a plain series resistor, so it
   kept that resistance down to DC. le_line's 1.994 ohm then dropped 12 mV on the
   output-stage emitters, which its replica does not see, and balun_out (5.8 ohm a
   half) and xfmr_is (7.1 ohm a half) did the same on the collectors. With nominal
   devices at tt the output stage tripped 5.5 and 5.9% low at its two edges (replica
   ratio +5.9 and +6.4%). Fix: each half-winding is now its main inductance, the DC
   resistance of the drawn line it stands for, and a parallel R-L branch whose
   resistance sets in with frequency. The branch has its corner at 14 GHz and is sized
   so that L and Q = 15 at 28 GHz are those of the old model. The coupling factors are
   set on the main inductances, about 3% higher than before, so that every mutual
   inductance at 28 GHz is unchanged.

   The lines are TopMetal2, 3 um thick, at 11 mohm per square and 3800 ppm/K (SG13G2
   Process Specification, sections 1.1 and 2.13). Until the transformers are drawn,
   each length is the one whose partial inductance as a straight bar of that width
   (Grover's formula) equals the half-winding's inductance.

   ===================  ============  =========  ==========  ========
   Winding (one half)   L at 28 GHz   Width      Length      R at DC
   ===================  ============  =========  ==========  ========
   xfmr_in primary      275.7 pH      6 um       294 um      0.539 ohm
   xfmr_in secondary    135.0 pH      6 um       164 um      0.301 ohm
   xfmr_is primary      607.1 pH      10 um      603 um      0.663 ohm
   xfmr_is secondary    328.6 pH      6 um       340 um      0.624 ohm
   balun_out primary    492.9 pH      10 um      507 um      0.558 ohm
   balun_out secondary  133.9 pH      10 um      176 um      0.193 ohm
   lambda4              280.0 pH      10 um      318 um      0.350 ohm
   le_line, each side   190.0 pH      20 um      261 um      0.1435 ohm
   ===================  ============  =========  ==========  ========

   le_line was 170 pH (239 um, 0.1315 ohm) for the trip figures of this note, and is
   190 pH since the load-pull at ss_hot (see AM-AM at ss_hot below).

   ``make passives`` runs benches/passives.sp, which feeds each winding alone with its
   capacitance removed and prints L and Q at 28 GHz and R at DC into runs/passives.txt.
   The xfmr_in primary and the balun_out secondary have no centre port, so they are read
   whole, where the mutual inductance of the two halves adds reactance but no loss and
   Q reads 15 x (1 + k) = 21. With nominal devices at tt (``make trip-nominal``) the
   output stage then tripped 0.18 and 0.22% low (replica ratio +0.28 and +0.31%). In
   sp_tx at tt the band's S21 did not move (24.77 dB at its low point), and delta_max
   rose from 0.81 to 0.95 at 1 GHz, where the windings now lose less.

RF chain
--------

Driver common-mode oscillation near 36 GHz
   The driver runs at Vce = vcc, and its avalanche current leaves the bases, which
   makes the input resistance negative near 28 GHz. In common mode the xfmr_in centre
   tap left the bases almost undamped, and with 150 ohm from each base to vb the power
   bench oscillated at about 36 GHz with a 5 V swing while the differential K was 32.
   Fix: the centre tap is fed through a 20 ohm rppd at the top level, and each base
   keeps 150 ohm to vb. A first fix of 30 ohm from each base to vb also damped it, but
   loaded the differential input and left the neutralisation fault unseen by k_tx
   (K stayed at 17 with Cn wired to the same side, against -65 with the centre-tap
   resistor, scratch .sp runs). sp_tx at tt after the change: S21 of 26.5 dB at the
   band's low point and K of 32.

Input common mode on a centre-tapped source
   The kick bench fed each rfin pin from 50 ohm to ground, whose 25 ohm of common mode
   hid a fault, and sp_tx drove a floating 100 ohm port, which holds no common mode.
   Fed instead from a 100 ohm source whose centre-tapped winding (2 nH a half, k 0.99)
   returns the common mode through 0.2 nH and 1 ohm, the driver's common mode
   oscillated at 25.5 to 27.5 GHz at every corner. The kick read a ring of 530 to
   1200 mV at the driver collectors' common mode, 155 to 420 mV peak-to-peak at the
   bases and 73 to 263 mV at ant, sustained to 200 ns. In mixed mode the input common
   mode's Rollett K to ant was -665 to -1166, and its impedance at the pins had a
   negative real part from 22.25 to 26 GHz (-8.8 ohm at tt, -23.8 ohm at ff_cold).

   Cause: every emitter was bypassed to ground, so the common mode had the full gain
   of the differential mode. The collectors' common-mode load is the inductance of the
   xfmr_is primary halves to their vcc tap, and fed back through Cbc and the
   neutralising capacitors, which add in common mode, it made the driver's common-mode
   input resistance negative from 18.5 to 42 GHz (-13.1 ohm at tt and -18.8 ohm at
   ff_cold, at the bases with xfmr_in taken off, scratch AC runs). xfmr_in's winding
   capacitance carried it to the pins.

   - Fix: each unit's emitter is bypassed to its twin on the other side through
     31 ohm, one 0.47 pF MIM and 31 ohm, in place of 0.94 pF and 31 ohm to ground on
     each side. The differential mode sees the same network to its virtual ground, and
     the common mode keeps the 300 ohm of each unit. In the band the driver's
     common-mode input resistance is now 2.4 ohm (ss_cold) to 13 ohm. From 30.5 to
     42 GHz it is still negative (-7.9 ohm at worst, ff_cold), where the 20 ohm in
     xfmr_in's centre tap damps it. At the pins the input common mode then has a real
     part of 2.2 ohm or more and K of 290 or more from 1 to 60 GHz, at the four
     corners and at the five crossed corners of benches/crossed.py (sp_tx by
     ``signoff sim`` on a scratch copy of its configuration).
   - Tried: 10 ohm in series with the xfmr_is centre tap, with the new bypass, made the
     driver's common-mode input resistance positive at every frequency (3.2 ohm or
     more), but its 60 mV drop on the driver's collectors moved the band, to 3.97 dB of
     ripple at ff_cold (3.74 dB before) and 1.95 dB at tt against the 2 dB of
     ripple_tt. 5 ohm left -1.4 ohm at ff_cold and 3.86 dB of ripple. With the new
     bypass and no 20 ohm in xfmr_in's centre tap, the pins' real part fell to 0.34 ohm.
   - The differential figures hold. sp_tx at the four corners reads S21, ripple and
     input match within 0.01 dB and K within 0.01 of the circuit before, and sp_rx at
     tt is unchanged. The power bench reads psat within 0.03 dB and amam within
     0.003 dB (0.360 dB at ss_hot). rule_vcb_drv falls from 3.578 to 3.370 V at
     ff_cold, and rule_vcb_out rises from 3.774 to 3.796 V there against the 3.8 V row,
     because the harmonics at the output collectors shift in phase when the driver
     carries less common-mode second harmonic.
   - ``make overdrive`` and ``make ruggedness`` on the new circuit (runs/overdrive.csv,
     runs/ruggedness.csv): at +2 dBm the largest peaks are 3.79 V in the cascode and
     3.36 V in the driver, and at +5 dBm only ff_cold passes 3.8 V (cascode 4.02 V,
     driver 4.04 V), where before the driver passed it at tt as well (3.86 V). So the
     input rating stays at +2 dBm. Into 3:1 at ff_cold the cascode reads 4.27 V at
     0 degrees and 4.12 V at 90 degrees (4.25 and 4.13 V before), and the driver 3.45 V
     at most (3.67 V before).
   - ``make le-margin`` on the new circuit (runs/le_line_margin.csv) reads amam at ss_hot
     0.526 dB with le_line 30 pH short (0.519 dB before), 0.360 dB at its value and
     0.353 dB 30 pH long, and holds at tt (0.387 dB at worst).
   - The kick with the centre-tapped source reads a ring of 0.0007 to 0.0014 mV and a
     tail of 0.012 to 0.030 mV, largest at the bases' common mode as it settles after
     the supply step. With tap leads of 0.1 to 1 nH at ss_cold and ff_cold, 8 ns
     scratch kicks decayed, with under 1 nV at ant.

   The benches now hold the input's common mode. sp_tx takes each input pin as a 50 ohm
   port, and post_sp.py reduces the three ports to mixed mode (measure.mixed_mode). The
   differential port (100 ohm) to ant gives the locked figures, now with the common mode
   on 25 ohm rather than the 5 kohm of the floating port, which moved K by 0.07 and S21
   by 0.02 dB at most. The common-mode port (25 ohm) to ant, with the differential port
   on 100 ohm, gives k_tx_cm and delta_tx_cm. The kick takes rfin from the
   centre-tapped source and also reads the bases' common mode. Run side by side at tt,
   sp_tx's third port adds about 1.5 s to its 6 s, and the kick takes the same time as
   before (194 against 197 s). The clean-clone runs of 5afa0b0 and of 47ebc5f, one after
   the other on one machine, took 5,101 and 4,939 core-seconds (signoff/pending,
   ci_cpu_time).

RX loss at the slow corners
   With 114 fF on each end of the lambda4 pi, the RX loss rose towards the row at the
   ss corners. The ant-side MIM was raised to 171 fF, and the extra 57 fF also tuned the
   balun_out secondary in TX and RX. Coff of the switch at rx stays within 103 to
   107 fF. With pa_output extracted the MIM is back to 118 fF (see the output stage
   from its extraction).

S-parameters with a 100 ohm port
   ngspice writes Touchstone with one reference impedance only, while rfin is a 100 ohm
   differential port. The sp decks write the raw S-parameters with wrdata and
   post_sp.py writes a Touchstone 2.0 file with each port's reference before reducing
   it with scikit-rf.

Gain deviation between drive steps
   measure.gain_deviation_db first took only the drive steps whose output was below
   the limit, so output between the last such step and 3 dBm went unseen. It now
   interpolates the gain at the limit from the two steps around it. The power deck
   keeps 1.5 dB drive steps as well.

Overdrive of the driver
   The absolute maximum input power was found with ``make overdrive``
   (benches/overdrive.py and benches/overdrive.sp, runs/overdrive.csv), which steps the
   drive to +2, +5, +8 and +11 dBm available at the four corners and reads the device
   peaks in the last 0.5 ns of each 1.5 ns level. Above the power bench's +2 dBm top
   drive the output stage is saturated and its swing hardly grows (cascode Vcb 3.29 V
   at +5 dBm and 3.38 V at +11 dBm, ff_cold), but the driver keeps growing. Its
   collector-base peak is 3.61 V at +5 dBm and 3.86 to 4.40 V at +8 dBm (ss_cold, tt
   and ff_cold), over BVcbo. The datasheet rates the input at +5 dBm for this reason.
   No circuit change was made, because the specification's drive ends well below it.

Self-test
---------

Comparator outputs crossing supply domains
   The first output path of wincmp had wrong signs, and no lv MOS may sit between the
   vcc and vddd domains once off-state current and the 1.32 V rule are both held. Fix:
   a PMOS high-side switch feeds the first stage, followers and Vbe-referred dividers
   take the levels down, and an HBT pair with its collectors on vddd hands over to the
   CMOS stage. When off, three junctions in series between isense and vddd keep the
   leakage in the nA range.

Comparator systematic error
   The first CMOS stage sat in triode (its source about 27 mV below its drains), which
   gave about 1% of systematic trip error, and a five-transistor OTA after it could not
   pull its output below 0.57 V. Fix: a long, narrow NMOS pair with wide PMOS diode
   loads, a symmetric mirrored OTA and a 20 kohm first-stage load. The comparator's own
   error is now about 0.1% at every corner (nominal devices, scratch runs).

High-side switch gate drive
   A 0.5/2 um PMOS diode gave 1.29 V of gate drive, close to the 1.32 V rule, and a
   2/0.5 um device dropped 0.2 V on the switched rail. A 2/1 um device is used.

Enable-edge overshoot at ff_cold
   The floating source node of a comparator pair reached 1.46 V and the middle node of
   a NOR stack 1.39 V on the enable edge. Fix: 100 fF of MIM on that node, the NOR
   replaced by a weak pull-down and a buffer, and 20 fF on enb and the comparator
   outputs. A kick of a few tens of ps above vddd = 1.32 V remains on enb (1.339 V),
   out (1.335 V) and lo (1.325 V), as on any CMOS gate driven by a fast edge.

st_osc bias pin too low at ss_cold
   A PMOS diode on i_osc left the pin at 0.56 V at ss_cold, which saturated the npn sink
   in iref_dist. The diode is replaced by a PMOS regulated through a follower, which
   holds the pin at 0.86 V or more.

Double clock edges through the input bridge
   An adc_bridge with in_low below in_high passes through X, and Icarus counts 0 to X to
   1 as two rising edges, so the phases ran at half length. The bridge now has a single
   threshold at half of vddd.

ngspice use-after-free between analyses
   A second analysis in one control block read freed memory (seen under valgrind),
   which gave random aborts and a 2.5% error in the output-stage sweep of the trip
   deck. The trip deck resets before each analysis and quits before the end of its
   control block. The top deck runs a single transient, paused and resumed, partly for
   this reason.

Sequencer image loaded twice
   A reset in the top deck recreated the d_cosim instance, and Icarus refused to run the
   same image a second time ("This VVP simulation has already run and can not be
   reused"). The top deck therefore runs one transient: it pauses once done is high,
   reads the word, alters the tester's DC sources to leave test and set TX, starts the
   28 GHz source and resumes.

No operating point with every block off
   With wincmp, st_osc and both stages off at full supply, the operating point failed
   at tt or ss_hot depending on gmin. The osc deck ramps the supplies and iref from
   zero, and the reference source carries 100 Mohm of output resistance.

Driver replica below its stage
   The driver replica's collectors sit on the sense resistor Rs at about vcc - 0.52 V,
   while the stage's collectors sat at vcc through xfmr_is. With nominal devices at tt
   and the winding fix above, the driver tripped 3.7 and 4.0% high (replica ratio -3.5
   and -3.8%). Nothing placed between Rs and the replica can raise its collectors, and
   sensing at the replica emitters would leave only about 0.11 V of sense at the low
   edge, which triples the comparator's share of the error. Fix: the stage is brought
   down to the replica instead. In test the xfmr_is centre tap is fed through Rs/3 (15
   units of the Rs rppd, 87 ohm), which carries the stage's 12 units against the
   replica's 4 on Rs, so the two drops track at every current and corner. Outside test
   a 600 um sg13_lv PMOS shorts it. Its gate sits 1.05 to 1.22 V below vcc (operating
   points at each corner), from a 40k over 20k divider on an npn switch that test_en
   opens through an npn inverter. In TX the PMOS drops 20 to 26 mV at the quiescent
   current, and the gate drive draws about 50 uA from vcc in every mode. With nominal
   devices at tt the driver then tripped 0.23 and 0.03% high (replica ratio -0.15 and
   +0.05%).

   The switch is out of the design again. Its gate drive needs an inverter from
   test_en to a level near vcc, and the npn inverter saturates in test. At ff_cold the
   top bench's trapezoidal rule stalled on it at an input edge ("timestep too small" at
   300 ns, and at the fall of test_en without KLU), while a full run needs that bench
   at every corner. With the switch taken out, the driver's systematic trip error is
   back at +3.7 and +4.0% with nominal devices at tt (make trip-nominal), which the
   trip budget carries: 20 seeds at each corner stay well inside the 10% row. A level
   shift that steers a current instead of saturating a switch is left for a later
   revision.

Centre-tap switch in saturation
   The first gate drive saturated its npn switch (16 uA of base drive for 33 uA of
   collector current). The load-pull deck's transient, with the 0.5 ps step that the
   power deck also uses, then stopped at its first timepoint with 'timestep too small'
   on that npn, at tt and at ss_hot, while the operating point and the idle transient
   ran. Fix: a diode in series with the base and a base-collector junction from the
   drive node to the collector hold the switch at a Vce of 0.66 to 0.81 V, and 200 kohm
   holds its base when off, because its Vce is then the whole of vcc. The power deck
   then ran at tt (psat 12.15 dBm, amam 0.19 dB).

Driver replica at its stage's Vce, with a steered gate drive
   The trip row holds at every corner, and every crossing of vcc and temperature with
   tt, ss and ff transistors is one. make crossed-trip (runs/crossed_trip.csv of
   b91ae45, every cell from its schematic) ran it with its 20 seeds at the eleven
   crossed corners of benches/crossed.py. It missed at tt_hot_high (11.59%), ss_hot_high
   (11.03%) and ff_hot_high (12.23%), one seed each and all on the driver's edges, and
   tt_cold_high sample 11 printed no value (the operating point of its fine sweep
   failed). With nominal devices at tt the driver replica read 2.2 and 2.6% below its
   share of the stage's current at -40 C and 2.375 V, 3.5 and 3.8% at 27 C and 2.5 V,
   and 5.9 and 6.1% at 85 C and 2.625 V (``signoff sim signoff/unapa28.toml trip
   --corner tt --samples 0 --at temp=... --at vdd=... --at vddd=...``). Cause: the
   replica's collectors sit on Rs about 0.5 V below the stage's (review row B4), and the
   stage's self-heating and avalanche, which grow with Vce and with temperature, lift
   its current and not the replica's. The locked corners pair 2.375 V with 85 C, so
   they hid the growth.

   Fix: the centre-tap feed of the note Driver replica below its stage comes back,
   with a gate drive that steers a current. The new block drv_feed sits between the
   vcc_drv pin and the xfmr_is centre tap. Rs/3 (15 units of Rs's rppd, 87 ohm) feeds the tap, and a
   2400 um sg13_lv PMOS shorts it outside test. Its gate sits one Vsg of a PMOS diode
   below vcc, which an npn mirror sinks about 50 uA from; the mirror's 58k reference
   runs from vcc. In test an NMOS on test_en shorts the mirror's base and 200k takes
   the gate to vcc. No npn saturates. The diode and the reference return to vcc, not
   vcc_drv, so that vcc_drv carries the stage's current alone: with them on vcc_drv,
   idle read 53 uA of driver current in RX (0.88% of 6 mA), against 14 nA now.

   - Scratch operating points (a copy of the idle deck, the four corners and
     ss_hot_high, ff_hot_high and ff_cold_low): Vsg 0.89 to 1.06 V, 0.85 to 1.39 ohm
     and 5.2 to 8.3 mV of drop in TX.
     In test the PMOS's gate is within 0.35 mV of vcc, and the tap sits 0.46 to 0.56 V
     below vcc with the driver on.
   - With nominal devices (``make trip-nominal``, runs/trip_nominal.txt) every flip lies
     within 0.56% of its edge at the four corners. The driver reads 0.79 and 0.38% at
     85 C and 2.625 V with tt, 0.40 and 0.09% with ss and 1.23 and 0.72% with ff, and
     0.04 and -0.08% at -40 C and 2.375 V with tt (``signoff sim ... --at``).
   - 20 seeds: 4.37% at worst over the eleven crossed corners (ff_hot_high, the
     driver's edge; make crossed-trip, runs/crossed_trip.csv), every run with a value,
     and 4.01% at worst over the four corners (ss_hot sample 5, the clean-clone .ci/run
     of 5ba87ab), down from 8.14% in that of 5b0aeba.
   - Width. With 1600 um (1.3 to 2.1 ohm) the in-band ripple rose from 3.734 to
     3.768 dB at ff_cold and from 1.816 to 1.839 dB at tt, because the drop on the
     collectors moves the band (as 10 ohm in the centre tap did, Input common mode on a
     centre-tapped source); a 1.8 pF MIM from the tap to ground did not change it. With
     3200 um the ripple read 3.751 dB at ff_cold, but the cascode's peak Vcb at ff_cold
     rose to 3.804 V against the 3.8 V of rule_vcb_out (3.796 V before, 3.798 V with
     1600 um and 3.796 V with 2400 um, the same deck): that peak moves by some mV
     whichever way the circuit changes. 2400 um gives 3.757 dB at ff_cold and 1.832 dB at
     tt, and 3.796 V of that peak (the clean-clone .ci/run of 5ba87ab).
   - Deck ties. The decks that save the lv MOS nets must place the core alike (the
     generated list of benches/mos_nets.py), and the new PMOS has a terminal on vcc_drv,
     so power, sp_tx, sp_rx, bias_loop and overdrive now tie vcc_drv and vcc_out to vcc
     instead of placing the core on vcc alone. With 0 V sources as the ties the power
     deck found no operating point under KLU (tt with 3200 um, ss_hot with 2400 um; the
     same deck without KLU, or without the ties, found it). 1 mohm ties found it at
     every corner. The load-pull deck, which builds its own two-stage chain with a
     fixed sense resistor, still feeds the driver straight from vcc, and was not run
     again.
   - Whole IP (the clean-clone .ci/run of 5ba87ab, against that of 5b0aeba): self-test
     word 127, 25.11 dB at 28 GHz and a TX turn-on of 40.5 ns at tt (39.3 ns before),
     and 22.15 dB and 42.1 ns at ss_hot (40.4 ns before), since test_en falls as tx_en
     rises and the PMOS closes with the stage already on. The gate drive's 75 to 80 uA
     outside test lifts DC power at tt by 0.19 mW, to 83.49 mW, and the RX supply
     current by 80 uA, to 10.47 mA.
   - Run time: that run took 5,697 core-seconds, and the clean-clone run of 5b0aeba
     just after it on the same machine 5,740 (runs/cpu_time.csv and
     runs/cpu_time_5b0aeba.csv). Power took 85 s and kick 33 s longer, and trip's
     seeded samples 113 s shorter.
   - ``make le-margin`` on b8590b5 (runs/le_line_margin.csv) reads amam at ss_hot of
     0.526, 0.360 and 0.353 dB with le_line 30 pH short, at its value and 30 pH long,
     as before drv_feed, so 30 pH short still misses the 0.5 dB row (signoff/pending).

Three stops in the first clean-clone run with drv_feed
   The clean-clone .ci/run of 908e47a failed on three benches.

   - The model bench's command includes the whole core, and its configuration lists the
     cells it draws on; drv_feed was not among them, so ngspice read "unknown subckt
     drv_feed". Fix: drv_feed is listed. At ss_hot the model then reads evm -25.17 dB
     and amam 0.327 dB (``signoff sim ... model --corner ss_hot``).
   - The kick deck's operating point at tt failed under KLU in gmin and source stepping
     and in the transient operating point, with singular matrices at xcore.xwin.ys_lo
     and xcore.vcas; the same deck with 1600 um of PMOS, or without KLU, found it in
     dynamic gmin stepping (scratch copies of the run folder, op alone). Fix:
     rshunt=1e12, 1 pS from every node to ground (the trip deck has 10 pS); the row then
     reads 0.001 mV of ring and 0.019 mV of tail at tt.
   - The top deck at ss_hot stopped at 1.421 us, 5 ns after done, with "timestep too
     small" on xdrv.xqp1, an HBT at zero current (its self-heating node 5e-8 K above
     ambient) while the output stage's bias turned off; no driver node moved. Fix: the
     same 1 pS shunts, with which ss_hot and tt run through (word 127 at both).

Trip sweep cost
   The trip deck took 15 to 36 s a run, half of the CI CPU time. Most of it went into
   eleven analyses, each of which restarts from reset and solves its own operating
   point (0.7 to 1.3 s each). It now runs three:

   - a coarse sweep of the driver, which finds where each comparator's first pair
     balances;
   - a sweep of the driver through a window of +-1 uA of added current around each
     balance in 0.02 uA steps, in which the output moves from rail to rail within one
     step, so each flip is known to 0.016% of stage current or better;
   - a coarse sweep of the output stage, read where v(isense) - v(tap) reaches the value
     found at the driver's flip, on cubic splines.

   The comparators see only v(isense) against their taps, so they flip at the same
   difference whichever stage is on. The replica current is read from the same sweeps
   at the same points. On seeds 1, 10 and 18 at tt the output stage's flips read this
   way agreed within 0.04% with a fine window run on the output stage itself, which is
   the sum of the two windows' half steps. Over 20 seeds at tt and 20 at ff_cold the
   flip lay up to 0.56 uA from the first pair's balance, and a flip outside the window
   fails the run. Run alone with ngspice on one core, a run takes 4.7 s at tt against
   16 s before. At ff_cold the second and third points of every sweep fall back to gmin
   stepping, whatever source is swept, so a run takes about 13 s there against 31 s.

Trip operating point at ss_hot with seed 9
   After the input network was added, the first operating point of the trip deck's
   driver sweep failed at ss_hot with seed 9 (gmin, source stepping and the transient
   operating point all failed, with a singular matrix at xcore.xwin.tap2), and the row
   had no value. The new elements carry no DC current, so the seeded draws most likely
   fell differently on the devices. Fix: ``rshunt=1e14`` in the trip deck, 10 fS from
   every node to ground. The 20 samples at ss_hot then read 1.86 to 8.39% (sample 13),
   against 7.53% at worst over the 80 samples of the landed run.

Trip operating point at ff_cold with sample 1
   With the fitted passives and the 10 ohm bias resistor in the core, the seeded draws
   fell differently again, and in a clean-clone run the trip deck's first operating
   point at ff_cold, sample 1, failed (gmin and source stepping) and its transient
   operating point ran past the bench's 7 minutes. With rshunt=1e12 that sample read
   3.10%, but in the next clean-clone run tt sample 9 failed its operating point the
   same way. Fix: rshunt=1e11, 10 pS from every node to ground, with which both samples
   find their operating point (3.10% and 2.17%, scratch copies of the run folders).
   Such shunts move the samples by less than 1e-4 points (ss_hot sample 9 and tt
   sample 13 at 1e12 against 1e14).

The top bench on the fitted le_line
   The same run's top bench stopped on "no such vector l.xip.xcore.xle.lp#branch",
   because it reads the output stage's current in le_line's inductor and the fitted
   model names its sections lp1, lp2, ln1 and ln2. Fix: the deck reads lp1, the section
   at e_p. No test caught it, because only the top bench reads an element inside a
   passive.
   With the fitted balun_out in the core, ``signoff sim`` of top read "no such vector
   l.xip.xcore.xle.lp1#branch" at ss_cold, ss_hot and ff_cold, though tt ran: the
   vector list of the transient held every other saved vector, but not that one. Fix:
   the deck saves the same current as @l.xip.xcore.xle.lp1[i], which runs at ss_hot and
   tt and reads the same turn-on time at tt (38.86 ns; scratch copies of the run
   folders). Why ngspice dropped the branch vector was not found.

Top bench step at ss_cold
   In the same run the top bench at ss_cold stopped at 300 ns with "timestep too small"
   in the driver's bias cell. The deck ran trapezoidal integration with trtol=0.15 to
   hold the gain within 0.1 dB of the AC analysis, and with the fitted xfmr_in's 32
   couplings that step collapsed. Fix: trtol=1, with which ss_cold and tt run through
   and read 26.56 and 27.04 dB, against 26.88 and 27.29 dB in AC (gear integration read
   25.87 dB at ss_cold, scratch copies of the run folders).

Power bench's last step with le_line bypassed
   The next clean-clone run (6883410) met every row it could, but its faults check failed:
   with le_line bypassed, the power bench at ss_hot stopped with "timestep too small" at
   pa_output's unit x79, so amam had no value there and the fault was not read as caught.
   The run had reached 15.9999981 ns in 0.5 ps steps, 1.9 fs short of its 16 ns end,
   and ngspice found no solution for the 1.9 fs step that was left (step cut to
   6e-25 s). ``.options minbreak=1e-14`` did not end the run there, and a run of the good
   circuit with trtol=1 had not ended after 1.5 times the plain run's time and was
   stopped. Fix: the deck stops at 16.002 ns.
   On scratch copies of the run folders the faulted deck then runs through at ss_hot and
   reads amam 0.845 dB against the 0.5 dB row (0.294 dB on the good circuit).

   With the driver's emitters bypassed to their twins, the clean-clone run of 7395348
   failed its faults check the same way at ff_cold. The faulted run had reached
   16.002 ns within rounding, and ngspice found no solution for the last step of
   6e-25 s. Fix: the deck stops at 16.00225 ns, half a step off the 0.5 ps grid, so a
   run on the grid ends with a step of 0.25 ps. On scratch copies of that run's folders
   the faulted deck runs through at all four corners and reads amam 1.09 to 2.98 dB,
   and the good circuit at ff_cold reads the same figures within 0.002 ns of fitted
   time constant and 0.01 mV of vcas_hold.

Bench time-outs after the loaded run
   The clean-clone run of 92e09e4 shared the machine with make ruggedness and make
   overdrive, and its longest runs (runs/cpu_time.csv) put power at 1,739 s, kick at
   1,089 s, idle at 172 s, sp_rx at 41 s and sp_tx at 30 s, so the time-outs of power
   (50 minutes), kick (45), idle (10) and sp_rx (2) were under four times the longest
   run. Fix: 120, 75, 12 and 3 minutes, and 3 for sp_tx.

Run time after the input match
   The full .ci/run on 12e303b took 13,604 core-seconds, against 12,263 for the landed
   commit d0e444c run the same way on the same machine 50 minutes later (1.11 times,
   runs/cpu_time.csv and runs/cpu_time_d0e444c.csv). The single-threaded bench runs
   grew from 9,661 to 10,702 s, mostly in trip (+15%), power (+12%) and kick (+13%).
   Those decks changed only by the three input-match devices (one rppd and two MIMs)
   and, in trip, rshunt. To separate the decks from the machine, the idle, kick and
   trip benches at tt of both commits ran side by side on one machine, one thread each
   (``signoff sim ... -j 1``, six runs at once, user CPU seconds of ``time``):

   =======  =========  =========  ======
   Bench    d0e444c    12e303b    Ratio
   =======  =========  =========  ======
   idle     100.5      100.6      1.00
   kick     461.5      431.1      0.93
   trip     364.4      381.6      1.05
   =======  =========  =========  ======

   So most of the 1.11 was the machine's state between the two CI runs, not the decks.
   idle, whose deck did not change, read 76 and 99 s in those two runs, and seq_flow,
   a logic flow whose inputs did not change either, 204 and 245 s. trip costs 5% more
   with the input network and rshunt. The row stays in signoff/pending until a
   clean-clone run of both commits, made side by side, gives the ratio.

Trip error budget
   With nominal devices (``make trip-nominal``, runs/trip_nominal.txt) every flip now
   lies within 0.5% of its edge. Each cell gives the replica-ratio, comparator and stage
   error in percent. Both stages show the same comparator error, because the output
   stage is read at the driver's flips.

   =============  =====================  =====================  =====================  =====================
   Stage, edge    tt                     ss_hot                 ss_cold                ff_cold
   =============  =====================  =====================  =====================  =====================
   driver, low    -0.15 / +0.08 / +0.23  +0.03 / -0.03 / -0.06  +0.01 / -0.05 / -0.06  -0.28 / +0.19 / +0.48
   driver, high   +0.05 / +0.08 / +0.03  +0.18 / -0.02 / -0.20  +0.07 / -0.09 / -0.16  -0.05 / +0.17 / +0.22
   output, low    +0.31 / +0.08 / -0.23  +0.33 / -0.03 / -0.35  +0.23 / -0.05 / -0.27  +0.26 / +0.19 / -0.06
   output, high   +0.34 / +0.08 / -0.27  +0.35 / -0.02 / -0.36  +0.24 / -0.09 / -0.33  +0.28 / +0.17 / -0.11
   =============  =====================  =====================  =====================  =====================

   Over 20 seeds the replica-ratio error has a sigma of 1.0 to 1.8% and the comparator
   error 0.8 to 1.0%. The worst stage error is 5.63% at tt and 5.02% at ff_cold, both on
   the driver's low edge of seed 13 (``signoff sim signoff/unapa28.toml trip --corner tt``
   and ``--corner ff_cold``). Before the two fixes above the worst was 8.70% at tt and
   9.09% at ff_cold.

AM-AM at ss_hot
   The first full run gave 0.523 dB of gain deviation at ss_hot against the 0.5 dB row
   (0.19 to 0.29 dB elsewhere). The gain only compresses. At 3 dBm out the driver's
   voltage gain drops 0.36 dB and the output stage's 0.25 dB at ss_hot, against 0.27 and
   0.12 dB at tt. vb_drv, vb_out and vcas move less than 2 mV up to 3.6 dBm out, so the
   bias loops are not the cause, and forcing vcas to 1.56 V or 1.68 V (0.526 and
   0.497 dB) showed that the output CE headroom is not either. Three attempts were run
   with the power bench at ss_hot:

   1. More RF emitter degeneration in the driver (the rsil in series with each emitter
      bypass from 31 to 45 ohm): 0.520 dB, Psat 10.01 dBm, gain down 0.7 dB. The
      driver's compression did not move, so it is not set by its emitter feedback. Not
      kept.
   2. le_line from 130 to 170 pH (series R 1.525 to 1.994 ohm, wL/Q): 0.427 dB at
      ss_hot, 0.231 dB at tt. It costs about 0.5 dB of Psat and 1.5 to 2 dB of S21 at
      every corner, and the driver's peak Vcb at the top drive step rises from 3.58 to
      3.85 V at ff_cold.
   3. le_line at 150 pH: 0.463 dB at ss_hot, but the power runs at tt and ss_cold
      stopped with "timestep too small" on the output stage at 16 and 21 ns, so the
      value was rejected.

   le_line was then 170 pH. The full run with it met every built row at every corner
   (amam 0.427 dB at ss_hot, trip 9.09% at ff_cold), and the README's table is from
   that run. The driver's peak Vcb at the top drive step exceeds the 3.8 V BVcbo
   minimum at ff_cold, which stands in signoff/pending.

   After the winding DC resistance went into the model, the load-pull was run at tt and
   ss_hot (``make loadpull``, runs/loadpull.csv). On the loads presented at 24, 27 and
   30 GHz, tt meets the 0.4 dB aim from 100 pH on (0.36 dB at worst), while ss_hot needs
   190 pH (0.36 dB at 30 GHz, against 0.44 dB at 160 pH). le_line became 190 pH. The
   stepped power deck of that time, before cas_bias and the centre-tap trap below, gave amam 0.325 dB and Psat 9.81 dBm at ss_hot, and 0.176 dB and
   11.98 dBm at tt. The peak Vcb at the top drive step rose on both stages, to 4.07 V on
   the driver and 5.07 V on the cascode at ff_cold (3.85 and 4.67 V before), and the
   cascode's 3.83 V at tt is now above the 3.8 V BVcbo minimum as well. At tt the
   winding change alone, with le_line still at 170 pH, had already taken the cascode
   from 3.54 to 3.78 V (Psat 12.15 dBm).

Load-pull deck oscillating in common mode
   With the new winding model, the load-pull deck's two stages broke into a common-mode
   oscillation near 38 GHz (2.8 V peak-to-peak on the driver collectors, AM-AM of 4 to
   5 dB), while the power deck's whole IP stayed clean. The deck fed the xfmr_in centre
   tap straight from vb_drv, without the 20 ohm that damps the driver's common mode in
   the IP. Fix: the deck now has that resistor too.

Corners closed on the schematic
-------------------------------

vcas moved under drive
   The cascode bases sat on a 3.6 k over 6.5 k rppd divider. In a CW hold at +2 dBm
   available, vcas rose 113 mV at ff_cold (base current flowing out under avalanche)
   and fell 100 mV at ss_hot, and was still falling after 20 ns (12 to 21 ns CW hold
   decks run with ``signoff sim`` at ff_cold and ss_hot, not kept). Fix: cas_bias, a
   stack of two diode levels of npn13G2 units fed from vcc through an rppd and
   decoupled by 2.4 pF. It sinks and sources alike with every Vcb at zero and no loop
   to compensate, and sits at 1.69 V at tt, 1.60 V at ss_hot and 1.79 V at both cold
   corners. With 2 mA and four units a level, vcas moved 14 mV at ss_hot and 5 mV at
   ff_cold in the schematic hold. On the extracted core the hold reaches 14.2 dBm at
   ff_cold, the cascode bases then draw about 1.3 mA, and the power bench read 39 mV
   (power at ff_cold). The first full run after that, with a 4 mA feed, read 22.5 mV at
   ss_hot and 24.0 mV at ss_cold against the 20 mV of the vcas_hold row, and 6 mA still
   left 18.0 mV at tt (power at tt), because the cascode bases draw about 1.8 mA in the
   hold there. The stack now takes 10 mA through 79 ohm, two Nx = 10 devices a level, which
   costs 25 mW in TX and in RX. A feed that only TX turns on, or a regulated PMOS
   source, would save most of that and is left for a later revision.

Second harmonic at the output collectors
   A stiff vcas alone would have raised the cascode's peak Vcb at ff_cold to about
   4.3 V, because the collector peak was 6.0 V from a 2.625 V supply. A Fourier split
   of the collectors in the hold showed 1.22 V of common-mode second harmonic against
   2.13 V of differential fundamental. Even harmonics flow in the balun centre tap,
   and with the tap on vcc the halves' common-mode inductance (about 296 pH each)
   and the collector capacitance left them some 140 ohm at 56 GHz. Fix: the tap is
   fed through a 1 nH choke (ct_feed) and returned to ground through 63 fF, which
   series-resonates with the halves at 56 GHz. 200 ohm across the choke damps the
   parallel resonance. The differential path does not pass the tap, so
   S21, K and RX loss did not move (sp_tx and sp_rx at tt, ss_hot and ff_cold). In
   the CW hold with cas_bias, the common-mode second harmonic fell to 0.39 V at ff_cold
   and 0.20 V at ss_hot, the peak Vcb to 3.00 V at ff_cold, and the held output was
   13.2 dBm at ff_cold and 10.97 dBm at ss_hot (9.31 dBm before). The kick bench at
   ff_cold still reads 0.13 uV of ring and no tail growth.

   The balun primary was later retuned to 400 pH a half for the extracted output
   stage, which leaves each half about 228 pH of common-mode inductance. A scratch AC
   sweep of the common-mode impedance at the collectors (balun_out, the trap, the
   extracted 18.4 fF a collector and the 118 fF ant capacitor, devices left out) reads
   15 ohm at 56 GHz and 14 to 22 ohm from 48.5 to 59 GHz, with the parallel peak of
   about 185 ohm near 13 GHz. The 63 fF was left where it is.

trx_switch gate against its drain
   At full power the switch drain at rx swings some 70 mV below ground, so with its
   gate at 1.32 V the pair reached 1.355 V at ff_cold. Fix: 133 kohm from gate to
   ground puts the gate at 0.93 of sw_on. The same ff_cold hold read 1.25 V.

Output stage from its extraction
--------------------------------

Emitter capacitance against le_line
   Once pa_output was simulated from its extraction, S21 at tt fell from 24.8 to
   8.16 dB and K to -1.32, and the RX loss rose from 1.61 to 3.60 dB (sp_tx and sp_rx at
   tt). The extraction puts about 150 fF from each emitter side to ground: 45 fF on e_p
   and e_n, and about 9 fF on each of the 12 unit emitters, mostly the bottom plates of
   the 25 um bypass MIMs, which tie the units to e_p at RF. With the 170 pH of le_line
   this parallel-resonates near 30 GHz, so the emitter impedance peaked in the band and
   the gain collapsed.

   We kept the degeneration that the load-pull sized and moved the resonance out of the
   band. le_line is now 96 pH a side (TopMetal2, 20 um by 153 um, Q of 15 at 28 GHz).
   Together with the 152 fF it gives 22 to 35 ohm of emitter reactance from 24.25 to
   29.5 GHz, against 26 to 32 ohm for 170 pH on the schematic. Of the values we worked
   out by hand from the lumped elements, 96 pH is the closest fit over the band (2.5 ohm
   rms). The parallel resonance is now near 42 GHz.

Collector capacitance and the output match
   The extraction has 18.4 fF on each output collector against the 4 fF estimate. In RX
   the balun_out primary is resonated with the off-state collector capacitance, and the
   extra capacitance pulled that resonance below the band, so the loss was worst at
   29.5 GHz. The primary is now 400 pH a half (10 um by 426 um, from 493 pH). The
   coupling factors of balun_out were kept as they were.

   With the shorter primary, the 171 fF ant-side MIM of trx_switch overtuned the
   secondary and cost gain and RX loss at the top of the band. It is now 8.8 um square
   (about 118 fF), which still holds the lambda4 pi's 114 fF.

   The attempts below were run at tt on copies of the sp_tx and sp_rx run decks of
   ``signoff sim`` with only the passives or the MIM size changed.

   ==========  ===============  ========  ============  ============
   le_line     balun_out half   ant MIM   S21 min (dB)  RX loss (dB)
   ==========  ===============  ========  ============  ============
   170 pH      493 pH           10.6 um   8.16          3.60
   80 pH       493 pH           10.6 um   24.40         3.60
   95 pH       493 pH           10.6 um   22.33         3.60
   95 pH       440 pH           10.6 um   22.15         2.66
   95 pH       400 pH           10.6 um   21.89         2.12
   90 pH       340 pH           10.6 um   21.95         1.56
   90 pH       300 pH           10.6 um   21.34         1.31
   90 pH       370 pH           11.5 um   21.33         2.24
   90 pH       370 pH           9.5 um    23.28         1.47
   90 pH       400 pH           8.0 um    24.46         1.51
   90 pH       400 pH           8.8 um    24.08         1.59
   90 pH       430 pH           8.0 um    24.79         1.76
   96 pH       400 pH           8.8 um    23.23         1.59
   ==========  ===============  ========  ============  ============

   A shorter primary lowers the RX loss and costs a little TX gain, and a smaller ant
   MIM helps both. The 8.0 um MIM would be slightly better in both figures but drops
   below the pi's 114 fF, so 8.8 um is kept.

   With the last row, ``signoff sim signoff/unapa28.toml sp_tx`` and ``sp_rx`` at each
   corner give:

   =======  ============  =====  =====  ============  =====  =====
   Corner   S21 min (dB)  K tx   delta  RX loss (dB)  K rx   delta
   =======  ============  =====  =====  ============  =====  =====
   tt       23.23         45.3   0.946  1.586         1.005  0.957
   ss_hot   19.60         58.3   0.937  1.999         1.006  0.949
   ss_cold  22.87         33.8   0.951  1.869         1.005  0.966
   ff_cold  27.23         23.5   0.956  1.296         1.005  0.966
   =======  ============  =====  =====  ============  =====  =====

   S21 still falls across the band, from 28.4 dB at 24.25 GHz to 23.2 dB at 29.5 GHz at
   tt. K of the RX path is 1.005 to 1.006, as it was before the retune.

Unit emitter probes of the power bench
   The power bench and post_power.py read the output stage's emitters as
   xcore.xout.ep1 and xcore.xout.en1, and top and trip probed pa_output's devices by
   name. The extraction names those nets after the layout (emitter, emitter\_, and so
   on) and renumbers the devices, so with pa_output extracted those benches stopped.
   Fix: the power bench reads the emitters at le_line (e2_p, e2_n), top reads the
   output stage's current in le_line, and trip reads the output replica current from
   the sense resistors, whose conductance it takes from the driver sweep. The figures
   below came from a scratch copy with one unit's emitter probed on each side, before
   that fix.

   =======  ==========  ==========  =======  =========  ===============  ==============
   Corner   Psat (dBm)  AM-AM (dB)  PAE (%)  Gain (dB)  Cascode Vcb (V)  Driver Vcb (V)
   =======  ==========  ==========  =======  =========  ===============  ==============
   tt       13.45       0.161       21.1     24.8       2.87             2.82
   ss_hot   12.18       0.343       17.1     21.1       2.42             2.63
   ss_cold  12.55       0.155       19.0     24.6       2.37             2.60
   ff_cold  14.27       0.085       22.3     29.1       3.27             3.03
   =======  ==========  ==========  =======  =========  ===============  ==============

   In that copy at ff_cold the largest lv MOS terminal voltage was 1.32003 V, at xmen2p
   in wincmp, whose drain (enbuf) dips 37 uV below ground during the hold (see the lv MOS
   note under Benches).

   The kick bench at ff_cold (``signoff sim signoff/unapa28.toml kick --corner ff_cold``)
   reads 0.25 uV of ring, 1.3 uV of tail and no tail growth.

Load-pull on the extracted core
   benches/loadpull.py includes cells/pa_output.spice, pa_bias.spice and
   trx_switch.spice, so ``make loadpull`` still maps the schematic. We ran it once on a
   scratch copy of the tree with the three extracted netlists in their place (two
   workers, 24 minutes). It picks 100 pH at tt and at ss_hot, the smallest value it
   tries, which agrees with 96 pH within its 30 pH steps. At 100 pH the AM-AM on the
   presented loads is 0.12 dB at tt and 0.32 to 0.36 dB at ss_hot, with Psat of 13.8 to
   14.1 dBm and 11.7 to 12.0 dBm at the collectors. From 130 pH up the line nears its
   resonance with the emitter capacitance, and at tt the AM-AM jumps to 4.3 dB and Psat
   drops to 10.1 dBm.

   ``make loadpull`` now takes its cells from a short ``signoff sim`` run, so pa_output,
   pa_bias and trx_switch are the extracted netlists that the benches simulate, and
   le_line is the fitted model made longer or shorter (every R, L and C scaled by one
   length ratio), at 30 and 15 pH either side of its 96.2 pH. On the presented loads
   the AM-AM meets the 0.4 dB aim from 66 to 96 pH at tt (0.12 to 0.25 dB) and from 81 pH
   up at ss_hot (0.22 to 0.35 dB), and misses at 111 pH and above at tt. It picks
   81.2 pH as the smallest value that meets the aim at both corners. The drawn 96 pH lies
   in the same range and keeps more margin at ss_hot, so le_line is not redrawn
   (runs/loadpull.csv, doc/plots/loadpull.png, commit 1414fe5 with the fitted models
   in the work tree).

   The power bench with le_line 30 pH above and below its value (``make le-margin``,
   runs/le_line_margin.csv) holds the amam row at tt and ss_hot in all six runs, at
   0.456 dB at worst (ss_hot, 66 pH). At 126 pH and tt the load-pull reads 1.38 dB on the
   presented loads where the power bench reads 0.14 dB. loadpull.sp has no input match,
   sets vcas by a divider and steps its drive with 20 ps edges, which is the likeliest
   cause, but it has not been isolated.

Benches
-------

Power read before it settled
   The stepped power deck read each 1 ns step 0.5 ns before its end, after 0.1 ns
   envelope edges. A 20 ns CW hold read Psat 0.2 dB lower at ss_hot, and the cascode saw
   6.3 V collector to base on the 0.1 ns turn-on edge at ff_cold. Fix: 1 ns raised-cosine
   edges, short steps up to the AM-AM limit, three levels held 1 ns each for PAE, and a
   6 ns hold at +2 dBm available whose output is fitted with an exponential (time
   constant bounded at 0.2 to 20 ns) and read where it settles. On a 20 ns hold the fit
   of the first 6 ns agreed with the hold's end within 0.02 dB at tt and ss_hot. Device
   peaks are read in the settled windows only. The deck was later cut to 16 ns, with two
   PAE levels and a 4.5 ns hold (see Run time of the full run).

Settling fit of a flat hold
   With attempt 1 of the input retune (Input match and band ripple), the power bench
   at ff_cold stopped with "no settling within a time constant of 20 ns". The hold's
   six reads were flat within 1.1 mdB (14.0943 to 14.0954 dBm), and a free fit of that
   round-off ran its time constant to 20 ns and put the asymptote more than 5 mdB from
   the last read. Fix: a hold whose reads already lie within 5 mdB is taken as settled
   and read at the shortest time constant, and a steady drift of 10 mdB still fails
   (tests/test_post_power.py). The same hold then read Psat 14.09 dBm.

Power operating point at tt with KLU
   After cas_bias and the driver centre-tap feed went in, the power deck's operating
   point at tt failed in gmin and source stepping alike (first full run after the
   retune), while the other three corners and every other deck at tt converged. The
   same deck without KLU converges in dynamic gmin stepping, so the power deck now uses
   ngspice's own sparse solver.

Trapezoidal ringing in the power currents
   With the trapezoidal rule at a 1 ps step, the driver base current jumped by 10 uA
   from one window to the next at ss_hot and settled with the wrong sign. The power deck
   runs gear with the step held to 0.5 ps, which reads small-signal gain 0.09 dB under
   sp_tx at tt.

Numerical loss in the top bench
   The top deck ran gear with `tran 1n 8u`, so the 28 GHz window took whatever step the
   error test allowed, and gear's loss read the gain 0.8 to 1.0 dB under sp_tx. Options
   set in the control block before a resume have no effect in ngspice 45, so the
   integration method must be the whole run's. Fix: trapezoidal with trtol 0.15, which
   reads 0.08 dB under sp_tx at tt and 0.07 dB at ss_hot. At its default trtol the
   trapezoidal rule shifted the matching networks up by about 0.26 GHz and read 0.36 dB
   low.

Oscillator bench cost
   The osc deck waited 1 us before the enable and stepped at 20 ps for 1.4 us (143 s at
   tt here, 402 s on a loaded machine). The bias nodes settle within 100 ns of the supply
   ramp, so the enable now comes at 200 ns and the run stops at 0.85 us with a 0.1 ns
   step, 27 s at tt with the same start time and frequency within 0.1%.

lv MOS rule at a 1.32 V logic supply
   At ff_cold the logic supply is 1.32 V, so the wincmp enable buffer's devices sit across
   exactly the rule's limit, and under the 28 GHz drive their nodes moved by 14 uV
   (1.32001 V in the power bench at ff_cold). The settled lv MOS figure is now read to
   the millivolt, the rule's own resolution. The trx_switch gate to drain, the largest
   pair that the drive itself sets, is below it with the gate at 0.93 of sw_on.

Sequencer testbench
   benches/unapa28_seq_tb.sv (the seq_tb bench, ``make seq-tb``) checks the ten outputs
   of unapa28_seq against a cycle model a quarter period after every rising clock edge
   and 1 ns after every mode-pin change. The model takes each st_word bit from the
   comparator pattern that the bench set, never from cmp_lo and cmp_hi. Pins change half
   a period away from the rising edge. The bench covers:

   - every ordered pair of the eight tx_en, rx_en and test_en settings at 90 and 30 MHz
     and with the clock stopped low and high,
   - a self-test run at 90 and at 30 MHz for a healthy pattern and seven failing ones
     (off-state leak, each stage low or high, comparator stuck low or high), so that
     every st_word bit is seen set and cleared,
   - st_start held, pulsed for one period, pulsed for 0.6 of a period over an edge and
     for 0.4 of a period between edges (no run), raised again during a run (ignored) and
     after done, and high as test_en rises (a run starts once the sequencer is released),
   - test_en falling in each phase and after done, with the clock running and stopped
     high and low,
   - power-up from unknown pins with the clock running, held low and held high.

   The bench's comparator is a pure delay on the stage currents. The sequencer samples
   at count SETTLE - 1 from the second synchroniser flop, so it reads the comparator as
   it stood at the edge SETTLE - 2 periods after the enable changed. The bench settles
   the comparator SETTLE - 2.5 periods after each change (150 ns at 90 MHz, 450 ns at
   30 MHz), between two edges. On the clean design the bench gives failures = 0 and
   x_after_reset = 0 (``signoff sim signoff/unapa28.toml seq_tb``, 1.7 s of wall time
   here). Sampling at SETTLE - 2 (tests/faults/seq_early_sample.patch) gives
   failures = 1020, and a scratch copy of the bench whose comparator settles one period
   later fails the clean design on 866 checks. No failure was found in the sequencer.

   After reset means any time once test_en has been low, because test_en is the
   sequencer's only clear. The clear is written as an asynchronous clear on the falling
   edge of test_en, so a simulation that starts test_en at 0 with no event and no clock
   edge leaves the flops unknown, and en_drv, en_out and st_word go unknown once test_en
   rises (a scratch bench). The synthesised flops clear on the level, and the reset test
   powers up from unknown pins, which gives that edge.

Unknown comparator in the first testbench
   Icarus 13 returns true for ``$isunknown`` of a concatenation of an automatic
   function's arguments, so the bench's comparator read unknown from the first mode change
   on and 1468 checks failed. The bench now tests for unknowns with ``===``.

Model
-----

The complex-baseband model (model/pa_model.py) is memoryless in the envelope,
``y = G(|x|) x`` with ``G = g exp(j phi)``, where ``|x|^2`` is the available input
power and ``|y|^2`` the power in the antenna load. The model bench (model/characterise.py) fits it at each
corner from a swept 28 GHz transient that it runs itself, on the same netlists as the
decks, and then compares it with a CW hold and runs the OFDM record.

Fit
   Gain in dB and AM-PM in degrees are each a shape-preserving piecewise cubic (PCHIP)
   against the available input power in dBm through the measured points. Below the
   lowest point the gain is flat, and above the top point the output power and phase
   are held. We chose PCHIP over a Rapp AM-AM and a Saleh AM-PM because the points are
   exact reads of one circuit, and a curve of two or three parameters would add its own
   error to the 0.5 dB agreement. A plain cubic spline would overshoot between steps of
   5 to 6 dB around the knee, whereas PCHIP stays within the range of neighbouring
   points, so the model's AM-AM is never larger than its points allow. The knots go to
   model_fit.json in the run folder and to the bench's log.

Sweep and hold
   The sweep has the power deck's pins, loads and settings (gear, KLU, a 0.5 ps step
   and the header's reltol of 1e-4), 1 ns raised-cosine edges, and seven levels of
   1.3 ns at -46, -30, -24, -19, -14, -9 and -3 dBm available. Each level is read by
   Fourier over its last 0.3 ns, and AM-PM is the phase of ant's fundamental against
   that of the differential source. The lowest level stays more than 10 dB below 3 dBm
   out even with the 37 dB of gain that le_line bypassed gives at ff_cold. The top
   level compresses ss_hot, the weakest corner, by 6.6 dB, so the OFDM peaks about
   10 dB above the 3 dBm average fall inside the fitted range at every corner.

   The agreement run is a second deck, a CW hold at the drive that the fitted model
   puts at 3 dBm out, with a 1 ns edge and 2 ns flat, read in five 0.3 ns windows after
   the first 0.5 ns. A hold whose windows spread less than 0.005 dB is read in its last
   window, as post_power.py takes such a hold, and otherwise its output is fitted with
   an exponential. The largest spread seen was 0.0009 dB. In a 6 ns scratch hold at
   -21 dBm at tt the output read 3.651 to 3.653 dBm from 0.3 ns after the edge to the
   end, so at this level the reads settle within the edge. gain_err_db is the
   difference between the model's gain and the hold's at the hold's own drive. The hold
   does not enter the fit.

OFDM record
   model/ofdm.py builds one slot (14 symbols) of 120 kHz spacing, 3168 subcarriers, a
   4096-point FFT at 491.52 MS/s and the normal cyclic prefix, oversampled four times,
   with 64-QAM on every subcarrier from a fixed seed and no clipping or filtering. The
   input is scaled until the model's mean output is 3 dBm. EVM is taken over all data
   subcarriers after one best-fit complex gain, and ACLR over 380.16 MHz at +-400 MHz,
   of which the worse side is printed. Both spectra in ofdm_spectrum.csv are in dB
   against the output's mean density over the main channel, with the input raised by
   the small-signal gain, so that a linear amplifier would overlay them. The input's own
   ACLR is -44.5 dB. Its PAPR is 10.72 dB as the peak over the record (papr_db) and
   9.60 dB at 0.01% of the CCDF (papr_ccdf_db). The record takes about 1 s in Python.

Agreement at the corners
   ``signoff sim signoff/unapa28.toml model --corner C --out build/sim_C`` on 8927d9c,
   the four corners at once and then one at a time, with the same figures both ways:

   =======  ==========  ===========  =========  ==========  ===========  =========  ==========  ========  =========
   Corner   Gain (dB)   Drive (dBm)  Hold (dB)  Model (dB)  gain_err     AM-AM      AM-PM       EVM (dB)  ACLR (dB)
                        at 3 dBm                            (dB)         (dB)       at 3 dBm
   =======  ==========  ===========  =========  ==========  ===========  =========  ==========  ========  =========
   tt       24.84       -21.68       24.689     24.683      0.006        0.161      -0.04       -28.8     -34.9
   ss_hot   21.06       -17.74       20.744     20.739      0.006        0.324      -0.49       -25.2     -31.6
   ss_cold  24.57       -21.41       24.414     24.406      0.008        0.160      -0.25       -27.9     -34.1
   ff_cold  29.05       -25.97       28.973     28.972      0.001        0.080      +0.23       -32.5     -38.0
   =======  ==========  ===========  =========  ==========  ===========  =========  ==========  ========  =========

   The model's AM-AM agrees with the power bench's (0.168 dB at tt, 0.335 dB at
   ss_hot) within 0.011 dB. EVM meets the stretch row everywhere, with ss_hot only
   0.18 dB inside it. The largest lv MOS voltage in the read windows is vddd itself.

le_line bypassed
   With tests/faults/le_line_bypassed.patch applied to a copy of 8927d9c
   (``signoff sim signoff/unapa28.toml model --corner tt`` there), the small-signal gain is 31.69 dB and the model's AM-AM
   reads 0.509 dB, so model_amam fails. EVM moves to -23.4 dB and ACLR to -29.9 dB,
   while gain_err_db stays at 0.017 dB. The hold at the same drive reads 0.525 dB below
   the small-signal gain, so the thin margin over 0.5 dB is the faulty circuit's own
   and not a product of the interpolation.

   A fault entry that rested on 0.009 dB would be lost to any small change of the
   circuit, so the same patch was run at ss_hot and ff_cold (``signoff sim
   signoff/unapa28.toml model --corner ss_hot,ff_cold`` on a patched copy of f146e3e).
   The model's AM-AM reads 0.772 dB at ss_hot and 0.605 dB at ff_cold, EVM -21.1 and
   -25.6 dB, ACLR -27.6 and -32.1 dB. The fault's second entry (le_line_bypassed_model)
   therefore reruns the row model_amam_ss_hot, which holds model.amam_db at ss_hot alone.
   ss_hot is also the corner where the healthy model's AM-AM is nearest the limit
   (0.324 dB), and its model run is the shortest (212 s).

Run time
   Run one at a time, with other work on the machine at a load of 1.5 to 3, the model
   bench took 307 s at tt, 212 s at ss_hot, 262 s at ss_cold and 309 s at
   ff_cold (wall time, all but 2 s of it user time), 1,090 s over the four corners. The
   sweep is three quarters of each run and the OFDM record about 1 s. Four at once, the
   runs took 334 to 433 s of ngspice each, and the faulty copy at tt took 356 s. The
   bench's 35 minutes are more than four times the longest of these.

Layout
------

The three drawn blocks met these while their scripts were brought up. Each is fixed in
layout/ and the kit's DRC deck reads no violation (`make drc`).

- trx_switch Cnt.g: the gate poly bar began at the outer gate's edge, so the end
  contacts stood 15 nm out. The bar now runs 0.1 um past the outer fingers.
- trx_switch M2.b: the Metal2 to TopMetal1 stack sat 0.15 um from the drain join. One
  Metal2 rectangle now covers both.
- pa_output V2.b and TM1.b: `pya.DTrans(x, y)` with two Python integers picks the
  rotation and mirror constructor, so every via at whole-number coordinates landed at
  the origin. Vias are placed with `DTrans(DVector(x, y))`.
- pa_output M5.f: a capacitor strip 0.4 um from the 25 um plates broke the wide-metal
  spacing of 0.6 um. The strip is 0.5 um wide and 0.65 um clear.
- pa_output TM1.b: the TopMetal1 joint stopped 30 nm short of the top plate, which the
  PCell insets by 0.53 um at 25 um. The joint now overlaps by 1 um.
- pa_output M2.d: lone Metal2 pads of single via stacks on the replica taps were under
  the minimum area. They are 2 by 2 stacks.
- The kit's DRC runner took its thread count from ``--density_thr`` and ran 8 threads
  with ``--mp=1``. `make drc` gives both.
- LVS refuses the cparasitic wire loads as ideal elements. A drawn block's schematic
  has none, because its extraction replaces them.

Top bench stalled at the st_start edge
   With the centre-tap switch of the driver in place and the top bench on the
   trapezoidal rule, the run stopped at 300 ns with "timestep too small" on the test
   inverter npn of pa_driver (top at tt). That npn is saturated in test, and its base
   is fed through 40 kohm with only junction capacitance on it. Fix: 40 fF from its
   base to ground. top at tt then read 24.86 dB at 28 GHz against sp_tx's 24.91 dB,
   the self-test word 127 and a TX turn-on of 38.8 ns. After the gate divider of the
   centre-tap PMOS changed, the same stall came back at ff_cold in the full run, and
   the capacitor is now 150 fF. It did not hold: with the switch taken out (see
   the driver replica note) the stall moved to the disable npn of pa_bias, always at
   the st_start edge at 300 ns and at ff_cold. A saturated npn at -40 C and a 0.1 ns
   pin ramp are too stiff a pair for the trapezoidal rule, so the tester pins of the
   top bench now ramp in 1 ns, which a production tester's drivers match. top at
   ff_cold then read 29.09 dB and the self-test word 127.

Neutralisation fault on the output stage went unseen
   The planted fault first wired the output stage's Cn to the same side, in its
   schematic and its layout alike. On the extracted, retuned core k_tx stayed at 12.6
   to 20.4 under it (first full run), against 23 to 58 without it, so the row could
   not catch it. The cascode holds the CE collectors at a low impedance, so Cbc of the
   CE units feeds back little whichever way Cn is wired. The driver is a plain CE
   pair, and with its Cn wired to the same side K falls to -35 to -178 at the four
   corners (sp_tx, scratch copy). The fault now patches pa_driver.

Run time of the full run
   The first comparison was not made on one machine. The full run on 4ddc8f7 used 7,932
   core-seconds on one machine, and the landed 93618e1 6,642 on the same machine while
   three other runs shared it, which read as 1.19 times. On a later machine, alone and
   each from a clean clone with an empty HOME, ``bash .ci/run`` used 10,292
   core-seconds (user and system time) on 93618e1 and 14,411 on 10e790f, whose circuit
   and benches are those of 4ddc8f7: 1.40 times. runs/cpu_time_93618e1.csv holds the
   landed run's bench times on that machine; two of its osc runs were stopped at their
   5-minute time-out, so its figure is if anything low. On 10e790f the power bench took
   3,889 s over four corners and the le_line fault ran it once more (the faults check
   took 1,092 s of wall time on four workers), kick 2,304 s, trip 2,796 s and top 999 s.

   Fixes, each run at tt from the CI run's folders on that machine first:

   - The power deck is 16 ns long instead of 22.1. The AM-AM steps are 4 dB apart from
     -26 dBm (the last gives 6.2 dBm out at ss_hot, so 3 dBm is bracketed at every
     corner), the -13 dBm level is gone, and the top drive is held 4.5 ns. Read back
     from the 22.1 ns runs of 10e790f cut at 4.5 ns of hold, Psat moved by 0.002 dB at
     most at the four corners. In the new deck Psat, PAE and the device peaks agree
     with the old within 0.002 dB, 0.005 points and 9 mV, and amam within 0.02 dB
     (``signoff sim signoff/unapa28.toml power``, four corners). With le_line
     bypassed, amam at ss_hot reads 0.86 dB (0.83 in the old deck), so the fault is
     still caught.
   - KLU in the power and kick decks. The power deck's operating point now converges
     with KLU at all four corners (in dynamic gmin stepping; at tt it failed before the
     retune). KLU halves the factor time, which was a sixth of the power run, and
     kick's figures agree with the default solver's within 1%.
   - Tried and not kept: SPICE's default reltol of 1e-3 in the power deck saved a
     fifth of its time but moved the driver's mean base current in the hold from -128
     to -9 uA and the DC power by 0.4% at tt. In the trip deck noopiter with source
     stepping cut a three-point sweep's iterations by a quarter, but two seeded runs
     went from 51 and 22 s to 185 and 410 s and their fine sweeps gave no result. Each
     of trip's three analyses spends most of its 3,000 to 3,600 Newton iterations on
     full operating points at its first three points, each solved again by dynamic gmin
     stepping (with ngdebug on: the first after the direct solve puts iref at NaN, the
     third after a singular matrix at an r3_cmc resistor's internal node in wincmp). No
     option tried here avoided that, and the trip deck is as it was.

   The full run on 9eca830 (``bash .ci/run`` on a clean clone with an empty HOME, alone
   on the same machine as the two runs above) took 32.1 minutes and 10,384
   core-seconds: 1.01 times the landed run, where 1.1 is the budget. Its bench runs
   add up to 8,049 s (runs/cpu_time.csv): power 2,028 s over four corners, kick 1,621,
   trip 2,864 and top 1,032; the longest run is power at ff_cold, 636 s, and every
   bench's ``minutes`` is at least four times its longest run there (kick, idle and top
   were raised to 45, 10 and 25). The faults check took 684 s of wall time against
   1,092.

   With le_line bypassed the small-signal gain is 27 to 37 dB, so at tt, ss_cold and
   ff_cold the first AM-AM step (-26 dBm) already passes 3 dBm out, and amam there is
   interpolated from the small-signal level across 22 to 23 dB of output. It reads
   0.80, 1.01 and 1.72 dB, a straight line over that span and so a coarse figure. At
   ss_hot the steps bracket 3 dBm 3.4 dB apart and amam reads 0.86 dB, so the fault is
   caught on a bracketed reading as well. The healthy circuit's 21 to 29 dB keeps every
   bracket within 4 dB.

   With the model, the sequencer's testbench and flow, and their two fault entries, the
   run on 1c47d50 (``bash .ci/run`` on a clean clone with an empty HOME, alone on the
   same machine) used 12,031 core-seconds, 1.17 times the landed run's 10,292, against
   a budget of 1.25. The model bench took 282 to 331 s a corner (1,204 s in all),
   seq_flow 169 s and seq_tb under a second (runs/cpu_time.csv). The faults check took
   1,177 s of wall time against 684, with the le_line fault's model entry and the
   sequencer fault as its new runs. The whole run took 42.5 minutes of wall time on
   8 cores, over the 30 minutes that CI aims at: signoff's spec check took 1,278 s and
   its faults check 1,177 s after it.

Crossed corners
   ``make crossed`` ran power, sp_tx, sp_rx, bias_loop, idle, trip (nominal devices)
   and osc at five corners that the locked ones do not hold: ss at -40 C and 2.625 V,
   ff at 85 C and 2.375 V, ff at 85 C and 2.625 V, ss MOS with the best-case HBTs and
   passives at -40 C and 2.625 V, and ff MOS with the worst-case ones at 85 C and
   2.375 V (runs/crossed_corners.csv, 47 minutes on three workers). Every bench ran and
   every row that its figures feed holds there: S21 19.9 dB at worst, RX loss 1.96 dB,
   K of the RX path 1.005, Psat 12.3 dBm, AM-AM 0.26 dB, the cascode's peak Vcb
   3.36 V and vcas 12.5 mV at worst. One case stands out and is listed in
   signoff/pending: at ff, 85 C and 2.625 V the trip error with nominal devices is
   7.66%, against 0.2 to 0.5% at the locked corners, and no seeded run was made there.
   The idle bench reads 1.3205 V on logic edges wherever vddd is 1.32 V, which the
   rule_lv_mos_edges row already lists. The kick bench was not run at these corners.
   These runs were made with the 22.1 ns power deck of that time, before the 16 ns one
   under Run time of the full run; they have not been run again.

   The trip row was then run with its 20 seeds at ff, 85 C and 2.625 V
   (``signoff sim build/crossed_trip/crossed.toml trip --corner ff_hot_high --samples 20``
   on the configuration that benches/crossed.py writes). Two seeds miss the 10% row,
   10.68 and 11.61%, both on the driver's edges, and the other 18 read 5.0 to 9.8%. The
   driver replica reads 2.4 to 9.5% below its stage there over the seeds (6.0% with
   nominal devices), the offset that the centre-tap feed was meant to remove (Driver
   replica below its stage). The locked corners hold at 7.53% worst, and the case stays
   listed in signoff/pending.

Sequencer through the flow
--------------------------

unapa28_seq (not its cosim wrapper) goes through the stock OpenROAD-flow-scripts with
the ihp-sg13g2 platform, from flow/run_flow.sh (``make seq-flow``, and the seq_flow
bench). The script works in build/flow, or in the folder that signoff gives it, and
writes nothing into the sources or into the flow's own tree. The routed result is then
timed by OpenSTA and checked by the kit's DRC deck.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Setting
     - Value
     - Reason
   * - Die and core
     - 140 by 140 um, core 100 by 100 um at 20 um in
     - The platform's power ring needs a core of 100 um or more and 20 um around it
       (smaller was not tried). The cells take about a quarter of the core.
   * - Clock
     - 11.1 ns on clk, 0.1 ns uncertainty
     - st_osc runs at 30 to 90 MHz over the corners.
   * - Corners
     - CORNERS = slow fast with the kit's slow_1p08V_125C and fast_1p32V_m40C
       Liberty, HOLD_SLACK_MARGIN 0.1 ns
     - The two ends of the 1.08 to 1.32 V logic supply. The flow repairs setup and
       hold at both, and the margin leaves room for the sign-off derate.
   * - Sign-off timing
     - 6_final.v and 6_final.spef in ``sta``, one corner at a time, derate 0.95 early
       and 1.05 late on cells and nets
     - The flow's own timing has no derate and loads both corners in one session.
   * - Clock tree
     - CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um
     - Liberty's fanout limit of 8 holds on the clock nets too.
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2
     - The kit's decap cells break M1.b as fill (not tried again here).
   * - Routing tracks
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, layer adjustment 0.3
     - See the pin access note below.
   * - Kit DRC
     - run_drc.py with ``--mp=1 --no_density --run_mode=flat``
     - As ``make drc``, with flat mode for speed. Density is a matter for the chip
       that takes the IP in, so no metal fill is added.

The constraints in flow/constraint.sdc treat the ports as follows:

- test_en, st_start, cmp_lo and cmp_hi enter two-flop synchronisers (test_en also
  clears its own), so their hold and removal checks are false. One clock period bounds
  the way to the first stage, which the spare cycle of the settle count covers.
- tx_en, rx_en and test_en reach en_drv, en_out, sw_on and st_word through gates
  alone, because st_osc is stopped in TX and RX. A 5 ns bound replaces the clock check
  on these paths, and hold is false.
- The outputs have no capturing register on clk, so a zero output delay bounds each
  register path to them at one period.

Results of the last run (``signoff sim signoff/unapa28.toml seq_flow``):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 3.842
     - 4.459
   * - Worst hold slack (ns)
     - 0.360
     - 0.091
   * - slack_slow_ns and slack_fast_ns
     - 0.360
     - 0.091

The routed block has 143 cells: 27 registers (sg13g2_dfrbpq_1), 73 multi-input gates
and tie cells, 5 inverters, 32 cells that the flow added (16 port buffers, 7 fanout
buffers and 9 delay cells for hold at the fast corner) and a clock tree of 5 buffers
with one dummy load. The worst setup path is test_en to st_word[5] against the 5 ns mode bound. The worst
hold paths are register to register at the fast corner. The flow's own setup slack
was 3.89 ns at its end, against 3.84 ns with the sign-off derate. Synthesis found no
latch, and check_setup in the sign-off session reports no unconstrained or unclocked
point at either corner.

The detailed router ended with 0 violations (29 after its first pass) and the kit's deck
(main and maximal rule sets) read 0, so violations is 0. The flow's GDS carries its pins
on datatype 2 with their text on 25, and the deck reads it as written. Three runs of the
bench (two under signoff, one from ``make seq-flow``) took 163 to 188 s of wall time and
169 to 193 core-seconds on one core. The flow takes about 120 to 140 s of it, of which
its own steps take 80 s and ORFS's make calls between them the rest. The two timing
sessions take a few seconds and the DRC 43 to 67 s. LVS was not run, because the flow's
``make lvs`` fails as installed. The layout is in doc/plots/layout_unapa28_seq.png
(``make seq-flow-plot`` after ``make seq-flow``).

Pin access with the platform's tracks
   With the platform's own tracks (pitches of 0.48 and 0.42 um alternating by layer,
   the same in x and y) pin access took 75 s in global routing and again in detailed
   routing, and the whole flow 4.6 minutes. The tracks miss the cells' grid of 0.48 um sites and
   3.78 um rows. Fix: flow/make_tracks.tcl puts Metal1 to Metal5 on that grid and
   flow/fastroute.tcl holds back 30% of each layer. Pin access now takes about 23 s
   and the flow under 3 minutes, with no router violation.

Kit DRC run time
   The kit's deck in its default deep mode took 134 s on this block. In flat mode it
   reads the same rules in 43 to 67 s with the same clean result.

Passives drawn and modelled
---------------------------

The six passives are drawn by one KLayout script each in layout/, on TopMetal2 and
TopMetal1 inside a Metal1 ground ring, and each reads no violation in the kit's deck
(``make drc``). ``make em`` models each from its own GDS with EMerge in the stack of the
kit's parasitic technology file (em/stack.py), and ``make fit`` fits the lumped topology
of passives/ to each result (em/fit.py). The core simulates xfmr_in, lambda4, ct_feed
and le_line on their fitted models (passives/fitted/), and balun_out and xfmr_is on the
hand-set ones (signoff/pending, passives_em_in_circuit). The EM runs of this section
used EMerge 2.8.9 in a venv made from requirements-em.txt outside the project folder.

Input match and band ripple
   The landed sign-off run had S21 peaking at 22.2 to 23.5 GHz, a ripple of 4.2 to
   6.9 dB from 24.25 to 29.5 GHz and 3 to 4 dB of input return loss. The driver's input
   was matched only near its own resonance, and the interstage resonance sat below the
   band. The project rows input_match (10 dB), ripple_tt (2 dB) and ripple (3 dB) now
   hold these. Each attempt below was found by a differential-evolution search on the
   sp_tx deck over 16 to 38 GHz, with the loss branches scaled with each inductance, the
   DC resistances held and every transformer's inductance matrix checked positive
   definite. The search script ran in a scratch folder and is not part of the project.

   - Attempt 1 retuned all three transformers and added a 246 ohm rppd and split MIM
     pairs of 57, 20 and 9 fF across the driver bases, the driver collectors and the
     output bases. It met every new row at every corner (ripple 0.73 dB at tt and
     2.62 dB at ss_hot, return loss 10.9 dB or more), but the power bench read amam
     0.555 dB at ss_hot against the 0.5 dB row (0.313 at tt, 0.181 at ff_cold). With the
     balun retuned the second-harmonic trap had to go from 63 to 77 fF to keep the
     collectors' common mode at 10 to 20 ohm from 48.5 to 59 GHz (scratch AC run).
   - Attempt 2 kept the original balun_out and trap with attempt 1's input and
     interstage. amam read 0.576 dB at ss_hot, and the ripple 3.28 dB there in the
     search's sweep. So the interstage retune, not the balun, took amam over the row,
     most likely through the driver's larger swing at 28 GHz with the interstage
     resonance moved into the band.
   - The input network alone (attempt 1's xfmr_in, the 246 ohm and the 57 fF pair, with
     the original interstage and balun) read amam 0.350 dB at ss_hot, against 0.335 dB
     for the landed circuit in a run of the same day, and holds the input match.
   - Attempt 3 held the interstage and searched the input network and balun_out. After
     two generations the best point read 2.89 dB of ripple at tt but 4.39 dB at ff_cold,
     4.8 dB less gain and 1.2 dB of output return loss, with the balun primary at 0.45
     of its value, so it was not taken further.

   The input network alone is kept. sp_tx and sp_rx on this circuit (``signoff sim``,
   one corner at a time):

   ========  ==========  ============  ==================  ==========  =========  =======
   Corner    S21 min     S21 ripple    Input return loss   K (TX)      RX loss    K (RX)
   ========  ==========  ============  ==================  ==========  =========  =======
   tt        22.89 dB    5.40 dB       13.16 dB            82.3        1.59 dB    1.005
   ss_hot    19.22 dB    5.12 dB       12.38 dB            109         2.00 dB    1.006
   ss_cold   22.47 dB    6.32 dB       11.92 dB            67.3        1.87 dB    1.005
   ff_cold   26.70 dB    6.27 dB       10.60 dB            55.6        1.30 dB    1.005
   ========  ==========  ============  ==================  ==========  =========  =======

   The ripple rows stay in signoff/pending with these figures. A flat band that keeps
   amam needs its tilt taken from the low edge of the band rather than gain added at the
   high edge, for example by an absorptive equalizer at the input, or by retuning the
   interstage on the EM models together with le_line's load-pull.

Ground ring as a shorted turn
   A closed Metal1 ring 30 um outside a single 200 um TopMetal2 turn took 5% off its
   inductance at 5 GHz (462.4 against 487.3 pH, EM at a 5 um mesh). Fix: every ring is
   cut once by 10 um, on the symmetry axis where the terminals leave room (xfmr_in,
   lambda4 at the top, le_line at the bottom between e_p and e_n), and on a side where a
   centre tap crosses the ring on the axis (xfmr_is on the left, balun_out on the right
   beside ant).

EM box lid
   The first EM runs closed the box 60 um above the passivation. The lid's image
   current took 7% off the same turn (487.3 against 527.3 pH at 5 GHz), and the
   Wheeler check read -9%. Moving the side walls from 60 to 150 um from the ring moved
   it by 0.9%. Fix: the lid is 300 um above the passivation and the walls 100 um from
   the ring, which cost 0.4 GB more on the turn. The check then reads -1.7% at 5 GHz
   (runs/em_flow.txt).

EM memory
   xfmr_is at a 6 um conductor mesh in that box took 103k tetrahedra and 17 GB, so the
   4.5 um mesh of the first plan would not fit 24 GB. With the machine shared by four
   other simulations, each of its frequency points took 160 to 250 s, so its sweep was
   cut from 19 to 14 points. Fix: the
   model is the 6 um sweep, an 8 um run at 28 GHz checks it, and a 5 um run at 28 GHz
   is called only when the two disagree (em/flow.py). The symmetry plane of the plan is
   not used, because each transformer's crossover puts one strip on TopMetal1 and its
   mirror on TopMetal2, so the halves are mirror images only in plan.

le_line's return around its ring
   The first le_line drawing runs its two lines from e_p and e_n at the bottom of the
   ring to a common end tied to the ring's top side, sized by a filament estimate for
   90 pH a side and a coupling of about +0.18 between the sides. Its EM model reads
   277.6 pH a side at 28 GHz (274.9 at the check mesh) with a coupling of only +0.036,
   because each side's current returns to its port through half of the ring, so the
   loop is the whole ring and not the line. The fit with today's topology then misses
   the self impedance by 3.9% and the transfer impedance by 24%. In the circuit the
   emitters' return is the output stage's ground beside the array, not a ring around
   the line. Fix: le_line is a TopMetal2 line over its own Metal1 strap a side, shorted
   to the strap at the far end, with the strap returning to the ring's bottom side
   beside e_p and e_n. A trial of 300 um read 113.2 pH a side at 28 GHz, and a 240 um
   run at the 8 um mesh 88.6 pH, so the drawing is 258 um long. Its EM model reads
   96.3 pH a side at 28 GHz, Q 14.5 and a coupling of 0.02 between the sides, and the
   8 and 6 um meshes agree within 0.8% (build/em/le_line, ``em/flow.py le_line``).

First EM runs of the drawings
   The first drawings were sized by the current-sheet expression to the lumped values
   before the input retune. At 28 GHz, each winding read with every other terminal
   open (em/flow.py, runs/em_flow.txt and runs/em_transformers.txt):

   ==========  ===================================  ======================================  ================
   Passive     EM at 28 GHz (6 um mesh)             Lumped (runs/passives.txt)              Meshes
   ==========  ===================================  ======================================  ================
   lambda4     270.9 pH, Q 30                       280 pH, Q 15                            agree (8, 6 um)
   ct_feed     1310 pH, Q 20                        1031 pH, Q 15                           agree (8, 6 um)
   le_line     277.6 pH a side, k 0.036             96 pH a side                            agree (8, 6 um)
   xfmr_in     2179 and 911 pH whole, k 0.33        486 pH whole, 167 pH a secondary half   L 2.4% apart
   balun_out   open-winding reading near resonance  400 pH a primary half, 375 pH whole     disagree
   xfmr_is     open-winding reading near resonance  607 and 329 pH a half                   disagree
   ==========  ===================================  ======================================  ================

   The transformers are too large. With the other windings open, balun_out and
   xfmr_is resonate at about 28 GHz (Q near 1, and the sign of the reading flips
   between meshes), and xfmr_in's readings are raised by a resonance just above the
   band. The open-winding reading at 28 GHz cannot judge a transformer that close to
   its resonance, so the drawings are judged at low frequency and on the fit.

Fits with middle nodes
   The first fits of lambda4 and ct_feed missed the 2% on self impedance by 2.1% and
   9.9%. Two causes were found. One capacitor at each end could not hold a turn's
   distributed capacitance, and the substrate branches started at 300 ohm with a range
   of 20 times, while lambda4 needs about 16 kohm and ct_feed about 9 kohm. Fix: each
   winding or line is two series sections (L, R at DC and the loss ladder each) with
   capacitance at the middle node, and the substrate branches start at 10 to 15 kohm.
   le_line's two sides return through one shared short section, which carries the
   small transfer impedance between them. All three then pass (runs/em_fit.txt):

   =========  ===================  ===================  ================
   Passive    Self Z, 20-35 GHz    Transfer Z           S, 1-60 GHz
   =========  ===================  ===================  ================
   lambda4    0.22%, 0.17 deg      0.05%, 0.08 deg      0.72 dB, 5.1 deg
   ct_feed    1.02%, 0.17 deg      1.03%, 0.31 deg      0.48 dB, 4.4 deg
   le_line    0.40%, 0.44 deg      0.23%, 0.20 deg      0.36 dB
   =========  ===================  ===================  ================

   The core now includes the three fitted models, each with its ring on the core's
   ground. sp_tx at tt then reads 6.31 dB of ripple, 12.68 dB of input return loss and
   K of 47 with the redrawn pa_output (``signoff sim``, one corner), and sp_rx reads K
   of 1.0016 for the passive RX path.

Common-mode oscillation through le_line's return
   With the fitted le_line in the core, the kick bench at tt ran for more than 29
   minutes of CPU against 7.2 before. Its collectors carried a common-mode oscillation
   at 42.4 GHz that grew from 1.6 to 4.4 uV at the antenna between 10 and 20 ns, with
   300 uV at the driver collectors, and it grew at ff_cold too, not at ss_hot (first
   20 ns of the kick deck, scratch runs). With le_line's shared return section shorted,
   or with the hand-set le_line, whose common end is ideal ground, it decayed. So about
   2.4 pH of common emitter inductance, which the fitted model of the strapped line holds, was
   enough to tip a lightly damped common mode of the output stage and interstage.
   Fix: the output stage's bases, through xfmr_is's centre tap, and its replicas take
   their bias from pa_bias through 10 ohm of rppd, as the driver's do through 20 ohm.
   In the centre-tap feed alone, 5 to 20 ohm damped it at tt, and 5 and 10 ohm at
   ff_cold. The shared 10 ohm damps it at tt and ff_cold. The replicas sit behind the same
   resistor, so its drop does not move their ratio to the stage, which a resistor in the
   centre tap alone would have done (the driver's replica offset of review row B4).
   The kick deck's first 20 ns then took 64 s at tt, against 69 s with the hand-set
   le_line and 76 s with the oscillation.

Returns that reach the collectors
   ngspice makes any node named gnd ground, inside a subcircuit too, so a model whose
   return port is named gnd hides its return's impedance. benches/returns.sp connects
   balun_out, ct_feed, the trap and le_line as in the core, with every return, the
   supply's decoupling and the antenna load on one node that a strap joins to ground,
   drives the collectors and then the emitters in common mode with 1 A each, and
   compares the change for 20 pH more strap with 2 j w 20 pH. On the core's models the
   emitters read 3.6% off and the collectors 115% off (``make returns``,
   runs/returns.txt), because the hand-set balun_out names its return gnd. With the
   fitted balun_out in its place (``benches/returns.py --root`` on a scratch copy of
   passives/), both read within 1e-8. Since the core includes the fitted balun_out,
   ``make returns`` reads both within 1e-8 on the core's own models.

Transformers at low frequency
   At 5 GHz, below their resonances, the first balun_out and xfmr_is drawings are close
   to the hand-set values (8 um mesh, build/em/size, each winding differential with the
   others open):

   ==========  =========================  =========================  ===============
   Passive     Primary (EM, hand-set)     Secondary (EM, hand-set)   k (EM, hand-set)
   ==========  =========================  =========================  ===============
   balun_out   1006, 1096 pH              375, 367 pH                0.66, 0.82
   xfmr_is     1506, 1663 pH              725, 902 pH                0.55, 0.61
   ==========  =========================  =========================  ===============

   So the windings are drawn to their inductances, and what the hand-set models lack is
   the winding capacitance (5 to 6 fF there). With ant on 50 ohm, the drawn balun_out
   presents 99 + j78 ohm between the collectors at 28 GHz, against 45 + j64 ohm for its
   hand-set model, and its resonance sits in the band. Two smaller drawings at the
   8 um mesh (the outer turn's half size across the flats at 74 and 60 um, against 85)
   present 53 + j75 and 21 + j53 ohm. The inductances of the chain are too large to be
   drawn with their resonances above the band, so balun_out and xfmr_is have to shrink
   together with a retune of the chain on their EM models.

   As a first step balun_out is drawn to present the hand-set model's load rather than
   its open-winding inductance. Its outer turn is 73 um in half size across the flats
   (85 before) and its ring is closed, as xfmr_in's. Loaded as above, its 6 um sweep
   (meshes 6 and 5 um agree within 0.5%) presents:

   =========  =================  =================
   Frequency  EM                 Hand-set model
   =========  =================  =================
   24 GHz     29.2 + j57.8 ohm   37.7 + j59.0 ohm
   26 GHz     35.5 + j62.6 ohm   41.3 + j61.4 ohm
   28 GHz     42.9 + j67.6 ohm   44.8 + j63.6 ohm
   30 GHz     51.8 + j72.5 ohm   48.2 + j65.7 ohm
   =========  =================  =================

   Its low-frequency inductances are 760 and 288 pH (k 0.61 at 8 GHz). xfmr_is keeps
   its first drawing, and the benches keep the hand-set models of the three
   transformers until their fits pass.

xfmr_in as one stacked turn a winding
   The hand-set xfmr_in is a 1:1 transformer (476 and 460 pH whole, k 0.83), but the
   first drawing had two primary turns over one secondary turn. It is now one
   TopMetal2 turn over one TopMetal1 turn of the same size, so that along the overlap
   both windings carry about the same voltage. At 8 GHz its 6 um sweep read 480 pH and
   489 pH and k 0.72.

   - The ring was first cut on the axis between sp and sn. The EM ports take the ring
     as their reference, so the secondary read 959 pH: the current between the sp and
     sn references ran the long way round the ring.
   - Cut on the left side instead, the two secondary halves read 496 and 677 pH from
     ct, because ct's reference reached sn's the long way round and sp's the short
     way, and no fit with mirror halves could follow it (53 times the tolerance, and
     about 15 times with unequal halves).
   - Fix: the ring of xfmr_in stays closed, which costs about 5% of its inductance and
     is part of its EM model. The turn is 104 um in half size across the flats, and its
     6 um sweep reads 465 and 472 pH at 8 GHz with k 0.71 (meshes 8 and 6 um agree
     within 1.6%). balun_out's ring is closed for the same reason.

   ct sits under p and n, and sp and sn under the primary's middle, so a third to a half
   of the primary's voltage lies across the overlap. That puts about 130 fF between the
   windings in the differential path and sets the open-winding resonance near 40 GHz.
   Moving ct to the top, under the primary's middle, with sp and sn at the bottom under p
   and n, would put the same voltage on both layers. That redraw is not made yet.

Transformer fits
   The mirror-half topology of the hand-set transformers cannot follow a drawn winding
   near its resonance (xfmr_in missed Z(p,p) by 11%). The fitted transformers now cut
   each winding into quarter sections, couple every pair of sections (mirror pairs share
   one k), and carry capacitance between the windings at the ends, the quarter points
   and the top, capacitance to the ring at every node and substrate branches. A penalty
   keeps every coupling below 0.98, because free fits landed on an inductance matrix
   that was not positive definite. Both pass (runs/em_fit.txt):

   ==========  ===================  ===================  ================
   Passive     Self Z, 20-35 GHz    Transfer Z           S, 1-60 GHz
   ==========  ===================  ===================  ================
   xfmr_in     0.40%, 0.16 deg      0.36%, 0.31 deg      0.74 dB, 2.1 deg
   balun_out   0.43%, 0.80 deg      0.72%, 0.66 deg      0.27 dB, 1.5 deg
   ==========  ===================  ===================  ================

   Only the stacked couplings mean roughly what they say. The others settle at values
   such as -0.33 where the geometry gives about 0, most likely standing in for the
   ring's own inductance, because the model has one ring node while each EM port takes
   the ring at its own place as reference. balun_out passed only once its secondary's
   quarter points had substrate branches.

Input match on the drawn xfmr_in
   With the fitted xfmr_in in the core, the input return loss fell to 7.65 dB at tt,
   because its inductance rises towards the winding's resonance across the band. The
   resistor and MIM pair across the driver bases were swept on sp_tx at every corner
   (scratch copies of the run folders): more resistance raises the return loss at the
   binding corner, ff_cold, and less capacitance makes up for the winding's own. Fix:
   1.07 kohm (rppd 2 by 8 um) and two 9.8 fF MIMs (2.5 by 2.5 um), against 246 ohm and
   two 28.8 fF before. ``signoff sim`` of sp_tx and sp_rx at the four corners then reads
   an input return loss of 11.28 dB at ff_cold to 14.10 dB at ss_cold, S21 of 21.6 to
   28.9 dB, K of 16.7 or more, and RX loss of 0.79 to 1.46 dB.

balun_out in the core
   The fitted balun_out held the TX figures at tt (scratch runs: sp_tx ripple 6.72 dB,
   kick ring 2.1e-5 mV, psat 13.58 dBm, amam 0.125 dB), but sp_rx read 3.49 dB of RX
   loss at tt and 4.65 dB at ss_hot against the 3 dB row. The loss rises at the band's
   high edge (3.5 dB at 29.5 GHz at tt), so the drawn balun's secondary, which hangs on
   ant in RX, moves the RX path's resonance down. The core keeps the hand-set balun_out
   until the RX path (lambda4 and the switch) is retuned on the fitted one.

   Why the RX path cannot be retuned round it (scratch copies of the sp_rx run folders,
   tt unless named):

   - With lambda4 and the switch moved off ant, ant sees the balun and the off output
     stage alone. The fitted balun reads 491 ohm at 24.25 GHz (its parallel resonance),
     13 - j49 ohm at 28 GHz, 9 - j29 ohm at 29.5 GHz and a series resonance near 34 GHz.
     The hand-set model reads 68 - j148 and 37 - j96 ohm there and is still -j31 ohm at
     35 GHz.
   - With the collectors also taken off the primary, the fitted balun self-resonates
     near 33 GHz (239 + j246 ohm at 32 GHz), where the hand-set model reads a plain
     inductance. So the drawn winding's own capacitance, not the output stage, sets the
     low shunt at the band's high edge.
   - At 29.5 GHz 27.5% of the power into ant is dissipated with the fitted balun, against
     20.1% with the hand-set one.
   - Less of the switch cell's ant MIM (8.8 um square) lowers the loss but does not
     meet the row: 3.5 um reads 2.37 dB at tt, and 4.5 um reads 3.44 dB at ss_hot.

   So balun_out must be redrawn with its self-resonance well above the band, smaller or
   with less overlap between the windings, and the TX match retuned on it.

balun_out redrawn at 60 um
   Sizes were compared on the core itself without fitting each one: the sp_tx and sp_rx
   decks were run with balun_out taken out and ports at the collectors and at ct_out
   (a 6-port of the rest of the core at each corner, 20 to 32 GHz), and each drawing's
   EM result was put back in its place with scikit-rf (scratch scripts). On the 73 um
   drawing this reads 3.61 dB of RX loss at tt where the fitted model in ngspice reads
   3.49 dB. Each size was run at the 8 um mesh at 10 frequencies from 16 to 38 GHz; the
   73 um drawing at 8 um reads the same as its 6 um sweep within 0.12 dB of ripple.

   ==========  ==============  ==============  ===================
   Half size   RX loss, tt     Ripple, tt      Ripple, ff_cold
   ==========  ==============  ==============  ===================
   73 um       3.75 dB         6.46 dB         not read
   66 um       1.22 dB         3.38 dB         4.57 dB
   60 um       1.19 dB         1.68 dB         3.40 dB
   56 um       1.46 dB         1.37 dB         3.38 dB
   ==========  ==============  ==============  ===================

   A smaller primary moves the collectors' tank up, which both flattens the TX response
   and takes the winding's self-resonance (near 37 GHz at 66 um) out of the RX band.
   Below 57 um the leads meet the inner turn's corners in edges under 1 um, so 56 um
   needs LEAD_GAP 14. balun_out is drawn at 60 um, keeping its leads: at 28 GHz its 6 um
   sweep reads 794.5 and 294.9 pH with k 0.68 and Q 21 and 17 (meshes 6 and 8 um agree
   within 0.53%), and its fit passes at 0.30% (runs/em_flow.txt, runs/em_fit.txt). The
   core now includes the fitted balun_out.

   - The same comparison put 40 to 60 fF less at ant (the switch cell's ant MIM) at
     2.8 dB of ripple at ff_cold. With that MIM at 7 um instead of 8.8 um, ``signoff
     sim`` read 0.87 dB of ripple at tt and 3.23 dB at ff_cold, but power read vcas_hold
     at 20.1 mV at tt and 23.9 mV at ss_cold against 20 mV, amam at 0.284 dB at tt
     (0.129 dB before) and rule_vcb_out at 3.95 V at ff_cold against 3.8 V. A 16 mA
     feed in cas_bias took vcas_hold at ss_cold only to 18.8 mV. The MIM stays at
     8.8 um: there power read vcas_hold at 12.2 mV at tt and 11.0 mV at ss_cold and
     amam at 0.18 dB at tt (scratch copies of the run folders).
   - With the 60 um balun and the ant MIM at 8.8 um, ``signoff sim`` at the four corners
     reads an in-band ripple of 1.82 dB at tt, 1.13 dB at ss_hot, 2.51 dB at ss_cold
     and 3.74 dB at ff_cold, input return loss of 11.22 dB or more, S21 of 21.35 dB or
     more and RX loss of 1.09 to 1.24 dB. power reads psat of 12.16 to 14.09 dBm, amam
     of 0.121 to 0.357 dB (ss_hot), vcas_hold of 11.4 to 12.3 mV and rule_vcb_out at
     3.77 V at ff_cold (3.33 V with the hand-set balun_out, 3.8 V row). kick reads no
     growing ring at tt and ff_cold. ripple_tt is met; ripple stays pending at 3.74 dB
     at ff_cold, where S21 still peaks near 23 GHz, below the band, ahead of the output
     stage. This is the fourth attempt at the ripple rows; the 7 um MIM above was its
     first variant.
   - Design failure, not fixed: ``make ruggedness`` on the 60 um balun reads the
     cascode's settled collector-base peak at 4.25 V into 3:1 at 0 degrees and 4.13 V at
     90 degrees at ff_cold, against 3.8 V (3.64 V at worst before), and 3.77 V into
     50 ohm. The smaller balun lets the collectors swing further at the top drive. The
     datasheet rates no load VSWR above matched until le_line and the output match are
     load-pulled again on the fitted balun_out (signoff/pending, ruggedness_vswr).
     ``make overdrive`` likewise puts the driver's collector-base peak at 3.86 V at
     +5 dBm at tt and the cascode's at 4.01 V at ff_cold, so the datasheet's input power
     rating falls from +5 to +2 dBm (runs/overdrive.csv).
   - ``make le-margin`` on the fitted balun_out (runs/le_line_margin.csv) holds amam at
     tt from 30 pH below to 30 pH above le_line's 96.2 pH (0.380 dB at worst), but at
     ss_hot le_line 30 pH short reads 0.519 dB against the 0.5 dB row (0.357 dB at its
     value). The margin that the load-pull on the hand-set balun_out gave is gone, so le_line
     is to be load-pulled again on the fitted one (signoff/pending, le_line_em_loadpull).
   - em/fit.py gives slightly different fits of one EM result with 4 and with 2 BLAS
     threads (fit error 0.32% against 0.30%). The committed model is the one that
     ``make fit`` wrote; ``signoff sim`` of sp_tx on both read the same ripple within
     0.001 dB.


Output stage redrawn with thick-metal buses
   Each side of pa_output is one row of 14 columns at an 8 um pitch (12 CE and
   cascode units, with the two replicas at columns 3 and 10 from the axis) over a
   four-by-three block of emitter MIMs. The collectors run on TopMetal2 to a 10 um
   terminal at the top centre of each side, and the emitters on TopMetal1 and
   TopMetal2 to a 20 um terminal at the bottom, the widths of balun_out's and le_line's
   leads. The farthest unit is 60.5 um along the bus from its collector terminal. Its
   emitter terminal is about 109 um away in a straight line, past the capacitor block,
   over about 96 um of TopMetal1 width. Drawing the capacitors over the units would
   shorten that, but would couple their Metal5 plates to the base and m buses, so it was
   not done. The cell is 252.7 by 138.1 um (404.2 by 90.0 before), and signoff reads
   SIGNOFF PASS for it with replica_ratio 1.002.

   - The first collector bus, TopMetal1 and TopMetal2 with a 24 um terminal, extracted
     31 fF to ground against 18.4 fF for the old Metal3 bus. Fix: a TopMetal2 strip
     alone, one TopVia2 on each collector's via stack, a 1 um Metal1 riser and a 10 um
     terminal, which gives 22.3 fF. The base buses fall from 15.2 to 10.7 fF and m from
     25.7 to 19.6 fF.
   - The TopVia2 grid of draw.vias() starts at an area's left edge, so the p and n feet
     were not mirror images. The p side now takes the n side's cuts mirrored.

   At tt (``signoff sim`` of sp_tx and power against the commit before) the in-band
   ripple rises from 5.40 to 6.11 dB, the input match falls from 13.16 to 12.69 dB, K
   falls from 82 to 60, amam falls from 0.183 to 0.147 dB and psat reads 13.37 against
   13.40 dBm. On scratch sp_tx decks, taking the extra 3.9 fF off each collector gives
   5.78 dB of ripple, and putting 4.5 fF back on each base restores the match.

Drawing rules met
   - TopMetal1 Acute and TM1.a: a crossover strip's 45 degree corners stuck out past its
     via landing. The landing now reaches the strip's far corner.
   - TM1.b: a notch where a secondary lead joined its turn past the octagon's flat. The
     lead now starts at the turn's inner edge.
   - Slt.c: no shape of a passive is wider than 30 um, via stacks included.
   - The octagons' vertices sit on the 5 nm grid with their diagonals at exactly 45
     degrees, and turn spacing is 5 um or more beside lines wider than 5 um (TM2.bR).
   - KLayout's ``-r`` swallows SystemExit and exits 0, so a script that stopped on its
     own check looked clean. Every drawing script now raises RuntimeError, which exits 1.
