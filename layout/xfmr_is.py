import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block

# PRIMARY, TopMetal2, two turns
WIDTH = 12
SPACE = 5             # TopMetal2 lines wider than 5 um need 5 um beside them
OUTER = 116           # centre line of the outer turn, half its size across the flats
PCT_WIDTH = 8
LEAD_GAP = 14         # half the gap between the p and n leads, 10 um from the pct lead

# CROSSOVER
CROSS_SPACE = 3       # from the TopMetal2 strip to the band ends beside it

# SECONDARY, TopMetal1, one turn around the primary
# It runs outside the primary so that sct can leave at the top past the crossover.
SECONDARY_WIDTH = 5   # narrow, to reach about half the primary's L with one turn
SECONDARY_SPACE = 3   # from the outer primary turn, seen from above
SECONDARY_GAP = 36    # half the gap at the bottom, so that sp and sn keep 10 um from p and n
SCT_WIDTH = 6

# RING
CLEARANCE = 25
RING_WIDTH = 10

MIN_EDGE = 1          # the EM mesher drops finer detail
FAR = 1000

block = Block("xfmr_is")
DBU = block.layout.dbu


def snap(value):
    """10 nm grid, so that crossings of 45-degree edges land on the kit's 5 nm grid."""
    return round(value * 100) / 100


def box(x1, y1, x2, y2):
    return pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(DBU))


def polygon(points):
    return pya.Region(pya.DPolygon([pya.DPoint(x, y) for x, y in points]).to_itype(DBU))


def octagon(radius):
    a = snap(radius * math.tan(math.pi / 8))
    return polygon([(a, -radius), (radius, -a), (radius, a), (a, radius),
                    (-a, radius), (-radius, a), (-radius, -a), (-a, -radius)])


def turn(radius, width):
    return octagon(radius + width / 2) - octagon(radius - width / 2)


def vias(area):
    """TopVia2 cuts on a 2 um pitch wherever a cut keeps its 0.5 um enclosure."""
    keep = area.sized(-round(0.5 / DBU))
    bbox = keep.bbox()
    size, pitch, grid = round(0.9 / DBU), round(2 / DBU), round(0.01 / DBU)
    cuts = pya.Region()
    for x in range(-(-bbox.left // grid) * grid, bbox.right, pitch):
        for y in range(-(-bbox.bottom // grid) * grid, bbox.top, pitch):
            cuts.insert(pya.Box(x, y, x + size, y + size))
    return cuts.inside(keep)


def two_turns(outer, width, space, gap):
    """Both turns, p and n at the bottom, and the crossover at the top.

    The strip from the outer left to the inner right stays on TopMetal2. Its mirror image
    runs on TopMetal1 and lands on the other two band ends through TopVia2. Each landing
    reaches the strip's far corner, so that no acute corner is left on TopMetal1.
    """
    inner = outer - width - space
    join = (width + space) / 2
    middle = (outer + inner) / 2
    low, high = snap(middle - width / math.sqrt(2)), snap(middle + width / math.sqrt(2))
    bottom, top = inner - width / 2, outer + width / 2
    strip = polygon([(low - bottom, bottom), (high - bottom, bottom),
                     (high - top, top), (low - top, top)])
    clear = math.ceil((high - outer + width / 2 + CROSS_SPACE * math.sqrt(2)) * 100) / 100

    reach = top - low
    if reach <= snap(bottom * math.tan(math.pi / 8)):
        end = box(-reach, -FAR, FAR, FAR)
    else:
        # Past the inner turn's flat a vertical end would meet its diagonal at 45 degrees,
        # so the landing ends square to the diagonal instead.
        cut = bottom - reach
        end = polygon([(cut - FAR, FAR), (cut + FAR, -FAR), (3 * FAR, -FAR), (3 * FAR, FAR)])

    upper = turn(outer, width) - box(-join, 0, clear, FAR) - box(-gap, -FAR, gap, 0)
    lower = turn(inner, width) - box(-clear, 0, join, FAR)
    metal2 = upper + lower + strip
    metal1 = (strip.transformed(pya.Trans.M90)
              + (turn(outer, width) & box(join, 0, reach, FAR))
              + (turn(inner, width) & box(-FAR, 0, -join, FAR) & end))
    cuts = pya.Region()
    landings = (box(clear, outer - width / 2, FAR, top), box(-FAR, bottom, -clear, inner + width / 2))
    for landing in landings:
        found = vias(metal1 & metal2 & landing)
        if found.is_empty():
            raise RuntimeError(f"{block.name}: no TopVia2 fits on a crossover landing")
        cuts += found
    return metal2, metal1, cuts


def check(region, name):
    for shape in region.each_merged():
        for edge in shape.each_edge():
            if edge.length() * DBU < MIN_EDGE:
                length, where = edge.length() * DBU, edge.p1.to_dtype(DBU)
                raise RuntimeError(f"{block.name} {name}: edge of {length:.3f} um at {where}")


# WINDINGS
metal2, metal1, cuts = two_turns(OUTER, WIDTH, SPACE, LEAD_GAP)
inner = OUTER - WIDTH - SPACE
loop = OUTER + WIDTH / 2 + SECONDARY_SPACE + SECONDARY_WIDTH / 2
metal1 += turn(loop, SECONDARY_WIDTH) - box(-SECONDARY_GAP, -FAR, SECONDARY_GAP, 0)
half = loop + SECONDARY_WIDTH / 2 + CLEARANCE + RING_WIDTH

# LEADS
# sp is the secondary end whose current circulates the same way as the current into p.
loop_inside = loop - SECONDARY_WIDTH / 2
for side in (-1, 1):
    metal2 += box(side * LEAD_GAP, -half, side * (LEAD_GAP + WIDTH), -OUTER)
    metal1 += box(side * SECONDARY_GAP, -half, side * (SECONDARY_GAP + SECONDARY_WIDTH),
                  -loop_inside)
metal2 += box(-PCT_WIDTH / 2, -half, PCT_WIDTH / 2, -inner)
metal1 += box(-SCT_WIDTH / 2, loop_inside, SCT_WIDTH / 2, half)

check(metal2, "TopMetal2")
check(metal1, "TopMetal1")
block.top.shapes(block.layer("TopMetal2")).insert(metal2.merged())
block.top.shapes(block.layer("TopMetal1")).insert(metal1.merged())
block.top.shapes(block.layer("TopVia2")).insert(cuts)

# RING AND PORTS
# The ring stays closed. Both centre taps cross it on the axis, and a cut on either
# other side would break the mirror symmetry.
block.ring(-half, -half, half, half, RING_WIDTH, cut="left")
edge = half - RING_WIDTH
block.port("TopMetal2", -LEAD_GAP - WIDTH, -half, -LEAD_GAP, -edge, "p")
block.port("TopMetal2", LEAD_GAP, -half, LEAD_GAP + WIDTH, -edge, "n")
block.port("TopMetal2", -PCT_WIDTH / 2, -half, PCT_WIDTH / 2, -edge, "pct")
block.port("TopMetal1", -SECONDARY_GAP - SECONDARY_WIDTH, -half, -SECONDARY_GAP, -edge, "sp")
block.port("TopMetal1", SECONDARY_GAP, -half, SECONDARY_GAP + SECONDARY_WIDTH, -edge, "sn")
block.port("TopMetal1", -SCT_WIDTH / 2, edge, SCT_WIDTH / 2, half, "sct")

block.save()
