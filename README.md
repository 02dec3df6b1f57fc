# unapa28

unapa28 is a differential power amplifier for 24.25 to 29.5 GHz (5G NR bands n257, n258
and n261) on IHP SG13G2, at transistor level. It runs from 2.5 V and is meant for the
beamformer IC of a millimetre-wave phased-array module. A common-emitter driver feeds a
cascode output stage through transformers, and an output balun takes the signal to a
single-ended 50 ohm antenna port. A shunt NMOS at the far end of a lumped quarter-wave pi
forms the transmit/receive switch, so the same antenna port feeds an LNA in RX. A window
comparator reads a replica of each stage's quiescent current, and a small SystemVerilog
sequencer turns it into a pass/fail word for the production tester.

```
            vcc                 vcc                       vcc (centre tap)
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

The transformers, the balun, the quarter-wave inductor and the emitter-degeneration line
(le_line) are lumped models with Q = 15 at 28 GHz and, at DC, the resistance of the
TopMetal2 line that each winding stands for. They stay outside the drawn core. The
degeneration line is sized so that the output stage's AM-AM contour covers the load that
the output match presents from 24 to 30 GHz, after 'High-linearity wideband power
amplifier for millimetre-wave 5G base stations', section 2. On the schematic, the
load-pull at tt and ss_hot (doc/plots/loadpull.png, runs/loadpull.csv) put the 0.4 dB
contour over that load from 100 pH on at tt and from 190 pH on at ss_hot. The extracted
output stage adds about 150 fF from each emitter side to ground, which would resonate
with such a line inside the band. le_line is therefore 96 pH, which gives the same
emitter reactance across the band with its parallel resonance near 42 GHz, and a
load-pull on the extracted core picks 100 pH at both corners (doc/design_notes.rst).
The load-pull plot and table are still those of the schematic.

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

Every figure below is from the schematic (no layout is drawn yet) and comes from one
full run, `signoff run signoff/unapa28.toml` on commit 2de5399, on 8 cores in 8.5
minutes. The worst corner is taken over tt, ss_hot, ss_cold and ff_cold, and trip is
the worst of 20 seeded mismatch samples at each corner. ring_tail and ring_growth are
rows of the project's own on the kick bench.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| s21 | ≥ 11 dB | 24.8 | 20.3 (ss_hot) | met |
| k_tx | ≥ 1  | 28.9 | 7.395 (ff_cold) | met |
| delta_tx | ≤ 1  | 0.807 | 0.809 (ff_cold) | met |
| k_rx | ≥ 1  | 1.007 | 1.006 (ff_cold) | met |
| delta_rx | ≤ 1  | 0.876 | 0.881 (ff_cold) | met |
| rx_loss | ≤ 3 dB | 1.645 | 2.189 (ss_hot) | met |
| psat | ≥ 8 dBm | 11.9 | 9.674 (ss_hot) | met |
| amam | ≤ 0.5 dB | 0.231 | 0.427 (ss_hot) | met |
| ring | ≤ 1 mV | 0.000145 | 0.000186 (ss_hot) | met |
| pae | ≥ 12 % | 16.5 | tt only | stretch, met |
| fom | reported | 79.7 | tt only | stretch, met |
| pdc | ≤ 105 mW | 56.9 | tt only | met |
| trip | ≤ 10 % | 8.699 | 9.091 (ff_cold) | met |
| function_tt | ≥ 11 dB | 25.8 | tt only | met |
| function | ≥ 11 dB | 25.8 | 21.0 (ss_hot) | met |
| selftest | ≤ 0  | 0 | 0 (tt) | met |
| bias_loop | ≥ 45 deg | 74.8 | 73.2 (ss_hot) | met |
| osc_start | ≤ 200 ns | 27.5 | 34.6 (ss_cold) | met |
| ring_tail | ≤ 1 mV | 0.0034 | 0.00483 (ss_hot) | met |
| ring_growth | ≤ 1 dB | 0 | 0 (tt) | met |

The model, the sequencer's own testbench and its trip through the flow are not built
yet, so model_gain, evm, seq_bench, seq_reset, flow_slow, flow_fast and flow_drc stand
open in signoff/pending.

Other figures of the same run, which no row holds:

| Figure | tt | Worst corner | Rule |
|---|---|---|---|
| S21 at 28 GHz (sp_tx) | 25.5 dB | 21.9 dB (ss_hot) | |
| 28 GHz gain at -39 dBm available (top) | 25.8 dB | 21.0 dB (ss_hot) | |
| Driver peak Vce, Vcb at the top drive step (power) | 4.09 V, 3.59 V | 4.40 V, **3.85 V** (ff_cold) | Vcb below BVcbo of 3.8 V |
| Cascode peak Vcb at the top drive step (power) | 3.54 V | **4.67 V** (ff_cold) | below BVcbo of 3.8 V |
| Driver base current, most negative (power) | -91.7 uA | -111 uA (ff_cold) | flows out of the base |
| Largest lv MOS terminal voltage (power) | 1.236 V | **1.357 V** (ff_cold) | 1.32 V |
| Stage currents in RX (idle) | below 1.1e-5 % of Iq | tt only | below 1% |
| RX supply current (idle) | 0.53 mA | tt only | |
| Self-test time, start to done (top) | 1.27 us | 1.51 us (ss_cold) | |

The rule breaks in bold stand in signoff/pending. At 28 GHz and tt the top bench's
transient reads 0.3 dB more gain than sp_tx, a difference we have not traced yet. The
run time of every bench at every corner is in runs/cpu_time.csv.

The winding DC resistance, the driver's centre-tap feed in test and le_line at 190 pH
came after that run, and the full run has not been repeated with them. Single benches
on the schematic gave the following (`signoff sim signoff/unapa28.toml BENCH --corner
CORNER`):

| Figure | tt | Other corner |
|---|---|---|
| trip, worst of 20 seeds | 5.63% | 5.02% (ff_cold) |
| trip, nominal devices (`make trip-nominal`) | 0.27% | 0.48% (ff_cold) |
| amam | 0.176 dB | 0.325 dB (ss_hot) |
| psat | 11.98 dBm | 9.81 dBm (ss_hot) |
| s21, k_tx, delta_tx (sp_tx) | 24.0 dB, 23.8, 0.947 | |
| k_rx, delta_rx (sp_rx) | 1.005, 0.957 | |
| pdc (idle) | 58.7 mW | |
| selftest, 28 GHz gain (top) | 0 failures (word 127), 25.3 dB | |
| ring, ring_tail, ring_growth (kick) | 0.00036 mV, 0.0024 mV, 0 dB | |
| Driver peak Vcb at the top drive step (power) | 3.73 V | **4.07 V** (ff_cold) |
| Cascode peak Vcb at the top drive step (power) | **3.83 V** | **5.07 V** (ff_cold) |

The power deck does not save the nets of the new centre-tap PMOS yet, so its post script
stops at the lv MOS check, and the power figures above come from the same script with
that check left out.

## Running it

On a fresh machine of this kind (the IHP kit in $PDK_ROOT, ngspice 45, Icarus and
signoff installed):

```
python3 -m pip install -r requirements.txt
make && signoff sim signoff/unapa28.toml top --corner tt    # the whole IP: self-test word and 28 GHz gain
make check                                                  # the tests and the sign-off run
```

`make check` runs the pytest tests of the project's own measurements and then
`signoff run` on each configuration in signoff/. `bash .ci/run` does the same after
installing the Python packages, and is what CI runs. Three longer or occasional runs
are make targets outside CI, each of which rewrites its results:

| Target | What it runs | Wall time | Results |
|---|---|---|---|
| `make loadpull` | load-pull of the two stages at tt and ss_hot | 14 minutes on two cores | runs/loadpull.csv, doc/plots/loadpull.png |
| `make passives` | L and Q at 28 GHz and R at DC of each lumped winding | under a second | runs/passives.txt |
| `make trip-nominal` | trip at every corner with nominal devices | 40 seconds | runs/trip_nominal.txt |

`make` also draws pa_bias, trx_switch and pa_output into build/gds/ with KLayout, from
the scripts in layout/. `make drc` runs the kit's KLayout DRC deck on them on one thread
(about 18 s a block), and `make plots` rewrites doc/plots/layout_*.png. Neither is part
of CI, whose `signoff run` of each block's own configuration checks DRC, LVS and
extraction.

signoff is a tool that the project needs: it runs the benches at the corners of
signoff/corners.limits.toml and holds each figure to the locked rows. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not met and every part not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and unapa28.spice for the whole IP |
| layout/ | KLayout scripts that draw the laid-out blocks from the kit's PCells, and the plot script |
| passives/ | lumped models of the transformers, balun, quarter-wave inductor and le_line |
| rtl/ | the sequencer and its ngspice wrapper (d_cosim with Icarus) |
| benches/ | ngspice decks, their Python post scripts and the shared measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and plots |
| runs/ | results of long runs outside CI |
| tests/ | pytest tests of the measurements, and tests/cases/ for inputs the project writes |
