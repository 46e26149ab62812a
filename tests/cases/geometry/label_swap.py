# Deliberate test fault for the geometry checks: swaps the labels (text and
# pin shape) of each pair of nets between their places, so that a net of side
# B leaves on side A and the other way round. The metal stays as drawn. Each
# net has one label, at the ring's outer edge.

import klayout.db as db
from shapes import labels_of


def edit(layout, pairs=(("da", "db"),), kit="sky130A"):
    for first, second in pairs:
        (first_text, first_pin), = labels_of(layout, first, kit)
        (second_text, second_pin), = labels_of(layout, second, kit)
        step = db.Vector(second_text.text.x - first_text.text.x, second_text.text.y - first_text.text.y)
        for text, pin, move in ((first_text, first_pin, step), (second_text, second_pin, -step)):
            text.transform(db.Trans(move))
            pin.transform(db.Trans(move))
