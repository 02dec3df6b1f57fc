"""Trip points of the window comparator from the fine sweeps that benches/trip.sp writes."""

import sys
from pathlib import Path

import numpy as np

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
    """Stage current where the comparator output rises through half of vddd.

    The file holds three wrdata vectors: stage current, comparator output and vddd, each
    after its own sweep column.
    """
    data = read_wrdata(path, columns=6)
    stage, output, vddd = data[:, 1], data[:, 3], data[:, 5]
    if np.any(np.diff(stage) <= 0):
        raise MeasureError(f"{path}: stage current does not rise along the sweep")
    level = 0.5 * float(np.median(vddd))
    return crossing(stage, output, level, "rise")


def replica_at_flip(path):
    """The replica current of the operating point that the deck solved at the flip."""
    data = read_wrdata(path)
    if data.shape[0] != 1:
        raise MeasureError(f"{path}: {data.shape[0]} rows, expected one operating point")
    current = float(data[0, -1])
    if not 0 < current < 10e-3:
        raise MeasureError(f"{path}: replica current {current:g} A out of range")
    return current


def trip_errors(folder):
    """Per stage and edge: (stage current, replica current, error of each in percent)."""
    found = {}
    for (stage, edge), (stage_edge, replica_edge) in EDGES.items():
        stage_at = flip(Path(folder) / f"trip_{stage}_{edge}.txt")
        replica_at = replica_at_flip(Path(folder) / f"trip_{stage}_{edge}_replica.txt")
        found[stage, edge] = (
            stage_at,
            replica_at,
            100 * (stage_at / stage_edge - 1),
            100 * (replica_at / replica_edge - 1),
        )
    return found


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
