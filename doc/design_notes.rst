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
   ss corners. The ant-side MIM is now 171 fF, and the extra 57 fF also tunes the
   balun_out secondary in TX and RX. Coff of the switch at rx stays within 103 to
   107 fF.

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
