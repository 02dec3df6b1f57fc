Design notes
============

Each note is a failure met while the first cut was brought up at the typical corner,
with its cause and the fix now in the design. Figures name the run that gave them.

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

Trip error budget
   One seeded run at tt (seed 1) splits the error at each flip as follows. Over the 20
   seeds the comparator error has a sigma of 1.3 to 1.4% and the replica-ratio error
   1.3 to 1.7%.

   ==============  =============  ================  ===========
   Stage, edge     Replica ratio  Comparator        Stage error
   ==============  =============  ================  ===========
   driver, low     -2.41%         +1.01%            +3.50%
   driver, high    -2.65%         +0.86%            +3.61%
   output, low     +5.62%         +1.00%            -4.38%
   output, high    +5.52%         +0.86%            -4.42%
   ==============  =============  ================  ===========

   With nominal devices the replica ratio is already off by -2.5 to -3.0% on the driver
   and +4.5 to +4.9% on the output stage. These systematic parts are not explained yet
   and take half of the 10% row.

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

   le_line was then 170 pH. The full run with it meets every built row at every corner
   (amam 0.427 dB at ss_hot, trip 9.09% at ff_cold), and the README's table is from
   that run. The load-pull at tt still picks 130 pH, because it judges AM-AM at the
   typical corner alone, and the driver's peak Vcb at the top drive step now exceeds
   the 3.8 V BVcbo minimum at ff_cold. Both stand in signoff/pending.

Corners closed on the schematic
-------------------------------

vcas moved under drive
   The cascode bases sat on a 3.6 k over 6.5 k rppd divider. In a CW hold at +2 dBm
   available, vcas rose 113 mV at ff_cold (base current flowing out under avalanche)
   and fell 100 mV at ss_hot, and was still falling after 20 ns (12 to 21 ns CW hold
   decks run with ``signoff sim`` at ff_cold and ss_hot, not kept). Fix: cas_bias, a
   stack of two diode levels of four npn13G2 units each, fed with 2 mA through 400 ohm
   from vcc and decoupled by 2.4 pF. Its output resistance is about 26 ohm, and it
   sinks and sources alike with every Vcb at zero and no loop to compensate. In the
   same hold vcas moved 14 mV at ss_hot and 5 mV at ff_cold. It sits at 1.69 V at tt,
   1.60 V at ss_hot and 1.79 V at both cold corners, and costs 5 mW.

Second harmonic at the output collectors
   A stiff vcas alone would have raised the cascode's peak Vcb at ff_cold to about
   4.3 V, because the collector peak was 6.0 V from a 2.625 V supply. A Fourier split
   of the collectors in the hold showed 1.22 V of common-mode second harmonic against
   2.13 V of differential fundamental. Even harmonics flow in the balun centre tap,
   and with the tap on vcc the halves' common-mode inductance (about 296 pH each)
   and the collector capacitance left them some 140 ohm at 56 GHz. Fix: the tap is
   fed through a 1 nH choke (ct_feed) and returned to ground through 63 fF, which
   series-resonates with the halves at 56 GHz. 200 ohm across the choke damps the
   parallel resonance near 20 GHz. The differential path does not pass the tap, so
   S21, K and RX loss did not move (sp_tx and sp_rx at tt, ss_hot and ff_cold). In
   the CW hold with cas_bias, the common-mode second harmonic fell to 0.39 V at ff_cold
   and 0.20 V at ss_hot, the peak Vcb to 3.00 V at ff_cold, and the held output was
   13.2 dBm at ff_cold and 10.97 dBm at ss_hot (9.31 dBm before). The kick bench at
   ff_cold still reads 0.13 uV of ring and no tail growth.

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
   xcore.xout.ep1 and xcore.xout.en1. The extraction names those nets after the layout
   (emitter, emitter\_, and so on), so with pa_output extracted the bench stops with
   "no such vector xcore.xout.ep1". The power figures below come from a scratch copy of
   the current power bench and its post script, in which the two probes read one unit's
   emitter net on each side (xcore.xout.emitter\_\_ and the n-side unit's). The
   committed bench still needs those two probes renamed.

   =======  ==========  ==========  =======  =========  ===============  ==============
   Corner   Psat (dBm)  AM-AM (dB)  PAE (%)  Gain (dB)  Cascode Vcb (V)  Driver Vcb (V)
   =======  ==========  ==========  =======  =========  ===============  ==============
   tt       13.45       0.161       21.1     24.8       2.87             2.82
   ss_hot   12.18       0.343       17.1     21.1       2.42             2.63
   ss_cold  12.55       0.155       19.0     24.6       2.37             2.60
   ff_cold  14.27       0.085       22.3     29.1       3.27             3.03
   =======  ==========  ==========  =======  =========  ===============  ==============

   At ff_cold the largest lv MOS terminal voltage is 1.32003 V against the 1.32 V row,
   at xmen2p in wincmp. Its drain (enbuf), held low in TX, dips 37 uV below ground
   during the top drive hold. The same run with the schematic pa_output and the former
   passives read 1.32000 V, so the row has no margin at ff_cold, where vddd is
   1.32 V.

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
   drops to 10.1 dBm. runs/loadpull.csv and doc/plots/loadpull.png are still those of
   the schematic.
