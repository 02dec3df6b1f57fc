import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import FAR, Block, box, pair, turn

# WINDINGS
# One TopMetal2 turn over one TopMetal1 turn of the same size. ct sits under p and n
# and sp and sn under the primary's middle, so a third to a half of the primary's
# voltage lies across the overlap, and its capacitance sets the winding's resonance
# near 40 GHz.
RADIUS = 104          # centre line, half the size across the flats, 465 pH at 8 GHz
WIDTH = 10            # primary, TopMetal2
SECONDARY_WIDTH = 10  # TopMetal1
LEAD_GAP = 12         # half the gap between the p and n leads, which the ct lead shares
SECONDARY_GAP = 12    # half the gap between sp and sn at the top
CT_WIDTH = 6

# RING
CLEARANCE = 25
RING_WIDTH = 10

block = Block("xfmr_in")
half = RADIUS + max(WIDTH, SECONDARY_WIDTH) / 2 + CLEARANCE + RING_WIDTH

# PRIMARY, open at the bottom
metal2 = turn(RADIUS, WIDTH) - box(-LEAD_GAP, -FAR, LEAD_GAP, 0)
metal2 += pair(LEAD_GAP, WIDTH, -half, -RADIUS)

# SECONDARY, open at the top, centre tap at the bottom
# sp is the secondary end whose current circulates the same way as the current into p.
metal1 = turn(RADIUS, SECONDARY_WIDTH) - box(-SECONDARY_GAP, 0, SECONDARY_GAP, FAR)
metal1 += pair(SECONDARY_GAP, SECONDARY_WIDTH, RADIUS, half)
metal1 += box(-CT_WIDTH / 2, -half, CT_WIDTH / 2, -RADIUS)
block.windings(metal2, metal1, pya.Region())

# RING AND PORTS
# The ring stays closed. The EM ports take the ring as their reference, and a cut
# anywhere would put the ring's long way round between two of them.
block.ring(-half, -half, half, half, RING_WIDTH, cut=None)
edge = half - RING_WIDTH
block.ports("TopMetal2", LEAD_GAP, WIDTH, -half, -edge, "p", "n")
block.port("TopMetal1", -CT_WIDTH / 2, -half, CT_WIDTH / 2, -edge, "ct")
block.ports("TopMetal1", SECONDARY_GAP, SECONDARY_WIDTH, edge, half, "sn", "sp")

block.save()
