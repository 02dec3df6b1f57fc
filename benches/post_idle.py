"""Largest lv MOS terminal voltage, from the node voltages that idle or bias_loop wrote.

The devices and their nets are read from the cells of unapa28_core, and the order of the
written nets from the deck's wrdata line, so a renamed net fails here instead of passing.
When a cell gains or renames a MOS net, the wrdata line of idle.sp and bias_loop.sp is
rewritten from wrdata_line(deck text).

Usage: python3 benches/post_idle.py DECK [RUN_FOLDER]
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "unapa28.spice"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


# NETLIST

def cards(text):
    """Lines of a SPICE text with comments dropped and continuations joined, in lower case."""
    joined = []
    for line in text.lower().split("\n"):
        line = re.sub(r"\s;.*|\s\$\s.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def nodes_and_model(card):
    words = [word for word in card.split() if "=" not in word]
    return words[1:-1], words[-1]


def subcircuits(text):
    """Each .subckt as (ports, element cards)."""
    found, name = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name][1].append(card)
    return found


def core_devices(bench_nets, core_text=None, cell_dir=None):
    """Every lv MOS one level below unapa28_core, as name: (drain, gate, source, bulk) bench nets.

    bench_nets maps each port of unapa28_core to the bench net on it. A cell that unapa28_core
    uses and that no file in cell_dir defines is an error.
    """
    core_text = CORE.read_text() if core_text is None else core_text
    cell_dir = Path(cell_dir or ROOT / "cells")
    core_ports, core_cards = subcircuits(core_text)["unapa28_core"]

    def outer(net):
        return bench_nets[net] if net in core_ports else f"xcore.{net}"

    devices = {}
    for card in core_cards:
        if not card.startswith("x"):
            continue
        instance = card.split()[0]
        nets, model = nodes_and_model(card)
        path = cell_dir / f"{model}.spice"
        if not path.is_file():
            continue
        cell = subcircuits(path.read_text()).get(model)
        if cell is None:
            raise measure.MeasureError(f"{path.name} has no .subckt {model}")
        ports, elements = cell
        if len(ports) != len(nets):
            raise measure.MeasureError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {model}")
        inside = dict(zip(ports, map(outer, nets)))
        for element in elements:
            terminals, device = nodes_and_model(element)
            if element.startswith("x") and device in MOS:
                if len(terminals) != 4:
                    raise measure.MeasureError(f"{model}: {element.split()[0]} has {len(terminals)} terminals")
                devices[f"{instance}.{element.split()[0]}"] = tuple(
                    inside.get(net, f"xcore.{instance}.{net}") for net in terminals)
    return devices


def deck_nets(deck_text):
    """The bench net on each port of unapa28_core, and the nets that the deck writes to mos_nets.dat."""
    all_cards = cards(deck_text)
    core_ports = subcircuits(CORE.read_text())["unapa28_core"][0]
    instance = next((card for card in all_cards if card.startswith("xcore ")), None)
    written = next((card for card in all_cards if card.startswith("wrdata mos_nets.dat")), None)
    if instance is None or written is None:
        raise measure.MeasureError("the deck has no xcore instance or no wrdata mos_nets.dat line")
    nets, _ = nodes_and_model(instance)
    if len(nets) != len(core_ports):
        raise measure.MeasureError("the deck's xcore line does not match the ports of unapa28_core")
    return dict(zip(core_ports, nets)), re.findall(r"v\(([^)]+)\)", written)


def wrdata_line(deck_text):
    """The wrdata line that covers every lv MOS net of the core for this deck."""
    ports, _ = deck_nets(deck_text)
    nets = dict.fromkeys(net for terminals in core_devices(ports).values() for net in terminals if net != "0")
    return "wrdata mos_nets.dat " + " ".join(f"v({net})" for net in nets)


# MEASUREMENT

def node_table(path, nets):
    """The wrdata file (one scale column, then one column a net) as a dict of arrays."""
    data = measure.read_wrdata(path, columns=1 + len(nets))
    return {net: data[:, column + 1] for column, net in enumerate(nets)}


def mos_vmax(nodes, devices):
    """Largest voltage between any two terminals of any device over all rows, and that device."""
    worst, where = -1.0, None
    for name, terminals in devices.items():
        try:
            waves = [np.zeros(1) if net == "0" else np.asarray(nodes[net], float) for net in terminals]
        except KeyError as error:
            raise measure.MeasureError(f"{name}: no voltage for net {error.args[0]}")
        for first in range(4):
            for second in range(first + 1, 4):
                value = float(np.max(np.abs(waves[first] - waves[second])))
                if value > worst:
                    worst, where = value, name
    if where is None:
        raise measure.MeasureError("no devices")
    return worst, where


def deck_vmax(deck, folder):
    ports, written = deck_nets(Path(deck).read_text())
    return mos_vmax(node_table(Path(folder) / "mos_nets.dat", written), core_devices(ports))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        value, device = deck_vmax(argv[1], folder)
    except (measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"mos_vmax_v = {value:.6g}")
    print(f"worst lv MOS: {device}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
