"""Closed tap rings with contacts and metal1 all round."""

import klayout.db as db

from titlay.description import Block
from titlay.layout import Canvas, LayoutError


def draw(canvas, inner, kind, net, label=True):
    """Draw a ring whose hole is the box inner = (left, bottom, right, top).

    Returns the outer box of the tap. A ring inside a larger cell is drawn
    without a label and joined to its net by the cell.
    """
    kit = canvas.kit
    if kind not in kit.RINGS:
        raise LayoutError(f"{canvas.name}: unknown ring {kind!r}")
    rules = kit.RULES
    width = rules["tap_width"]
    left, bottom, right, top = (canvas.snap(v) for v in inner)
    outer = (left - width, bottom - width, right + width, top + width)
    hole = db.Region(db.Box(left, bottom, right, top))
    ring = db.Region(db.Box(*outer)) - hole
    canvas.region("tap", ring)

    # implant, where the tie needs one
    tap_implant = kit.RINGS[kind]["tap_implant"]
    if tap_implant:
        implant = rules["tap_implant_enclosure"]
        grown = db.Region(db.Box(*outer)).sized(implant) - hole.sized(-implant)
        canvas.region(tap_implant, grown)

    # the kit's ring stack above the tap: each conductor a loop along the
    # centre line, each cut in rows along the sides
    band_width = rules["ring_band"]
    inset = (width - band_width) // 2
    band = db.Region(db.Box(outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset))
    band -= db.Region(db.Box(left - inset, bottom - inset, right + inset, top + inset))
    upper = kit.RING_STACK[1:]
    for cut, conductor in zip(upper[0::2], upper[1::2]):
        canvas.region(conductor, band)
        _side_cuts(canvas, cut, rules[cut], rules[f"{cut}_space"], left, bottom, right, top, width)

    # port on the left side
    if label:
        canvas.label("met1", net, outer[0] + inset, (bottom + top) // 2 - band_width // 2,
                     left - inset, (bottom + top) // 2 + band_width // 2)
    return outer


def _side_cuts(canvas, layer, size, space, left, bottom, right, top, width):
    # the ends stay clear of the corners, where li and metal1 are inset
    margin = 60
    end = 200
    canvas.cuts(layer, size, space, left - width + end, top, right + width - end, top + width)
    canvas.cuts(layer, size, space, left - width + end, bottom - width, right + width - end, bottom)
    canvas.cuts(layer, size, space, left - width, bottom + margin, left, top - margin)
    canvas.cuts(layer, size, space, right, bottom + margin, right + width, top - margin)


def ring_cell(kit, kind, width_um, height_um, name=None):
    """A lone ring cell: a ring of the given hole size and its one port."""
    canvas = Canvas(kit, name or f"ring_{kind}")
    net = "vss" if kind == "ptap" else "vdd"
    inner = (0, 0, round(width_um * 1000), round(height_um * 1000))
    outer = draw(canvas, inner, kind, net)
    _wells(canvas, outer, kind)
    block = Block(canvas.name, ports=net, kit=kit)
    return canvas, block


def _wells(canvas, outer, kind):
    """The ring's well, if it has one, and the thick-oxide marker over it all."""
    rules = canvas.kit.RULES
    thick = canvas.kit.THICK_OXIDE
    well = canvas.kit.RINGS[kind]["well"]
    if well:
        box = db.Box(*outer).enlarged(rules["nwell_tap_enclosure"], rules["nwell_tap_enclosure"])
        canvas.box(well, box.left, box.bottom, box.right, box.top)
        canvas.box(thick, box.left, box.bottom, box.right, box.top)
    else:
        grow = rules[f"{thick}_enclosure"]
        canvas.box(thick, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)


wells = _wells
