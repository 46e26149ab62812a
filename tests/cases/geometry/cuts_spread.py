# Deliberate test fault for the geometry checks: moves the upper half of the
# cuts of one layer on the left side of the tap ring up by shift nm, so that
# the gap between the two halves grows from the kit's cut space to space +
# shift. The ring's lone cell has room above its top cut for the move.

import klayout.db as db
from shapes import TAP, left_side, take


def edit(layout, layer, shift):
    cell = layout.top_cell()
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).merged()
    side = db.Region(left_side(tap)[2])
    index, cuts = take(layout, layer)
    row = sorted(cuts.inside(side).each(), key=lambda cut: cut.bbox().bottom)
    upper = db.Region(row[len(row) // 2:])
    cell.shapes(index).insert(cuts - upper + upper.moved(0, shift))
