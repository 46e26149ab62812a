"""sky130A kit table.

All lengths are in nm on the 5 nm grid. Where a value is larger than the
kit's minimum, the comment says why.
"""

NAME = "sky130A"
SIGNOFF_KIT = "sky130"
GRID = 5

# device kinds: libs.tech/ngspice model names, pins in the order of kits.KINDS
DEVICES = {
    "nmos_hv": "sky130_fd_pr__nfet_g5v0d10v5",
    "pmos_hv": "sky130_fd_pr__pfet_g5v0d10v5",
    "res_poly": "sky130_fd_pr__res_high_po_0p69",
    "cap_mim": "sky130_fd_pr__cap_mim_m3_1",
}

# instance parameters a kind takes; the 0p69 resistor's W is in its name
PARAMETERS = {
    "nmos_hv": ("W", "L"),
    "pmos_hv": ("W", "L"),
    "res_poly": ("L",),
    "cap_mim": ("W", "L"),
}
FIXED_W = {"res_poly": 0.69}

# smallest W and L in um: MOS from the bins of libs.ref/sky130_fd_pr/spice
# sky130_fd_pr__nfet_g5v0d10v5.pm3.spice and ..._pfet_g5v0d10v5.pm3.spice,
# a floor of our own of 0.5 um for the res_high_po body, and 2 um for a MIM
# plate, twice capm.1
MIN_W = {"nmos_hv": 0.42, "pmos_hv": 0.42, "res_poly": 0.69, "cap_mim": 2.0}
MIN_L = {"nmos_hv": 0.5, "pmos_hv": 0.5, "res_poly": 0.5, "cap_mim": 2.0}

# GDS layer/datatype, from libs.tech/klayout/tech/sky130A.lyp and the
# calma lines of libs.tech/magic/sky130A.tech
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

# routing layers of the LEF abstract, from libs.ref/sky130_fd_sc_hd/techlef
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3"}

# conductors joined through their cuts, and the text layer of each, for our
# own extraction in titlay.geometry
CONNECTIONS = [
    ("diff", "licon", "li"),
    ("tap", "licon", "li"),
    ("poly", "licon", "li"),
    ("li", "mcon", "met1"),
    ("met1", "via1", "met2"),
    ("met2", "via2", "met3"),
]
TEXTS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label"}

# Rules in nm. Minimums from libs.tech/klayout/drc/sky130A_mr.drc and the
# drc section of libs.tech/magic/sky130A.tech (rule names in brackets).
RULES = {
    "licon": 170,                 # licon.1
    "licon_space": 170,           # licon.2
    "licon_diff_enclosure": 60,   # licon.5a 40 and 60 in one direction, 60 all round here
    "licon_gate_space": 80,       # licon.11 55 on thin oxide, 80 here for the thick-oxide gate
    "licon_poly_enclosure": 80,   # licon.8 50, licon.8a 80 in one direction
    "poly_licon_diff_space": 300, # licon.14 190, larger for the thick-oxide device
    "poly_endcap": 200,           # poly.8 130
    "npc_enclosure": 100,         # licon.15 npc encloses poly licon by 100
    "li_width": 170,              # li.1
    "li_space": 170,              # li.3
    "li_licon_enclosure": 80,     # li.5 80 in one direction
    "mcon": 170,                  # ct.1
    "mcon_space": 190,            # ct.2
    "met1_mcon_enclosure": 60,    # ct.4 30, met1.5 60 in one direction
    "met1_width": 140,            # met1.1
    "met1_space": 140,            # met1.2
    "via1": 150,                  # via.1a
    "via1_space": 170,            # via.2
    "via1_enclosure": 85,         # via.4a 55, via.5a 85 in one direction, 85 all round here
    "met2_width": 140,            # met2.1
    "met2_space": 140,            # met2.2
    "via2": 200,                  # via2.1a
    "via2_space": 200,            # via2.2
    "via2_enclosure": 85,         # via2.4 40, via2.5 85 in one direction, 85 all round here
    "met3_width": 300,            # met3.1
    "met3_space": 300,            # met3.2
    "met3_via2_enclosure": 65,    # met3.4
    "diff_space": 300,            # difftap.3 270, hv diff spacing 300 (difftap.3 in hvi)
    "diff_tap_space": 450,        # hv diff to tap 370 in Magic's mvdiff rules
    "gate_tap_space": 450,        # poly to tap, kept equal to the diff spacing
    "tap_width": 450,             # difftap.1 150; wide enough for licon, li and met1
    "ring_band": 290,             # mcon 170 and met1 60 either side (ct.4, met1.5): the ring's li and met1 band
    "implant_enclosure": 125,     # nsd.4/psd.4 (nsdm, psdm around diff)
    "tap_implant_enclosure": 125, # nsd.4/psd.4 (nsdm, psdm around tap)
    "hvntm_enclosure": 185,       # hvntm.4 n+ diff in hvi
    "hvi_enclosure": 250,         # hvi.4 185 around diff and tap
    "nwell_tap_enclosure": 400,   # nwell.5 330 around hv n-tap
    "nwell_diff_enclosure": 400,  # hvdifftap.? 330 around hv p-diff in n-well
}

# the layers from a diffusion and a gate up to metal1, conductor and cut in turn
DIFF_STACK = ("diff", "licon", "li", "mcon", "met1")
POLY_STACK = ("poly", "licon", "li", "mcon", "met1")

# Largest distance from any device diffusion to its well or substrate tap,
# which the rings alone provide: LU.2 and LU.3 of Magic's drc rules, 15 um.
LATCHUP_DISTANCE = 15000

# the layer that marks the 3.3 V devices, and the one around gate contacts
THICK_OXIDE = "hvi"
POLY_CONTACT_MARKER = "npc"

# the layers of a ring from the tap up, conductor and cut in turn: the tap
# itself, then each cut with the conductor it lands on. The geometric check
# reads every one: each conductor a closed loop over the tap, each cut
# lining every side with no room left for another (size and space are the
# cut's RULES). The tap's implant and well are read from RINGS.
RING_STACK = ("tap", "licon", "li", "mcon", "met1")

# net kinds of the ring
RINGS = {
    "ptap": {"tap_implant": "psdm", "well": None},
    "ntap": {"tap_implant": "nsdm", "well": "nwell"},
}

# source/drain implant and well of each device kind
DEVICE_LAYERS = {
    "nmos_hv": {"implant": "nsdm", "well": None, "hvntm": True, "ring": "ptap"},
    "pmos_hv": {"implant": "psdm", "well": "nwell", "hvntm": False, "ring": "ntap"},
}

# implants that make a region n+ or p+
IMPLANTS = ("nsdm", "psdm")

# device diffusion and taps have layers of their own here
DERIVED = {}


# kit cells of the original check
ORIGINAL_LIBRARIES = ("sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds",)
ORIGINAL_LAYERS = ("diff", "poly", "met1")
