"""The power bench with le_line 30 pH above and below its fitted value, at tt and ss_hot, outside CI.

Usage: python3 benches/le_margin.py [--reduce]
"""

import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loadpull  # noqa: E402
import measure  # noqa: E402
import post_power  # noqa: E402
import ruggedness  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "le_margin"
TABLE = ROOT / "runs" / "le_line_margin.csv"
MADE = FOLDER / "variants.csv"
CONFIG = ROOT / "signoff" / "unapa28.toml"
CELLS = ROOT / "cells" / "unapa28.spice"
LINE_INCLUDE = '.include "../passives/fitted/le_line.spice"'
PARENT = '.include "../'
CORNERS = ("tt", "ss_hot")
VARIANTS = (("short", -30.0), ("fitted", 0.0), ("long", 30.0))  # name, pH from the fitted value
WORKERS = 3
MINUTES = 60  # four times the longest power run at these corners
LEADING = ["variant", "corner", "le_ph", "scale", "amam_holds"]
HEADER = ("# written by make le-margin (python3 benches/le_margin.py, signoff sim of benches/power.sp at tt and "
          "ss_hot with passives/fitted/le_line.spice scaled in length to 30 pH a side above and below its value at "
          "28 GHz)")


# SPECIFICATION

def amam_limit_db(config=CONFIG):
    """The max of the specification's amam row, through the configuration's includes."""
    pending, rows = [Path(config)], []
    while pending:
        path = pending.pop()
        try:
            with path.open("rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise measure.MeasureError(f"{path}: {error}")
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        rows += [row for row in data.get("spec", []) if row.get("name") == "amam"]
    if len(rows) != 1:
        raise measure.MeasureError(f"{config} and its includes hold {len(rows)} amam rows, expected one")
    row = rows[0]
    if row.get("figure") != "power.amam_db" or "max" not in row:
        raise measure.MeasureError("the amam row must give a max for power.amam_db")
    return float(row["max"])


# VARIANTS

def variants(source=loadpull.FITTED):
    """(name, inductance a side in pH, scale, model text) of each le_line."""
    fitted = loadpull.line_inductance_ph(Path(source).read_text())
    made = []
    for name, offset in VARIANTS:
        text, _, scale = loadpull.le_line(fitted + offset, source)
        made.append((name, fitted + offset, scale, text))
    return made


def cells_text(line_path, source=CELLS):
    """cells/unapa28.spice with its includes made absolute and le_line taken from line_path."""
    lines = Path(source).read_text().split("\n")
    if lines.count(LINE_INCLUDE) != 1:
        raise measure.MeasureError(f"{source} must hold the line {LINE_INCLUDE!r} once")
    made = []
    for line in lines:
        if line == LINE_INCLUDE:
            made.append(f'.include "{line_path}"')
        elif line.startswith(PARENT):
            made.append(f'.include "{ROOT}/{line[len(PARENT):]}')
        elif line.startswith(".include"):
            raise measure.MeasureError(f"{source}: {line!r} is not under the project")
        else:
            made.append(line)
    return "\n".join(made)


def deck(name, le_ph, source=post_power.DECK):
    lines = Path(source).read_text().split("\n")
    if lines.count(ruggedness.CELLS_LINE) != 1:
        raise measure.MeasureError(f"{source} must hold the line {ruggedness.CELLS_LINE!r} once")
    made = [f"* unapa28 power bench with le_line at {le_ph:.4g} pH a side",
            "* written by benches/le_margin.py from benches/power.sp"]
    for line in lines[1:]:
        if line == ruggedness.CELLS_LINE:
            made.append(f'.include "$ROOT/{(FOLDER / f"unapa28_{name}.spice").relative_to(ROOT)}"')
        else:
            made.append(line)
    return "\n".join(made)


def write_config():
    FOLDER.mkdir(parents=True, exist_ok=True)
    benches, made = "", []
    for name, le_ph, scale, text in variants():
        line_path = FOLDER / f"le_line_{name}.spice"
        line_path.write_text(text)
        loadpull.check_line(line_path.read_text(), le_ph)
        (FOLDER / f"unapa28_{name}.spice").write_text(cells_text(line_path))
        path = FOLDER / f"{name}.sp"
        path.write_text(deck(name, le_ph))
        benches += f'\n[[bench]]\nname = "le_{name}"\ndeck = "{path.relative_to(ROOT)}"\nminutes = {MINUTES}\n'
        made.append((name, le_ph, scale))
    config = FOLDER / "le_margin.toml"
    config.write_text(CONFIG.read_text() + benches)
    with MADE.open("w") as handle:
        csv.writer(handle, lineterminator="\n").writerows(made)
    return config, made


def read_made(path=None):
    """The variants of the last write_config: (name, le_ph, scale) in VARIANTS order."""
    path = Path(path or MADE)
    try:
        rows = list(csv.reader(path.open()))
        made = [(name, float(le_ph), float(scale)) for name, le_ph, scale in rows]
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}")
    if [name for name, *_ in made] != [name for name, _ in VARIANTS]:
        raise measure.MeasureError(f"{path} does not list the variants {', '.join(name for name, _ in VARIANTS)}")
    return made


def run_folder(name, corner):
    return FOLDER / f"{name}_{corner}" / "spec" / f"le_{name}" / corner


def run(config, name, corner):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), f"le_{name}", "--corner", corner, "--out",
               str((FOLDER / f"{name}_{corner}").relative_to(ROOT))]
    log = FOLDER / f"{name}_{corner}.log"
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise measure.MeasureError(f"{name} at {corner}: signoff sim failed, see {log}")
    return run_folder(name, corner)


# REDUCTION

def reduce(folder, name, corner, le_ph, scale, limit_db):
    _, figures = post_power.reduce(folder)
    return dict(variant=name, corner=corner, le_ph=le_ph, scale=scale,
                amam_holds="yes" if figures["amam_db"] <= limit_db else "no", **figures)


def worst(rows, key="amam_db"):
    return max(rows, key=lambda row: row[key])


def write_table(rows, path, header=HEADER):
    wanted = [(name, corner) for corner in CORNERS for name, _ in VARIANTS]
    found = {(row["variant"], row["corner"]): row for row in rows}
    missing = [f"{name} at {corner}" for name, corner in wanted if (name, corner) not in found]
    if missing or len(found) != len(rows) or len(rows) != len(wanted):
        raise measure.MeasureError(f"the table needs one row for each variant and corner, lacking "
                                   f"{', '.join(missing) or 'none'}")
    columns = LEADING + [key for key in rows[0] if key not in LEADING]
    if lacking := [key for row in rows for key in columns if key not in row]:
        raise measure.MeasureError(f"a row lacks {', '.join(sorted(set(lacking)))}")
    with Path(path).open("w") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for key in wanted:
            row = found[key]
            writer.writerow([row[column] if isinstance(row[column], str) else f"{row[column]:.4g}"
                             for column in columns])


def main(argv):
    if argv[1:] not in ([], ["--reduce"]):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        limit = amam_limit_db()
        state = ruggedness.circuit()
        runs = [(name, corner) for corner in CORNERS for name, _ in VARIANTS]
        if argv[1:]:
            made = read_made()
            folders = [run_folder(name, corner) for name, corner in runs]
        else:
            config, made = write_config()
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                futures = [pool.submit(run, config, name, corner) for name, corner in runs]
            errors = [str(future.exception()) for future in futures if future.exception()]
            if errors:
                raise measure.MeasureError("; ".join(errors))
            folders = [future.result() for future in futures]
        lines = {name: (le_ph, scale) for name, le_ph, scale in made}
        rows = [reduce(folder, name, corner, *lines[name], limit) for folder, (name, corner) in zip(folders, runs)]
        write_table(rows, TABLE, f"{HEADER}; {state}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for row in rows:
        verdict = "holds" if row["amam_holds"] == "yes" else "fails"
        print(f"{row['corner']}, le_line {row['le_ph']:.1f} pH ({row['variant']}): amam {row['amam_db']:.3f} dB "
              f"{verdict} the {limit:g} dB row, psat {row['psat_dbm']:.2f} dBm")
    top = worst(rows)
    print(f"largest amam {top['amam_db']:.3f} dB at {top['corner']} with le_line {top['le_ph']:.1f} pH")
    return 0 if all(row["amam_holds"] == "yes" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
