"""Kit tables: device kinds, layers, rules, grid and pin orders."""

import importlib

# kit-neutral kinds and their pin order
KINDS = {
    "nmos_hv": ("d", "g", "s", "b"),
    "pmos_hv": ("d", "g", "s", "b"),
    "res_poly": ("r0", "r1", "b"),
    "cap_mim": ("top", "bottom"),
}

KIT_MODULES = {
    "sky130A": "titlay.kits.sky130a",
    "ihp-sg13g2": "titlay.kits.sg13g2",
}


class KitError(ValueError):
    pass


def load(name):
    if hasattr(name, "NAME"):
        return name
    if name not in KIT_MODULES:
        raise KitError(f"unknown kit {name!r}; titlay draws on {', '.join(KIT_MODULES)}")
    return importlib.import_module(KIT_MODULES[name])


def check_size(kit, device, block):
    """Refuse a W or L under the kit's least, off its grid, or unlike the W that its model name fixes."""
    fixed = getattr(kit, "FIXED_W", {}).get(device.kind)
    if fixed is not None and abs(device.w - fixed) > 1e-9:
        raise KitError(f"block {block}: device {device.name} has W = {device.w} um, but "
                       f"{kit.DEVICES[device.kind]} is {fixed} um wide by its name")
    min_w = kit.MIN_W[device.kind]
    min_l = kit.MIN_L[device.kind]
    if device.w < min_w - 1e-9:
        raise KitError(f"block {block}: device {device.name} has W = {device.w} um, under the "
                       f"{kit.NAME} minimum of {min_w} um for {kit.DEVICES[device.kind]}")
    if device.l < min_l - 1e-9:
        raise KitError(f"block {block}: device {device.name} has L = {device.l} um, under the "
                       f"{kit.NAME} minimum of {min_l} um for {kit.DEVICES[device.kind]}")
    for size, label in ((device.w, "W"), (device.l, "L")):
        nm = round(size * 1000)
        if abs(size * 1000 - nm) > 1e-6 or nm % kit.GRID:
            raise KitError(f"block {block}: device {device.name} has {label} = {size} um, "
                           f"which is off the {kit.GRID} nm grid")
