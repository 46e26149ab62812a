# Deliberate test fault for the geometry checks: removes every via1 cut that
# sits on a tap ring. In a group whose sources are on the ring's net these
# cuts are the joins of the source buses to the ring, so the buses and their
# metal2 stubs are left floating. The ring itself keeps its cuts up to metal1.

import klayout.db as db
from shapes import KIT_LAYERS, take


def edit(layout, kit="sky130A"):
    layers = KIT_LAYERS[kit]
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layers["tap"]))).merged()
    rings = db.Region([polygon for polygon in tap.each() if polygon.holes() == 1])
    index, via1 = take(layout, layers["via1"])
    layout.top_cell().shapes(index).insert(via1 - via1.interacting(rings))
