import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import mos_nets  # noqa: E402
import ofdm  # noqa: E402
import pa_model  # noqa: E402
from post_power import settle_fit  # noqa: E402

F0 = 28e9
R_SOURCE = 100.0  # differential, 50 ohm a side
R_LOAD = 50.0
POUT_DBM = 3.0

# Available drive of each sweep level in dBm. The lowest is small-signal even with the
# 37 dB of gain that le_line bypassed gives at ff_cold, and the top one compresses the
# weakest corner (ss_hot) by more than 6 dB.
LEVELS = [-46, -30, -24, -19, -14, -9, -3]
EDGE = 1e-9
STEP = 1.3e-9
READ = 0.3e-9
HOLD = 2e-9  # flat part of the CW hold
HOLD_SKIP = 0.5e-9
HOLD_WINDOW = 0.3e-9
SETTLED_DB = 0.005

RECORD_SYMBOLS = 14
CONSTELLATION_POINTS = 3000
SPECTRUM_SPAN = 800e6

WAVES = ["v(env)", "v(ant)", "v(srcp)", "v(srcn)"]
FAILED = re.compile(r"^(error|.*simulation\(s\) aborted|.*timestep too small|.*no such vector)", re.I | re.M)


class BenchError(RuntimeError):
    pass


# DECKS

def envelope(steps):
    terms = [f"amp({steps[0][1]:.6f})*edge({steps[0][0] * 1e9:.6g}n)"]
    for (start, level), (_, previous) in zip(steps[1:], steps[:-1]):
        terms.append(f"(amp({level:.6f}) - amp({previous:.6f}))*edge({start * 1e9:.6g}n)")
    return "\n+ + ".join(terms)


def wrap(verb, words):
    words = verb + words
    return "\n".join([" ".join(words[:8])] + ["+ " + " ".join(words[i:i + 6]) for i in range(8, len(words), 6)])


def deck_text(title, steps, stop, name, mos_vectors):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    mos_lines = ""
    if mos_vectors:
        mos_lines = wrap(["save"], mos_vectors) + "\n"
    text = f"""* {title}
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'cells' / 'unapa28.spice'}"
.include "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* SUPPLIES AND REFERENCE
vcc vcc 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vcc iref dc 100u
rref vcc iref 10meg

* MODE PINS, TX
vdrv a_drv 0 {{vddd}}
vout a_out 0 {{vddd}}
vsw a_sw 0 {{vddd}}
vtest a_test 0 0
xbdrv en_drv a_drv vddd 0 sg13g2_buf_1
xbout en_out a_out vddd 0 sg13g2_buf_1
xbsw sw_on a_sw vddd 0 sg13g2_buf_1
xbtest test_en a_test vddd 0 sg13g2_buf_1

* CORE
xcore rfin_p rfin_n ant rxo iref en_drv en_out sw_on test_en cmp_lo cmp_hi clk
+ vcc vcc vcc vddd 0 unapa28_core

* DRIVE
.func amp(dbm) = sqrt(0.2*pwr(10, dbm/10))
.func edge(t0) = time <= t0 ? 0 : (time >= t0 + 1n ? 1 : 0.5 - 0.5*cos(pi*(time - t0)/1n))
benv env 0 v = {envelope(steps)}
bsrcp srcp 0 v = v(env) * sin(2 * pi * 28e9 * time)
bsrcn srcn 0 v = -v(env) * sin(2 * pi * 28e9 * time)
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50

* LOADS
rant ant 0 50
rlna rxo 0 50

.options method=gear klu
.control
set num_threads=1
{mos_lines}save {' '.join(WAVES)}
tran 0.5p {stop * 1e9:.6g}n 0 0.5p
set wr_singlescale
wrdata {name}.dat {' '.join(WAVES)}
"""
    if mos_vectors:
        text += wrap(["wrdata", f"{name}_mos.dat"], mos_vectors) + "\n"
    return text + ".endc\n.end\n"


def write_deck(folder, title, steps, stop, name):
    """Writes the deck twice: the lv MOS nets are read from the first copy's core placement."""
    path = folder / f"{name}.sp"
    path.write_text(deck_text(title, steps, stop, name, []))
    path.write_text(deck_text(title, steps, stop, name, mos_nets.vectors(path)))
    return path


def simulate(path):
    log = path.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    begin = clock.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    seconds = clock.time() - begin
    text = log.read_text(errors="replace")
    failure = FAILED.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise BenchError(f"{path.name}: ngspice failed ({reason}); see {log.name}")
    print(f"  ran {path.name} in {seconds:.0f} s")
    return seconds


# REDUCTION

def read_level(time, waves, start, stop):
    """pin_dbm, pout_dbm, gain_db and phase_deg of ant against the source between start and stop."""
    source = measure.fundamental(time, waves["v(srcp)"] - waves["v(srcn)"], F0, start, stop)
    out = measure.fundamental(time, waves["v(ant)"], F0, start, stop)
    if abs(source) == 0 or abs(out) == 0:
        raise measure.MeasureError(f"no 28 GHz signal between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    pin = 10 * math.log10(abs(source) ** 2 / (8 * R_SOURCE) / 1e-3)
    pout = measure.dbm(out, R_LOAD)
    return pin, pout, pout - pin, math.degrees(np.angle(out / source))


def check_flat(time, env, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"no data between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    level = env[inside]
    if not level.min() > 0 or level.max() - level.min() > 1e-9 * level.max():
        raise measure.MeasureError(f"the drive is not flat between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")


def unwrap_deg(phases):
    return np.degrees(np.unwrap(np.radians(np.asarray(phases, float))))


def load(folder, name):
    deck = folder / f"{name}.sp"
    if not deck.is_file():
        raise measure.MeasureError(f"{deck}: no such file")
    time, waves = mos_nets.load(folder / f"{name}.dat", deck)
    missing = [wave for wave in WAVES if wave not in waves]
    if missing:
        raise measure.MeasureError(f"{name}.dat lacks {', '.join(missing)}")
    return time, waves


def reduce_sweep(folder, name, stops):
    time, waves = load(folder, name)
    points = []
    for stop in stops:
        check_flat(time, waves["v(env)"], stop - READ, stop)
        points.append(read_level(time, waves, stop - READ, stop))
    points = np.array(points)
    points[:, 3] = unwrap_deg(points[:, 3])
    return points


def reduce_hold(folder, name, stop):
    """The hold's point at its settled output, and the change of output over the hold.

    A hold whose reads lie within SETTLED_DB of each other is read in its last window, as
    post_power.py takes such a hold. Otherwise the output is fitted with an exponential
    and the phase takes the same time constant.
    """
    time, waves = load(folder, name)
    count = int((HOLD - HOLD_SKIP) / HOLD_WINDOW + 1e-6)
    if count < 4:
        raise measure.MeasureError("the hold is too short for the settling fit")
    ends = stop - HOLD_WINDOW * np.arange(count)[::-1]
    check_flat(time, waves["v(env)"], ends[0] - HOLD_WINDOW, stop)
    reads = np.array([read_level(time, waves, end - HOLD_WINDOW, end) for end in ends])
    reads[:, 3] = unwrap_deg(reads[:, 3])
    pin, pout, _, phase = reads[-1]
    drift = float(reads[-1, 1] - reads[0, 1])
    if np.ptp(reads[:, 1]) > SETTLED_DB:
        middles = ends - HOLD_WINDOW / 2
        pout, _, tau = settle_fit(middles, reads[:, 1])
        phase = settle_fit(middles, reads[:, 3], tau)[0]
    return np.array([pin, pout, pout - pin, phase]), drift


def mos_vmax(folder, name, windows):
    deck = folder / f"{name}.sp"
    time, waves = mos_nets.load(folder / f"{name}_mos.dat", deck)
    inside = np.zeros(time.shape, bool)
    for start, stop in windows:
        inside |= (time >= start) & (time <= stop)
    if not inside.any():
        raise measure.MeasureError(f"{name}_mos.dat has no point in the read windows")
    return mos_nets.mos_vmax({key: value[inside] for key, value in waves.items()}, mos_nets.mos_terminals(deck))


# OFDM RECORD

def ofdm_record(model, folder):
    begin = clock.time()
    record = ofdm.Record(symbols=RECORD_SYMBOLS)
    unit = record.waveform

    def mean_out_dbm(pin_dbm):
        y = model(unit * 10 ** (pin_dbm / 20))
        return 10 * math.log10(np.mean(np.abs(y) ** 2))

    pin_3dbm = model.pin_for_pout(POUT_DBM)
    low, high = pin_3dbm - 20, model.pin[-1]
    if not mean_out_dbm(low) < POUT_DBM < mean_out_dbm(high):
        raise pa_model.ModelError(f"the model's record cannot be set to {POUT_DBM:g} dBm out")
    pin_average = brentq(lambda pin: mean_out_dbm(pin) - POUT_DBM, low, high, xtol=1e-6)
    drive = unit * 10 ** (pin_average / 20)
    out = model(drive)

    received = record.demodulate(out)
    gain = ofdm.best_gain(received, record.data)
    evm = ofdm.evm_db(received, record.data)
    stride = max(1, record.data.size // CONSTELLATION_POINTS)
    fitted = (received / gain).ravel()[::stride]
    ideal = record.data.ravel()[::stride]
    pa_model.write_table(folder / "ofdm_constellation.csv",
                         np.column_stack([fitted.real, fitted.imag, ideal.real, ideal.imag]),
                         ["i", "q", "i_ref", "q_ref"])

    # Both PSDs are in dB against the output's mean density over the main channel, and
    # the input is raised by the small-signal gain, so a linear amplifier overlays them.
    frequency, density_out = ofdm.spectrum(out, record.rate)
    _, density_in = ofdm.spectrum(drive * 10 ** (model.gain_small_db / 20), record.rate)
    worst, lower, upper = ofdm.aclr_db(frequency, density_out)
    aclr_in = ofdm.aclr_db(frequency, density_in)[0]
    main = np.abs(frequency) <= ofdm.CHANNEL / 2
    reference = float(np.mean(density_out[main]))
    shown = np.flatnonzero(np.abs(frequency) <= SPECTRUM_SPAN)[::4]
    pa_model.write_table(folder / "ofdm_spectrum.csv",
                         np.column_stack([frequency[shown] / 1e6, 10 * np.log10(density_in[shown] / reference),
                                          10 * np.log10(density_out[shown] / reference)]),
                         ["offset_mhz", "psd_in_db", "psd_out_db"])
    figures = {
        "evm_db": evm,
        "aclr_db": worst,
        "aclr_low_db": lower,
        "aclr_high_db": upper,
        "aclr_in_db": aclr_in,
        "papr_db": ofdm.papr_db(drive),
        "papr_ccdf_db": ofdm.papr_db(drive, 1e-4),
        "pin_ofdm_dbm": pin_average,
        "pout_ofdm_dbm": mean_out_dbm(pin_average),
    }
    print(f"  OFDM record of {RECORD_SYMBOLS} symbols, {unit.size} samples, in {clock.time() - begin:.1f} s")
    return figures


# BENCH

def run(folder):
    figures = {}
    sweep_stops = [STEP * (index + 1) for index in range(len(LEVELS))]
    sweep = write_deck(folder, "unapa28 swept 28 GHz drive for the model", 
                       [(STEP * index, level) for index, level in enumerate(LEVELS)], sweep_stops[-1], "model_sweep")
    seconds = simulate(sweep)
    points = reduce_sweep(folder, "model_sweep", sweep_stops)
    model = pa_model.PaModel(points[:, 0], points[:, 2], points[:, 3])
    pa_model.write_table(folder / "model_points.csv",
                         np.column_stack([points[:, :3], points[:, 3] - points[0, 3]]))
    pa_model.write_table(folder / "model_curve.csv", np.column_stack(model.curve()))
    model.write_fit(folder / "model_fit.json")
    print(f"  fit: PCHIP of gain and phase against pin, insertion phase {model.phase_small:.3f} deg")
    for pin, gain, phase in zip(model.pin, model.gain, model.phase):
        print(f"  knot pin_dbm {pin:8.3f} gain_db {gain:7.3f} phase_deg {phase:7.3f}")

    pin_3dbm = model.pin_for_pout(POUT_DBM)
    hold = write_deck(folder, "unapa28 CW hold at 3 dBm out for the model", [(0.0, pin_3dbm)], EDGE + HOLD,
                      "model_hold")
    seconds += simulate(hold)
    point, drift = reduce_hold(folder, "model_hold", EDGE + HOLD)
    am_pm = (point[3] - model.phase_small + 180) % 360 - 180
    pa_model.write_table(folder / "model_hold.csv", [[*point[:3], am_pm]])
    gain_model = float(model.gain_db(point[0]))

    figures["gain_err_db"] = abs(gain_model - point[2])
    figures["amam_db"] = model.gain_deviation_db(POUT_DBM)
    figures["gain_small_db"] = model.gain_small_db
    figures["gain_hold_db"] = float(point[2])
    figures["gain_model_db"] = gain_model
    figures["pin_3dbm_dbm"] = pin_3dbm
    figures["pout_hold_dbm"] = float(point[1])
    figures["hold_drift_db"] = drift
    figures["am_pm_3dbm_deg"] = float(model.phase_deg(pin_3dbm))
    figures["pout_top_dbm"] = model.pout_top_dbm

    vmax_sweep, where_sweep = mos_vmax(folder, "model_sweep", [(stop - READ, stop) for stop in sweep_stops])
    vmax_hold, where_hold = mos_vmax(folder, "model_hold", [(EDGE + HOLD_SKIP, EDGE + HOLD)])
    vmax, where = max((vmax_sweep, where_sweep), (vmax_hold, where_hold))
    print(f"  worst lv MOS in the read windows: {where}")
    # Rounded to the millivolt, as the power bench reads it
    figures["mos_vmax_v"] = round(vmax * 1e3) / 1e3

    figures.update(ofdm_record(model, folder))
    print(f"  ngspice took {seconds:.0f} s in all")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = run(folder)
    except (BenchError, measure.MeasureError, pa_model.ModelError, ofdm.OfdmError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
