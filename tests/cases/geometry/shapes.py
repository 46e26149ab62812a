# Shared by the deliberate test faults of this folder: sky130A layers, the
# layers of each kit for the faults that run on both, a helper that lifts a
# layer out of the whole hierarchy and one that finds a port's labels.

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)

# diffusion, tap, poly, the ring's layers above its tap, via1, and the text
# and pin layers of each metal; on ihp-sg13g2 diffusion and taps are both Activ
KIT_LAYERS = {
    "sky130A": {"diff": DIFF, "tap": TAP, "poly": POLY,
                "over_tap": [(66, 44), (67, 20), (67, 44), (68, 20)], "via1": (68, 44),
                "labels": [((68, 5), (68, 16)), ((69, 5), (69, 16)), ((70, 5), (70, 16))]},
    "ihp-sg13g2": {"diff": (1, 0), "tap": (1, 0), "poly": (5, 0), "over_tap": [(6, 0), (8, 0)],
                   "via1": (19, 0),
                   "labels": [((8, 25), (8, 2)), ((10, 25), (10, 2)), ((30, 25), (30, 2))]},
}


def rows_of(diff):
    """The diffusion polygons that are rows, not rings."""
    return [polygon for polygon in diff.each() if polygon.holes() == 0]


def take(layout, layer):
    """The merged shapes of one layer, taken out of every cell."""
    index = layout.layer(*layer)
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    return index, region
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)


def left_side(tap):
    """The outer box, the hole box and the left side's box of the first tap ring in a merged tap region."""
    ring = next(polygon for polygon in tap.each() if polygon.holes() == 1)
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return outer, hole, db.Box(outer.left, hole.bottom, hole.left, hole.top)


def labels_of(layout, net, kit):
    """The top cell's texts of one net with the pin shape under each, as (text shape, pin shape)."""
    cell = layout.top_cell()
    found = []
    for text_layer, pin_layer in KIT_LAYERS[kit]["labels"]:
        pins = list(cell.shapes(layout.layer(*pin_layer)).each())
        for shape in cell.shapes(layout.layer(*text_layer)).each():
            if not shape.is_text() or shape.text.string != net:
                continue
            point = db.Point(shape.text.x, shape.text.y)
            pin = next(pin for pin in pins if pin.bbox().contains(point))
            found.append((shape, pin))
    return found
