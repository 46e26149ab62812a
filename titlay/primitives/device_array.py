"""Matched MOS devices in rows of shared diffusion, dummies at both ends, one ring."""

import klayout.db as db

from titlay.layout import LayoutError
from titlay.primitives import guard_ring

ROW_GAP = 1000
BUS_PITCH = 600
BUS_WIDTH = 320
PAD_WIDTH = 320
CONNECTOR_PITCH = 640


class Finger:
    def __init__(self, device, gate, left, right, dummy=False):
        self.device = device
        self.gate = gate
        self.left = left
        self.right = right
        self.dummy = dummy


def strips_for(row, block):
    """Orient each finger so that neighbours share a strip.

    Returns the fingers with their left and right strip nets. A row whose
    neighbours have no net in common can't share diffusion and is refused.
    """
    for first_left in ("d", "s"):
        fingers = []
        device = block.devices[row[0]]
        left = device.nets[first_left]
        ok = True
        for name in row:
            device = block.devices[name]
            if left == device.nets["s"]:
                right = device.nets["d"]
            elif left == device.nets["d"]:
                right = device.nets["s"]
            else:
                ok = False
                break
            fingers.append(Finger(name, device.nets["g"], left, right))
            left = right
        if ok:
            return fingers
    raise LayoutError(f"block {block.name}: row {''.join(row)} has neighbours that share no "
                      f"source or drain, so its diffusion can't be shared")


def add_dummies(fingers, count):
    start = fingers[0].left
    end = fingers[-1].right
    head = [Finger(None, start, start, start, dummy=True) for _ in range(count)]
    tail = [Finger(None, end, end, end, dummy=True) for _ in range(count)]
    return head + fingers + tail


def draw(canvas, block, group, rows):
    """Draw the rows of one match group and its ring; returns the ring's outer box.

    rows: lists of device names, one list a row, top row first. Row k > 0 is
    mirrored about the gap below the row above, so the gate contacts of the
    top row point up and those of the bottom row point down.
    """
    kit = canvas.kit
    rules = kit.RULES
    devices = [block.devices[name] for name in group.devices]
    kind = devices[0].kind
    width = round(devices[0].w * 1000)
    length = round(devices[0].l * 1000)
    bodies = {d.nets["b"] for d in devices}
    if len(bodies) != 1:
        raise LayoutError(f"block {block.name}: devices of group {'/'.join(group.devices)} have "
                          f"different bulk nets, so they can't share one ring")
    body = bodies.pop()
    layers = kit.DEVICE_LAYERS[kind]
    if group.ring != layers["ring"]:
        raise LayoutError(f"block {block.name}: a {kind} group needs a {layers['ring']} ring, "
                          f"not {group.ring}")

    strip = rules["licon"] + 2 * rules["licon_gate_space"]
    pitch = strip + length
    planned = [add_dummies(strips_for(row, block), group.dummies) for row in rows]
    if len(rows) > 2:
        raise LayoutError(f"block {block.name}: at most two rows a group are drawn so far")

    # buses inside each row's diffusion
    row_nets = []
    for fingers in planned:
        sd = []
        gates = []
        for finger in fingers:
            for net in (finger.left, finger.right):
                if net not in sd:
                    sd.append(net)
            if not finger.dummy and finger.gate not in gates:
                gates.append(finger.gate)
        row_nets.append((sd, gates))
    need = max(len(sd) for sd, _ in row_nets) * BUS_PITCH + 2 * rules["licon_diff_enclosure"]
    if width < need:
        raise LayoutError(f"block {block.name}: W = {width / 1000} um is too narrow for "
                          f"{max(len(sd) for sd, _ in row_nets)} source/drain buses across the "
                          f"row; {need / 1000} um is the least drawn so far")

    bus_y = {}
    for index, fingers in enumerate(planned):
        sign = 1 if index == 0 else -1
        base = ROW_GAP // 2
        bus_y[index] = _draw_row(canvas, fingers, row_nets[index], width, length, strip, pitch,
                                 layers, sign, base)

    # connect the rows at the left
    left_edge = 0
    needed = []
    for net in block.ports + block.inner:
        if sum(1 for index in bus_y if net in bus_y[index]) > 1:
            needed.append(net)
    for k, net in enumerate(needed):
        x = left_edge - 700 - k * CONNECTOR_PITCH
        ys = [bus_y[index][net] for index in bus_y if net in bus_y[index]]
        canvas.box("met1", x - PAD_WIDTH // 2, min(ys) - BUS_WIDTH // 2,
                   x + PAD_WIDTH // 2, max(ys) + BUS_WIDTH // 2)
        for index in bus_y:
            if net in bus_y[index]:
                y = bus_y[index][net]
                _via(canvas, x, y)
                canvas.box("met2", x - PAD_WIDTH // 2, y - BUS_WIDTH // 2, 0, y + BUS_WIDTH // 2)

    # ports on the top row's buses
    labelled = set()
    for index in sorted(bus_y):
        for net, y in bus_y[index].items():
            if net in block.ports and net not in labelled:
                k = needed.index(net) if net in needed else 0
                x = left_edge - 700 - k * CONNECTOR_PITCH if net in needed else strip // 2
                canvas.label("met2", net, x - PAD_WIDTH // 2, y - BUS_WIDTH // 2,
                             x + PAD_WIDTH // 2, y + BUS_WIDTH // 2)
                labelled.add(net)

    # implants over the diffusion
    diff = canvas.cell.bbox(canvas.layer("diff"))
    implant = rules["implant_enclosure"]
    canvas.box(layers["implant"], diff.left - implant, diff.bottom - implant,
               diff.right + implant, diff.top + implant)
    if layers["hvntm"]:
        grow = rules["hvntm_enclosure"]
        canvas.box("hvntm", diff.left - grow, diff.bottom - grow, diff.right + grow, diff.top + grow)

    # ring around it all
    front = canvas.bbox(["diff", "poly"]).enlarged(rules["diff_tap_space"], rules["diff_tap_space"])
    metal = canvas.bbox(["li", "met1", "met2"]).enlarged(300, 300)
    hole = front + metal
    outer = guard_ring.draw(canvas, (hole.left, hole.bottom, hole.right, hole.top), group.ring, body)
    if layers["well"]:
        grow = rules["nwell_tap_enclosure"]
        canvas.box(layers["well"], outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        canvas.box("hvi", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    else:
        grow = rules["hvi_enclosure"]
        canvas.box("hvi", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer


def _via(canvas, x, y):
    half = canvas.kit.RULES["via1"] // 2
    canvas.box("via1", x - half, y - half, x + half, y + half)


def _draw_row(canvas, fingers, nets, width, length, strip, pitch, layers, sign, base):
    """One row; y is measured away from the gap, sign flips it for the lower row."""
    rules = canvas.kit.RULES
    sd_nets, gate_nets = nets

    def box(layer, left, y0, right, y1):
        a = base + y0
        b = base + y1
        if sign < 0:
            a, b = -b, -a
        return canvas.box(layer, left, a, right, b)

    def at(y):
        return sign * (base + y)

    count = len(fingers)
    total = (count + 1) * strip + count * length
    box("diff", 0, 0, total, width)

    # bus positions, centred in the diffusion
    bus_y = {}
    for k, net in enumerate(sd_nets):
        offset = (k - (len(sd_nets) - 1) / 2) * BUS_PITCH
        bus_y[net] = round(width / 2 + offset)
    gate_y = {net: width + 1000 + k * BUS_PITCH for k, net in enumerate(gate_nets)}

    # source and drain strips
    strip_nets = [fingers[0].left] + [f.right for f in fingers]
    enclosure = rules["licon_diff_enclosure"]
    for i, net in enumerate(strip_nets):
        x0 = i * pitch
        centre = x0 + strip // 2
        half = rules["licon"] // 2
        cut_lo, cut_hi = enclosure, width - enclosure
        y0 = base + cut_lo
        y1 = base + cut_hi
        if sign < 0:
            y0, y1 = -y1, -y0
        span = canvas.cuts("licon", rules["licon"], rules["licon_space"], centre - half, y0, centre + half, y1)
        li = (centre - half, span[1] - rules["li_licon_enclosure"], centre + half, span[3] + rules["li_licon_enclosure"])
        if sign < 0:
            pass
        canvas.box("li", *li)
        mspan = canvas.cuts("mcon", rules["mcon"], rules["mcon_space"], centre - half, span[1], centre + half, span[3])
        m1 = [centre - PAD_WIDTH // 2, mspan[1] - rules["met1_mcon_enclosure"],
              centre + PAD_WIDTH // 2, mspan[3] + rules["met1_mcon_enclosure"]]
        outermost = i in (0, len(strip_nets) - 1)
        if outermost:
            reach = at(width + 530)
            m1[1] = min(m1[1], reach)
            m1[3] = max(m1[3], reach)
        canvas.box("met1", *m1)
        _via(canvas, centre, at(bus_y[net]))

    # gates, heads and gate pads
    head_width = max(length, rules["licon"] + 2 * rules["licon_poly_enclosure"])
    head_lo = width + rules["poly_licon_diff_space"]
    head_hi = head_lo + rules["licon"]
    top_gate = max(gate_y.values()) + BUS_WIDTH // 2 if gate_y else width + 530
    for i, finger in enumerate(fingers):
        x0 = i * pitch + strip
        centre = x0 + length // 2
        box("poly", x0, -rules["poly_endcap"], x0 + length, head_hi + rules["licon_poly_enclosure"])
        box("poly", centre - head_width // 2, head_lo - rules["licon_poly_enclosure"],
            centre - head_width // 2 + head_width, head_hi + rules["licon_poly_enclosure"])
        half = rules["licon"] // 2
        box("licon", centre - half, head_lo, centre + half, head_hi)
        box("li", centre - half - rules["li_licon_enclosure"], head_lo,
            centre + half + rules["li_licon_enclosure"], head_hi)
        box("mcon", centre - half, head_lo, centre + half, head_hi)
        pad_top = head_hi + rules["met1_mcon_enclosure"] if finger.dummy else top_gate
        box("met1", centre - PAD_WIDTH // 2, head_lo - rules["met1_mcon_enclosure"],
            centre + PAD_WIDTH // 2, pad_top)
        if not finger.dummy:
            _via(canvas, centre, at(gate_y[finger.gate]))

    # dummy gates tied to the outermost strip
    head_box_lo = head_lo - rules["met1_mcon_enclosure"]
    head_box_hi = head_hi + rules["met1_mcon_enclosure"]
    dummies = [i for i, f in enumerate(fingers) if f.dummy]
    left_dummies = [i for i in dummies if i < count // 2]
    right_dummies = [i for i in dummies if i >= count // 2]
    if left_dummies:
        inner = max(left_dummies) * pitch + strip + length // 2 + PAD_WIDTH // 2
        box("met1", strip // 2 - PAD_WIDTH // 2, head_box_lo, inner, head_box_hi)
    if right_dummies:
        inner = min(right_dummies) * pitch + strip + length // 2 - PAD_WIDTH // 2
        end = count * pitch + strip // 2 + PAD_WIDTH // 2
        box("met1", inner, head_box_lo, end, head_box_hi)

    # npc over the gate heads
    first = strip + length // 2 - head_width // 2
    last = (count - 1) * pitch + strip + length // 2 - head_width // 2 + head_width
    box("npc", first - rules["npc_enclosure"], head_lo - rules["npc_enclosure"],
        last + rules["npc_enclosure"], head_hi + rules["npc_enclosure"])

    # buses across the row
    for net, y in bus_y.items():
        box("met2", 0, y - BUS_WIDTH // 2, total, y + BUS_WIDTH // 2)
    for net, y in gate_y.items():
        box("met2", 0, y - BUS_WIDTH // 2, total, y + BUS_WIDTH // 2)

    return {net: at(y) for net, y in list(bus_y.items()) + list(gate_y.items())}
