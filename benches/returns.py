"""Whether the output network's modelled returns reach the collectors and emitters, outside CI.

Usage: python3 benches/returns.py [--root FOLDER] [--reduce]
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loadpull  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "returns.sp"
FOLDER = ROOT / "build" / "returns"
TABLE = ROOT / "runs" / "returns.txt"
STEP = 20e-12       # lret from 1 pH to 21 pH
DRIVE = 2.0         # amperes of common mode into each pair
TOLERANCE = 0.01    # of the expected change
PAIRS = ("col", "emi")


# REDUCTION

def change(folder, pair):
    """Frequencies and the change of the driven node's voltage when lret grows by STEP."""
    low = measure.read_wrdata(Path(folder) / f"returns_{pair}_1p.dat", columns=3)
    high = measure.read_wrdata(Path(folder) / f"returns_{pair}_21p.dat", columns=3)
    if low.shape != high.shape or not np.allclose(low[:, 0], high[:, 0]):
        raise measure.MeasureError(f"{folder}: the two {pair} sweeps have different frequencies")
    delta = (high[:, 1] + 1j * high[:, 2]) - (low[:, 1] + 1j * low[:, 2])
    return low[:, 0], delta


def reduce(folder):
    """Ratio of each pair's change to 2 j w lret, which is exactly 1 when every return is on ret."""
    notes, figures = [], {}
    for pair in PAIRS:
        frequency, delta = change(folder, pair)
        ratio = delta / (1j * 2 * np.pi * frequency * STEP * DRIVE)
        error = np.abs(ratio - 1)
        worst = int(np.argmax(error))
        figures[f"{pair}_ratio_error"] = float(error[worst])
        notes.append(f"{pair}: change over 2 j w lret is {ratio[worst].real:.4f}{ratio[worst].imag:+.4f}j "
                     f"at {frequency[worst] / 1e9:.2f} GHz, the worst of {len(frequency)} points")
    return notes, figures


def verdict(figures):
    return all(figures[f"{pair}_ratio_error"] <= TOLERANCE for pair in PAIRS)


# RUN

def run(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("returns_*.dat"):
        stale.unlink()
    loadpull.spiceinit(folder)
    environment = dict(os.environ, ROOT=str(root), SPICE_USERINIT_DIR=str(folder))
    with open(folder / "returns.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise measure.MeasureError(f"ngspice failed with status {status}, see {folder / 'returns.log'}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=str(ROOT), help="folder whose passives/ the deck includes")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--reduce", action="store_true", help="reduce the run already in --out")
    parser.add_argument("--table", help="also write the result here")
    args = parser.parse_args(argv[1:])
    folder = Path(args.out)
    try:
        if not args.reduce:
            run(Path(args.root), folder)
        notes, figures = reduce(folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    held = verdict(figures)
    lines = [*notes, *(f"{name} = {value:.4g}" for name, value in figures.items()),
             "every return reaches its terminals" if held else
             f"FAIL a return does not reach its terminals (more than {TOLERANCE:.0%} off 2 j w lret)"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.table:
        Path(args.table).write_text("# written by python3 benches/returns.py (benches/returns.sp on the models "
                                    "in passives/)\n" + text)
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
