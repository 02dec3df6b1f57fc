Design review
=============

The plan was worked through before any design work, with only the requirements and the
plan at hand, by hand calculation from the kit's model cards. That showed eight faults
(D1 to D8), and a second reading of the plan added two cases (R1, R2). The first cut was
then measured in CW holds, nominal trip runs and a trapezoidal top run, which gave seven
repairs (B1 to B7). The repaired circuit went to one more reviewer with only the
requirements, the plan and the circuit files, who worked by hand from the model cards
and with short scratch runs, and showed four more cases (V1 to V4). The next stage,
the passives drawn and modelled electromagnetically, went to one reviewer with the
requirements, the plan and the circuit files, who showed five cases (E1 to E5), and
four more were measured on the landed circuit (M1 to M4). Each row gives the
failing case, its severity, the fix that is now in the design and the run that covers
it. Severity is *blocking* where a binding row would fail and *major* where a row could
pass on a faulty circuit. The results of those runs are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit draws every npn13G2 instance's area with a 10% sigma whatever Nx, so one
       undegenerated replica against a few stage devices gives a ratio sigma of 10 to
       12% and the trip row fails.
     - blocking
     - Stage and replica are built from one unit (npn13G2, Nx = 1, 0.5 mA) with its own
       emitter resistor of about 300 ohm. Four replica units a stage, threshold
       mirrors with 250 mV or more of rppd drop, 0.35 V or more of sense at the low
       edge, comparator inputs of four units or more.
     - trip, 20 seeds at every corner; replica and comparator errors given apart in
       the design notes.
   * - D2
     - Replicas do not share their stage's temperature or avalanche, which moves the
       sensed current by 16 to 20%.
     - blocking
     - Each replica runs at its stage's Vce during the self-test: the output replica
       is cascoded on vcas, and in test the driver's collectors are fed through Rs/3
       (B4).
     - trip with self-heating on, stage and replica currents printed at each flip;
       ``make trip-nominal`` gives the systematic part with nominal devices.
   * - D3
     - iref_dist's npn mirrors can only sink while pa_bias needs current pushed in, and
       pulling vb low dumps the reference current into the helper.
     - blocking
     - sg13_lv PMOS mirrors at vcc source i_drv and i_out, their drains clamped when
       off. A stage is switched off by cutting its reference sink in iref_dist while a
       pull-down discharges vb.
     - idle in RX mode (each stage below 1% of Iq), bias_loop, largest lv MOS voltage
       printed.
   * - D4
     - lambda4 as an L-section presents 4 + j49 ohm at ant in TX and about 25 + j25
       ohm in RX, costing Psat and RX loss.
     - blocking
     - lambda4 is a C-L-C pi, both MIMs in trx_switch and the inductor a lumped model.
     - sp_tx, sp_rx and power at every corner.
   * - D5
     - The driver runs above BVceo, so its base current reverses (0.1 to 0.2 mA out of
       each base) and a high base feed closes a runaway loop with self-heating.
     - blocking
     - Base feed 150 ohm or less through the xfmr_in centre tap, a standing pull-down
       of 0.3 mA or more in each pa_bias helper, unit emitter resistors.
     - power and idle print the driver's base current and peak Vce and Vcb.
   * - D6
     - A vcc step on a symmetric netlist is pure common mode, so the antenna reads zero
       whatever rings at the collectors.
     - major
     - The kick is asymmetric (separate package models on the two centre taps, a 1 mV
       step on rfin_p alone), the transformers carry interwinding capacitance, and
       ring_mv takes ant and both stages' collectors in differential and common mode.
     - kick at every corner, known-answer test of the detrended peak-to-peak.
   * - D7
     - A settle count sized at the slow clock samples wincmp a quarter of the way
       through the bias settling at ff_cold, and synchronised mode pins never reach TX
       with no clock running.
     - blocking
     - Settle count sized for 90 MHz with twice the worst settling time plus the
       synchroniser cycles; tx_en and rx_en decoded combinationally.
     - top at every corner (selftest row).
   * - D8
     - A self-test run with the 28 GHz drive present needs about 1.7 M steps, some 30
       minutes a corner.
     - major
     - The self-test runs with no RF at the oscillator's time step and the 28 GHz
       window comes after it, once TX is set from the pins.
     - CPU time of every bench at every corner in runs/cpu_time.csv.
   * - R1
     - A steady 100 MHz supply-mode oscillation of 20 mV leaves about 1 mV after a
       linear detrend over a 1 ns window, and a slow common-mode growth reaches only
       0.55 mV at 20 ns, so the ring row can pass on an oscillating circuit.
     - major
     - The kick bench runs on to 200 ns, and two rows of the project's own judge the
       mean-removed peak-to-peak over the last 50 ns (ring_tail, at most 1 mV) and
       its growth from one 25 ns window to the next (ring_growth, at most 1 dB).
     - kick at every corner (ring_tail and ring_growth).
   * - R2
     - In RX at 2.625 V, the off PMOS drain must be clamped at 1.305 V or more, but it
       is the helper's base while en discharges vb, so either the PMOS sees about
       1.7 V or the helper conducts heavily into the discharge switch.
     - major
     - Run on one pa_bias at ff_cold, the case showed as a latch rather than as the
       1.7 V: the helper's reversed base current charged the floating iin and held
       the stage half on. An en-driven npn clamp now holds iin at one VBE when off,
       and an isolating PMOS with its gate at vcc/2 sits between the mirror and iin.
       Grounding iin would leave the isolating PMOS a 15 mV window (by analysis).
     - idle in RX mode (each stage, the RX supply current of 0.53 mA at tt, the
       largest lv MOS voltage).
   * - B1
     - vcas sat on a 2.3 kohm divider and moved 113 mV up at ff_cold and 100 mV down
       at ss_hot in a CW hold at +2 dBm available. Held stiff, the 6.0 V collector peak
       would put 4.3 V across the cascode's collector and base, above BVcbo of 3.8 V.
     - blocking
     - cas_bias, a two-VBE diode stack of two Nx = 10 devices a level fed with 10 mA, holds
       vcas within the 20 mV of the vcas_hold row. A choke and a 63 fF return at the balun centre tap short the
       collectors' common-mode second harmonic, which took the collector peak from
       6.0 to 4.8 V at ff_cold.
     - power at every corner (vcas_move_mv, vcb_out_max_v and psat_dbm from the
       settled hold) and the device-rule rows.
   * - B2
     - The power bench read each 1 ns step 0.5 ns before its end, after a 0.1 ns
       envelope edge, so Psat at ss_hot read 0.2 dB high and the cascode saw 6.3 V on
       the turn-on edge.
     - major
     - 1 ns raised-cosine edges, short steps for AM-AM, held levels for PAE, and a
       long hold at the top drive whose output is read from a fitted exponential.
       Device peaks are read in the settled windows only.
     - power at every corner, and the known-answer tests of the fit.
   * - B3
     - Each lumped winding carried wL/Q of 28 GHz at DC, so le_line alone took 12 mV
       from the output emitters and shifted the output replica ratio by 6%.
     - major
     - Each winding carries the DC resistance of its drawn TopMetal2 line and a loss
       branch that gives Q = 15 at 28 GHz.
     - make passives (runs/passives.txt), make trip-nominal (runs/trip_nominal.txt).
   * - B4
     - The driver replica sat 0.5 V below its stage's Vce, reading up to 6% low; trip
       failed at three crossed corners.
     - blocking
     - drv_feed: Rs/3 feeds the driver in test; a PMOS on a steered gate drive shorts
       it otherwise.
     - trip; make crossed-trip.
   * - B5
     - top ran gear with an unbounded step in the 28 GHz window, whose numerical loss
       read 0.8 to 1.0 dB low and would damp an oscillation above 40 GHz.
     - major
     - The 28 GHz window runs with trapezoidal integration. The TX turn-on time is
       printed from the bias currents before the RF window.
     - top at every corner (gain28_db against sp_tx's s21_28_db, tx_on_ns).
   * - B6
     - The README's results were typed by hand, one figure was another corner's, and
       Rollett K came from a formula of our own.
     - minor
     - doc/results_table.py writes the table from the run's spec/values.csv, and K is
       scikit-rf's Network.stability.
     - tests/test_results_table.py, tests/test_measure.py.
   * - B7
     - The cascode's and the driver's peak Vcb and the largest lv MOS voltage stood
       above their device limits at ff_cold with no row to hold them.
     - blocking
     - After B1 and B2 each is a project row read from the power bench's settled
       windows. The trx_switch gate sits at 0.93 of sw_on.
     - power at every corner (rule_vcb_out, rule_vcb_drv, rule_lv_mos).
   * - V1
     - The driver centre-tap PMOS gate sat on a 2:1 divider above a clamp point that
       falls as the chip warms, so at 2.625 V and 85 C its gate to source read 1.315
       to 1.317 V, 3 to 5 mV under the 1.32 V rule, at a point that no locked corner
       runs.
     - major
     - The gate now sits one PMOS diode's Vsg below vcc, 0.89 to 1.06 V (B4).
     - power at every corner (rule_lv_mos); scratch operating points at three crossed
       corners (design notes).
   * - V2
     - cas_bias was about 50 ohm at the slow corners, not the 26 ohm stated, so 0.38 mA
       of cascode base current would move vcas 20 mV at ss_hot, and no row judged the
       movement. The extracted core then read 39 mV at ff_cold.
     - minor
     - The stack is fed with 10 mA through 79 ohm, two Nx = 10 devices a level (4 mA left
       22.5 to 24.0 mV at the slow corners and 6 mA left 18.0 mV at tt), and the
       vcas_hold row holds the movement to 20 mV.
     - power at every corner (vcas_hold).
   * - V3
     - The trap's stated tuning (296 pH a half, 56 GHz, damping near 20 GHz) was that
       of the balun primary before its retune.
     - minor
     - The comment and the notes give the retuned figures. A scratch sweep reads 14 to
       22 ohm of common mode from 48.5 to 59 GHz, so the 63 fF stays.
     - kick at every corner.
   * - V4
     - The notes still asked for the power bench's emitter probes to be renamed, and
       the README pointed to a crossed-corners record that did not exist yet.
     - minor
     - The notes and the README were brought up to date, and the record is committed.
     - the records in runs/.
   * - E1
     - One TopMetal2 turn took 6 GB in EMerge, so xfmr_is at two meshes would not fit
       24 GB, and a rule that took the finer of two disagreeing meshes would pass any
       pair.
     - blocking
     - xfmr_is ran first: 103k tetrahedra and 17 GB at 6 um. The model is the 6 um
       sweep, an 8 um run at 28 GHz checks L and k within 2% and Q within 10%, a 5 um
       run is called when they disagree, and the flow stops when that pair disagrees
       too. No symmetry plane is used (the crossovers mirror only in plan).
     - make em (runs/em_flow.txt, runs/em_passives.csv); tests/test_em.py.
   * - E2
     - A fit tolerance of 0.2 dB and 3 degrees cannot tell le_line at 96 pH from 126 pH,
       30 pH from an AM-AM cliff, and the array's emitter wiring adds 10 to 30 pH.
     - major
     - Fits are judged on self and transfer Z within 2% and 2 degrees from 20 to 35 GHz.
       le_line is redrawn over its own straps (96.3 pH a side) and fitted within 0.40%.
       The load-pull on its fitted model and the extracted cells met the AM-AM aim
       from 81 to 96 pH at tt and ss_hot with the hand-set balun_out. On the fitted
       balun_out, the power bench holds amam with le_line 30 pH either side at tt, but at
       ss_hot 30 pH short reads 0.526 dB against 0.5 dB; the load-pull is not rerun yet.
       Its EM run does not hold the array's emitter bus yet.
     - make loadpull, make le-margin (runs/loadpull.csv, runs/le_line_margin.csv);
       tests/test_fit.py, tests/test_le_margin.py; signoff/pending
       (le_line_em_loadpull, pa_output_redraw).
   * - E3
     - Pairwise couplings below 1 do not make the windings passive: 388, 388, 130 and
       130 pH with kpp = kss = 0.35, ka = 0.80 and kb = 0.60 have a negative eigenvalue,
       and ngspice runs such a model to 42 V in 2 ps.
     - blocking
     - The fit refuses a model whose inductance matrix is not positive definite, or
       where I - S^H S has an eigenvalue below zero from 1 to 200 GHz. The search that
       retuned the lumped models checked the same matrix at every point.
     - tests/test_fit.py (that coupling set is refused); make fit.
   * - E4
     - The second-harmonic trap's return crosses ground metal that no model holds, and
       100 um of strap moves the trap from 59 to 48.5 GHz.
     - major
     - Not built yet. The core runs the fitted balun_out (60 um) with the trap
       unchanged, and the cascode's collector-base peak at ff_cold is 3.796 V against
       3.8 V, so the trap's return path decides this row's margin.
     - signoff/pending (output_network_em); power at ff_cold (rule_vcb_out).
   * - E5
     - Nothing tied a fitted model to its drawing, so a redrawn passive would keep
       passing on its old model.
     - major
     - Each fitted model carries a digest of its geometry, the stack and its port list,
       and make test recomputes it from the redrawn GDS and fails on a mismatch.
     - em/digest.py check in make test; tests/test_digest.py.
   * - M1
     - S21 peaked at 22.2 to 23.5 GHz, the ripple in the band was 4.2 to 6.9 dB and the
       input return loss 3 to 4 dB.
     - blocking
     - The input is matched on the fitted xfmr_in with 1.07 kohm and a 20 fF pair across
       the driver bases (11.3 dB or more at every corner). balun_out is redrawn at 60 um
       and runs on its fitted model, which meets ripple_tt (1.82 dB) and leaves
       3.74 dB at ff_cold against the 3 dB row, from the peak near 23 GHz ahead of the
       output stage. The interstage's retune on a redrawn xfmr_is is not done (design
       notes, Input match and band ripple, balun_out redrawn at 60 um).
     - sp_tx at every corner (input_match, ripple_tt, ripple); signoff/pending
       (unapa28:spec:ripple, passives_em_in_circuit).
   * - M2
     - ngspice makes any node called gnd node 0, inside a subcircuit too, so a ring or
       strap modelled through a port named gnd is ideal.
     - major
     - Every drawn ring is labelled ring and every fitted model names its return ring.
       benches/returns.sp puts every return of the output network on one strap and
       checks that 20 pH more of it adds exactly 2 j w 20 pH at the driven collectors
       and emitters. On the core's fitted models both read within 1e-8; the hand-set
       balun_out, whose return was named gnd, missed at both.
     - make returns (runs/returns.txt); tests/test_returns.py, tests/test_fit.py.
   * - M3
     - Into a 3:1 load at 90 degrees at ff_cold the cascode's settled collector-base
       peak was 3.66 V against 3.8 V.
     - major
     - ``make ruggedness`` drives +2 dBm into 50 ohm and into 3:1 at 0, 90, 180 and 270
       degrees at ff_cold. With balun_out at 60 um the cascode's settled collector-base
       peak is 3.796 V into 50 ohm, 4.27 V at 0 degrees and 4.12 V at 90 degrees, so the
       datasheet rates no load VSWR above matched (3:1 with the hand-set balun_out, at
       3.64 V). Not fixed: le_line and the output match are to be load-pulled again on
       the fitted balun_out. Phases between the four were not run.
     - runs/ruggedness.csv; tests/test_ruggedness.py; signoff/pending
       (ruggedness_vswr).
   * - M4
     - A centre-tapped source with a 0.2 nH tap lead made the driver's common mode
       oscillate near 27 GHz.
     - blocking
     - Emitter bypass from each p unit to its n twin, not ground.
     - kick with that source, k_tx_cm and delta_tx_cm.
