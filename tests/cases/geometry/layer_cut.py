# Deliberate test fault for the geometry checks: cuts one layer out of a box
# given in um in the top cell's coordinates, through the whole hierarchy. A
# cut that the box crosses keeps the part outside it, as an edit in a layout
# editor would leave it.

import klayout.db as db
from shapes import take


def edit(layout, layer, box):
    index, region = take(layout, layer)
    left, bottom, right, top = (round(value / layout.dbu) for value in box)
    layout.top_cell().shapes(index).insert(region - db.Region(db.Box(left, bottom, right, top)))
