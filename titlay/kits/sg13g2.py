"""ihp-sg13g2 kit table.

All lengths are in nm on the 5 nm grid. Where a value is larger than the
kit's minimum, the comment says why. Rule names are those of the kit's
layout rules document (SG13G2 Layout Rules, chapters 5 and 7), whose values
the KLayout deck reads from
libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json.
"""

NAME = "ihp-sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
GRID = 5

# device kinds: subcircuit names of libs.tech/ngspice/models
# (sg13g2_moshv_mod.lib, resistors_mod.lib, capacitors_mod.lib), pins in the
# order of kits.KINDS
DEVICES = {
    "nmos_hv": "sg13_hv_nmos",
    "pmos_hv": "sg13_hv_pmos",
    "res_poly": "rppd",
    "cap_mim": "cap_cmim",
}

# instance parameters a kind takes, written with SIZE_UNIT: the models'
# w and l are in metres
PARAMETERS = {
    "nmos_hv": ("w", "l"),
    "pmos_hv": ("w", "l"),
    "res_poly": ("w", "l"),
    "cap_mim": ("w", "l"),
}
SIZE_UNIT = "u"
FIXED_W = {}

# smallest W and L in um: MOS from nmosHV_minW/minL and pmosHV_minW/minL of
# libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json (Gat.a3
# 0.45 um and Gat.a4 0.40 um), rppd from Rppd.a 0.5 um, and 2 um for a MIM
# plate as on sky130A
MIN_W = {"nmos_hv": 0.3, "pmos_hv": 0.3, "res_poly": 0.5, "cap_mim": 2.0}
MIN_L = {"nmos_hv": 0.45, "pmos_hv": 0.4, "res_poly": 0.5, "cap_mim": 2.0}

# GDS layer/datatype, from libs.tech/klayout/tech/sg13g2.lyp. Device
# diffusion and taps are both Activ: DERIVED below tells them apart.
LAYERS = {
    "diff": (1, 0),               # Activ.drawing
    "tap": (1, 0),                # Activ.drawing
    "poly": (5, 0),               # GatPoly.drawing
    "cont": (6, 0),               # Cont.drawing
    "nsd": (7, 0),                # nSD.drawing
    "met1": (8, 0),               # Metal1.drawing
    "met1_pin": (8, 2),           # Metal1.pin
    "met1_label": (8, 25),        # Metal1.text
    "met2": (10, 0),              # Metal2.drawing
    "met2_pin": (10, 2),          # Metal2.pin
    "met2_label": (10, 25),       # Metal2.text
    "psd": (14, 0),               # pSD.drawing
    "via1": (19, 0),              # Via1.drawing
    "via2": (29, 0),              # Via2.drawing
    "met3": (30, 0),              # Metal3.drawing
    "met3_pin": (30, 2),          # Metal3.pin
    "met3_label": (30, 25),       # Metal3.text
    "nwell": (31, 0),             # NWell.drawing
    "thickox": (44, 0),           # ThickGateOx.drawing
    "boundary": (189, 0),         # prBoundary.drawing
}

# The kit has no layer of its own for device diffusion and for taps; the
# doping tells them apart. A tap is Activ of its well's own type: p+ (under
# pSD) outside the n-well, n+ (no pSD) inside it. Device diffusion is the
# other way round. Each entry takes a function that returns a region of a
# drawn layer, flat or deep, and returns the derived region.
DERIVED = {
    "diff": lambda r: ((r("diff") - r("psd")) - r("nwell")) + ((r("diff") & r("psd")) & r("nwell")),
    "tap": lambda r: ((r("diff") & r("psd")) - r("nwell")) + ((r("diff") & r("nwell")) - r("psd")),
}

# routing layers of the LEF abstract, from libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LEF_LAYERS = {"met1": "Metal1", "met2": "Metal2", "met3": "Metal3"}

# conductors joined through their cuts, and the text layer of each, for our
# own extraction in titlay.geometry
CONNECTIONS = [
    ("diff", "cont", "met1"),
    ("tap", "cont", "met1"),
    ("poly", "cont", "met1"),
    ("met1", "via1", "met2"),
    ("met2", "via2", "met3"),
]
TEXTS = {"met1": "met1_label", "met2": "met2_label", "met3": "met3_label"}

# the layers from a diffusion, a gate and a tap up to metal1, conductor and
# cut in turn
DIFF_STACK = ("diff", "cont", "met1")
POLY_STACK = ("poly", "cont", "met1")

# Largest distance from any device diffusion to its well or substrate tap,
# which the rings alone provide: LU.a and LU.b of sg13g2_tech_default.json, 20 um.
LATCHUP_DISTANCE = 20000

# the layer that marks the 3.3 V devices, drawn over the whole cell
THICK_OXIDE = "thickox"
# no marker around gate contacts (sky130A's npc)
POLY_CONTACT_MARKER = None

# Rules in nm, from the kit's layout rules (rule names in brackets).
RULES = {
    "cont": 160,                  # Cnt.a
    "cont_space": 180,            # Cnt.b (Cnt.b1 200 in arrays over 4 by 4, which we never draw)
    "cont_diff_enclosure": 70,    # Cnt.c
    "cont_gate_space": 110,       # Cnt.f
    "cont_poly_enclosure": 70,    # Cnt.d
    "poly_cont_diff_space": 250,  # Cnt.e 140, 250 here for margin
    "poly_endcap": 180,           # Gat.c
    "met1_cont_enclosure": 50,    # M1.c 0, M1.c1 50 on two opposite sides, 50 all round here
    "met1_width": 160,            # M1.a
    "met1_space": 220,            # M1.b 180, M1.e 220 beside a line wider than 0.3 um
    "via1": 190,                  # V1.a
    "via1_space": 220,            # V1.b
    "via1_enclosure": 50,         # V1.c 10, V1.c1 50 on two opposite sides, 50 all round here
    "met2_width": 200,            # M2.a
    "met2_space": 210,            # M2.b (M2.e 240 beside a line wider than 0.39 um)
    "via2": 190,                  # V2.a
    "via2_space": 220,            # V2.b
    "via2_enclosure": 50,         # V2.c 5, V2.c1 50 on two opposite sides, 50 all round here
    "met3_width": 200,            # M3.a
    "met3_space": 210,            # M3.b (M3.e 240 beside a line wider than 0.39 um)
    "met3_via2_enclosure": 50,    # M3.c 5, M3.c1 50 on two opposite sides, 50 all round here
    "diff_space": 210,            # Act.b
    "diff_tap_space": 450,        # Act.b 210; pSD.i1 400 and pSD.d1 30 between a PMOS row and its n-tap ring
    "gate_tap_space": 450,        # Gat.d 70, kept equal to the diffusion's
    "tap_width": 400,             # Act.a 150; Cnt.a 160 and Cnt.c 70 either side is 300
    "ring_band": 260,             # Cnt.a 160 and M1.c1 50 either side: the ring's metal1 band
    "implant_enclosure": 400,     # pSD.i1 around a PFET gate in ThickGateOx (pSD.c 180 around p+ Activ)
    "tap_implant_enclosure": 180, # pSD.c1 30 around a p+ tie, 180 as around p+ Activ (pSD.c)
    "thickox_enclosure": 340,     # TGO.a 270 over Activ, TGO.c 340 over a gate
    "nwell_tap_enclosure": 620,   # NW.e1 620 around an n+ tie in ThickGateOx
    "nwell_diff_enclosure": 620,  # NW.c1 620 around p+ Activ in ThickGateOx
}

# the layers of a ring from the tap up, conductor and cut in turn. The
# geometric check reads every one; the tap's implant and well come from RINGS.
RING_STACK = ("tap", "cont", "met1")

# net kinds of the ring: a p+ tie takes pSD, an n+ tie in the n-well none
RINGS = {
    "ptap": {"tap_implant": "psd", "well": None},
    "ntap": {"tap_implant": None, "well": "nwell"},
}

# source/drain implant and well of each device kind: n+ is Activ without pSD
DEVICE_LAYERS = {
    "nmos_hv": {"implant": None, "well": None, "hvntm": False, "ring": "ptap"},
    "pmos_hv": {"implant": "psd", "well": "nwell", "hvntm": False, "ring": "ntap"},
}

# implants that make a region p+ or n+; a kind whose implant is None is the
# Activ that none of them covers
IMPLANTS = ("psd",)


# kit cells of the original check
ORIGINAL_LIBRARIES = ("ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds",)
ORIGINAL_LAYERS = ("diff", "poly", "met1")
