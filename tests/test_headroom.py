"""Headroom of the amplifier's devices at DC, simulated at every locked corner."""

import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

from titlay import bench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "fda_headroom.sp"
SIZES = ROOT / "blocks" / "fda" / "sizes_sky130A.toml"
COMBINED = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
CORNERS = tomllib.loads((ROOT / "signoff" / "fda_sky130.limits.toml").read_text())["corner"]

sys.path.insert(0, str(ROOT / "blocks" / "fda"))
import description  # noqa: E402
import sizing  # noqa: E402

HEADROOM_MV = 1000 * sizing.HEADROOM_MIN
# every device that the deck reads: the common-mode loop and the tail
HELD_DEVICES = sizing.COMMON_MODE_DEVICES + ("m0",)


# corner headers

# passive corner: (continuous parameters, rescap files)
PASSIVES = {None: ("nom", "typical"), "typ": ("nom", "typical"),
            "high": ("high", "high"), "low": ("low", "low")}

SWITCHES = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"]

MODELS = tuple(f"continuous/models_{name}.spice"
               for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"))


def corner_header(corner, root=COMBINED):
    """The model lines of a locked corner, its process section with the passive corner swapped in.

    The kit's combined library pairs the passive corners with tt transistors
    only, so the files of the process section are listed here with the
    corner's own resistor and capacitor files in place of the nominal ones.
    """
    process = corner["process"]
    passives = []
    for part in ("res", "cap"):
        if corner.get(part) not in PASSIVES:
            raise ValueError(f"corner {corner['name']}: {part} = {corner[part]!r} is not high, low or typ")
        passives.append(PASSIVES[corner.get(part)])
    (res, res_legacy), (cap, cap_legacy) = passives

    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", *MODELS, f"corners/{process}.spice"]
    special = f"corners/{process}/specialized_cells.spice"
    if (root / special).is_file():
        names.append(special)
    names += [f"rescap/res_{res_legacy}__cap_{cap_legacy}.spice",
              f"rescap/res_{res_legacy}__cap_{cap_legacy}__lin.spice"]

    for name in names:
        if not (root / name).is_file():
            raise ValueError(f"corner {corner['name']}: the kit has no {name} below {root}")
    return SWITCHES + [f".include {root / name}" for name in names]


def kit_section(process, res="nom", cap="nom"):
    """The cards of a section of the kit's sky130.lib.spice, with the passive names replaced."""
    text = (COMBINED / "sky130.lib.spice").read_text()
    body = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    legacy = {"nom": "typical"}
    body = body.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
    body = body.replace("res_typical__cap_typical",
                        f"res_{legacy.get(res, res)}__cap_{legacy.get(cap, cap)}")
    cards = []
    for line in body.splitlines():
        if line.startswith(".include "):
            cards.append(f".include {COMBINED / line.split()[1]}")
        elif line.startswith("."):
            cards.append(line)
    return cards


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_header_is_the_kit_section_with_its_passive_corner(corner):
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    assert corner_header(corner) == kit_section(corner["process"], res, cap)


def test_header_of_an_unknown_passive_corner_fails():
    with pytest.raises(ValueError, match="res = 'medium'"):
        corner_header({"name": "odd", "process": "tt", "res": "medium", "cap": "high"})


def test_header_without_the_kit_files_fails(tmp_path):
    with pytest.raises(ValueError, match="no continuous/parameters_fet_ss.spice"):
        corner_header({"name": "ss_hot", "process": "ss", "res": "high", "cap": "high"}, tmp_path)


# reading the figures

def least_headroom(runs, devices, corners):
    """The least headroom_NAME_mv of the devices over the corners, as (mV, device, corner).

    runs holds the figures of one run per corner, {corner: {figure: [values]}}.
    """
    if not devices or not corners:
        raise ValueError("no device or no corner to read")
    least = None
    for corner in corners:
        if corner not in runs:
            raise ValueError(f"no run at corner {corner}")
        for device in devices:
            values = runs[corner].get(f"headroom_{device}_mv")
            if values is None:
                raise ValueError(f"the run at {corner} printed no headroom of {device}")
            if len(values) != 1:
                raise ValueError(f"the run at {corner} printed the headroom of {device} "
                                 f"{len(values)} times")
            if least is None or values[0] < least[0]:
                least = (values[0], device, corner)
    return least


def figures_of(table):
    """Runs written for a test, {corner: {device: mV}} as the bench returns them."""
    return {corner: {f"headroom_{device}_mv": [value] for device, value in row.items()}
            for corner, row in table.items()}


def test_least_headroom_read_first():
    runs = figures_of({"tt": {"m3c": 120.0, "m25": 150.0}, "ss_hot": {"m3c": 130.0, "m25": 160.0}})
    assert least_headroom(runs, ["m3c", "m25"], ["tt", "ss_hot"]) == (120.0, "m3c", "tt")


def test_least_headroom_read_last():
    runs = figures_of({"tt": {"m3c": 160.0, "m25": 130.0}, "ss_hot": {"m3c": 150.0, "m25": 120.0}})
    assert least_headroom(runs, ["m3c", "m25"], ["tt", "ss_hot"]) == (120.0, "m25", "ss_hot")


@pytest.mark.parametrize("value, meets", [(99.9, False), (100.1, True)])
def test_least_headroom_at_the_limit(value, meets):
    runs = figures_of({"tt": {"m3c": 300.0, "m4c": 300.0}, "fs_cold": {"m3c": 250.0, "m4c": value}})
    least, device, corner = least_headroom(runs, ["m3c", "m4c"], ["tt", "fs_cold"])
    assert (least, device, corner) == (value, "m4c", "fs_cold")
    assert (least >= HEADROOM_MV) == meets


def test_least_headroom_of_a_missing_device_fails():
    runs = figures_of({"tt": {"m3c": 200.0}, "ss_hot": {"m3c": 200.0, "m25": 200.0}})
    with pytest.raises(ValueError, match="at tt printed no headroom of m25"):
        least_headroom(runs, ["m3c", "m25"], ["tt", "ss_hot"])


def test_least_headroom_of_a_missing_corner_fails():
    runs = figures_of({"tt": {"m3c": 200.0}, "ss_hot": {"m3c": 200.0}})
    with pytest.raises(ValueError, match="no run at corner ff_hot"):
        least_headroom(runs, ["m3c"], ["tt", "ff_hot", "ss_hot"])


def test_least_headroom_printed_twice_fails():
    runs = {"tt": {"headroom_m3c_mv": [200.0, 90.0]}}
    with pytest.raises(ValueError, match="2 times"):
        least_headroom(runs, ["m3c"], ["tt"])


def test_least_headroom_of_nothing_fails():
    with pytest.raises(ValueError, match="no device"):
        least_headroom(figures_of({"tt": {"m3c": 200.0}}), [], ["tt"])


# simulated headroom, one run per corner

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("fda") / "fda.spice"
    assert description.main(["sky130A", str(SIZES), str(netlist)]) == 0
    return {corner["name"]: bench.run(DECK, [netlist], corner_header(corner),
                                      vdd=corner["vdd"], temp=corner["temp"])
            for corner in CORNERS}


def test_locked_corners_are_the_sizing_corners():
    assert [corner["name"] for corner in CORNERS] == list(sizing.CORNERS)


def test_every_device_keeps_its_headroom(runs):
    least, device, corner = least_headroom(runs, HELD_DEVICES, list(sizing.CORNERS))
    assert least >= HEADROOM_MV, f"{device} keeps {least:.1f} mV at {corner}"


def test_deck_reads_every_held_device():
    text = DECK.read_text()
    listed = set()
    for line in text.splitlines():
        if line.startswith("foreach device "):
            listed |= set(line.split()[2:])
    assert listed == set(HELD_DEVICES)


# VCM from 50 mV under to 300 mV over VDD/2, at the corners where the error
# pair's tail and the folding sources keep the least
VCM_RANGE = (-0.05, 0.3)


@pytest.mark.parametrize("shift", VCM_RANGE)
@pytest.mark.parametrize("name", ["ss_cold", "fs_cold"])
def test_headroom_over_the_vcm_range(tmp_path, name, shift):
    netlist = tmp_path / "fda.spice"
    assert description.main(["sky130A", str(SIZES), str(netlist)]) == 0
    deck = tmp_path / "headroom.sp"
    text = DECK.read_text()
    assert "Vcm vcm 0 {vdd/2}" in text
    deck.write_text(text.replace("Vcm vcm 0 {vdd/2}", f"Vcm vcm 0 {{vdd/2 + {shift!r}}}"))
    corner = next(entry for entry in CORNERS if entry["name"] == name)
    figures = bench.run(deck, [netlist], corner_header(corner), vdd=corner["vdd"], temp=corner["temp"])
    least, device, _ = least_headroom({name: figures}, HELD_DEVICES, [name])
    assert least >= HEADROOM_MV, f"{device} keeps {least:.1f} mV with VCM moved by {shift} V"
    assert abs(figures["vocm_mv"][0]) <= 20


@pytest.mark.parametrize("device", ["m3c", "m25", "m5", "m7", "m9"])
def test_estimated_headroom_matches_simulation_at_tt(runs, device):
    loaded = description.load_sizes(SIZES)
    sizes = {name: (entry["w"], entry["l"], entry["m"]) for name, entry in loaded["device"].items()}
    estimate = sizing.common_mode_headroom(sizes, "tt")[device][2] * 1000
    assert runs["tt"][f"headroom_{device}_mv"][0] == pytest.approx(estimate, rel=0.25)
