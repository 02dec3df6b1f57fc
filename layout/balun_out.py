import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, box, stacked

# PRIMARY, TopMetal2, two turns
WIDTH = 10            # as in the lumped model's TopMetal2 line
SPACE = 6             # TopMetal2 lines wider than 5 um need 5 um beside them
OUTER = 60            # centre line of the outer turn, half its size across the flats; at 73
                      # the winding self-resonated near 33 GHz and shunted ant in RX
PCT_WIDTH = 10        # carries both collectors' DC
LEAD_GAP = 15         # half the gap between the p and n leads, 10 um from the pct lead

# SECONDARY, TopMetal1, one turn under the outer primary turn
SECONDARY_WIDTH = 14  # overlaps the primary turn by 2 um a side for coupling
SECONDARY_SPACE = 6   # from the crossover to the secondary's leads, clear of the octagon corner

# RING
CLEARANCE = 25
RING_WIDTH = 10
STACK = (24, 20)      # Metal1 to TopMetal1 via columns and rows where the secondary meets the ring

block = Block("balun_out")

# WINDINGS AND LEADS
# ant is the secondary end whose current circulates the same way as the current into p.
# The other end runs out to the ring as its mirror image and is tied to it there.
half = OUTER + max(WIDTH, SECONDARY_WIDTH) / 2 + CLEARANCE + RING_WIDTH
metal2, metal1, cuts, gap = stacked(OUTER, WIDTH, SPACE, LEAD_GAP, SECONDARY_WIDTH,
                                     SECONDARY_SPACE, half)
inner = OUTER - WIDTH - SPACE
metal2 += box(-PCT_WIDTH / 2, -half, PCT_WIDTH / 2, -inner)
block.windings(metal2, metal1, cuts)
block.via(-gap - SECONDARY_WIDTH / 2, half - RING_WIDTH / 2, "Metal1", "TopMetal1", *STACK)

# RING AND PORTS
# The ring stays closed. The EM ports take the ring as their reference, and a cut
# anywhere would put the ring's long way round between two of them.
block.ring(-half, -half, half, half, RING_WIDTH, cut=None)
edge = half - RING_WIDTH
block.ports("TopMetal2", LEAD_GAP, WIDTH, -half, -edge, "p", "n")
block.port("TopMetal2", -PCT_WIDTH / 2, -half, PCT_WIDTH / 2, -edge, "pct")
block.port("TopMetal1", gap, edge, gap + SECONDARY_WIDTH, half, "ant")

block.save()
