"""gm/ID, passive and mismatch tables of a kit, written from ngspice runs and read back."""

import argparse
import bisect
import math
import os
import re
import shlex
import sys
import tempfile

from titlay import bench, kits, netlist
from titlay import mismatch as pair_mismatch
from titlay.description import Block, DescriptionError


class TableError(ValueError):
    pass


FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tables")

# corner name: (section of the kit's model library, temperature in C)
CORNERS = {
    "sky130A": {
        "tt": ("tt", 27),
        "ss_hot": ("ss", 125),
        "ff_cold": ("ff", -55),
        "ss_cold": ("ss", -55),
        "ff_hot": ("ff", 125),
        "sf_hot": ("sf", 125),
        "fs_cold": ("fs", -55),
    },
    "ihp-sg13g2": {
        "tt": ("mos_tt", 27),
        "ss_hot": ("mos_ss", 125),
        "ff_cold": ("mos_ff", -55),
        "ss_cold": ("mos_ss", -55),
    },
}

# Passive setting: (library section, temperature in C). The rescap/ files of
# the combined library hold only the legacy discrete models, and including
# rescap/res_high__cap_high.spice after the tt section leaves both devices
# below unchanged. res_high_po and cap_mim_m3_1 take their sheet resistance,
# head resistance, area capacitance and edge bias from
# continuous/parameters_res_*.spice and parameters_cap_*.spice. Sections
# hh and ll load those files together with the matching rescap/ file, and
# their FETs stay at tt.
#   typical: tt, parameters_res_nom, parameters_cap_nom, rescap/res_typical__cap_typical.spice
#   high:    hh, parameters_res_high, parameters_cap_high, rescap/res_high__cap_high.spice
#   low:     ll, parameters_res_low, parameters_cap_low, rescap/res_low__cap_low.spice
#
# sg13g2 keeps its passives in libraries of their own, so a setting names
# the common part of a section of each. Best case (bcs) is the low sheet
# resistance and area capacitance, worst case (wcs) the high.
SETTINGS = {
    "sky130A": {
        "typical": ("tt", 27),
        "high": ("hh", 125),
        "low": ("ll", -55),
    },
    "ihp-sg13g2": {
        "typical": ("typ", 27),
        "high": ("wcs", 125),
        "low": ("bcs", -55),
    },
}

# passive libraries below $PDK_ROOT and the pattern of their section names,
# for a kit that does not keep its passives in the mismatch library
PASSIVE_LIBRARIES = {
    "ihp-sg13g2": (("ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib", "res_{}"),
                   ("ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib", "cap_{}")),
}

RESISTORS = {"sky130A": "sky130_fd_pr__res_high_po_0p69", "ihp-sg13g2": "rppd"}
CAPACITORS = {"sky130A": "sky130_fd_pr__cap_mim_m3_1", "ihp-sg13g2": "cap_cmim"}

POLARITY = {"nmos_hv": 1, "pmos_hv": -1}

# sweep
FINGER_W = 5.0
LENGTHS = (0.5, 1.0, 2.0)
VDS = 1.0
# lower |VDS| at which gds is also read, for devices near the edge of saturation
LOW_VDS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.7)
# source-bulk voltages at which the drain current is also read, for the body
# effect of a cascode whose source sits above its bulk
BODY_VSB = (0.25, 0.5, 0.75, 1.0)
VGS_START = 0.3
VGS_STOP = 2.6
VGS_STEP = 0.01
MIN_ID_W = 1e-9

# passives
RESISTOR_LONG = 20.0
RESISTOR_SHORT = 10.0
# width of a resistor whose kit does not fix it by name
RESISTOR_W = 1.0
CAPACITOR_SIDE = 10.0
CAPACITOR_FREQUENCY = 1e6

# mismatch
MISMATCH_LENGTHS = (0.5, 1.0, 2.0)
MISMATCH_FINGERS = (1, 2, 4, 8, 16, 24)
MISMATCH_SAMPLES = 40
MISMATCH_SEEDS = {"nmos_hv": 7100, "pmos_hv": 7200}
MISMATCH_SEEDS_SG13G2 = {"nmos_hv": 8100, "pmos_hv": 8200}
KIT_MISMATCH_SEEDS = {"sky130A": MISMATCH_SEEDS, "ihp-sg13g2": MISMATCH_SEEDS_SG13G2}
REFERENCE_CURRENT = 200e-6
REFERENCE_RATIO = 120.0

LOW_GDS_COLUMNS = tuple(f"gds_w_{vds:g}".replace(".", "p") for vds in LOW_VDS)
BODY_COLUMNS = tuple(f"id_w_vsb{vsb:g}".replace(".", "p") for vsb in BODY_VSB)
SWEEP_COLUMNS = ("l_um", "vgs_v", "id_w", "gm_id", "gm_w", "gds_w", "gm_gds", "vdsat_v",
                 "cgg_w", "cgs_w", "cgd_w", "cdd_w") + LOW_GDS_COLUMNS + BODY_COLUMNS
# every sweep figure but the length and VGS is a magnitude above zero
POSITIVE_COLUMNS = SWEEP_COLUMNS[2:]
PASSIVE_COLUMNS = ("setting", "section", "temp_c", "r_per_um", "r_end", "c_per_um2")
MISMATCH_COLUMNS = ("l_um", "w_um", "fingers", "current_a", "samples", "sigma_mv", "avt_mv_um")

# Operating point probes of each kit: the vector of a parameter of sweep
# instance X<index>, the parameters saved for each instance, and the
# parameters whose magnitudes add up to each figure. Both models give
# intrinsic capacitances, so the overlap and drain junction parts are added.
# An sg13g2 device is a subcircuit holding one PSP 103 instance named N and
# the model name, whose drain current is ids and saturation voltage vdss.
# PSP reports no gate-bulk overlap, and a 1 MHz drive at the drain reads
# more than the sum for cdd, partly through the instance's gate resistance,
# so both can sit a few per cent under an AC reading (see the table notes).
PROBES = {
    "sky130A": {
        "model": "BSIM4",
        "vector": "@m.x{index}.m{model}[{parameter}]",
        "parameters": ("id", "gm", "gds", "vdsat", "cgg", "cgs", "cgd", "cdd",
                       "cgso", "cgdo", "cgbo", "capbd"),
        "figures": {"id": ("id",), "gm": ("gm",), "gds": ("gds",), "vdsat": ("vdsat",),
                    "cgg": ("cgg", "cgso", "cgdo", "cgbo"), "cgs": ("cgs", "cgso"),
                    "cgd": ("cgd", "cgdo"), "cdd": ("cdd", "cgdo", "capbd")},
    },
    "ihp-sg13g2": {
        "model": "PSP 103",
        "vector": "@n.x{index}.n{model}[{parameter}]",
        "parameters": ("ids", "gm", "gds", "vdss", "cgg", "cgs", "cgd", "cdd",
                       "cgsol", "cgdol", "cjd"),
        "figures": {"id": ("ids",), "gm": ("gm",), "gds": ("gds",), "vdsat": ("vdss",),
                    "cgg": ("cgg", "cgsol", "cgdol"), "cgs": ("cgs", "cgsol"),
                    "cgd": ("cgd", "cgdol"), "cdd": ("cdd", "cgdol", "cjd")},
        "notes": ("the kit's subcircuit works out AS, AD, PS and PD from W",
                  "cgg leaves out the gate-bulk overlap that PSP does not report (up to 4 % "
                  "of nmos_hv cgg, none on pmos_hv), and a 1 MHz drive at the drain reads "
                  "up to 8 % more than cdd in strong inversion"),
    },
}

GENERATOR = re.compile(r"^# generated by python3 -m titlay\.tables \S.*, do not edit$")


# kit, device, corner and setting checks

def _kit(name):
    try:
        kit = kits.load(name)
    except kits.KitError as error:
        raise TableError(str(error)) from None
    if kit.NAME not in CORNERS:
        raise TableError(f"no tables are set up for kit {kit.NAME}")
    return kit


def _model(kit, device):
    if device not in kit.DEVICES or device not in POLARITY:
        raise TableError(f"unknown device {device!r} for {kit.NAME} "
                         f"(known: {', '.join(sorted(kit.DEVICES))})")
    return kit.DEVICES[device]


def _corner(kit, corner):
    if corner not in CORNERS[kit.NAME]:
        raise TableError(f"unknown corner {corner!r} for {kit.NAME} "
                         f"(known: {', '.join(CORNERS[kit.NAME])})")
    return CORNERS[kit.NAME][corner]


def _setting(kit, setting):
    if setting not in SETTINGS[kit.NAME]:
        raise TableError(f"unknown passive setting {setting!r} for {kit.NAME} "
                         f"(known: {', '.join(SETTINGS[kit.NAME])})")
    return SETTINGS[kit.NAME][setting]


def _library(kit):
    try:
        path, _ = pair_mismatch.library(kit)
    except pair_mismatch.MismatchError as error:
        raise TableError(str(error)) from None
    return path


def _passive_libraries(kit, section):
    """(path, section) of each library that the passive deck loads."""
    if kit.NAME not in PASSIVE_LIBRARIES:
        return [(_library(kit), section)]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set, so the passive models cannot be found")
    found = []
    for relative, pattern in PASSIVE_LIBRARIES[kit.NAME]:
        path = os.path.join(root, relative)
        if not os.path.isfile(path):
            raise TableError(f"passive library $PDK_ROOT/{relative} does not exist")
        found.append((path, pattern.format(section)))
    return found


def _probes(kit):
    if kit.NAME not in PROBES:
        raise TableError(f"no operating point probes are set up for kit {kit.NAME}")
    return PROBES[kit.NAME]


def _seed(kit, device):
    seed = KIT_MISMATCH_SEEDS.get(kit.NAME, {}).get(device)
    if seed is None:
        raise TableError(f"no mismatch seed is set for device {device!r} of {kit.NAME}")
    return seed


# ngspice

def run_deck(deck, ngspice="ngspice", result=None, kit=None):
    """Run one deck in its own folder with one thread, and return its output.

    With result set, the text of that file, written by the deck, is
    returned as well. With kit set, the start-up file loads the kit's OSDI
    models.
    """
    files = {".spiceinit": pair_mismatch.SPICEINIT, "deck.spice": deck}
    try:
        _, output, text = bench.batch(files, "deck.spice", ngspice, result=result, kit=kit)
    except bench.BenchError as error:
        raise TableError(str(error)) from None
    return output if result is None else (output, text)


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{what} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise TableError(f"{what} is {text}")
    return value


def printed_values(output, names):
    """Values of ngspice `print` lines (name = value), one for each name."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise TableError(f"ngspice printed {match.group(1)} twice")
            values[match.group(1)] = _number(match.group(2), match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise TableError(f"ngspice printed no {', '.join(missing)}")
    return values


# device sweep

def _vector(probes, index, model, parameter):
    return probes["vector"].format(index=index, model=model, parameter=parameter)


def sweep_count():
    return round((VGS_STOP - VGS_START) / VGS_STEP) + 1


def sweep_deck(kit, device, corner):
    kit = _kit(kit)
    model = _model(kit, device)
    section, temperature = _corner(kit, corner)
    probes = _probes(kit)
    sign = POLARITY[device]
    count = len(LENGTHS)
    gds, = probes["figures"]["gds"]
    current, = probes["figures"]["id"]
    vectors = [_vector(probes, index, model, parameter)
               for index in range(1, count + 1) for parameter in probes["parameters"]]
    vectors += [_vector(probes, count * (1 + step) + index, model, gds)
                for step in range(len(LOW_VDS)) for index in range(1, count + 1)]
    body_start = count * (1 + len(LOW_VDS))
    vectors += [_vector(probes, body_start + count * step + index, model, current)
                for step in range(len(BODY_VSB)) for index in range(1, count + 1)]

    lines = [f"* {kit.NAME} {device} {corner} gm/id sweep",
             f".lib \"{_library(kit)}\" {section}",
             f".temp {temperature}"]
    for index, length in enumerate(LENGTHS, 1):
        lines.append(f"X{index} d g 0 0 {model} {netlist.instance_sizes(kit, device, FINGER_W, length)}")
    for step, vds in enumerate(LOW_VDS):
        for index, length in enumerate(LENGTHS, 1):
            lines.append(f"X{count * (1 + step) + index} d{step} g 0 0 {model} "
                         f"{netlist.instance_sizes(kit, device, FINGER_W, length)}")
        lines.append(f"Vd{step} d{step} 0 {sign * vds:g}")
    for step, vsb in enumerate(BODY_VSB):
        for index, length in enumerate(LENGTHS, 1):
            lines.append(f"X{body_start + count * step + index} d g 0 b{step} {model} "
                         f"{netlist.instance_sizes(kit, device, FINGER_W, length)}")
        lines.append(f"Vb{step} b{step} 0 {-sign * vsb:g}")
    lines += [f"Vd d 0 {sign * VDS:g}",
              "Vg g 0 0",
              ".control",
              "save " + " ".join(vectors),
              f"dc Vg {sign * VGS_START:g} {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "wrdata sweep.txt " + " ".join(vectors),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def parse_sweep(text, vectors):
    """The sweep's rows as lists of floats, gate voltage first."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError("the sweep file is empty")
    names = lines[0].split()
    if [name.lower() for name in names[1:]] != [vector.lower() for vector in vectors]:
        raise TableError(f"the sweep file names {names[1:4]}..., not the saved vectors")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"sweep line {number} has {len(fields)} fields, not {len(names)}")
        rows.append([_number(field, f"sweep line {number}") for field in fields])
    if len(rows) != sweep_count():
        raise TableError(f"the sweep has {len(rows)} points, not {sweep_count()}")
    return rows


def sweep_rows(kit, device, corner, ngspice="ngspice"):
    deck, vectors = sweep_deck(kit, device, corner)
    _, text = run_deck(deck, ngspice, result="sweep.txt", kit=kit)
    points = parse_sweep(text, vectors)
    probes = _probes(_kit(kit))
    parameters = probes["parameters"]

    table = []
    low_start = 1 + len(LENGTHS) * len(parameters)
    for index, length in enumerate(LENGTHS):
        for point in points:
            values = point[1 + index * len(parameters):1 + (index + 1) * len(parameters)]
            low = [abs(point[low_start + step * len(LENGTHS) + index])
                   for step in range(len(LOW_VDS))]
            body_start = low_start + len(LOW_VDS) * len(LENGTHS)
            body = [abs(point[body_start + step * len(LENGTHS) + index])
                    for step in range(len(BODY_VSB))]
            magnitudes = {name: abs(value) for name, value in zip(parameters, values)}
            op = {figure: sum(magnitudes[name] for name in names)
                  for figure, names in probes["figures"].items()}
            id_w = op["id"] / FINGER_W
            if id_w < MIN_ID_W or op["id"] == 0:
                continue
            gm_id = op["gm"] / op["id"]
            if not math.isfinite(gm_id):
                continue

            # cdd_w is the whole drain capacitance to small-signal ground
            # with gate and source held
            row = {
                "l_um": length,
                "vgs_v": round(abs(point[0]), 6),
                "id_w": id_w,
                "gm_id": gm_id,
                "gm_w": op["gm"] / FINGER_W,
                "gds_w": op["gds"] / FINGER_W,
                "gm_gds": op["gm"] / op["gds"] if op["gds"] > 0 else math.inf,
                "vdsat_v": op["vdsat"],
                "cgg_w": op["cgg"] / FINGER_W,
                "cgs_w": op["cgs"] / FINGER_W,
                "cgd_w": op["cgd"] / FINGER_W,
                "cdd_w": op["cdd"] / FINGER_W,
            }
            row.update((name, value / FINGER_W) for name, value in zip(LOW_GDS_COLUMNS, low))
            row.update((name, value / FINGER_W) for name, value in zip(BODY_COLUMNS, body))
            for name, value in row.items():
                if not math.isfinite(value):
                    raise TableError(f"{device} {corner} L = {length:g} um, "
                                     f"VGS = {row['vgs_v']:g} V: {name} is {value}")
            table.append(row)
    if not table:
        raise TableError(f"{device} {corner}: no point carries {MIN_ID_W:g} A/um")
    return table


def sweep_notes(kit, device, corner):
    kit = _kit(kit)
    model = _model(kit, device)
    section, temperature = _corner(kit, corner)
    probes = _probes(kit)
    overlaps = ", ".join(probes["figures"]["cgg"][1:])
    junction = probes["figures"]["cdd"][-1]
    return [f"kit {kit.NAME}, device {device}, corner {corner}",
            f"{model}, section {section}, {temperature} C, one finger of W = {FINGER_W:g} um "
            f"as titlay.netlist writes it (no AD, AS, PD, PS), |VDS| = {VDS:g} V, VSB = 0",
            "gds_w_0pN is gds at |VDS| = 0.N V and the same VGS, id_w_vsb0pN the drain current "
            "with the source 0.N V above the bulk (below it for pmos) at the same VGS and VDS, "
            "values per um of drawn W, magnitudes, rows under "
            f"{MIN_ID_W:g} A/um dropped",
            f"cgg, cgs, cgd and cdd are the {probes['model']} intrinsic values plus {overlaps}, "
            f"and {junction} for cdd", *probes.get("notes", ())]


# passives

def passive_deck(kit, setting):
    kit = _kit(kit)
    section, temperature = _setting(kit, setting)
    resistor = RESISTORS[kit.NAME]
    capacitor = CAPACITORS[kit.NAME]
    width = _resistor_width(kit)
    omega = 2 * math.pi * CAPACITOR_FREQUENCY
    lines = [f"* {kit.NAME} passives, {setting}"]
    lines += [f".lib \"{path}\" {name}" for path, name in _passive_libraries(kit, section)]
    lines += [f".temp {temperature}",
              f"Xlong rl 0 0 {resistor} {netlist.instance_sizes(kit, 'res_poly', width, RESISTOR_LONG)}",
              f"Xshort rs 0 0 {resistor} {netlist.instance_sizes(kit, 'res_poly', width, RESISTOR_SHORT)}",
              f"Xcap c 0 {capacitor} {netlist.instance_sizes(kit, 'cap_mim', CAPACITOR_SIDE, CAPACITOR_SIDE)}",
              "Vlong rl 0 1",
              "Vshort rs 0 1",
              "Vcap c 0 dc 0 ac 1",
              ".control",
              "set numdgt=12",
              "op",
              "let rlong = -1/i(vlong)",
              "let rshort = -1/i(vshort)",
              "print rlong rshort",
              f"ac lin 1 {CAPACITOR_FREQUENCY:g} {CAPACITOR_FREQUENCY:g}",
              f"let cunit = -imag(i(vcap))/{omega!r}",
              "print cunit",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def _resistor_width(kit):
    return getattr(kit, "FIXED_W", {}).get("res_poly", RESISTOR_W)


def passive_row(kit, setting, ngspice="ngspice"):
    kit = _kit(kit)
    section, temperature = _setting(kit, setting)
    output = run_deck(passive_deck(kit, setting), ngspice, kit=kit)
    values = printed_values(output, ("rlong", "rshort", "cunit"))
    for name, value in values.items():
        if not value > 0:
            raise TableError(f"{setting}: {name} is {value:g}, not positive")

    # r_end is the part that does not grow with L, both heads together
    r_per_um = (values["rlong"] - values["rshort"]) / (RESISTOR_LONG - RESISTOR_SHORT)
    r_end = values["rlong"] - r_per_um * RESISTOR_LONG
    if not r_per_um > 0:
        raise TableError(f"{setting}: rlong {values['rlong']:g} is not above "
                         f"rshort {values['rshort']:g}")
    return {"setting": setting, "section": section, "temp_c": temperature,
            "r_per_um": r_per_um, "r_end": r_end,
            "c_per_um2": values["cunit"] / CAPACITOR_SIDE ** 2}


def passive_notes(kit):
    kit = _kit(kit)
    width = "" if "res_poly" in getattr(kit, "FIXED_W", {}) else f"W = {RESISTOR_W:g} um, "
    if kit.NAME in PASSIVE_LIBRARIES:
        loads = []
        for setting, (section, _) in SETTINGS[kit.NAME].items():
            sections = [f"{pattern.format(section)} of {os.path.basename(relative)}"
                        for relative, pattern in PASSIVE_LIBRARIES[kit.NAME]]
            loads.append(f"{setting} loads {' and '.join(sections)}")
        settings = ", ".join(loads)
    else:
        settings = ("high loads continuous/parameters_res_high, parameters_cap_high and "
                    "rescap/res_high__cap_high.spice (section hh), low the _low files "
                    "and rescap/res_low__cap_low.spice (section ll)")
    return [f"kit {kit.NAME}",
            f"{RESISTORS[kit.NAME]} from {width}L = {RESISTOR_LONG:g} and {RESISTOR_SHORT:g} um, "
            "r_end is the resistance that does not grow with L, both ends together",
            f"{CAPACITORS[kit.NAME]} from a {CAPACITOR_SIDE:g} x {CAPACITOR_SIDE:g} um unit "
            "over its drawn area, edge included",
            settings]


# mismatch

def pair_current(w_total, length):
    """Current a side at the density of 200 uA at W/L = 120."""
    return REFERENCE_CURRENT * (w_total / length) / REFERENCE_RATIO


def mismatch_points():
    return [(length, fingers) for length in MISMATCH_LENGTHS for fingers in MISMATCH_FINGERS]


def pair_netlist(kit, device, length, fingers):
    # the bench ties tail and vss to ground, so the pmos bulk is named vss
    block = Block("pair", ports="da db ga gb tail vss")
    block.device("ma", device, d="da", g="ga", s="tail", b="vss", w=FINGER_W, l=length, m=fingers)
    block.device("mb", device, d="db", g="gb", s="tail", b="vss", w=FINGER_W, l=length, m=fingers)
    try:
        return netlist.subcircuit(block, kit)
    except (DescriptionError, kits.KitError) as error:
        raise TableError(str(error)) from None


def mismatch_row(kit, device, length, fingers, seed, ngspice="ngspice"):
    kit = _kit(kit)
    _model(kit, device)
    w_total = FINGER_W * fingers
    current = pair_current(w_total, length)

    # The bench pushes its current into the drains. A PMOS pair gets a
    # negative current, which pulls its drains below the grounded sources.
    try:
        offsets = pair_mismatch.offset_samples(pair_netlist(kit, device, length, fingers), kit,
                                          samples=MISMATCH_SAMPLES, seed=seed,
                                          per_run=MISMATCH_SAMPLES, workers=1,
                                          current=POLARITY[device] * current, ngspice=ngspice)
        sigma_mv = pair_mismatch.sigma(offsets) * 1e3
    except pair_mismatch.MismatchError as error:
        raise TableError(f"{device} L = {length:g} um, {fingers} fingers: {error}") from None
    return {"l_um": length, "w_um": w_total, "fingers": fingers, "current_a": current,
            "samples": MISMATCH_SAMPLES, "sigma_mv": sigma_mv,
            "avt_mv_um": sigma_mv * math.sqrt(w_total * length)}


def mismatch_notes(kit, device):
    kit = _kit(kit)
    _model(kit, device)
    section = pair_mismatch.LIBRARIES[kit.NAME][1]
    return [f"kit {kit.NAME}, device {device}",
            f"sigma of VGS(a) - VGS(b), diode-connected pair in {section}, "
            f"{FINGER_W:g} um fingers repeated as kit lines, VSB = 0",
            f"seed of row k (from 0) is {_seed(kit, device)} + k, "
            f"{MISMATCH_SAMPLES} samples in one ngspice run a row"]


# writing

def _format(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.10g}"


def write_table(path, command, notes, columns, rows):
    """Write the table through a temporary file, so a stopped run leaves no table."""
    lines = [f"# generated by {command}, do not edit"]
    lines += [f"# {note}" for note in notes]
    lines.append(",".join(columns))
    for row in rows:
        lines.append(",".join(_format(row[column]) for column in columns))
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=".table_", dir=folder)
    with os.fdopen(handle, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(temporary, path)
    return path


# reading

def read_table(path, columns, text_columns=()):
    """Rows of a generated table as dicts, after checking every line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: no such table, run `make tables`") from None
    if not lines or not GENERATOR.match(lines[0]):
        raise TableError(f"{path}: the first line does not name the generator "
                         f"(# generated by python3 -m titlay.tables ..., do not edit)")

    body = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.startswith("#")]
    if not body:
        raise TableError(f"{path}: no column line")
    number, header = body[0]
    names = header.split(",")
    unknown = [name for name in names if name not in columns]
    if unknown:
        raise TableError(f"{path} line {number}: unknown column {unknown[0]!r}")
    missing = [name for name in columns if name not in names]
    if missing or len(names) != len(columns):
        raise TableError(f"{path} line {number}: columns {names} are not {list(columns)}")

    rows = []
    for number, line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(names):
            raise TableError(f"{path} line {number}: {len(fields)} fields, not {len(names)}")
        row = {}
        for name, field in zip(names, fields):
            if name in text_columns:
                row[name] = field.strip()
            else:
                row[name] = _number(field.strip(), f"{path} line {number} {name}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def _path(kit, name, folder):
    return os.path.join(folder or FOLDER, kit.NAME, name)


def _length_key(length):
    return round(float(length), 6)


class DeviceTable:
    """One device and corner: rows by L, interpolated in gm/ID or in VGS.

    A lookup in gm/ID uses the rows from the gm/ID peak upward in VGS, where
    gm/ID falls as VGS rises, so each gm/ID has one VGS.
    """

    def __init__(self, path, rows):
        self.path = path
        self.rows = {}
        for row in rows:
            self.rows.setdefault(_length_key(row["l_um"]), []).append(row)
        self.branch = {}
        for length, curve in self.rows.items():
            curve.sort(key=lambda row: row["vgs_v"])
            for first, second in zip(curve, curve[1:]):
                if not second["vgs_v"] > first["vgs_v"]:
                    raise TableError(f"{path}: L = {length:g} um has VGS {first['vgs_v']:g} V twice")
            for row in curve:
                for name in POSITIVE_COLUMNS:
                    if not row[name] > 0:
                        raise TableError(f"{path}: L = {length:g} um, VGS = {row['vgs_v']:g} V "
                                         f"has {name} = {row[name]:g}, not positive")
            peak = max(range(len(curve)), key=lambda index: (curve[index]["gm_id"], index))
            branch = curve[peak:]
            for first, second in zip(branch, branch[1:]):
                if not second["gm_id"] < first["gm_id"]:
                    raise TableError(f"{path}: L = {length:g} um, gm_id does not fall steadily "
                                     f"above its peak (VGS = {second['vgs_v']:g} V)")
            self.branch[length] = branch

    @property
    def lengths(self):
        return sorted(self.rows)

    def _curve(self, length, rows):
        key = _length_key(length)
        if key not in rows:
            listed = ", ".join(f"{value:g}" for value in self.lengths)
            raise TableError(f"{self.path}: L = {length:g} um is not tabulated (L: {listed} um)")
        return rows[key]

    def gm_id_range(self, length):
        branch = self._curve(length, self.branch)
        return branch[-1]["gm_id"], branch[0]["gm_id"]

    def at(self, length, gm_id):
        branch = self._curve(length, self.branch)
        low, high = self.gm_id_range(length)
        if not low <= gm_id <= high:
            raise TableError(f"{self.path}: gm/ID = {gm_id:g} /V is outside "
                             f"{low:.4g} to {high:.4g} /V at L = {length:g} um")
        if len(branch) == 1:
            return dict(branch[0])

        # gm/ID falls along the branch, so its negative rises for bisect
        keys = [-row["gm_id"] for row in branch]
        index = min(max(bisect.bisect_left(keys, -gm_id), 1), len(branch) - 1)
        first, second = branch[index - 1], branch[index]
        fraction = (first["gm_id"] - gm_id) / (first["gm_id"] - second["gm_id"])
        point = _blend(first, second, fraction)
        point["gm_id"] = gm_id
        return point

    def at_vgs(self, length, vgs):
        curve = self._curve(length, self.rows)
        low, high = curve[0]["vgs_v"], curve[-1]["vgs_v"]
        if not low <= vgs <= high:
            raise TableError(f"{self.path}: |VGS| = {vgs:g} V is outside "
                             f"{low:g} to {high:g} V at L = {length:g} um")
        if len(curve) == 1:
            return dict(curve[0])

        keys = [row["vgs_v"] for row in curve]
        index = min(max(bisect.bisect_left(keys, vgs), 1), len(curve) - 1)
        first, second = curve[index - 1], curve[index]
        fraction = (vgs - first["vgs_v"]) / (second["vgs_v"] - first["vgs_v"])
        return _blend(first, second, fraction)

    def at_current(self, length, id_w):
        """The row at a drain current per um of W, which rises with VGS."""
        curve = self._curve(length, self.rows)
        low, high = curve[0]["id_w"], curve[-1]["id_w"]
        if not low <= id_w <= high:
            raise TableError(f"{self.path}: ID/W = {id_w:g} A/um is outside "
                             f"{low:.4g} to {high:.4g} A/um at L = {length:g} um")
        for first, second in zip(curve, curve[1:]):
            if not second["id_w"] > first["id_w"]:
                raise TableError(f"{self.path}: L = {length:g} um, id_w does not rise with VGS "
                                 f"(VGS = {second['vgs_v']:g} V)")
        if len(curve) == 1:
            return dict(curve[0])

        keys = [math.log(row["id_w"]) for row in curve]
        index = min(max(bisect.bisect_left(keys, math.log(id_w)), 1), len(curve) - 1)
        first, second = curve[index - 1], curve[index]
        fraction = (math.log(id_w) - keys[index - 1]) / (keys[index] - keys[index - 1])
        point = _blend(first, second, fraction)
        point["id_w"] = id_w
        point["gm_w"] = point["gm_id"] * id_w
        return point

    def body_vgs(self, length, id_w, vsb):
        """|VGS| that carries a current per um with the source |VSB| off the bulk, and its slope.

        The slope d|VGS|/d|VSB| at equal current is gmb/gm. Between the
        tabulated VSB the VGS is linear.
        """
        steps = (0.0,) + BODY_VSB
        if not 0 <= vsb <= steps[-1]:
            raise TableError(f"{self.path}: |VSB| = {vsb:g} V is outside 0 to {steps[-1]:g} V")
        curve = self._curve(length, self.rows)
        columns = ("id_w",) + BODY_COLUMNS
        index = min(max(bisect.bisect_right(steps, vsb), 1), len(steps) - 1)
        low, high = (self._vgs_carrying(curve, columns[k], id_w, length) for k in (index - 1, index))
        slope = (high - low) / (steps[index] - steps[index - 1])
        return low + slope * (vsb - steps[index - 1]), slope

    def _vgs_carrying(self, curve, column, id_w, length):
        currents = [row[column] for row in curve]
        for first, second in zip(currents, currents[1:]):
            if not second > first:
                raise TableError(f"{self.path}: L = {length:g} um, {column} does not rise with VGS")
        if not currents[0] <= id_w <= currents[-1]:
            raise TableError(f"{self.path}: {column} = {id_w:g} A/um is outside {currents[0]:.4g} "
                             f"to {currents[-1]:.4g} A/um at L = {length:g} um")
        keys = [math.log(current) for current in currents]
        index = min(max(bisect.bisect_left(keys, math.log(id_w)), 1), len(curve) - 1)
        fraction = (math.log(id_w) - keys[index - 1]) / (keys[index] - keys[index - 1])
        return curve[index - 1]["vgs_v"] + fraction * (curve[index]["vgs_v"] - curve[index - 1]["vgs_v"])


def gds_at(point, vds):
    """gds per um of a table point at |VDS|, log-linear between the swept VDS.

    Above the top of the sweep the top value stands, which is slightly high.
    """
    steps = list(LOW_VDS) + [VDS]
    values = [point[name] for name in LOW_GDS_COLUMNS] + [point["gds_w"]]
    if not vds >= steps[0]:
        raise TableError(f"|VDS| = {vds:g} V is below the lowest swept {steps[0]:g} V")
    if vds >= steps[-1]:
        return values[-1]
    index = max(bisect.bisect_right(steps, vds), 1)
    fraction = (vds - steps[index - 1]) / (steps[index] - steps[index - 1])
    low, high = values[index - 1], values[index]
    if not (low > 0 and high > 0):
        raise TableError(f"gds of {low:g} and {high:g} A/V/um can't be interpolated")
    return low * (high / low) ** fraction


def _blend(first, second, fraction):
    """Linear between two rows, geometric for the currents and conductances."""
    point = {}
    for name in SWEEP_COLUMNS:
        a, b = first[name], second[name]
        if (name in ("id_w", "gds_w") or name in LOW_GDS_COLUMNS or name in BODY_COLUMNS) \
                and a > 0 and b > 0:
            point[name] = a * (b / a) ** fraction
        else:
            point[name] = a + (b - a) * fraction

    # gm from gm/ID and the geometric ID, and gm/gds from those, so the
    # point's figures agree with each other between rows
    point["gm_w"] = point["gm_id"] * point["id_w"]
    point["gm_gds"] = point["gm_w"] / point["gds_w"] if point["gds_w"] > 0 else point["gm_gds"]
    return point


class MismatchTable:
    """Pelgrom fit sigma = A / sqrt(W L) at each tabulated L."""

    def __init__(self, path, rows):
        self.path = path
        self.rows = {}
        for row in rows:
            if not (row["w_um"] > 0 and row["l_um"] > 0 and row["sigma_mv"] > 0):
                raise TableError(f"{path}: a row has no positive w_um, l_um and sigma_mv")
            self.rows.setdefault(_length_key(row["l_um"]), []).append(row)

        # least squares of sigma on x = 1/sqrt(W L) through the origin
        self.fits = {}
        for length, points in self.rows.items():
            xs = [1 / math.sqrt(row["w_um"] * row["l_um"]) for row in points]
            self.fits[length] = (sum(x * row["sigma_mv"] for x, row in zip(xs, points))
                                 / sum(x * x for x in xs))

    @property
    def lengths(self):
        return sorted(self.rows)

    def pelgrom_a(self, length):
        """The fitted A in mV um."""
        key = _length_key(length)
        if key not in self.fits:
            listed = ", ".join(f"{value:g}" for value in self.lengths)
            raise TableError(f"{self.path}: L = {length:g} um is not tabulated (L: {listed} um)")
        return self.fits[key]

    def sigma_mv(self, w_total, length):
        a = self.pelgrom_a(length)
        if not w_total > 0:
            raise TableError(f"total W = {w_total!r} um gives no sigma")
        return a / math.sqrt(w_total * length)


def load(kit, device, corner, folder=None):
    kit = _kit(kit)
    _model(kit, device)
    _corner(kit, corner)
    path = _path(kit, f"{device}_{corner}.csv", folder)
    return DeviceTable(path, read_table(path, SWEEP_COLUMNS))


def passives(kit, setting, folder=None):
    kit = _kit(kit)
    _setting(kit, setting)
    path = _path(kit, "passives.csv", folder)
    rows = read_table(path, PASSIVE_COLUMNS, text_columns=("setting", "section"))
    found = [row for row in rows if row["setting"] == setting]
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} rows for setting {setting}, not one")
    values = {name: found[0][name] for name in ("r_per_um", "r_end", "c_per_um2")}
    for name, value in values.items():
        if not value > 0:
            raise TableError(f"{path}: setting {setting} has {name} = {value:g}, not positive")
    return values


def mismatch(kit, device, folder=None):
    kit = _kit(kit)
    _model(kit, device)
    path = _path(kit, f"mismatch_{device}.csv", folder)
    return MismatchTable(path, read_table(path, MISMATCH_COLUMNS))


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m titlay.tables", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("sweep")
    sweep.add_argument("--kit", required=True)
    sweep.add_argument("--device", required=True)
    sweep.add_argument("--corner", required=True)
    sweep.add_argument("--out", required=True)
    passive = commands.add_parser("passives")
    passive.add_argument("--kit", required=True)
    passive.add_argument("--out", required=True)
    pairs = commands.add_parser("mismatch")
    pairs.add_argument("--kit", required=True)
    pairs.add_argument("--device", required=True)
    pairs.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    command = "python3 -m titlay.tables " + " ".join(shlex.quote(word) for word in argv)

    try:
        if args.command == "sweep":
            rows = sweep_rows(args.kit, args.device, args.corner)
            write_table(args.out, command, sweep_notes(args.kit, args.device, args.corner),
                        SWEEP_COLUMNS, rows)
        elif args.command == "passives":
            rows = [passive_row(args.kit, setting) for setting in SETTINGS[_kit(args.kit).NAME]]
            write_table(args.out, command, passive_notes(args.kit), PASSIVE_COLUMNS, rows)
        else:
            kit = _kit(args.kit)
            _model(kit, args.device)
            seed = _seed(kit, args.device)
            rows = [mismatch_row(args.kit, args.device, length, fingers, seed + index)
                    for index, (length, fingers) in enumerate(mismatch_points())]
            write_table(args.out, command, mismatch_notes(args.kit, args.device),
                        MISMATCH_COLUMNS, rows)
    except TableError as error:
        print(f"titlay.tables: {error}", file=sys.stderr)
        return 2
    print(f"titlay.tables: wrote {args.out} ({len(rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
