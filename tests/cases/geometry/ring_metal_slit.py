# Deliberate test fault for the geometry checks: cuts a slit of one grid step
# (5 nm) across the metal1 of the tap ring on its left side. The tap and its
# cuts stay whole.

import klayout.db as db
from shapes import TAP, take

MET1 = (68, 20)
SLIT = 5


def edit(layout):
    cell = layout.top_cell()
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).merged()
    ring = next(polygon for polygon in tap.each() if polygon.holes() == 1)
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()

    # a quarter of the way up, clear of the port label at mid height
    low = (3 * hole.bottom + hole.top) // 4 // SLIT * SLIT
    index, metal = take(layout, MET1)
    cell.shapes(index).insert(metal - db.Region(db.Box(outer.left, low, hole.left, low + SLIT)))
