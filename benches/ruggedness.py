"""Device peaks at the power bench's top drive into a 3:1 load at four phases, at ff_cold, outside CI.

Usage: python3 benches/ruggedness.py [--reduce]
"""

import cmath
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import overdrive  # noqa: E402
import post_power  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "ruggedness"
TABLE = ROOT / "runs" / "ruggedness.csv"
CORNER = "ff_cold"  # highest swing
WORKERS = 4
Z0 = 50.0
LOAD_LINE = "rant ant 0 50"
CELLS_LINE = '.include "../cells/unapa28.spice"'

# name, |gamma|, phase in degrees
LOADS = [("matched", 0.0, 0.0), ("gamma_0", 0.5, 0.0), ("gamma_90", 0.5, 90.0), ("gamma_180", 0.5, 180.0),
         ("gamma_270", 0.5, 270.0)]
PEAKS = ["vcb_out_max_v", "vcb_drv_max_v", "vce_out_max_v", "vce_drv_max_v", "ib_drv_min_ua", "mos_max_v"]
COLUMNS = ["load", "gamma", "phase_deg", "r_ohm", "x_ohm", "pin_dbm", "pout_dbm", "gain_db", *PEAKS, "ib_drv_hold_ua",
           "tau_ns"]
HEADER = ("# written by python3 benches/ruggedness.py (signoff sim at ff_cold of benches/power.sp with each load "
          "at ant); settled top drive of +2 dBm, peaks in the power bench's read windows")


# LOAD

def impedance(gamma, degrees):
    if not 0 <= gamma < 1:
        raise measure.MeasureError(f"|gamma| of {gamma:g} is no passive load")
    reflection = gamma * cmath.exp(1j * math.radians(degrees))
    z = Z0 * (1 + reflection) / (1 - reflection)
    return complex(z.real, 0.0 if abs(z.imag) < 1e-9 * abs(z) else z.imag)


def elements(gamma, degrees, frequency=post_power.F0):
    """Series resistance, then the inductance or the capacitance to ground (the other None)."""
    z = impedance(gamma, degrees)
    omega = 2 * math.pi * frequency
    inductance = z.imag / omega if z.imag > 0 else None
    capacitance = -1 / (omega * z.imag) if z.imag < 0 else None
    return z.real, inductance, capacitance


def load_cards(gamma, degrees):
    resistance, inductance, capacitance = elements(gamma, degrees)
    if inductance is not None:
        return [f"rant ant ld {resistance:.6g}", f"lant ld 0 {inductance:.6g}"]
    if capacitance is not None:
        return [f"rant ant ld {resistance:.6g}", f"cant ld 0 {capacitance:.6g}"]
    return [f"rant ant 0 {resistance:.6g}"]


def delivered_db(gamma, degrees):
    """dB to add to a power that post_power reads from v(ant) as if into 50 ohm."""
    z = impedance(gamma, degrees)
    return 10 * math.log10(post_power.R_LOAD * z.real / abs(z) ** 2)


# DECKS AND RUNS

def deck(gamma, degrees, source=post_power.DECK):
    lines = Path(source).read_text().split("\n")
    for line in (LOAD_LINE, CELLS_LINE):
        if lines.count(line) != 1:
            raise measure.MeasureError(f"{source} must hold the line {line!r} once")
    z = impedance(gamma, degrees)
    title = f"* unapa28 power bench into {z.real:.4g} {'+-'[z.imag < 0]} j{abs(z.imag):.4g} ohm at ant"
    made = [title, "* written by benches/ruggedness.py from benches/power.sp"]
    for line in lines[1:]:
        if line == LOAD_LINE:
            made += [f"* |gamma| {gamma:g} at {degrees:g} degrees, 28 GHz"] + load_cards(gamma, degrees)
        elif line == CELLS_LINE:
            made.append('.include "$ROOT/cells/unapa28.spice"')  # the deck sits in build/ruggedness
        else:
            made.append(line)
    return "\n".join(made)


def write_config():
    FOLDER.mkdir(parents=True, exist_ok=True)
    benches = ""
    for name, gamma, degrees in LOADS:
        path = FOLDER / f"{name}.sp"
        path.write_text(deck(gamma, degrees))
        benches += f'\n[[bench]]\nname = "rugged_{name}"\ndeck = "{path.relative_to(ROOT)}"\nminutes = 50\n'
    config = FOLDER / "ruggedness.toml"
    config.write_text((ROOT / "signoff" / "unapa28.toml").read_text() + benches)
    return config


def run_folder(name):
    return FOLDER / name / "spec" / f"rugged_{name}" / CORNER


def run(config, name):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), f"rugged_{name}", "--corner", CORNER, "--out",
               str((FOLDER / name).relative_to(ROOT))]
    log = FOLDER / f"{name}.log"
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise measure.MeasureError(f"{name}: signoff sim failed, see {log}")
    return run_folder(name)


# REDUCTION

def reduce(folder, name, gamma, degrees):
    rows, figures = post_power.reduce(folder)
    settled = rows[-1]
    z = impedance(gamma, degrees)
    pout = settled["pout_dbm"] + delivered_db(gamma, degrees)
    row = dict(load=name, gamma=gamma, phase_deg=degrees, r_ohm=z.real, x_ohm=z.imag, pin_dbm=settled["pin_dbm"],
               pout_dbm=pout, gain_db=pout - settled["pin_dbm"], ib_drv_hold_ua=settled["ib_drv_ua"],
               tau_ns=figures["psat_tau_ns"])
    row.update({key: figures[key] for key in PEAKS})
    return row


def worst(rows, key):
    return max(rows, key=lambda row: row[key])


def write_table(rows, path, header=HEADER):
    found = {row["load"]: row for row in rows}
    missing = [name for name, *_ in LOADS if name not in found]
    if missing or len(found) != len(rows) or len(rows) != len(LOADS):
        raise measure.MeasureError(f"the table needs one row for each load, lacking {', '.join(missing) or 'none'}")
    if lacking := [key for row in rows for key in COLUMNS if key not in row]:
        raise measure.MeasureError(f"a row lacks {', '.join(sorted(set(lacking)))}")
    with Path(path).open("w") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for name, *_ in LOADS:
            writer.writerow([name] + [f"{found[name][key]:.4g}" for key in COLUMNS[1:]])


def circuit():
    """The commit, and whether the netlists in the work tree differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "passives", "layout"], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode or changed.returncode:
        raise measure.MeasureError("git cannot name the commit of the run")
    note = ", with cells, passives or layout changed in the work tree" if changed.stdout.strip() else ""
    return f"commit {commit.stdout.strip()}{note}"


def main(argv):
    if argv[1:] not in ([], ["--reduce"]):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        state = circuit()
        if argv[1:]:
            folders = [run_folder(name) for name, *_ in LOADS]
        else:
            config = write_config()
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                futures = [pool.submit(run, config, name) for name, *_ in LOADS]
            errors = [str(future.exception()) for future in futures if future.exception()]
            if errors:
                raise measure.MeasureError("; ".join(errors))
            folders = [future.result() for future in futures]
        rows = [reduce(folder, *load) for folder, load in zip(folders, LOADS)]
        write_table(rows, TABLE, f"{HEADER}; {state}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    matched = next(row for row in rows if row["gamma"] == 0)
    for key in overdrive.LIMITS:
        top = worst([row for row in rows if row["gamma"] > 0], key)
        print(f"{key}: {top[key]:.4g} at {top['phase_deg']:g} degrees, {matched[key]:.4g} matched")
    for row in rows:
        over = [key for key, limit in overdrive.LIMITS.items() if row[key] > limit]
        if over:
            print(f"{row['load']}: {', '.join(over)} over the limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
