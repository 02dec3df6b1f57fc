import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from draw import Block, Channel, box, vias

# DEVICES
COLUMNS = 14                  # CE and cascode columns a side, replicas included
REPLICAS = [3, 10]            # replica columns, counted from the axis
PITCH = 8                     # column pitch
SIDE = 71                     # from the axis to the centre of a side, clear of the vcas MIM
RE = {"w": "2u", "l": "2u", "b": 0}      # emitter resistor of every unit and replica
CE = 25                       # emitter capacitor side
CN = 2.6                      # neutralisation capacitor side
CCAS = 30                     # vcas decoupling side
CASCODE_Y = 12

# EMITTER CAPACITORS
# Four columns of three a side under the units. Each unit's bottom plate is fed by its own
# Metal4 riser, which lands on a Metal5 tab above the plate so that no Via4 sits under
# the MIM.
CAP_COLUMNS = 4
CAP_ROWS = 3
CAP_PITCH = 27.2
CAP_ROW_PITCH = 28
CAP_TOP = -17                 # upper edge of the first row's MIM
INSET = 0.53                  # TopMetal1 inside the MIM
RISER = 3                     # riser offset from its column
RISER_WIDTH = 1.2

# THICK METAL: y range of each bus
COLLECTOR = (13.6, 17.6)      # TopMetal2 over the cascode collectors
COLLECTOR_TAP = 14.6
EMITTER = (CAP_TOP - INSET, -13)          # TopMetal1 over the emitter resistor taps
EMITTER_TAP = -14.2
CAP_BOTTOM = CAP_TOP - (CAP_ROWS - 1) * CAP_ROW_PITCH - CE
FOOT = (CAP_BOTTOM + INSET - 6, CAP_BOTTOM + INSET)      # TopMetal1 and TopMetal2 under the capacitors
C_TERMINAL = 10               # balun_out's primary leads
E_TERMINAL = 20               # le_line's leads
TERMINAL_REACH = 8.5          # from a bus to the cell edge
PIN_DEPTH = 3

# BUSES, Metal3: y, width
BUSES = {
    "isense": (19.5, 0.6),
    "vcas": (7.2, 0.8), "m_p": (5.2, 1), "m_n": (5.2, 1),
    "b_p": (-4.6, 1), "b_n": (-4.6, 1), "vb": (-6, 0.6),
    "gnd": (-11.8, 0.6),
}
PORTS = ["b_p", "b_n", "vb", "vcas", "isense", "gnd"]

block = Block("pa_output")
bus = Channel(block, BUSES)


def hbt(x, y):
    block.place("npn13G2", {"Nx": 1}, x, y)


def thick(area, s):
    """TopMetal1 and TopMetal2 over one area, joined by TopVia2."""
    area = area.merged()
    for layer in ("TopMetal1", "TopMetal2"):
        block.top.shapes(block.layer(layer)).insert(area)

    # The cut grid starts at the area's left edge, so the p side takes the n side's
    # cuts mirrored to stay an exact mirror image.
    mirror = pya.Trans(pya.Trans.M90)
    cuts = vias(area) if s > 0 else vias(area.transformed(mirror)).transformed(mirror)
    block.top.shapes(block.layer("TopVia2")).insert(cuts)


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
    if replica:
        block.rect("Metal1", x + 0.9 * s, CASCODE_Y + 1.01, x + 1.75 * s, CASCODE_Y + 1.25)
        bus.reach("isense", x + 1.6 * s, CASCODE_Y + 1.13, "Metal1")
    else:
        block.vwire("Metal1", x, CASCODE_Y + 1.01, COLLECTOR_TAP, 1)
        block.via(x, COLLECTOR_TAP, "Metal1", "TopMetal1", 4, 4)
        block.rect("TopVia2", x - 0.45, COLLECTOR_TAP - 0.45, x + 0.45, COLLECTOR_TAP + 0.45)

    # Emitter resistor, fed by the emitter riser
    block.place("rppd", RE, x - 1, -10.18)
    block.vwire("Metal2", x, -7.9, 0, 0.3)
    block.via(x, -7.9, "Metal1", "Metal2")
    if replica:
        bus.reach("gnd", x, -10.46, "Metal1")
    else:
        block.vwire("Metal1", x, -10.46, EMITTER_TAP, 1)
        block.via(x, EMITTER_TAP, "Metal1", "TopMetal1", 2, 2)


def emitter_capacitor(x, riser, row, column_x):
    """The unit's bypass MIM, reached from its emitter riser on Metal4."""
    top = CAP_TOP - row * CAP_ROW_PITCH
    block.place("cmim", {"w": f"{CE}u", "l": f"{CE}u"}, column_x - CE / 2, top - CE)
    landing = top + 1
    block.via(x, -7, "Metal2", "Metal4", 2, 2)
    block.hwire("Metal4", min(x, riser) - RISER_WIDTH / 2, max(x, riser) + RISER_WIDTH / 2, -7, RISER_WIDTH)
    block.vwire("Metal4", riser, landing, -7, RISER_WIDTH)
    block.rect("Metal5", riser - 0.6, top, riser + 0.6, landing + 0.5)
    block.via(riser, landing, "Metal4", "Metal5", 2, 2)


# UNIT ARRAY
# Each half is the mirror of the other. Columns count from the axis outwards, and the
# replicas sit among the units so that they share the array's temperature. The units
# feed the capacitor columns three at a time, from the axis outwards.
for side, s in (("p", -1), ("n", 1)):
    centre = s * SIDE
    stage = []
    for column in range(COLUMNS):
        x = centre + s * (column - (COLUMNS - 1) / 2) * PITCH
        replica = column in REPLICAS
        unit(x, side, replica, -s)
        if replica:
            block.place("ptap1", {}, x - 2.5 * s - 0.39, BUSES["gnd"][0] - 0.39)
            block.via(x - 2.5 * s, BUSES["gnd"][0], "Metal1", "Metal3", 2, 2)
            bus.extend("gnd", x - 2.5 * s)
        else:
            stage.append(x)

    per_column = len(stage) // CAP_COLUMNS
    for index, x in enumerate(stage):
        cap_column, row = divmod(index, per_column)
        column_x = centre + s * (cap_column - (CAP_COLUMNS - 1) / 2) * CAP_PITCH
        riser = min((x - RISER, x + RISER), key=lambda r: abs(r - column_x))
        emitter_capacitor(x, riser, row, column_x)

    # Collector bus and terminal, above the array
    half = (COLUMNS - 1) / 2 * PITCH + 1.5
    edge = COLLECTOR[1] + TERMINAL_REACH
    block.rect("TopMetal2", centre - half, COLLECTOR[0], centre + half, COLLECTOR[1])
    block.rect("TopMetal2", centre - C_TERMINAL / 2, COLLECTOR[0], centre + C_TERMINAL / 2, edge)
    block.port("TopMetal2", centre - C_TERMINAL / 2, edge - PIN_DEPTH, centre + C_TERMINAL / 2, edge, "c_" + side)

    # Emitter bus: a TopMetal1 strip over the resistor taps, one TopMetal1 column over
    # each capacitor column and a foot joining them under the array
    block.rect("TopMetal1", centre - half, EMITTER[0], centre + half, EMITTER[1])
    for cap_column in range(CAP_COLUMNS):
        column_x = centre + (cap_column - (CAP_COLUMNS - 1) / 2) * CAP_PITCH
        block.rect("TopMetal1", column_x - CE / 2 + INSET, FOOT[1], column_x + CE / 2 - INSET, EMITTER[0])
    span = (CAP_COLUMNS * CAP_PITCH - (CAP_PITCH - CE)) / 2 - INSET
    edge = FOOT[0] - TERMINAL_REACH
    thick(box(centre - span, FOOT[0], centre + span, FOOT[1])
          + box(centre - E_TERMINAL / 2, edge, centre + E_TERMINAL / 2, FOOT[1]), s)
    block.port("TopMetal2", centre - E_TERMINAL / 2, edge, centre + E_TERMINAL / 2, edge + PIN_DEPTH, "e_" + side)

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
# It sits on the axis between the two capacitor blocks, fed from the vcas bus by a
# Metal2 riser through the gap that the buses leave at the centre.
cas_y = CAP_TOP - CCAS
block.place("cmim", {"w": f"{CCAS}u", "l": f"{CCAS}u"}, -CCAS / 2, cas_y)
block.via(0, BUSES["vcas"][0], "Metal2", "Metal3")
block.vwire("Metal2", 0, -14.5, BUSES["vcas"][0], 0.3)
block.via(0, -14.5, "Metal2", "TopMetal1", 2, 2)
block.vwire("TopMetal1", 0, cas_y + CCAS - 1, -14.5, 1.7)
for x in (-10, 10):
    block.vwire("Metal5", x, cas_y + CCAS, BUSES["gnd"][0], 1)
    block.via(x, BUSES["gnd"][0], "Metal3", "Metal5", 2, 2)
    bus.extend("gnd", x)
for x in (-6, 6):
    block.place("ptap1", {}, x - 0.39, BUSES["gnd"][0] - 0.39)
    block.via(x, BUSES["gnd"][0], "Metal1", "Metal3", 2, 2)

bus.finish(PORTS)
block.save()
