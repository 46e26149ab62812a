"""Find kit cells that equal one of our cells on diffusion, poly and metal1."""

import argparse
import os
import sys

import klayout.db as db

from titlay import kits
from titlay.layout import read_gds as read_layout

# every compared shape is scaled to this database unit
COMPARE_DBU = 0.001

# the 8 rotations and mirrors
ORIENTATIONS = tuple(db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4))

# kit libraries read in this process, by path and layers
_LIBRARIES = {}


class OriginalError(ValueError):
    pass


def kit_layers(kit):
    names = getattr(kit, "ORIGINAL_LAYERS", None)
    if not names:
        raise OriginalError(f"the {kit.NAME} kit table has no ORIGINAL_LAYERS")
    for name in names:
        if name not in kit.LAYERS:
            raise OriginalError(f"layer {name!r} of ORIGINAL_LAYERS is not in the {kit.NAME} kit table")
    return tuple(kit.LAYERS[name] for name in names)


def kit_library_paths(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OriginalError("PDK_ROOT is not set, so the kit libraries can't be found")
    libraries = getattr(kit, "ORIGINAL_LIBRARIES", None)
    if not libraries:
        raise OriginalError(f"the {kit.NAME} kit table has no ORIGINAL_LIBRARIES")
    paths = [os.path.join(root, library) for library in libraries]
    for path in paths:
        if not os.path.isfile(path):
            raise OriginalError(f"kit library {path} is missing (PDK_ROOT={root})")
    return paths


def read_gds(path, what):
    return read_layout(path, what, OriginalError)


def flat_regions(layout, cell, layers):
    """Merged shapes of the cell and all its subcells, one region a layer."""
    scale = db.ICplxTrans(layout.dbu / COMPARE_DBU)
    regions = []
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is None:
            regions.append(db.Region())
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if not scale.is_unity():
            region.transform(scale)
        regions.append(region.merged())
    return regions


def footprint(regions):
    """Regions moved to a common origin, keyed by size and areas."""
    box = db.Box()
    for region in regions:
        box += region.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    moved = [region.transformed(shift) for region in regions]
    key = (box.width(), box.height(), tuple(region.area() for region in regions))
    return key, moved


def load_library(path, layers):
    """Footprints of every top cell of a kit library, read once a process."""
    cache_key = (os.path.realpath(path), layers)
    if cache_key in _LIBRARIES:
        return _LIBRARIES[cache_key]
    layout = read_gds(path, "kit library")
    names = []
    index = {}
    for cell in layout.top_cells():
        names.append(cell.name)
        regions = flat_regions(layout, cell, layers)
        if all(region.is_empty() for region in regions):
            continue
        key, moved = footprint(regions)
        index.setdefault(key, []).append((cell.name, moved))

    # a library with nothing to compare would pass every cell
    if not index:
        raise OriginalError(f"kit library {path} has no top cell with shapes on the compared layers")
    _LIBRARIES[cache_key] = (names, index)
    return names, index


def load_kit(kit):
    try:
        kit = kits.load(kit)
    except kits.KitError as error:
        raise OriginalError(str(error)) from None
    layers = kit_layers(kit)
    libraries = [load_library(path, layers) for path in kit_library_paths(kit)]
    return kit, layers, libraries


def kit_cells(kit):
    """Names of the kit cells that every cell is compared with."""
    _, _, libraries = load_kit(kit)
    return [name for names, _ in libraries for name in names]


def twins(gds_path, cell_name, kit):
    kit, layers, libraries = load_kit(kit)
    layout = read_gds(gds_path, "GDS")
    cell = layout.cell(cell_name)
    if cell is None:
        raise OriginalError(f"cell {cell_name} is not in {gds_path}")
    regions = flat_regions(layout, cell, layers)
    if all(region.is_empty() for region in regions):
        names = ", ".join(kit.ORIGINAL_LAYERS)
        raise OriginalError(f"cell {cell_name} of {gds_path} has no shapes on {names}, "
                            "so there is nothing to compare")

    # size and areas first, then an exact XOR on each layer
    found = []
    for orientation in ORIENTATIONS:
        key, ours = footprint([region.transformed(orientation) for region in regions])
        for _, index in libraries:
            for name, theirs in index.get(key, ()):
                if name in found:
                    continue
                if all((a ^ b).is_empty() for a, b in zip(ours, theirs)):
                    found.append(name)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    try:
        compared = len(kit_cells(args.kit))
        for cell_name in args.cells:
            found = twins(args.gds, cell_name, args.kit)
            if found:
                status = 1
                result = "equals " + ", ".join(found)
            else:
                result = "no kit cell equals it"
            print(f"{cell_name}: {compared} kit cells compared, {result}")
    except OriginalError as error:
        print(f"titlay.original: {error}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
