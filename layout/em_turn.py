import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block

# The EM flow's check: one square TopMetal2 turn against the modified Wheeler
# expression, and the same leads shorted where they meet the turn, whose inductance is
# taken off the turn's.
OUTER = 200         # outer side of the turn
WIDTH = 10
GAP = 10            # gap for the leads, also their spacing
RING = 10
MARGIN = 30         # turn to ring


def draw(name, shorted):
    block = Block(name)
    half = OUTER / 2
    low = -half - MARGIN - RING
    block.ring(low, low, half + MARGIN + RING, half + MARGIN + RING, RING)

    # turn, open at the bottom centre
    left = [(-GAP / 2, -half + WIDTH / 2), (-half + WIDTH / 2, -half + WIDTH / 2), (-half + WIDTH / 2, half - WIDTH / 2),
            (0, half - WIDTH / 2)]
    if not shorted:
        block.path("TopMetal2", left, WIDTH)
        block.path("TopMetal2", [(-x, y) for x, y in left], WIDTH)

    # leads, one to a port and one through the stack to the ring
    for x, name_ in ((-(GAP + WIDTH) / 2, "a"), ((GAP + WIDTH) / 2, None)):
        block.vwire("TopMetal2", x, low, -half + WIDTH, WIDTH)
        if name_:
            block.port("TopMetal2", x - WIDTH / 2, low, x + WIDTH / 2, low + RING, name_)
        else:
            block.via(x, low + RING / 2, "Metal1", "TopMetal1", 4, 4)
            block.rect("TopVia2", x - 2, low + RING / 2 - 2, x - 1.1, low + RING / 2 - 1.1)
            block.rect("TopVia2", x + 1.1, low + RING / 2 + 1.1, x + 2, low + RING / 2 + 2)
            block.rect("TopMetal1", x - 3, low + 1, x + 3, low + RING - 1)
    if shorted:
        block.hwire("TopMetal2", -(GAP + WIDTH) / 2, (GAP + WIDTH) / 2, -half + WIDTH / 2, WIDTH)
    block.save()


draw("em_turn", False)
draw("em_turn_short", True)
