import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, box, stacked

# PRIMARY, TopMetal2, two turns
WIDTH = 14            # wide turns hold the primary to about twice the secondary's L
SPACE = 6             # TopMetal2 lines wider than 5 um need 5 um beside them
OUTER = 78            # centre line of the outer turn, half its size across the flats
LEAD_GAP = 13         # half the gap between the p and n leads, which the ct lead shares

# SECONDARY, TopMetal1, one turn under the outer primary turn
SECONDARY_WIDTH = 10
SECONDARY_SPACE = 4.6 # from the crossover to the sp and sn leads, clear of the octagon corner
CT_WIDTH = 6

# RING
CLEARANCE = 25
RING_WIDTH = 10

block = Block("xfmr_in")

# WINDINGS AND LEADS
# sp is the secondary end whose current circulates the same way as the current into p.
half = OUTER + max(WIDTH, SECONDARY_WIDTH) / 2 + CLEARANCE + RING_WIDTH
metal2, metal1, cuts, gap = stacked(OUTER, WIDTH, SPACE, LEAD_GAP, SECONDARY_WIDTH,
                                     SECONDARY_SPACE, half)
metal1 += box(-CT_WIDTH / 2, -half, CT_WIDTH / 2, -OUTER)
block.windings(metal2, metal1, cuts)

# RING AND PORTS
# The ring is cut on the axis, between sp and sn.
block.ring(-half, -half, half, half, RING_WIDTH, cut="top")
edge = half - RING_WIDTH
block.ports("TopMetal2", LEAD_GAP, WIDTH, -half, -edge, "p", "n")
block.port("TopMetal1", -CT_WIDTH / 2, -half, CT_WIDTH / 2, -edge, "ct")
block.ports("TopMetal1", gap, SECONDARY_WIDTH, edge, half, "sn", "sp")

block.save()
