"""Improved wide-swing cascode mirror, the mirror and cascode pairs each common centroid.

M1 and M4 form the composite diode at the input (the gate of M1 on the drain of
M4), M2 and M3 the output, and the diode M5 sets the cascode gates from the
bias current. The ratios follow the video-chain thesis (chapter 5, section
1.3.3, Tab. 5-1): M3 and M4 are (W/L) / alpha^2 and M5 is
(W/L) / (n (alpha + 1)^2), where n is the input current over the bias current.
"""

from titlay import tables
from titlay.description import Block, DescriptionError
from titlay.layout import Canvas
from titlay.primitives import device_array

GROUP_GAP = 2000
TRACK_PITCH = 800
TRACK_WIDTH = 400
RISER_WIDTH = 320
RISER_END = 200
CHANNEL_RISE = 1000
BIAS_FINGERS = 2


def bias_length(l, m, alpha, n):
    """L of the two fingers of M5 that give (W/L) / (n (alpha + 1)^2) of m fingers of M1."""
    return BIAS_FINGERS * l * n * (alpha + 1) ** 2 / m


def describe(name, kind, w, l, m, ratio, alpha=1.0, n=1):
    """The mirror as a block: ratio is the output current over the input current."""
    if kind not in ("nmos_hv", "pmos_hv"):
        raise DescriptionError(f"block {name}: a cascode mirror is drawn of nmos_hv or pmos_hv, "
                               f"not {kind}")
    if alpha <= 0 or n <= 0:
        raise DescriptionError(f"block {name}: the bias factor and n must be positive "
                               f"(alpha {alpha}, n {n})")
    rail = "vss" if kind == "nmos_hv" else "vdd"
    ring = "ptap" if kind == "nmos_hv" else "ntap"
    cascode_l = round(l * alpha ** 2, 3)
    bias_l = round(bias_length(l, m, alpha, n), 2)
    block = Block(name, ports=f"in out bias {rail}", nets="x y")
    block.device("m1", kind, d="x", g="in", s=rail, b=rail, w=w, l=l, m=m)
    block.device("m2", kind, d="y", g="in", s=rail, b=rail, w=w, l=l, m=ratio * m)
    block.device("m3", kind, d="out", g="bias", s="y", b=rail, w=w, l=cascode_l, m=ratio * m)
    block.device("m4", kind, d="in", g="bias", s="x", b=rail, w=w, l=cascode_l, m=m)
    block.device("m5", kind, d="bias", g="bias", s=rail, b=rail, w=w, l=bias_l, m=BIAS_FINGERS)
    block.match("m1", "m2", pattern="common_centroid", dummies=1, ring=ring)
    block.match("m4", "m3", pattern="common_centroid", dummies=1, ring=ring)
    block.isolate("m5", dummies=1, ring=ring)
    return block


def _groups(block):
    names = [tuple(group.devices) for group in block.groups()]
    if names != [("m1", "m2"), ("m4", "m3"), ("m5",)]:
        raise DescriptionError(f"block {block.name}: a cascode mirror holds the groups m1/m2 and "
                               f"m4/m3 and the bias device m5 alone")
    if block.ports[:3] != ["in", "out", "bias"] or len(block.ports) != 4:
        raise DescriptionError(f"block {block.name}: a cascode mirror has the ports in, out, "
                               f"bias and its rail, in that order")
    return block.matches[0], block.matches[1], block.isolated[0]


def ratio_of(block):
    m = block.devices["m1"].m
    ratio = block.devices["m2"].m / m
    if ratio not in (1, 2) or block.devices["m3"].m != block.devices["m2"].m \
            or block.devices["m4"].m != m:
        raise DescriptionError(f"block {block.name}: mirrors of ratio 1 and 2 are drawn, with "
                               f"m4 equal to m1 and m3 equal to m2")
    if m % 4:
        raise DescriptionError(f"block {block.name}: m1 needs a multiplicity that is a "
                               f"multiple of 4 (got {m})")
    return int(ratio)


def rows_for(block):
    """Rows of the mirror pair and of the cascode pair, top row first.

    Ratio 1 is ABBA over BAAB. Ratio 2 is BBAABB over ABBBBA, which keeps
    both centroids on the middle of each row. The cascodes share no net, so
    each of their rows holds one device, in the order M3, M4, M4, M3.
    """
    ratio = ratio_of(block)
    repeat = block.devices["m1"].m // 4
    a, b = "m1", "m2"
    if ratio == 1:
        mirror = [[a, b, b, a] * repeat, [b, a, a, b] * repeat]
    else:
        mirror = [[b, b, a, a, b, b] * repeat, [a, b, b, b, b, a] * repeat]
    m3 = block.devices["m3"].m // 2
    m4 = block.devices["m4"].m // 2
    cascode = [["m3"] * m3, ["m4"] * m4, ["m4"] * m4, ["m3"] * m3]
    return mirror, cascode


def build(block, kit):
    block.check(kit)
    mirror_group, cascode_group, bias_group = _groups(block)
    mirror_rows, cascode_rows = rows_for(block)
    rail = block.ports[3]
    canvas = Canvas(kit, block.name)

    # each group in a ring of its own, bias device first
    pieces = [
        ("bias", bias_group, [["m5"] * block.devices["m5"].m], ["bias", rail]),
        ("mirror", mirror_group, mirror_rows, ["in", "x", "y", rail]),
        ("cascode", cascode_group, cascode_rows, ["in", "out", "bias", "x", "y"]),
    ]
    drawn = []
    for suffix, group, rows, exits in pieces:
        part = canvas.part(suffix)
        outer, vias = device_array.draw(part, block, group, rows, exits, label=False)
        drawn.append((part, outer, vias))

    # side by side with the ring tops level
    top = 0
    cursor = 0
    risers = {}
    for part, outer, vias in drawn:
        extent = part.cell.bbox()
        x = cursor - extent.left
        y = top - outer[3]
        canvas.place(part.cell, x, y)
        cursor = x + extent.right + GROUP_GAP
        for net, places in vias.items():
            for vx, vy in places:
                risers.setdefault(net, []).append((x + vx, y + vy))

        # the ring joins the rail through a via in the middle of its top side,
        # clear of the exits that rise at both edges
        band = outer[3] - canvas.kit.RULES["tap_width"] // 2
        ring_x = x + (outer[0] + outer[2]) // 2
        canvas.via("via1", ring_x, y + band)
        risers.setdefault(rail, []).append((ring_x, y + band))

    # a channel above the rings, one metal3 track a net
    order = ["in", "out", "bias", rail, "x", "y"]
    for k, net in enumerate(order):
        track_y = top + CHANNEL_RISE + k * TRACK_PITCH
        xs = [x for x, _ in risers[net]]
        left = min(xs) - TRACK_WIDTH
        right = max(xs) + TRACK_WIDTH
        for x, y in risers[net]:
            canvas.box("met2", x - RISER_WIDTH // 2, y - RISER_WIDTH // 2,
                       x + RISER_WIDTH // 2, track_y + RISER_END)
            canvas.via("via2", x, track_y)
        bottom = track_y - TRACK_WIDTH // 2
        if net in block.ports:
            canvas.label("met3", net, left, bottom, right, bottom + TRACK_WIDTH)
        canvas.box("met3", left, bottom, right, bottom + TRACK_WIDTH)
    return canvas


def output_resistance(block, corner, input_current, bias_current, output_voltage,
                      kit="sky130A", folder=None):
    """Rout = (gm3 + gmb3) ro3 ro2 in ohms, from the device tables of one corner.

    The currents are in A. The output voltage is taken from the mirror's own
    rail, so a PMOS mirror with its output at V(out) has VDD - V(out).
    """
    point = operating_point(block, corner, input_current, bias_current, output_voltage, kit, folder)
    return (point["gm3"] + point["gmb3"]) / (point["gds3"] * point["gds2"])


def operating_point(block, corner, input_current, bias_current, output_voltage,
                    kit="sky130A", folder=None):
    """|VDS| of M2 and M3, gm3, gmb3, gds2 and gds3 (in V and S) from the device tables."""
    m1, m2, m3, m5 = (block.devices[name] for name in ("m1", "m2", "m3", "m5"))
    table = tables.load(kit, m2.kind, corner, folder)
    finger_current = input_current / m1.m

    def fail(device, error):
        return tables.TableError(f"block {block.name}, {device.name}: {error}")

    def point(device, current):
        # M5 is drawn longer than the tables reach, so it takes the row of
        # equal current per square at the longest tabulated L
        longest = max(table.lengths)
        length = min(device.l, longest)
        current_per_um = current / device.w * max(device.l / longest, 1.0)
        try:
            return table.at_current(length, current_per_um)
        except tables.TableError as error:
            raise fail(device, error) from None

    def gds(device, row, vds):
        try:
            return tables.gds_at(row, vds) * device.w * device.m
        except tables.TableError as error:
            raise fail(device, error) from None

    mirror = point(m2, finger_current)
    cascode_current = finger_current * m2.m / m3.m
    cascode = point(m3, cascode_current)
    bias = point(m5, bias_current / m5.m)

    # Wide-swing bias: the cascode source sits one VGS3 below the diode's
    # VGS, and VGS3 rises with its own source-bulk voltage, which is VDS2.
    # Bisection of VGS5 - VGS3(VDS2) - VDS2, which falls as VDS2 rises.
    def cascode_vgs(vsb):
        try:
            return table.body_vgs(m3.l, cascode_current / m3.w, vsb)
        except tables.TableError as error:
            raise fail(m3, error) from None

    low, high = 0.0, min(bias["vgs_v"], tables.BODY_VSB[-1])
    unbiased = cascode_vgs(0.0)[0]
    if bias["vgs_v"] <= unbiased:
        raise fail(m5, f"|VGS| of {bias['vgs_v']:.3f} V is no more than the cascode's "
                       f"{unbiased:.3f} V, so M2 is left no VDS")
    if bias["vgs_v"] - cascode_vgs(high)[0] - high > 0:
        raise fail(m3, f"VDS2 lies above the tables' largest |VSB| of {high:g} V")
    for _ in range(40):
        middle = (low + high) / 2
        if bias["vgs_v"] - cascode_vgs(middle)[0] - middle > 0:
            low = middle
        else:
            high = middle
    vds2 = (low + high) / 2
    vds3 = output_voltage - vds2

    # Left out: the ro2 + ro3 terms of the full expression, the change of
    # threshold from L = 2 um to 4 um at M5, and the VDS of M3 above the
    # tables' 1 V, where the top gds stands (a little high)
    gm3 = cascode["gm_w"] * m3.w * m3.m
    return {"vds2": vds2, "vds3": vds3, "gm3": gm3, "gmb3": gm3 * cascode_vgs(vds2)[1],
            "gds2": gds(m2, mirror, vds2), "gds3": gds(m3, cascode, vds3)}
