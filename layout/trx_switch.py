import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block

# DEVICES
FINGERS = 46                  # xmsw, 5 um each, l = 0.13 um
FINGER_W = 5
GATE_L = 0.13
PITCH = 0.51                  # the PCell's finger pitch at l = 0.13 um
GATE_R = [("xrg", 0.5, 20)]   # sw_on to gate, in series: name, w, l
GATE_PD = (0.5, 25.7, 9)      # xrgd, gate to ground: w, l, bends
CANT = 8.8                    # ant capacitor side
CRX = 2.42                    # rx capacitor side
DRAIN_STRAPS = [2.5]          # Metal2 across the drains

block = Block("trx_switch")
width = FINGERS * PITCH + 0.3
top = FINGER_W + 0.18

# SWITCH
block.place("nmos", {"w": f"{FINGERS * FINGER_W}u", "l": f"{GATE_L}u", "ng": FINGERS}, 0, 0)

# Source bars run down to the substrate tap, so the tap also holds the sources.
block.place("ptap1", {"w": f"{width + 1}u", "l": "0.78u"}, -0.5, -1.8)
for bar in range(0, FINGERS + 1, 2):
    x = 0.15 + bar * PITCH
    block.rect("Metal1", x - 0.08, -1.4, x + 0.08, 0)

for y in DRAIN_STRAPS:
    for bar in range(1, FINGERS, 2):
        block.via(0.15 + bar * PITCH, y, "Metal1", "Metal2")
    block.hwire("Metal2", 0.4, width + 1.1, y, 0.6)
block.vwire("Metal2", width + 0.8, DRAIN_STRAPS[0] - 0.3, DRAIN_STRAPS[-1] + 0.3, 0.6)

# GATE FEED
# Poly joins the gate tops and Metal1 runs over it with a contact above every finger, so
# the far fingers see the same gate resistance as the near ones.
block.rect("GatPoly", 0.24, top, 0.44 + (FINGERS - 1) * PITCH + GATE_L, top + 0.38)
for finger in range(FINGERS):
    x = 0.34 + finger * PITCH + GATE_L / 2
    block.rect("Cont", x - 0.08, top + 0.11, x + 0.08, top + 0.27)
block.rect("Metal1", 0.2, top + 0.06, 0.34 + (FINGERS - 1) * PITCH + GATE_L + 0.14, top + 0.32)

# The resistors are stacked above the gate bar and joined end to end, alternately on the
# left and on the right, so each link is a straight Metal1 riser.
x0 = width - 2
y = top + 1.6
block.rect("Metal1", x0 + 0.13, top + 0.06, x0 + 0.43, y + 0.48)
for index, (name, w, l) in enumerate(GATE_R):
    ry = y + 2 * index
    if index % 2:
        x0 = x0 - GATE_R[index - 1][2] + l
        link = x0 - l - 0.28
    else:
        link = x0 + 0.28
    if index:
        block.rect("Metal1", link - 0.15, ry - 2 + 0.02, link + 0.15, ry + w - 0.02)
    block.place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x0, ry, 90)
if len(GATE_R) % 2:
    port = x0 - GATE_R[-1][2] - 0.28
    block.rect("Metal1", port - 1.5, ry + 0.02, port + 0.15, ry + w - 0.02)
    block.label("Metal1", port - 1.3, ry + w / 2, "sw_on")
else:
    port = x0 + 0.28
    block.rect("Metal1", port - 0.15, ry + 0.02, port + 1.5, ry + w - 0.02)
    block.label("Metal1", port + 1.3, ry + w / 2, "sw_on")

# GATE PULL-DOWN
# Turned on its side left of the switch, so its two pins face the ground bar and the
# gate bar on the same edge.
pd_w, pd_l, pd_bends = GATE_PD
pd_x, pd_y = -2.0, -1.7
block.place("rppd", {"w": f"{pd_w}u", "l": f"{pd_l}u", "b": pd_bends}, pd_x, pd_y, 90)
block.rect("Metal1", pd_x + 0.13, pd_y + 6.14, pd_x + 0.48, top + 0.32)
block.rect("Metal1", pd_x + 0.13, top + 0.06, 0.3, top + 0.32)

# CAPACITORS
rx_x = width + 3.5
ant_x = rx_x + CRX + 3
block.place("cmim", {"w": f"{CRX}u", "l": f"{CRX}u"}, rx_x, 1.3)
block.place("cmim", {"w": f"{CANT}u", "l": f"{CANT}u"}, ant_x, 0)
block.via(width + 1.6, 2.5, "Metal2", "TopMetal1", 2, 2)
block.rect("Metal2", width + 0.5, 1.9, width + 2.2, 3.1)
block.hwire("TopMetal1", width + 1.6, rx_x + 1.2, 2.5, 1.7)
block.label("TopMetal1", rx_x + 1.2, 2.5, "rx")
block.label("TopMetal1", ant_x + CANT / 2, CANT / 2, "ant")

# Bottom plates reach the tap's Metal1 through stacks.
for x in (rx_x + 1.2, ant_x + 1.5):
    block.rect("Metal5", x - 0.75, -1.6, x + 0.75, 1)
    block.via(x, -1.3, "Metal1", "Metal5", 2, 2)
block.hwire("Metal1", pd_x + 0.13, ant_x + 2.5, -1.41, 0.6)
block.label("Metal1", -0.3, -1.41, "gnd")

block.save()
