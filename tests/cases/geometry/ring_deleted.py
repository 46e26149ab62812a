# Deliberate test fault for the geometry checks: removes one tap ring with its
# licon, li, mcon and metal1 loop. Of the rings that hold no other tap, the
# leftmost goes, so a pair loses its only ring and a cell of several groups
# loses the ring of its leftmost group.

import klayout.db as db
from shapes import TAP, take

OVER_TAP = [(66, 44), (67, 20), (67, 44), (68, 20)]


def edit(layout):
    cell = layout.top_cell()
    tap_index, tap = take(layout, TAP)

    # innermost rings, leftmost first
    rings = []
    for polygon in tap.each():
        if polygon.holes() != 1:
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        if (tap & hole).is_empty():
            rings.append(polygon)
    ring = db.Region(min(rings, key=lambda polygon: polygon.bbox().left))

    cell.shapes(tap_index).insert(tap - ring)
    for layer in OVER_TAP:
        index, region = take(layout, layer)
        cell.shapes(index).insert(region - region.overlapping(ring))
