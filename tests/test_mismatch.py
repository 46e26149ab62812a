"""Pair offset sigma from repeated instances against one wide device."""

import re

import pytest

from titlay import bench, mismatch, netlist
from titlay.description import Block

SAMPLES = 24
KITS = ["sky130A", "ihp-sg13g2"]

# the sizes of a W=5 L=1 finger as each kit's netlist writes them
SIZES = {"sky130A": "W=5 L=1", "ihp-sg13g2": "w=5u l=1u"}


def pair(name, w, m, periods=None, kit="sky130A"):
    block = Block(name, ports="da db ga gb tail vss")
    block.device("ma", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=w, l=1, m=m)
    block.device("mb", "nmos_hv", d="db", g="gb", s="tail", b="vss", w=w, l=1, m=m)
    return netlist.subcircuit(block, kit, periods)


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


@pytest.fixture(scope="module")
def sigmas(request):
    kit = request.param
    repeated = pair("pair8", w=5, m=8, kit=kit)
    wide = pair("pair40", w=40, m=1, kit=kit)

    # the same 8 fingers a side as two ABBA/BAAB periods of 4
    period = pair("pair8p", w=5, m=8, periods=[{"ma": 4, "mb": 4}], kit=kit)

    # the same W=5 pair with m=8 on its one line per side
    single = pair("pair8m", w=5, m=1, kit=kit)
    multiplied = "\n".join(line + " m=8" if line.startswith("X") else line
                           for line in single.splitlines()) + "\n"

    assert len(instance_lines(repeated)) == 16
    assert all(line.endswith(" " + SIZES[kit]) for line in instance_lines(repeated))
    assert len(instance_lines(wide)) == 2
    assert len(instance_lines(multiplied)) == 2
    assert len([line for line in instance_lines(period) if SIZES[kit] in line]) == 8
    assert len([line for line in instance_lines(period) if line.endswith(" pair8p_period0")]) == 2
    for text in (repeated, wide, period):
        assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE)

    results = {}
    for label, text, seed in (("repeated", repeated, 1000),
                              ("wide", wide, 2000),
                              ("multiplied", multiplied, 3000),
                              ("period", period, 4000)):
        offsets = mismatch.offset_samples(text, kit, samples=SAMPLES, seed=seed)
        assert len(offsets) == SAMPLES
        assert len(set(offsets)) == SAMPLES
        results[label] = mismatch.sigma(offsets)

    print(f"\n{kit} offset sigma over {SAMPLES} samples, 200 uA per side")
    print(f"  8 x W=5 L=1 repeated     {results['repeated'] * 1e3:.3f} mV")
    print(f"  1 x W=40 L=1             {results['wide'] * 1e3:.3f} mV")
    print(f"  1 x W=5 L=1 with m=8     {results['multiplied'] * 1e3:.3f} mV")
    print(f"  2 periods of 4 x W=5 L=1 {results['period'] * 1e3:.3f} mV")
    return results


@pytest.mark.parametrize("sigmas", KITS, indirect=True)
def test_repeated_instances_match_one_wide_device(sigmas):
    assert mismatch.within_ratio(sigmas["repeated"], sigmas["wide"])


@pytest.mark.parametrize("sigmas", KITS, indirect=True)
def test_periods_match_repeated_and_wide(sigmas):
    assert mismatch.within_ratio(sigmas["period"], sigmas["repeated"])
    assert mismatch.within_ratio(sigmas["period"], sigmas["wide"])


@pytest.mark.parametrize("kit", KITS)
def test_every_finger_of_every_period_draws_its_own_mismatch(kit):
    # ngspice draws in finger order, so a flat netlist in the period's order
    # (ma 0-3, mb 0-3, ma 4-7, mb 4-7) must give the very same samples
    period = pair("pair8p", w=5, m=8, periods=[{"ma": 4, "mb": 4}], kit=kit)
    flat = pair("pair8p", w=5, m=8, kit=kit).splitlines()
    lines = {line.split()[0]: line for line in flat if line.startswith("X")}
    order = [f"X{device}_{i}" for half in (0, 4) for device in ("ma", "mb") for i in range(half, half + 4)]
    reordered = "\n".join([flat[0]] + [lines[name] for name in order] + [flat[-1]]) + "\n"
    assert sorted(order) == sorted(lines)

    first = mismatch.offset_samples(period, kit, samples=6, seed=5000)
    second = mismatch.offset_samples(reordered, kit, samples=6, seed=5000)
    assert first == second

    # and a flat netlist in its own order draws other values
    assert mismatch.offset_samples("\n".join(flat) + "\n", kit, samples=6, seed=5000) != first


# The sg13g2 subcircuit divides its mismatch by sqrt(m), so only sky130A
# shows the overstated offset.
@pytest.mark.parametrize("sigmas", ["sky130A"], indirect=True)
def test_m_parameter_overstates_offset(sigmas):
    assert not mismatch.within_ratio(sigmas["multiplied"], sigmas["wide"])
    assert sigmas["multiplied"] > 1.5 * sigmas["wide"]


@pytest.mark.parametrize("kit", KITS)
def test_seed_repeats(kit):
    text = pair("pair40", w=40, m=1, kit=kit)
    first = mismatch.offset_samples(text, kit, samples=3, seed=7)
    second = mismatch.offset_samples(text, kit, samples=3, seed=7)
    assert first == second
    assert len(set(first)) == 3


def test_ratio_limit():
    assert mismatch.within_ratio(1.0, 1.49)
    assert mismatch.within_ratio(1.49, 1.0)
    assert not mismatch.within_ratio(1.0, 1.51)
    assert not mismatch.within_ratio(1.51, 1.0)
    assert mismatch.within_ratio(2.0, 2.0)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_ratio_refuses_bad_sigma(value):
    with pytest.raises(mismatch.MismatchError):
        mismatch.within_ratio(value, 1.0)


GOOD = "Circuit: * bench\noffset 0 0.00123\nNo. of Data Rows : 1\noffset 1 -0.00045\n"


def test_parse_good():
    assert mismatch.parse_offsets(GOOD, 2) == [0.00123, -0.00045]


@pytest.mark.parametrize("output", [
    "offset 0 0.00123\noffset 1 \n",
    "offset 0 0.00123\noffset 1 $&offset\n",
    "offset 0 0.00123\noffset 1 -0.0004#5\n",
    "offset 0 0.00123 0.1\noffset 1 -0.00045\n",
    "offset 0 0.00123\noffset 2 -0.00045\n",
    "offset 0 0.00123\n",
    "",
    "offset 0 0.00123\noffset 1 0.00123\n",
    "offset 0 nan\noffset 1 -0.00045\n",
    GOOD + "Error: &v(da): no such variable.\n",
    GOOD + "    Simulation interrupted due to error!\n",
    "\x00\x1b[2Joffs et 0 0.00123\n",
])
def test_parse_garbled(output):
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse_offsets(output, 2)


def test_sigma_of_equal_offsets_is_refused():
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma([0.001, 0.001, 0.001])


def test_missing_ngspice():
    with pytest.raises(mismatch.MismatchError, match="not on PATH"):
        mismatch.offset_samples(pair("pair40", w=40, m=1), samples=2,
                                ngspice="ngspice_not_installed")


def test_ngspice_error():
    text = pair("pair40", w=40, m=1).replace("sky130_fd_pr__nfet_g5v0d10v5",
                                             "sky130_fd_pr__nfet_unknown")
    with pytest.raises(mismatch.MismatchError, match="ngspice reported"):
        mismatch.offset_samples(text, samples=2)
    text = pair("pair40", w=40, m=1, kit="ihp-sg13g2").replace("sg13_hv_nmos", "sg13_hv_unknown")
    with pytest.raises(mismatch.MismatchError, match="ngspice reported"):
        mismatch.offset_samples(text, "ihp-sg13g2", samples=2)


def test_missing_kit_library(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="does not exist"):
        mismatch.offset_samples(pair("pair40", w=40, m=1), samples=2)
    with pytest.raises(mismatch.MismatchError, match=r"\$PDK_ROOT/ihp-sg13g2/.*/cornerMOShv.lib "
                                                      "does not exist"):
        mismatch.offset_samples(pair("pair40", w=40, m=1, kit="ihp-sg13g2"), "ihp-sg13g2",
                                samples=2)


def ihp_library(root):
    """An empty mismatch library under root, written for this test."""
    relative, _ = mismatch.LIBRARIES["ihp-sg13g2"]
    path = root / relative
    path.parent.mkdir(parents=True)
    path.write_text("* written for this test\n")
    return path


@pytest.mark.parametrize("missing", ["psp103", "r3_cmc"])
def test_missing_osdi_model(monkeypatch, tmp_path, missing):
    ihp_library(tmp_path)
    for relative in bench.OSDI["ihp-sg13g2"]:
        if not relative.endswith(f"/{missing}.osdi"):
            (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / relative).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match=rf"OSDI model \$PDK_ROOT/\S*/{missing}.osdi "
                                                      "does not exist"):
        mismatch.offset_samples(pair("pair40", w=40, m=1, kit="ihp-sg13g2"), "ihp-sg13g2",
                                samples=2)


def test_garbled_osdi_model(monkeypatch, tmp_path):
    # every model file is there but empty, so ngspice can't load the first
    ihp_library(tmp_path)
    for relative in bench.OSDI["ihp-sg13g2"]:
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / relative).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="ngspice reported .*psp103.osdi"):
        mismatch.offset_samples(pair("pair40", w=40, m=1, kit="ihp-sg13g2"), "ihp-sg13g2",
                                samples=2)


def test_wrong_kit():
    with pytest.raises(mismatch.MismatchError, match="nokit"):
        mismatch.offset_samples(pair("pair40", w=40, m=1), "nokit", samples=2)


def test_pair_is_last_subcircuit():
    text = pair("pair8p", w=5, m=8, periods=[{"ma": 4, "mb": 4}])
    assert mismatch.pair_name(text) == ("pair8p", ["da", "db", "ga", "gb", "tail", "vss"])

    # a period with ports the bench lacks is not taken for the pair
    half = pair("pair8h", w=5, m=8, periods=[{"ma": 4}])
    assert half.startswith(".subckt pair8h_period0 da ga tail vss\n")
    assert mismatch.pair_name(half)[0] == "pair8h"

    wrong = text.replace(".subckt pair8p da db ga gb tail vss", ".subckt pair8p da db ga gb tail sub")
    assert wrong != text
    with pytest.raises(mismatch.MismatchError, match="pair8p has ports"):
        mismatch.pair_name(wrong)

    with pytest.raises(mismatch.MismatchError, match="no .subckt"):
        mismatch.pair_name("Xma_0 da ga tail vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1\n")


def test_pair_ports_checked():
    text = pair("pair40", w=40, m=1).replace(" tail vss\n", " tail sub\n", 1)
    with pytest.raises(mismatch.MismatchError, match="ports"):
        mismatch.offset_samples(text, samples=2)
