# Deliberate test fault for the geometry checks: removes every licon from the
# left side of the tap ring. The tap, li, mcon and metal1 stay closed.

import klayout.db as db
from shapes import LICON, TAP, left_side, take


def edit(layout):
    cell = layout.top_cell()
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).merged()
    left = db.Region(left_side(tap)[2])
    index, licon = take(layout, LICON)
    cell.shapes(index).insert(licon - licon.interacting(left))
