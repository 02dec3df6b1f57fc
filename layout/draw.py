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


class Block:
    def __init__(self, name):
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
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
