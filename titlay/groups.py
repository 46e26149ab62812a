"""A block's groups as cells of their own, and their unrouted placement in the floorplan."""

import importlib.util
import os

from titlay import kits, lef, netlist
from titlay.description import Block, DescriptionError
from titlay.layout import Canvas, LayoutError
from titlay.primitives import device_array

MOS_KINDS = ("nmos_hv", "pmos_hv")

# channels left between cells and between bands of the placement, in nm
CHANNEL = 4000


def load(path, sizes, kit):
    """The block that a description script describes from its sizes file.

    The script gives describe(sizes, kit) and load_sizes(path), and may give
    FLOORPLAN, its bands of group names from the top.
    """
    if not os.path.isfile(path):
        raise DescriptionError(f"{path}: no such description script")
    spec = importlib.util.spec_from_file_location(f"description_{os.path.basename(os.path.dirname(path))}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ("describe", "load_sizes"):
        if not hasattr(module, name):
            raise DescriptionError(f"{path}: the script gives no {name}()")
    block = module.describe(module.load_sizes(sizes), kit)
    return block, getattr(module, "FLOORPLAN", None)


def cell_name(block, group):
    return f"{block.name}_{group.name}"


def cell_of(block, group):
    """One group as a block of its own: its devices, and every net they touch as a port."""
    devices = [block.devices[name] for name in group.devices]
    used = {net for device in devices for net in device.nets.values()}
    ports = [net for net in block.ports + block.inner if net in used]
    cell = Block(cell_name(block, group), ports=ports, kit=block.kit)
    for device in devices:
        cell.device(device.name, device.kind, w=device.w, l=device.l, m=device.m, series=device.series,
                    **device.nets)
    if group.pattern == "common_centroid":
        cell.match(*group.devices, pattern=group.pattern, dummies=group.dummies, ring=group.ring,
                   name=group.name, mirrored=group.mirrored)
    elif group.pattern == "none":
        cell.group(*group.devices, dummies=group.dummies, ring=group.ring, name=group.name)
    else:
        cell.isolate(group.devices[0], dummies=group.dummies, ring=group.ring, group=group.name)
    return cell


def drawn_groups(block):
    """The groups that are drawn as cells now: those of MOS devices."""
    return [group for group in block.groups()
            if all(block.devices[name].kind in MOS_KINDS for name in group.devices)]


def cells(block):
    """{cell name: cell block} of every drawn group, in the block's group order."""
    return {cell_name(block, group): cell_of(block, group) for group in drawn_groups(block)}


def draw(cell, kit, share=None):
    """The canvas of one group cell, in the layout of share if given."""
    group = cell.groups()[0]
    canvas = Canvas(kit, cell.name, share)
    device_array.draw(canvas, cell, group, device_array.rows_for(cell, group))
    return canvas.finish()


def band_names(band):
    """The group names of one band: its centred group, then each pair from the axis outward."""
    centre, pairs = band
    return [name for name in [centre] + [name for pair in pairs for name in pair] if name is not None]


def check_floorplan(block, floorplan):
    """Refuse a floorplan that leaves out a drawn group, names one twice or names no group.

    Each band is (centred group or None, ((left, right), ...)), the pairs read
    from the axis outward, either side of a pair None where it stands alone.
    """
    for band in floorplan:
        if len(band) != 2 or any(len(pair) != 2 for pair in band[1]):
            raise LayoutError(f"block {block.name}: a band of the floorplan is not (centre, pairs): {band!r}")
    named = [name for band in floorplan for name in band_names(band)]
    repeated = sorted({name for name in named if named.count(name) > 1})
    if repeated:
        raise LayoutError(f"block {block.name}: group {repeated[0]} stands twice in the floorplan")
    missing = sorted({group.name for group in drawn_groups(block)} - set(named))
    if missing:
        raise LayoutError(f"block {block.name}: group {missing[0]} is drawn but stands in no band "
                          f"of the floorplan")
    strangers = sorted(set(named) - {group.name for group in block.groups()})
    if strangers:
        raise LayoutError(f"block {block.name}: the floorplan names {strangers[0]}, which is no group")


def place(block, floorplan, drawn, kit, share):
    """An unrouted top cell that places every drawn cell band by band from the top.

    The centred group of a band sits on the axis x = 0, and the two groups of
    each pair at equal distances left and right of it, so twins of equal
    width lie at mirror places.
    """
    check_floorplan(block, floorplan)
    top = Canvas(kit, f"{block.name}_placed", share)
    y = 0
    for centre, pairs in floorplan:
        pieces = [drawn.get(centre)] + [drawn.get(name) for pair in pairs for name in pair]
        boxes = [piece.cell.bbox() for piece in pieces if piece is not None]
        if not boxes:
            continue
        height = max(box.height() for box in boxes)

        def put(piece, x):
            box = piece.cell.bbox()
            top.place(piece.cell, x - box.left, y - height + (height - box.height()) // 2 - box.bottom)

        reach = CHANNEL // 2
        if drawn.get(centre) is not None:
            box = drawn[centre].cell.bbox()
            put(drawn[centre], -(box.width() // 2))
            reach = box.width() - box.width() // 2 + CHANNEL
        for left, right in pairs:
            widths = [drawn[name].cell.bbox().width() for name in (left, right) if name in drawn]
            if not widths:
                continue
            if left in drawn:
                put(drawn[left], -reach - drawn[left].cell.bbox().width())
            if right in drawn:
                put(drawn[right], reach)
            reach += max(widths) + CHANNEL
        y -= height + CHANNEL
    return top


def build(path, sizes, kit, out, size_limit):
    """Write the group cells of a described block and its placed GDS; returns the paths."""
    kit = kits.load(kit)
    block, floorplan = load(path, sizes, kit)
    if floorplan is None:
        raise DescriptionError(f"{path}: the script gives no FLOORPLAN")
    return build_block(block, floorplan, kit, out, size_limit)


def build_block(block, floorplan, kit, out, size_limit):
    """Write GDS, SPICE and LEF of every drawn group cell and the placed GDS; returns the paths."""
    check_floorplan(block, floorplan)
    for folder in ("gds", "spice", "lef"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)

    share = None
    drawn = {}
    written = []
    for group in drawn_groups(block):
        cell = cell_of(block, group)
        canvas = draw(cell, kit, share)
        share = share or canvas
        drawn[group.name] = canvas
        paths = [canvas.write(os.path.join(out, "gds", f"{cell.name}.gds")),
                 netlist.write(cell, kit, os.path.join(out, "spice", f"{cell.name}.spice")),
                 lef.write(canvas, cell, os.path.join(out, "lef", f"{cell.name}.lef"))]
        for view in paths:
            size_limit(view)
        written += paths
    if share is None:
        raise LayoutError(f"block {block.name}: no group of MOS devices to draw")

    placed = place(block, floorplan, drawn, kit, share)
    placed_path = placed.write(os.path.join(out, "gds", f"{placed.name}.gds"))
    return written, placed_path, os.path.getsize(placed_path)

