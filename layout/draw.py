import math
import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN, TEXT = 2, 25
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
DBU = 0.001
GRID = 0.005          # the kit's manufacturing grid

# WINDINGS
FAR = 1000            # past every drawn shape
MIN_EDGE = 1          # the EM mesher drops finer detail
CROSS_SPACE = 3       # from the TopMetal2 strip to the band ends beside it


class Block:
    def __init__(self, name):
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.vias = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    # PLACEMENT

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"PCell {pcell} not found")
        trans = pya.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        key = (bottom, top, columns, rows)
        if key not in self.vias:
            params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                      "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)}
            self.vias[key] = self.layout.create_cell("via_stack", "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(self.vias[key].cell_index(), pya.DTrans(pya.DVector(x, y))))

    def label(self, layer, x, y, text):
        self.top.shapes(self.layer(layer, TEXT)).insert(pya.DText(text, x, y))

    # PASSIVES

    def polygon(self, layer, points):
        self.top.shapes(self.layer(layer)).insert(pya.DPolygon([pya.DPoint(x, y) for x, y in points]))

    def path(self, layer, points, width):
        """Wire along a centre line, with square ends flush with the end points."""
        self.top.shapes(self.layer(layer)).insert(pya.DPath([pya.DPoint(x, y) for x, y in points], width).polygon())

    def ring(self, x1, y1, x2, y2, width, name="ring", cut="top", gap=10):
        """Metal1 ground ring whose outer edge is the given box.

        The ring is cut once, at the middle of one side, because a closed ring is a
        shorted turn around the winding and takes about 5% off a single turn's
        inductance.
        """
        outer = pya.DBox(x1, y1, x2, y2)
        inner = outer.enlarged(-width, -width)
        region = pya.Region(outer.to_itype(self.layout.dbu)) - pya.Region(inner.to_itype(self.layout.dbu))
        xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
        slot = {"top": pya.DBox(xm - gap / 2, y2 - width, xm + gap / 2, y2),
                "bottom": pya.DBox(xm - gap / 2, y1, xm + gap / 2, y1 + width),
                "left": pya.DBox(x1, ym - gap / 2, x1 + width, ym + gap / 2),
                "right": pya.DBox(x2 - width, ym - gap / 2, x2, ym + gap / 2)}
        if cut is not None:
            region -= pya.Region(slot[cut].to_itype(self.layout.dbu))
        self.top.shapes(self.layer("Metal1")).insert(region)
        self.label("Metal1", x1 + width / 2, y1 + width / 2, name)

    def windings(self, metal2, metal1, cuts):
        """TopMetal2 and TopMetal1 windings and their TopVia2 cuts, once no edge is too short."""
        for layer, region in (("TopMetal2", metal2), ("TopMetal1", metal1)):
            for shape in region.each_merged():
                for edge in shape.each_edge():
                    if edge.length() * DBU < MIN_EDGE:
                        length, where = edge.length() * DBU, edge.p1.to_dtype(DBU)
                        raise RuntimeError(f"{self.name} {layer}: edge of {length:.3f} um at {where}")
        self.top.shapes(self.layer("TopMetal2")).insert(metal2.merged())
        self.top.shapes(self.layer("TopMetal1")).insert(metal1.merged())
        self.top.shapes(self.layer("TopVia2")).insert(cuts)

    def ports(self, layer, gap, width, y1, y2, left, right):
        """Terminals of a lead pair mirrored about x = 0, gap from the axis."""
        self.port(layer, -gap - width, y1, -gap, y2, left)
        self.port(layer, gap, y1, gap + width, y2, right)

    def port(self, layer, x1, y1, x2, y2, name):
        """Terminal where a lead on layer crosses the ground ring.

        The pin box is the lead's overlap with the ring. The EM model puts a vertical
        lumped port through its centre line, across its longer side, from the ring up
        to the lead.
        """
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer, PIN)).insert(box)
        self.label(layer, box.center().x, box.center().y, name)

    def save(self):
        path = os.path.join(os.environ.get("GDS_DIR", "build/gds"), f"{self.name}.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        print(f"wrote {path}")


# REGIONS

def snap(value, step=0.01):
    """10 nm grid by default, so that crossings of 45-degree edges land on the kit's 5 nm grid."""
    return round(value / step) * step


def box(x1, y1, x2, y2):
    return pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(DBU))


def polygon(points):
    return pya.Region(pya.DPolygon([pya.DPoint(x, y) for x, y in points]).to_itype(DBU))


def pair(gap, width, y1, y2):
    """Two leads mirrored about x = 0, gap from the axis."""
    return box(-gap - width, y1, -gap, y2) + box(gap, y1, gap + width, y2)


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
            raise RuntimeError(f"no TopVia2 fits on a crossover landing of the {outer} um turn")
        cuts += found
    return metal2, metal1, cuts


def stacked(outer, width, space, lead_gap, secondary_width, secondary_space, half):
    """Two TopMetal2 turns over one TopMetal1 turn, all leads out to half.

    The secondary is open at the top, secondary_space clear of the crossover, and its ends
    run up while p and n run down. Returns the half gap between the secondary's ends too.
    """
    metal2, metal1, cuts = two_turns(outer, width, space, lead_gap)
    gap = snap(metal1.bbox().right * DBU + secondary_space)
    metal1 += turn(outer, secondary_width) - box(-gap, 0, gap, FAR)
    metal2 += pair(lead_gap, width, -half, -outer)
    metal1 += pair(gap, secondary_width, outer - secondary_width / 2, half)
    return metal2, metal1, cuts, gap


class Channel:
    """Horizontal tracks on one metal, reached by vertical risers on the metal below."""

    def __init__(self, block, nets, y0=0, pitch=1, layer="Metal3", riser="Metal2", width=0.5):
        self.block = block
        if isinstance(nets, dict):
            self.track = {net: y for net, (y, w) in nets.items()}
            self.widths = {net: w for net, (y, w) in nets.items()}
        else:
            self.track = {net: y0 + index * pitch for index, net in enumerate(nets)}
            self.widths = {net: width for net in nets}
        self.layer = layer
        self.riser = riser
        self.span = {}

    def reach(self, net, x, y, from_layer=None, width=0.3):
        """Riser from a pin at (x, y) on from_layer up to the net's track."""
        b = self.block
        ty = self.track[net]
        from_layer = from_layer or self.riser
        if from_layer != self.riser and STACK.index(from_layer) < STACK.index(self.riser):
            b.via(x, y, from_layer, self.riser)
        b.vwire(self.riser, x, min(y, ty), max(y, ty), width)
        b.via(x, ty, self.riser, self.layer)
        self.extend(net, x)

    def drop(self, net, x, y, to_layer, width):
        """Wire on a metal above the track, from the track down to it at x."""
        b = self.block
        ty = self.track[net]
        b.via(x, ty, self.layer, to_layer, 2, 2)
        b.vwire(to_layer, x, min(y, ty), max(y, ty), width)
        self.extend(net, x)

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def finish(self, ports=()):
        for net, (low, high) in self.span.items():
            y = self.track[net]
            self.block.hwire(self.layer, low - 0.4, high + 0.4, y, self.widths[net])
            if net in ports:
                self.block.label(self.layer, low, y, net)
