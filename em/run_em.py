"""EM model of one drawn passive, from its GDS in the kit's stack.

Usage: python em/run_em.py NAME [--mesh UM] [--frequencies GHZ,...] [--out FOLDER] [--threads N]
"""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import digest as geometry  # noqa: E402
import stack as kit_stack  # noqa: E402

# 1 to 60 GHz, densest over the band and its neighbours
FREQUENCIES_GHZ = [1, 4, 8, 12, 16, 20, 24, 26, 28, 30, 32, 36, 45, 60]
MARGIN_UM = 100         # ring to the box's side walls
AIR_UM = 300            # passivation to the lid; at 60 um the lid took 7% off a turn's L
CLOSE_UM = 1.0          # via arrays are merged into blocks across gaps up to twice this
MIN_FEATURE_UM = 0.5    # EMerge drops polygon vertices closer than this


class EMError(Exception):
    pass


# GEOMETRY FROM THE GDS

def read_layout(gds_path):
    """Merged polygons of every stack layer, and the ports (name, layer, box), in um."""
    import klayout.db as db

    if not Path(gds_path).is_file():
        raise EMError(f"{gds_path}: no such file")
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    stack = kit_stack.load()
    shapes = {}
    for name, layer in stack["layers"].items():
        index = layout.find_layer(*layer["gds"])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if layer["kind"] == "via":
            grow = int(CLOSE_UM / layout.dbu)
            region = region.sized(grow).merged().sized(-grow)
        polygons = []
        for polygon in region.each():
            for piece in _without_holes(polygon):
                polygons.append([(point.x * layout.dbu, point.y * layout.dbu) for point in piece.each_point_hull()])
        if polygons:
            shapes[name] = polygons

    ports = []
    for name, layer in stack["layers"].items():
        if layer["kind"] != "metal":
            continue
        pins = layout.find_layer(layer["gds"][0], 2)
        texts = layout.find_layer(layer["gds"][0], 25)
        if pins is None:
            continue
        labels = []
        if texts is not None:
            iterator = top.begin_shapes_rec(texts)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    position = iterator.trans() * shape.text.trans.disp
                    labels.append((shape.text.string, position.x * layout.dbu, position.y * layout.dbu))
                iterator.next()
        iterator = top.begin_shapes_rec(pins)
        while not iterator.at_end():
            box = (iterator.trans() * iterator.shape().bbox()).to_dtype(layout.dbu)
            inside = [text for text, x, y in labels if box.left <= x <= box.right and box.bottom <= y <= box.top]
            if len(inside) != 1:
                raise EMError(f"pin box {box} on {name} holds {len(inside)} labels, not one")
            ports.append({"name": inside[0], "layer": name, "box": [box.left, box.bottom, box.right, box.top]})
            iterator.next()
    if not ports:
        raise EMError(f"{gds_path}: no ports")
    names = [port["name"] for port in ports]
    if len(set(names)) != len(names):
        raise EMError(f"{gds_path}: a port name repeats in {names}")
    if "Metal1" not in shapes:
        raise EMError(f"{gds_path}: no Metal1 ring")
    return shapes, ports


def _without_holes(polygon):
    """A polygon with holes as hole-free pieces, cut through each hole."""
    if polygon.holes() == 0:
        return [polygon]
    return _split(polygon)


def _split(polygon):
    import klayout.db as db

    box = polygon.bbox()
    xs = [point.x for point in polygon.each_point_hole(0)]
    cut = (min(xs) + max(xs)) // 2
    pieces = []
    for part in (db.Box(box.left, box.bottom, cut, box.top), db.Box(cut, box.bottom, box.right, box.top)):
        for piece in (db.Region(polygon) & db.Region(part)).merged().each():
            pieces.extend(_without_holes(piece))
    return pieces


def ordered_ports(ports, order):
    """Ports in the given terminal order, which must name every drawn port once."""
    by_name = {port["name"]: port for port in ports}
    if sorted(order) != sorted(by_name):
        raise EMError(f"drawn ports {sorted(by_name)} differ from the terminal list {order}")
    return [by_name[name] for name in order]


# MODEL

def build(model, em, shapes, ports, stack, mesh_um, margin_um=MARGIN_UM, air_um=AIR_UM):
    um = 1e-6
    ring = np.array([point for polygon in shapes["Metal1"] for point in polygon])
    x_low, y_low = ring.min(axis=0) - margin_um
    x_high, y_high = ring.max(axis=0) + margin_um
    width, depth = x_high - x_low, y_high - y_low
    substrate = stack["substrate"]
    oxide_top = max(d["z_um"] + d["thickness_um"] for d in stack["dielectrics"] if d["name"] != "air")

    # Dielectrics: the oxides as one block of their thickest permittivity, because the
    # 40 nm and 0.4 um nitrides would set the mesh of the whole box.
    silicon = em.Material(er=substrate["er"], cond=100 / substrate["resistivity_ohm_cm"], name="substrate")
    oxide = em.Material(er=4.1, name="oxide")
    bulk = em.geo.Box(width * um, depth * um, substrate["thickness_um"] * um,
                      position=(x_low * um, y_low * um, -substrate["thickness_um"] * um)).set_material(silicon)
    dielectric = em.geo.Box(width * um, depth * um, oxide_top * um, position=(x_low * um, y_low * um, 0)).set_material(oxide)
    air = em.geo.Box(width * um, depth * um, air_um * um, position=(x_low * um, y_low * um, oxide_top * um))
    volumes = [bulk, dielectric, air]

    conductors = []
    for name, polygons in shapes.items():
        layer = stack["layers"][name]
        metal = em.Material(cond=layer["sigma_s_per_m"], name=name)
        for index, polygon in enumerate(polygons):
            xs, ys = zip(*polygon)
            prism = em.geo.XYPolygon(np.array(xs) * um, np.array(ys) * um, resolution=MIN_FEATURE_UM * um).extrude(
                layer["thickness_um"] * um, cs=em.GCS.displace(0, 0, layer["z_um"] * um), name=f"{name}_{index}")
            prism.set_material(metal)
            prism.prio_up()
            conductors.append(prism)

    # Lumped ports: a vertical plate from the ring's top up to the lead, through the pin
    # box's centre line and across its longer side.
    ring_top = stack["layers"]["Metal1"]["z_um"] + stack["layers"]["Metal1"]["thickness_um"]
    plates = []
    for port in ports:
        x1, y1, x2, y2 = port["box"]
        lead = stack["layers"][port["layer"]]
        height = lead["z_um"] - ring_top
        if x2 - x1 >= y2 - y1:
            origin, span = ((x1, (y1 + y2) / 2, ring_top)), (x2 - x1, 0, 0)
        else:
            origin, span = ((x1 + x2) / 2, y1, ring_top), (0, y2 - y1, 0)
        plate = em.geo.Plate(tuple(v * um for v in origin), tuple(v * um for v in span), (0, 0, height * um),
                             name=f"port_{port['name']}")
        plates.append((plate, max(x2 - x1, y2 - y1), height))

    model.commit_geometry(*volumes, *conductors, *[plate for plate, _, _ in plates])
    for prism in conductors:
        model.mesher.set_boundary_size(prism, mesh_um * um)
    for plate, _, height in plates:
        model.mesher.set_size(plate, min(mesh_um, height / 2) * um)
    model.generate_mesh()
    for number, (plate, width_um, height) in enumerate(plates, start=1):
        model.mw.bc.LumpedPort(plate, number, width=width_um * um, height=height * um, direction=em.ZAX, Z0=50)


def write_touchstone(path, frequency, s, names):
    lines = ["! written by em/run_em.py", "! ports: " + " ".join(names), "# Hz S RI R 50"]
    ports = len(names)
    for index, f in enumerate(frequency):
        rows = [[f"{value.real:.9e} {value.imag:.9e}" for value in row] for row in s[index]]
        if ports == 2:
            # a 2-port's four pairs go on one line, S21 before S12
            lines.append(f"{f:.6e} " + " ".join([rows[0][0], rows[1][0], rows[0][1], rows[1][1]]))
            continue
        # otherwise a row of the matrix a line, four pairs at most a line
        for number, row in enumerate(rows):
            for start in range(0, ports, 4):
                head = f"{f:.6e} " if number == 0 and start == 0 else "  "
                lines.append(head + " ".join(row[start:start + 4]))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("name")
    parser.add_argument("--gds")
    parser.add_argument("--ports", help="terminal order, comma-separated (default: as drawn)")
    parser.add_argument("--mesh", type=float, default=6.0, help="conductor boundary mesh, um")
    parser.add_argument("--frequencies", help="GHz, comma-separated")
    parser.add_argument("--margin", type=float, default=MARGIN_UM, help="ring to the box's side walls, um")
    parser.add_argument("--air", type=float, default=AIR_UM, help="passivation to the box's lid, um")
    parser.add_argument("--out", default="build/em")
    parser.add_argument("--tag", default="", help="suffix of the output files")
    parser.add_argument("--threads", type=int, default=4)
    args = parser.parse_args(argv[1:])

    os.environ["MKL_NUM_THREADS"] = str(args.threads)
    os.environ["NUMBA_NUM_THREADS"] = str(args.threads)
    import emerge as em

    gds = Path(args.gds or f"build/gds/{args.name}.gds")
    stack = kit_stack.load()
    shapes, ports = read_layout(gds)
    if args.ports:
        ports = ordered_ports(ports, args.ports.split(","))
    names = [port["name"] for port in ports]
    frequencies = [float(f) for f in args.frequencies.split(",")] if args.frequencies else FREQUENCIES_GHZ

    start = time.time()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    stem = f"{args.name}{args.tag}"
    model = em.Simulation(stem, save_file=False)
    model.mw.set_frequency([f * 1e9 for f in frequencies])
    build(model, em, shapes, ports, stack, args.mesh, args.margin, args.air)
    tetrahedra = model.mesh.n_tets if hasattr(model.mesh, "n_tets") else len(model.mesh.tets.T)
    data = model.mw.run_sweep(frequency_groups=1)
    grid = data.scalar.grid
    s = grid.Smat
    frequency = np.asarray(grid.freq).ravel()
    order = np.argsort(frequency)
    seconds = time.time() - start
    peak_gb = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1e6

    touchstone = out / f"{stem}.s{len(names)}p"
    write_touchstone(touchstone, frequency[order], s[order], names)
    record = {"cell": args.name, "gds": str(gds), "ports": names, "mesh_um": args.mesh, "margin_um": args.margin, "air_um": args.air, "tetrahedra": int(tetrahedra),
              "frequencies_ghz": [float(f) / 1e9 for f in frequency[order]], "seconds": round(seconds, 1),
              "peak_gb": round(peak_gb, 2), "threads": args.threads, "emerge": em.__version__}
    record["digest"] = geometry.digest(gds, stack, names)
    (out / f"{stem}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {touchstone}: {len(names)} ports, {len(frequency)} points, mesh {args.mesh} um, "
          f"{tetrahedra} tetrahedra, {seconds:.0f} s, peak {peak_gb:.1f} GB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except EMError as error:
        print(f"run_em: {error}", file=sys.stderr)
        sys.exit(1)
