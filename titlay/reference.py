"""The reference set of primitive cells drawn on each kit."""

from titlay import kits
from titlay.description import Block
from titlay.primitives import cascode_mirror


def pair(name, kind, w, l, m):
    body = "vss" if kind == "nmos_hv" else "vdd"
    ring = "ptap" if kind == "nmos_hv" else "ntap"
    block = Block(name, ports=f"da db ga gb tail {body}")
    block.device("ma", kind, d="da", g="ga", s="tail", b=body, w=w, l=l, m=m)
    block.device("mb", kind, d="db", g="gb", s="tail", b=body, w=w, l=l, m=m)
    block.match("ma", "mb", pattern="common_centroid", dummies=1, ring=ring)
    return block


def mirror(name, kind, w, l, m, ratio):
    """A wide-swing cascode mirror at the thesis's widest swing, alpha = 1 and n = 1."""
    return cascode_mirror.describe(name, kind, w, l, m, ratio, alpha=1.0, n=1)


# name: (primitive, arguments), the same on every kit
COMMON = {
    "ring_ptap": ("guard_ring", {"kind": "ptap", "width_um": 10, "height_um": 6}),
    "ring_ntap": ("guard_ring", {"kind": "ntap", "width_um": 10, "height_um": 6}),
    "pair_nmos_w5_l1_m8": ("diff_pair", {"kind": "nmos_hv", "w": 5, "l": 1, "m": 8}),
    "pair_pmos_w5_l1_m8": ("diff_pair", {"kind": "pmos_hv", "w": 5, "l": 1, "m": 8}),
    # offset budget, near 120 um2 a device
    "pair_nmos_w5_l1_m24": ("diff_pair", {"kind": "nmos_hv", "w": 5, "l": 1, "m": 24}),
}

# edges of the accepted sizes: the narrowest W that three buses leave, the
# kit's shortest L, and both
EDGES = {
    "sky130A": {
        "pair_nmos_w1p92_l1_m8": ("diff_pair", {"kind": "nmos_hv", "w": 1.92, "l": 1, "m": 8}),
        "pair_nmos_w5_l0p5_m8": ("diff_pair", {"kind": "nmos_hv", "w": 5, "l": 0.5, "m": 8}),
        "pair_pmos_w1p92_l0p5_m8": ("diff_pair", {"kind": "pmos_hv", "w": 1.92, "l": 0.5, "m": 8}),
    },
    "ihp-sg13g2": {
        "pair_nmos_w1p94_l1_m8": ("diff_pair", {"kind": "nmos_hv", "w": 1.94, "l": 1, "m": 8}),
        "pair_nmos_w5_l0p45_m8": ("diff_pair", {"kind": "nmos_hv", "w": 5, "l": 0.45, "m": 8}),
        "pair_pmos_w1p94_l0p4_m8": ("diff_pair", {"kind": "pmos_hv", "w": 1.94, "l": 0.4, "m": 8}),
    },
}

LARGE = {
    # the size the class-AB output devices may reach, its netlist in period subcircuits
    "pair_pmos_w5_l1_m64": ("diff_pair", {"kind": "pmos_hv", "w": 5, "l": 1, "m": 64,
                                          "netlist": "periods"}),
    # wide-swing cascode mirrors, 4 input fingers, output at 1 and 2 times the input
    "mirror_nmos_w5_l2_r1": ("cascode_mirror", {"kind": "nmos_hv", "w": 5, "l": 2, "m": 4, "ratio": 1}),
    "mirror_nmos_w5_l2_r2": ("cascode_mirror", {"kind": "nmos_hv", "w": 5, "l": 2, "m": 4, "ratio": 2}),
    "mirror_pmos_w5_l2_r1": ("cascode_mirror", {"kind": "pmos_hv", "w": 5, "l": 2, "m": 4, "ratio": 1}),
    "mirror_pmos_w5_l2_r2": ("cascode_mirror", {"kind": "pmos_hv", "w": 5, "l": 2, "m": 4, "ratio": 2}),
}


def cells(kit):
    """The reference set of one kit, by name."""
    name = kits.load(kit).NAME
    if name not in EDGES:
        raise kits.KitError(f"no reference set is drawn on {name}")
    return {**COMMON, **EDGES[name], **LARGE}
