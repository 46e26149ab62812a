# Deliberate test fault for the geometry checks: cuts a slit of one grid step
# (5 nm) across the metal1 of the tap ring on its left side. The tap and its
# cuts stay whole; an mcon under the slit loses part of its metal1 cover.

import klayout.db as db
from shapes import TAP, left_side, take

MET1 = (68, 20)
SLIT = 5


def edit(layout):
    cell = layout.top_cell()
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).merged()
    outer, hole, _ = left_side(tap)

    # a quarter of the way up, clear of the port label at mid height
    low = (3 * hole.bottom + hole.top) // 4 // SLIT * SLIT
    index, metal = take(layout, MET1)
    cell.shapes(index).insert(metal - db.Region(db.Box(outer.left, low, hole.left, low + SLIT)))
