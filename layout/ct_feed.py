import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block

TURNS = 3           # square turns on TopMetal2
OUTER = 62          # centre-line half side of the outer turn, sets L
WIDTH = 10          # TopMetal2 winding, TopMetal1 cross-under and leads
SPACE = 6           # between turns, above the 5 um that TM2.bR asks of wide lines
GAP = 12            # between the two leads, keeps the port boxes apart
CLEARANCE = 25      # winding to ring
RING = 10           # Metal1 ring width
VIA = 0.9           # TopVia2 side
VIA_PITCH = 1.96    # TopVia2 side plus its 1.06 um space
VIA_ENCLOSURE = 0.5


def via_array(x, y, size):
    """TopVia2 array centred in a size by size overlap of TopMetal1 and TopMetal2."""
    count = int((size - 2 * VIA_ENCLOSURE + VIA_PITCH - VIA) // VIA_PITCH)
    start = -((count - 1) * VIA_PITCH + VIA) / 2
    for column in range(count):
        for row in range(count):
            x1, y1 = x + start + column * VIA_PITCH, y + start + row * VIA_PITCH
            block.rect("TopVia2", x1, y1, x1 + VIA, y1 + VIA)


block = Block("ct_feed")
pitch = WIDTH + SPACE
half = [OUTER - turn * pitch for turn in range(TURNS + 1)]
edge = OUTER + WIDTH / 2 + CLEARANCE + RING
vcc_x = (GAP + WIDTH) / 2
ct_x = -vcc_x
if ct_x - WIDTH / 2 < -half[TURNS - 1] + WIDTH / 2 + SPACE or half[TURNS] < 0:
    raise RuntimeError("ct_feed: no room inside the last turn for the cross-under")

# SPIRAL
# vcc enters at the outer turn, so the end with the most capacitance sits at AC ground,
# and the winding turns inwards to the ct end inside the last turn.
spiral = [(vcc_x, -edge), (vcc_x, -half[0])]
for turn in range(TURNS):
    outer, inner = half[turn], half[turn + 1]
    spiral += [(outer, -outer), (outer, outer), (-outer, outer), (-outer, -inner)]
spiral.append((ct_x + WIDTH / 2, -half[TURNS]))
block.path("TopMetal2", spiral, WIDTH)

# CROSS-UNDER
# The inner end comes out on TopMetal1 under the two inner turns' bottom sides and goes
# back up to TopMetal2 level with the outer turn, where that turn has not yet begun.
exit_y = -half[0]
block.vwire("TopMetal1", ct_x, exit_y - WIDTH / 2, -half[TURNS] + WIDTH / 2, WIDTH)
via_array(ct_x, -half[TURNS], WIDTH)
via_array(ct_x, exit_y, WIDTH)
block.vwire("TopMetal2", ct_x, -edge, exit_y + WIDTH / 2, WIDTH)

# RING AND PORTS
block.ring(-edge, -edge, edge, edge, RING)
block.port("TopMetal2", ct_x - WIDTH / 2, -edge, ct_x + WIDTH / 2, -edge + RING, "ct")
block.port("TopMetal2", vcc_x - WIDTH / 2, -edge, vcc_x + WIDTH / 2, -edge + RING, "vcc")

block.save()
