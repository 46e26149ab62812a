"""Block descriptions: devices, multiplicity and matching groups."""

import re
import tomllib

from titlay import kits


class DescriptionError(ValueError):
    pass


PATTERNS = ("common_centroid",)
RINGS = ("ptap", "ntap")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class Device:
    """One device: m units in parallel, each of `series` kit instances in a chain."""

    def __init__(self, name, kind, nets, w, l, m, series=1):
        self.name = name
        self.kind = kind
        self.nets = nets
        self.w = w
        self.l = l
        self.m = m
        self.series = series

    @property
    def area_um2(self):
        return self.w * self.l * self.m * self.series


class Match:
    """Devices drawn in one ring: matched, sharing a ring unmatched, or alone.

    A mirrored matched group lists its devices in pairs of side A and side B
    (ma, mb, or m3f, m4f, m3c, m4c), which sets where each net leaves the cell.
    """

    def __init__(self, devices, pattern, dummies, ring, name=None, mirrored=True):
        self.devices = devices
        self.pattern = pattern
        self.dummies = dummies
        self.ring = ring
        self.name = name or "_".join(devices)
        self.mirrored = mirrored

    def sides(self):
        """(side A devices, side B devices) of a matched group, or None."""
        if self.pattern != "common_centroid" or not self.mirrored or len(self.devices) % 2:
            return None
        return self.devices[0::2], self.devices[1::2]


class Block:
    """A cell: its ports, inner nets, devices and matching groups.

    Every check that needs the kit (device kinds, minimum W and L) runs when
    the block is bound to a kit with `check(kit)`, so one description serves
    both kits.
    """

    def __init__(self, name, ports, nets="", kit=None):
        if not NAME.match(name):
            raise DescriptionError(f"block name {name!r} is not a plain identifier")
        self.name = name
        self.ports = _split(ports)
        self.inner = _split(nets)
        if not self.ports:
            raise DescriptionError(f"block {name}: no ports")
        for net in self.ports + self.inner:
            if not NAME.match(net):
                raise DescriptionError(f"block {name}: net name {net!r} is not a plain identifier")
        repeated = {n for n in self.ports + self.inner if (self.ports + self.inner).count(n) > 1}
        if repeated:
            raise DescriptionError(f"block {name}: net {sorted(repeated)[0]} is named twice")
        self.devices = {}
        self.matches = []
        self.unmatched = []
        self.isolated = []
        self.kit = kits.load(kit) if kit is not None else None

    def device(self, name, kind, w=None, l=None, m=1, series=1, **given):
        if not NAME.match(name):
            raise DescriptionError(f"block {self.name}: device name {name!r} is not a plain identifier")
        if name in self.devices:
            raise DescriptionError(f"block {self.name}: device {name} is described twice")
        if kind not in kits.KINDS:
            raise DescriptionError(
                f"block {self.name}: device {name} has unknown kind {kind!r} "
                f"(known: {', '.join(kits.KINDS)})")
        pins = kits.KINDS[kind]
        unknown = sorted(set(given) - set(pins))
        if unknown:
            raise DescriptionError(f"block {self.name}: device {name} names pin {unknown[0]}, "
                                   f"which a {kind} does not have (pins: {' '.join(pins)})")
        nets = {}
        for pin in pins:
            net = given.get(pin)
            if net is None:
                raise DescriptionError(f"block {self.name}: device {name} has no net on pin {pin}")
            if net not in self.ports and net not in self.inner:
                raise DescriptionError(
                    f"block {self.name}: device {name} pin {pin} is on net {net!r}, "
                    f"which is neither a port nor an inner net")
            nets[pin] = net
        for size, label in ((w, "W"), (l, "L")):
            if not isinstance(size, (int, float)) or isinstance(size, bool) or size <= 0:
                raise DescriptionError(f"block {self.name}: device {name} has no valid {label} ({size!r})")
        if not isinstance(m, int) or isinstance(m, bool) or m < 1:
            raise DescriptionError(f"block {self.name}: device {name} has multiplicity {m!r}, "
                                   f"which is not a whole number of 1 or more")
        if not isinstance(series, int) or isinstance(series, bool) or series < 1:
            raise DescriptionError(f"block {self.name}: device {name} has {series!r} series units, "
                                   f"which is not a whole number of 1 or more")
        if series > 1 and kind != "res_poly":
            raise DescriptionError(f"block {self.name}: device {name} is a {kind}, and only a "
                                   f"res_poly is drawn as a chain of series units")
        device = Device(name, kind, nets, float(w), float(l), m, series)
        if self.kit is not None:
            kits.check_size(self.kit, device, self.name)
        self.devices[name] = device
        return device

    def match(self, *names, pattern="common_centroid", dummies=1, ring="ptap", name=None, mirrored=True):
        """Devices matched in one array; mirrored groups list side A and side B in turn."""
        if len(names) < 2:
            raise DescriptionError(f"block {self.name}: a match group needs two or more devices")
        for device in names:
            self._free(device, "match group")
        if pattern not in PATTERNS:
            raise DescriptionError(
                f"block {self.name}: match group {'/'.join(names)} asks for pattern {pattern!r}, "
                f"which is not common centroid; an interdigitated row can never put the centroids "
                f"within one grid step")
        self._check_guard(f"match group {'/'.join(names)}", dummies, ring)
        kinds = {self.devices[n].kind for n in names}
        sizes = {(self.devices[n].w, self.devices[n].l) for n in names}
        if len(kinds) > 1 or len(sizes) > 1:
            raise DescriptionError(f"block {self.name}: match group {'/'.join(names)} mixes device "
                                   f"kinds or unit sizes")
        if len({self.devices[n].series for n in names}) > 1:
            raise DescriptionError(f"block {self.name}: match group {'/'.join(names)} mixes chains "
                                   f"of different lengths")
        group = Match(list(names), pattern, dummies, ring, name, mirrored)
        self._check_name(group)
        self.matches.append(group)
        return group

    def group(self, *names, dummies=1, ring="ptap", name=None):
        """Unmatched devices of one kind and body sharing one ring, each in rows of its own."""
        if not names:
            raise DescriptionError(f"block {self.name}: a group needs at least one device")
        for device in names:
            self._free(device, "group")
        self._check_guard(f"group {'/'.join(names)}", dummies, ring)
        kinds = {self.devices[n].kind for n in names}
        bodies = {self.devices[n].nets.get("b") for n in names}
        if len(kinds) > 1 or len(bodies) > 1:
            raise DescriptionError(f"block {self.name}: group {'/'.join(names)} mixes device kinds "
                                   f"or bodies, and one ring has one kind and one net")
        group = Match(list(names), "none", dummies, ring, name)
        self._check_name(group)
        self.unmatched.append(group)
        return group

    def isolate(self, name, dummies=1, ring="ptap", group=None):
        """An unmatched device in a row of its own, with dummies and a ring of its own."""
        self._free(name, "ring of its own")
        self._check_guard(f"device {name}", dummies, ring)
        isolated = Match([name], "alone", dummies, ring, group)
        self._check_name(isolated)
        self.isolated.append(isolated)
        return isolated

    def groups(self):
        """Every group that is drawn in a ring of its own, matched ones first."""
        return self.matches + self.unmatched + self.isolated

    def _check_name(self, new):
        if not NAME.match(new.name):
            raise DescriptionError(f"block {self.name}: group name {new.name!r} is not a plain identifier")
        if any(group.name == new.name for group in self.groups()):
            raise DescriptionError(f"block {self.name}: two groups are named {new.name}")

    def _free(self, name, what):
        if name not in self.devices:
            raise DescriptionError(f"block {self.name}: {what} names device {name}, "
                                   f"which is not described")
        for group in self.groups():
            if name in group.devices:
                raise DescriptionError(f"block {self.name}: device {name} is in two groups")

    def _check_guard(self, what, dummies, ring):
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
            raise DescriptionError(f"block {self.name}: {what} needs at least "
                                   f"one dummy unit at each row end (got {dummies!r})")
        if ring not in RINGS:
            raise DescriptionError(f"block {self.name}: {what} has unknown ring "
                                   f"{ring!r} (known: {', '.join(RINGS)})")

    def check(self, kit):
        """Bind to a kit and check every device against its minimum sizes."""
        self.kit = kits.load(kit) if isinstance(kit, str) else kit
        for device in self.devices.values():
            kits.check_size(self.kit, device, self.name)
        return self


def _split(text):
    if isinstance(text, (list, tuple)):
        return [str(t) for t in text]
    return str(text).split()


def from_toml(path, kit=None):
    """Read a block from a TOML description file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DescriptionError(f"{path}: no such description file") from None
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: not a readable description ({error})") from None
    try:
        block = Block(data["name"], data["ports"], data.get("nets", ""), kit=kit)
        for entry in data.get("device", []):
            entry = dict(entry)
            block.device(entry.pop("name"), entry.pop("kind"), **entry)
        for entry in data.get("match", []):
            entry = dict(entry)
            block.match(*entry.pop("devices"), **entry)
        for entry in data.get("group", []):
            entry = dict(entry)
            block.group(*entry.pop("devices"), **entry)
        for entry in data.get("isolate", []):
            entry = dict(entry)
            block.isolate(entry.pop("device"), **entry)
    except KeyError as error:
        raise DescriptionError(f"{path}: missing key {error}") from None
    except TypeError as error:
        raise DescriptionError(f"{path}: {error}") from None
    return block
