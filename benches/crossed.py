"""Runs the shortest bench of each block, and the power bench, at the crossed corners,
outside CI, and the trip row at them with its seeds.

Usage: python3 benches/crossed.py [BENCH ...]
       python3 benches/crossed.py --trip

The corners below are every crossing of the supply range (2.375 and 2.625 V) and the
temperature range (-40 and 85 C) with typical, slow and fast transistors that the
locked corners do not hold, and two that cross the MOS corner against the HBT and
passive corners. A configuration holding them is written to build/crossed/. Without
--trip each bench is run there with `signoff sim`, and every figure goes to
runs/crossed_corners.csv; a run that prints no figure is written as such and makes the
script exit 1. With --trip the configuration's one row, trip_crossed (the trip row of
the specification with its 20 seeds at every crossed corner), is run with
`signoff run --only spec`, each seeded run's figures go to runs/crossed_trip.csv, and the
script exits as signoff does, or 1 where a run printed no figure.
"""

import csv
import re
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["power", "sp_tx", "sp_rx", "bias_loop", "idle", "trip", "osc"]

TYPICAL = dict(res=None, cap=None, hbt=None)
SLOW = dict(res="wcs", cap="wcs", hbt="wcs")
FAST = dict(res="bcs", cap="bcs", hbt="bcs")
LOW = dict(vdd=2.375, vddd=1.08)
HIGH = dict(vdd=2.625, vddd=1.32)

CORNERS = [
    dict(name="tt_cold_low", process="tt", temp=-40, **LOW, **TYPICAL),
    dict(name="tt_cold_high", process="tt", temp=-40, **HIGH, **TYPICAL),
    dict(name="tt_hot_low", process="tt", temp=85, **LOW, **TYPICAL),
    dict(name="tt_hot_high", process="tt", temp=85, **HIGH, **TYPICAL),
    dict(name="ss_cold_high", process="ss", temp=-40, **HIGH, **SLOW),
    dict(name="ss_hot_high", process="ss", temp=85, **HIGH, **SLOW),
    dict(name="ff_cold_low", process="ff", temp=-40, **LOW, **FAST),
    dict(name="ff_hot_low", process="ff", temp=85, **LOW, **FAST),
    dict(name="ff_hot_high", process="ff", temp=85, **HIGH, **FAST),
    dict(name="ss_mos_fast_hbt", process="ss", temp=-40, vdd=2.625, vddd=1.08, **FAST),
    dict(name="ff_mos_slow_hbt", process="ff", temp=85, vdd=2.375, vddd=1.32, **SLOW),
]

# The specification's trip row (signoff/unapa28.limits.toml) at every crossed corner
TRIP_ROW = """[[spec]]
name = "trip_crossed"
figure = "trip.err_pct"
max = 10
unit = "%"
samples = 20
corners = [{corners}]
about = "window-comparator trip points against their nominal edges, before trim, both stages and both edges, 20 fixed seeds (transistors), at the crossed corners"
"""

FIGURE = re.compile(r"^(\S+) (\S+): (.*)$")


def corner_table(corner):
    lines = ["[[corner]]"]
    for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt"):
        value = corner[key]
        if value is not None:
            lines.append(f"{key} = {value!r}".replace("'", '"'))
    lines.append(f"params = {{ vddd = {corner['vddd']} }}")
    return "\n".join(lines)


def without_tables(text, kinds):
    """The TOML text with every array-of-tables entry of the given kinds taken out, each
    from its header to the next table header; comment lines in it or after it go too."""
    kept, dropping = [], False
    for line in text.splitlines():
        header = line.strip()
        if header.startswith("[") or header.startswith("#"):
            dropping = header in {f"[[{kind}]]" for kind in kinds} or (dropping and header.startswith("#"))
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def write_config(folder):
    """The project's own configuration with the crossed corners in place of the locked
    ones, its own rows and faults (which name the locked corners) taken out, and the trip
    row at every crossed corner."""
    text = (ROOT / "signoff" / "unapa28.toml").read_text()
    config = tomllib.loads(text)
    body = text.split("\n", 1)[1] if text.startswith("include") else text
    head = ['kit = "ihp-sg13g2"', 'kind = "models"', "", "[models]",
            'no_liberty = "crossed corners, benches only"', ""]
    if "models" in config:
        body = re.sub(r"\[models\]\nno_liberty = .*\n", "", body)
    body = without_tables(body, ("spec", "fault"))
    row = TRIP_ROW.format(corners=", ".join(f'"{corner["name"]}"' for corner in CORNERS))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossed.toml"
    path.write_text("\n".join(head) + "\n" + "\n\n".join(corner_table(c) for c in CORNERS) + "\n" + body + "\n" + row)
    return path


def run(config, bench, corner):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner]
    if bench == "trip":
        command += ["--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == bench and match.group(2).rstrip(":") == corner:
            return [tuple(pair.split("=", 1)) for pair in match.group(3).split(", ") if "=" in pair]
    return None


def run_bench(config, bench):
    """Every crossed corner of one bench, one after the other, because signoff sim empties
    the bench's run folder as it starts."""
    rows, failed = [], []
    for corner in CORNERS:
        figures = run(config, bench, corner["name"])
        if figures is None:
            failed.append(f"{bench} at {corner['name']}")
            rows.append((bench, corner["name"], "no figure", ""))
            continue
        rows += [(bench, corner["name"], name, value) for name, value in figures]
    return rows, failed


def sample_figures(folder):
    """err_pct, the driver's and the output stage's worst edge error in percent, read from
    a trip run folder's post.log, or None where the run printed no err_pct."""
    log = folder / "post.log"
    figures = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    if "err_pct" not in figures:
        return None
    worst = lambda stage: max(abs(figures[f"{stage}_{edge}_err_pct"]) for edge in ("lo", "hi"))
    return figures["err_pct"], worst("drv"), worst("out")


def run_trip(config):
    """The trip row at every crossed corner. Each seeded run's figures go to
    runs/crossed_trip.csv, read from its run folder, with signoff's verdict on the row."""
    name = config.stem
    result = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "spec"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    verdict = [line for line in result.stdout.splitlines() if line.startswith("SIGNOFF ")]
    missing = record_trip(name, verdict[-1] if verdict else "no verdict")
    if missing:
        print(f"{missing} seeded runs printed no err_pct", file=sys.stderr)
    return result.returncode or (1 if missing or not verdict else 0)


def record_trip(name, verdict):
    """Writes runs/crossed_trip.csv from the run folders; returns how many runs printed no
    err_pct."""
    rows, missing = [], 0
    for corner in CORNERS:
        for sample in range(1, 21):
            folder = ROOT / "build" / "signoff" / name / "spec" / "trip" / f"{corner['name']}_sample_{sample}"
            figures = sample_figures(folder)
            if figures is None:
                missing += 1
                rows.append((corner["name"], sample, "no value", "", ""))
            else:
                rows.append((corner["name"], sample, *(f"{value:.3f}" for value in figures)))
    out = ROOT / "runs" / "crossed_trip.csv"
    with out.open("w") as handle:
        handle.write("# generated by benches/crossed.py --trip (make crossed-trip): each seeded run of the row trip_crossed "
                     "of `signoff run build/crossed/crossed.toml --only spec`, read from its post.log; every cell from "
                     f"its schematic; signoff said: {verdict}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "sample", "err_pct", "drv_err_pct", "out_err_pct"])
        writer.writerows(rows)
    return missing


def main(argv):
    config = write_config(ROOT / "build" / "crossed")
    if argv[1:] == ["--trip"]:
        return run_trip(config)
    benches = argv[1:] or BENCHES
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda bench: run_bench(config, bench), benches))
    rows = [row for bench_rows, _ in results for row in bench_rows]
    failed = [item for _, bench_failed in results for item in bench_failed]
    out = ROOT / "runs" / "crossed_corners.csv"
    if argv[1:] and out.is_file():
        # a rerun of some benches keeps the other benches' rows
        kept = [line for line in out.read_text().splitlines()[2:] if line.split(",")[0] not in benches]
        rows = [tuple(line.split(",")) for line in kept] + rows
    with out.open("w") as handle:
        handle.write("# generated by benches/crossed.py (make crossed, or python3 benches/crossed.py BENCH ... for a rerun)\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "corner", "figure", "value"])
        writer.writerows(rows)
    for item in failed:
        print(f"no figure: {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
