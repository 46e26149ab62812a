# Deliberate test fault for the geometry checks: deletes every label (text and
# pin shape) of one net. Its metal stays, so the net still leaves the ring but
# carries no name.

from shapes import labels_of


def edit(layout, net, kit="sky130A"):
    for text, pin in labels_of(layout, net, kit):
        text.delete()
        pin.delete()
