# Deliberate test fault for the geometry checks: removes every licon from the
# left side of the tap ring. The tap, li, mcon and metal1 stay closed.

import klayout.db as db
from shapes import LICON, TAP, take


def edit(layout):
    cell = layout.top_cell()
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).merged()
    ring = next(polygon for polygon in tap.each() if polygon.holes() == 1)
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    left = db.Region(db.Box(outer.left, hole.bottom, hole.left, hole.top))
    index, licon = take(layout, LICON)
    cell.shapes(index).insert(licon - licon.interacting(left))
