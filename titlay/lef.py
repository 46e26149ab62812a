"""LEF abstracts of drawn cells: size, pins on their metal, obstructions."""

import klayout.db as db

from titlay.layout import LayoutError


def write(canvas, block, path):
    box = canvas.bbox()
    if box.left or box.bottom:
        raise LayoutError(f"cell {block.name}: the layout is not at the origin")
    dbu = canvas.layout.dbu
    width = box.width() * dbu
    height = box.height() * dbu

    def rect(b):
        return f"RECT {b[0] * dbu:.3f} {b[1] * dbu:.3f} {b[2] * dbu:.3f} {b[3] * dbu:.3f} ;"

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {block.name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {block.name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for port in block.ports:
        shapes = [(metal, b) for net, metal, b in canvas.pins if net == port]
        if not shapes:
            raise LayoutError(f"cell {block.name}: port {port} has no pin in the layout")
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for metal, b in shapes:
            if metal not in canvas.kit.LEF_LAYERS:
                raise LayoutError(f"cell {block.name}: port {port} is on {metal}, which has no LEF layer")
            lines += [f"      LAYER {canvas.kit.LEF_LAYERS[metal]} ;", f"        {rect(b)}"]
        lines += ["    END", f"  END {port}"]
    # metal anywhere in the hierarchy is covered
    lines.append("  OBS")
    for layer, name in canvas.kit.LEF_LAYERS.items():
        index = canvas.layout.find_layer(*canvas.kit.LAYERS[layer])
        if index is not None and not db.Region(canvas.cell.begin_shapes_rec(index)).is_empty():
            lines += [f"    LAYER {name} ;", f"      {rect((box.left, box.bottom, box.right, box.top))}"]
    lines += ["  END", f"END {block.name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path
