"""Drawn isolated wells and poly resistors of a GDS."""

import sys

import klayout.db as db

# GDS layers of sky130
DEEP_NWELL = (64, 18)
NWELL = (64, 20)
POLY_RESISTOR = (66, 13)
POLY = (66, 20)
HIGH_POLY_IMPLANT = (86, 20)


def fail(message):
    print(f"drawn_wells: error: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def main():
    if len(sys.argv) != 2:
        fail("usage: drawn_wells.py GDS")
    path = sys.argv[1]

    # Read the layout, refusing anything that is not one top cell of GDS
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    print(f"drawn_wells: read {path}, top cell {top.name}", file=sys.stderr)

    # Take each isolated p-well as deep n-well that no n-well covers
    deep = region(layout, top, DEEP_NWELL)
    isolated = (deep - region(layout, top, NWELL)).merged()
    if deep.is_empty() or isolated.is_empty():
        fail(f"{path} has no deep n-well or no isolated p-well")
    unit = layout.dbu
    for polygon in isolated.each():
        print(f"pwell {polygon.area() * unit * unit:.4f} {polygon.perimeter() * unit:.4f}")
    for polygon in deep.each():
        print(f"dnwell {polygon.area() * unit * unit:.4f} {polygon.perimeter() * unit:.4f}")

    # Give each poly resistor body its length along the current, the longer side
    # Bodies under the p+ poly implant are res_high_po, whose kit model carries
    # its own poly capacitance, so they are listed apart from the plain poly.
    bodies = (region(layout, top, POLY_RESISTOR) & region(layout, top, POLY)).merged()
    implant = region(layout, top, HIGH_POLY_IMPLANT)
    for kind, found in (("poly_resistor", bodies.not_interacting(implant)),
                        ("high_poly_resistor", bodies.interacting(implant))):
        for polygon in found.each():
            box = polygon.bbox()
            if not polygon.is_box():
                fail(f"poly resistor body at {box} is not a rectangle")
            width, length = sorted((box.width() * unit, box.height() * unit))
            print(f"{kind} {width:.4f} {length:.4f}")


main()
