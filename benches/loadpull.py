"""Load-pull of the two stages at 28 GHz, and the le_line that keeps AM-AM low at the presented load.

The output network is replaced by a load port at the output collectors. At each load the
two stages take a stepped 28 GHz drive, and the fundamental gives Pout, PAE and AM-AM.
pa_output, pa_bias and trx_switch are simulated from their extraction, as in the benches,
and le_line is its fitted EM model made longer or shorter. At each corner, first the load
that balun_out, trx_switch and lambda4 present from 24 to 30 GHz is found, then le_line
is tried at several lengths on the presented loads. The whole load plane is mapped at
each corner with the smallest le_line that meets the AM-AM aim on the presented loads at
every corner. Results, failed points too, go to runs/loadpull.csv and
doc/plots/loadpull.png.

Usage: python3 benches/loadpull.py [--cells RUN_FOLDER/cells.spice]
"""

import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ruggedness  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FITTED = ROOT / "passives/fitted/le_line.spice"
BALUN_OUT = ROOT / "passives/fitted/balun_out.spice"
LAMBDA4 = ROOT / "passives/fitted/lambda4.spice"
NETLISTS = ROOT / "build/loadpull/cells"
DRAWN = ("pa_output", "pa_bias", "trx_switch")
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
F0 = 28e9
Z_REF = 250.0  # differential, the load plane's reference
CORNERS = ("tt", "ss_hot")
LE_STEPS_PH = (-30, -15, 0, 15, 30)  # about the fitted value
BAND_GHZ = (24.0, 27.0, 30.0)
RINGS = ((0.0, 1), (0.3, 6), (0.6, 10))
# The presented load should lie inside the 0.4 dB AM-AM contour, as in 'High-linearity
# wideband power amplifier for millimetre-wave 5G base stations', section 2.
AMAM_AIM_DB = 0.4
AMAM_OUT_DBM = 3.0  # at the antenna; the output network's loss is added at the collectors
WORKERS = int(os.environ.get("LOADPULL_WORKERS", "2"))

# drive steps: available power in dBm, 0.8 ns each, measured over the last 0.4 ns
LEVELS = (-45, -34, -30, -27, -24, -21, -18, -15, -12, -8, -4)
STEP, WINDOW, EDGE = 0.8e-9, 0.4e-9, 20e-12

SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SUFFIXES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def corner_settings(name):
    """Process sections, temperature and supplies of a corner of signoff/corners.limits.toml."""
    with open(ROOT / "signoff/corners.limits.toml", "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    if name not in corners:
        raise measure.MeasureError(f"no corner {name} in signoff/corners.limits.toml")
    corner = corners[name]
    process = corner["process"]
    passive = {"tt": "typ"}.get(process, None)
    return {
        "mos": f"mos_{process}",
        "res": f"res_{corner.get('res', passive)}",
        "cap": f"cap_{corner.get('cap', passive)}",
        "hbt": f"hbt_{corner.get('hbt', passive)}",
        "dio": f"dio_{process}",
        "temp": corner["temp"],
        "vdd": corner["vdd"],
        "vddd": corner["params"]["vddd"],
    }


def header(corner):
    settings = corner_settings(corner)
    models = PDK / "libs.tech/ngspice/models"
    sections = (("MOSlv", settings["mos"]), ("MOShv", settings["mos"]), ("RES", settings["res"]),
                ("CAP", settings["cap"]), ("HBT", settings["hbt"]), ("DIO", settings["dio"]))
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    lines += [".option reltol=1e-4", f".temp {settings['temp']}",
              f".param vdd={settings['vdd']} vddd={settings['vddd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# LE_LINE MODEL

def spice_value(word):
    match = SPICE_NUMBER.match(word)
    if not match:
        raise measure.MeasureError(f"{word!r} is no SPICE value")
    return float(match[1]) * SUFFIXES[(match[2] or "").lower()]


def line_model(text):
    """Ports and elements (kind, name, a, b, value) of the le_line subcircuit."""
    found = re.search(r"(?ims)^\.subckt\s+le_line\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise measure.MeasureError("the model holds no le_line subcircuit")
    ports = found[1].split(";")[0].split()
    if len(ports) != 3:
        raise measure.MeasureError(f"le_line has {len(ports)} ports, expected two sides and the return")
    elements = []
    for line in found[2].splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind not in "rlc" or len(words) < 4:
            raise measure.MeasureError(f"le_line holds {line.strip()!r}, which is no R, L or C")
        value = spice_value(words[3])
        if not value > 0:
            raise measure.MeasureError(f"{words[0]} of le_line is {words[3]}")
        elements.append((kind, words[0].lower(), words[1].lower(), words[2].lower(), value))
    if not any(kind == "l" for kind, *_ in elements):
        raise measure.MeasureError("le_line holds no inductor")
    return [port.lower() for port in ports], elements


def port_impedance(ports, elements, driven, scale=1.0, frequency=F0):
    """Impedance into one port with the other side open and the return grounded."""
    grounds = {ports[2], "0", "gnd"}
    nodes = sorted({node for _, _, a, b, _ in elements for node in (a, b)} - grounds)
    if driven not in nodes:
        raise measure.MeasureError(f"le_line connects nothing to {driven}")
    index = {node: number for number, node in enumerate(nodes)}
    omega = 2 * math.pi * frequency
    matrix = np.zeros((len(nodes), len(nodes)), complex)
    for kind, _, a, b, value in elements:
        value *= scale
        admittance = {"r": 1 / value, "l": 1 / (1j * omega * value), "c": 1j * omega * value}[kind]
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node], index[node]] += admittance
                if other in index:
                    matrix[index[node], index[other]] -= admittance
    if np.linalg.cond(matrix) > 1e12:
        raise measure.MeasureError("le_line has a node with no path to its return")
    current = np.zeros(len(nodes), complex)
    current[index[driven]] = 1
    return complex(np.linalg.solve(matrix, current)[index[driven]])


def model_inductance_ph(ports, elements, scale=1.0):
    sides = [port_impedance(ports, elements, port, scale).imag / (2 * math.pi * F0) * 1e12 for port in ports[:2]]
    if min(sides) <= 0:
        raise measure.MeasureError("le_line is not inductive at 28 GHz")
    if abs(sides[0] - sides[1]) > 0.02 * max(sides):
        raise measure.MeasureError(f"le_line's sides differ, {sides[0]:.4g} and {sides[1]:.4g} pH")
    return sum(sides) / 2


def line_inductance_ph(text):
    """Inductance of one side of le_line at 28 GHz, the other side open and the return grounded."""
    return model_inductance_ph(*line_model(text))


def scaled_text(text, scale):
    """le_line's subcircuit with every R, L and C multiplied by scale, as a longer or shorter line."""
    found = re.search(r"(?ims)^\.subckt\s+le_line\b.*?^\.ends[^\n]*", text)
    if not found:
        raise measure.MeasureError("the model holds no le_line subcircuit")

    def scaled(match):
        return f"{match[1]}{float(match[2]) * scale:.6g}{match[3] or ''}{match[4] or ''}"

    element = re.compile(rf"(?i)^([rlc]\w*\s+\S+\s+\S+\s+){SPICE_NUMBER.pattern[1:-1]}(\s.*)?$")
    lines = []
    for line in found[0].split("\n"):
        if line.startswith("+"):
            raise measure.MeasureError("le_line's elements must each take one line to be scaled")
        lines.append(element.sub(scaled, line))
    return "\n".join(lines) + "\n"


def le_line(le_ph, source=FITTED):
    """The fitted le_line made longer or shorter to le_ph at 28 GHz: (text, fitted inductance, scale)."""
    if not le_ph > 0:
        raise measure.MeasureError(f"le_line cannot be {le_ph:g} pH")
    text = Path(source).read_text()
    ports, elements = line_model(text)
    present = model_inductance_ph(ports, elements)

    def error(scale):
        return model_inductance_ph(ports, elements, scale) - le_ph

    if le_ph == present:
        scale = 1.0
    else:
        low, high = le_ph / present / 2, le_ph / present * 2
        if not error(low) < 0 < error(high):
            raise measure.MeasureError(f"no length of le_line gives {le_ph:g} pH at 28 GHz")
        scale = brentq(error, low, high, xtol=1e-9)
    made = (f"* le_line of {shown(source)} "
            f"with every R, L and C times {scale:.6f}, {le_ph:.4g} pH a side at 28 GHz\n" + scaled_text(text, scale))
    check_line(made, le_ph)
    return made, present, scale


def check_line(text, le_ph, tolerance=0.01):
    found = line_inductance_ph(text)
    if abs(found - le_ph) > tolerance * le_ph:
        raise measure.MeasureError(f"le_line reads {found:.4g} pH a side at 28 GHz, not {le_ph:.4g}")
    return found


def load_elements(gamma):
    z = Z_REF * (1 + gamma) / (1 - gamma)
    omega = 2 * math.pi * F0
    if z.imag >= 0:
        return z.real, max(z.imag, 1e-3) / omega, 1.0
    return z.real, 1e-15, 1 / (omega * -z.imag)


def drive():
    points = ["0 0"]
    for index, level in enumerate(LEVELS):
        amplitude = math.sqrt(0.2) * 10 ** (level / 20)
        points += [f"{(index * STEP + EDGE) * 1e9:.3f}n {amplitude:.5g}", f"{(index + 1) * STEP * 1e9:.3f}n {amplitude:.5g}"]
    return "venv env 0 pwl(" + " ".join(points) + ")\n"


# NETLISTS CELLS
# The cells come from a signoff sim run folder, because the netlist of `signoff extract`
# carries about 17% more capacitance on pa_output than the one the benches simulate.

def bench_cells(path):
    """A signoff run's cells.spice, checked to hold every cell of the deck and the drawn ones extracted."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    text = path.read_text()
    for name in ("pa_driver", "iref_dist", *DRAWN):
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise measure.MeasureError(f"{path} holds no subcircuit {name}")
    lacking = [name for name in DRAWN if not re.search(rf"(?m)^\* {name}, extracted\b.*\n\.subckt {name}\s", text)]
    if lacking:
        raise measure.MeasureError(f"{path} holds {', '.join(lacking)} from the schematic, not extracted")
    return path


def run_cells(folder=NETLISTS):
    """The cells of an sp_tx deck at tt, whose netlists are those of every bench."""
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "cells.toml"
    config.write_text((ROOT / "signoff/unapa28.toml").read_text()
                      + '\n[[bench]]\nname = "loadpull_cells"\ndeck = "benches/sp_tx.sp"\nminutes = 5\n')
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "loadpull_cells", "--corner", "tt", "--out",
               str((folder / "run").relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return bench_cells(folder / "run/spec/loadpull_cells/tt/cells.spice")


def includes(folder, le_text, cells):
    (folder / "le_line.spice").write_text(le_text)
    passives = [ROOT / f"passives/{name}.spice" for name in ("xfmr_in", "xfmr_is")] + [folder / "le_line.spice"]
    return "".join(f'.include "{path}"\n' for path in [cells] + passives)


def run_point(task):
    """One load and one le_line: (task, rows of the drive steps, or the failure)."""
    le_ph, gamma, corner = task["le_ph"], task["gamma"], task["corner"]
    with tempfile.TemporaryDirectory(prefix="loadpull") as name:
        folder = Path(name)
        spiceinit(folder)
        rload, lload, cload = load_elements(gamma)
        body = (ROOT / "benches/loadpull.sp").read_text().split("\n", 1)[1]
        le_text = le_line(le_ph)[0]
        deck = ("* load-pull point\n" + header(corner) + includes(folder, le_text, task["cells"]) + body + drive()
                + f".param rload={rload:.6g} lload={lload:.6g} cload={cload:.6g}\n"
                + ".control\nsave v(env) v(lp) v(lx) i(vcc) v(vcc)\n"
                + f"tran 0.5p {len(LEVELS) * STEP * 1e9:.3f}n 0 1p\nset wr_singlescale\n"
                + "wrdata lp.dat v(env) v(lp) v(lx) i(vcc) v(vcc)\n.endc\n.end\n")
        (folder / "lp.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "lp.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=1800)
        try:
            data = measure.read_wrdata(folder / "lp.dat", columns=6)
        except measure.MeasureError as error:
            last = [line for line in done.stdout.splitlines() if "rror" in line][:1]
            return task, f"no data: {error} {' '.join(last)}"[:200]
    time, env, v_lp, v_lx, i_vcc, v_vcc = data.T
    if time[-1] < len(LEVELS) * STEP * (1 - 1e-6):
        return task, f"stopped at {time[-1] * 1e9:.2f} ns"
    rows = []
    for index in range(len(LEVELS)):
        stop = (index + 1) * STEP
        start = stop - WINDOW
        inside = (time >= start) & (time <= stop)
        amplitude = float(np.mean(env[inside]))
        p_avail = (2 * amplitude) ** 2 / 800
        current = measure.fundamental(time, (v_lp - v_lx) / rload, F0, start, stop)
        p_out = abs(current) ** 2 * rload / 2
        p_dc = float(np.mean(-i_vcc[inside] * v_vcc[inside]))
        rows.append((10 * math.log10(p_avail / 1e-3), 10 * math.log10(p_out / 1e-3), 100 * (p_out - p_avail) / p_dc))
    return task, rows


def summary(rows, amam_limit_dbm):
    pin, pout, pae = (np.array(column) for column in zip(*rows))
    gain = pout - pin
    # The steps are 3 dB apart, so the gain is read on a 0.25 dB grid of output power
    # between them; otherwise the last step under the limit would decide the AM-AM.
    rising = int(np.argmax(np.diff(pout) <= 0)) + 1 if np.any(np.diff(pout) <= 0) else pout.size
    fine = np.arange(pout[0], min(amam_limit_dbm, pout[rising - 1]) + 1e-9, 0.25)
    fine_gain = np.interp(fine, pout[:rising], gain[:rising])
    return {"psat_dbm": float(np.max(pout)), "pae_peak_pct": float(np.max(pae)), "gain_small_db": float(gain[0]),
            "amam_db": measure.gain_deviation_db(fine, fine_gain, amam_limit_dbm)}


def network_body(text):
    """The presented-load deck after its title; it must tie the fitted lambda4's return to ground."""
    lines = text.split("\n")[1:]
    if lines.count("xl4 ant rxo 0 lambda4") != 1:
        raise measure.MeasureError("the presented-load deck must instance lambda4 once, as xl4 ant rxo 0")
    return "\n".join(lines)


def presented_load(corner, cells):
    """Reflection of the output network at the collectors from 24 to 30 GHz, and its loss at 28 GHz."""
    with tempfile.TemporaryDirectory(prefix="loadpull") as name:
        folder = Path(name)
        spiceinit(folder)
        parts = [BALUN_OUT, LAMBDA4, cells]
        body = network_body((ROOT / "benches/loadpull_zl.sp").read_text())
        deck = ("* presented load\n" + header(corner) + "".join(f'.include "{p}"\n' for p in parts)
                + f".param zref={Z_REF}\n" + body + ".end\n")
        (folder / "zl.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "zl.sp"], cwd=folder, capture_output=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        data = measure.read_wrdata(folder / "zl.dat", columns=5)
    f = data[:, 0]
    gamma = data[:, 1] + 1j * data[:, 2]
    s21 = data[:, 3] + 1j * data[:, 4]
    at = int(np.argmin(abs(f - F0)))
    loss_db = -10 * math.log10(abs(s21[at]) ** 2 / (1 - abs(gamma[at]) ** 2))
    return f, gamma, loss_db


def grid():
    points = []
    for ring, (radius, count) in enumerate(RINGS):
        points += [radius * np.exp(2j * np.pi * (k + 0.5 * (ring % 2 == 0)) / count) for k in range(count)]
    return points


def sweep(tasks):
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for task, outcome in pool.map(run_point, tasks):
            if isinstance(outcome, str):
                results.append(dict(task, note=outcome))
                continue
            try:
                results.append(dict(task, **summary(outcome, task["limit_dbm"]), note="ok"))
            except measure.MeasureError as error:
                results.append(dict(task, note=f"failed: {error}"))
            print(f"  {task['corner']}, le {task['le_ph']:.1f} pH, gamma {task['gamma']:.2f}: "
                  f"{results[-1].get('amam_db', float('nan')):.2f} dB AM-AM, {results[-1].get('psat_dbm', float('nan')):.1f} dBm", flush=True)
    return results


def plot(path, mapped, presented, le_ph):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.tri as tri

    figure, axes = plt.subplots(len(CORNERS), 2, figsize=(8, 4 * len(CORNERS)), dpi=70, squeeze=False)
    for row_axes, corner in zip(axes, CORNERS):
        good = [row for row in mapped if row["note"] == "ok" and row["corner"] == corner]
        x = np.array([row["gamma"].real for row in good])
        y = np.array([row["gamma"].imag for row in good])
        mesh = tri.Triangulation(x, y)
        gamma_l = presented[corner][1]
        for axis, title in zip(row_axes, ("Psat (dBm) and PAE (%)", "AM-AM (dB)")):
            circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200))
            axis.plot(circle.real, circle.imag, color="0.6", lw=0.8)
            axis.plot(gamma_l.real, gamma_l.imag, color="green", lw=2, label="presented, 24 to 30 GHz")
            axis.plot(x, y, ".", color="0.5", ms=3)
            axis.set_aspect("equal")
            axis.set_xlim(-1.05, 1.05)
            axis.set_ylim(-1.05, 1.05)
            axis.set_title(f"{title} at {corner}", fontsize=9)
        lines = row_axes[0].tricontour(mesh, [row["psat_dbm"] for row in good], colors="blue", linewidths=0.8)
        row_axes[0].clabel(lines, fontsize=7, fmt="%.1f")
        lines = row_axes[0].tricontour(mesh, [row["pae_peak_pct"] for row in good], colors="red", linewidths=0.8)
        row_axes[0].clabel(lines, fontsize=7, fmt="%.0f")
        lines = row_axes[1].tricontour(mesh, [row["amam_db"] for row in good], levels=[0.1, 0.2, 0.3, 0.4, 0.5, 1.0, 2.0],
                                       colors="purple", linewidths=0.8)
        row_axes[1].clabel(lines, fontsize=7, fmt="%.1f")
        row_axes[0].legend(loc="lower left", fontsize=7)
    figure.suptitle(f"Two stages at 28 GHz, le_line {le_ph:.1f} pH, reference {Z_REF:g} ohm differential", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=64, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)


def choose(tried, lengths, aim_db=AMAM_AIM_DB):
    """The lengths that meet the aim on every presented load of each corner, and the smallest
    that meets it at every corner (None if none does)."""
    meets = {}
    for corner in CORNERS:
        meets[corner] = []
        for le_ph in lengths:
            rows = [row for row in tried if row["le_ph"] == le_ph and row["corner"] == corner]
            if rows and all(row["note"] == "ok" and row["amam_db"] <= aim_db for row in rows):
                meets[corner].append(le_ph)
    every = [le_ph for le_ph in sorted(lengths) if all(le_ph in meets[corner] for corner in CORNERS)]
    return meets, every[0] if every else None


def main(argv):
    if argv[1:2] not in ([], ["--cells"]) or len(argv) not in (1, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        cells = bench_cells(argv[2]) if argv[1:] else run_cells()
        fitted = line_inductance_ph(FITTED.read_text())
        state = ruggedness.circuit()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lengths = [fitted + step for step in LE_STEPS_PH]
    print(f"{FITTED.relative_to(ROOT)}: {fitted:.4g} pH a side at 28 GHz; cells of {shown(cells)}")

    presented, tasks = {}, []
    for corner in CORNERS:
        f, gamma_l, loss_db = presented_load(corner, cells)
        limit = AMAM_OUT_DBM + loss_db
        presented[corner] = (f, gamma_l, loss_db, limit)
        print(f"{corner}: output network loss at 28 GHz {loss_db:.2f} dB, AM-AM taken up to {limit:.2f} dBm at the collectors")
        band = [gamma_l[int(np.argmin(abs(f - g * 1e9)))] for g in BAND_GHZ]
        tasks += [dict(corner=corner, limit_dbm=limit, le_ph=le, gamma=g, f_ghz=fg, cells=cells)
                  for le in lengths for g, fg in zip(band, BAND_GHZ)]

    tried = sweep(tasks)
    meets, chosen = choose(tried, lengths)
    tried_ph = ", ".join(f"{le:.1f}" for le in lengths)
    for corner in CORNERS:
        print(f"{corner}: smallest le_line with AM-AM at most {AMAM_AIM_DB} dB on the presented loads: "
              + (f"{meets[corner][0]:.1f} pH" if meets[corner] else f"none of {tried_ph} pH"))
    if chosen is None:
        print(f"no length meets the aim at every corner, so the map is made at the fitted {fitted:.1f} pH")
        chosen = fitted
    print(f"mapped at {chosen:.1f} pH (the fitted le_line has {fitted:.1f} pH)")

    mapped = sweep([dict(corner=corner, limit_dbm=presented[corner][3], le_ph=chosen, gamma=g, f_ghz="", cells=cells)
                    for corner in CORNERS for g in grid()])

    out = ROOT / "runs/loadpull.csv"
    out.parent.mkdir(exist_ok=True)
    fields = ["corner", "kind", "le_ph", "f_ghz", "gamma_re", "gamma_im", "psat_dbm", "pae_peak_pct", "gain_small_db", "amam_db", "note"]
    with out.open("w", newline="") as stream:
        stream.write(f"# written by make loadpull (python3 benches/loadpull.py, {', '.join(CORNERS)}, pa_output, pa_bias "
                     f"and trx_switch extracted as in {shown(cells)}, le_line from {FITTED.relative_to(ROOT)} at {fitted:.1f} pH scaled in "
                     f"length); {state}\n")
        writer = csv.writer(stream)
        writer.writerow(fields)
        for corner in CORNERS:
            f, gamma_l, loss_db, _ = presented[corner]
            for fg, g in zip(f, gamma_l):
                writer.writerow([corner, "presented", "", f"{fg / 1e9:.2f}", f"{g.real:.4f}", f"{g.imag:.4f}", "", "", "", "",
                                 f"loss at 28 GHz {loss_db:.2f} dB"])
        for kind, rows in (("le_sweep", tried), ("map", mapped)):
            for row in rows:
                writer.writerow([row["corner"], kind, f"{row['le_ph']:.1f}", row["f_ghz"], f"{row['gamma'].real:.4f}", f"{row['gamma'].imag:.4f}"]
                                + [f"{row[key]:.3f}" if key in row else "" for key in fields[6:10]] + [row["note"]])
    plot(ROOT / "doc/plots/loadpull.png", mapped, presented, chosen)
    failed = sum(row["note"] != "ok" for row in tried + mapped)
    print(f"wrote {out.relative_to(ROOT)} and doc/plots/loadpull.png, {failed} failed points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
