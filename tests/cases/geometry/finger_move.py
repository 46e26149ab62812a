# Deliberate test fault for the geometry checks: moves the poly shapes that lie
# inside a box (um, top cell coordinates) by dx nm along x. A poly finger that
# runs past its diffusion moves its gate with it.

import klayout.db as db
from shapes import POLY, take


def edit(layout, box, dx):
    index, poly = take(layout, POLY)
    left, bottom, right, top = (round(value / layout.dbu) for value in box)
    moved = poly.inside(db.Region(db.Box(left, bottom, right, top)))
    layout.top_cell().shapes(index).insert((poly - moved + moved.moved(dx, 0)).merged())
