"""Ring, dummy, centroid and exit checks of a built cell against its description."""

import argparse
import itertools
import os
import sys
import traceback
from fractions import Fraction

import klayout.db as db

from titlay import build, groups, kits, reference
from titlay.description import DescriptionError, from_toml
from titlay.layout import LayoutError, read_gds

CHECKS = ("rings", "dummies", "centroids", "exits")

# unit kind of each description kind, and its pins in groups whose order the
# layout can't tell (source and drain of a MOS are interchangeable)
UNIT_KINDS = {"nmos_hv": "nmos_hv", "pmos_hv": "pmos_hv"}
MOS_PINS = (("g",), ("d", "s"))
PIN_GROUPS = {"nmos_hv": MOS_PINS, "pmos_hv": MOS_PINS}

# Source and drain are the diffusion outside the gate, so we cut the poly out
# of it before extraction to keep a transistor from joining them.
CHANNELS = {"diff": "poly"}


class GeometryError(ValueError):
    """The check can't run on this input."""


class Unassigned(ValueError):
    """No single map from the description's nets onto the layout's."""


class Unit:
    """One drawn unit: a MOS gate for now, a resistor body or MIM plate later.

    terminals holds the nets of each pin group of the kind, in PIN_GROUPS order.
    """

    def __init__(self, kind, polygon, terminals, row):
        self.kind = kind
        self.polygon = polygon
        self.terminals = terminals
        self.row = row
        self.area, self.centroid = area_and_centroid(polygon)

    @property
    def nets(self):
        return [net for group in self.terminals for net in group]

    @property
    def dummy(self):
        return len(set(self.nets)) == 1


class Row:
    """Units on one shared piece (a diffusion for MOS), ordered along it.

    The row runs the way its units are spread, not the way its outline is
    longer, because a short row of wide fingers is taller than it is long.
    """

    def __init__(self, kind, outline, centre):
        self.kind = kind
        self.outline = outline
        self.centre = centre
        self.units = []
        self.axis = 0
        self.group = None

    def order(self):
        if self.units:
            spreads = [max(unit.centroid[axis] for unit in self.units)
                       - min(unit.centroid[axis] for unit in self.units) for axis in (0, 1)]
            self.axis = 0 if spreads[0] >= spreads[1] else 1
        self.units.sort(key=lambda unit: unit.centroid[self.axis])

    @property
    def name(self):
        x, y = self.centre
        return f"row at y = {y:.3f} um" if self.axis == 0 else f"row at x = {x:.3f} um"


class Ring:
    def __init__(self, polygon, kinds, faults):
        self.polygon = polygon
        self.hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        self.kinds = kinds
        self.faults = faults


class Result:
    def __init__(self, check, figure, misses=(), judged=True):
        self.check = check
        self.figure = figure
        self.misses = list(misses)
        self.judged = judged

    @property
    def passed(self):
        return self.judged and not self.misses


# geometry helpers

def area_and_centroid(polygon):
    """Exact area and area-weighted centroid of a polygon with holes, in dbu."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    area2 = 0
    moment_x6 = 0
    moment_y6 = 0
    for index, points in enumerate(contours):
        a = mx = my = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            mx += (p.x + q.x) * cross
            my += (p.y + q.y) * cross
        sign = 1 if (a > 0) == (index == 0) else -1
        area2 += sign * a
        moment_x6 += sign * mx
        moment_y6 += sign * my
    if area2 == 0:
        return 0, (Fraction(0), Fraction(0))
    return Fraction(area2, 2), (Fraction(moment_x6, 3 * area2), Fraction(moment_y6, 3 * area2))


def inside_point(polygon):
    """A point inside the polygon: the vertex mean of its largest trapezoid."""
    pieces = polygon.decompose_trapezoids()
    largest = max(pieces, key=lambda piece: piece.area())
    points = list(largest.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)),
                    round(sum(p.y for p in points) / len(points)))


def count(number, thing):
    return f"{number} {thing}" if number == 1 else f"{number} {thing}s"


def covers(region, polygon):
    return (db.Region(polygon) - region).is_empty()


# reading and extraction

def read_cell(path, name, kit):
    layout = read_gds(path, "GDS", GeometryError)
    cell = layout.cell(name)
    if cell is None:
        raise GeometryError(f"cell {name} is not in {path}")
    known = set(kit.LAYERS.values())
    unknown = sorted({(info.layer, info.datatype) for info in layout.layer_infos()} - known)
    if unknown:
        listed = ", ".join(f"{layer}/{datatype}" for layer, datatype in unknown)
        raise GeometryError(f"{path} has layers that the {kit.NAME} kit table does not name: {listed}")
    return layout, cell


class Extraction:
    """Flat regions and nets of one cell, with the port nets named by its labels."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.nm = Fraction(str(layout.dbu)) * 1000
        self._flat = {}

        # labels of the top cell only, before the subcells' own are flattened in
        texts = []
        for conductor, text_layer in kit.TEXTS.items():
            index = layout.find_layer(*kit.LAYERS[text_layer])
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    texts.append((shape.text.string, db.Point(shape.text.x, shape.text.y), conductor))
        cell.flatten(True)

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for bottom, cut, top in kit.CONNECTIONS:
            for name in (bottom, cut, top):
                self._deep(name)
        for conductor, blocker in CHANNELS.items():
            if conductor in self.layers:
                self.layers[conductor] = self.layers[conductor] - self._deep(blocker)
                self.l2n.register(self.layers[conductor], f"{conductor}_outside_{blocker}")
        for bottom, cut, top in kit.CONNECTIONS:
            for name in (bottom, cut, top):
                self.l2n.connect(self.layers[name])
            self.l2n.connect(self.layers[bottom], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[top])
        self.l2n.extract_netlist()

        # port nets by label, and where each label on a net stands
        self.labels = {}
        self.names = {}
        self.loose = []
        self.places = {}
        for text, point, conductor in texts:
            net = self.net(conductor, point)
            if net is None:
                self.loose.append(f"label {text} touches no {conductor}")
                continue
            self.labels.setdefault(text, set()).add(net)
            self.names.setdefault(net, []).append(text)
            self.places.setdefault(text, []).append((point.x, point.y))

    def _deep(self, name):
        if name not in self.layers:
            derive = derived(self.kit).get(name)
            if derive is not None:
                self.layers[name] = derive(self._drawn_deep)
                self.l2n.register(self.layers[name], f"{name}_derived")
            else:
                self.layers[name] = self._drawn_deep(name)
        return self.layers[name]

    def _drawn_deep(self, name):
        key = f"drawn {name}"
        if key not in self.layers:
            index = self.layout.find_layer(*self.kit.LAYERS[name])
            if index is None:
                self.layers[key] = self.l2n.make_layer(name)
            else:
                self.layers[key] = self.l2n.make_layer(index, name)
        return self.layers[key]

    def region(self, name):
        """Merged flat shapes of a kit layer, or of a layer the kit derives from its drawn ones."""
        if name not in self._flat:
            derive = derived(self.kit).get(name)
            if derive is not None:
                self._flat[name] = derive(self._drawn).merged()
            else:
                self._flat[name] = self._drawn(name)
        return self._flat[name]

    def _drawn(self, name):
        key = f"drawn {name}"
        if key not in self._flat:
            index = self.layout.find_layer(*self.kit.LAYERS[name])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._flat[key] = region.merged()
        return self._flat[key]

    def net(self, conductor, point):
        net = self.l2n.probe_net(self.layers[conductor], point)
        return None if net is None else net.cluster_id

    def name(self, net):
        return "/".join(sorted(self.names[net])) if net in self.names else f"${net}"

    def um(self, value):
        return float(value * self.nm) / 1000


def derived(kit):
    """The kit's derived layers by name: functions of a getter of drawn regions."""
    return getattr(kit, "DERIVED", {})


def doped(extraction, implant, polygon):
    """Whether the polygon has the implant, or with implant None, none of the kit's implants."""
    if implant:
        return covers(extraction.region(implant), polygon)
    shape = db.Region(polygon)
    return all((extraction.region(other) & shape).is_empty() for other in extraction.kit.IMPLANTS)


# units

def polarity(extraction, gate):
    """The MOS kind whose implant and well cover the gate, or "mos" when not exactly one does."""
    kinds = []
    wells = {layers["well"] for layers in extraction.kit.DEVICE_LAYERS.values() if layers["well"]}
    for kind, layers in extraction.kit.DEVICE_LAYERS.items():
        if not doped(extraction, layers["implant"], gate):
            continue
        if layers["well"] and not covers(extraction.region(layers["well"]), gate):
            continue
        if not layers["well"] and any(not (extraction.region(well) & db.Region(gate)).is_empty()
                                      for well in wells):
            continue
        kinds.append(kind)
    return kinds[0] if len(kinds) == 1 else "mos"


def mos_units(extraction):
    """Every gate (poly over diffusion) with its kind, its gate net and the nets either side."""
    poly = extraction.region("poly")
    diff = extraction.region("diff")
    gates = (poly & diff).merged()
    sides = (diff - poly).merged()
    rows = []
    for polygon in diff.each():
        centre = polygon.bbox().center()
        rows.append(Row("mos", polygon, (extraction.um(centre.x), extraction.um(centre.y))))

    units = []
    for gate in gates.each():
        centre = inside_point(gate)
        gate_net = extraction.net("poly", centre)
        pieces = sides.interacting(db.Region(gate))
        side_nets = tuple(sorted(extraction.net("diff", inside_point(piece)) for piece in pieces.each()))
        row = next(row for row in rows if row.outline.inside(centre))
        unit = Unit(polarity(extraction, gate), gate, ((gate_net,), side_nets), row)
        row.units.append(unit)
        units.append(unit)
    return units, [row for row in rows if row.units]


UNIT_FINDERS = (mos_units,)


def find_units(extraction):
    units = []
    rows = []
    for finder in UNIT_FINDERS:
        found, found_rows = finder(extraction)
        units += found
        rows += found_rows
    for row in rows:
        row.order()
    return units, rows


# units to description devices

def device_terminals(block):
    terminals = {}
    for name, device in block.devices.items():
        kind = UNIT_KINDS.get(device.kind)
        if kind is None:
            raise GeometryError(f"block {block.name}: device {name} is a {device.kind}, "
                                f"whose units are not found in a layout yet")
        groups = tuple(tuple(device.nets[pin] for pin in pins) for pins in PIN_GROUPS[kind])
        terminals[name] = (kind, groups)
    return terminals


def unify(names, nets, netmap):
    """Every extension of netmap that maps the pin groups names onto nets one-to-one."""
    if len(names) != len(nets) or any(len(a) != len(b) for a, b in zip(names, nets)):
        return []
    maps = [netmap]
    for group, found in zip(names, nets):
        extended = []
        for mapping in maps:
            for order in sorted(set(itertools.permutations(found))):
                candidate = bind(mapping, group, order)
                if candidate is not None and candidate not in extended:
                    extended.append(candidate)
        maps = extended
    return maps


def bind(netmap, names, nets):
    mapping = dict(netmap)
    for name, net in zip(names, nets):
        if name in mapping:
            if mapping[name] != net:
                return None
        elif net in mapping.values():
            return None
        else:
            mapping[name] = net
    return mapping


def assign(devices, classes, fixed, show=str):
    """Map each device onto one class of units, one-to-one, with one consistent net map.

    devices: name -> (kind, pin groups of description nets); classes: the
    (kind, pin groups of extracted nets) of the active units; fixed: the
    description nets known by their labels. Returns device -> class, or
    raises Unassigned when no map or more than one fits.
    """
    found = []
    stuck = {"depth": -1, "device": None}

    def options(device, netmap, taken):
        kind, names = devices[device]
        return [(key, extended) for key in classes if key not in taken and key[0] == kind
                for extended in unify(names, key[1], netmap)]

    def search(netmap, chosen):
        if len(found) > 1:
            return
        remaining = [device for device in devices if device not in chosen]
        if not remaining:
            if chosen not in found:
                found.append(dict(chosen))
            return

        # most constrained device first
        taken = set(chosen.values())
        choices = {device: options(device, netmap, taken) for device in remaining}
        device = min(remaining, key=lambda name: (len(choices[name]), name))
        if not choices[device] and len(chosen) > stuck["depth"]:
            stuck["depth"] = len(chosen)
            stuck["device"] = device
        for key, extended in choices[device]:
            chosen[device] = key
            search(extended, chosen)
            del chosen[device]

    search(dict(fixed), {})
    if not found:
        device = stuck["device"]
        kind, names = devices[device]
        raise Unassigned(f"device {device} ({kind} on nets {pin_nets(names)}) matches no class of "
                         f"units in the layout under any consistent map of the nets")
    if len(found) > 1:
        differ = sorted(device for device in devices if found[0][device] != found[1][device])
        ways = " or ".join(", ".join(f"{device} on {pin_nets(found[n][device][1], show)}"
                                     for device in differ) for n in range(2))
        raise Unassigned(f"devices {', '.join(differ)} fit the layout in more than one way ({ways})")
    return found[0]


def pin_nets(groups, show=str):
    return ", ".join(" ".join(show(net) for net in group) for group in groups)


def fixed_nets(devices, extraction):
    """Unit nets known by a label, refusing two ports on one net or one port on two."""
    used = {net for _, groups in devices.values() for group in groups for net in group}
    fixed = {}
    for net in sorted(used):
        found = extraction.labels.get(net)
        if not found:
            continue
        if len(found) > 1:
            raise Unassigned(f"label {net} sits on {len(found)} separate nets")
        fixed[net] = next(iter(found))
    shorted = {}
    for net, extracted in fixed.items():
        shorted.setdefault(extracted, []).append(net)
    for names in shorted.values():
        if len(names) > 1:
            raise Unassigned(f"ports {' and '.join(names)} are on one net")
    return fixed


def match_units(block, extraction, units):
    """Device of each active unit; returns (unit -> device, misses)."""
    devices = device_terminals(block)
    active = [unit for unit in units if not unit.dummy]
    classes = {}
    for unit in active:
        classes.setdefault((unit.kind, unit.terminals), []).append(unit)
    chosen = assign(devices, classes, fixed_nets(devices, extraction), extraction.name)

    device_of = {}
    for device, key in chosen.items():
        for unit in classes[key]:
            device_of[unit] = device
    misses = []
    for (kind, terminals), members in classes.items():
        if (kind, terminals) not in chosen.values():
            misses.append(f"no device matches the {count(len(members), 'active ' + kind + ' unit')} "
                          f"on nets {pin_nets(terminals, extraction.name)}")
    return device_of, misses


# groups

def group_name(group):
    return "/".join(group.devices)


def place_rows(block, rows, device_of):
    """Give each row the group of its active units; returns the misses."""
    group_of = {device: group for group in block.groups() for device in group.devices}
    misses = []
    for row in rows:
        groups = []
        active = [unit for unit in row.units if not unit.dummy]
        for unit in active:
            group = group_of.get(device_of.get(unit))
            if group is not None and group not in groups:
                groups.append(group)
        if len(groups) == 1:
            row.group = groups[0]
        elif len(groups) > 1:
            misses.append(f"{row.name} holds active units of groups "
                          f"{' and '.join(group_name(group) for group in groups)}")
        elif not active:
            misses.append(f"{row.name} holds {count(len(row.units), 'dummy unit')} and no active unit, "
                          f"so it belongs to no group")
    return misses


def group_of_unit(unit, device_of, group_of):
    if unit.dummy:
        return unit.row.group
    return group_of.get(device_of.get(unit))


# rings

def find_rings(extraction):
    """Every tap polygon with exactly one hole, with the ring kinds it qualifies as and its faults."""
    kit = extraction.kit
    wells = {spec["well"] for spec in kit.RINGS.values() if spec["well"]}
    stack = ring_stack(kit)  # a table without one fails here, even in a cell with no ring
    rings = []
    for polygon in extraction.region("tap").each():
        if polygon.holes() != 1:
            continue
        tap = db.Region(polygon)
        kinds = []
        for kind, spec in kit.RINGS.items():
            if not doped(extraction, spec["tap_implant"], polygon):
                continue
            if spec["well"] and not covers(extraction.region(spec["well"]), polygon):
                continue
            if not spec["well"] and any(not (tap & extraction.region(well)).is_empty() for well in wells):
                continue
            kinds.append(kind)
        rings.append(Ring(polygon, kinds, stack_faults(extraction, polygon, *stack)))
    return rings


def ring_stack(kit):
    """The kit's ring layers as (below, cut, above) triples and its conductors over the tap."""
    stack = tuple(getattr(kit, "RING_STACK", ()))
    if len(stack) < 3 or len(stack) % 2 == 0 or stack[0] != "tap":
        raise GeometryError(f"the {kit.NAME} kit table gives no ring stack of the form "
                            f"tap, cut, conductor[, cut, conductor ...]: {stack!r}")
    for name in stack:
        if name not in kit.LAYERS:
            raise GeometryError(f"the {kit.NAME} kit table's ring stack names {name!r}, "
                                f"which is not one of its layers")
    for cut in stack[1::2]:
        if cut not in kit.RULES or f"{cut}_space" not in kit.RULES:
            raise GeometryError(f"the {kit.NAME} kit table gives no size and space for the "
                                f"ring's cut {cut!r}")
    return list(zip(stack[0::2], stack[1::2], stack[2::2])), stack[2::2]


def ring_sides(polygon):
    """The straight part of each side of a ring, between the corners of its hole,
    with the axis (0 for x, 1 for y) it runs along."""
    outer = polygon.bbox()
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    return {
        "left": (db.Box(outer.left, hole.bottom, hole.left, hole.top), 1),
        "right": (db.Box(hole.right, hole.bottom, outer.right, hole.top), 1),
        "bottom": (db.Box(hole.left, outer.bottom, hole.right, hole.bottom), 0),
        "top": (db.Box(hole.left, hole.top, hole.right, outer.top), 0),
    }


def largest_gap(start, end, intervals):
    """The widest stretch of [start, end] that no interval covers, as (width, low, high).

    intervals: (low, high) pairs in any order. Of equal widths the first is kept.
    """
    best = None
    position = start
    for low, high in sorted(intervals) + [(end, end)]:
        if best is None or low - position > best[0]:
            best = (low - position, position, low)
        position = max(position, high)
    return best


def stack_faults(extraction, polygon, triples, conductors):
    """The faults of a ring's layers above its tap; triples and conductors come from ring_stack.

    Each conductor over the tap is one closed loop. Each cut that joins the
    conductors below and above it is the kit's square, and the cuts line the
    straight part of every side, with no gap wide enough for one more cut and
    its space.
    """
    kit = extraction.kit
    tap = db.Region(polygon)
    faults = []
    for conductor in conductors:
        loops = list((extraction.region(conductor) & tap).merged().each())
        if len(loops) != 1 or loops[0].holes() != 1:
            faults.append(f"its {conductor} is not one closed loop")
    sides = ring_sides(polygon)
    for below, cut, above in triples:
        size, space = kit.RULES[cut], kit.RULES[f"{cut}_space"]
        joined = tap & extraction.region(below) & extraction.region(above)
        cuts = [shape for shape in extraction.region(cut).interacting(tap).each() if covers(joined, shape)]
        odd = [shape for shape in cuts
               if not shape.is_box() or shape.bbox().width() != size or shape.bbox().height() != size]
        if odd:
            faults.append(f"{count(len(odd), cut)} on it not {size} nm square")
        bare = []
        for side, (box, axis) in sides.items():
            spans = [(shape.bbox().left, shape.bbox().right) if axis == 0 else
                     (shape.bbox().bottom, shape.bbox().top)
                     for shape in cuts if box.contains(shape.bbox().center())]
            if not spans:
                bare.append(side)
                continue
            ends = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
            width, low, high = largest_gap(*ends, spans)
            if width >= size + space:
                faults.append(f"room for another {cut} on its {side} side, a gap of "
                              f"{extraction.um(width):.3f} um at {'xy'[axis]} "
                              f"{extraction.um(low):.3f} to {extraction.um(high):.3f} um")
        if bare:
            faults.append(f"no {cut} on its {', '.join(bare)} side")
    return faults


def ring_of_group(group, members, others, rings, taps):
    """The ring of one group, or None and the reason there is none.

    members: the group's units; others: (group name, unit) of every other
    unit. Of the rings around all members, the innermost fault is reported.
    """
    around = [ring for ring in rings if all(covers(ring.hole, unit.polygon) for unit in members)]
    if not around:
        return None, f"no closed tap ring encloses all {len(members)} of its units"
    around.sort(key=lambda ring: ring.hole.area())
    reasons = []
    for ring in around:
        faults = list(ring.faults)
        if group.ring not in ring.kinds:
            faults.append(f"it is not a {group.ring} ring")
        foreign = sorted({name for name, unit in others
                          if not (ring.hole & db.Region(unit.polygon)).is_empty()})
        if foreign:
            faults.append(f"it also holds units of {', '.join(foreign)}")
        inner = taps.overlapping(ring.hole)
        if not inner.is_empty():
            faults.append(f"it holds {count(inner.count(), 'other tap shape')}")
        if not faults:
            return ring, None
        reasons.append("the ring around it: " + ", ".join(faults))
    return None, reasons[0]


def count_rings(found):
    """found: (group name, fault or None) a group; returns (in a ring, groups, misses)."""
    misses = [f"group {name}: {fault}" for name, fault in found if fault is not None]
    return len(found) - len(misses), len(found), misses


def group_rings(block, extraction, units, device_of, rings):
    """(group, its ring or None, the fault or None) of every group of the block."""
    group_of = {device: group for group in block.groups() for device in group.devices}
    owner = {unit: group_of_unit(unit, device_of, group_of) for unit in units}
    taps = extraction.region("tap")
    found = []
    for group in block.groups():
        members = [unit for unit in units if owner[unit] is group]
        others = [(group_name(owner[unit]) if owner[unit] else "no group", unit)
                  for unit in units if owner[unit] is not group]
        ring, fault = ring_of_group(group, members, others, rings, taps)
        found.append((group, ring, fault))
    return found


def check_rings(block, extraction, units, device_of, rings):
    if not block.devices:
        good = [ring for ring in rings if ring.kinds and not ring.faults]
        figure = f"{count(len(good), 'closed ring')} in a cell with no devices"
        misses = [] if len(good) == 1 else [f"a cell with no devices holds exactly one ring, "
                                             f"not {len(good)}"]
        for ring in rings:
            if ring not in good:
                faults = ring.faults + ([] if ring.kinds else ["it is neither ptap nor ntap"])
                misses.append("a tap with one hole is no ring: " + ", ".join(faults))
        return Result("rings", figure, misses)

    found = [(group_name(group), fault)
             for group, _, fault in group_rings(block, extraction, units, device_of, rings)]
    inside, total, misses = count_rings(found)
    return Result("rings", f"{inside} of {total} groups in a ring of their own", misses)


# dummies

def row_ends(dummies):
    """Dummies counted in from each end, and those between the active units."""
    length = len(dummies)
    start = next((i for i, dummy in enumerate(dummies) if not dummy), length)
    end = next((i for i, dummy in enumerate(reversed(dummies)) if not dummy), length)
    if start == length:
        return length, length, 0
    inner = sum(dummies[start:length - end])
    return start, end, inner


def worst_row_end(ends):
    """ends: (found, stated, where); the one furthest from its stated count, the first on a tie."""
    return max(ends, key=lambda end: abs(end[0] - end[1])) if ends else None


def check_dummies(rows, row_misses):
    ends = []
    misses = list(row_misses)
    for row in rows:
        if row.group is None:
            continue
        stated = row.group.dummies
        start, end, inner = row_ends([unit.dummy for unit in row.units])
        low, high = ("left", "right") if row.axis == 0 else ("bottom", "top")
        where = f"group {group_name(row.group)}, {row.name}"
        for found, side in ((start, low), (end, high)):
            ends.append((found, stated, f"{where}, {side} end"))
            if found != stated:
                misses.append(f"{where}: {count(found, 'dummy unit')} at the {side} end, {stated} stated")
        if inner:
            misses.append(f"{where}: {count(inner, 'dummy unit')} between its active units")
    worst = worst_row_end(ends)
    if worst is None:
        return Result("dummies", "no row of a group", misses)
    return Result("dummies", f"worst row end {worst[0]} found of {worst[1]} stated ({worst[2]})", misses)


# centroids

def weighted_centroid(units):
    area = sum(unit.area for unit in units)
    x = sum(unit.area * unit.centroid[0] for unit in units) / area
    y = sum(unit.area * unit.centroid[1] for unit in units) / area
    return x, y


def spread(centroids):
    xs = [x for x, _ in centroids]
    ys = [y for _, y in centroids]
    return max(xs) - min(xs), max(ys) - min(ys)


def worst_spread(spreads):
    """spreads: (group, dx, dy); the one whose larger spread is largest, the first on a tie."""
    return max(spreads, key=lambda entry: max(entry[1], entry[2])) if spreads else None


def check_centroids(block, units, device_of, nm, grid):
    spreads = []
    for group in block.matches:
        centroids = []
        for device in group.devices:
            members = [unit for unit in units if device_of.get(unit) == device]
            centroids.append(weighted_centroid(members))
        dx, dy = spread(centroids)
        spreads.append((group_name(group), dx * nm, dy * nm))
    worst = worst_spread(spreads)
    if worst is None:
        return Result("centroids", "no match group")
    misses = [f"group {name}: centroids {float(dx):.1f} nm apart in x and {float(dy):.1f} nm in y, "
              f"over the {grid} nm grid step" for name, dx, dy in spreads if dx > grid or dy > grid]
    figure = f"worst spread {float(worst[1]):.1f} nm in x, {float(worst[2]):.1f} nm in y (group {worst[0]})"
    return Result("centroids", figure, misses)


# exits

def exit_pairs(block, group):
    """(side A net, side B net) of each pin of each A device and its B device, pins d, g, s,
    each pair once. A net that the ring joins stands as None, since it has no exit label."""
    devices = [block.devices[name] for name in group.devices]
    joined = {device.nets["s"] for device in devices if device.nets["s"] == device.nets["b"]}
    pairs = []
    for a, b in zip(*group.sides()):
        for pin in ("d", "g", "s"):
            pair = tuple(None if net in joined else net
                         for net in (block.devices[a].nets[pin], block.devices[b].nets[pin]))
            if pair != (None, None) and pair not in pairs:
                pairs.append(pair)
    return pairs


SIDE_NAMES = {"A": "side A", "B": "side B", "AB": "both sides"}


def net_sides(pairs):
    """{net: "A", "B" or "AB"} of the nets of exit_pairs."""
    sides = {}
    for a, b in pairs:
        for net, side in ((a, "A"), (b, "B")):
            if net is not None and side not in sides.get(net, ""):
                sides[net] = "".join(sorted(sides.get(net, "") + side))
    return sides


def mirror_error(point, axis2, others):
    """How far the nearest of others lies from the mirror image of point about x = axis2 / 2,
    the larger of its x and y offsets, in dbu."""
    x, y = point
    return min(max(abs(other_x - (axis2 - x)), abs(other_y - y)) for other_x, other_y in others)


def worst_mirror(errors):
    """errors: (error, where); the largest, the first on a tie."""
    return max(errors, key=lambda entry: entry[0]) if errors else None


def check_exits(block, extraction, found, grid):
    """Labels of each matched group of two sides on their own side of its ring's axis, each
    opposite its partner's; found: (group, ring, fault) of every group, from group_rings."""
    sided = [(group, ring, fault) for group, ring, fault in found if group.sides() is not None]
    if not sided:
        return Result("exits", "no matched group of two sides")

    # A cell of several groups (a mirror) routes them inside itself and
    # labels its own ports, so the edges of each group are no exits.
    if len(block.groups()) > 1:
        return Result("exits", f"a cell of {len(block.groups())} groups routed inside itself, whose "
                               f"labels are its own ports; exits are read on cells of one group")
    um = extraction.um
    errors = []
    misses = []
    for group, ring, fault in sided:
        name = group_name(group)
        if ring is None:
            misses.append(f"group {name}: no ring of its own to take the axis from ({fault})")
            continue
        hole = ring.hole.bbox()
        axis2 = hole.left + hole.right
        axis = f"x = {um(Fraction(axis2, 2)):.3f} um"
        pairs = exit_pairs(block, group)

        # each net on its own side, a net of both sides on both
        for net, side in net_sides(pairs).items():
            places = extraction.places.get(net, [])
            if not places:
                if net in block.ports:
                    misses.append(f"group {name}: port {net} of {SIDE_NAMES[side]} has no label")
                continue
            left = [x for x, _ in places if 2 * x < axis2]
            right = [x for x, _ in places if 2 * x > axis2]
            if side == "AB" and not (left and right):
                only = "left of" if left else "right of" if right else "on"
                misses.append(f"group {name}: net {net} of both sides is labelled only {only} "
                              f"the axis at {axis}")
            elif side != "AB":
                own, where = (left, "left") if side == "A" else (right, "right")
                for x in [x for x, _ in places if x not in own]:
                    misses.append(f"group {name}: label {net} of side {side} at x = {um(x):.3f} um "
                                  f"is not {where} of the axis at {axis}")

        # each label against the mirror images of its partners' labels, a net
        # on several pins (a mirror's diode) taking every partner it has
        partners = {}
        for a, b in pairs:
            if a is not None and b is not None:
                partners.setdefault(a, []).append(b)
                partners.setdefault(b, []).append(a)
        for net, names in partners.items():
            names = sorted(set(names))
            others = [place for partner in names for place in extraction.places.get(partner, [])]
            if not others:
                continue
            partner = " or ".join(names)
            for x, y in extraction.places.get(net, []):
                error = mirror_error((x, y), axis2, others) * extraction.nm
                where = f"{net} at x = {um(x):.3f} um, y = {um(y):.3f} um against {partner}, group {name}"
                errors.append((error, where))
                if error > grid:
                    misses.append(f"group {name}: no label {partner} within the {grid} nm grid "
                                  f"step of the mirror image of {net} at x = {um(x):.3f} um, "
                                  f"y = {um(y):.3f} um, the nearest {float(error):.1f} nm off")
    worst = worst_mirror(errors)
    if worst is None:
        return Result("exits", "no exit label mirrored", misses)
    return Result("exits", f"worst mirror error {float(worst[0]):.1f} nm ({worst[1]})", misses)


# one cell

def judge(layout, cell, block, kit, checks=CHECKS):
    """Results of one cell, flattened in place: the unit assignment first, then each asked check."""
    extraction = Extraction(layout, cell, kit)
    units, rows = find_units(extraction)
    dummies = sum(1 for unit in units if unit.dummy)
    summary = f"{len(units)} found in {len(rows)} rows, {dummies} of them dummies"

    try:
        device_of, misses = match_units(block, extraction, units)
    except Unassigned as error:
        results = [Result("units", summary, [str(error)])]
        reason = "not judged, the units could not be assigned to devices"
        return results + [Result(check, reason, judged=False) for check in checks]
    results = [Result("units", summary, misses)]

    row_misses = place_rows(block, rows, device_of)
    rings = find_rings(extraction) if {"rings", "exits"} & set(checks) else []
    for check in checks:
        if check == "rings":
            results.append(check_rings(block, extraction, units, device_of, rings))
        elif check == "dummies":
            results.append(check_dummies(rows, row_misses))
        elif check == "centroids":
            results.append(check_centroids(block, units, device_of, extraction.nm, kit.GRID))
        elif check == "exits":
            found = group_rings(block, extraction, units, device_of, rings)
            results.append(check_exits(block, extraction, found, kit.GRID))
    for note in extraction.loose:
        results[0].figure += f" ({note})"
    return results


def reference_description(name, kit):
    if name not in reference.cells(kit):
        raise GeometryError(f"{name} is not a reference cell, so its description must be "
                            f"given with --description")
    return build.describe(name, kit)


def check_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in CHECKS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"checks are {', '.join(CHECKS)} (got {text!r})")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--only", type=check_list, default=list(CHECKS))
    parser.add_argument("--description")
    parser.add_argument("--block", help="a block's description script, whose group cells are judged")
    parser.add_argument("--sizes", help="the sizes file of the block's description")
    parser.add_argument("--patterns", action="store_true",
                        help="judge the group cells of the reference set's patterns")
    parser.add_argument("--cell")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    if bool(args.block) != bool(args.sizes):
        parser.error("--block and --sizes are given together")
    if sum(map(bool, (args.description, args.block, args.patterns))) > 1:
        parser.error("--description, --block and --patterns are given one at a time")

    status = 0
    described = None
    for path in args.gds:
        name = args.cell or os.path.splitext(os.path.basename(path))[0]
        try:
            kit = kits.load(args.kit)
            layout, cell = read_cell(path, name, kit)
            if args.description:
                block = from_toml(args.description, kit=kit)
            elif args.block or args.patterns:
                if described is None:
                    whole = reference.patterns(kit)[0] if args.patterns else \
                        groups.load(args.block, args.sizes, kit)[0]
                    described = groups.cells(whole)
                if name not in described:
                    raise GeometryError(f"{name} is no group cell of {args.block or 'the patterns'}")
                block = described[name]
            else:
                block = reference_description(name, kit)
            results = judge(layout, cell, block, kit, args.only)
        except (GeometryError, DescriptionError, LayoutError, kits.KitError) as error:
            print(f"titlay.geometry: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:
            traceback.print_exc()
            print(f"titlay.geometry: crashed on {path} ({type(error).__name__}: {error})", file=sys.stderr)
            status = 2
            continue

        print(f"{name} ({path})")
        for result in results:
            print(f"  {result.check}: {result.figure}")
            for miss in result.misses:
                print(f"    miss: {miss}")
        failed = [result.check for result in results if not result.passed]
        if failed:
            print(f"{name}: miss in {', '.join(failed)}")
            status = max(status, 1)
        else:
            print(f"{name}: pass")
    return status


if __name__ == "__main__":
    sys.exit(main())
