"""MOS devices in rows of shared diffusion, dummies at both ends, one ring a group."""

import hashlib
import math

from titlay.description import DescriptionError
from titlay.layout import LayoutError
from titlay.primitives import guard_ring

ROW_GAP = 1000
BUS_PITCH = 600
BUS_WIDTH = 320
PAD_WIDTH = 320
CONNECTOR_OFFSET = 700
CONNECTOR_PITCH = 640
EXIT_RISE = 500
EXIT_PITCH = 600

# Longest row the patterns aim for, in nm; a longer one is split into rows.
# Splitting makes a group taller, and the ring is its only tap, so the
# latch-up distance is checked on the drawing.
ROW_SPAN = 100000


# patterns

def swapped(row, swap):
    return [swap.get(name, name) for name in row]


def pair_rows(a, b, m, pairs=1):
    """Two devices of a shared source: rows ABBA... over their swap BAAB..., for any even m.

    The lower row of each pair is the upper with A and B swapped, so every
    position holds each device once over the pair, and both centroids fall
    on the middle of the pair. pairs splits m over that many row pairs.
    """
    if m % (2 * pairs):
        raise DescriptionError(f"devices {a} and {b}: m = {m} can't be split into {pairs} row pairs "
                               f"of even rows")
    fingers = m // pairs
    top = [(a, b, b, a)[i % 4] for i in range(fingers)]
    return [top, swapped(top, {a: b, b: a})] * pairs


def stack_rows(a, b, m):
    """Two devices that share only a gate: one-device rows A, B, B, A from the top."""
    half = m // 2
    return [[a] * half, [b] * half, [b] * half, [a] * half]


def four_rows(fixed_a, fixed_b, controlled_a, controlled_b, fixed_m, controlled_m):
    """Two sides of a fixed and a controlled part: a pair row over its swap, each row
    mirror-symmetric in fixed against controlled units, so all four centroids meet.

    The fixed units take mirror pairs of places spread along the row, with as
    many on side A as on side B.
    """
    if fixed_m % 2 or controlled_m % 2:
        raise DescriptionError(f"{fixed_m} fixed and {controlled_m} controlled units a side; "
                               f"both need even counts")
    fingers = fixed_m + controlled_m
    wanted = fixed_m // 2

    def spread(choices, count):
        return [choices[int((j + 0.5) * len(choices) / count)] for j in range(count)] if count else []

    # ABBA pairs each place with one of the other side in a row of 2 modulo 4
    # units, and with its own side in a multiple of 4, where an odd count of
    # fixed pairs takes the phase AABB instead, whose places pair across
    phase = ("a", "b", "b", "a") if fingers % 4 == 2 or wanted % 2 == 0 else ("a", "a", "b", "b")
    sides = [phase[i % 4] for i in range(fingers)]
    places = {"ab": [], "aa": [], "bb": []}
    for i in range(fingers // 2):
        places["".join(sorted(sides[i] + sides[fingers - 1 - i]))].append(i)
    if places["ab"]:
        chosen = spread(places["ab"], wanted)
    else:
        chosen = spread(places["aa"], wanted // 2) + spread(places["bb"], wanted // 2)
    fixed = set(chosen) | {fingers - 1 - i for i in chosen}
    names = {("a", True): fixed_a, ("b", True): fixed_b, ("a", False): controlled_a,
             ("b", False): controlled_b}
    top = [names[(side, i in fixed)] for i, side in enumerate(sides)]
    swap = {fixed_a: fixed_b, fixed_b: fixed_a, controlled_a: controlled_b, controlled_b: controlled_a}
    return [top, swapped(top, swap)]


def single_rows(name, m, pitch):
    """One unmatched device in rows of nearly equal length, none longer than ROW_SPAN."""
    per_row = max(1, ROW_SPAN // pitch)
    count = math.ceil(m / per_row)
    return [[name] * (m // count + (1 if index < m % count else 0)) for index in range(count)]


def finger_pitch(kit, length_um):
    rules = kit.RULES
    contact = kit.DIFF_STACK[1]
    return rules[contact] + 2 * rules[f"{contact}_gate_space"] + round(length_um * 1000)


def rows_for(block, group):
    """The rows of a group of the block by its pattern, top row first.

    A multiplicity that no pattern takes is refused with the group's name and
    the multiplicities that it would take.
    """
    devices = [block.devices[name] for name in group.devices]
    label = f"block {block.name}, group {group.name}"
    if group.pattern in ("none", "alone"):
        rows = []
        for device in devices:
            rows += single_rows(device.name, device.m, finger_pitch(block.kit, device.l))
        return rows
    if group.pattern != "common_centroid":
        raise DescriptionError(f"{label}: no rows are drawn for pattern {group.pattern!r}")

    ms = [device.m for device in devices]
    odd = [device.name for device in devices if device.m % 2]
    if odd:
        raise DescriptionError(f"{label}: device {odd[0]} has m = {block.devices[odd[0]].m}; every "
                               f"matched device needs an even m, so that each row and its swap "
                               f"hold it alike")
    if len(devices) == 2:
        a, b = devices
        if a.m != b.m:
            raise DescriptionError(f"{label}: m = {a.m} and {b.m}; two matched devices are drawn "
                                   f"with equal even m")
        if a.nets["s"] == b.nets["s"]:
            pitch = finger_pitch(block.kit, a.l)
            pairs = 1
            while a.m // pairs * pitch > ROW_SPAN and a.m % (4 * pairs) == 0:
                pairs *= 2
            try:
                return pair_rows(a.name, b.name, a.m, pairs)
            except DescriptionError as error:
                raise DescriptionError(f"{label}: {error}") from None
        if a.nets["g"] == b.nets["g"]:
            return stack_rows(a.name, b.name, a.m)
        raise DescriptionError(f"{label}: {a.name} and {b.name} share neither a source nor a gate, "
                               f"so neither a pair row nor one-device rows can hold them")
    if len(devices) == 4:
        fixed_a, fixed_b, controlled_a, controlled_b = devices
        same_side = fixed_a.nets["d"] == controlled_a.nets["d"] and fixed_b.nets["d"] == controlled_b.nets["d"]
        one_source = len({device.nets["s"] for device in devices}) == 1
        if not (same_side and one_source):
            raise DescriptionError(f"{label}: four devices are drawn as two sides of one source, "
                                   f"listed fixed A, fixed B, controlled A, controlled B, each side "
                                   f"on one drain")
        if fixed_a.m != fixed_b.m or controlled_a.m != controlled_b.m:
            raise DescriptionError(f"{label}: m = {' : '.join(str(m) for m in ms)}; the two sides "
                                   f"need equal even m, such as {fixed_a.m} : {fixed_a.m} : "
                                   f"{controlled_a.m} : {controlled_a.m}")
        try:
            return four_rows(*(device.name for device in devices), fixed_a.m, controlled_a.m)
        except DescriptionError as error:
            raise DescriptionError(f"{label}: {error}") from None
    raise DescriptionError(f"{label}: a matched group of {len(devices)} devices has no pattern; "
                           f"two devices of equal even m or four of m a : a : c : c are drawn")


# rows

class Finger:
    def __init__(self, device, gate, left, right):
        self.device = device
        self.gate = gate
        self.left = left
        self.right = right

    def key(self):
        return (self.device, self.gate, self.left, self.right)


def strips_for(row, block, first=("s", "d")):
    """Orient each finger so that neighbours share a strip.

    Returns the fingers with their left and right strip nets. A row that can
    start on a source does, so its dummies sit on the source rather than on a
    drain that may be a high-impedance output, unless first names the pins
    to try in another order. A row whose neighbours have no net in common
    can't share diffusion and is refused.
    """
    for first_left in first:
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


def period_of(fingers):
    """The fewest fingers after which the row repeats itself, the last repeat maybe cut short."""
    count = len(fingers)
    for period in range(1, count + 1):
        if all(fingers[i].key() == fingers[i - period].key() for i in range(period, count)):
            return period
    return count


class Row:
    """One row of active fingers with its dummies, buses and repeating period.

    Heights are measured away from the gap between the rows, from the
    diffusion edge nearest to it, so a lower row is the same drawing mirrored.
    """

    def __init__(self, fingers, dummies, width, length):
        self.fingers = fingers
        self.dummies = dummies
        self.width = width
        self.length = length
        self.start = fingers[0].left
        self.end = fingers[-1].right
        self.period = period_of(fingers)
        self.repeat = len(fingers) // self.period
        self.rest = len(fingers) % self.period

        self.sd_nets = []
        self.gate_nets = []
        for finger in fingers:
            for net in (finger.left, finger.right):
                if net not in self.sd_nets:
                    self.sd_nets.append(net)
            if finger.gate not in self.gate_nets:
                self.gate_nets.append(finger.gate)
        self.bus_y = {}
        for k, net in enumerate(self.sd_nets):
            offset = (k - (len(self.sd_nets) - 1) / 2) * BUS_PITCH
            self.bus_y[net] = round(width / 2 + offset)
        self.gate_y = {net: width + 1000 + k * BUS_PITCH for k, net in enumerate(self.gate_nets)}

    def signature(self):
        """What the drawing depends on: bus places by index, never net names."""
        sd = self.sd_nets.index
        gate = self.gate_nets.index
        period = tuple((sd(f.left), gate(f.gate)) for f in self.fingers[:self.period])
        return (period, self.repeat, self.rest, self.dummies, sd(self.start), sd(self.end),
                len(self.sd_nets), len(self.gate_nets), self.length)

    @property
    def count(self):
        return len(self.fingers) + 2 * self.dummies


# exits

def mirrored_start(block, group, row):
    """The pins to start a row on: a row of side B alone starts where its side A row ends.

    A row of an odd count of one device starts on a source and ends on a
    drain, so side B's row is drawn the other way round, as the mirror image
    of side A's, and each edge's exits face the same nets on both sides.
    """
    sides = group.sides()
    if sides is None or not set(row) <= set(sides[1]):
        return ("s", "d")
    partner = dict(zip(sides[1], sides[0]))
    fingers = strips_for([partner[name] for name in row], block)
    end = block.devices[fingers[-1].device]
    return ("s", "d") if fingers[-1].right == end.nets["s"] else ("d", "s")


def latchup_reach(diffusions, hole):
    """Largest distance from any point of the diffusion boxes to the nearest side of the hole.

    The distance to the nearest side is concave over the hole, so on each box
    it peaks at the box's point nearest the hole's centre.
    """
    cx, cy = hole.center().x, hole.center().y
    reach = 0
    for left, bottom, right, top in diffusions:
        x, y = min(max(cx, left), right), min(max(cy, bottom), top)
        reach = max(reach, min(x - hole.left, hole.right - x, y - hole.bottom, hole.top - y))
    return reach


def exit_slots(block, group, nets):
    """Where each net leaves: (left net, right net) a slot, in the order of the block's nets.

    A matched group brings the nets of its A devices out at its left edge and
    those of its B devices at its right edge, a pin of A opposite the same pin
    of B, and a net of both sides at both edges, so a mirrored route of one
    side meets its own net. Any other group brings every net out at the left.
    """
    order = block.ports + block.inner
    sides = group.sides()
    slots = []
    if sides is None:
        for net in sorted(nets, key=order.index):
            slots.append((net, None))
        return slots
    for a, b in zip(*sides):
        for pin in ("d", "g", "s"):
            left, right = block.devices[a].nets[pin], block.devices[b].nets[pin]
            slot = (left if left in nets else None, right if right in nets else None)
            if slot != (None, None) and slot not in slots:
                slots.append(slot)
    placed = {net for slot in slots for net in slot}
    for net in sorted(nets - placed, key=order.index):
        slots.append((net, None))
    return slots


def draw(canvas, block, group, rows, exits=None, label=True):
    """Draw the rows of one group and its ring.

    rows: lists of device names, one list a row, top row first. Rows go in
    pairs, the lower row of a pair mirrored about the gap between them, so
    the gate contacts of the upper row point up and those of the lower row
    down. A further pair is placed below, and a row shorter than the longest
    is centred on it. A source on the ring's net is joined to the ring at
    each bus. Each net in exits (by default every port of the block on the
    group's devices) rises at its side to a height of its own above the rows,
    and with label, runs on metal2 to the ring's outer edge, where it is the
    port.

    Returns the ring's outer box and {net: [(x, y), ...]} of the exit vias.
    """
    kit = canvas.kit
    rules = kit.RULES
    devices = [block.devices[name] for name in group.devices]
    kind = devices[0].kind
    if any(device.kind != kind for device in devices):
        raise LayoutError(f"block {block.name}: group {group.name} mixes device kinds")
    bodies = {d.nets["b"] for d in devices}
    if len(bodies) != 1:
        raise LayoutError(f"block {block.name}: devices of group {'/'.join(group.devices)} have "
                          f"different bulk nets, so they can't share one ring")
    body = bodies.pop()
    layers = kit.DEVICE_LAYERS[kind]
    if group.ring != layers["ring"]:
        raise LayoutError(f"block {block.name}: a {kind} group needs a {layers['ring']} ring, "
                          f"not {group.ring}")
    nets = {net for d in devices for pin, net in d.nets.items() if pin != "b"}
    joined = {d.nets["s"] for d in devices if d.nets["s"] == body}
    if exits is None:
        exits = [net for net in block.ports if net in nets]
    strangers = [net for net in exits if net not in nets]
    if strangers:
        raise LayoutError(f"block {block.name}: net {strangers[0]} leaves group "
                          f"{'/'.join(group.devices)}, which has no device on it")
    leaving = set(exits) - joined

    sizes = {name: (round(block.devices[name].w * 1000), round(block.devices[name].l * 1000))
             for name in group.devices}
    planned = []
    for row in rows:
        row_sizes = {sizes[name] for name in row}
        if len(row_sizes) != 1:
            raise LayoutError(f"block {block.name}: a row of group {group.name} mixes W or L")
        width, length = row_sizes.pop()
        planned.append(Row(strips_for(row, block, mirrored_start(block, group, row)), group.dummies,
                           width, length))
        buses = len(planned[-1].sd_nets)
        need = buses * BUS_PITCH + 2 * rules[f"{kit.DIFF_STACK[1]}_diff_enclosure"]
        if width < need:
            raise LayoutError(f"block {block.name}: W = {width / 1000} um is too narrow for "
                              f"{buses} source/drain buses across the row; {need / 1000} um is the "
                              f"least that is drawn")

    # row cells, shared by content, and each row's left end when centred on the longest
    shapes = {(row.width, row.length): Shapes(canvas, row.width, row.length) for row in planned}
    cells = [shapes[(row.width, row.length)].row_cell(row) for row in planned]
    widths = [shapes[(row.width, row.length)].row_width(row) for row in planned]
    longest = max(widths)
    matched = group.pattern == "common_centroid"
    starts = []
    for row, row_width in zip(planned, widths):
        spare = longest - row_width
        if matched and spare % (2 * kit.GRID):
            raise LayoutError(f"block {block.name}: a row of {row.count} units can't be centred "
                              f"on the grid under the longest row")
        starts.append(canvas.snap(spare // 2 - (spare // 2) % kit.GRID))

    # rows in mirrored pairs, each pair below the one before
    base = ROW_GAP // 2
    gap = 0
    placed = []
    diffusions = []
    for index, row in enumerate(planned):
        cell = cells[index]
        if index % 2 == 0 and index:
            above = cells[index - 1].bbox().top
            gap -= base + above + ROW_GAP + base + cell.bbox().top
        sign = 1 if index % 2 == 0 else -1
        canvas.place(cell, starts[index], gap + sign * base, mirror=sign < 0)
        near, far = gap + sign * base, gap + sign * (base + row.width)
        diffusions.append((starts[index], min(near, far), starts[index] + widths[index], max(near, far)))
        for net, y in list(row.bus_y.items()) + list(row.gate_y.items()):
            placed.append((net, gap + sign * (base + y), starts[index], starts[index] + widths[index]))

    # connectors at each side join a net's buses and take it out of the group
    conductors = list(kit.DIFF_STACK[2::2]) + ["met2"]
    content_top = canvas.bbox(["diff", "poly"] + conductors).top
    exit_base = content_top + EXIT_RISE
    needed = (leaving | {net for net, *_ in placed if sum(1 for n, *_ in placed if n == net) > 1}) - joined
    slots = exit_slots(block, group, needed)
    # Both connectors of a slot span the lower of their buses, so the A and
    # B nets of rows stacked A, B, B, A get metal1 of one length.
    columns = []
    for k, slot in enumerate(slots):
        lowest = min(y for n, y, *_ in placed if n in slot)
        for side, net in zip((-1, 1), slot):
            if net is None:
                continue
            x = -CONNECTOR_OFFSET - k * CONNECTOR_PITCH if side < 0 else \
                longest + CONNECTOR_OFFSET + k * CONNECTOR_PITCH
            columns.append((net, side, x, exit_base + k * EXIT_PITCH, lowest))
    vias = {}
    for net, side, x, height, lowest in columns:
        buses_of = [(y, start, end) for n, y, start, end in placed if n == net]
        ys = [y for y, _, _ in buses_of]
        top = height if net in leaving else max(ys)
        canvas.box("met1", x - PAD_WIDTH // 2, lowest - BUS_WIDTH // 2,
                   x + PAD_WIDTH // 2, top + BUS_WIDTH // 2)
        for y, start, end in buses_of:
            canvas.via("via1", x, y)
            if side < 0:
                canvas.box("met2", x - PAD_WIDTH // 2, y - BUS_WIDTH // 2, start, y + BUS_WIDTH // 2)
            else:
                canvas.box("met2", end, y - BUS_WIDTH // 2, x + PAD_WIDTH // 2, y + BUS_WIDTH // 2)
        if net in leaving:
            canvas.via("via1", x, height)
            canvas.box("met2", x - PAD_WIDTH // 2, height - BUS_WIDTH // 2,
                       x + PAD_WIDTH // 2, height + BUS_WIDTH // 2)
            vias.setdefault(net, []).append((x, height))

    # implants over the diffusion, where the kind needs one
    diff = canvas.bbox(["diff"])
    if layers["implant"]:
        implant = rules["implant_enclosure"]
        canvas.box(layers["implant"], diff.left - implant, diff.bottom - implant,
                   diff.right + implant, diff.top + implant)
    if layers["hvntm"]:
        grow = rules["hvntm_enclosure"]
        canvas.box("hvntm", diff.left - grow, diff.bottom - grow, diff.right + grow, diff.top + grow)

    # ring around it all
    front = canvas.bbox(["diff", "poly"]).enlarged(rules["diff_tap_space"], rules["diff_tap_space"])
    metal = canvas.bbox(conductors).enlarged(300, 300)
    hole = front + metal
    reach = latchup_reach(diffusions, hole)
    if reach >= kit.LATCHUP_DISTANCE:
        raise LayoutError(f"block {block.name}: group {group.name} puts diffusion {reach / 1000:.2f} um "
                          f"from its ring, its only tap, and the kit's latch-up rule asks under "
                          f"{kit.LATCHUP_DISTANCE / 1000:g} um; fewer rows or a smaller group would fit")
    outer = guard_ring.draw(canvas, (hole.left, hole.bottom, hole.right, hole.top), group.ring, body,
                            label=label)
    guard_ring.wells(canvas, outer, group.ring)

    # a source on the ring's net joins the ring at every bus, on both sides of a matched group
    band = rules["tap_width"] // 2
    join_sides = (-1, 1) if group.sides() is not None else (-1,)
    for net, y, start, end in placed:
        if net not in joined:
            continue
        for side in join_sides:
            x = hole.left - band if side < 0 else hole.right + band
            canvas.via("via1", x, y)
            cover = rules["via1"] // 2 + rules["via1_enclosure"]
            if side < 0:
                canvas.box("met2", x - cover, y - BUS_WIDTH // 2, start, y + BUS_WIDTH // 2)
            else:
                canvas.box("met2", end, y - BUS_WIDTH // 2, x + cover, y + BUS_WIDTH // 2)

    # each leaving net runs to the ring's outer edge, where it is labelled
    if label:
        for net, side, x, height, _ in columns:
            if net not in leaving:
                continue
            edge = outer[0] if side < 0 else outer[2]
            low, high = sorted((edge, x - side * PAD_WIDTH // 2))
            canvas.box("met2", low, height - BUS_WIDTH // 2, high, height + BUS_WIDTH // 2)
            pin = (edge, edge + PAD_WIDTH) if side < 0 else (edge - PAD_WIDTH, edge)
            canvas.label("met2", net, pin[0], height - BUS_WIDTH // 2, pin[1], height + BUS_WIDTH // 2)
    return outer, vias


class Shapes:
    """Strips, gates and rows of one unit size, drawn into cells of their own.

    A row cell holds its diffusion, npc and buses, one cell of dummies at each
    end and one period of the pattern placed as an array, so a row's GDS does
    not grow with the number of fingers.
    """

    def __init__(self, canvas, width, length):
        kit = canvas.kit
        rules = kit.RULES
        self.canvas = canvas
        self.rules = rules
        self.width = width
        self.length = length

        # diffusion and gate stacks up to metal1: the first cut, then each
        # conductor with the cut above it
        self.diff_stack = kit.DIFF_STACK
        self.poly_stack = kit.POLY_STACK
        contact = self.diff_stack[1]
        self.contact = contact
        self.poly_contact = self.poly_stack[1]
        top_cut = self.poly_stack[-2]
        self.strip = rules[contact] + 2 * rules[f"{contact}_gate_space"]
        self.pitch = self.strip + length
        poly_contact = rules[self.poly_contact]
        self.head_width = max(length, poly_contact + 2 * rules[f"{self.poly_contact}_poly_enclosure"])
        self.head_lo = width + rules[f"poly_{self.poly_contact}_diff_space"]
        self.head_hi = self.head_lo + poly_contact
        self.pad_lo = self.head_lo - rules[f"met1_{top_cut}_enclosure"]
        self.pad_hi = self.head_hi + rules[f"met1_{top_cut}_enclosure"]

    def box(self, cell, layer, left, bottom, right, top):
        return self.canvas.box(layer, left, bottom, right, top, cell=cell)

    def leaf(self, kind, content):
        """A part of a row named by its own drawing: (cell, True) when it is new."""
        text = repr((kind, content, self.width, self.length, self.canvas.kit.NAME))
        return self.canvas.leaf(f"{kind}_w{self.width}_l{self.length}_"
                                f"{hashlib.sha1(text.encode()).hexdigest()[:10]}")

    def row_cell(self, row):
        """The row's cell, drawn once for each content and shared by every group that has it.

        Its period, dummy ends and short repeat are cells named by their own
        content, so two rows that differ only in length share them.
        """
        canvas = self.canvas
        cell, new = self.leaf("row", row.signature())
        if not new:
            return cell
        pitch = self.pitch
        dummies = row.dummies
        top_gate = max(row.gate_y.values()) + BUS_WIDTH // 2

        def fingers_cell(kind, fingers):
            content = (tuple((row.bus_y[f.left], row.gate_y[f.gate]) for f in fingers), top_gate)
            part, new = self.leaf(kind, content)
            if new:
                for i, finger in enumerate(fingers):
                    self.strip_shapes(part, i * pitch, row.bus_y[finger.left], outermost=False)
                    self.gate_shapes(part, i * pitch + self.strip, row.gate_y[finger.gate], top_gate)
            return part

        # one period of the pattern
        period = fingers_cell("period", row.fingers[:row.period])

        # dummies at the start, outermost strip first
        head, new = self.leaf("head", (dummies, row.bus_y[row.start], top_gate))
        if new:
            for i in range(dummies):
                self.strip_shapes(head, i * pitch, row.bus_y[row.start], outermost=i == 0)
                self.gate_shapes(head, i * pitch + self.strip, None, top_gate)
            inner = (dummies - 1) * pitch + self.strip + self.length // 2 + PAD_WIDTH // 2
            self.box(head, "met1", self.strip // 2 - PAD_WIDTH // 2, self.pad_lo, inner, self.pad_hi)

        # dummies at the end, then the last strip
        tail, new = self.leaf("tail", (dummies, row.bus_y[row.end], top_gate))
        if new:
            for i in range(dummies):
                self.strip_shapes(tail, i * pitch, row.bus_y[row.end], outermost=False)
                self.gate_shapes(tail, i * pitch + self.strip, None, top_gate)
            self.strip_shapes(tail, dummies * pitch, row.bus_y[row.end], outermost=True)
            inner = self.strip + self.length // 2 - PAD_WIDTH // 2
            end = dummies * pitch + self.strip // 2 + PAD_WIDTH // 2
            self.box(tail, "met1", inner, self.pad_lo, end, self.pad_hi)

        # the row itself, a repeat cut short at its end in a cell of its own
        active = len(row.fingers)
        canvas.place(head, 0, 0, into=cell)
        canvas.place(period, dummies * pitch, 0, columns=row.repeat, step=row.period * pitch, into=cell)
        if row.rest:
            rest = fingers_cell("period", row.fingers[:row.rest])
            canvas.place(rest, (dummies + row.repeat * row.period) * pitch, 0, into=cell)
        canvas.place(tail, (dummies + active) * pitch, 0, into=cell)
        total = self.row_width(row)
        self.box(cell, "diff", 0, 0, total, self.width)
        rules = self.rules
        marker = canvas.kit.POLY_CONTACT_MARKER
        if marker:
            first = self.strip + self.length // 2 - self.head_width // 2
            last = (row.count - 1) * pitch + self.strip + self.length // 2 - self.head_width // 2 + self.head_width
            grow = rules[f"{marker}_enclosure"]
            self.box(cell, marker, first - grow, self.head_lo - grow, last + grow, self.head_hi + grow)
        for y in list(row.bus_y.values()) + list(row.gate_y.values()):
            self.box(cell, "met2", 0, y - BUS_WIDTH // 2, total, y + BUS_WIDTH // 2)
        return cell

    def row_width(self, row):
        return row.count * self.pitch + self.strip

    def strip_shapes(self, cell, x0, bus, outermost):
        """A source or drain strip with its via to the bus at height bus."""
        rules = self.rules
        canvas = self.canvas
        centre = x0 + self.strip // 2
        contact = self.contact
        half = rules[contact] // 2
        enclosure = rules[f"{contact}_diff_enclosure"]
        span = canvas.cuts(contact, rules[contact], rules[f"{contact}_space"], centre - half, enclosure,
                           centre + half, self.width - enclosure, cell=cell)

        # each conductor between the contact and metal1, with the cuts above it
        below = contact
        stack = self.diff_stack
        for conductor, cut in zip(stack[2:-1:2], stack[3::2]):
            grow = rules[f"{conductor}_{below}_enclosure"]
            self.box(cell, conductor, centre - half, span[1] - grow, centre + half, span[3] + grow)
            span = canvas.cuts(cut, rules[cut], rules[f"{cut}_space"], centre - half, span[1],
                               centre + half, span[3], cell=cell)
            below = cut

        # metal1 encloses the top cuts and the via, which sits near the
        # diffusion edge on a narrow row
        reach = rules["via1"] // 2 + rules["via1_enclosure"]
        bottom = min(span[1] - rules[f"met1_{below}_enclosure"], bus - reach)
        top = max(span[3] + rules[f"met1_{below}_enclosure"], bus + reach)
        if outermost:
            top = max(top, self.pad_hi)
        self.box(cell, "met1", centre - PAD_WIDTH // 2, bottom, centre + PAD_WIDTH // 2, top)
        canvas.via("via1", centre, bus, cell=cell)

    def gate_shapes(self, cell, x0, bus, top_gate):
        """A gate with its contacted head; a dummy (bus None) stops at the head."""
        rules = self.rules
        centre = x0 + self.length // 2
        reach = rules[f"{self.poly_contact}_poly_enclosure"]
        self.box(cell, "poly", x0, -rules["poly_endcap"], x0 + self.length, self.head_hi + reach)
        self.box(cell, "poly", centre - self.head_width // 2, self.head_lo - reach,
                 centre - self.head_width // 2 + self.head_width, self.head_hi + reach)
        middle = (self.head_lo + self.head_hi) // 2
        stack = self.poly_stack
        for cut in stack[1::2]:
            half = rules[cut] // 2
            self.box(cell, cut, centre - half, middle - half, centre + half, middle + half)
        for conductor, below in zip(stack[2:-1:2], stack[1::2]):
            half = rules[below] // 2 + rules[f"{conductor}_{below}_enclosure"]
            self.box(cell, conductor, centre - half, self.head_lo, centre + half, self.head_hi)
        pad_top = self.pad_hi if bus is None else top_gate
        self.box(cell, "met1", centre - PAD_WIDTH // 2, self.pad_lo, centre + PAD_WIDTH // 2, pad_top)
        if bus is not None:
            self.canvas.via("via1", centre, bus, cell=cell)
