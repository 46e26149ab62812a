# Deliberate test fault for the geometry checks: adds a box on layer 1/0,
# which the sky130A kit table does not name.

import klayout.db as db


def edit(layout):
    layout.top_cell().shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
