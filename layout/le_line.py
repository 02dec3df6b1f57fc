import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import GRID, Block, snap

LENGTH = 170        # each line on its centre line, from its lead to the common end, sets L
WIDTH = 20          # TopMetal2 lines and leads
CHAMFER = 12        # 45 degree corner cut of the centre line
GAP = 12            # between the e_p and e_n leads, keeps the port boxes apart
CLEARANCE = 25      # lines to ring
RING = 10           # Metal1 ring width
STACK = {"vn_columns": 40, "vn_rows": 20, "vt1_columns": 20, "vt1_rows": 10,
         "vt2_columns": 9, "vt2_rows": 4}   # about 19 by 8 um, inside the ring and the lead


def mirror(points):
    return [(-x, y) for x, y in reversed(points)]


block = Block("le_line")
g = GAP / 2
lead_x = g + WIDTH / 2
half = snap((LENGTH + lead_x + (4 - 2 * math.sqrt(2)) * CHAMFER) / 4, GRID)
outer, inner = half + WIDTH / 2, half - WIDTH / 2
corner_out = snap(CHAMFER + WIDTH * (1 - 1 / math.sqrt(2)), GRID)
corner_in = snap(CHAMFER - WIDTH * (1 - 1 / math.sqrt(2)), GRID)
edge = outer + CLEARANCE + RING
if corner_in < 1 or inner - corner_in < g + WIDTH + 1:
    raise RuntimeError("le_line: the leads do not fit on the loop's bottom side")

# LINES
# e_p runs up the left half and e_n up the right half to the common end at the top
# centre, and the tap lead takes the common end on to the ring. One polygon, mirrored
# about x = 0.
right_inner = [(g, -edge), (g, -inner), (inner - corner_in, -inner), (inner, -inner + corner_in),
               (inner, inner - corner_in), (inner - corner_in, inner)]
right_outer = [(WIDTH / 2, edge), (WIDTH / 2, outer), (outer - corner_out, outer),
               (outer, outer - corner_out), (outer, -outer + corner_out),
               (outer - corner_out, -outer), (g + WIDTH, -outer), (g + WIDTH, -edge)]
block.polygon("TopMetal2", right_inner + mirror(right_inner) + mirror(right_outer) + right_outer)

# COMMON END TO RING
# The emitters' return goes down through the kit's via stack onto the ring's top side.
stack = block.layout.create_cell("via_stack", "SG13_dev", dict(b_layer="Metal1", t_layer="TopMetal2", **STACK))
block.top.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(0, edge - RING / 2))))

# RING AND PORTS
block.ring(-edge, -edge, edge, edge, RING, cut="bottom")
block.port("TopMetal2", -g - WIDTH, -edge, -g, -edge + RING, "e_p")
block.port("TopMetal2", g, -edge, g + WIDTH, -edge + RING, "e_n")

block.save()
