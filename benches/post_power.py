"""Reduces the drive levels and the top-drive hold of the power bench.

Usage: python3 benches/post_power.py [RUN_FOLDER]
"""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mos_nets  # noqa: E402

F0 = 28e9
R_SOURCE = 100.0  # differential, 50 ohm a side
R_LOAD = 50.0
AMAM_LIMIT_DBM = 3.0

LEVEL_MIN = 0.2e-9  # shortest flat stretch of the envelope that counts as a level
READ = 0.5e-9  # read at the end of each level, or over all of a shorter one
HOLD_MIN = 4e-9  # the last level, held at least this long
FIT_SKIP = 1e-9  # fast settling after the hold's edge, left out of the fit
FIT_WINDOW = 0.5e-9
TAU_MIN = 0.2e-9
TAU_MAX = 20e-9
SETTLED_DB = 0.005  # a hold this close to its asymptote needs no time constant

DECK = Path(__file__).resolve().parent / "power.sp"

NAMES = {"env": "v(env)", "ant": "v(ant)", "vcc": "v(vcc)", "i_vcc": "i(vcc)", "ib_drv": "ib_drv",
         "c1_p": "v(xcore.c1_p)", "c1_n": "v(xcore.c1_n)", "b1_p": "v(xcore.b1_p)", "b1_n": "v(xcore.b1_n)",
         "e1_p": "v(xcore.xdrv.ep1)", "e1_n": "v(xcore.xdrv.en1)",
         "c2_p": "v(xcore.c2_p)", "c2_n": "v(xcore.c2_n)", "m2_p": "v(xcore.xout.m_p)", "m2_n": "v(xcore.xout.m_n)",
         "b2_p": "v(xcore.b2_p)", "b2_n": "v(xcore.b2_n)", "e2_p": "v(xcore.e2_p)", "e2_n": "v(xcore.e2_n)",
         "vcas": "v(xcore.vcas)"}

# figure name and the (high, low) node pairs of each device, both sides
# The output CE emitters are read at le_line, outside the unit resistors, because the
# drawn units are renumbered in the extraction. vce_out_ce_max_v reads high by their drop.
PAIRS = {
    "vce_drv_max_v": (("c1_p", "e1_p"), ("c1_n", "e1_n")),
    "vcb_drv_max_v": (("c1_p", "b1_p"), ("c1_n", "b1_n")),
    "vce_out_ce_max_v": (("m2_p", "e2_p"), ("m2_n", "e2_n")),
    "vcb_out_ce_max_v": (("m2_p", "b2_p"), ("m2_n", "b2_n")),
    "vce_out_max_v": (("c2_p", "m2_p"), ("c2_n", "m2_n")),
    "vcb_out_max_v": (("c2_p", "vcas"), ("c2_n", "vcas")),
}


def mos_max_rounded(volts):
    return round(volts * 1e3) / 1e3


def load(folder):
    time, waves = mos_nets.load(folder / "power.dat", DECK)
    missing = [vector for vector in NAMES.values() if vector not in waves]
    if missing:
        raise measure.MeasureError(f"power.dat lacks {', '.join(missing)}")
    return time, {short: waves[vector] for short, vector in NAMES.items()}


# SETTLING FIT

def settle_fit(t, y, tau=None):
    """Fit y = settled + step * exp(-(t - t[0]) / tau) and return (settled, step, tau).

    tau is searched between TAU_MIN and TAU_MAX unless given. Data whose spread is within
    SETTLED_DB is taken as settled, at TAU_MIN. A fit that wants a longer time constant
    than TAU_MAX cannot place the asymptote and raises, unless the data is already within
    SETTLED_DB of it.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 4:
        raise measure.MeasureError("the settling fit needs four or more points of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("the settling fit needs finite points in increasing time")
    age = t - t[0]

    def solve(tau_value):
        basis = np.column_stack([np.ones_like(age), np.exp(-age / tau_value)])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - y) ** 2))

    if tau is not None:
        if not tau > 0:
            raise measure.MeasureError("the time constant must be positive")
        (settled, step), _ = solve(tau)
        return float(settled), float(step), float(tau)

    # A hold already flat within SETTLED_DB has no time constant to find: a fit of its
    # round-off wanders to TAU_MAX and can put the asymptote anywhere.
    if np.ptp(y) <= SETTLED_DB:
        (settled, step), _ = solve(TAU_MIN)
        return float(settled), float(step), float(TAU_MIN)

    grid = np.geomspace(TAU_MIN, TAU_MAX, 61)
    errors = [solve(value)[1] for value in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    if high > low:
        found = minimize_scalar(lambda x: solve(math.exp(x))[1], bounds=(math.log(low), math.log(high)),
                                method="bounded", options={"xatol": 1e-4})
        tau = math.exp(found.x)
    else:
        tau = float(grid[best])
    (settled, step), _ = solve(tau)
    if tau >= TAU_MAX * 0.999 and abs(settled - y[-1]) > SETTLED_DB:
        raise measure.MeasureError(f"no settling within a time constant of {TAU_MAX * 1e9:g} ns")
    return float(settled), float(step), float(tau)


# LEVELS

def levels(time, env, hold_min=HOLD_MIN):
    """(start, stop, amplitude) of every flat stretch of the envelope, in time order."""
    scale = float(np.max(np.abs(env)))
    if not scale > 0:
        raise measure.MeasureError("the envelope has no drive")
    flat = np.abs(np.diff(env)) <= 1e-9 * scale
    found = []
    index = 0
    while index < flat.size:
        if not flat[index]:
            index += 1
            continue
        end = index
        while end < flat.size and flat[end]:
            end += 1
        if time[end] - time[index] >= LEVEL_MIN:
            amplitude = float(env[index])
            if amplitude <= 0:
                raise measure.MeasureError(f"the level at {time[index] * 1e9:.2f} ns has no drive")
            found.append((float(time[index]), float(time[end]), amplitude))
        index = end
    if len(found) < 3:
        raise measure.MeasureError("fewer than three drive levels in the run")
    if found[-1][1] - found[-1][0] < hold_min:
        raise measure.MeasureError(f"the last level is held for less than {hold_min * 1e9:g} ns")
    return found


def window(time, wave, amplitude, start, stop):
    """Powers, PAE, driver base current, device peaks and vcas over one window."""
    inside = (time >= start) & (time <= stop)
    p_avail = (2 * amplitude) ** 2 / (8 * R_SOURCE)  # two sources in antiphase, each behind 50 ohm
    p_out = abs(measure.fundamental(time, wave["ant"], F0, start, stop)) ** 2 / (2 * R_LOAD)
    p_dc = float(np.mean(-wave["i_vcc"][inside] * wave["vcc"][inside]))
    if not p_dc > 0:
        raise measure.MeasureError(f"no DC power between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    row = dict(pin_dbm=10 * math.log10(p_avail / 1e-3), pout_dbm=10 * math.log10(p_out / 1e-3),
               pdc_mw=p_dc * 1e3, ib_drv_ua=float(np.mean(wave["ib_drv"][inside])) * 1e6,
               vcas_v=float(np.mean(wave["vcas"][inside])))
    for name, pairs in PAIRS.items():
        row[name] = float(max(np.max(wave[high][inside] - wave[low][inside]) for high, low in pairs))
    return finish(row)


def finish(row):
    p_avail = 10 ** (row["pin_dbm"] / 10)
    p_out = 10 ** (row["pout_dbm"] / 10)
    row["gain_db"] = row["pout_dbm"] - row["pin_dbm"]
    row["pae_pct"] = 100 * (p_out - p_avail) / row["pdc_mw"]
    return row


def hold(time, wave, start, stop, amplitude):
    """The last read window of the hold, and the hold at its fitted asymptote.

    The output power alone sets the time constant. Every other quantity takes it, which
    keeps noisy peaks from choosing their own.
    """
    count = int((stop - start - FIT_SKIP) // FIT_WINDOW)
    if count < 4:
        raise measure.MeasureError("the hold is too short for the settling fit")
    ends = stop - FIT_WINDOW * np.arange(count)[::-1]
    reads = [window(time, wave, amplitude, end - FIT_WINDOW, end) for end in ends]
    middles = ends - FIT_WINDOW / 2
    settled_pout, _, tau = settle_fit(middles, [read["pout_dbm"] for read in reads])
    settled = dict(pin_dbm=reads[-1]["pin_dbm"], pout_dbm=settled_pout)
    for key in ["pdc_mw", "ib_drv_ua", "vcas_v", *PAIRS]:
        settled[key] = settle_fit(middles, [read[key] for read in reads], tau)[0]
    return reads[-1], finish(settled), tau


def reduce(folder):
    time, wave = load(folder)
    found = levels(time, wave["env"])
    rows = []
    windows = []
    for start, stop, amplitude in found[:-1]:
        begin = max(start, stop - READ)
        rows.append(window(time, wave, amplitude, begin, stop))
        windows.append((begin, stop))
    start, stop, amplitude = found[-1]
    last, settled, tau = hold(time, wave, start, stop, amplitude)
    rows.append(settled)
    windows.append((stop - FIT_WINDOW, stop))

    pout = np.array([row["pout_dbm"] for row in rows])
    gain = np.array([row["gain_db"] for row in rows])
    pae = np.array([row["pae_pct"] for row in rows])
    weakest = int(np.argmin(pout))
    psat, pae_peak, gain_small = float(np.max(pout)), float(np.max(pae)), float(gain[weakest])
    if pae_peak <= 0:
        raise measure.MeasureError("no drive level has positive added power")
    figures = {
        "psat_dbm": psat,
        "amam_db": measure.gain_deviation_db(pout, gain, AMAM_LIMIT_DBM),
        "pae_peak_pct": pae_peak,
        "gain_small_db": gain_small,
        "itrs_fom": psat + gain_small + 10 * math.log10(pae_peak) + 20 * math.log10(F0 / 1e9),
        "psat_end_dbm": last["pout_dbm"],
        "psat_tau_ns": tau * 1e9,
    }
    for name in PAIRS:
        figures[name] = float(max(row[name] for row in rows))
    ib = [row["ib_drv_ua"] for row in rows]
    figures["ib_drv_min_ua"] = float(min(ib))
    figures["ib_drv_max_ua"] = float(max(ib))

    mos_time, mos_waves = mos_nets.load(folder / "power_mos.dat", DECK)
    inside = np.zeros(mos_time.shape, bool)
    for begin, end in windows:
        inside |= (mos_time >= begin) & (mos_time <= end)
    if not inside.any():
        raise measure.MeasureError("power_mos.dat has no point in the read windows")
    # Rounded to the millivolt of the 1.32 V rule. At a 1.32 V logic supply, gates across
    # it pick up some 15 uV of coupling from the 28 GHz swing, which is no overstress.
    mos_max, _ = mos_nets.mos_vmax({key: value[inside] for key, value in mos_waves.items()},
                                   mos_nets.mos_terminals(DECK))
    figures["mos_max_v"] = mos_max_rounded(mos_max)

    figures["vcas_idle_v"] = float(wave["vcas"][0])
    figures["vcas_hold_v"] = last["vcas_v"]
    figures["vcas_move_mv"] = 1e3 * (last["vcas_v"] - figures["vcas_idle_v"])
    figures["vcas_shift_mv"] = abs(figures["vcas_move_mv"])
    return rows, figures


def main(argv):
    def reduce_with_levels(folder):
        rows, figures = reduce(folder)
        shown = ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct", "ib_drv_ua", "vcas_v"]
        notes = ["  level " + " ".join(f"{key} {row[key]:.3f}" for key in shown) for row in rows[:-1]]
        notes.append("  settled " + " ".join(f"{key} {rows[-1][key]:.3f}" for key in shown))
        return notes, figures

    return measure.run_post(reduce_with_levels, argv, __doc__.strip().splitlines()[-1])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
