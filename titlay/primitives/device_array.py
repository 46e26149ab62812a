"""Matched MOS devices in rows of shared diffusion, dummies at both ends, one ring."""

from titlay.layout import LayoutError
from titlay.primitives import guard_ring

ROW_GAP = 1000
BUS_PITCH = 600
BUS_WIDTH = 320
PAD_WIDTH = 320
CONNECTOR_PITCH = 640
EXIT_RISE = 500


class Finger:
    def __init__(self, device, gate, left, right):
        self.device = device
        self.gate = gate
        self.left = left
        self.right = right

    def key(self):
        return (self.device, self.gate, self.left, self.right)


def strips_for(row, block):
    """Orient each finger so that neighbours share a strip.

    Returns the fingers with their left and right strip nets. A row that can
    start on a source does, so its dummies sit on the source rather than on a
    drain that may be a high-impedance output. A row whose neighbours have no
    net in common can't share diffusion and is refused.
    """
    for first_left in ("s", "d"):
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
    """The fewest fingers after which the row repeats itself."""
    count = len(fingers)
    for period in range(1, count + 1):
        if count % period == 0 and all(fingers[i].key() == fingers[i - period].key()
                                       for i in range(period, count)):
            return period
    return count


class Row:
    """One row of active fingers with its dummies, buses and repeating period.

    Heights are measured away from the gap between the rows, from the
    diffusion edge nearest to it, so a lower row is the same drawing mirrored.
    """

    def __init__(self, fingers, dummies, width):
        self.fingers = fingers
        self.dummies = dummies
        self.start = fingers[0].left
        self.end = fingers[-1].right
        self.period = period_of(fingers)
        self.repeat = len(fingers) // self.period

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
        return (period, self.repeat, self.dummies, sd(self.start), sd(self.end),
                len(self.sd_nets), len(self.gate_nets))

    @property
    def count(self):
        return len(self.fingers) + 2 * self.dummies


def draw(canvas, block, group, rows, exits=(), label=True):
    """Draw the rows of one group and its ring.

    rows: lists of device names, one list a row, top row first. Rows go in
    pairs, the lower row of a pair mirrored about the gap between them, so
    the gate contacts of the upper row point up and those of the lower row
    down. A further pair is placed below, and a row shorter than the longest
    is centred on it. Each net in exits gets a connector at the left that
    ends in a via1 and a metal2 pad above everything else in the ring's hole.

    Returns the ring's outer box and {net: (x, y)} of the exit vias.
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
    nets = {net for d in devices for pin, net in d.nets.items() if pin != "b"}
    strangers = [net for net in exits if net not in nets]
    if strangers:
        raise LayoutError(f"block {block.name}: net {strangers[0]} leaves group "
                          f"{'/'.join(group.devices)}, which has no device on it")

    planned = [Row(strips_for(row, block), group.dummies, width) for row in rows]
    buses = max(len(row.sd_nets) for row in planned)
    need = buses * BUS_PITCH + 2 * rules[f"{kit.DIFF_STACK[1]}_diff_enclosure"]
    if width < need:
        raise LayoutError(f"block {block.name}: W = {width / 1000} um is too narrow for "
                          f"{buses} source/drain buses across the row; {need / 1000} um is the "
                          f"least that is drawn")

    # row cells, and each row's left end when centred on the longest
    shapes = Shapes(canvas, width, length)
    cells = {}
    for row in planned:
        signature = row.signature()
        if signature not in cells:
            cells[signature] = shapes.row_cell(row)
    longest = max(shapes.row_width(row) for row in planned)
    starts = []
    for row in planned:
        spare = longest - shapes.row_width(row)
        if spare % (2 * kit.GRID):
            raise LayoutError(f"block {block.name}: a row of {row.count} units can't be centred "
                              f"on the grid under the longest row")
        starts.append(spare // 2)

    # rows in mirrored pairs, each pair below the one before
    base = ROW_GAP // 2
    gap = 0
    placed = []
    for index, row in enumerate(planned):
        cell = cells[row.signature()]
        if index % 2 == 0 and index:
            above = cells[planned[index - 1].signature()].bbox().top
            gap -= base + above + ROW_GAP + base + cell.bbox().top
        sign = 1 if index % 2 == 0 else -1
        canvas.place(cell, starts[index], gap + sign * base, mirror=sign < 0)
        for net, y in list(row.bus_y.items()) + list(row.gate_y.items()):
            placed.append((net, gap + sign * (base + y), starts[index]))

    # connectors at the left join a net's buses and take it out of the group
    conductors = list(kit.DIFF_STACK[2::2]) + ["met2"]
    content_top = canvas.bbox(["diff", "poly"] + conductors).top
    exit_y = content_top + EXIT_RISE
    needed = [net for net in block.ports + block.inner
              if sum(1 for n, _, _ in placed if n == net) > 1 or net in exits]
    connector_x = {net: -700 - k * CONNECTOR_PITCH for k, net in enumerate(needed)}
    for net in needed:
        x = connector_x[net]
        ys = [y for n, y, _ in placed if n == net]
        top = exit_y if net in exits else max(ys)
        canvas.box("met1", x - PAD_WIDTH // 2, min(ys) - BUS_WIDTH // 2,
                   x + PAD_WIDTH // 2, top + BUS_WIDTH // 2)
        for n, y, start in placed:
            if n == net:
                canvas.via("via1", x, y)
                canvas.box("met2", x - PAD_WIDTH // 2, y - BUS_WIDTH // 2, start, y + BUS_WIDTH // 2)
        if net in exits:
            canvas.via("via1", x, exit_y)
            canvas.box("met2", x - PAD_WIDTH // 2, exit_y - BUS_WIDTH // 2,
                       x + PAD_WIDTH // 2, exit_y + BUS_WIDTH // 2)

    # ports on the top row's buses
    if label:
        labelled = set()
        for net, y, _ in placed:
            if net in block.ports and net not in labelled:
                x = connector_x[net] if net in connector_x else shapes.strip // 2
                canvas.label("met2", net, x - PAD_WIDTH // 2, y - BUS_WIDTH // 2,
                             x + PAD_WIDTH // 2, y + BUS_WIDTH // 2)
                labelled.add(net)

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
    outer = guard_ring.draw(canvas, (hole.left, hole.bottom, hole.right, hole.top), group.ring, body,
                            label=label)
    guard_ring.wells(canvas, outer, group.ring)
    return outer, {net: (connector_x[net], exit_y) for net in exits}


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

    def row_cell(self, row):
        canvas = self.canvas
        number = 0
        while canvas.layout.cell(f"{canvas.name}_row{number}") is not None:
            number += 1
        cell = canvas.subcell(f"row{number}")
        period = canvas.subcell(f"row{number}_period")
        head = canvas.subcell(f"row{number}_head")
        tail = canvas.subcell(f"row{number}_tail")
        pitch = self.pitch
        dummies = row.dummies
        top_gate = max(row.gate_y.values()) + BUS_WIDTH // 2

        # one period of the pattern
        for i, finger in enumerate(row.fingers[:row.period]):
            self.strip_shapes(period, i * pitch, row.bus_y[finger.left], outermost=False)
            self.gate_shapes(period, i * pitch + self.strip, row.gate_y[finger.gate], top_gate)

        # dummies at the start, outermost strip first
        for i in range(dummies):
            self.strip_shapes(head, i * pitch, row.bus_y[row.start], outermost=i == 0)
            self.gate_shapes(head, i * pitch + self.strip, None, top_gate)
        inner = (dummies - 1) * pitch + self.strip + self.length // 2 + PAD_WIDTH // 2
        self.box(head, "met1", self.strip // 2 - PAD_WIDTH // 2, self.pad_lo, inner, self.pad_hi)

        # dummies at the end, then the last strip
        for i in range(dummies):
            self.strip_shapes(tail, i * pitch, row.bus_y[row.end], outermost=False)
            self.gate_shapes(tail, i * pitch + self.strip, None, top_gate)
        self.strip_shapes(tail, dummies * pitch, row.bus_y[row.end], outermost=True)
        inner = self.strip + self.length // 2 - PAD_WIDTH // 2
        end = dummies * pitch + self.strip // 2 + PAD_WIDTH // 2
        self.box(tail, "met1", inner, self.pad_lo, end, self.pad_hi)

        # the row itself
        active = len(row.fingers)
        canvas.place(head, 0, 0, into=cell)
        canvas.place(period, dummies * pitch, 0, columns=row.repeat, step=row.period * pitch, into=cell)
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
