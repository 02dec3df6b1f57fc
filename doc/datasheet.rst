=====================================================================
unapa28: 24.25 to 29.5 GHz power amplifier with TRX switch, SG13G2
=====================================================================

Description
===========

unapa28 is a differential two-stage power amplifier for 5G NR bands n257, n258 and
n261, built on IHP SG13G2 with npn13G2 HBTs and sg13_lv MOS. It runs from 2.5 V and
is meant for the beamformer IC of a millimetre-wave phased-array module. A
common-emitter driver with cross-coupled neutralising capacitors feeds a cascode output
stage through a transformer, and an output balun takes the signal to a single-ended
50 ohm antenna port. The output stage's emitter-degeneration line is sized by load-pull
so that its AM-AM contour covers the load presented across the band.

A shunt NMOS switch at the far end of a lumped quarter-wave pi forms the
transmit/receive switch, so one antenna port serves the PA in TX and an LNA in RX. A
window comparator reads a replica of each stage's quiescent current, and a small
sequencer in 1.2 V logic runs a production self-test and reports a pass/fail word.

- 8 dBm or more saturated output at every corner, 12.2 dBm at the slow, hot corner
- gain flat within 0.5 dB up to 3 dBm output at every corner
- unconditionally stable from 1 to 60 GHz in TX and RX
- RX loss below 3 dB from antenna to receive port across the band
- quiescent power of about 83 mW in TX
- self-test of both stages' bias through a replica and a window comparator

The transformers, the balun, the quarter-wave inductor, the choke and the degeneration
line are simulated as lumped models with a Q of 15 at 28 GHz. Each is drawn and
modelled electromagnetically (Layout), but the benches do not use those models yet.

Block diagram
=============

::

                vcc          vcc, drv_feed                    vcc (centre tap)
                 |                   |                           |
  rfin_p  +---------+  +---------+  +---------+  +-----------+  +-----------+    ant
  ------->| xfmr_in |--|pa_driver|--| xfmr_is |--| pa_output |--| balun_out |--+------> 50 ohm
  rfin_n  |         |--|  CE, Cn |--|         |--|cascode, Cn|--|           |  |
  ------->+---------+  +---------+  +---------+  +-----------+  +-----------+  |
           ct = vb_drv      | isense  ct = vb_out    |   |  | isense     trx_switch (C at ant)
                            |                     le_line vcas                 |
    iref  +-----------+     |   +---------+ +---------+                    lambda4 (series L)
   ------>| iref_dist |-----+---| pa_bias | | pa_bias |                        |
          +-----------+     |   | driver  | | output  |               trx_switch (C and
              i_win  i_osc  |   +----^----+ +----^----+               shunt NMOS at rxo) --> rxo
                |      |    v        en_drv      en_out                      ^ sw_on
            +--------+ | cmp_lo, cmp_hi  +--------------+ en_drv, en_out, sw_on
            | wincmp |-+---------------->| unapa28_seq  |----------------------+
            +--------+ |                 | 1.2 V logic  |----> st_word[6:0]
   test_en ---> st_osc +------ clk ----->|              |<---- tx_en, rx_en, test_en, st_start
                                         +--------------+

Pins
====

.. csv-table::
   :header: Pin, Direction, Description

   "rfin_p, rfin_n", in, "RF input, 100 ohm differential, AC-coupled by xfmr_in"
   ant, out, "RF output, 50 ohm single-ended, DC ground through the balun"
   rxo, out, "receive output, 50 ohm, into the LNA input"
   iref, in, "100 uA reference current sunk by the IP, pin near 1.8 V"
   "tx_en, rx_en", in, "mode pins, 1.2 V CMOS"
   test_en, in, "self-test enable, 1.2 V CMOS; low clears the sequencer"
   st_start, in, "self-test start on a rising edge, 1.2 V CMOS"
   st_word[6:0], out, "self-test word, 1.2 V CMOS (table in Self-test)"
   vcc, supply, "2.5 V, 2.375 to 2.625 V"
   vddd, supply, "logic supply of the host IC, 1.2 V, 1.08 to 1.32 V"
   gnd, supply, ground

Modes
-----

The mode pins are decoded by gates alone, so TX and RX need no clock.

.. csv-table::
   :header: Mode, Pins, Driver and output stage, Switch, "st_osc, wincmp"

   TX, "tx_en = 1, rx_en = 0, test_en = 0", on, "on (rxo shorted)", off
   RX, "tx_en = 0, rx_en = 1, test_en = 0", "off, cascode bases held", off, off
   Safe, "both or neither, test_en = 0", off, on, off
   Test, test_en = 1, "one at a time, by the sequencer", on, on

In RX the output stage is off but its cascode bases stay biased, so the collector
capacitance and the balun tuning do not move between modes. With the switch on, rxo
is shorted and the pi presents an open at ant.

Absolute maximum ratings
========================

Beyond these the devices leave their rated limits (npn13G2 BVcbo of 3.8 V minimum,
1.32 V across any sg13_lv MOS). The supply limits are the highest values at which the
device limits were checked in simulation, not breakdown figures.

.. csv-table::
   :header: Parameter, Max, Unit, Basis

   vcc, 2.625, V, "every bench at ff_cold"
   vddd, 1.32, V, "sg13_lv MOS rule"
   "Logic inputs (tx_en, rx_en, test_en, st_start)", vddd, V, "sg13_lv MOS rule"
   "RF input power, available, CW at 28 GHz", +2, dBm, "make overdrive, every corner"
   "Load VSWR at ant, +2 dBm available", 1:1, , "make ruggedness, ff_cold: 3:1 is not held at 0 and 90 degrees"
   Operating temperature, -40 to 85, C, "corners of the specification"

The input power rating comes from ``make overdrive`` (benches/overdrive.py, results in
runs/overdrive.csv), which steps the drive from +2 to +11 dBm in 3 dB steps at every
corner and reads the device peaks at the end of each 1.5 ns level. The largest peaks at
+2 dBm are 3.79 V collector to base in the cascode and 3.36 V in the driver (both
ff_cold). At +5 dBm the cascode reaches 4.02 V and the driver 4.04 V at ff_cold, so the
rating is +2 dBm, while the other corners hold every device within its limit at +5 dBm
(3.77 V in the driver at tt). At +8 dBm the driver passes 3.8 V at every corner,
because the output stage saturates and its swing hardly grows while the driver's keeps
growing. The levels are shorter than the thermal settling of the power bench's hold (a
time constant of 0.8 to 2.5 ns), so these are the peaks of a drive that has just
arrived.

The load VSWR rating comes from ``make ruggedness`` (benches/ruggedness.py, results in
runs/ruggedness.csv), which holds the top drive of the power bench, +2 dBm available at
28 GHz, into 50 ohm and into a 3:1 load at 0, 90, 180 and 270 degrees at ff_cold, the
corner of the highest swing, and reads the settled peaks. The cascode's collector-base
peak is 3.796 V into 50 ohm, 4.27 V at 0 degrees (150 ohm) and 4.12 V at 90 degrees
(30 + j40 ohm), against the 3.8 V BVcbo minimum, and 3.66 and 3.06 V at 180 and
270 degrees; the driver's is 3.45 V at most. So no load VSWR above a matched load is
rated (3:1 was rated before balun_out was redrawn at 60 um, at 3.64 V), and the row
stays in signoff/pending. Phases between the four, and loads between 1:1 and 3:1, were
not run.

Recommended operating conditions
================================

.. csv-table::
   :header: Parameter, Min, Typ, Max, Unit

   vcc, 2.375, 2.5, 2.625, V
   vddd, 1.08, 1.2, 1.32, V
   Temperature, -40, 27, 85, C
   iref, , 100, , uA
   "Source impedance at rfin_p, rfin_n", , 100, , "ohm, differential"
   Load at ant and at rxo, , 50, , ohm

Electrical characteristics
==========================

The figures come from one run of the project's sign-off configuration at four corners.

.. csv-table::
   :header: Corner, Process, vcc (V), vddd (V), Temperature (C), "Passives and HBTs"

   tt, typical, 2.5, 1.2, 27, typical
   ss_hot, slow, 2.375, 1.08, 85, worst case
   ss_cold, slow, 2.375, 1.08, -40, worst case
   ff_cold, fast, 2.625, 1.32, -40, best case

Min and max are taken over the four corners and typical is tt. The last column says
which netlist made each figure:

- extracted: pa_output, trx_switch and pa_bias from their drawn and extracted layouts,
  the other blocks from their schematics with junction areas and estimated wire loads,
  and the passives as lumped models. signoff's own tables label such a figure
  "schematic", because it calls a figure "layout" only where every block is drawn.
- schematic: every block from its schematic (st_osc's bench holds no drawn block).
- model: the complex-baseband model, fitted at the same corner from a transistor run
  of the extracted netlist.

.. characteristics table: generated by doc/datasheet.py, do not edit by hand

.. csv-table:: Electrical characteristics, 28 GHz unless stated, over tt, ss_hot, ss_cold and ff_cold
   :header: Parameter, Min, Typ, Max, Unit, Netlist
   :widths: 44, 9, 9, 9, 8, 11

   "Small-signal gain, 24.25 to 29.5 GHz, lowest", 21.4, 24.4, 27.5, dB, extracted
   "Small-signal gain at 28 GHz", 22.2, 25.2, 28.3, dB, extracted
   "Input return loss in the band, lowest", 11.2, 13.7, 14.1, dB, extracted
   "Output return loss in the band, lowest", 1.2, 1.6, 2.1, dB, extracted
   "Rollett K, 1 to 60 GHz, TX, lowest", 9.84, 21.05, 38.80, , extracted
   "Rollett K of the input common mode to ant, 1 to 60 GHz, TX, lowest", 408, 654, 1073, , extracted
   "Rollett K, 1 to 60 GHz, RX, lowest", 1.003, 1.003, 1.003, , extracted
   "RX loss, antenna to receive port, highest in the band", 1.09, 1.19, 1.24, dB, extracted
   "Saturated output power at 28 GHz", 12.18, 13.28, 14.12, dBm, extracted
   "Gain at 28 GHz, -50 dBm drive", 22.2, 25.1, 28.3, dB, extracted
   "Gain deviation up to 3 dBm output", 0.12, 0.18, 0.36, dB, extracted
   "Peak power-added efficiency", 13.4, 15.8, 16.3, %, extracted
   "ITRS figure of merit", 74.6, 79.3, 83.5, , extracted
   "Output 1 dB compression point", 6.2, 8.3, 10.3, dBm, model
   "Model against transistors, gain at 3 dBm output", 0.002, 0.014, 0.016, dB, model
   "AM-PM at 3 dBm output", -0.52, 0.09, 0.44, deg, model
   "EVM, 400 MHz 64-QAM OFDM at 3 dBm output", -30.7, -29.1, -25.2, dB, model
   "ACLR, same signal, worse side", -35.9, -35.2, -31.6, dB, model
   "Quiescent DC power, TX, no drive", , 83.5, , mW, extracted
   "Supply current in RX", , 10.47, , mA, extracted
   "28 GHz gain of the whole IP after the pins set TX", 22.2, 25.1, 28.2, dB, extracted
   "TX turn-on, tx_en to stage currents within 1%", 40, 41, 42, ns, extracted
   "Self-test, st_start edge to done", 0.87, 0.97, 1.20, us, extracted
   "Self-test clock", 42, 52, 59, MHz, schematic
   "Self-test oscillator start", 24, 27, 35, ns, schematic
   "Window-comparator trip error, 20 seeds", 3.3, 3.7, 4.0, %, extracted
   "Bias loop phase margin", 77, 78, 82, deg, extracted

Generated from the run folders of `signoff run signoff/unapa28.toml` on commit 5ba87ab (trip is the worst of its 20 seeded samples at each corner).

.. end of characteristics table

The ITRS figure of merit (Psat + gain + 10 log PAE(%) + 20 log f(GHz)) is reported and
not judged. Input and output return loss are read from the TX Touchstone file of the
same run. The input is matched to 10 dB or better over the band at every corner (row
input_match), by xfmr_in with 1.07 kohm and 20 fF across the driver bases. The output
return loss is low because the output balun is sized for the load line of the output
stage, not for a conjugate match, and a system that needs a matched output must place
an isolator after it. The in-band S21 ripple is 1.83 dB at tt (project row ripple_tt,
2 dB) and 1.14 to 3.76 dB over the corners, against the project's row of 3 dB at every
corner, which is open at ff_cold.

Rollett K in TX is given for the differential input (100 ohm) to ant and for the input's
common mode (25 ohm) to ant, each with the other input mode on its reference, so that a
source with a centre tap or any other common-mode path at rfin is covered.

Typical curves
==============

S-parameters in TX at each corner, 1 to 60 GHz, with the band shaded:

.. image:: plots/ds_sparameters.png

Rollett K in TX and in RX (the lower of the antenna-to-rxo and input-to-antenna
two-ports):

.. image:: plots/ds_stability.png

RX loss from antenna to rxo:

.. image:: plots/ds_rx_loss.png

Output power, gain and PAE at 28 GHz against available input power, from the stepped
drive of the power bench (each level read at its settled end, the top level at its
fitted asymptote):

.. image:: plots/ds_power.png

AM-AM and AM-PM of the model at each corner (lines), with the transistor points that
it was fitted to (dots):

.. image:: plots/ds_model.png

The 400 MHz 64-QAM OFDM record through the model at tt, at 3 dBm average output,
spectrum and received constellation:

.. image:: plots/ds_ofdm.png

Complex-baseband model
======================

The model is the Python in model/. It describes the whole amplifier at 28 GHz as a
complex gain that depends on the input amplitude, from AM-AM and AM-PM curves fitted
at each corner to a transistor transient with a stepped drive. Its agreement with the
transistors is checked on a separate CW hold at the drive that gives 3 dBm output,
which the fit does not use. The fit is a shape-preserving cubic (PCHIP) of gain in dB
and phase in degrees against input power in dBm, through seven stepped levels from
-46 to -3 dBm, with the gain flat below the lowest level and the output held above the
top one.

The OFDM record runs on the model only: one slot of 14 symbols, 120 kHz subcarrier
spacing, 264 resource blocks, a seeded random 64-QAM payload and no crest-factor
reduction. Its PAPR is 10.7 dB as the peak over the record and 9.6 dB at 0.01% of the
CCDF, and the record's own ACLR is -44.5 dB. EVM is the RMS error after one best-fit
complex gain over the RMS of the ideal constellation, on every data subcarrier.

Self-test
=========

With test_en high, st_osc clocks the sequencer and wincmp compares a replica of each
stage's current against windows at 0.75 and 1.25 of its nominal value. A rising
st_start runs three phases and then sets done. Each phase is sampled 16 clock cycles
after it starts. Twice the worst settling time of the trip path (55 ns) is 10 cycles at
the fastest clock (90 MHz), the synchroniser adds 2 and a spare 1, and the rest leaves
room for the bias to change between phases.

.. csv-table::
   :header: Phase, Stages on, Bits sampled
   :widths: 8, 20, 40

   1, none, "off_ok (cmp_lo low)"
   2, driver, "drv_lo_ok (cmp_lo high), drv_hi_ok (cmp_hi low)"
   3, output stage, "out_lo_ok, out_hi_ok"
   4, none, "done, and pass as the AND of the five bits"

.. csv-table:: st_word
   :header: Bit, Name, Set when

   6, done, the sequence has finished
   5, pass, every bit below is set
   4, off_ok, no stage current with both stages off
   3, out_hi_ok, output-stage current below 1.25 of nominal
   2, out_lo_ok, output-stage current above 0.75 of nominal
   1, drv_hi_ok, driver current below 1.25 of nominal
   0, drv_lo_ok, driver current above 0.75 of nominal

st_start is synchronised in two cycles and edge-detected in one, and each phase lasts
16 cycles, so done rises about 51 cycles after st_start: 1.7 us at 30 MHz and 0.57 us
at 90 MHz, the two extremes of st_osc. The sequencer's testbench runs the sequence at
both extremes, and the whole-IP bench runs it on the transistor circuit with st_osc at
each corner (the self-test row of the table above).

Each replica runs at its stage's Vce. The output replica is cascoded on vcas like its
stage. The driver replica's collectors sit on the sense resistor Rs, about 0.5 V below
vcc, so with test_en high drv_feed feeds the driver's collectors through Rs/3 of the
same resistor unit, on which the stage's 12 units drop as much as the replica's 4 on
Rs. With test_en low a PMOS shorts Rs/3 (5 to 8 mV of drop at the quiescent current,
scratch operating points). The trip error over 20 seeds is 4.4% at worst at eleven
crossed corners, every crossing of supply and temperature with tt, ss and ff
transistors among them (make crossed-trip, runs/crossed_trip.csv).

The replica units sit on each stage's own bias line (vb), so the self-test sees the
bias chain and not the stage's own devices. The list below follows from the circuit.
None of these faults was simulated.

.. csv-table::
   :header: Single fault, Caught by, Why
   :widths: 36, 18, 46

   "iref open, or an iref_dist mirror open", "drv_lo_ok, out_lo_ok", "no bias current reaches either pa_bias"
   "a pa_bias reference or helper open", "that stage's lo bit", "vb falls and the replica follows"
   "en_drv or en_out stuck on", off_ok, "current in phase 1"
   "a bias mirror ratio 25% or more off", "lo or hi bit", "the replica follows vb"
   "an open or weak HBT unit in a stage", not caught, "the replica is a separate device on the same vb"
   "le_line, transformer or balun open or shorted", not caught, "outside the replica's path"
   "a neutralising capacitor missing", not caught, "no DC effect"
   "trx_switch stuck", not caught, "the switch is on through the whole test"

Layout
======

pa_output, trx_switch and pa_bias are drawn from the kit's PCells by the scripts in
layout/, clean in the kit's DRC deck, LVS-matched and extracted back into every bench.

unapa28_seq is placed and routed from its RTL by the stock OpenROAD flow with the
kit's cells (flow/run_flow.sh, ``make seq-flow``): 143 cells on a 140 by 140 um die,
clean in the router and the kit's DRC deck, and timed by OpenSTA on the routed netlist
and its parasitics at the slow and fast library corners with a 5% derate. Its LVS was
not run, because the flow's ``make lvs`` fails as installed.

.. csv-table::
   :header: Block, Layout

   pa_output, |pa_output|
   trx_switch, |trx_switch|
   pa_bias, |pa_bias|
   unapa28_seq, |unapa28_seq|

The six passives are drawn on TopMetal2 and TopMetal1 inside Metal1 ground rings, clean
in the kit's DRC deck (``make drc``), modelled from their GDS with EMerge (``make em``)
and fitted with lumped models (``make fit``). The EM figures are at 28 GHz, each winding
read differentially with every other terminal open (runs/em_passives.csv), and the fit
error is the worst self impedance from 20 to 35 GHz (runs/em_fit.txt).

.. csv-table::
   :header: Passive, "EM at 28 GHz, 6 um mesh", Fit error, In the netlist

   xfmr_in, "748 and 772 pH, k 0.83", 0.40%, fitted model
   balun_out, "794.5 and 294.9 pH, k 0.68", 0.30%, fitted model
   xfmr_is, "first drawing, at its open-winding resonance", no sweep, hand-set model
   lambda4, "270.9 pH, Q 30", 0.22%, fitted model
   ct_feed, "1310 pH, Q 20", 1.02%, fitted model
   le_line, "96.3 pH a side, Q 14.5", 0.40%, fitted model

The transformers' readings include the rise towards each winding's resonance, near
40 GHz for xfmr_in. balun_out is drawn at 60 um in half size so that its winding
self-resonates above the band, and xfmr_is is not yet redrawn (doc/design_notes.rst).

.. csv-table::
   :header: Passive, Layout

   xfmr_in, |xfmr_in|
   xfmr_is, |xfmr_is|
   balun_out, |balun_out|
   lambda4, |lambda4|
   ct_feed, |ct_feed|
   le_line, |le_line|

.. |xfmr_in| image:: plots/layout_xfmr_in.png
   :width: 160
.. |xfmr_is| image:: plots/layout_xfmr_is.png
   :width: 160
.. |balun_out| image:: plots/layout_balun_out.png
   :width: 160
.. |lambda4| image:: plots/layout_lambda4.png
   :width: 160
.. |ct_feed| image:: plots/layout_ct_feed.png
   :width: 160
.. |le_line| image:: plots/layout_le_line.png
   :width: 160

.. |pa_output| image:: plots/layout_pa_output.png
   :width: 240
.. |trx_switch| image:: plots/layout_trx_switch.png
   :width: 240
.. |pa_bias| image:: plots/layout_pa_bias.png
   :width: 240
.. |unapa28_seq| image:: plots/layout_unapa28_seq.png
   :width: 240

Verification
============

Every figure above comes from one run of ``bash .ci/run`` on a clean clone (commit
named under the table), at the four corners with 20 fixed mismatch seeds for the trip
error. The same run caught the four planted faults (le_line bypassed, on the
transistors' AM-AM and on the model's, the neutralising capacitors wired to the same
side, and the sequencer sampling one clock early). The following were not run or are
open:

- xfmr_is is simulated as a hand-set lumped model; the other five passives run on
  models fitted to their EM results (Layout);
- the band's ripple is 3.76 dB at ff_cold against the project's row of 3 dB at every
  corner (signoff/pending);
- into a 3:1 load at 0 and 90 degrees at ff_cold the cascode's collector-base peak
  exceeds 3.8 V, so no load VSWR above matched is rated (signoff/pending);
- on enable edges at ff_cold, logic nodes rise up to 19 mV above the 1.32 V logic
  supply for a few tens of ps, as any CMOS gate driven by a fast edge does, and no row
  reads the device rule on such edges (signoff/pending);
- the routed sequencer's LVS, because the flow's ``make lvs`` fails as installed.

Deliverables
============

- cells/ and passives/: SPICE subcircuits of every block and the lumped passives.
- rtl/unapa28_seq.sv: the sequencer.
- model/: the complex-baseband model.
- `make touchstone` writes the TX (two-port) and RX (three-port) S-parameters of each
  corner as Touchstone 2 files into build/touchstone/, with the 100 ohm differential
  input and the 50 ohm ports each at their own reference.
