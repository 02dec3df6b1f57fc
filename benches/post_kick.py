"""Reduces the supply-step kick: ringing at 20 ns and what is left of it at 200 ns.

Usage: python3 benches/post_kick.py [RUN_FOLDER]
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mos_nets  # noqa: E402

DECK = Path(__file__).resolve().parent / "kick.sp"
RING = (19e-9, 20e-9)
TAIL = (150e-9, 200e-9)
# Growth compares the last 25 ns with the 25 ns before. Swings below the floor count as
# the floor, so that numerical noise cannot read as growth.
GROWTH = ((150e-9, 175e-9), (175e-9, 200e-9))
FLOOR = 10e-6


def monitored(waves):
    b1_p, b1_n = waves["v(xcore.b1_p)"], waves["v(xcore.b1_n)"]
    c1_p, c1_n = waves["v(xcore.c1_p)"], waves["v(xcore.c1_n)"]
    c2_p, c2_n = waves["v(xcore.c2_p)"], waves["v(xcore.c2_n)"]
    return {"ant": waves["v(ant)"], "in_cm": (b1_p + b1_n) / 2, "drv_dm": c1_p - c1_n, "drv_cm": (c1_p + c1_n) / 2,
            "out_dm": c2_p - c2_n, "out_cm": (c2_p + c2_n) / 2}


def growth_db(time, wave):
    before = max(measure.mean_removed_p2p(time, wave, *GROWTH[0]), FLOOR)
    after = max(measure.mean_removed_p2p(time, wave, *GROWTH[1]), FLOOR)
    return 20 * math.log10(after / before)


def reduce(folder):
    time, waves = mos_nets.load(folder / "kick.dat", DECK)
    signals = monitored(waves)
    ring = {name: measure.detrended_p2p(time, wave, *RING) for name, wave in signals.items()}
    tail = {name: measure.mean_removed_p2p(time, wave, *TAIL) for name, wave in signals.items()}
    growth = {name: growth_db(time, wave) for name, wave in signals.items()}
    ring_at = max(ring, key=ring.get)
    tail_at = max(tail, key=tail.get)
    growth_at = max(growth, key=growth.get)
    mos, _ = mos_nets.mos_vmax_file(folder / "kick_mos.dat", DECK)
    notes = [f"  ring largest at {ring_at}, tail at {tail_at}, growth at {growth_at}"]
    figures = {"ring_mv": ring[ring_at] * 1e3, "tail_mv": tail[tail_at] * 1e3,
               "tail_growth_db": growth[growth_at], "mos_vmax_v": mos}
    return notes, figures


def main(argv):
    return measure.run_post(reduce, argv, __doc__.strip().splitlines()[-1])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
