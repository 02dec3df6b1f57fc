import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import FAR, Block, box, pair, turn, two_turns

# PRIMARY, TopMetal2, two turns
WIDTH = 12
SPACE = 5             # TopMetal2 lines wider than 5 um need 5 um beside them
OUTER = 116           # centre line of the outer turn, half its size across the flats
PCT_WIDTH = 8
LEAD_GAP = 14         # half the gap between the p and n leads, 10 um from the pct lead

# SECONDARY, TopMetal1, one turn around the primary
# It runs outside the primary so that sct can leave at the top past the crossover.
SECONDARY_WIDTH = 5   # narrow, to reach about half the primary's L with one turn
SECONDARY_SPACE = 3   # from the outer primary turn, seen from above
SECONDARY_GAP = 36    # half the gap at the bottom, so that sp and sn keep 10 um from p and n
SCT_WIDTH = 6

# RING
CLEARANCE = 25
RING_WIDTH = 10

block = Block("xfmr_is")

# WINDINGS
metal2, metal1, cuts = two_turns(OUTER, WIDTH, SPACE, LEAD_GAP)
inner = OUTER - WIDTH - SPACE
loop = OUTER + WIDTH / 2 + SECONDARY_SPACE + SECONDARY_WIDTH / 2
metal1 += turn(loop, SECONDARY_WIDTH) - box(-SECONDARY_GAP, -FAR, SECONDARY_GAP, 0)
half = loop + SECONDARY_WIDTH / 2 + CLEARANCE + RING_WIDTH

# LEADS
# sp is the secondary end whose current circulates the same way as the current into p.
loop_inside = loop - SECONDARY_WIDTH / 2
metal2 += pair(LEAD_GAP, WIDTH, -half, -OUTER)
metal1 += pair(SECONDARY_GAP, SECONDARY_WIDTH, -half, -loop_inside)
metal2 += box(-PCT_WIDTH / 2, -half, PCT_WIDTH / 2, -inner)
metal1 += box(-SCT_WIDTH / 2, loop_inside, SCT_WIDTH / 2, half)

block.windings(metal2, metal1, cuts)

# RING AND PORTS
# The ring stays closed. Both centre taps cross it on the axis, and a cut on either
# other side would break the mirror symmetry.
block.ring(-half, -half, half, half, RING_WIDTH, cut="left")
edge = half - RING_WIDTH
block.ports("TopMetal2", LEAD_GAP, WIDTH, -half, -edge, "p", "n")
block.port("TopMetal2", -PCT_WIDTH / 2, -half, PCT_WIDTH / 2, -edge, "pct")
block.ports("TopMetal1", SECONDARY_GAP, SECONDARY_WIDTH, -half, -edge, "sp", "sn")
block.port("TopMetal1", -SCT_WIDTH / 2, edge, SCT_WIDTH / 2, half, "sct")

block.save()
