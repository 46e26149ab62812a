"""Build the reference set's GDS, SPICE and LEF for one kit."""

import argparse
import os
import sys

from titlay import groups, kits, lef, netlist, reference
from titlay.description import Block, DescriptionError
from titlay.layout import LayoutError
from titlay.primitives import cascode_mirror, diff_pair, guard_ring

SIZE_LIMIT = 50 * 1024


DRAW = {"diff_pair": diff_pair.build, "cascode_mirror": cascode_mirror.build}


def reference_cell(name, kit):
    """The primitive and arguments of a reference cell of the kit."""
    known = reference.cells(kit)
    if name not in known:
        raise LayoutError(f"no reference cell {name} on {kits.load(kit).NAME}")
    return known[name]


def build_cell(name, kit):
    block = describe(name, kit)
    primitive, arguments = reference_cell(name, kit)
    if primitive == "guard_ring":
        canvas, _ = guard_ring.ring_cell(kit, arguments["kind"], arguments["width_um"],
                                         arguments["height_um"], name=name)
    else:
        canvas = DRAW[primitive](block, kit)
    canvas.finish()
    return canvas, block


def describe(name, kit):
    """The description of a reference cell, without drawing it."""
    primitive, arguments = reference_cell(name, kit)
    arguments = {key: value for key, value in arguments.items() if key != "netlist"}
    if primitive == "guard_ring":
        net = "vss" if arguments["kind"] == "ptap" else "vdd"
        return Block(name, ports=net, kit=kit)
    if primitive == "diff_pair":
        return reference.pair(name, **arguments).check(kit)
    if primitive == "cascode_mirror":
        return reference.mirror(name, **arguments).check(kit)
    raise LayoutError(f"cell {name}: unknown primitive {primitive}")


def netlist_periods(name, block, kit):
    primitive, arguments = reference_cell(name, kit)
    style = arguments.get("netlist", "flat")
    if style == "flat":
        return None
    if style == "periods" and primitive == "diff_pair":
        return diff_pair.periods(block)
    raise LayoutError(f"cell {name}: no {style} netlist is written for a {primitive}")


def check_size(path, limit=SIZE_LIMIT):
    size = os.path.getsize(path)
    if size >= limit:
        raise LayoutError(f"{path} is {size} bytes, over the {limit} byte limit of a view")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--block", help="a block's description script, whose groups are built as cells")
    parser.add_argument("--sizes", help="the sizes file of the block's description")
    parser.add_argument("--patterns", action="store_true",
                        help="the reference set's group of each pattern, built as cells")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    if bool(args.block) != bool(args.sizes):
        parser.error("--block and --sizes are given together")
    if (args.block or args.patterns) and args.cells or (args.block and args.patterns):
        parser.error("reference cells, --patterns and --block are built apart")
    try:
        kit = kits.load(args.kit)
        if args.block or args.patterns:
            if args.patterns:
                written, placed, size = groups.build_block(*reference.patterns(kit), kit, args.out, check_size)
            else:
                written, placed, size = groups.build(args.block, args.sizes, kit, args.out, check_size)
            print(f"{kit.NAME} {args.block or 'patterns'}: {len(written) // 3} group cells, "
                  f"{os.path.basename(placed)} of {size} bytes")
            return 0
        names = args.cells or list(reference.cells(kit))
        for folder in ("gds", "spice", "lef"):
            os.makedirs(os.path.join(args.out, folder), exist_ok=True)
        for name in names:
            canvas, block = build_cell(name, kit)
            paths = [canvas.write(os.path.join(args.out, "gds", f"{name}.gds")),
                     netlist.write(block, kit, os.path.join(args.out, "spice", f"{name}.spice"),
                                   netlist_periods(name, block, kit)),
                     lef.write(canvas, block, os.path.join(args.out, "lef", f"{name}.lef"))]
            for path in paths:
                check_size(path)
            print(f"{kit.NAME} {name}: " + ", ".join(os.path.basename(p) for p in paths))
    except (kits.KitError, DescriptionError, LayoutError) as error:
        print(f"titlay.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
