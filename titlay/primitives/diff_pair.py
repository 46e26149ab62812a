"""Common-centroid differential pair: ABBA over BAAB in two rows."""

from titlay.description import DescriptionError
from titlay.layout import Canvas
from titlay.primitives import device_array


def rows_for(block, group):
    if len(group.devices) != 2:
        raise DescriptionError(f"block {block.name}: a differential pair matches exactly two devices")
    first, second = group.devices
    m = block.devices[first].m
    if block.devices[second].m != m:
        raise DescriptionError(f"block {block.name}: devices {first} and {second} of the pair "
                               f"have different multiplicity")
    if m % 2:
        raise DescriptionError(f"block {block.name}: a pair drawn ABBA over BAAB needs an "
                               f"even multiplicity (got {m})")
    return device_array.pair_rows(first, second, m)


def periods(block):
    """Fingers of each device in one column period of ABBA over BAAB, for the netlist."""
    first, second = block.matches[0].devices
    if block.devices[first].m % 4:
        raise DescriptionError(f"block {block.name}: a netlist of periods of ABBA over BAAB needs "
                               f"a multiplicity that is a multiple of 4")
    return [{first: 4, second: 4}]


def build(block, kit):
    block.check(kit)
    if len(block.matches) != 1:
        raise DescriptionError(f"block {block.name}: a differential pair cell holds one match group")
    group = block.matches[0]
    canvas = Canvas(kit, block.name)
    device_array.draw(canvas, block, group, rows_for(block, group))
    return canvas
