"""Every guard ring in a built GDS is one closed loop of tap around its opening and devices."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LI1 = (67, 20)
MET1 = (68, 20)

IMPLANT = {"nwell": NSDM, "ptap": PSDM}

OPEN_TAP = "open: no closed loop of tap around its opening"


class RingCheckError(RuntimeError):
    pass


# READING

def is_point(value):
    return (isinstance(value, list) and len(value) == 2
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value))


def read_ring_list(path, cell):
    if not path.is_file():
        raise RingCheckError(f"no ring list at {path}")
    try:
        listing = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RingCheckError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(listing, dict) or not isinstance(listing.get("rings"), list):
        raise RingCheckError(f"{path} holds no list of rings")
    if listing.get("cell") != cell:
        raise RingCheckError(f"{path} is for cell {listing.get('cell')!r}, not {cell}")

    rings = {}
    for index, ring in enumerate(listing["rings"]):
        where = f"{path}, ring {index + 1}"
        if not isinstance(ring, dict) or not isinstance(ring.get("name"), str) or not ring["name"]:
            raise RingCheckError(f"{where} has no name")
        if ring.get("kind") not in IMPLANT:
            raise RingCheckError(f"{where} ({ring['name']}) has kind {ring.get('kind')!r}, "
                                 "not nwell or ptap")
        if not is_point(ring.get("inside_um")):
            raise RingCheckError(f"{where} ({ring['name']}) has no inside_um point")
        devices = ring.get("devices_um")
        if not isinstance(devices, dict) or not all(is_point(p) for p in devices.values()):
            raise RingCheckError(f"{where} ({ring['name']}) has no devices_um points")
        if ring["name"] in rings:
            raise RingCheckError(f"{path} names ring {ring['name']} twice")
        rings[ring["name"]] = ring
    return rings


def read_top(path, cell):
    if not path.is_file():
        raise RingCheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"klayout cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise RingCheckError(f"{path} holds no cell {cell}")
    return layout, top


# GEOMETRY

def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(point_um, dbu):
    return db.DPoint(*point_um) * (1 / dbu)


def strictly_inside(contour, point):
    if not contour.inside(point):
        return False
    return not any(edge.contains(point) for edge in contour.each_edge())


def opening(region, centre):
    """The smallest hole of the merged region whose bounding box is centred on centre, or None.

    A hole that merely contains the centre is not enough, because a closed ring of the same
    kind further out would then stand in for an open ring inside it.
    """
    found = None
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            contour = db.DPolygon(db.Polygon(list(polygon.each_point_hole(index))))
            box = contour.bbox()
            centred = (abs(box.left + box.right - 2 * centre.x) <= 1
                       and abs(box.bottom + box.top - 2 * centre.y) <= 1)
            if centred and strictly_inside(contour, centre):
                if found is None or contour.area() < found.area():
                    found = contour
    return found


# CHECK

def check_ring(layout, top, ring):
    """Problems with one ring, an empty list when it is closed around all of its devices."""
    dbu = layout.dbu
    centre = to_dbu(ring["inside_um"], dbu)
    tap = flat(layout, top, TAP) & flat(layout, top, IMPLANT[ring["kind"]])

    # Metal over the ring's own tap only, because routes and device straps cross the opening.
    layers = [(tap, OPEN_TAP),
              (flat(layout, top, LI1) & tap, "open: no closed loop of li1 over its tap"),
              (flat(layout, top, MET1) & tap, "open: no closed loop of metal 1 over its tap")]

    problems = []
    outside = []
    for region, message in layers:
        hole = opening(region, centre)
        if hole is None:
            problems.append(message)
            break
        for device, point in ring["devices_um"].items():
            if device not in outside and not strictly_inside(hole, to_dbu(point, dbu)):
                outside.append(device)
    problems += [f"device {device} lies outside it" for device in outside]
    return problems


def parse_request(text):
    cell, _, ring = text.partition(":")
    if not cell or text.endswith(":"):
        raise RingCheckError(f"{text!r} is not CELL or CELL:RING")
    return cell, ring or None


def run(build, requests, out=None):
    """Check the requested rings; returns the number of failures."""
    out = out or sys.stdout
    failures = 0
    cells = {}
    for text in requests:
        try:
            cell, name = parse_request(text)
            if cell not in cells:
                gds = Path(build) / "gds" / f"{cell}.gds"
                layout, top = read_top(gds, cell)
                cells[cell] = (layout, top, read_ring_list(gds.with_suffix(".rings.json"), cell))
            layout, top, rings = cells[cell]
            if name is None:
                if not rings:
                    raise RingCheckError("its ring list is empty")
                names = list(rings)
            elif name not in rings:
                raise RingCheckError(f"no ring {name} in its ring list ({', '.join(rings) or 'empty'})")
            else:
                names = [name]
        except RingCheckError as error:
            print(f"{text}: {error}", file=out)
            failures += 1
            continue

        for name in names:
            ring = rings[name]
            problems = check_ring(layout, top, ring)

            # Two rings of one kind around one centre cannot be told apart by their openings.
            problems += [f"undecided: {other} is a {ring['kind']} ring with the same centre"
                         for other, entry in rings.items()
                         if other != name and entry["kind"] == ring["kind"]
                         and entry["inside_um"] == ring["inside_um"]]
            for problem in problems:
                print(f"{cell} {name}: {problem}", file=out)
            if problems:
                failures += 1
            else:
                count = len(ring["devices_um"])
                print(f"{cell} {name}: closed around {count} device{'' if count == 1 else 's'}",
                      file=out)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sickle_probe.ring_check",
        description="Check that guard rings in built GDS files are closed loops of tap.")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("rings", nargs="+", metavar="CELL[:RING]")
    args = parser.parse_args(argv)
    failures = run(args.build, args.rings)
    if failures:
        print(f"{failures} of the requested rings or cells failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
