"""The reference set of primitive cells drawn on each kit."""

from titlay.description import Block


def pair(name, kind, w, l, m):
    body = "vss" if kind == "nmos_hv" else "vdd"
    ring = "ptap" if kind == "nmos_hv" else "ntap"
    block = Block(name, ports=f"da db ga gb tail {body}")
    block.device("ma", kind, d="da", g="ga", s="tail", b=body, w=w, l=l, m=m)
    block.device("mb", kind, d="db", g="gb", s="tail", b=body, w=w, l=l, m=m)
    block.match("ma", "mb", pattern="common_centroid", dummies=1, ring=ring)
    return block


# name: (primitive, arguments)
CELLS = {
    "ring_ptap": ("guard_ring", {"kind": "ptap", "width_um": 10, "height_um": 6}),
    "ring_ntap": ("guard_ring", {"kind": "ntap", "width_um": 10, "height_um": 6}),
    "pair_nmos_w5_l1_m8": ("diff_pair", {"kind": "nmos_hv", "w": 5, "l": 1, "m": 8}),
    "pair_pmos_w5_l1_m8": ("diff_pair", {"kind": "pmos_hv", "w": 5, "l": 1, "m": 8}),
    # offset budget, near 120 um2 a device
    "pair_nmos_w5_l1_m24": ("diff_pair", {"kind": "nmos_hv", "w": 5, "l": 1, "m": 24}),
}
