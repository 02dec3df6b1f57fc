"""Phase margin of each pa_bias helper loop, and the largest lv MOS voltage at the operating point.

Usage: python3 benches/post_bias_loop.py [RUN_FOLDER]
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mos_nets  # noqa: E402

LOOPS = ("drv", "out")
DECK = Path(__file__).resolve().parent / "bias_loop.sp"


def phase_margin(f, t):
    """Smallest phase margin in degrees over every unity crossing of the loop gain t(f).

    t is the return ratio with its sign taken so that negative feedback is positive at low
    frequency. The phase is unwrapped from the lowest frequency.
    """
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if f.shape != t.shape or f.size < 3:
        raise measure.MeasureError("frequency and loop gain differ or are too short")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise measure.MeasureError("frequencies are not positive and increasing")
    magnitude = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if magnitude[0] <= 0:
        raise measure.MeasureError("the loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > 90:
        raise measure.MeasureError(f"the loop is not negative feedback at low frequency ({phase[0]:.0f} deg)")
    x = np.log10(f)
    crossings = []
    for edge in ("fall", "rise"):
        start = 0
        while start < x.size - 1:
            try:
                at = measure.crossing(x[start:], magnitude[start:], 0.0, edge)
            except measure.MeasureError:
                break
            crossings.append(at)
            start = int(np.searchsorted(x, at))
    if not crossings:
        raise measure.MeasureError("the loop gain never falls to 1 in the sweep")
    return min(180.0 + float(np.interp(at, x, phase)) for at in crossings)


def check_breaks(path, limit=0.01):
    """Each reference base must sit on its vb, which fails if the operating point came from
    a transient that could not charge the break capacitors."""
    data = measure.read_wrdata(path, columns=1 + 2 * len(LOOPS))
    for k, name in enumerate(LOOPS):
        vb, base = data[0, 1 + 2 * k], data[0, 2 + 2 * k]
        if abs(vb - base) > limit:
            raise measure.MeasureError(f"loop {name}: the reference base is {base:.3f} V against vb {vb:.3f} V")


def loop_gains(path):
    data = measure.read_wrdata(path, columns=1 + 2 * len(LOOPS))
    f = data[:, 0]
    return {name: (f, data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]) for k, name in enumerate(LOOPS)}


def main(argv):
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_breaks(folder / "bias_op.dat")
        margins = {name: phase_margin(*gain) for name, gain in loop_gains(folder / "loop.dat").items()}
        vmax, device = mos_nets.mos_vmax_file(folder / "mos_nets.dat", DECK)
    except (measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, margin in margins.items():
        if not math.isfinite(margin):
            print(f"error: loop {name} has no finite phase margin", file=sys.stderr)
            return 1
        print(f"pm_deg = {margin:.4g}")
    print(f"mos_vmax_v = {vmax:.6g}")
    print(f"worst lv MOS: {device}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
