"""Column names of a deck's wrdata files, and the lv MOS terminal nets of the core.

Every bench of unapa28_core saves each lv MOS terminal net of the core, so that its post
script can print the largest terminal-to-terminal voltage. The nets are held in the
ngspice variable mos_nets, set in build/mos_nets.spice, which each such deck includes and
`make` writes with `python3 benches/mos_nets.py --write build/mos_nets.spice`. Reading a
deck's columns fails when that file is missing or its nets differ from the present cells.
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

# GENERATED NET LIST
GENERATED = "build/mos_nets.spice"
INCLUDE = f'.include "$ROOT/{GENERATED}"'
VARIABLE = "mos_nets"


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


def wrdata_columns(deck, name, root=ROOT):
    """The vectors that the deck's wrdata command writes into the file name, in order."""
    for card in _cards(deck):
        words = card.split()
        if words[0].lower() == "wrdata" and len(words) > 2 and words[1] == name:
            columns = []
            for word in words[2:]:
                columns += saved_nets(deck, root) if word == f"${VARIABLE}" else [word]
            return columns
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
                raise measure.MeasureError(f"the data lacks v({net}) of {device}; run make to write {GENERATED} anew")
        for i in range(4):
            for j in range(i + 1, 4):
                peak = float(np.max(np.abs(np.asarray(values[i]) - np.asarray(values[j]))))
                if peak > worst:
                    worst, where = peak, device
    return worst, where


def vectors(deck, root=ROOT):
    nets = sorted({net for _, nets in mos_terminals(deck, root=root) for net in nets if net != "0"})
    return [f"v({net})" for net in nets]


def users(root=ROOT):
    """The decks in benches/ that include the generated list."""
    return sorted(path for path in (root / "benches").glob("*.sp")
                  if any(card.lower() == INCLUDE.lower() for card in _cards(path)))


def list_text(wanted):
    lines = [f"set {VARIABLE} = ("] + ["+ " + " ".join(wanted[i:i + 6]) for i in range(0, len(wanted), 6)] + ["+ )"]
    command = f"python3 benches/mos_nets.py --write {GENERATED}"
    return "\n".join([f"* written by {command} from the cells", ".control", *lines, ".endc", ""])


def write(path, root=ROOT):
    """Writes the list of the decks that include it. They must place the core alike."""
    decks = users(root)
    if not decks:
        raise measure.MeasureError(f"no deck in {root / 'benches'} has the line {INCLUDE}")
    lists = {deck.name: vectors(deck, root) for deck in decks}
    wanted = lists[decks[0].name]
    if differ := [name for name, nets in lists.items() if nets != wanted]:
        raise measure.MeasureError(f"{', '.join(differ)} give other lv MOS nets than {decks[0].name}")
    Path(path).write_text(list_text(wanted))


def saved_nets(deck, root=ROOT):
    """The nets of the generated list, which must be those of the present cells for this deck."""
    if not any(card.lower() == INCLUDE.lower() for card in _cards(deck)):
        raise measure.MeasureError(f"{deck} uses ${VARIABLE} but lacks the line {INCLUDE}")
    path = root / GENERATED
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing; run make")
    found = [card.split() for card in _cards(path) if card.split()[:2] == ["set", VARIABLE]]
    if len(found) != 1 or found[0][2:4] != ["=", "("] or found[0][-1] != ")":
        raise measure.MeasureError(f"{path} does not set {VARIABLE} once as a list")
    saved = found[0][4:-1]
    wanted = vectors(deck, root)
    if saved != wanted:
        lacking = " ".join(sorted(set(wanted) - set(saved))[:3]) or "none"
        extra = " ".join(sorted(set(saved) - set(wanted))[:3]) or "none"
        raise measure.MeasureError(f"{path} is stale for {Path(deck).name}: {len(saved)} nets where the cells give "
                                   f"{len(wanted)}, lacking {lacking}, extra {extra}; run make")
    return saved


def mos_vmax_file(data_path, deck):
    """Largest lv MOS terminal voltage in a wrdata file of MOS nets."""
    _, waves = load(data_path, deck)
    return mos_vmax(waves, mos_terminals(deck))


def main(argv):
    if len(argv) == 3 and argv[1] == "--write":
        try:
            write(Path(argv[2]))
        except measure.MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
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
    print("usage: python3 benches/mos_nets.py --write FILE | --vmax DECK FILE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
