import argparse
import sys

import gdstk
import numpy

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0

# (layer, width above, parallel run above, least space)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

GRID = 1e-4


class LayoutError(Exception):
    pass


def load(path, top):
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise LayoutError(f"{path} has no cell {top}")
    return cells[top]


def check_netlist(path, top):
    try:
        text = open(path).read()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    names = [line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if top.lower() not in names:
        raise LayoutError(f"{path} defines no subcircuit {top}")


def layer(cell, name):
    number, datatype = LAYERS[name]
    polygons = cell.get_polygons(layer=number, datatype=datatype)
    return gdstk.boolean(polygons, [], "or")


def latchup_violations(cell):
    nwell = layer(cell, "NWell")
    activ = layer(cell, "Activ")
    psd = layer(cell, "pSD")

    # n+ is active area without pSD, outside any NWell (gates included, which is the
    # stricter reading). a tie is active area under pSD outside NWell that holds a
    # contact covered by Metal1.
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    pplus = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    contacted = gdstk.boolean(layer(cell, "Cont"), layer(cell, "Metal1"), "and")
    ties = [tie for tie in pplus if gdstk.boolean(tie, contacted, "and")]

    reach = gdstk.offset(ties, LATCHUP_DISTANCE, join="round", tolerance=2000) if ties else []
    remote = gdstk.boolean(nplus, reach, "not")
    return [polygon.bounding_box() for polygon in remote if polygon.area() > GRID]


def wide_parts(metal, width):
    eroded = gdstk.offset(metal, -width / 2, join="miter")
    return gdstk.offset(eroded, width / 2, join="miter", use_union=True)


def outward_edges(polygon):
    points = numpy.asarray(polygon.points)
    following = numpy.roll(points, -1, axis=0)
    signed_area = 0.5 * numpy.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
    orientation = 1.0 if signed_area > 0 else -1.0
    for start, end in zip(points, following):
        dx, dy = end - start
        if abs(dx) > GRID and abs(dy) > GRID:
            raise LayoutError(f"edge from {tuple(start)} to {tuple(end)} is not Manhattan")
        if abs(dx) <= GRID and abs(dy) <= GRID:
            continue
        yield start, end, orientation * numpy.array([dy, -dx]) / numpy.hypot(dx, dy)


def gaps_beside(edge, metal, run, space):
    start, end, normal = edge
    along = 0 if abs(normal[0]) < 0.5 else 1
    across = 1 - along
    low, high = sorted((start[along], end[along]))
    base = start[across]
    far = base + normal[across] * (space - GRID)

    corner_a = [0.0, 0.0]
    corner_b = [0.0, 0.0]
    corner_a[along], corner_b[along] = low, high
    corner_a[across], corner_b[across] = base, far
    strip = gdstk.rectangle(tuple(corner_a), tuple(corner_b))

    for piece in gdstk.boolean(metal, strip, "and"):
        (x0, y0), (x1, y1) = piece.bounding_box()
        near = (x0, y0)[across] if normal[across] > 0 else (x1, y1)[across]
        distance = abs(near - base)
        if distance < GRID:
            continue
        if (x1, y1)[along] - (x0, y0)[along] <= run + GRID:
            continue
        gap_a = [0.0, 0.0]
        gap_b = [0.0, 0.0]
        gap_a[along], gap_b[along] = (x0, y0)[along], (x1, y1)[along]
        gap_a[across], gap_b[across] = base, near
        yield gdstk.rectangle(tuple(gap_a), tuple(gap_b))


def wide_spacing_violations(cell):
    found = []
    for name in sorted({rule[0] for rule in WIDE_SPACING}):
        metal = layer(cell, name)
        gaps = []
        for rule_layer, width, run, space in WIDE_SPACING:
            if rule_layer != name:
                continue
            for polygon in wide_parts(metal, width):
                for edge in outward_edges(polygon):
                    gaps.extend(gaps_beside(edge, metal, run, space))
        for gap in gdstk.boolean(gaps, [], "or"):
            found.append((name, gap.bounding_box()))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="extracted netlist that must define the top cell")
    arguments = parser.parse_args()

    try:
        if arguments.netlist is not None:
            check_netlist(arguments.netlist, arguments.top)
        cell = load(arguments.gds, arguments.top)
        latchup = latchup_violations(cell)
        spacing = wide_spacing_violations(cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for (x0, y0), (x1, y1) in latchup:
        print(f"LU.b: n+ from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is over "
              f"{LATCHUP_DISTANCE} um from a substrate tie", file=sys.stderr)
    for name, ((x0, y0), (x1, y1)) in spacing:
        print(f"wide spacing: {name} gap from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})",
              file=sys.stderr)
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_spacing_violations = {len(spacing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
