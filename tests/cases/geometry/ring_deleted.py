# Deliberate test fault for the geometry checks: removes one tap ring with its
# cuts and conductors up to metal1 (on sky130A licon, li, mcon and metal1, on
# ihp-sg13g2 Cont and Metal1). Of the rings that hold no other ring, the
# leftmost goes, so a pair loses its only ring and a cell of several groups
# loses the ring of its leftmost group. With tap_only the tap alone goes and
# the layers above it stay, so sources joined to the ring keep their net.

import klayout.db as db
from shapes import KIT_LAYERS, take


def edit(layout, kit="sky130A", tap_only=False):
    layers = KIT_LAYERS[kit]
    cell = layout.top_cell()
    tap_index, tap = take(layout, layers["tap"])

    # innermost rings, leftmost first
    holed = [polygon for polygon in tap.each() if polygon.holes() == 1]
    rings = []
    for polygon in holed:
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        if all((db.Region(other) & hole).is_empty() for other in holed if other != polygon):
            rings.append(polygon)
    ring = db.Region(min(rings, key=lambda polygon: polygon.bbox().left))

    cell.shapes(tap_index).insert(tap - ring)
    if tap_only:
        return
    for layer in layers["over_tap"]:
        index, region = take(layout, layer)
        cell.shapes(index).insert(region - region.overlapping(ring))
