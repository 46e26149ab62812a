"""Sizes of the fully differential amplifier by the analytic open-loop method.

The open-loop gain is the first stage's Gm over the summed cascode output
conductances, times the class-AB stage's gm over its load conductance. The
dominant pole sits at the gates of M21 and M22, split by the compensation
capacitors that feed the output back to the cascode sources, and the second
pole at the output. Every current is a ratio of IBIAS, so the currents stay
put over corners and only the device figures from the gm/ID tables move.
"""

import argparse
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from titlay import tables  # noqa: E402
from titlay.tables import TableError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import description  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
KIT = "sky130A"
OUT = os.path.join(HERE, f"sizes_{KIT}.toml")

FINGER_W = 5.0
IBIAS = 20e-6
CLOAD = 2e-12
VDD_LOW = 2.97

# Branch currents at every corner. The pair runs at 150 uA a side and the
# summing branch at 200 uA, because the gain margin is set by gm1 against the
# cascodes' gm: above gm5 / Cc the cascode sources follow the output, and
# the inner loop of the cascodes and the output stage peaks near the loop's
# -180 deg point by about gm1 / (gm5 + gm7).
TAIL = 300e-6
FOLD = 350e-6
SINK = FOLD - TAIL / 2
OUTPUT = 500e-6
REPLICA = IBIAS

# The fixed part of each folding source stays at most 50 uA and a sixth of
# the fold, and the layout's array needs an even count of its fingers, so it
# takes 4 fingers of 10 uA. The controlled part carries the other 310 uA.
FIXED = 40e-6

# Error pair of the common-mode loop. Its diode MCD carries half of CM_TAIL
# and the controlled folding sources mirror it, so their full scale is
# CM_TAIL times the mirror ratio and must reach FULL_SCALE times their need.
# A tail equal to the controlled part keeps the ratio at 2, so the diode's
# pole stays well above the loop's crossing with the folding sources' gates
# on it.
CM_TAIL = FOLD - FIXED
FULL_SCALE = 1.5

# Targets of the solve. The offset target sits under the 6 mV row, because
# this estimate has read up to a fifth low against 30 tt_mm samples. The UGF
# target sits under the budget's 80 MHz, because the common-mode loop crosses
# at gm of its error path over the same Cc, and a larger Cc keeps its margin.
# The gain margin target is our 6 dB row plus the 2 to 3 dB that the
# half-circuit model has read high against the loop bench.
UGF_SS_HOT = 65e6
PAIR_SIGMA_MV = 1.3
OFFSET_3SIGMA_MV = 4.0
PM_TARGET = 65.0
GAIN_MARGIN_DB = 9.0
PAIR_L = 1.0
PAIR_FINGERS_MAX = 64

# Compensation in square MIM units, the same even count on each side. The
# unit is 10.6 um, so that an even count lands near the Cc that the UGF
# target asks for (8 units, 899 um2).
CAP_SIDE = 10.6
CAP_UNITS_MAX = 16

# bypass of each cascode bias line to its rail, in 10 um units
BYPASS_SIDE = 10.0
BYPASS_UNITS = 10

# common-mode sense: 200 kOhm of res_high_po on each side, 0.25 pF across it
# in 2 MIM units
SENSE_R = 200e3
SENSE_UNITS = 8
SENSE_C = 0.25e-12
SENSE_C_UNITS = 2
RESISTOR_W = 0.69

# Mirror references: (L, fingers) that carry IBIAS or a set current. The
# PMOS mirrors run at L = 1 um, because at 2 um the gates of the folding
# sources hold the common-mode loop's mirror pole near its crossing. The
# NMOS mirrors run at 5 uA a finger, so the sinks, the tail and the error
# pair's tail need less VDS and leave the sink cascode its headroom at the
# hot corners, where the gate of M22 sits lowest.
NMOS_MIRROR = (2.0, 4)
PMOS_MIRROR = (1.0, 2)

# Cascodes of the bias references: (L, fingers) that carry IBIAS. The
# folding cascodes, the sink cascodes and the cascodes of the error pair's
# loads run at their L and current density, so that every mirror's output
# sits at the drain voltage of its reference. L = 0.5 um gives the cascodes
# the most gm for their gate.
CASCODE = (0.5, 2)

# Devices whose size is a plain choice: names -> (L, fingers). The bias
# cascode diodes run long so that they set the wide-swing margin, MPC to
# share VSG21 between the folding sources and their cascodes at ss_cold and
# ff_hot, and MBC to share VGS22 between the sinks and their cascodes at
# fs_cold and sf_hot.
FIXED_SIZES = {
    ("mbc",): (3.0, 1),
    ("mpc",): (2.8, 1),
    ("m17a", "m17b"): (1.0, 20),
    ("m18a", "m18b"): (1.0, 10),
    ("m21a", "m21b"): (0.5, 25),
    ("m22a", "m22b"): (0.5, 25),
    ("mr21",): (0.5, 1),
    ("mr22",): (0.5, 1),
    ("m23", "m24"): (1.0, 18),
    ("mcd", "mcr"): (1.0, 6),
}


# Devices of the layout's match groups, from the description. Each group is a
# common-centroid array, so every device in it needs an even m. The sense
# resistors take their count of series units from the resistor entry instead.
EVEN_GROUPS = tuple(group for group in (tuple(name for name in names if name not in description.RESISTORS)
                                        for names in description.MATCHES.values()) if group)


def fixed(name):
    """(L, fingers) of a device of plain choice."""
    for names, size in FIXED_SIZES.items():
        if name in names:
            return size
    raise SizingError(f"{name} is not a device of plain choice")


# corner: (device tables, passive setting, supply)
CORNERS = {"tt": ("tt", "typical", 3.3), "ss_hot": ("ss_hot", "high", 2.97),
           "ff_cold": ("ff_cold", "low", 3.63), "ss_cold": ("ss_cold", "low", 2.97),
           "ff_hot": ("ff_hot", "high", 2.97), "sf_hot": ("sf_hot", "typical", 3.63),
           "fs_cold": ("fs_cold", "typical", 2.97)}


class SizingError(ValueError):
    pass


def fingers_for(current, reference_current, reference_fingers):
    count = current / reference_current * reference_fingers
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-6:
        raise SizingError(f"{current * 1e6:g} uA is no whole number of fingers of a mirror "
                          f"that carries {reference_current * 1e6:g} uA in {reference_fingers}")
    return whole


def even_fingers_near(current, reference_current, reference_fingers):
    """The even count of fingers whose current density lies nearest the reference's."""
    return max(2, 2 * round(current / reference_current * reference_fingers / 2))


def check_even(sizes):
    """Refuse sizes that give a device of a match group an odd m."""
    odd = [name for group in EVEN_GROUPS for name in group if sizes[name][2] % 2]
    if odd:
        listed = ", ".join(f"{name} (m = {sizes[name][2]})" for name in odd)
        raise SizingError(f"{listed} must have an even m, because the layout centres "
                          f"every match group in a common-centroid array")


def choose(folder=None):
    """The sizes: name -> (W, L, m), the resistor, and the solve's record."""
    sizes = {}
    record = {}
    nmos_l, nmos_ref = NMOS_MIRROR
    pmos_l, pmos_ref = PMOS_MIRROR

    # mirrors of the NMOS diode that IBIAS feeds
    for name, current in (("mb1", IBIAS), ("m0", TAIL), ("m9", SINK), ("m10", SINK),
                          ("mrs", REPLICA), ("mnp", IBIAS), ("mnc", IBIAS), ("m25", CM_TAIL)):
        sizes[name] = (FINGER_W, nmos_l, fingers_for(current, IBIAS, nmos_ref))

    # mirrors of the PMOS reference, fixed sixth of the folding sources
    if 6 * FIXED > FOLD * (1 + 1e-9) or FIXED >= SINK:
        raise SizingError(f"fixed folding current {FIXED * 1e6:g} uA is over a sixth of "
                          f"{FOLD * 1e6:g} uA or not below the sink's {SINK * 1e6:g} uA")
    for name, current in (("mp1", IBIAS), ("mpbc", IBIAS), ("mrp", REPLICA),
                          ("m3f", FIXED), ("m4f", FIXED)):
        sizes[name] = (FINGER_W, pmos_l, fingers_for(current, IBIAS, pmos_ref))

    # common-mode part of the folding sources, mirrored from the error pair's diode
    mcd_l, mcd_fingers = fixed("mcd")
    if mcd_l != pmos_l:
        raise SizingError(f"mcd at L = {mcd_l:g} um can't mirror into the folding sources' array, "
                          f"whose fixed part follows the PMOS mirrors at L = {pmos_l:g} um")
    controlled = fingers_for(FOLD - FIXED, CM_TAIL / 2, mcd_fingers)
    if controlled / mcd_fingers * CM_TAIL < FULL_SCALE * (FOLD - FIXED) * (1 - 1e-9):
        raise SizingError(f"the controlled folding sources reach {controlled / mcd_fingers * CM_TAIL * 1e6:g} uA "
                          f"at full scale, under {FULL_SCALE:g} times their {(FOLD - FIXED) * 1e6:g} uA")
    for name in ("m3c", "m4c"):
        sizes[name] = (FINGER_W, mcd_l, controlled)

    # cascodes at the density of the bias references' cascodes
    cascode_l, cascode_ref = CASCODE
    for name, current in (("mb1c", IBIAS), ("mp1c", IBIAS), ("m5", SINK), ("m6", SINK), ("m7", SINK),
                          ("m8", SINK)):
        sizes[name] = (FINGER_W, cascode_l, fingers_for(current, IBIAS, cascode_ref))

    # The error pair's load cascodes would need 15.5 fingers at that density,
    # so they take the nearest even count.
    for name in ("mcdc", "mcrc"):
        sizes[name] = (FINGER_W, cascode_l, even_fingers_near(CM_TAIL / 2, IBIAS, cascode_ref))

    for names, (length, count) in FIXED_SIZES.items():
        for name in names:
            sizes[name] = (FINGER_W, length, count)

    # replicas of M17 and M18 at their own current density, so that the
    # translinear loops copy the output quiescent current
    for device, replica in (("m17a", "mr17"), ("m18a", "mr18")):
        length, count = fixed(device)
        sizes[replica] = (FINGER_W, length, fingers_for(REPLICA, SINK / 2, count))
    for device, replica in (("m21a", "mr21"), ("m22a", "mr22")):
        ratio = OUTPUT / REPLICA * fixed(replica)[1]
        if ratio != fixed(device)[1]:
            raise SizingError(f"{device} has {fixed(device)[1]} fingers, but "
                              f"{OUTPUT * 1e6:g} uA from a {REPLICA * 1e6:g} uA replica needs {ratio:g}")

    # pair and compensation solved together at ss_hot with cap high
    pair, compensation = solve_pair(sizes, folder, record)
    sizes["m1"] = sizes["m2"] = (FINGER_W, PAIR_L, pair)
    for name in ("ccpa", "ccpb", "ccna", "ccnb"):
        sizes[name] = (CAP_SIDE, CAP_SIDE, compensation)
    for name in ("cbp", "cbn"):
        sizes[name] = (BYPASS_SIDE, BYPASS_SIDE, BYPASS_UNITS)

    # A larger pair raises gm1 and only lowers the gain margin, so a short
    # margin is not solved here but refused.
    for corner in CORNERS:
        margin = predict_gain_margin(sizes, corner, folder)["gm_db"]
        if margin < GAIN_MARGIN_DB:
            raise SizingError(f"the differential loop's gain margin at {corner} is {margin:.2f} dB, "
                              f"under the {GAIN_MARGIN_DB:g} dB that the half-circuit model must show")

    # sense network
    typical = tables.passives(KIT, "typical", folder)
    unit_r = SENSE_R / SENSE_UNITS
    unit_l = (unit_r - typical["r_end"]) / typical["r_per_um"]
    side = round(math.sqrt(SENSE_C / SENSE_C_UNITS / typical["c_per_um2"]), 1)
    for name in ("csp", "csm"):
        sizes[name] = (side, side, SENSE_C_UNITS)
    resistor = {"w": RESISTOR_W, "l": round(unit_l), "units": SENSE_UNITS}

    check_even(sizes)
    return sizes, resistor, record


def solve_pair(sizes, folder, record):
    """Fingers of M1 and M2 and compensation units, from offset and UGF together.

    The pair's own mismatch sets its least area. The loads' mismatch comes to
    the input divided by gm1, so a larger pair also shrinks their part of the
    offset. The compensation then takes the largest even count of units
    whose UGF = gm1 / (2 pi Cc) still reaches the target at ss_hot with cap
    high, which gives the most phase margin. Where the margin falls short,
    the pair grows.
    """
    mismatch = tables.mismatch(KIT, "nmos_hv", folder)
    least_area = (mismatch.pelgrom_a(PAIR_L) / PAIR_SIGMA_MV) ** 2
    offset_fingers = math.ceil(least_area / PAIR_L / FINGER_W)
    hot = tables.load(KIT, "nmos_hv", "ss_hot", folder)
    unit = tables.passives(KIT, "high", folder)["c_per_um2"] * CAP_SIDE * CAP_SIDE
    least_units = least_compensation_units(folder)

    # even counts, so that each common-centroid row holds both devices alike
    for count in range(offset_fingers + offset_fingers % 2, PAIR_FINGERS_MAX + 1, 2):
        trial = dict(sizes)
        trial["m1"] = trial["m2"] = (FINGER_W, PAIR_L, count)
        if offset_3sigma_mv(trial, folder)["offset_3sigma_mv"] > OFFSET_3SIGMA_MV:
            continue
        gm1 = hot.at_current(PAIR_L, TAIL / 2 / (count * FINGER_W))["gm_w"] * count * FINGER_W
        units = min(2 * math.floor(gm1 / (2 * math.pi * UGF_SS_HOT * 2 * unit) / 2), CAP_UNITS_MAX)
        if units < least_units:
            continue
        for name in ("ccpa", "ccpb", "ccna", "ccnb"):
            trial[name] = (CAP_SIDE, CAP_SIDE, units)
        margin = predict(trial, "ss_hot", folder)["pm_deg"]
        record.update(pair_offset_fingers=offset_fingers, pair_fingers=count,
                      compensation_units=units, gm1_ss_hot=gm1, pm_ss_hot=margin,
                      ugf_ss_hot=gm1 / (2 * math.pi * 2 * units * unit))
        if margin >= PM_TARGET:
            return count, units
    raise SizingError(f"no pair of up to {PAIR_FINGERS_MAX} fingers meets {UGF_SS_HOT / 1e6:g} MHz, "
                      f"{PM_TARGET:g} deg and {OFFSET_3SIGMA_MV:g} mV at ss_hot")


def least_compensation_units(folder):
    """Fewest units whose Cc keeps the pole at the gates of M21 and M22 dominant.

    The Miller capacitance must stay several times the gate capacitance of
    the output devices, or the second pole comes down with it.
    """
    pmos = tables.load(KIT, "pmos_hv", "tt", folder)
    nmos = tables.load(KIT, "nmos_hv", "tt", folder)
    l21, m21 = fixed("m21a")
    l22, m22 = fixed("m22a")
    gates = (pmos.at_current(l21, OUTPUT / (m21 * FINGER_W))["cgg_w"] * m21 * FINGER_W
             + nmos.at_current(l22, OUTPUT / (m22 * FINGER_W))["cgg_w"] * m22 * FINGER_W)
    typical = tables.passives(KIT, "typical", folder)["c_per_um2"] * CAP_SIDE * CAP_SIDE
    return max(1, math.ceil(4 * gates / (2 * typical)))


# predictions

def _point(table, length, current, fingers):
    width = fingers * FINGER_W
    row = table.at_current(length, current / width)
    return {"gm": row["gm_w"] * width, "gds": row["gds_w"] * width, "vgs": row["vgs_v"],
            "vdsat": row["vdsat_v"], "cgg": row["cgg_w"] * width, "cdd": row["cdd_w"] * width,
            "cgs": row["cgs_w"] * width, "row": row, "width": width}


def _gds(point, vds):
    return tables.gds_at(point["row"], vds) * point["width"]


def _table_row(length, current, fingers):
    """(L of the tables' row, current per um) that stands for a device.

    A device longer than the tables takes the L = 2 um row at equal
    current per square.
    """
    if length <= 2.0:
        return length, current / (fingers * FINGER_W)
    return 2.0, current * length / 2.0 / (fingers * FINGER_W)


def _long(table, length, current, fingers):
    """A device, or one longer than the tables by _table_row."""
    row_l, id_w = _table_row(length, current, fingers)
    return _point(table, row_l, id_w * fingers * FINGER_W, fingers)


def _device(table, sizes, name, current):
    _, length, count = sizes[name]
    return _long(table, length, current, count)


def class_ab(sizes, n, p, vdd=3.3):
    """Quiescent current of M21 and M22 and the part of the branch in M17.

    Each translinear loop copies its replica's VSG21 + VSG17 (or VGS22 +
    VGS18) onto the output, and the branch current splits between M17 and
    M18 until the two output devices carry the same current. The output
    devices sit at mid supply, not at the tables' 1 V, and at L = 0.5 um
    their gds adds a fifth or more to the copied current.
    """
    def device(table, name):
        _, length, count = sizes[name]
        if length > 2.0:
            raise SizingError(f"{name} at L = {length:g} um is longer than the tables")
        return table, length, count * FINGER_W

    def vgs(spec, current):
        table, length, width = spec
        return table.at_current(length, current / width)["vgs_v"]

    def current(spec, voltage):
        table, length, width = spec
        row = table.at_vgs(length, voltage)
        return (row["id_w"] + row["gds_w"] * (vdd / 2 - tables.VDS)) * width

    m17, m18 = device(p, "m17a"), device(n, "m18a")
    m21, m22 = device(p, "m21a"), device(n, "m22a")
    loop_p = vgs(device(p, "mr21"), REPLICA) + vgs(device(p, "mr17"), REPLICA)
    loop_n = vgs(device(n, "mr22"), REPLICA) + vgs(device(n, "mr18"), REPLICA)

    def imbalance(share):
        top = current(m21, loop_p - vgs(m17, share))
        bottom = current(m22, loop_n - vgs(m18, SINK - share))
        return top, bottom

    low, high = SINK * 1e-3, SINK * (1 - 1e-3)
    for _ in range(60):
        middle = (low + high) / 2
        top, bottom = imbalance(middle)
        if top > bottom:
            low = middle
        else:
            high = middle
    # a bisection with no crossing ends at one edge of the branch
    top, bottom = imbalance((low + high) / 2)
    if abs(top - bottom) > 0.01 * max(top, bottom):
        raise SizingError(f"the class-AB loops find no share of the {SINK * 1e6:g} uA branch "
                          f"at which M21 ({top * 1e6:.0f} uA) and M22 ({bottom * 1e6:.0f} uA) agree")
    return (top + bottom) / 2, (low + high) / 2


def _stages(sizes, corner, folder=None):
    """Small-signal figures of both stages at one corner, shared by both loops."""
    corner_name, setting, vdd = CORNERS[corner]
    n = tables.load(KIT, "nmos_hv", corner_name, folder)
    p = tables.load(KIT, "pmos_hv", corner_name, folder)
    cap = tables.passives(KIT, setting, folder)["c_per_um2"]

    m1 = _device(n, sizes, "m1", TAIL / 2)
    m3 = _point(p, sizes["m3c"][1], FOLD, sizes["m3c"][2] + sizes["m3f"][2])
    m5 = _device(p, sizes, "m5", SINK)
    m7 = _device(n, sizes, "m7", SINK)
    m9 = _device(n, sizes, "m9", SINK)
    output, _ = class_ab(sizes, n, p, vdd)
    m21 = _device(p, sizes, "m21a", output)
    m22 = _device(n, sizes, "m22a", output)
    mpc = _device(p, sizes, "mpc", IBIAS)
    mbc = _device(n, sizes, "mbc", IBIAS)

    # Drain voltages: the bias diodes set the cascode sources, one VGS of the
    # cascode with its body effect below them, the output devices' gates set
    # XA and YA, and the outputs sit at mid supply. A drain voltage under
    # the tables' lowest takes the gds there, which is still low for a
    # device that deep in triode.
    vds3 = _below(p, sizes, "m5", SINK, mpc["vgs"])
    vds9 = _below(n, sizes, "m7", SINK, mbc["vgs"])
    vds5 = m21["vgs"] - vds3
    vds7 = m22["vgs"] - vds9
    vds1 = vdd - vds3 - (vdd / 2 - m1["vgs"])
    lowest = tables.LOW_VDS[0]
    gds1, gds3, gds5 = (_gds(point, max(vds, lowest)) for point, vds in ((m1, vds1), (m3, vds3), (m5, vds5)))
    gds7, gds9 = _gds(m7, max(vds7, lowest)), _gds(m9, max(vds9, lowest))
    gds21, gds22 = _gds(m21, vdd / 2), _gds(m22, vdd / 2)

    # first stage: cascoded up and down, M17 and M18 join XA and YA for signal
    up = m5["gm"] / gds5 / (gds1 + gds3)
    down = m7["gm"] / gds7 / gds9
    r1 = 1 / (1 / up + 1 / down)

    w, l, units = sizes["ccpa"]
    cc = 2 * units * cap * w * l

    # output pole over the load, the devices' drains and the gates that the
    # compensation ties to the output at high frequency
    gm2 = m21["gm"] + m22["gm"]
    c_out = CLOAD + m21["cdd"] + m22["cdd"] + m21["cgg"] + m22["cgg"]

    # The sink's source node is in the path of the compensation current. The
    # folding node's pole is left out, because the compensation current
    # enters there too and brings a left-half-plane zero close to it.
    c_sink = m9["cdd"] + m7["cgs"]
    return {"n": n, "p": p, "cap": cap, "m1": m1, "r1": r1, "gm2": gm2, "gds2": gds21 + gds22,
            "cc": cc, "output": output,
            "vds": {"m1": vds1, "m3": vds3, "m5": vds5, "m7": vds7, "m9": vds9,
                    "m17": vdd - m21["vgs"] - m22["vgs"], "ya": m22["vgs"]},
            "output_pole": gm2 / (2 * math.pi * c_out),
            "sink_pole": m7["gm"] / (2 * math.pi * c_sink)}


# differential half circuit of side A; the tail, the bias lines, cmd and the
# sense node are AC ground in differential mode
HALF_NODES = ("fa", "xa", "ya", "sa", "out")


def _solve(matrix, vector):
    """x of matrix x = vector, by elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [vector[index]] for index, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise SizingError("the half circuit's nodal matrix is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    solution = [0j] * size
    for row in reversed(range(size)):
        rest = sum(rows[row][index] * solution[index] for index in range(row + 1, size))
        solution[row] = (rows[row][size] - rest) / rows[row][row]
    return solution


def _small_signal(table, sizes, name, current, vds, vsb=0.0):
    """gm, gmb, gds and the five capacitances of one device from the tables.

    The tables hold no source junction, so the source takes the drain's
    junction capacitance, which the devices share by symmetry. Above the
    tables' top VSB the body slope there stands.
    """
    _, length, count = sizes[name]
    point = _long(table, length, current, count)
    width = point["width"]
    gmb = 0.0
    if vsb > 0:
        _, slope = table.body_vgs(*_table_row(length, current, count), min(vsb, tables.BODY_VSB[-1]))
        gmb = slope * point["gm"]
    cgd = point["row"]["cgd_w"] * width
    return {"gm": point["gm"], "gmb": gmb, "gds": _gds(point, max(vds, tables.LOW_VDS[0])),
            "cgs": point["cgs"], "cgd": cgd, "cgb": max(point["cgg"] - point["cgs"] - cgd, 0.0),
            "cdb": max(point["cdd"] - cgd, 0.0), "csb": max(point["cdd"] - cgd, 0.0)}


def differential_loop(sizes, corner, folder=None):
    """Loop gain T(f) of the differential half circuit at unity feedback.

    Every device of side A between the pair and the output is a gm, gmb
    and gds with its gate, drain and source capacitances, and the two
    compensation capacitors tie the folding node and the sink's source to
    the output. Above about gm5 / Cc those nodes follow the output, so the
    cascodes, the output stage and the node capacitances form an inner loop
    that resonates above the unity crossing, and its peak sets the gain
    margin.
    """
    stage = _stages(sizes, corner, folder)
    n, p, vdd = stage["n"], stage["p"], CORNERS[corner][2]
    volts = stage["vds"]
    ground = None

    # name: small signal, drain, gate, source, body ("in" is the pair's gate)
    devices = [
        (_small_signal(n, sizes, "m1", TAIL / 2, volts["m1"]), "fa", "in", ground, ground),
        (_merged(p, sizes, ("m3c", "m3f"), FOLD, volts["m3"]), "fa", ground, ground, ground),
        (_small_signal(p, sizes, "m5", SINK, volts["m5"], volts["m3"]), "xa", ground, "fa", ground),
        (_small_signal(p, sizes, "m17a", SINK / 2, volts["m17"]), "ya", ground, "xa", "xa"),
        (_small_signal(n, sizes, "m18a", SINK / 2, volts["m17"], volts["ya"]), "xa", ground, "ya", ground),
        (_small_signal(n, sizes, "m7", SINK, volts["m7"], volts["m9"]), "ya", ground, "sa", ground),
        (_small_signal(n, sizes, "m9", SINK, volts["m9"]), "sa", ground, ground, ground),
        (_small_signal(p, sizes, "m21a", stage["output"], vdd / 2), "out", "xa", ground, ground),
        (_small_signal(n, sizes, "m22a", stage["output"], vdd / 2), "out", "ya", ground, ground),
    ]
    cap = stage["cap"]
    w, l, units = sizes["ccpa"]
    upper = units * cap * w * l
    w, l, units = sizes["ccna"]
    lower = units * cap * w * l
    pair = devices[0][0]
    load = CLOAD + pair["cgs"] + pair["cgb"]
    index = {node: k for k, node in enumerate(HALF_NODES)}

    def loop(frequency):
        s = 2j * math.pi * frequency
        matrix = [[0j] * len(HALF_NODES) for _ in HALF_NODES]
        drive = [0j] * len(HALF_NODES)

        def admittance(a, b, value):
            for node, other in ((a, b), (b, a)):
                if node in index:
                    matrix[index[node]][index[node]] += value
                    if other in index:
                        matrix[index[node]][index[other]] -= value

        def transconductance(drain, source, control, value):
            # value (v_control - v_source) from drain to source
            for node, sign in ((drain, 1), (source, -1)):
                if node not in index:
                    continue
                if control == "in":
                    drive[index[node]] -= sign * value
                elif control in index:
                    matrix[index[node]][index[control]] += sign * value
                if source in index:
                    matrix[index[node]][index[source]] -= sign * value

        for device, drain, gate, source, body in devices:
            transconductance(drain, source, gate, device["gm"])
            if body != source:
                transconductance(drain, source, body, device["gmb"])
            admittance(drain, source, device["gds"])
            if gate == "in":
                matrix[index[drain]][index[drain]] += s * device["cgd"]
                drive[index[drain]] += s * device["cgd"]
            else:
                admittance(gate, source, s * device["cgs"])
                admittance(gate, drain, s * device["cgd"])
                admittance(gate, body, s * device["cgb"])
            admittance(drain, body, s * device["cdb"])
            if source is not ground:
                admittance(source, body, s * device["csb"])
        admittance("fa", "out", s * upper)
        admittance("sa", "out", s * lower)
        admittance("out", ground, s * load + 1 / SENSE_R)
        return _solve(matrix, drive)[index["out"]]

    return loop


def _merged(table, sizes, names, current, vds):
    """One device standing for several of one L at one current density, such as M3c with M3f."""
    _, length, _ = sizes[names[0]]
    count = sum(sizes[name][2] for name in names)
    merged = dict(sizes, merged=(FINGER_W, length, count))
    return _small_signal(table, merged, "merged", current, vds)


def read_margins(loop, start=1.0, stop=1e10, per_decade=200):
    """DC gain, unity crossing, phase margin and gain margin, read as benches/fda/loop.sp reads them.

    The phase is followed continuously, the crossing is the first fall of
    |T| through 0 dB, and the gain margin is the least distance under 0 dB
    where the phase passes -180 deg (or a further 360 deg) above it. A
    phase that never gets there gives no gain margin (None).
    """
    count = round(math.log10(stop / start) * per_decade)
    frequencies = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    values = [loop(frequency) for frequency in frequencies]
    gains = [20 * math.log10(abs(value)) for value in values]
    phases = [math.degrees(cmath.phase(values[0]))]
    for before, after in zip(values, values[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))

    def between(k, share):
        return frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** share

    crossing = margin = None
    for k in range(1, len(values)):
        if gains[k - 1] >= 0 > gains[k]:
            share = gains[k - 1] / (gains[k - 1] - gains[k])
            crossing = between(k, share)
            margin = 180 + phases[k - 1] + share * (phases[k] - phases[k - 1])
            break
    if crossing is None:
        raise SizingError("the differential loop gain never falls through 0 dB")

    gain_margin = gain_margin_hz = None
    for k in range(1, len(values)):
        zones = [math.floor((phase + 180) / 360) for phase in phases[k - 1:k + 1]]
        if zones[0] == zones[1]:
            continue
        line = 360 * max(zones) - 180
        share = (line - phases[k - 1]) / (phases[k] - phases[k - 1])
        frequency = between(k, share)
        distance = -(gains[k - 1] + share * (gains[k] - gains[k - 1]))
        if frequency >= crossing and (gain_margin is None or distance < gain_margin):
            gain_margin, gain_margin_hz = distance, frequency
    return {"dc_gain_db": gains[0], "ugf_mhz": crossing / 1e6, "pm_deg": margin,
            "gm_db": gain_margin, "gm_mhz": None if gain_margin_hz is None else gain_margin_hz / 1e6}


def predict_gain_margin(sizes, corner, folder=None):
    """Gain margin and the frequency where the inner loop's resonance takes the phase through -180 deg."""
    figures = read_margins(differential_loop(sizes, corner, folder))
    if figures["gm_db"] is None:
        raise SizingError(f"the differential loop's phase at {corner} never reaches -180 deg below 10 GHz")
    return figures


def predict(sizes, corner, folder=None):
    """Open-loop figures at one corner: gain, UGF, phase margin, slew rate."""
    stage = _stages(sizes, corner, folder)
    m1, cc = stage["m1"], stage["cc"]

    # second stage loaded by the sense resistors, which a differential output drives
    r2 = 1 / (stage["gds2"] + 1 / SENSE_R)
    gain = m1["gm"] * stage["r1"] * stage["gm2"] * r2
    ugf = m1["gm"] / (2 * math.pi * cc)
    poles = (stage["output_pole"], stage["sink_pole"])
    margin = 90 - sum(math.degrees(math.atan(ugf / pole)) for pole in poles)

    slew = TAIL / 2 / cc
    return {"gain_db": 20 * math.log10(gain), "ugf_mhz": ugf / 1e6, "pm_deg": margin,
            "slew_v_us": slew / 1e6, "gm1_ms": m1["gm"] * 1e3, "cc_pf": cc * 1e12,
            "output_pole_mhz": stage["output_pole"] / 1e6,
            "sink_pole_mhz": stage["sink_pole"] / 1e6, "output_ua": stage["output"] * 1e6}


def predict_cm(sizes, corner, folder=None):
    """Common-mode loop at one corner: its crossing, margin and poles.

    The error pair's current into MCD is mirrored into both folding nodes,
    so the loop's transconductance is (gm3c / gmcd) gm23 / 2 into the same
    Miller-compensated stages as the differential signal. Its poles are the
    first-stage outputs (dominant), the error pair's output cmd, the source
    of MCD's cascode, the output and the sink's source, and the sense node
    adds a pole-zero pair where
    the shunt capacitors meet the gate of M23. The input pair's own
    common-mode path through the feedback wires is left out.
    """
    stage = _stages(sizes, corner, folder)
    n, p, cap = stage["n"], stage["p"], stage["cap"]
    m23 = _device(n, sizes, "m23", CM_TAIL / 2)
    mcd = _device(p, sizes, "mcd", CM_TAIL / 2)
    mcdc = _device(p, sizes, "mcdc", CM_TAIL / 2)
    m3c = _device(p, sizes, "m3c", FOLD - FIXED)

    transconductance = m3c["gm"] / mcd["gm"] * m23["gm"] / 2
    c_cmd = mcd["cgg"] + 2 * m3c["cgg"] + mcdc["cdd"] + m23["cdd"]
    cmd_pole = mcd["gm"] / (2 * math.pi * c_cmd)

    # MCD's current reaches cmd through its cascode, whose source node holds
    # MCD's drain, the cascode's gate-source capacitance and its source
    # junction (taken as its drain's, as in _small_signal)
    c_cascode = mcd["cdd"] + mcdc["cgs"] + mcdc["cdd"]
    cascode_pole = mcdc["gm"] / (2 * math.pi * c_cascode)

    # the outputs move together, so the sense resistors carry no current
    gain = transconductance * stage["r1"] * stage["gm2"] / stage["gds2"]
    first_pole = 1 / (2 * math.pi * stage["r1"] * stage["gm2"] / stage["gds2"] * stage["cc"])

    w, l, units = sizes["csp"]
    shunt = cap * w * l * units
    sense_zero = 1 / (2 * math.pi * SENSE_R * shunt)
    sense_pole = 1 / (2 * math.pi * SENSE_R * (shunt + m23["cgg"] / 2))
    poles = (first_pole, cmd_pole, cascode_pole, stage["output_pole"], stage["sink_pole"])

    def loop(frequency):
        value = gain * (1 + 1j * frequency / sense_zero) / (1 + 1j * frequency / sense_pole)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        return value

    low, high = 1.0, 1e11
    if abs(loop(low)) <= 1 or abs(loop(high)) >= 1:
        raise SizingError(f"the common-mode loop at {corner} does not cross 0 dB between 1 Hz and 100 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    crossing = low
    lag = (sum(math.degrees(math.atan(crossing / pole)) for pole in poles + (sense_pole,))
           - math.degrees(math.atan(crossing / sense_zero)))
    return {"gain_db": 20 * math.log10(gain), "ugf_mhz": crossing / 1e6, "pm_deg": 180 - lag,
            "gm_ms": transconductance * 1e3, "first_pole_khz": first_pole / 1e3,
            "cmd_pole_mhz": cmd_pole / 1e6, "cascode_pole_mhz": cascode_pole / 1e6,
            "output_pole_mhz": stage["output_pole"] / 1e6,
            "sink_pole_mhz": stage["sink_pole"] / 1e6, "sense_zero_mhz": sense_zero / 1e6,
            "sense_pole_mhz": sense_pole / 1e6}


def offset_3sigma_mv(sizes, folder=None):
    """Input-referred offset, 3 sigma, of the pair and of the loads that feed it."""
    nm = tables.mismatch(KIT, "nmos_hv", folder)
    pm = tables.mismatch(KIT, "pmos_hv", folder)
    n = tables.load(KIT, "nmos_hv", "tt", folder)
    p = tables.load(KIT, "pmos_hv", "tt", folder)

    def sigma(table, name, fingers=None):
        _, length, count = sizes[name]
        return table.sigma_mv((fingers or count) * FINGER_W, length)

    m1 = _point(n, sizes["m1"][1], TAIL / 2, sizes["m1"][2])
    folding = sizes["m3c"][2] + sizes["m3f"][2]
    m3 = _point(p, sizes["m3c"][1], FOLD, folding)
    m9 = _point(n, sizes["m9"][1], SINK, sizes["m9"][2])
    pair = sigma(nm, "m1")
    sources = pm.sigma_mv(folding * FINGER_W, sizes["m3c"][1]) * m3["gm"] / m1["gm"]
    sinks = sigma(nm, "m9") * m9["gm"] / m1["gm"]
    total = math.sqrt(pair ** 2 + sources ** 2 + sinks ** 2)
    return {"pair_3sigma_mv": 3 * pair, "offset_3sigma_mv": 3 * total,
            "sources_3sigma_mv": 3 * sources, "sinks_3sigma_mv": 3 * sinks}


def supply_ma(sizes, folder=None):
    """Quiescent current from VDD at tt, IBIAS included."""
    n = tables.load(KIT, "nmos_hv", "tt", folder)
    p = tables.load(KIT, "pmos_hv", "tt", folder)
    bias = IBIAS * 4
    folding = 2 * FOLD
    outputs = 2 * class_ab(sizes, n, p)[0]
    replicas = 2 * REPLICA
    return (bias + folding + outputs + replicas + CM_TAIL) * 1e3


def headroom(sizes, folder=None):
    """Each path at ss_cold: (name, need in V, have in V), with the body effect of every source above its rail."""
    n = tables.load(KIT, "nmos_hv", "ss_cold", folder)
    p = tables.load(KIT, "pmos_hv", "ss_cold", folder)

    vcm = VDD_LOW / 2
    m0 = _device(n, sizes, "m0", TAIL)
    m1 = _device(n, sizes, "m1", TAIL / 2)
    m3 = _point(p, sizes["m3c"][1], FOLD, sizes["m3c"][2] + sizes["m3f"][2])
    mpc = _device(p, sizes, "mpc", IBIAS)
    m9 = _device(n, sizes, "m9", SINK)
    mbc = _device(n, sizes, "mbc", IBIAS)
    mr21 = _device(p, sizes, "mr21", REPLICA)
    mr17 = _device(p, sizes, "mr17", REPLICA)
    mrs = _device(n, sizes, "mrs", REPLICA)
    mr22 = _device(n, sizes, "mr22", REPLICA)
    mr18 = _device(n, sizes, "mr18", REPLICA)
    mrp = _device(p, sizes, "mrp", REPLICA)
    m21 = _device(p, sizes, "m21a", OUTPUT)
    m22 = _device(n, sizes, "m22a", OUTPUT)
    m23 = _device(n, sizes, "m23", CM_TAIL / 2)
    m25 = _device(n, sizes, "m25", CM_TAIL)
    mcd = _device(p, sizes, "mcd", CM_TAIL / 2)
    tail = _below(n, sizes, "m1", TAIL / 2, vcm)
    fold = _below(p, sizes, "m5", SINK, mpc["vgs"])
    error_tail = _below(n, sizes, "m23", CM_TAIL / 2, vcm)

    return [
        ("tail under the pair at VCM", m0["vdsat"], tail),
        ("folding source under its cascode", m3["vdsat"], fold),
        ("pair drain over the tail", m1["vdsat"], VDD_LOW - fold - tail),
        ("sink under its cascode", m9["vdsat"], _below(n, sizes, "m7", SINK, mbc["vgs"])),
        ("PMOS replica loop over its sink", mrs["vdsat"], VDD_LOW - mr21["vgs"] - mr17["vgs"]),
        ("NMOS replica loop under its source", mrp["vdsat"], VDD_LOW - mr22["vgs"] - mr18["vgs"]),
        ("error pair tail at VCM", m25["vdsat"], error_tail),
        ("error pair drain over its tail", m23["vdsat"], VDD_LOW - mcd["vgs"] - error_tail),
        ("output high, 1 V above VCM", m21["vdsat"], VDD_LOW - (vcm + 1.0)),
        ("output low, 1 V below VCM", m22["vdsat"], vcm - 1.0),
    ]


def _below(table, sizes, name, current, gate):
    """The source voltage of a device whose gate sits at gate above a rail, with its body on that rail.

    Its VGS rises with the source's own height above the body, so the
    height V solves V = gate - VGS(VSB = V), found by repeated substitution
    (the body slope is near a quarter, so it converges fast). Above the
    tables' top VSB the slope there stands.
    """
    _, length, count = sizes[name]
    base, id_w = _table_row(length, current, count)
    height = gate - table.at_current(base, id_w)["vgs_v"]
    for _ in range(40):
        top = tables.BODY_VSB[-1]
        vgs, slope = table.body_vgs(base, id_w, min(max(height, 0.0), top))
        vgs += slope * max(height - top, 0.0)
        height = gate - vgs
    return height


# Devices of the common-mode loop, from the error pair through the
# controlled folding sources and the stages that the differential signal
# shares to the outputs (side A stands for side B), and the least VDS -
# VDSAT that each keeps at DC.
COMMON_MODE_DEVICES = ("m23", "m24", "m25", "mcd", "mcr", "mcdc", "mcrc", "m3c", "m4c",
                       "m3f", "m5", "m17a", "m18a", "m7", "m9", "m21a", "m22a")
HEADROOM_MIN = 0.1


def common_mode_headroom(sizes, corner, folder=None):
    """VDS, VDSAT and their difference of each device of the common-mode loop at DC.

    The folding cascodes' bias puts the folding node and the error pair's
    loads one VSG of their cascodes below the bias diode MPC, the sink
    cascodes' bias puts the sinks' drains one VGS below MBC, the gates of
    M21 and M22 set XA and YA, the error pair sits one VGS under VCM, and
    both outputs sit at VCM. Magnitudes in V, by name, in the order of
    COMMON_MODE_DEVICES.
    """
    corner_name, _, vdd = CORNERS[corner]
    n = tables.load(KIT, "nmos_hv", corner_name, folder)
    p = tables.load(KIT, "pmos_hv", corner_name, folder)
    vcm = vdd / 2
    output, share = class_ab(sizes, n, p, vdd)
    mpc = _device(p, sizes, "mpc", IBIAS)
    mbc = _device(n, sizes, "mbc", IBIAS)
    mcd = _device(p, sizes, "mcd", CM_TAIL / 2)
    m21 = _device(p, sizes, "m21a", output)
    m22 = _device(n, sizes, "m22a", output)

    fold = _below(p, sizes, "m5", SINK, mpc["vgs"])
    sink = _below(n, sizes, "m7", SINK, mbc["vgs"])
    load = _below(p, sizes, "mcdc", CM_TAIL / 2, mpc["vgs"])
    tail = _below(n, sizes, "m23", CM_TAIL / 2, vcm)
    voltages = {"m23": (n, CM_TAIL / 2, vdd - mcd["vgs"] - tail), "m24": (n, CM_TAIL / 2, vdd - mcd["vgs"] - tail),
                "m25": (n, CM_TAIL, tail), "mcd": (p, CM_TAIL / 2, load), "mcr": (p, CM_TAIL / 2, load),
                "mcdc": (p, CM_TAIL / 2, mcd["vgs"] - load), "mcrc": (p, CM_TAIL / 2, mcd["vgs"] - load),
                "m3c": (p, FOLD - FIXED, fold), "m4c": (p, FOLD - FIXED, fold), "m3f": (p, FIXED, fold),
                "m5": (p, SINK, m21["vgs"] - fold), "m17a": (p, share, vdd - m21["vgs"] - m22["vgs"]),
                "m18a": (n, SINK - share, vdd - m21["vgs"] - m22["vgs"]), "m7": (n, SINK, m22["vgs"] - sink),
                "m9": (n, SINK, sink), "m21a": (p, output, vdd - vcm), "m22a": (n, output, vcm)}
    figures = {}
    for name in COMMON_MODE_DEVICES:
        table, current, vds = voltages[name]
        vdsat = _device(table, sizes, name, current)["vdsat"]
        figures[name] = (vds, vdsat, vds - vdsat)
    return figures


def write_sizes(sizes, resistor, path, command):
    lines = [f"# generated by {command}, do not edit",
             "# W and L in um, m is the count of repeated instances",
             "",
             "[resistor]",
             f"w = {resistor['w']}",
             f"l = {resistor['l']}",
             f"units = {resistor['units']}",
             ""]
    for name in sorted(sizes):
        w, l, m = sizes[name]
        lines += [f"[device.{name}]", f"w = {float(w)}", f"l = {float(l)}", f"m = {m}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def report(sizes, folder=None):
    lines = []
    hot = predict(sizes, "ss_hot", folder)
    tt = predict(sizes, "tt", folder)
    offset = offset_3sigma_mv(sizes, folder)
    lines.append(f"dc gain          {hot['gain_db']:.1f} dB at ss_hot, {tt['gain_db']:.1f} dB at tt")
    lines.append(f"ugf              {hot['ugf_mhz']:.1f} MHz at ss_hot cap high, "
                 f"{tt['ugf_mhz']:.1f} MHz at tt")
    lines.append(f"phase margin     {hot['pm_deg']:.1f} deg at ss_hot cap high, {tt['pm_deg']:.1f} deg at tt")
    lines.append(f"slew rate        {hot['slew_v_us']:.1f} V/us at ss_hot cap high, "
                 f"{tt['slew_v_us']:.1f} V/us at tt")
    lines.append(f"pair offset      {offset['pair_3sigma_mv']:.2f} mV 3 sigma "
                 f"({offset['offset_3sigma_mv']:.2f} mV with sources and sinks)")
    lines.append(f"supply current   {supply_ma(sizes, folder):.2f} mA at tt, "
                 f"outputs {tt['output_ua']:.0f} uA a side")
    for corner in ("tt", "ss_cold"):
        cm = predict_cm(sizes, corner, folder)
        lines.append(f"common-mode loop {cm['ugf_mhz']:.1f} MHz, {cm['pm_deg']:.1f} deg at {corner}; poles "
                     f"{cm['first_pole_khz']:.1f} kHz, cmd {cm['cmd_pole_mhz']:.0f} MHz, "
                     f"output {cm['output_pole_mhz']:.0f} MHz, sink {cm['sink_pole_mhz']:.0f} MHz, "
                     f"sense {cm['sense_pole_mhz']:.2f} MHz with its zero at {cm['sense_zero_mhz']:.2f} MHz")
    lines.append("differential loop by the half-circuit model (gain margin where the phase passes -180 deg):")
    for corner in CORNERS:
        loop = predict_gain_margin(sizes, corner, folder)
        lines.append(f"  {corner:8s} {loop['ugf_mhz']:6.1f} MHz {loop['pm_deg']:5.1f} deg, "
                     f"gain margin {loop['gm_db']:5.2f} dB at {loop['gm_mhz']:.0f} MHz")
    return "\n".join(lines + headroom_lines(sizes, folder) + common_mode_lines(sizes, folder))


def headroom_lines(sizes, folder=None):
    lines = ["headroom at ss_cold (need, have):"]
    for name, need, have in headroom(sizes, folder):
        flag = "" if have >= need else "  SHORT"
        lines.append(f"  {name:38s} {need:.3f} V {have:.3f} V{flag}")
    return lines


def common_mode_lines(sizes, folder=None):
    """VDS minus VDSAT in mV of each device of the common-mode loop at every corner, marked under HEADROOM_MIN."""
    figures = {corner: common_mode_headroom(sizes, corner, folder) for corner in CORNERS}
    lines = [f"headroom of the common-mode loop, VDS - VDSAT at DC in mV, ! under {HEADROOM_MIN * 1e3:g} mV:",
             "  " + " " * 6 + "".join(f"{corner:>9s}" for corner in CORNERS)]
    for name in COMMON_MODE_DEVICES:
        cells = []
        for corner in CORNERS:
            value = figures[corner][name][2]
            cells.append(f"{value * 1e3:8.0f}" + ("!" if value < HEADROOM_MIN else " "))
        flag = "  SHORT" if any(figures[corner][name][2] < HEADROOM_MIN for corner in CORNERS) else ""
        lines.append(f"  {name:6s}" + "".join(cells) + flag)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/fda/sizing.py", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--tables", default=None, help="folder of the device tables")
    arguments = parser.parse_args(argv)
    try:
        sizes, resistor, record = choose(arguments.tables)
        command = "python3 blocks/fda/sizing.py"
        write_sizes(sizes, resistor, arguments.out, command)
        print(f"pair {record['pair_fingers']} fingers (offset alone asks {record['pair_offset_fingers']}), "
              f"{record['compensation_units']} compensation units a capacitor, "
              f"gm1 {record['gm1_ss_hot'] * 1e3:.2f} mS at ss_hot")
        print(report(sizes, arguments.tables))
    except (SizingError, TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
