"""Device peaks at drives above the power bench's top level, for the absolute maximum
input power, outside CI.

Usage: python3 benches/overdrive.py [--reduce] [CORNER ...]

benches/overdrive.sp steps the drive from +2 to +11 dBm available in 3 dB steps. Each
corner runs with `signoff sim` on a copy of the project's configuration that adds the
bench, and every level's peaks go to runs/overdrive.csv. --reduce reads the run folders
of an earlier run again.
"""

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mos_nets  # noqa: E402
import post_power  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "overdrive.sp"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FOLDER = ROOT / "build" / "overdrive"
READ = 0.5e-9
LIMITS = {"vcb_out_max_v": 3.8, "vcb_drv_max_v": 3.8, "mos_max_v": 1.32}
COLUMNS = ["corner", "pin_dbm", "pout_dbm", "gain_db", "vcb_out_max_v", "vcb_drv_max_v", "vce_out_max_v",
           "vce_drv_max_v", "mos_max_v", "ib_drv_ua"]


def write_config():
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "overdrive.toml"
    bench = '\n[[bench]]\nname = "overdrive"\ndeck = "benches/overdrive.sp"\nminutes = 50\n'
    path.write_text((ROOT / "signoff" / "unapa28.toml").read_text() + bench)
    return path


def run(config, corner):
    out = FOLDER / corner
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "overdrive", "--corner", corner, "--out",
               str(out.relative_to(ROOT))]
    log = FOLDER / f"{corner}.log"
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise measure.MeasureError(f"{corner}: signoff sim failed, see {log}")
    return out / "spec" / "overdrive" / corner


def reduce(folder, corner):
    time, waves = mos_nets.load(folder / "overdrive.dat", DECK)
    wave = {short: waves[vector] for short, vector in post_power.NAMES.items()}
    mos_time, mos_waves = mos_nets.load(folder / "overdrive_mos.dat", DECK)
    terminals = mos_nets.mos_terminals(DECK)
    rows = []
    for start, stop, amplitude in post_power.levels(time, wave["env"], hold_min=0):
        row = post_power.window(time, wave, amplitude, max(start, stop - READ), stop)
        inside = (mos_time >= stop - READ) & (mos_time <= stop)
        peak = mos_nets.mos_vmax({key: value[inside] for key, value in mos_waves.items()}, terminals)[0]
        row["mos_max_v"] = post_power.mos_max_rounded(peak)
        row["corner"] = corner
        rows.append(row)
    return rows


def safe_drive(rows, corners):
    """Largest drive at which, and below which, every corner keeps every device within its limits."""
    safe = None
    for pin in sorted({round(row["pin_dbm"], 1) for row in rows}):
        level = [row for row in rows if round(row["pin_dbm"], 1) == pin]
        if {row["corner"] for row in level} != set(corners):
            raise measure.MeasureError(f"the drive of {pin:g} dBm did not run at every corner")
        if not all(row[key] <= limit for row in level for key, limit in LIMITS.items()):
            break
        safe = pin
    return safe


def main(argv):
    again = "--reduce" in argv[1:]
    corners = [word for word in argv[1:] if word != "--reduce"] or CORNERS
    if again:
        folders = [FOLDER / corner / "spec" / "overdrive" / corner for corner in corners]
    else:
        config = write_config()
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            folders = list(pool.map(lambda corner: run(config, corner), corners))
    rows = [row for corner, folder in zip(corners, folders) for row in reduce(folder, corner)]
    with (ROOT / "runs" / "overdrive.csv").open("w") as handle:
        handle.write("# written by benches/overdrive.py (signoff sim of benches/overdrive.sp at each corner); "
                     "peaks over the last 0.5 ns of each drive level\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"]] + [f"{row[key]:.4g}" for key in COLUMNS[1:]])
    safe = safe_drive(rows, corners)
    print("largest drive with every device within its limits at every corner, and every drive below it: "
          + (f"{safe:.1f} dBm" if safe is not None else "none"))
    for row in rows:
        over = [key for key, limit in LIMITS.items() if row[key] > limit]
        if over:
            print(f"{row['corner']} at {row['pin_dbm']:.1f} dBm: {', '.join(over)} over the limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
