# unapa28

unapa28 is a differential power amplifier for 24.25 to 29.5 GHz (5G NR bands n257, n258
and n261) on IHP SG13G2, at transistor level. It runs from 2.5 V and is meant for the
beamformer IC of a millimetre-wave phased-array module. A common-emitter driver feeds a
cascode output stage through transformers, and an output balun takes the signal to a
single-ended 50 ohm antenna port. A shunt NMOS at the far end of a lumped quarter-wave pi
forms the transmit/receive switch, so the same antenna port feeds an LNA in RX. A window
comparator reads a replica of each stage's quiescent current, and a small SystemVerilog
sequencer turns it into a pass/fail word for the production tester. In test the driver's
collectors are fed through a resistor (drv_feed) that drops as much as the driver
replica's sense resistor, so stage and replica run at the same Vce; outside test a PMOS
shorts it. The cascode bases
sit on a diode stack (cas_bias) that sinks and sources their current, and the output
balun's centre tap returns the collectors' even harmonics through a series-tuned trap.
Each driver unit's emitter is bypassed to its twin on the other side rather than to
ground, so the driver's common mode keeps its degeneration and the input is stable with
any passive source at rfin, centre-tapped ones included.

```
            vcc          vcc, drv_feed                    vcc (centre tap)
             |                   |                           |
rfin_p  +---------+  +---------+  +---------+  +-----------+  +-----------+    ant
------->| xfmr_in |--|pa_driver|--| xfmr_is |--| pa_output |--| balun_out |--+------> 50 ohm
rfin_n  |         |--|  CE, Cn |--|         |--|cascode, Cn|--|           |  |
------->+---------+  +---------+  +---------+  +-----------+  +-----------+  |
         ct = vb_drv      | isense  ct = vb_out    |   |  | isense     trx_switch (C at ant)
         through 20 ohm   |                     le_line vcas                 |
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
```

The transformers, the balun, the quarter-wave inductor, the centre-tap choke (ct_feed)
and the emitter-degeneration line (le_line) stay outside the drawn core. Each is drawn
and modelled electromagnetically (see Passives below), and xfmr_in, balun_out, lambda4,
ct_feed and le_line are simulated on lumped models fitted to their EM results. xfmr_is
is still simulated as a hand-set lumped model with Q = 15 at 28 GHz and, at DC, the
resistance of the TopMetal2 line that each winding stands for. xfmr_in, with 1.07 kohm
and 20 fF across the driver bases, matches the input to 11.2 dB or better over the band
at every corner (project row input_match). With balun_out drawn at 60 um, the in-band
S21 ripple is 1.14 to 3.76 dB over the corners: ripple_tt is met at 1.83 dB, and
ripple is pending at 3.76 dB at ff_cold, where S21 still peaks near 23 GHz ahead of the
output stage (doc/design_notes.rst).

The degeneration line is sized so that the output stage's AM-AM contour covers the load
that the output match presents from 24 to 30 GHz, after 'High-linearity wideband power
amplifier for millimetre-wave 5G base stations', section 2. The extracted output stage
adds about 150 fF from each emitter side to ground, which would resonate with a longer
line inside the band. le_line is therefore 96 pH a side, drawn as a line over its own
ground strap. The load-pull on the extracted cells with le_line's fitted model and the
hand-set balun_out (doc/plots/loadpull.png, runs/loadpull.csv) meets the 0.4 dB aim on
the presented loads from 66 to 96 pH at tt and from 81 pH up at ss_hot. On the fitted
balun_out the power bench holds the amam row with le_line 30 pH above and below its
value at tt, but at ss_hot 30 pH short reads 0.526 dB (runs/le_line_margin.csv), so
le_line is to be load-pulled again (signoff/pending, le_line_em_loadpull).

![Load-pull at 28 GHz, tt and ss_hot](doc/plots/loadpull.png)

## Pins

| Pin | Direction | Level |
|---|---|---|
| rfin_p, rfin_n | in | RF, 100 ohm differential |
| ant | out | RF, 50 ohm single-ended |
| rxo | out | RF, 50 ohm, into the LNA input |
| iref | in | 100 uA reference current sunk by the IP (the pin sits near 1.8 V) |
| tx_en, rx_en, test_en, st_start | in | 1.2 V CMOS |
| st_word6 to st_word0 | out | 1.2 V CMOS: done, pass, off_ok, out_hi_ok, out_lo_ok, drv_hi_ok, drv_lo_ok |
| vcc | supply | 2.5 V (2.375 to 2.625 V) |
| vddd | supply | 1.2 V logic supply (1.08 to 1.32 V) |
| gnd | supply | ground |

| Mode | Pins | Stages | Switch |
|---|---|---|---|
| TX | tx_en = 1, rx_en = 0, test_en = 0 | on | on (rxo shorted) |
| RX | tx_en = 0, rx_en = 1, test_en = 0 | off, vcas held | off |
| Safe | both or neither, test_en = 0 | off | on |
| Test | test_en = 1, then a rising st_start | one at a time, by the sequencer | on |

## Results

The table is written by doc/results_table.py from the values of one full run, named
in its first line: `bash .ci/run` on a clean clone with an empty HOME, on 8 cores and
alone on the machine, which took 22.2 minutes and 95 core-minutes. It ended SIGNOFF
PASS for the three drawn blocks and SIGNOFF OPEN for unapa28, where only the ripple row
of signoff/pending fails, with the four planted faults caught. pa_output, trx_switch and pa_bias are
simulated from their drawn and extracted layouts in every bench of the whole IP, the
model's transistor runs included, and the other blocks from their schematics with
estimated wire loads. signoff marks such a figure "schematic", because it marks a figure
"layout" only where every block of its bench is extracted (the blocks' own configurations, in the table of drawn blocks
below), and it marks the logic benches' figures "configured". model_gain, evm and
model_amam come from the complex-baseband model, fitted at each corner in the same run.
The worst corner is taken over tt, ss_hot, ss_cold and ff_cold, and trip is the worst
of 20 seeded mismatch samples at each corner. ring_tail, ring_growth, model_amam,
model_amam_ss_hot, ripple_tt, ripple, input_match, k_tx_cm, delta_tx_cm and the rule
rows are the project's own. The rule rows hold the device limits in the power bench's settled windows: 3.8 V
collector to base (npn13G2's BVcbo minimum) and 1.32 V across any sg13_lv MOS.

<!-- results table: generated by doc/results_table.py, do not edit by hand -->
Generated from build/signoff/unapa28/spec/values.csv of `signoff run signoff/unapa28.toml` on commit 5ba87ab.

| Row | Limit | tt | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| s21 | ≥ 11 dB | 24.39 | 21.37 (ss_hot) | schematic | met |
| k_tx | ≥ 1 | 21.05 | 9.835 (ff_cold) | schematic | met |
| delta_tx | ≤ 1 | 0.9733 | 0.9767 (ff_cold) | schematic | met |
| k_rx | ≥ 1 | 1.003 | 1.003 (ff_cold) | schematic | met |
| delta_rx | ≤ 1 | 0.9816 | 0.9846 (ss_cold) | schematic | met |
| rx_loss | ≤ 3 dB | 1.189 | 1.243 (ff_cold) | schematic | met |
| psat | ≥ 8 dBm | 13.28 | 12.18 (ss_hot) | schematic | met |
| amam | ≤ 0.5 dB | 0.1823 | 0.3596 (ss_hot) | schematic | met |
| ring | ≤ 1 mV | 0.001025 | 0.001383 (ss_hot) | schematic | met |
| pae | ≥ 12 % | 15.76 | tt only | schematic | stretch, met |
| fom | reported | 79.34 | tt only | schematic | reported |
| pdc | ≤ 105 mW | 83.49 | tt only | schematic | met |
| trip | ≤ 10 % | 3.692 | 4.013 (ss_hot) | schematic | met |
| function_tt | ≥ 11 dB | 25.11 | tt only | schematic | met |
| function | ≥ 11 dB | 25.11 | 22.15 (ss_hot) | schematic | met |
| selftest | ≤ 0 | 0 | 0 (tt) | schematic | met |
| bias_loop | ≥ 45 deg | 74.4 | 72.85 (ss_hot) | schematic | met |
| osc_start | ≤ 200 ns | 27.47 | 34.64 (ss_cold) | schematic | met |
| model_gain | ≤ 0.5 dB | 0.01437 | 0.01577 (ss_cold) | schematic | met |
| evm | ≤ -25 dB | -29.12 | -25.17 (ss_hot) | schematic | stretch, met |
| seq_bench | ≤ 0 | 0 | tt only | configured | met |
| seq_reset | ≤ 0 | 0 | tt only | configured | met |
| flow_slow | ≥ 0 ns | 0.3598 | tt only | configured | met |
| flow_fast | ≥ 0 ns | 0.0907 | tt only | configured | met |
| flow_drc | ≤ 0 | 0 | tt only | configured | met |
| ring_tail | ≤ 1 mV | 0.01863 | 0.02973 (ss_hot) | schematic | met |
| ring_growth | ≤ 1 dB | 0 | 0 (tt) | schematic | met |
| model_amam | ≤ 0.5 dB | 0.1942 | 0.3271 (ss_hot) | schematic | met |
| model_amam_ss_hot | ≤ 0.5 dB |  | 0.3271 (ss_hot) | schematic | met |
| ripple_tt | ≤ 2 dB | 1.832 | tt only | schematic | met |
| ripple | ≤ 3 dB | 1.832 | 3.757 (ff_cold) | schematic | not met |
| input_match | ≥ 10 dB | 13.68 | 11.24 (ff_cold) | schematic | met |
| k_tx_cm | ≥ 1 | 654 | 408.2 (ff_cold) | schematic | met |
| delta_tx_cm | ≤ 1 | 0.9805 | 0.9821 (ff_cold) | schematic | met |
| rule_vcb_out | ≤ 3.8 V | 3.211 | 3.796 (ff_cold) | schematic | met |
| rule_vcb_drv | ≤ 3.8 V | 3.151 | 3.359 (ff_cold) | schematic | met |
| rule_lv_mos | ≤ 1.32 V | 1.2 | 1.32 (ff_cold) | schematic | met |
| vcas_hold | ≤ 20 mV | 12.12 | 12.12 (tt) | schematic | met |

Figures of the same run that no row holds:

| Figure | Bench | tt | Worst corner |
|---|---|---|---|
| S21 at 28 GHz (dB) | sp_tx | 25.2 | 22.23 (ss_hot) |
| 28 GHz gain of the whole IP (dB) | top | 25.11 | 22.15 (ss_hot) |
| TX turn-on, tx_en to the stage currents within 1% (ns) | top | 40.51 | 42.11 (ss_hot) |
| self-test, st_start edge to done (us) | top | 0.9697 | 1.205 (ss_cold) |
| fitted time constant of the top drive hold (ns) | power | 1.733 | 2.99 (ss_cold) |
| cascode peak Vce, settled (V) | power | 3.834 | 4.27 (ff_cold) |
| driver peak Vce, settled (V) | power | 3.436 | 3.698 (ff_cold) |
| driver base current, most negative (out of the base) (uA) | power | -82.23 | -98.4 (ff_cold) |
| RX supply current (mA) | idle | 10.47 | 10.47 (tt) |
| ACLR of the OFDM record at 3 dBm output, worse side (model) (dB) | model | -35.23 | -31.6 (ss_hot) |
| PAPR of the OFDM record's input (dB) | model | 10.72 | 10.72 (tt) |
<!-- end of results table -->

The run time of every bench at every corner is in runs/cpu_time.csv, from this run
(5,697 core-seconds alone on the machine). The same run of 5b0aeba, whose circuit and
benches are those before drv_feed, made on the same machine just after it, took 5,740
(runs/cpu_time_5b0aeba.csv). The budget of no growth stands in signoff/pending
(ci_cpu_time), with the earlier runs it rests on. The crossed corners (MOS against HBT
and passive corners, temperature against supply) are in runs/crossed_corners.csv, from a run of five
of them on an earlier circuit that was not made again. The trip row with its 20 seeds at
all eleven, every crossing of supply and temperature with tt, ss and ff transistors
among them, is in runs/crossed_trip.csv (make crossed-trip on today's circuit: 4.4% at
worst). The [datasheet](doc/datasheet.rst) gives the figures as
minimum, typical and maximum over the corners with their curves, the absolute maximum
ratings and the self-test.

The drawn blocks and their own rows, from `signoff run` on each block's configuration:

| Block | Layout | Own row |
|---|---|---|
| pa_output | ![pa_output](doc/plots/layout_pa_output.png) | replica_ratio, replica current over the stage's at nominal vb |
| trx_switch | ![trx_switch](doc/plots/layout_trx_switch.png) | switch_ron, on resistance from rx to ground |
| pa_bias | ![pa_bias](doc/plots/layout_pa_bias.png) | bias_zout, vb source impedance |

## Passives

Each passive is drawn by one short KLayout script in layout/, on TopMetal2 and
TopMetal1 inside a Metal1 ground ring. The rings of the single windings are cut once so
that they are no shorted turn. The transformers' rings stay closed, because the EM ports
take the ring as their reference and a cut would put the ring's long way round between
two of them. Every terminal that the circuit connects, centre taps included, crosses the
ring as a lead and is a port of the EM model. `make drc` reads no violation on any of
them in the kit's deck. signoff holds no drawn passive as a cell, because its LVS and
extraction take kit devices only (signoff/pending, passives_signoff_cells).

| Passive | Terminals | Layout |
|---|---|---|
| xfmr_in | p n sp sn ct | ![xfmr_in](doc/plots/layout_xfmr_in.png) |
| xfmr_is | p n pct sp sn sct | ![xfmr_is](doc/plots/layout_xfmr_is.png) |
| balun_out | p n pct ant | ![balun_out](doc/plots/layout_balun_out.png) |
| lambda4 | ant rxo | ![lambda4](doc/plots/layout_lambda4.png) |
| ct_feed | ct vcc | ![ct_feed](doc/plots/layout_ct_feed.png) |
| le_line | e_p e_n | ![le_line](doc/plots/layout_le_line.png) |

`make em` models each passive from its GDS with EMerge, a finite-element solver from
PyPI (requirements-em.txt, in a venv of its own under build/, outside CI). The stack is
the kit's parasitic technology file with a 50 ohm cm substrate over a conducting back,
the metals are volumes with a surface impedance, and each terminal is a lumped port from
the ring up to its lead. The model is a sweep from 1 to 60 GHz at a 6 um conductor mesh,
checked at 28 GHz against an 8 um mesh (L and k within 2%, Q within 10%), with a 5 um
run when the two disagree, and the flow stops where that pair disagrees too or where the
5 um run would not fit in memory (xfmr_is takes 17 GB at 6 um). The flow is checked
first on one drawn TopMetal2 turn against the modified Wheeler expression (Mohan et al.,
Simple accurate expressions for planar spiral inductances, IEEE JSSC, 1999), which it
meets within 1.7% at 5 GHz. `make fit` fits the lumped topology of passives/ to
each result (em/fit.py), judged on self and transfer impedance within 2% and 2 degrees
from 20 to 35 GHz and on transmission from 1 to 60 GHz, and writes nothing unless the
inductance matrix is positive definite and the network passive up to 200 GHz. Each
fitted model records a digest of its geometry, the stack and its ports, and `make test`
fails when a drawing no longer matches its model.

| Passive | EM at 28 GHz, 6 um mesh | Fit error, self Z from 20 to 35 GHz | In the core |
|---|---|---|---|
| xfmr_in | 748 and 772 pH differential, k 0.83 (465 pH at 8 GHz) | 0.40% | fitted model |
| balun_out | 794.5 and 294.9 pH, k 0.68 | 0.30% | fitted model |
| xfmr_is | first drawing, at its open-winding resonance | no sweep | hand-set model |
| lambda4 | 270.9 pH, Q 30 | 0.22% | fitted model |
| ct_feed | 1310 pH read across its ends (946 pH in series), Q 20 | 1.02% | fitted model |
| le_line | 96.3 pH a side, Q 14.5 | 0.40% | fitted model |

The figures are from runs/em_passives.csv and runs/em_fit.txt. Each transformer winding
is read differentially with the other terminals open, so the 28 GHz readings include the
rise towards each winding's resonance (near 40 GHz for xfmr_in). balun_out is drawn
at 60 um in half size, against 73 um before, so that its winding self-resonates above
the band. doc/design_notes.rst (Passives drawn and modelled) has the drawings'
history, the fits and what is still open.

unapa28_seq is placed and routed from its RTL by the stock OpenROAD-flow-scripts
(flow/run_flow.sh, the seq_flow bench), clean in the router and the kit's DRC deck and
timed by OpenSTA at the slow and fast corners with a 5% derate. Its LVS is not run,
because the flow's `make lvs` fails as installed.

![unapa28_seq](doc/plots/layout_unapa28_seq.png)

## Running it

On a fresh machine of this kind (the IHP kit in $PDK_ROOT, ngspice 45, Icarus,
OpenROAD-flow-scripts in $FLOW_HOME and signoff installed):

```
python3 -m pip install -r requirements.txt
make && signoff sim signoff/unapa28.toml top --corner tt    # the whole IP: self-test word and 28 GHz gain
make check                                                  # the tests and the sign-off run
```

`make check` runs the pytest tests of the project's own measurements and then
`signoff run` on each configuration in signoff/. `bash .ci/run` does the same after
installing the Python packages, and is what CI runs. Longer or occasional runs are
make targets outside CI, each of which rewrites its results:

| Target | What it runs | Wall time | Results |
|---|---|---|---|
| `make loadpull` | load-pull of the two stages at tt and ss_hot on the extracted cells, with le_line's fitted model made longer or shorter | about 32 minutes on three cores | runs/loadpull.csv, doc/plots/loadpull.png |
| `make le-margin` | the power bench at tt and ss_hot with le_line 30 pH above and below its fitted value | about 20 minutes on three cores | runs/le_line_margin.csv |
| `make passives` | L and Q at 28 GHz and R at DC of each lumped winding | under a second | runs/passives.txt |
| `make trip-nominal` | trip at every corner with nominal devices | 40 seconds | runs/trip_nominal.txt |
| `make crossed` | the shortest bench of each block, and the power bench, at the eleven crossed corners | not yet run at eleven; about 25 minutes on three cores at five | runs/crossed_corners.csv |
| `make crossed-trip` | the trip row with its 20 seeds at the eleven crossed corners | about 7 minutes on eight cores | runs/crossed_trip.csv |
| `make overdrive` | device peaks at +2 to +11 dBm drive, every corner | about 11 minutes on four cores | runs/overdrive.csv |
| `make touchstone` | TX and RX S-parameters of every corner, for users | about 2 minutes | build/touchstone/*.ts |
| `make datasheet COMMIT=...` | the datasheet's curves and characteristics table from a full run in build/signoff/unapa28 | a minute | doc/plots/ds_*.png, doc/datasheet.rst |
| `make seq-tb`, `make seq-flow` | the sequencer's testbench, and its flow, alone | seconds, 3 minutes | build/seq_tb/, build/flow/ |
| `make em` | EM models of the six passives at two meshes, and the Wheeler check | 10 to 17 minutes a passive on a shared machine, 25 to 40 for xfmr_is | build/em/, runs/em_flow.txt, runs/em_passives.csv |
| `make fit` | lumped models fitted to the EM results | seconds to a minute a passive | passives/fitted/, runs/em_fit.txt |
| `make returns` | the output network's common-mode impedance with its returns on one strap | a second | runs/returns.txt |
| `make ruggedness` | device peaks at +2 dBm into a 3:1 load at four phases, ff_cold | about 23 minutes on four cores | runs/ruggedness.csv |

After a full run, `python3 doc/results_table.py build/signoff/unapa28 COMMIT` rewrites
the results table above.

`make` also draws pa_bias, trx_switch, pa_output and the six passives into build/gds/
with KLayout, from the scripts in layout/. `make drc` runs the kit's KLayout DRC deck on
them on one thread (about 18 s a block and 30 to 40 s a passive), and `make plots`
rewrites doc/plots/layout_*.png. Neither is part of CI, whose `signoff run` of each
block's own configuration checks DRC, LVS and extraction of the three drawn blocks.

signoff is a tool that the project needs: it runs the benches at the corners of
signoff/corners.limits.toml and holds each figure to the locked rows. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not met and every part not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and unapa28.spice for the whole IP |
| layout/ | KLayout scripts that draw the laid-out blocks from the kit's PCells and the passives, and the plot script |
| passives/ | lumped models of the transformers, balun, quarter-wave inductor, choke and le_line, and in fitted/ those fitted to the EM results |
| em/ | the EM flow: the stack, the EMerge runs, the mesh check, the Wheeler check, the fit and the geometry digest |
| rtl/ | the sequencer and its ngspice wrapper (d_cosim with Icarus) |
| benches/ | ngspice decks, their Python post scripts and the shared measurements |
| model/ | the complex-baseband model, the OFDM record and the model bench that fits them |
| flow/ | the sequencer's OpenROAD-flow-scripts configuration, constraints and sign-off timing script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review table, plots and the scripts that write the tables and curves |
| runs/ | results of long runs outside CI |
| tests/ | pytest tests of the measurements, and tests/cases/ for inputs the project writes |
