"""The fully differential amplifier, described from its sizes."""

import os
import sys
import tomllib

from titlay.description import Block, DescriptionError

PORTS = "vdd vss inp inm outp outm vcm cmsp cmsm ibias"

NETS = ("bnx bnc bp bpx bpc tail fa fb xa xb ya yb sa sb abp abn rp rn "
        "sense ctail cmd cmr cmdx cmrx")

# name: kind, terminals (d g s and an optional body, or top and bottom for a
# capacitor); a body not given goes to the rail of the kind
TOPOLOGY = {
    # bias: improved wide-swing references for both polarities
    "mb1": ("nmos_hv", "bnx ibias vss"),
    "mb1c": ("nmos_hv", "ibias bnc bnx"),
    "mbc": ("nmos_hv", "bnc bnc vss"),
    "mpbc": ("pmos_hv", "bnc bp vdd"),
    "mp1": ("pmos_hv", "bpx bp vdd"),
    "mp1c": ("pmos_hv", "bp bpc bpx"),
    "mnp": ("nmos_hv", "bp ibias vss"),
    "mpc": ("pmos_hv", "bpc bpc vdd"),
    "mnc": ("nmos_hv", "bpc ibias vss"),

    # input pair and tail
    "m0": ("nmos_hv", "tail ibias vss"),
    "m1": ("nmos_hv", "fa inp tail"),
    "m2": ("nmos_hv", "fb inm tail"),

    # folding sources, fixed part and common-mode part
    "m3f": ("pmos_hv", "fa bp vdd"),
    "m4f": ("pmos_hv", "fb bp vdd"),
    "m3c": ("pmos_hv", "fa cmd vdd"),
    "m4c": ("pmos_hv", "fb cmd vdd"),

    # folding cascodes
    "m5": ("pmos_hv", "xa bpc fa"),
    "m6": ("pmos_hv", "xb bpc fb"),

    # floating class-AB control; the PMOS sits in a well of its own tied to
    # its source, because with the well at VDD its VSG at ss_cold leaves the
    # replica sink no headroom
    "m17a": ("pmos_hv", "ya abp xa xa"),
    "m17b": ("pmos_hv", "yb abp xb xb"),
    "m18a": ("nmos_hv", "xa abn ya"),
    "m18b": ("nmos_hv", "xb abn yb"),

    # summing sinks, wide-swing cascode
    "m7": ("nmos_hv", "ya bnc sa"),
    "m8": ("nmos_hv", "yb bnc sb"),
    "m9": ("nmos_hv", "sa ibias vss"),
    "m10": ("nmos_hv", "sb ibias vss"),

    # class-AB replicas
    "mr21": ("pmos_hv", "rp rp vdd"),
    "mr17": ("pmos_hv", "abp abp rp rp"),
    "mrs": ("nmos_hv", "abp ibias vss"),
    "mr22": ("nmos_hv", "rn rn vss"),
    "mr18": ("nmos_hv", "abn abn rn"),
    "mrp": ("pmos_hv", "abn bp vdd"),

    # output stage
    "m21a": ("pmos_hv", "outp xa vdd"),
    "m21b": ("pmos_hv", "outm xb vdd"),
    "m22a": ("nmos_hv", "outp ya vss"),
    "m22b": ("nmos_hv", "outm yb vss"),

    # The cascode bias lines carry the gates of every cascode, and the folding
    # nodes drive them through those gates in the common mode, so each is held
    # to its rail by a capacitor to keep that pole under the crossing.
    "cbp": ("cap_mim", "bpc vdd"),
    "cbn": ("cap_mim", "bnc vss"),

    # compensation to the cascode sources
    "ccpa": ("cap_mim", "fa outp"),
    "ccpb": ("cap_mim", "fb outm"),
    "ccna": ("cap_mim", "sa outp"),
    "ccnb": ("cap_mim", "sb outm"),

    # common-mode feedback: averaging, error pair, and its loads, each a
    # diode with a cascode on the folding cascodes' bias, so that MCD sits at
    # the drain voltage of the controlled folding sources that copy it
    "csp": ("cap_mim", "cmsp sense"),
    "csm": ("cap_mim", "cmsm sense"),
    "m23": ("nmos_hv", "cmd sense ctail"),
    "m24": ("nmos_hv", "cmr vcm ctail"),
    "m25": ("nmos_hv", "ctail ibias vss"),
    "mcd": ("pmos_hv", "cmdx cmd vdd"),
    "mcdc": ("pmos_hv", "cmd bpc cmdx"),
    "mcr": ("pmos_hv", "cmrx cmr vdd"),
    "mcrc": ("pmos_hv", "cmr bpc cmrx"),
}

# sense resistors, each a string of equal units in series
RESISTORS = {"rsp": ("cmsp", "sense"), "rsm": ("cmsm", "sense")}

# Groups follow the floorplan, one cell and one ring each. A matched group
# lists side A before side B, and the folding sources fixed A, fixed B,
# controlled A, controlled B.
MATCHES = {
    "pair": ("m1", "m2"),
    "fold": ("m3f", "m4f", "m3c", "m4c"),
    "fold_cascode": ("m5", "m6"),
    "sum_cascode": ("m7", "m8"),
    "sink": ("m9", "m10"),
    "ab_nmos": ("m18a", "m18b"),
    "error_pair": ("m23", "m24"),
    "error_load": ("mcd", "mcr"),
    "error_cascode": ("mcdc", "mcrc"),
    "sense": ("rsp", "rsm"),
    "comp_a": ("ccpa", "ccna"),
    "comp_b": ("ccpb", "ccnb"),
    "shunt": ("csp", "csm"),
}

# unmatched devices sharing a ring, one group for each place in the floorplan
SHARED = {
    "tail": ("m0",),
    "error_tail": ("m25",),
    "bias_n": ("mb1", "mb1c", "mbc", "mnp", "mnc"),
    "bias_p": ("mpbc", "mp1", "mp1c", "mpc"),
    "replica_n": ("mrs", "mr22", "mr18"),
    "replica_p": ("mr21", "mrp"),
}

# Lone devices with a ring of their own: the output devices, whose mismatch
# reaches the input divided by the first stage's gain and which sit at the
# block's outer edges, the devices whose body is a signal net, each in a well
# on that net, and the bias line bypasses.
ALONE = ("m21a", "m21b", "m22a", "m22b", "m17a", "m17b", "mr17", "cbp", "cbn")

# Bands of the floorplan, top to bottom: the group centred on the block's
# axis, then pairs of groups (left, right) from the axis outward
FLOORPLAN = [
    ("fold", (("m17a", "m17b"), ("bias_p", "error_load"), ("m21a", "m21b"))),
    ("fold_cascode", (("mr17", "error_cascode"), ("replica_p", None))),
    ("pair", (("error_pair", "bias_n"),)),
    ("tail", (("error_tail", "replica_n"),)),
    ("sum_cascode", ()),
    ("ab_nmos", ()),
    ("sink", (("m22a", "m22b"),)),
]

# The compensation capacitors of one side share an array, so those groups
# have no sides A and B.
ONE_SIDED = ("comp_a", "comp_b")

RING = {"nmos_hv": "ptap", "pmos_hv": "ntap", "res_poly": "ptap", "cap_mim": "ptap"}


def load_sizes(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DescriptionError(f"{path}: no such sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: not a readable sizes file ({error})") from None


def _size(sizes, name):
    entry = sizes.get("device", {}).get(name)
    if entry is None:
        raise DescriptionError(f"block fda: the sizes give no entry for device {name}")
    missing = [key for key in ("w", "l", "m") if key not in entry]
    if missing:
        raise DescriptionError(f"block fda: device {name} has no {missing[0]} in the sizes")
    return entry["w"], entry["l"], entry["m"]


def describe(sizes, kit=None):
    block = Block("fda", ports=PORTS, nets=NETS, kit=kit)

    for name, (kind, terminals) in TOPOLOGY.items():
        w, l, m = _size(sizes, name)
        nets = terminals.split()
        if kind == "cap_mim":
            block.device(name, kind, top=nets[0], bottom=nets[1], w=w, l=l, m=m)
        else:
            body = nets[3] if len(nets) > 3 else ("vss" if kind == "nmos_hv" else "vdd")
            block.device(name, kind, d=nets[0], g=nets[1], s=nets[2], b=body, w=w, l=l, m=m)

    # sense resistors, each one device of equal units in series
    resistor = sizes.get("resistor")
    if not resistor or not {"w", "l", "units"} <= set(resistor):
        raise DescriptionError("block fda: the sizes give no resistor w, l and units")
    for name, (start, end) in RESISTORS.items():
        block.device(name, "res_poly", r0=start, r1=end, b="vss", w=resistor["w"], l=resistor["l"],
                     m=1, series=resistor["units"])

    for name, devices in MATCHES.items():
        kind = block.devices[devices[0]].kind
        block.match(*devices, pattern="common_centroid", dummies=1, ring=RING[kind], name=name,
                    mirrored=name not in ONE_SIDED)
    for name, devices in SHARED.items():
        kind = block.devices[devices[0]].kind
        block.group(*devices, dummies=1, ring=RING[kind], name=name)
    for name in ALONE:
        block.isolate(name, dummies=1, ring=RING[block.devices[name].kind], group=name)
    return block


def main(argv=None):
    from titlay import netlist
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 blocks/fda/description.py KIT SIZES OUT", file=sys.stderr)
        return 2
    kit, sizes, out = argv
    try:
        block = describe(load_sizes(sizes), kit)
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        netlist.write(block, kit, out)
    except DescriptionError as error:
        print(f"fda: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
