# EXTBlock over rppd bodies

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def add_extblock(layout):
    gatpoly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None or gatpoly is None:
        raise ValueError("the layout holds no rppd (no GatPoly or PolyRes layer)")
    extblock = layout.layer(*EXTBLOCK)
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    added = 0

    # cover each resistor in the cell that draws it
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged()
        for resistor in poly.interacting(bodies).each():
            cell.shapes(extblock).insert(resistor.bbox().enlarged(enclosure, enclosure))
            added += 1
    if added == 0:
        raise ValueError("the layout holds no PolyRes shape")

    # Fill the gaps under the space rule between neighbouring segments in the
    # top cell. Each segment keeps its own EXTBlock in its cell, because Magic
    # recognises an rppd from the layers of the cell that holds it.
    top = layout.top_cell()
    space = round(SPACE_UM / layout.dbu)
    drawn = db.Region(top.begin_shapes_rec(extblock)).merged()
    pairs = drawn.space_check(space, False, db.Metrics.Projection)
    gaps = pairs.polygons().merged()
    top.shapes(extblock).insert(gaps)
    return added, gaps.count()


def main(arguments):
    if len(arguments) != 2:
        print("usage: extblock.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = arguments
    layout = db.Layout()
    try:
        layout.read(source)
        added, gaps = add_extblock(layout)
    except (RuntimeError, ValueError) as error:
        print(f"extblock: {source}: {error}", file=sys.stderr)
        return 1
    print(f"extblock: rppd bodies covered in their own cells {added}, "
          f"{gaps} gaps filled in {layout.top_cell().name}")
    layout.write(target)
    print(f"extblock: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
