"""SPICE subcircuits with the kit's device names and pin order."""

from titlay import kits
from titlay.description import DescriptionError


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def _finger_lines(device, kit, count):
    """The kit device instance repeated count times, with W and L on each.

    Neither m= nor mult= is written: on sky130 an m= gives all fingers one
    mismatch draw, and signoff's LVS multiplies only by m.
    """
    model = kit.DEVICES[device.kind]
    values = instance_sizes(kit, device.kind, device.w, device.l)
    if device.series == 1:
        pins = " ".join(device.nets[pin] for pin in kits.KINDS[device.kind])
        return [f"X{device.name}_{index} {pins} {model} {values}" for index in range(count)]

    # a chain of series units between the two ends, its inner nodes named after the device
    first, last, *rest = kits.KINDS[device.kind]
    lines = []
    for index in range(count):
        nodes = [device.nets[first]]
        nodes += [f"{device.name}_{index}_{step}" for step in range(1, device.series)]
        nodes.append(device.nets[last])
        for step in range(device.series):
            pins = " ".join([nodes[step], nodes[step + 1]] + [device.nets[pin] for pin in rest])
            lines.append(f"X{device.name}_{index}_{step} {pins} {model} {values}")
    return lines


def instance_sizes(kit, kind, w, l):
    """The size parameters of one kit instance, for example W=5 L=1 or w=5u l=1u."""
    sizes = {"w": w, "l": l}
    unit = getattr(kit, "SIZE_UNIT", "")
    return " ".join(f"{key}={_number(sizes[key.lower()])}{unit}" for key in kit.PARAMETERS[kind])


def _check_periods(block, periods):
    """Each period as a list of (device, fingers a period), and its repeat."""
    if not isinstance(periods, (list, tuple)):
        raise DescriptionError(f"block {block.name}: periods must be a list of dicts, "
                               f"one for each group, not {type(periods).__name__}")
    checked = []
    owner = {}
    for index, period in enumerate(periods):
        if not isinstance(period, dict):
            raise DescriptionError(f"block {block.name}: period {index} is not a dict "
                                   f"of device names and fingers a period")
        if not period:
            raise DescriptionError(f"block {block.name}: period {index} names no device")
        entries = []
        for name, count in period.items():
            if name not in block.devices:
                raise DescriptionError(f"block {block.name}: period {index} names device "
                                       f"{name}, which is not described")
            if name in owner:
                raise DescriptionError(f"block {block.name}: device {name} is in periods "
                                       f"{owner[name]} and {index}")
            owner[name] = index
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise DescriptionError(f"block {block.name}: device {name} has {count!r} "
                                       f"fingers a period, which is not a whole number of 1 or more")
            device = block.devices[name]
            if device.m % count:
                raise DescriptionError(f"block {block.name}: device {name} has m={device.m}, "
                                       f"which is not a multiple of its {count} fingers a period")
            entries.append((device, count))

        repeats = {device.m // count for device, count in entries}
        if len(repeats) > 1:
            listed = ", ".join(f"{device.name} {device.m // count}" for device, count in entries)
            raise DescriptionError(f"block {block.name}: period {index} repeats its devices "
                                   f"a different number of times ({listed})")
        checked.append((entries, repeats.pop()))
    return checked


def subcircuit(block, kit, periods=None):
    """The block as one flat subcircuit, or with its periods as subcircuits.

    Every finger of a period keeps its own kit device line, and with it its
    own mismatch draw. The period subcircuit is repeated by instance lines,
    never by m=.
    """
    kit = kits.load(kit)
    block.check(kit)
    checked = _check_periods(block, periods or [])
    nets = block.ports + block.inner

    # period subcircuits
    lines = []
    calls = []
    in_period = set()
    for index, (entries, repeat) in enumerate(checked):
        name = f"{block.name}_period{index}"
        used = {net for device, _ in entries for net in device.nets.values()}
        pins = " ".join(net for net in nets if net in used)
        lines.append(f".subckt {name} {pins}")
        for device, count in entries:
            lines += _finger_lines(device, kit, count)
            in_period.add(device.name)
        lines.append(f".ends {name}")
        calls += [f"X{name}_{number} {pins} {name}" for number in range(repeat)]

    # top subcircuit
    flat = []
    for device in block.devices.values():
        if device.name not in in_period:
            flat += _finger_lines(device, kit, device.m)
    inner = {f"{device.name}_{index}_{step}" for device in block.devices.values() if device.series > 1
             for index in range(device.m) for step in range(1, device.series)}
    named = sorted(inner & set(nets))
    if named:
        raise DescriptionError(f"block {block.name}: net {named[0]} is also an inner node of a chain "
                               f"of series units")
    clashes = {line.split()[0] for line in flat} & {line.split()[0] for line in calls}
    if clashes:
        raise DescriptionError(f"block {block.name}: instance name {sorted(clashes)[0]} of a "
                               f"flat device is also a period instance")
    lines.append(f".subckt {block.name} {' '.join(block.ports)}")
    lines += flat + calls
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"


def write(block, kit, path, periods=None):
    text = f"* {block.name}, written by titlay.netlist for {kits.load(kit).NAME}\n"
    text += subcircuit(block, kit, periods)
    with open(path, "w") as handle:
        handle.write(text)
    return path
