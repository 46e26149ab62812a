# Deliberate test fault for the geometry checks: cuts a slit of one grid step
# (5 nm) across the left side of the tap ring, at mid height. Only the tap is
# cut, so its licon and metal1 stay whole.

import klayout.db as db
from shapes import TAP, left_side, take

SLIT = 5


def edit(layout):
    index, tap = take(layout, TAP)
    outer, hole, _ = left_side(tap)
    middle = (hole.bottom + hole.top) // 2 // SLIT * SLIT
    slit = db.Region(db.Box(outer.left, middle, hole.left, middle + SLIT))
    layout.top_cell().shapes(index).insert(tap - slit)
