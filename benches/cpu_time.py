"""Run time of every bench at every corner, from the run folders of a signoff run.

Each run folder holds the command line written as the run starts (run.log.cmd) and the
logs written as it ends (run.log, post.log), so the time between them is the wall-clock
time of one single-threaded ngspice run and its post script.
"""

import csv
import sys
from pathlib import Path


def run_seconds(folder):
    start = folder / "run.log.cmd"
    ends = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not start.is_file() or not ends:
        raise SystemExit(f"{folder}: no run.log.cmd or no log")
    return max(end.stat().st_mtime for end in ends) - start.stat().st_mtime


def table(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {}
        for start in bench.rglob("run.log.cmd"):
            # seeded samples run in folders named CORNER_sample_N
            corner = start.parent.relative_to(bench).parts[0].split("_sample_")[0]
            runs.setdefault(corner, []).append(run_seconds(start.parent))
        for corner, seconds in sorted(runs.items()):
            rows.append((bench.name, corner, len(seconds), sum(seconds), max(seconds)))
    if not rows:
        raise SystemExit(f"{spec}: no runs")
    return rows


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 benches/cpu_time.py build/signoff/unapa28")
    rows = table(Path(argv[1]) / "spec")
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(["bench", "corner", "runs", "seconds_total", "seconds_longest"])
    for bench, corner, count, total, longest in rows:
        writer.writerow([bench, corner, count, f"{total:.0f}", f"{longest:.0f}"])


if __name__ == "__main__":
    main(sys.argv)
