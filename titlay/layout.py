"""Drawing on klayout.db in nm, snapped to the kit's grid."""

import os

import klayout.db as db

from titlay import kits


class LayoutError(ValueError):
    pass


def read_gds(path, what="GDS", error=LayoutError):
    """A GDS file read into a new layout; error is raised when it is missing or unreadable."""
    if not os.path.isfile(path):
        raise error(f"{what} {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{what} {path} can't be read: {reason}") from None
    return layout


class Canvas:
    def __init__(self, kit, name, share=None):
        """A top cell named name, in a layout of its own or in that of the canvas share."""
        self.kit = kits.load(kit)
        if share is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
            self.layers = {}
        else:
            if share.kit is not self.kit:
                raise LayoutError(f"{name}: a {self.kit.NAME} cell can't share a {share.kit.NAME} layout")
            self.layout = share.layout
            self.layers = share.layers
        if self.layout.cell(name) is not None:
            raise LayoutError(f"cell {name} is drawn twice")
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.pins = []

    def layer(self, name):
        if name not in self.kit.LAYERS:
            raise LayoutError(f"layer {name!r} is not in the {self.kit.NAME} kit table")
        if name not in self.layers:
            number, datatype = self.kit.LAYERS[name]
            self.layers[name] = self.layout.layer(number, datatype)
        return self.layers[name]

    def snap(self, value):
        grid = self.kit.GRID
        return int(round(value / grid)) * grid

    def box(self, name, left, bottom, right, top, cell=None):
        left, bottom, right, top = (self.snap(v) for v in (left, bottom, right, top))
        if right <= left or top <= bottom:
            raise LayoutError(f"{self.name}: empty {name} box {left},{bottom},{right},{top}")
        self._target(cell).shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def via(self, name, x, y, cell=None):
        """A square cut of the kit's size for layer name, centred on (x, y), placed as its cell."""
        size = self.kit.RULES[name]
        left, bottom = self.snap(x - size // 2), self.snap(y - size // 2)
        self._target(cell).insert(db.CellInstArray(self.cut_cell(name, size).cell_index(),
                                                   db.Trans(left, bottom)))
        return (left, bottom, left + size, bottom + size)

    def region(self, name, region, cell=None):
        self._target(cell).shapes(self.layer(name)).insert(region)

    def _target(self, cell):
        return self.cell if cell is None else cell

    def subcell(self, suffix):
        """A new cell of this layout, named after the top cell."""
        name = f"{self.name}_{suffix}"
        if self.layout.cell(name) is not None:
            raise LayoutError(f"{self.name}: cell {name} is drawn twice")
        return self.layout.create_cell(name)

    def leaf(self, name):
        """A cell of the layout named by its content: (cell, True) when it is new."""
        cell = self.layout.cell(name)
        if cell is not None:
            return cell, False
        return self.layout.create_cell(name), True

    def part(self, suffix):
        """A canvas on a new subcell of this layout, to be placed as one piece."""
        part = Canvas.__new__(Canvas)
        part.kit = self.kit
        part.layout = self.layout
        part.cell = self.subcell(suffix)
        part.name = self.name
        part.layers = self.layers
        part.pins = []
        return part

    def place(self, child, x=0, y=0, mirror=False, columns=1, step=0, into=None):
        """Place child at (x, y), mirrored about the x axis if asked, as a row of columns."""
        x, y, step = self.snap(x), self.snap(y), self.snap(step)
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, x, y)
        parent = self._target(into)
        if columns == 1:
            parent.insert(db.CellInstArray(child.cell_index(), trans))
        else:
            parent.insert(db.CellInstArray(child.cell_index(), trans, db.Vector(step, 0),
                                           db.Vector(0, 0), columns, 1))

    def label(self, metal, net, left, bottom, right, top):
        """A port: pin shape and text on the metal, in the top cell."""
        self.box(f"{metal}_pin", left, bottom, right, top)
        x = self.snap((left + right) / 2)
        y = self.snap((bottom + top) / 2)
        self.cell.shapes(self.layer(f"{metal}_label")).insert(db.Text(net, db.Trans(x, y)))
        self.pins.append((net, metal, (self.snap(left), self.snap(bottom), self.snap(right), self.snap(top))))

    def cuts(self, name, size, space, left, bottom, right, top, cell=None):
        """As many square cuts as fit, centred in the box; at least one."""
        columns = max(1, int((right - left - size) // (size + space)) + 1)
        rows = max(1, int((top - bottom - size) // (size + space)) + 1)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0 = self.snap((left + right - width) / 2)
        y0 = self.snap((bottom + top - height) / 2)
        step = size + space
        self._target(cell).insert(db.CellInstArray(self.cut_cell(name, size).cell_index(), db.Trans(x0, y0),
                                                   db.Vector(step, 0), db.Vector(0, step), columns, rows))
        return (x0, y0, x0 + width, y0 + height)

    def cut_cell(self, name, size):
        """One cut as a subcell, so arrays of cuts stay small in the GDS."""
        cell, new = self.leaf(f"{name}_{size}")
        if new:
            cell.shapes(self.layer(name)).insert(db.Box(0, 0, size, size))
        return cell

    def bbox(self, names=None):
        box = db.Box()
        for name, index in self.layers.items():
            if names is None or name in names:
                box += self.cell.bbox(index)
        return box

    def finish(self):
        """Move the cell so that its lower left corner is at the origin."""
        box = self.bbox()
        shift = db.Trans(-box.left, -box.bottom)
        self.cell.transform(shift)
        self.pins = [(net, metal, (b[0] - box.left, b[1] - box.bottom, b[2] - box.left, b[3] - box.bottom))
                     for net, metal, b in self.pins]
        return self

    def write(self, path):
        """This cell and the cells under it, without the other top cells of a shared layout."""
        options = db.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(path, options)
        return path
