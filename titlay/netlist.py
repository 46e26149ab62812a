"""SPICE subcircuits with the kit's device names and pin order."""

from titlay import kits


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def device_lines(block, kit):
    """The kit device instance repeated m times, with W and L on each.

    Neither m= nor mult= is written: on sky130 an m= gives all fingers one
    mismatch draw, and signoff's LVS multiplies only by m.
    """
    kit = kits.load(kit)
    lines = []
    for device in block.devices.values():
        model = kit.DEVICES[device.kind]
        pins = " ".join(device.nets[pin] for pin in kits.KINDS[device.kind])
        for index in range(device.m):
            lines.append(f"X{device.name}_{index} {pins} {model} "
                         f"W={_number(device.w)} L={_number(device.l)}")
    return lines


def subcircuit(block, kit):
    kit = kits.load(kit)
    block.check(kit)
    lines = [f".subckt {block.name} {' '.join(block.ports)}"]
    lines += device_lines(block, kit)
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"


def write(block, kit, path):
    text = f"* {block.name}, written by titlay.netlist for {kits.load(kit).NAME}\n"
    text += subcircuit(block, kit)
    with open(path, "w") as handle:
        handle.write(text)
    return path
