"""Reduces the stepped-drive transient of the power bench.

Usage: python3 benches/post_power.py [RUN_FOLDER]
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mos_nets  # noqa: E402

F0 = 28e9
STEP = 1.0e-9
WINDOW = 0.5e-9  # measured at the end of each step, after the bias has settled
R_SOURCE = 100.0  # differential, 50 ohm a side
R_LOAD = 50.0
AMAM_LIMIT_DBM = 3.0

DECK = Path(__file__).resolve().parent / "power.sp"


def load(folder):
    time, waves = mos_nets.load(folder / "power.dat", DECK)
    names = {"env": "v(env)", "ant": "v(ant)", "vcc": "v(vcc)", "i_vcc": "i(vcc)", "ib_drv": "ib_drv",
             "c1_p": "v(xcore.c1_p)", "c1_n": "v(xcore.c1_n)", "b1_p": "v(xcore.b1_p)", "b1_n": "v(xcore.b1_n)",
             "e1_p": "v(xcore.xdrv.ep1)", "e1_n": "v(xcore.xdrv.en1)",
             "c2_p": "v(xcore.c2_p)", "c2_n": "v(xcore.c2_n)", "m2_p": "v(xcore.xout.m_p)", "m2_n": "v(xcore.xout.m_n)",
             "b2_p": "v(xcore.b2_p)", "b2_n": "v(xcore.b2_n)", "e2_p": "v(xcore.xout.ep1)", "e2_n": "v(xcore.xout.en1)",
             "vcas": "v(xcore.vcas)"}
    wave = {short: waves[vector] for short, vector in names.items()}
    return time, wave, waves


def steps(time, wave):
    """Per drive step: available power, output power, gain, DC power, PAE and driver base current."""
    count = int(round(time[-1] / STEP))
    if count < 3:
        raise measure.MeasureError("fewer than three drive steps in the run")
    rows = []
    for index in range(count):
        stop = (index + 1) * STEP
        start = stop - WINDOW
        inside = (time >= start) & (time <= stop)
        amplitude = float(np.mean(wave["env"][inside]))
        if amplitude <= 0:
            raise measure.MeasureError(f"step {index} has no drive")
        # two sources of this amplitude in antiphase, each behind 50 ohm
        p_avail = (2 * amplitude) ** 2 / (8 * R_SOURCE)
        p_out = abs(measure.fundamental(time, wave["ant"], F0, start, stop)) ** 2 / (2 * R_LOAD)
        p_dc = float(np.mean(-wave["i_vcc"][inside] * wave["vcc"][inside]))
        rows.append(dict(pin_dbm=10 * math.log10(p_avail / 1e-3), pout_dbm=10 * math.log10(p_out / 1e-3),
                         pdc_mw=p_dc * 1e3, pae_pct=100 * (p_out - p_avail) / p_dc,
                         ib_drv_ua=float(np.mean(wave["ib_drv"][inside])) * 1e6))
        rows[-1]["gain_db"] = rows[-1]["pout_dbm"] - rows[-1]["pin_dbm"]
    return rows


def peaks(wave):
    def most(*pairs):
        return float(max(np.max(wave[a] - wave[b]) for a, b in pairs))

    return {
        "drv_vce_max_v": most(("c1_p", "e1_p"), ("c1_n", "e1_n")),
        "drv_vcb_max_v": most(("c1_p", "b1_p"), ("c1_n", "b1_n")),
        "out_ce_vce_max_v": most(("m2_p", "e2_p"), ("m2_n", "e2_n")),
        "out_ce_vcb_max_v": most(("m2_p", "b2_p"), ("m2_n", "b2_n")),
        "out_cas_vce_max_v": most(("c2_p", "m2_p"), ("c2_n", "m2_n")),
        "out_cas_vcb_max_v": most(("c2_p", "vcas"), ("c2_n", "vcas")),
    }


def reduce(folder):
    time, wave, waves = load(folder)
    rows = steps(time, wave)
    pout = np.array([row["pout_dbm"] for row in rows])
    gain = np.array([row["gain_db"] for row in rows])
    pae = np.array([row["pae_pct"] for row in rows])
    weakest = int(np.argmin(pout))
    psat, pae_peak, gain_small = float(np.max(pout)), float(np.max(pae)), float(gain[weakest])
    if pae_peak <= 0:
        raise measure.MeasureError("no drive step has positive added power")
    figures = {
        "psat_dbm": psat,
        "amam_db": measure.gain_deviation_db(pout, gain, AMAM_LIMIT_DBM),
        "pae_peak_pct": pae_peak,
        "gain_small_db": gain_small,
        "itrs_fom": psat + gain_small + 10 * math.log10(pae_peak) + 20 * math.log10(F0 / 1e9),
    }
    figures |= peaks(wave)
    ib = np.array([row["ib_drv_ua"] for row in rows])
    figures["drv_ib_min_ua"] = float(np.min(ib))
    figures["drv_ib_max_ua"] = float(np.max(ib))
    figures["mos_vmax_v"], _ = mos_nets.mos_vmax_file(folder / "power_mos.dat", DECK)
    return rows, figures


def main(argv):
    def reduce_with_steps(folder):
        rows, figures = reduce(folder)
        notes = ["  step " + " ".join(f"{key} {value:.3f}" for key, value in row.items()) for row in rows]
        return notes, figures

    return measure.run_post(reduce_with_steps, argv, __doc__.strip().splitlines()[-1])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
