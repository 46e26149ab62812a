# Deliberate test fault for the geometry checks: moves every gate of device ma
# of a pair (dummies = 1) by dx or dy. The gates of ma are found by their place
# in the rows, not by extraction: the top row is D ABBA ... ABBA D and the
# bottom row D BAAB ... BAAB D. A move in x shifts the poly over the
# diffusion; a move in y shifts the diffusion under the poly, because the poly
# runs past the diffusion and a moved poly would leave the gate where it was.

import klayout.db as db
from shapes import KIT_LAYERS, rows_of, take


def gates_of_ma(poly, diff):
    rows = sorted(rows_of(diff), key=lambda polygon: -polygon.bbox().top)
    found = db.Region()
    for number, row in enumerate(rows):
        gates = sorted((poly & db.Region(row)).each(), key=lambda polygon: polygon.bbox().left)
        active = gates[1:-1]
        places = (0, 3) if number == 0 else (1, 2)
        for index, gate in enumerate(active):
            if index % 4 in places:
                found.insert(gate)
    return found


def edit(layout, dx=0, dy=0, kit="sky130A"):
    layers = KIT_LAYERS[kit]
    poly_index, poly = take(layout, layers["poly"])
    diff_index, diff = take(layout, layers["diff"])
    gates = gates_of_ma(poly, diff)
    if dx:
        poly = poly - gates + gates.moved(dx, 0)
    if dy:
        diff = diff - gates + gates.moved(0, dy)
    for index, region in ((poly_index, poly), (diff_index, diff)):
        layout.top_cell().shapes(index).insert(region.merged())
