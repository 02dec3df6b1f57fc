"""Column names of a deck's wrdata files, and the lv MOS terminal nets of the core.

Every bench of unapa28_core saves each lv MOS terminal net of the core, so that its post
script can print the largest terminal-to-terminal voltage. The save and wrdata commands
for them sit between marker comments in each deck, and
`python3 benches/mos_nets.py --update DECK...` writes them anew from the present cells.
`python3 benches/mos_nets.py --vmax DECK FILE` prints the figure from a run folder's file.
A net missing from the data fails.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)


def _cards(path):
    """Lines of a SPICE file with continuations joined and comments removed."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    cards = []
    for line in text.split("\n"):
        line = re.sub(r"(\s;|\s\$\s).*", "", line).strip()
        if line and not line.startswith("*"):
            cards.append(line)
    return cards


def _subckts(path):
    """{name: (ports, [instance words])} of the subcircuits in a file."""
    found, current = {}, None
    for card in _cards(path):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current and head[0] == "x":
            found[current][1].append([w.lower() for w in words if "=" not in w])
    return found


def wrdata_columns(deck, name):
    """The vectors that the deck's wrdata command writes into the file name, in order."""
    for card in _cards(deck):
        words = card.split()
        if words[0].lower() == "wrdata" and len(words) > 2 and words[1] == name:
            return words[2:]
    raise measure.MeasureError(f"{deck} writes no wrdata file {name}")


def load(data_path, deck):
    """The wrdata file as (scale, {vector: values}) after set wr_singlescale."""
    columns = wrdata_columns(deck, Path(data_path).name)
    data = measure.read_wrdata(data_path, columns=1 + len(columns))
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise measure.MeasureError(f"{data_path}: the scale is not increasing")
    return scale, {column.lower(): data[:, i + 1] for i, column in enumerate(columns)}


def mos_terminals(deck, core="unapa28_core", root=ROOT):
    """[(device, [drain, gate, source, bulk])] as ngspice vectors of the deck, "0" for ground."""
    top = _subckts(root / "cells" / "unapa28.spice")
    ports, instances = top[core]
    placed = [words for words in (card.split() for card in _cards(deck))
              if words[0].lower().startswith("x") and words[-1].lower() == core]
    if len(placed) != 1:
        raise measure.MeasureError(f"{deck} must place {core} once")
    outer = placed[0][0].lower()
    mapping = dict(zip(ports, (word.lower() for word in placed[0][1:-1])))

    def core_net(net):
        net = mapping.get(net, f"{outer}.{net}")
        return "0" if net in ("0", "gnd") else net

    found = []
    for words in instances:
        name, nodes, cell = words[0], words[1:-1], words[-1]
        path = root / "cells" / f"{cell}.spice"
        if not path.is_file():
            continue
        inner = _subckts(path)
        if cell not in inner:
            raise measure.MeasureError(f"{path.name} has no .subckt {cell}")
        cell_ports, devices = inner[cell]
        if len(cell_ports) != len(nodes):
            raise measure.MeasureError(f"{name}: {len(nodes)} nets for the {len(cell_ports)} ports of {cell}")
        local = dict(zip(cell_ports, nodes))
        for device in devices:
            if MOS.match(device[-1]):
                nets = [core_net(local[n]) if n in local else f"{outer}.{name}.{n}" for n in device[1:5]]
                found.append((f"{outer}.{name}.{device[0]}", nets))
    return found


def mos_vmax(waves, terminals):
    """Largest voltage between any two terminals of any MOS device, and that device."""
    worst, where = 0.0, ""
    for device, nets in terminals:
        values = []
        for net in nets:
            if net == "0":
                values.append(0.0)
            elif f"v({net})" in waves:
                values.append(waves[f"v({net})"])
            else:
                raise measure.MeasureError(f"the data lacks v({net}) of {device}; rerun benches/mos_nets.py --update on the deck")
        for i in range(4):
            for j in range(i + 1, 4):
                peak = float(np.max(np.abs(np.asarray(values[i]) - np.asarray(values[j]))))
                if peak > worst:
                    worst, where = peak, device
    return worst, where


BEGIN = "* lv MOS nets, written by benches/mos_nets.py --update"
END = "* end of lv MOS nets"


def vectors(deck):
    nets = sorted({net for _, nets in mos_terminals(deck) for net in nets if net != "0"})
    return [f"v({net})" for net in nets]


def update(deck):
    """Write the commands between each pair of markers anew, keeping their verb and file."""
    lines = Path(deck).read_text().split("\n")
    wanted = vectors(deck)
    out, index = [], 0
    while index < len(lines):
        out.append(lines[index])
        if lines[index].strip() == BEGIN:
            end = lines.index(END, index + 1)
            verb = lines[index + 1].split()
            head = verb[:2] if verb[0].lower() == "wrdata" else verb[:1]
            words = head + wanted
            out += [" ".join(words[:8])] + ["+ " + " ".join(words[i:i + 6]) for i in range(8, len(words), 6)]
            index = end
            continue
        index += 1
    Path(deck).write_text("\n".join(out))


def mos_vmax_file(data_path, deck):
    """Largest lv MOS terminal voltage in a wrdata file of MOS nets."""
    _, waves = load(data_path, deck)
    return mos_vmax(waves, mos_terminals(deck))


def main(argv):
    if len(argv) >= 3 and argv[1] == "--update":
        for name in argv[2:]:
            update(Path(name))
        return 0
    if len(argv) == 4 and argv[1] == "--vmax":
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        try:
            value, device = mos_vmax_file(folder / argv[3], Path(argv[2]))
        except (measure.MeasureError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"mos_vmax_v = {value:.6g}")
        print(f"worst lv MOS: {device}", file=sys.stderr)
        return 0
    print("usage: python3 benches/mos_nets.py --update DECK... | --vmax DECK FILE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
