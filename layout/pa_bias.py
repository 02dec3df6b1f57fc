import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Channel

# DEVICES
# Each entry gives x and the nets in pin order, and the passives also their size.
HBT = {
    "xqref": (4, "iin qb eref"),      # C B E
    "xqh": (12, "vcc iin vb"),        # beside the reference
    "xqkd": (31, "iin iin kc"),
    "xqk": (39, "kc kb gnd"),
}
RPPD = {
    "xrref": ({"w": 2, "l": 15.7, "b": 0}, 17.5, "eref gnd"),   # bottom pin, top pin
    "xrb": ({"w": 1, "l": 20, "b": 0}, 22, "qb vb"),
    "xrpd": ({"w": 1, "l": 10.2, "b": 0}, 26, "gnd vb"),
    "xrkb": ({"w": 0.5, "l": 38.5, "b": 9}, 44.5, "kb vcc"),   # both pins at the bottom
    "xrgk": ({"w": 0.5, "l": 38, "b": 0}, 54, "gk en"),
    "xrgk2": ({"w": 0.5, "l": 38.5, "b": 9}, 57, "gk gnd"),
}
NMOS = {"xmk": ({"w": 1, "l": 0.5, "ng": 1}, 68, "kb gk gnd")}   # D G S
CMIM = {
    "xcvb": (60, 0, "vb gnd"),        # side, x, top and bottom plate
    "xcc": (20, 66, "iin gnd"),
}
PORTS = ["iin", "en", "vb", "vcc", "gnd"]
TRACKS = ["gnd", "vcc", "en", "gk", "kb", "kc", "eref", "qb", "iin", "vb"]

block = Block("pa_bias")
channel = Channel(block, TRACKS, y0=42, pitch=1.5)

# HBT
for name, (x, nets) in HBT.items():
    collector, base, emitter = nets.split()
    block.place("npn13G2", {"Nx": 1}, x, 0)
    block.rect("Metal1", x + 0.9, 1.01, x + 1.75, 1.25)
    channel.reach(collector, x + 1.6, 1.13, "Metal1")
    block.rect("Metal1", x - 1.75, -1.26, x - 0.9, -1.02)
    channel.reach(base, x - 1.6, -1.14, "Metal1")
    channel.reach(emitter, x, 0)

# RESISTORS
for name, (size, x, nets) in RPPD.items():
    first, second = nets.split()
    w, l, bends = size["w"], size["l"], size["b"]
    block.place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": bends}, x, 0)
    if bends:
        channel.reach(first, x + w / 2, -0.305, "Metal1")
        channel.reach(second, x + 6.37, -0.33, "Metal1")
    else:
        block.rect("Metal1", x - 0.9, -0.43, x + 0.02, -0.13)
        channel.reach(first, x - 0.75, -0.28, "Metal1")
        channel.reach(second, x + w / 2, l + 0.28, "Metal1")

# MOS AND SUBSTRATE TAPS
for name, (size, x, nets) in NMOS.items():
    drain, gate, source = nets.split()
    w, l = size["w"], size["l"]
    block.place("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": size["ng"]}, x, 0)
    gate_x = x + 0.34 + l / 2
    block.rect("GatPoly", x + 0.34, w, x + 0.34 + l, w + 0.75)
    block.rect("Cont", gate_x - 0.08, w + 0.47, gate_x + 0.08, w + 0.63)
    block.rect("Metal1", gate_x - 0.15, w + 0.39, gate_x + 0.15, w + 0.71)
    channel.reach(gate, gate_x, w + 0.55, "Metal1")
    block.rect("Metal1", x + 0.95, 0.35, x + 1.9, 0.65)
    channel.reach(drain, x + 1.75, 0.5, "Metal1")
    block.place("ptap1", {}, x - 1.9, 0.11)
    block.rect("Metal1", x - 1.4, 0.35, x + 0.23, 0.65)
    channel.reach(source, x - 1.51, 0.5, "Metal1")
block.place("ptap1", {}, -1.5, -0.39)
channel.reach("gnd", -1.11, 0, "Metal1")

# CAPACITORS
cap_y = max(channel.track.values()) + 5
for name, (size, x, nets) in CMIM.items():
    top, bottom = nets.split()
    block.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, cap_y)
    channel.drop(top, x + size / 2, cap_y + 1, "TopMetal1", 3)
    channel.drop(bottom, x + 2, cap_y, "Metal5", 2)

channel.finish(PORTS)
block.save()
