# Shared by the deliberate test faults of this folder: sky130A layers and a
# helper that lifts a layer out of the whole hierarchy.

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)


def take(layout, layer):
    """The merged shapes of one layer, taken out of every cell."""
    index = layout.layer(*layer)
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    return index, region
