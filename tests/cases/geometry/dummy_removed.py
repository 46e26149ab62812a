# Deliberate test fault for the geometry checks: removes the poly of the
# outermost dummy at the left end of the top row (the leftmost gate over the
# highest diffusion). Its head contact and metal stay, now over nothing.

import klayout.db as db
from shapes import DIFF, POLY, take


def edit(layout):
    poly_index, poly = take(layout, POLY)
    diff = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*DIFF))).merged()
    top_row = max(diff.each(), key=lambda polygon: polygon.bbox().top)
    gates = poly & db.Region(top_row)
    outer = min(gates.each(), key=lambda polygon: polygon.bbox().left)
    layout.top_cell().shapes(poly_index).insert(poly - poly.overlapping(db.Region(outer)))
