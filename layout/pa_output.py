import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Channel

# DEVICES
UNITS = 12                    # CE and cascode units a side
REPLICA_AFTER = [6, 12]       # a replica column follows these units, counted from the edge
PITCH = 14                    # column pitch
RE = {"w": "2u", "l": "2u", "b": 0}      # emitter resistor of every unit and replica
CE = 25                       # emitter capacitor side
CN = 2.6                      # neutralisation capacitor side
CCAS = 30                     # vcas decoupling side
CASCODE_Y = 12

# BUSES, Metal3: y, width
BUSES = {
    "isense": (19.5, 0.6), "c_p": (17, 2), "c_n": (17, 2),
    "vcas": (7.2, 0.8), "m_p": (5.2, 1), "m_n": (5.2, 1),
    "b_p": (-4.6, 1), "b_n": (-4.6, 1), "vb": (-6, 0.6),
    "e_p": (-12, 1.2), "e_n": (-12, 1.2), "gnd": (-13.6, 0.6),
}
PORTS = ["b_p", "b_n", "e_p", "e_n", "c_p", "c_n", "vb", "vcas", "isense", "gnd"]
CAP_ROWS = [-16.6 - CE, -19.6 - 2 * CE]    # lower edge of each row of emitter capacitors

block = Block("pa_output")
bus = Channel(block, BUSES)


def hbt(x, y):
    block.place("npn13G2", {"Nx": 1}, x, y)


def unit(x, side, replica, s):
    """One column: CE at the bottom, cascode above, emitter resistor below."""
    hbt(x, 0)
    hbt(x, CASCODE_Y)

    # CE base and collector
    block.rect("Metal1", x - 1.75 * s, -1.26, x - 0.9 * s, -1.02)
    bus.reach("vb" if replica else "b_" + side, x - 1.6 * s, -1.14, "Metal1")
    block.rect("Metal1", x + 0.9 * s, 1.01, x + 1.75 * s, 1.25)
    block.via(x + 1.6 * s, 1.13, "Metal1", "Metal2")
    block.vwire("Metal2", x + 1.6 * s, 1.13, CASCODE_Y - 0.2, 0.3)
    block.rect("Metal2", x - 0.2 * s, CASCODE_Y - 0.8, x + 1.75 * s, CASCODE_Y - 0.2)
    if not replica:
        block.via(x + 1.6 * s, BUSES["m_" + side][0], "Metal2", "Metal3")
        bus.extend("m_" + side, x + 1.6 * s)

    # Cascode base and collector
    block.rect("Metal1", x - 1.75 * s, CASCODE_Y - 1.26, x - 0.9 * s, CASCODE_Y - 1.02)
    bus.reach("vcas", x - 1.6 * s, CASCODE_Y - 1.14, "Metal1")
    block.rect("Metal1", x + 0.9 * s, CASCODE_Y + 1.01, x + 1.75 * s, CASCODE_Y + 1.25)
    bus.reach("isense" if replica else "c_" + side, x + 1.6 * s, CASCODE_Y + 1.13, "Metal1")

    # Emitter resistor, fed by the emitter riser
    block.place("rppd", RE, x - 1, -10.18)
    block.vwire("Metal2", x, -7.9, 0, 0.3)
    block.via(x, -7.9, "Metal1", "Metal2")
    bus.reach("gnd" if replica else "e_" + side, x, -10.46, "Metal1")


def capacitor_pair(center, side, s):
    """The emitter capacitors of two neighbouring units, one above the other."""
    near, far = center - 7 * s, center + 7 * s
    for y in CAP_ROWS:
        block.place("cmim", {"w": f"{CE}u", "l": f"{CE}u"}, center - CE / 2, y)
    block.rect("TopMetal1", center - 4, CAP_ROWS[1] + CE - 0.9, center + 4, CAP_ROWS[0] + 0.9)
    block.rect("TopMetal1", center - 4, CAP_ROWS[0] + CE - 1.5, center + 4, BUSES["e_" + side][0])
    for dx in (-3, 3):
        block.via(center + dx, BUSES["e_" + side][0], "Metal3", "TopMetal1", 2, 2)
        bus.extend("e_" + side, center + dx)

    # Bottom plates go up on Metal5 to the emitter risers. The far unit's plate is in
    # the lower row and goes up through the gap beside the upper row.
    top = CAP_ROWS[0] + CE + 0.6
    for x in (near, far):
        block.via(x, -7, "Metal2", "Metal5", 2, 2)
    block.vwire("Metal5", near, top - 0.5, -7, 1)
    gap = center + 14 * s
    block.vwire("Metal5", far, -15.3, -7, 1)
    block.hwire("Metal5", far - 0.5 * s, gap + 0.5 * s, -14.8, 1)
    block.vwire("Metal5", gap, CAP_ROWS[1] + CE + 0.1, -14.3, 0.5)
    block.hwire("Metal5", gap + 0.25 * s, center + (CE / 2 - 0.5) * s, CAP_ROWS[1] + CE + 0.6, 1)


# UNIT ARRAY
# Each half is the mirror of the other. Columns count from the centre outwards, and the
# replicas sit among the units so that they share the array's temperature.
for side, s in (("p", -1), ("n", 1)):
    columns = []
    for index in range(1, UNITS + 1):
        columns.append(False)
        if index in REPLICA_AFTER:
            columns.append(True)
    columns.reverse()
    x_of = {}
    for position, replica in enumerate(columns):
        x = s * PITCH * (position + 1)
        x_of[position] = x
        unit(x, side, replica, -s)
        if replica:
            block.place("ptap1", {}, x - 2.5 * s - 0.39, BUSES["gnd"][0] - 0.39)
            block.via(x - 2.5 * s, BUSES["gnd"][0], "Metal1", "Metal3", 2, 2)
            bus.extend("gnd", x - 2.5 * s)
    stage = [x_of[p] for p, replica in enumerate(columns) if not replica]
    for near, far in zip(stage[1::2], stage[0::2]):
        capacitor_pair((near + far) / 2, side, -s)

# NEUTRALISATION
# cnp sits left and cnn right, and each bottom plate crosses to the other half's m bus.
# The two crossings are mirror images, cnp's on Metal5 and cnn's on Metal4.
cross_y = 6.6
for name, side, other, s, layer in (("xcnp", "p", "n", -1, "Metal5"), ("xcnn", "n", "p", 1, "Metal4")):
    x = 3.5 * s
    block.place("cmim", {"w": f"{CN}u", "l": f"{CN}u"}, x - CN / 2, -1)
    block.vwire("TopMetal1", x, BUSES["b_" + side][0], 0, 1.7)
    block.via(x, BUSES["b_" + side][0], "Metal3", "TopMetal1", 2, 2)
    bus.extend("b_" + side, x)
    if layer == "Metal4":
        block.via(x, 1.2, "Metal4", "Metal5", 2, 2)
    block.vwire(layer, x, 1.2, cross_y + 0.4, 0.8)
    block.hwire(layer, x, -2 * s, cross_y, 0.8)
    block.vwire(layer, -2 * s, BUSES["m_" + other][0], cross_y + 0.4, 0.8)
    block.via(-2 * s, BUSES["m_" + other][0], "Metal3", layer, 2, 2)
    bus.extend("m_" + other, -2 * s)

# VCAS DECOUPLING
# It sits between the two halves under the emitter capacitors, fed from the vcas bus by
# a Metal2 riser through the gap that the buses leave at the centre.
cas_y = CAP_ROWS[0] + CE - CCAS
block.place("cmim", {"w": f"{CCAS}u", "l": f"{CCAS}u"}, -CCAS / 2, cas_y)
block.via(0, BUSES["vcas"][0], "Metal2", "Metal3")
block.vwire("Metal2", 0, -10, BUSES["vcas"][0], 0.3)
block.via(0, -10, "Metal2", "TopMetal1", 2, 2)
block.vwire("TopMetal1", 0, cas_y + CCAS - 1, -10, 1.7)
block.vwire("Metal5", 10, cas_y + CCAS, BUSES["gnd"][0], 1)
block.via(10, BUSES["gnd"][0], "Metal3", "Metal5", 2, 2)
for x in (-6, 6):
    block.place("ptap1", {}, x - 0.39, BUSES["gnd"][0] - 0.39)
    block.via(x, BUSES["gnd"][0], "Metal1", "Metal3", 2, 2)
bus.extend("gnd", 10)

bus.finish(PORTS)
block.save()
