"""Trip points of the window comparator from the sweeps that benches/trip.sp writes."""

import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, crossing, read_wrdata  # noqa: E402

# Stage and replica current at each window edge (A): 0.75 and 1.25 of nominal.
EDGES = {
    ("drv", "lo"): (4.5e-3, 1.5e-3),
    ("drv", "hi"): (7.5e-3, 2.5e-3),
    ("out", "lo"): (9.0e-3, 1.5e-3),
    ("out", "hi"): (15.0e-3, 2.5e-3),
}


def flip(path):
    """Stage current, replica current and v(isense) - v(tap) where the comparator output
    rises through half of vddd.

    The file holds the fine window of one driver edge as five wrdata vectors, each after
    a copy of the first: stage current, comparator output, vddd, replica current and the
    comparator's input difference.
    """
    data = read_wrdata(path, columns=10)
    stage, output, vddd, replica, sense = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    if np.any(np.diff(stage) <= 0):
        raise MeasureError(f"{path}: stage current does not rise along the window")
    level = 0.5 * float(np.median(vddd))
    if not output[0] < level < output[-1]:
        raise MeasureError(f"{path}: the comparator does not rise through {level:g} V inside the window")
    replica_at = crossing(replica, output, level, "rise")
    if not 0 < replica_at < 10e-3:
        raise MeasureError(f"{path}: replica current {replica_at:g} A out of range")
    return crossing(stage, output, level, "rise"), replica_at, crossing(sense, output, level, "rise")


def reach(path, edge, sense_at):
    """Stage and replica current where a stage's sweep brings v(isense) - v(tap) of one
    comparator to sense_at, read between the points of the sweep on cubic splines.

    The file holds four wrdata vectors after the added current: stage current, replica
    current and the input difference of the low and the high comparator.
    """
    data = read_wrdata(path, columns=8)
    added, stage, replica = data[:, 0], data[:, 1], data[:, 3]
    sense = data[:, 5] if edge == "lo" else data[:, 7]
    if np.any(np.diff(added) <= 0) or np.any(np.diff(stage) <= 0):
        raise MeasureError(f"{path}: stage current does not rise along the sweep")
    if np.any(np.diff(sense) >= 0):
        raise MeasureError(f"{path}: the {edge} comparator's input difference does not fall along the sweep")
    if not sense[-1] < sense_at < sense[0]:
        raise MeasureError(f"{path}: the sweep does not reach the {edge} flip at {sense_at:g} V")
    sense_curve = CubicSpline(added, sense)
    at = brentq(lambda x: sense_curve(x) - sense_at, added[0], added[-1])
    replica_at = float(CubicSpline(added, replica)(at))
    if not 0 < replica_at < 10e-3:
        raise MeasureError(f"{path}: replica current {replica_at:g} A out of range")
    return float(CubicSpline(added, stage)(at)), replica_at


def trip_errors(folder):
    """Per stage and edge: (stage current, replica current, error of each in percent)."""
    found = {}
    for edge in ("lo", "hi"):
        stage_at, replica_at, sense_at = flip(Path(folder) / f"trip_drv_{edge}.txt")
        found["drv", edge] = (stage_at, replica_at)
        found["out", edge] = reach(Path(folder) / "trip_out.txt", edge, sense_at)
    return {
        key: (*found[key], 100 * (found[key][0] / stage_edge - 1), 100 * (found[key][1] / replica_edge - 1))
        for key, (stage_edge, replica_edge) in EDGES.items()
    }


def figures(folder):
    found = trip_errors(folder)
    printed = {}
    for (stage, edge), (stage_at, replica_at, stage_err, comparator_err) in found.items():
        units = 12 if stage == "drv" else 24
        printed[f"{stage}_{edge}_stage_ma"] = 1e3 * stage_at
        printed[f"{stage}_{edge}_replica_ma"] = 1e3 * replica_at
        printed[f"{stage}_{edge}_ratio_err_pct"] = 100 * (replica_at / stage_at * units / 4 - 1)
        printed[f"{stage}_{edge}_cmp_err_pct"] = comparator_err
        printed[f"{stage}_{edge}_err_pct"] = stage_err
    printed["err_pct"] = max(abs(values[2]) for values in found.values())
    return [], printed


def main(argv=("post_trip.py",)):
    return measure.run_post(figures, list(argv), "usage: python3 benches/post_trip.py [RUN_FOLDER]")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
