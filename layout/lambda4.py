import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import GRID, Block, snap

RADIUS = 62.5       # centre-line apothem of the octagonal turn, sets L
WIDTH = 10          # TopMetal2 turn and leads
GAP = 12            # between the two leads, keeps the port boxes apart
CLEARANCE = 25      # turn to ring
RING = 10           # Metal1 ring width
TAN = 0.414213562   # tan(22.5 deg), half side over apothem of a regular octagon

block = Block("lambda4")
outer, inner = RADIUS + WIDTH / 2, RADIUS - WIDTH / 2
side_out, side_in = snap(outer * TAN, GRID), snap(inner * TAN, GRID)
edge = outer + CLEARANCE + RING
g = GAP / 2

# TURN AND LEADS
# One polygon: the octagon open at the bottom centre, with both leads running down over
# the ring. The leads stay on the flat bottom side, so no vertex falls on a diagonal.
if g + WIDTH > side_in - 1:
    raise RuntimeError("lambda4: the leads do not fit on the turn's bottom side")
turn = [
    (-g, -edge), (-g, -inner), (-side_in, -inner), (-inner, -side_in), (-inner, side_in),
    (-side_in, inner), (side_in, inner), (inner, side_in), (inner, -side_in), (side_in, -inner),
    (g, -inner), (g, -edge), (g + WIDTH, -edge), (g + WIDTH, -outer), (side_out, -outer),
    (outer, -side_out), (outer, side_out), (side_out, outer), (-side_out, outer),
    (-outer, side_out), (-outer, -side_out), (-side_out, -outer), (-g - WIDTH, -outer),
    (-g - WIDTH, -edge),
]
block.polygon("TopMetal2", turn)

# RING AND PORTS
block.ring(-edge, -edge, edge, edge, RING)
block.port("TopMetal2", -g - WIDTH, -edge, -g, -edge + RING, "ant")
block.port("TopMetal2", g, -edge, g + WIDTH, -edge + RING, "rxo")

block.save()
