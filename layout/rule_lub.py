# LU.b reach of N+ areas

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
REACH_UM = 20.0
STEP_UM = 0.01
# A circle of this many sides, with a corner on each axis, stands for the reach. Along
# an axis it is exact, and between the axes it falls short by at most 20 um times
# (1 - cos(pi / 256)), 1.5 nm, so a part that close inside the reach may be reported.
SIDES = 256


class LayoutError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def top_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"the layout has no cell {name}")
        return cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops)) or "none"
        raise LayoutError(f"the layout has {len(tops)} top cells ({names}); name one")
    return layout.cell(tops[0])


def areas_and_ties(layout, cell):
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"{cell.name} holds no Activ, so it holds nothing to measure")
    nwell = region(layout, cell, NWELL)
    extent = db.Region(cell.bbox())
    pwell = extent - nwell - region(layout, cell, PWELL_BLOCK)
    psd = region(layout, cell, PSD)
    n_areas = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if n_areas.is_empty():
        raise LayoutError(f"{cell.name} holds no N+ Activ outside a well")
    return n_areas, ties


def convex_corners(ties):
    # KLayout keeps a polygon's material right of its edges, hull and holes alike, so a
    # corner that turns right is convex; a band of the reach already covers a concave one
    for tie in ties.each():
        contours = [list(tie.each_point_hull())]
        contours += [list(tie.each_point_hole(hole)) for hole in range(tie.holes())]
        for points in contours:
            for k, corner in enumerate(points):
                before, after = points[k - 1], points[(k + 1) % len(points)]
                turn = ((corner.x - before.x) * (after.y - corner.y)
                        - (corner.y - before.y) * (after.x - corner.x))
                if turn < 0:
                    yield corner


def beyond(n_areas, ties, reach):
    # the parts of the N+ areas farther than reach from every tie, reach in database units
    if ties.is_empty():
        return n_areas.dup()

    # cover a band of the reach on both sides of every edge of a tie, and a circle about
    # every corner, which together make the ties grown by the reach
    covered = ties.edges().extended(0, 0, reach, reach, False)
    circle = [db.Point(round(reach * math.cos(2 * math.pi * k / SIDES)),
                       round(reach * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    for corner in convex_corners(ties):
        covered.insert(db.Polygon([db.Point(corner.x + point.x, corner.y + point.y)
                                   for point in circle]))
    covered += ties
    return n_areas - covered.merged()


def farthest(n_areas, ties, dbu):
    # the greatest distance of a part of an N+ area from its nearest tie, to STEP_UM
    if ties.is_empty():
        return math.inf
    step = round(STEP_UM / dbu)
    low, high = 0, step
    while not beyond(n_areas, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if beyond(n_areas, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def measure(path, name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    cell = top_cell(layout, name)
    n_areas, ties = areas_and_ties(layout, cell)
    outside = beyond(n_areas, ties, round(REACH_UM / layout.dbu))
    parts = [polygon.bbox().to_dtype(layout.dbu) for polygon in outside.each()]
    parts.sort(key=lambda box: (box.center().x, box.center().y))
    return {
        "cell": cell.name,
        "n_areas": n_areas.count(),
        "ties": ties.count(),
        "farthest_um": farthest(n_areas, ties, layout.dbu),
        "outside": parts,
    }


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rule_lub.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    name = arguments[1] if len(arguments) == 2 else None
    try:
        result = measure(path, name)
    except LayoutError as error:
        print(f"rule-lub: {path}: {error}", file=sys.stderr)
        return 1
    print(f"rule-lub: {result['cell']}: {result['n_areas']} N+ areas outside a well, "
          f"{result['ties']} substrate ties, farthest part {result['farthest_um']:.2f} um "
          f"from a tie, reach {REACH_UM:g} um")
    for box in result["outside"]:
        centre = box.center()
        print(f"rule-lub: {result['cell']}: beyond reach, {box.width():.3f} by "
              f"{box.height():.3f} um about ({centre.x:.3f}, {centre.y:.3f})")
    if result["outside"]:
        print(f"rule-lub: {result['cell']}: FAIL, {len(result['outside'])} parts beyond "
              f"{REACH_UM:g} um of a substrate tie")
        return 1
    print(f"rule-lub: {result['cell']}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
