# Shared by the deliberate test faults of this folder: sky130A layers and a
# helper that lifts a layer out of the whole hierarchy.

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)


def take(layout, layer):
    """The merged shapes of one layer, taken out of every cell."""
    index = layout.layer(*layer)
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    return index, region
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)


def left_side(tap):
    """The outer box, the hole box and the left side's box of the first tap ring in a merged tap region."""
    ring = next(polygon for polygon in tap.each() if polygon.holes() == 1)
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return outer, hole, db.Box(outer.left, hole.bottom, hole.left, hole.top)
