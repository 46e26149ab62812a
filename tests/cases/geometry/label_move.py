# Deliberate test fault for the geometry checks: moves every label (text and
# pin shape) of one net by dx and dy nm. A move of a few grid steps keeps the
# text on its metal2 wire, which is 320 nm wide.

import klayout.db as db
from shapes import labels_of


def edit(layout, net, dx=0, dy=0, kit="sky130A"):
    for text, pin in labels_of(layout, net, kit):
        text.transform(db.Trans(dx, dy))
        pin.transform(db.Trans(dx, dy))
