import argparse
import hashlib
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DIGEST_LINE = re.compile(r"^\*\s*geometry digest:\s*(\S*)\s*$")
PORTS_LINE = re.compile(r"^\*\s*ports:(.*)$")
SUBCKT_LINE = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


class DigestError(Exception):
    pass


def _contour(points):
    points = [(point.x, point.y) for point in points]

    # drop repeated and collinear vertices
    changed = True
    while changed and len(points) > 2:
        changed = False
        for index in range(len(points)):
            (ax, ay), (bx, by), (cx, cy) = points[index - 1], points[index], points[(index + 1) % len(points)]
            if (bx - ax) * (cy - by) - (by - ay) * (cx - bx) == 0:
                del points[index]
                changed = True
                break

    # clockwise, starting at the lowest-leftmost vertex
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area > 0:
        points.reverse()
    start = points.index(min(points))
    return points[start:] + points[:start]


def _polygons(region):
    polygons = []
    for polygon in region.merged().each():
        hull = _contour(polygon.each_point_hull())
        holes = sorted(_contour(polygon.each_point_hole(index)) for index in range(polygon.holes()))
        polygons.append([hull, holes])
    return sorted(polygons)


def geometry(gds_path):
    import klayout.db as kdb

    path = Path(gds_path)
    if not path.is_file():
        raise DigestError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DigestError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise DigestError(f"{path}: expected one top cell, found {names}")
    top = tops[0]

    layers = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        polygons = _polygons(kdb.Region(top.begin_shapes_rec(index)))
        texts = sorted({(text.string, text.x, text.y) for text in kdb.Texts(top.begin_shapes_rec(index)).each()})
        if polygons or texts:
            layers.append([info.layer, info.datatype, polygons, [list(text) for text in texts]])
    if not layers:
        raise DigestError(f"{path}: no shapes")
    layers.sort(key=lambda layer: (layer[0], layer[1]))
    return {"dbu": layout.dbu, "layers": layers}


def digest(gds_path, stack, ports):
    if isinstance(ports, str) or not all(isinstance(port, str) for port in ports):
        raise DigestError(f"ports must be a list of names, got {ports!r}")
    record = {
        "geometry": geometry(gds_path),
        "stack": json.dumps(stack, sort_keys=True),
        "ports": list(ports),
    }
    text = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def header(model_path):
    """Cell name, recorded digest and ports of a fitted model, or None for a hand-written one."""
    lines = Path(model_path).read_text().splitlines()
    cell = recorded = ports = None
    for line in lines:
        if match := DIGEST_LINE.match(line):
            recorded = match[1]
        elif match := PORTS_LINE.match(line):
            ports = match[1].split()
        elif match := SUBCKT_LINE.match(line):
            cell = match[1]
            break
    if recorded is None and ports is None:
        return None
    if recorded is None or ports is None:
        raise DigestError(f"{model_path}: the header has a digest or a ports line but not both")
    if not re.fullmatch(r"[0-9a-f]{64}", recorded):
        raise DigestError(f"{model_path}: digest {recorded!r} is not a sha256 hex string")
    if not ports:
        raise DigestError(f"{model_path}: empty ports line")
    if cell is None:
        raise DigestError(f"{model_path}: no .subckt line")
    return cell, recorded, ports


def kit_stack():
    sys.path.insert(0, str(ROOT / "em"))
    try:
        import stack

        return stack.load()
    except Exception as error:  # a stack that cannot be read fails the check, whatever the cause
        raise DigestError(f"stack: {error}") from None


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def check(models, gds_dir, stack_file=None):
    stack = None
    failures = 0
    for model in models:
        model = shown(model)
        try:
            if not model.is_file():
                raise DigestError(f"{model}: no such file")
            fitted = header(model)
            if fitted is None:
                print(f"{model}: not fitted")
                continue
            cell, recorded, ports = fitted
            if stack is None:
                stack = json.loads(Path(stack_file).read_text()) if stack_file else kit_stack()
            gds = shown(Path(gds_dir) / f"{cell}.gds")
            drawn = digest(gds, stack, ports)
        except (DigestError, OSError, ValueError) as error:
            print(f"FAIL {model}: {error}")
            failures += 1
            continue
        if drawn != recorded:
            print(f"FAIL {model}: digest differs from {gds} (model {recorded[:12]}, drawing {drawn[:12]})")
            failures += 1
        else:
            print(f"{model}: digest matches {gds}")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(prog="em/digest.py")
    commands = parser.add_subparsers(dest="command", required=True)
    checker = commands.add_parser("check", help="compare fitted models with their drawings")
    checker.add_argument("models", nargs="*", help="model files (default passives/*.spice)")
    checker.add_argument("--gds-dir", default=str(ROOT / "build/gds"))
    checker.add_argument("--stack", help="stack as a JSON file (default: em/stack.py)")
    args = parser.parse_args(argv[1:])

    models = args.models or sorted((ROOT / "passives").glob("*.spice"))
    if not models:
        print("FAIL: no model files")
        return 1
    failures = check(models, args.gds_dir, args.stack)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
