"""EM models of the drawn passives: two meshes each, their agreement, and the Wheeler check.

Usage: python em/flow.py [NAME ...] [--python EM_PYTHON] [--out build/em] [--rerun] [--report-only] [--keep-going]
"""

import argparse
import csv
import json
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# Terminal order of each passive (the model's ports less the ring), and its windings
# as (plus, minus) terminals, minus "ring" for a winding that ends on the ring.
PASSIVES = {
    "xfmr_is": (["p", "n", "pct", "sp", "sn", "sct"], {"primary": ("p", "n"), "secondary": ("sp", "sn")}),
    "xfmr_in": (["p", "n", "sp", "sn", "ct"], {"primary": ("p", "n"), "secondary": ("sp", "sn")}),
    "balun_out": (["p", "n", "pct", "ant"], {"primary": ("p", "n"), "secondary": ("ant", "ring")}),
    "lambda4": (["ant", "rxo"], {"series": ("ant", "rxo")}),
    "ct_feed": (["ct", "vcc"], {"choke": ("ct", "vcc")}),
    "le_line": (["e_p", "e_n"], {"side_p": ("e_p", "ring"), "side_n": ("e_n", "ring")}),
}
# The model comes from the full sweep at MODEL_UM. A coarser mesh at 28 GHz checks it,
# and a finer one is called only when the two disagree. xfmr_is at 6 um takes 103k
# tetrahedra and 17 GB, so 5 um is the finest that fits the machine.
MODEL_UM, CHECK_UM, FINER_UM = 6.0, 8.0, 5.0
MEMORY_GB = 22.0        # of the machine's 24, for one EM run
REPORT_GHZ = 28.0
L_LIMIT, K_LIMIT, Q_LIMIT = 0.02, 0.02, 0.10


class FlowError(Exception):
    pass


# REDUCTION

def read_network(path):
    """Frequencies, S and terminal names of an EM result."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    names = None
    for line in path.read_text().splitlines():
        if line.startswith("! ports:"):
            names = line.split(":", 1)[1].split()
    if names is None:
        raise FlowError(f"{path}: no '! ports:' line")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # skrf raises several types on a garbled file
        raise FlowError(f"{path}: {error}") from error
    if network.nports != len(names):
        raise FlowError(f"{path}: {network.nports} ports but {len(names)} names")
    return network.f, network.s, names


def winding_figures(frequency, s, names, windings, at_ghz=REPORT_GHZ, z0=50.0):
    """L (H) and Q of each winding with every other terminal open, and k of each pair, at one frequency."""
    index = int(np.argmin(abs(frequency - at_ghz * 1e9)))
    if abs(frequency[index] - at_ghz * 1e9) > 1e6:
        raise FlowError(f"no point at {at_ghz} GHz")
    identity = np.eye(len(names))
    z = z0 * (identity + s[index]) @ np.linalg.inv(identity - s[index])
    omega = 2 * math.pi * frequency[index]

    def vector(terminals):
        v = np.zeros(len(names))
        for sign, terminal in zip((1, -1), terminals):
            if terminal != "ring":
                if terminal not in names:
                    raise FlowError(f"terminal {terminal} is not among {names}")
                v[names.index(terminal)] = sign
        return v

    vectors = {name: vector(terminals) for name, terminals in windings.items()}
    figures = {}
    for name, v in vectors.items():
        impedance = v @ z @ v
        figures[f"L_{name}"] = impedance.imag / omega
        figures[f"Q_{name}"] = impedance.imag / impedance.real
    keys = list(vectors)
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            mutual = (vectors[a] @ z @ vectors[b]).imag / omega
            figures[f"k_{a}_{b}"] = mutual / math.sqrt(figures[f"L_{a}"] * figures[f"L_{b}"])
    return figures


def agreement(coarse, fine):
    """Largest relative change of L and Q and absolute change of k between two meshes, and whether each holds."""
    worst = {"L": 0.0, "k": 0.0, "Q": 0.0}
    for key, value in coarse.items():
        other = fine[key]
        kind = key.split("_")[0]
        change = abs(other - value) if kind == "k" else abs(other / value - 1)
        worst[kind] = max(worst[kind], change)
    holds = worst["L"] <= L_LIMIT and worst["k"] <= K_LIMIT and worst["Q"] <= Q_LIMIT
    return worst, holds


# RUNS

def drawn_digest(name, ports):
    """Digest of the drawing in build/gds, as em/run_em.py records it."""
    sys.path.insert(0, str(ROOT / "em"))
    import digest

    return digest.digest(ROOT / "build" / "gds" / f"{name}.gds", digest.kit_stack(), ports)


def run_em(python, name, ports, mesh, out, tag, frequencies=None, rerun=False):
    """One EM run, or the result already in out when it is there and rerun is not asked."""
    touchstone = Path(out) / f"{name}{tag}.s{len(ports)}p"
    record = Path(out) / f"{name}{tag}.json"
    if touchstone.exists() and record.exists() and not rerun:
        stored = json.loads(record.read_text())
        if stored.get("mesh_um") != mesh:
            raise FlowError(f"{touchstone} was run at another mesh; rerun it")
        if stored.get("digest") == drawn_digest(name, ports):
            return touchstone
        print(f"{touchstone} is of an earlier drawing; running it again", flush=True)
    command = [python, "em/run_em.py", name, "--ports", ",".join(ports), "--mesh", str(mesh), "--out", str(out), "--tag", tag]
    if frequencies:
        command += ["--frequencies", frequencies]
    log = Path(out) / f"{name}{tag}.log"
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise FlowError(f"{' '.join(command)} could not start: {error}") from None
    if status:
        raise FlowError(f"{' '.join(command)} failed, see {log}")
    return touchstone


def passive(python, name, out, rerun, report_only=False):
    """Both meshes of one passive; with report_only, the model mesh too runs at 28 GHz alone."""
    ports, windings = PASSIVES[name]
    model = run_em(python, name, ports, MODEL_UM, out, "_at28", str(REPORT_GHZ), rerun) if report_only \
        else run_em(python, name, ports, MODEL_UM, out, "", rerun=rerun)
    runs = {MODEL_UM: model, CHECK_UM: run_em(python, name, ports, CHECK_UM, out, "_check", str(REPORT_GHZ), rerun)}
    figures = {mesh: winding_figures(*read_network(path), windings) for mesh, path in runs.items()}
    worst, holds = agreement(figures[CHECK_UM], figures[MODEL_UM])
    meshes = [CHECK_UM, MODEL_UM]
    if not holds:
        # memory grows about as the square of the mesh's density
        projected = json.loads(model.with_suffix(".json").read_text())["peak_gb"] * (MODEL_UM / FINER_UM) ** 2
        if projected > MEMORY_GB:
            records = {mesh: json.loads(path.with_suffix(".json").read_text()) for mesh, path in runs.items()}
            return {"name": name, "figures": figures, "worst": worst, "holds": False, "meshes": meshes,
                    "records": records, "note": f"the {FINER_UM} um mesh would take about {projected:.0f} GB"}
        runs[FINER_UM] = run_em(python, name, ports, FINER_UM, out, "_finer", str(REPORT_GHZ), rerun)
        figures[FINER_UM] = winding_figures(*read_network(runs[FINER_UM]), windings)
        worst, holds = agreement(figures[MODEL_UM], figures[FINER_UM])
        meshes = [MODEL_UM, FINER_UM]
    records = {mesh: json.loads(path.with_suffix(".json").read_text()) for mesh, path in runs.items()}
    return {"name": name, "figures": figures, "worst": worst, "holds": holds, "meshes": meshes, "records": records,
            "note": ""}


def wheeler(python, out, rerun):
    results = {}
    for name in ("em_turn", "em_turn_short"):
        results[name] = run_em(python, name, ["a"], 5.0, out, "", "2,5,10", rerun)
    check = subprocess.run([sys.executable, "em/wheeler.py", str(results["em_turn"]), str(results["em_turn_short"])],
                           cwd=ROOT, capture_output=True, text=True)
    return check.returncode, check.stdout + check.stderr


def write_tables(results, wheeler_status, wheeler_text, out, command):
    rows = []
    for result in results:
        for mesh, figures in result["figures"].items():
            record = result["records"][mesh]
            for key, value in figures.items():
                unit = {"L": 1e12, "k": 1, "Q": 1}[key.split("_")[0]]
                rows.append({"passive": result["name"], "mesh_um": mesh, "figure": key + ("_ph" if key[0] == "L" else ""),
                             "value_28ghz": f"{value * unit:.4g}", "tetrahedra": record["tetrahedra"],
                             "seconds": record["seconds"], "peak_gb": record["peak_gb"]})
    with open(Path(out) / "flow.csv", "w", newline="") as handle:
        handle.write(f"# written by {command}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    lines = [f"{r['name']}: meshes {r['meshes'][0]} and {r['meshes'][1]} um, L {100 * r['worst']['L']:.2f}%, "
             f"k {r['worst']['k']:.4f}, Q {100 * r['worst']['Q']:.1f}%, {'agree' if r['holds'] else 'DISAGREE'}"
             + (f" ({r['note']})" if r["note"] else "")
             for r in results]
    lines = [f"# written by {command}", *lines, "", "Wheeler check:", wheeler_text.strip()]
    (Path(out) / "flow.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("names", nargs="*")
    parser.add_argument("--python", default=sys.executable, help="the Python that has EMerge")
    parser.add_argument("--out", default="build/em")
    parser.add_argument("--rerun", action="store_true", help="run again what is already in --out")
    parser.add_argument("--report-only", action="store_true", help="both meshes at 28 GHz alone, no model sweep")
    parser.add_argument("--keep-going", action="store_true", help="go on to the next passive when meshes disagree")
    args = parser.parse_args(argv[1:])
    names = args.names or list(PASSIVES)
    unknown = [name for name in names if name not in PASSIVES]
    if unknown:
        print(f"flow: unknown passive {unknown}", file=sys.stderr)
        return 2
    Path(args.out).mkdir(parents=True, exist_ok=True)
    command = "python3 em/flow.py " + " ".join(argv[1:])
    start = time.time()
    try:
        wheeler_status, wheeler_text = (0, "not run with --report-only") if args.report_only \
            else wheeler(args.python, args.out, args.rerun)
        results = []
        for name in names:
            results.append(passive(args.python, name, args.out, args.rerun, args.report_only))
            write_tables(results, wheeler_status, wheeler_text, args.out, command)
            if not results[-1]["holds"] and not args.keep_going:
                break
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.time() - start:.0f} s")
    failed = [r["name"] for r in results if not r["holds"]]
    if failed:
        print(f"flow: meshes disagree on {', '.join(failed)}", file=sys.stderr)
        return 1
    return 1 if wheeler_status else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
