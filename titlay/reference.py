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


def patterns(kit):
    """One small group of each pattern that the amplifier's groups use, and their floorplan.

    Built as the cells pattern_NAME on every kit: a pair of an m that is no
    multiple of 4, a pair on a rail joined to its ring, two devices that share
    only a gate, four devices of two sides and two parts, a shared ring of
    unmatched devices of unequal W and L, a lone device on a rail and a lone device
    in a well of its own on a signal net, and a matched mirror, whose diode's
    net is a drain of side A and the gate of both.
    """
    block = Block("pattern", kit=kit,
                  ports="vdd vss ina inb da db ta sa sb ga gb fa fb bf bc x y g1 g2 n1 c1 c2")
    block.device("m1", "nmos_hv", d="da", g="ina", s="ta", b="vss", w=5, l=1, m=6)
    block.device("m2", "nmos_hv", d="db", g="inb", s="ta", b="vss", w=5, l=1, m=6)
    block.device("m3", "nmos_hv", d="sa", g="ga", s="vss", b="vss", w=5, l=2, m=4)
    block.device("m4", "nmos_hv", d="sb", g="ga", s="vss", b="vss", w=5, l=2, m=4)
    block.device("m5", "pmos_hv", d="x", g="gb", s="fa", b="vdd", w=5, l=0.5, m=4)
    block.device("m6", "pmos_hv", d="y", g="gb", s="fb", b="vdd", w=5, l=0.5, m=4)
    block.device("m7", "pmos_hv", d="fa", g="bf", s="vdd", b="vdd", w=5, l=1, m=2)
    block.device("m8", "pmos_hv", d="fb", g="bf", s="vdd", b="vdd", w=5, l=1, m=2)
    block.device("m9", "pmos_hv", d="fa", g="bc", s="vdd", b="vdd", w=5, l=1, m=4)
    block.device("m10", "pmos_hv", d="fb", g="bc", s="vdd", b="vdd", w=5, l=1, m=4)
    block.device("m11", "nmos_hv", d="g1", g="g1", s="vss", b="vss", w=5, l=2, m=2)
    block.device("m12", "nmos_hv", d="n1", g="g2", s="g1", b="vss", w=3, l=0.5, m=1)
    block.device("m13", "nmos_hv", d="g2", g="g2", s="vss", b="vss", w=5, l=3, m=1)
    block.device("m14", "pmos_hv", d="da", g="x", s="vdd", b="vdd", w=5, l=0.5, m=3)
    block.device("m15", "pmos_hv", d="n1", g="g2", s="x", b="x", w=5, l=1, m=2)
    block.device("m16", "nmos_hv", d="c1", g="c1", s="vss", b="vss", w=5, l=2, m=4)
    block.device("m17", "nmos_hv", d="c2", g="c1", s="vss", b="vss", w=5, l=2, m=4)
    block.match("m1", "m2", pattern="common_centroid", dummies=1, ring="ptap", name="pair")
    block.match("m3", "m4", pattern="common_centroid", dummies=1, ring="ptap", name="rail_pair")
    block.match("m5", "m6", pattern="common_centroid", dummies=1, ring="ntap", name="stack")
    block.match("m7", "m8", "m9", "m10", pattern="common_centroid", dummies=1, ring="ntap", name="four")
    block.group("m11", "m12", "m13", dummies=1, ring="ptap", name="shared")
    block.isolate("m14", dummies=1, ring="ntap", group="alone")
    block.isolate("m15", dummies=1, ring="ntap", group="own_well")
    block.match("m16", "m17", pattern="common_centroid", dummies=1, ring="ptap", name="mirror")
    floorplan = [("four", (("alone", "own_well"),)), ("stack", ()), ("pair", (("shared", None),)),
                 ("rail_pair", (("mirror", None),))]
    return block, floorplan
