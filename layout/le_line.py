import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block

# Each side is a TopMetal2 line over its own Metal1 strap, shorted to the strap at the far
# end, so the emitters' return runs under the line and not around the ring. 20 um over
# the 9.7 um to Metal1 is a line of about 50 ohm and 0.29 pH/um.
LENGTH = 258        # from the ring's inner edge to the far end's stack, sets L
WIDTH = 20          # TopMetal2 line
STRAP = 28          # Metal1 strap under each line, under the 30 um slot rule
SPACE = 30          # between the two straps, keeps the sides' coupling low
CLEARANCE = 25      # far end to ring
RING = 10           # Metal1 ring width
STACK = {"vn_columns": 40, "vn_rows": 20, "vt1_columns": 20, "vt1_rows": 10,
         "vt2_columns": 9, "vt2_rows": 4}   # about 19 by 8 um, inside the line and the strap

block = Block("le_line")
centre = (SPACE + STRAP) / 2
half_width = centre + STRAP / 2 + CLEARANCE + RING
bottom, top = -RING, LENGTH + 8 + CLEARANCE + RING
end = LENGTH + 4

# LINES, STRAPS AND SHORTS
for x, name in ((-centre, "e_p"), (centre, "e_n")):
    block.rect("TopMetal2", x - WIDTH / 2, bottom, x + WIDTH / 2, end + 4)
    block.rect("Metal1", x - STRAP / 2, 0, x + STRAP / 2, end + 4)
    stack = block.layout.create_cell("via_stack", "SG13_dev", dict(b_layer="Metal1", t_layer="TopMetal2", **STACK))
    block.top.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(x, end))))
    block.port("TopMetal2", x - WIDTH / 2, bottom, x + WIDTH / 2, 0, name)

# RING
block.ring(-half_width, bottom, half_width, top, RING, cut="top")

block.save()
