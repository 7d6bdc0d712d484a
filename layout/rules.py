#!/usr/bin/env python3
"""Own rule checks: substrate tie distance and wide-metal spacing"""

import math
import sys

import klayout.db as db

TIE_LIMIT_UM = 20.0
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (6, 0)


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    """Read a GDS file and return the layout and the cell to check."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius_dbu, sides=64):
    """A polygon inscribed in a circle, so that sizing by it never reaches past the radius."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius_dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def far_n_plus(layout, cell, limit_um=TIE_LIMIT_UM):
    """N+ active outside any well that lies farther than the limit from every contacted substrate tie."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    well = shapes(layout, cell, NWELL)
    outside = shapes(layout, cell, PWELL_BLOCK) + well
    n_plus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) - outside
    ties = ((activ & psd) - outside).interacting(shapes(layout, cell, CONT))
    if n_plus.is_empty():
        raise RuleError(f"cell {cell.name} has no N+ active outside a well, so there is nothing to measure")
    if ties.is_empty():
        return n_plus, n_plus
    reach = ties.minkowski_sum(disc(limit_um / layout.dbu)).merged()
    return n_plus, n_plus - reach


# layer, line wider than, parallel run above, space at least (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
] + [
    (f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
] + [
    (f"M{n}.f", layer, 10.0, 10.0, 0.60) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
] + [
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def on_region(edge, region):
    """True where the edge lies on the boundary of the region."""
    middle = edge.p1 + (edge.p2 - edge.p1) * 0.5
    probe = db.Region(db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
    return not (probe & region).is_empty()


def wide_spacing(layout, cell, rules=WIDE_RULES):
    """Space faults beside wide lines: one (rule, edge pair) for each."""
    faults, checked = [], 0
    for name, layer, width, run, space in rules:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue
        checked += 1
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Projection, None,
                                  round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            if on_region(pair.first, wide) or on_region(pair.second, wide):
                faults.append((name, pair))
    if checked == 0:
        raise RuleError(f"cell {cell.name} has no metal, so there is nothing to measure")
    return faults


def main(argv):
    if len(argv) not in (3, 4) or argv[1] not in ("latchup", "wide-spacing"):
        print("usage: rules.py latchup|wide-spacing GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[2], argv[3] if len(argv) == 4 else None)
        if argv[1] == "latchup":
            n_plus, far = far_n_plus(layout, cell)
            print(f"LU.b {cell.name}: {n_plus.count()} N+ areas, {TIE_LIMIT_UM:g} um to a substrate tie")
            faults = [("LU.b", polygon.bbox()) for polygon in far.each()]
        else:
            faults = [(name, pair.bbox()) for name, pair in wide_spacing(layout, cell)]
    except RuleError as error:
        print(f"{argv[1]} error: {error}")
        return 2
    for name, box in faults:
        print(f"{name} {cell.name}: fault at {box.to_dtype(layout.dbu)}")
    print(f"{argv[1]} {cell.name}: {'fail, ' + str(len(faults)) + ' faults' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
