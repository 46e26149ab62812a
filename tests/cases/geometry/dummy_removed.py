# Deliberate test fault for the geometry checks: removes the poly of the
# outermost dummy at the left end of the top row (the leftmost gate over the
# highest diffusion row). Its head contact and metal stay, now over nothing.

import klayout.db as db
from shapes import KIT_LAYERS, rows_of, take


def edit(layout, kit="sky130A"):
    layers = KIT_LAYERS[kit]
    poly_index, poly = take(layout, layers["poly"])
    diff = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layers["diff"]))).merged()
    top_row = max(rows_of(diff), key=lambda polygon: polygon.bbox().top)
    gates = poly & db.Region(top_row)
    outer = min(gates.each(), key=lambda polygon: polygon.bbox().left)
    layout.top_cell().shapes(poly_index).insert(poly - poly.overlapping(db.Region(outer)))
