"""The cascode mirrors on their extracted benches, against the drawn ratio and the hand Rout."""

import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from titlay import reference
from titlay.primitives import cascode_mirror
from titlay.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
# kit: (configuration, its locked limits)
KITS = {
    "sky130A": ("signoff/primitives_sky130.toml", "signoff/primitives_sky130.limits.toml"),
    "ihp-sg13g2": ("signoff/primitives_sg13g2.toml", "signoff/primitives_sg13g2.limits.toml"),
}
KIT = "sky130A"
CORNER = "tt"
SIM_TIMEOUT = 300

# what every bench feeds the mirror
INPUT_CURRENT = 40e-6
BIAS_CURRENT = 40e-6

RATIO_TOLERANCE = 0.01
ROUT_FACTOR = 2.0

BENCHES = {
    "mirror_nmos_r1": "mirror_nmos_w5_l2_r1",
    "mirror_nmos_r2": "mirror_nmos_w5_l2_r2",
    "mirror_pmos_r1": "mirror_pmos_w5_l2_r1",
    "mirror_pmos_r2": "mirror_pmos_w5_l2_r2",
}
FIGURES = ("iout_ua", "ratio", "vin_v", "vbias_v", "vds2_v", "rout_mohm")


class SimError(Exception):
    pass


# running and reading signoff sim

def run(command, timeout=SIM_TIMEOUT):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{' '.join(command)} took over {timeout:g} s") from None
    except FileNotFoundError:
        raise SimError(f"{command[0]} is not on PATH") from None
    if done.returncode != 0:
        raise SimError(f"{' '.join(command)} exited with code {done.returncode}\n"
                       f"{done.stdout}{done.stderr}")
    return done.stdout


def figures(output, bench, corner):
    """The figures of the bench's one result line, by name."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise SimError(f"{len(lines)} result lines for {bench} at {corner}, not one\n{output}")

    values = {}
    for item in lines[0][len(prefix):].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if not match:
            raise SimError(f"can't read {item!r} in {lines[0]!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimError(f"{name} is not a number ({text!r}) in {lines[0]!r}") from None
        if not math.isfinite(value) or name in values:
            raise SimError(f"{name} = {text} in {lines[0]!r} can't be judged")
        values[name] = value

    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SimError(f"{bench} at {corner} printed no {', '.join(missing)}: {lines[0]!r}")
    return values


# the comparisons

def ratio_holds(measured, drawn):
    return abs(measured / drawn - 1) <= RATIO_TOLERANCE


def rout_holds(measured, hand):
    return hand / ROUT_FACTOR <= measured <= hand * ROUT_FACTOR


def block_of(cell, kit=KIT):
    _, arguments = reference.cells(kit)[cell]
    return reference.mirror(cell, **arguments)


def drawn_ratio(cell, kit):
    block = block_of(cell, kit)
    return block.devices["m2"].m / block.devices["m1"].m


def half_supply(kit, corner):
    # the benches hold out at VDD/2, which is VDD/2 from either rail
    limits = tomllib.loads((ROOT / KITS[kit][1]).read_text())
    return next(entry["vdd"] for entry in limits["corner"] if entry["name"] == corner) / 2


def hand_rout(cell, corner, kit=KIT):
    return cascode_mirror.output_resistance(block_of(cell, kit), corner, INPUT_CURRENT, BIAS_CURRENT,
                                            half_supply(kit, corner), kit=kit)


def simulate(kit, bench, corner):
    return figures(run(["signoff", "sim", KITS[kit][0], bench, "--corner", corner]), bench, corner)


# the extracted cells

@pytest.fixture(scope="module", params=[(kit, bench) for kit in KITS for bench in BENCHES],
                ids=lambda param: "-".join(param))
def measured(request):
    kit, bench = request.param
    try:
        values = simulate(kit, bench, CORNER)
    except SimError as error:
        pytest.fail(str(error))
    return kit, bench, BENCHES[bench], values


def test_ratio_is_the_drawn_one(measured):
    kit, bench, cell, values = measured
    drawn = drawn_ratio(cell, kit)
    assert ratio_holds(values["ratio"], drawn), (kit, bench, values["ratio"], drawn)


def test_rout_within_a_factor_of_2_of_the_hand_figure(measured):
    kit, bench, cell, values = measured
    hand = hand_rout(cell, CORNER, kit)
    assert rout_holds(values["rout_mohm"] * 1e6, hand), (kit, bench, values["rout_mohm"], hand / 1e6)


OUTER = [(kit, bench, corner) for kit in KITS for corner in ("ss_hot", "ff_cold") for bench in BENCHES]


@pytest.mark.parametrize("kit, bench, corner", OUTER)
def test_rout_hand_figure_at_the_outer_corners(kit, bench, corner):
    values = simulate(kit, bench, corner)
    hand = hand_rout(BENCHES[bench], corner, kit)
    assert rout_holds(values["rout_mohm"] * 1e6, hand), (kit, bench, corner, values["rout_mohm"], hand / 1e6)


@pytest.mark.parametrize("bench", list(BENCHES))
def test_bench_feeds_what_the_hand_figure_assumes(bench):
    deck = (ROOT / "benches" / "primitives" / f"{bench}.sp").read_text()
    assert len(re.findall(r"^I(in|bias) \S+ \S+ 40u$", deck, re.MULTILINE)) == 2
    assert re.search(r"^Vout out 0 \{vdd/2\}", deck, re.MULTILINE)
    assert re.search(rf"^Xdut in out bias \S+ {BENCHES[bench]}$", deck, re.MULTILINE)


# the comparisons on made-up values

@pytest.mark.parametrize("drawn", [1, 2])
def test_ratio_just_inside_and_just_past_1_percent(drawn):
    assert ratio_holds(drawn * 1.0099, drawn)
    assert ratio_holds(drawn * 0.9901, drawn)
    assert not ratio_holds(drawn * 1.0101, drawn)
    assert not ratio_holds(drawn * 0.9899, drawn)


def test_rout_just_inside_and_just_past_a_factor_of_2():
    hand = 20e6
    assert rout_holds(hand * 1.99, hand)
    assert rout_holds(hand / 1.99, hand)
    assert not rout_holds(hand * 2.01, hand)
    assert not rout_holds(hand / 2.01, hand)


# reading sim output: lines written for this test in the form the mirror bench prints

GOOD = ("mirror_nmos_r1 tt: iout_ua=40.038, ratio=1.0009, vin_v=1.09, vbias_v=1.37, "
        "vds2_v=0.21775, rout_mohm=21.121\nNot a sign-off. Extracted netlists\n")


def test_result_line_read():
    values = figures(GOOD, "mirror_nmos_r1", "tt")
    assert values == {"iout_ua": 40.038, "ratio": 1.0009, "vin_v": 1.09, "vbias_v": 1.37,
                      "vds2_v": 0.21775, "rout_mohm": 21.121}


def test_result_line_without_rout():
    output = GOOD.replace(", rout_mohm=21.121", "")
    with pytest.raises(SimError, match="printed no rout_mohm"):
        figures(output, "mirror_nmos_r1", "tt")


@pytest.mark.parametrize("garbled", ["21.1.21", "nan", "21.121MOhm"])
def test_result_line_with_a_garbled_number(garbled):
    output = GOOD.replace("rout_mohm=21.121", f"rout_mohm={garbled}")
    with pytest.raises(SimError, match="rout_mohm"):
        figures(output, "mirror_nmos_r1", "tt")


def test_result_line_missing():
    with pytest.raises(SimError, match="0 result lines"):
        figures("Not a sign-off. Extracted netlists\n", "mirror_nmos_r1", "tt")
    with pytest.raises(SimError, match="0 result lines"):
        figures(GOOD, "mirror_nmos_r1", "ss_hot")


def test_result_line_with_an_unreadable_item():
    output = GOOD.replace("vin_v=1.09", "vin_v 1.09")
    with pytest.raises(SimError, match="can't read"):
        figures(output, "mirror_nmos_r1", "tt")


def test_failed_run():
    with pytest.raises(SimError, match="code 3"):
        run([sys.executable, "-c", "import sys; sys.exit(3)"])


def test_run_past_its_time():
    with pytest.raises(SimError, match="took over"):
        run([sys.executable, "-c", "import time; time.sleep(10)"], timeout=0.5)


# the hand figure against the table rows

def table_rows(device, corner, length):
    text = (ROOT / "tables" / KIT / f"{device}_{corner}.csv").read_text()
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    rows = [{name: float(value) for name, value in row.items()} for row in csv.DictReader(lines)]
    return sorted((row for row in rows if row["l_um"] == length), key=lambda row: row["vgs_v"])


def row_at_current(rows, current_per_um):
    """Interpolated between the two rows around the current, in log ID."""
    for low, high in zip(rows, rows[1:]):
        if low["id_w"] <= current_per_um <= high["id_w"]:
            fraction = (math.log(current_per_um / low["id_w"])
                        / math.log(high["id_w"] / low["id_w"]))
            return {name: low[name] + fraction * (high[name] - low[name]) for name in low}
    raise AssertionError(f"{current_per_um:g} A/um is not in the rows")


def vgs_carrying(rows, column, current_per_um):
    """|VGS| at which a current column of the rows reaches the current, log-linear."""
    for low, high in zip(rows, rows[1:]):
        if low[column] <= current_per_um <= high[column]:
            fraction = (math.log(current_per_um / low[column])
                        / math.log(high[column] / low[column]))
            return low["vgs_v"] + fraction * (high["vgs_v"] - low["vgs_v"])
    raise AssertionError(f"{current_per_um:g} A/um is not in {column}")


def test_hand_figure_against_the_rows_nmos_ratio_1_tt():
    rows = table_rows("nmos_hv", "tt", 2.0)
    width = 4 * 5.0

    # M2 and M3: 40 uA in four fingers of 5 um
    current = 40e-6 / width
    device = row_at_current(rows, current)

    # M5: 40 uA in two fingers of 5 um at L = 4 um, the L = 2 um row of equal current per square
    bias = row_at_current(rows, 40e-6 / (2 * 5.0) * 4.0 / 2.0)

    # VGS3 at the table's VSB of 0 and 0.25 V, and VDS2 = VGS5 - VGS3(VDS2)
    # on the straight line between them
    vgs0 = vgs_carrying(rows, "id_w", current)
    vgs25 = vgs_carrying(rows, "id_w_vsb0p25", current)
    slope = (vgs25 - vgs0) / 0.25
    vds2 = (bias["vgs_v"] - vgs0) / (1 + slope)
    vds3 = 3.3 / 2 - vds2
    assert 0.2 < vds2 < 0.25 and vds3 > 1.0

    # gds of M2 between the 0.2 V and 0.3 V columns, of M3 at the 1 V column
    gds2 = device["gds_w_0p2"] * (device["gds_w_0p3"] / device["gds_w_0p2"]) ** ((vds2 - 0.2) / 0.1)
    gds3 = device["gds_w"]
    rout = device["gm_w"] * width * (1 + slope) / (gds3 * width * gds2 * width)

    assert hand_rout("mirror_nmos_w5_l2_r1", "tt") == pytest.approx(rout, rel=0.02)

    # M2 and M3 share one row here, so only the VDS that each is given tells them apart
    block = block_of("mirror_nmos_w5_l2_r1")
    with pytest.raises(TableError, match="m3: .* below the lowest swept") as error:
        cascode_mirror.output_resistance(block, "tt", INPUT_CURRENT, BIAS_CURRENT, 0.3)
    reported = float(re.search(r"\|VDS\| = (\S+) V", str(error.value)).group(1))
    assert reported == pytest.approx(0.3 - vds2, abs=1e-3)


def test_hand_figure_outside_the_tables():
    block = block_of("mirror_nmos_w5_l2_r1")
    with pytest.raises(TableError, match="m2: .*ID/W = 0.05 A/um is outside"):
        cascode_mirror.output_resistance(block, "tt", 1.0, BIAS_CURRENT, 1.65)
    with pytest.raises(TableError, match="m5: .* so M2 is left no VDS"):
        cascode_mirror.output_resistance(block, "tt", INPUT_CURRENT, 10e-6, 1.65)


# Hand VDS2 against the bench's. Without the body effect of M3 the hand
# figure of the sg13g2 PMOS cell was 0.55 V against a measured 0.39 V.
VDS2_TOLERANCE = 0.03


def vds2_holds(measured, hand):
    return abs(measured - hand) <= VDS2_TOLERANCE


@pytest.mark.parametrize("kit", list(KITS))
@pytest.mark.parametrize("bench", ["mirror_nmos_r1", "mirror_pmos_r1"])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_hand_vds2_within_30_mv_of_the_bench(kit, bench, corner):
    values = simulate(kit, bench, corner)
    hand = cascode_mirror.operating_point(block_of(BENCHES[bench], kit), corner, INPUT_CURRENT,
                                          BIAS_CURRENT, half_supply(kit, corner), kit=kit)["vds2"]
    assert vds2_holds(values["vds2_v"], hand), (kit, bench, corner, values["vds2_v"], hand)


def test_vds2_just_inside_and_just_past_30_mv():
    assert vds2_holds(0.429, 0.4) and vds2_holds(0.371, 0.4)
    assert not vds2_holds(0.431, 0.4) and not vds2_holds(0.369, 0.4)


def test_hand_vds2_falls_with_the_body_effect():
    block = block_of("mirror_pmos_w5_l2_r1", "ihp-sg13g2")
    point = cascode_mirror.operating_point(block, "tt", INPUT_CURRENT, BIAS_CURRENT, 1.65,
                                           kit="ihp-sg13g2")
    assert 0.3 < point["gmb3"] / point["gm3"] < 0.6
    assert point["vds2"] < 0.45
