"""Pair offset sigma from repeated instances against one wide device."""

import re

import pytest

from titlay import mismatch, netlist
from titlay.description import Block

SAMPLES = 24


def pair(name, w, m):
    block = Block(name, ports="da db ga gb tail vss")
    block.device("ma", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=w, l=1, m=m)
    block.device("mb", "nmos_hv", d="db", g="gb", s="tail", b="vss", w=w, l=1, m=m)
    return netlist.subcircuit(block, "sky130A")


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


@pytest.fixture(scope="module")
def sigmas():
    repeated = pair("pair8", w=5, m=8)
    wide = pair("pair40", w=40, m=1)

    # the same W=5 pair with m=8 on its one line per side
    single = pair("pair8m", w=5, m=1)
    multiplied = "\n".join(line + " m=8" if line.startswith("X") else line
                           for line in single.splitlines()) + "\n"

    assert len(instance_lines(repeated)) == 16
    assert all(re.search(r"\bW=5 L=1$", line) for line in instance_lines(repeated))
    assert len(instance_lines(wide)) == 2
    assert len(instance_lines(multiplied)) == 2
    for text in (repeated, wide):
        assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE)

    results = {}
    for label, text, seed in (("repeated", repeated, 1000),
                              ("wide", wide, 2000),
                              ("multiplied", multiplied, 3000)):
        offsets = mismatch.offset_samples(text, "sky130A", samples=SAMPLES, seed=seed)
        assert len(offsets) == SAMPLES
        assert len(set(offsets)) == SAMPLES
        results[label] = mismatch.sigma(offsets)

    print(f"\noffset sigma over {SAMPLES} samples, 200 uA per side")
    print(f"  8 x W=5 L=1 repeated     {results['repeated'] * 1e3:.3f} mV")
    print(f"  1 x W=40 L=1             {results['wide'] * 1e3:.3f} mV")
    print(f"  1 x W=5 L=1 with m=8     {results['multiplied'] * 1e3:.3f} mV")
    return results


def test_repeated_instances_match_one_wide_device(sigmas):
    assert mismatch.within_ratio(sigmas["repeated"], sigmas["wide"])


def test_m_parameter_overstates_offset(sigmas):
    assert not mismatch.within_ratio(sigmas["multiplied"], sigmas["wide"])
    assert sigmas["multiplied"] > 1.5 * sigmas["wide"]


def test_seed_repeats():
    text = pair("pair40", w=40, m=1)
    first = mismatch.offset_samples(text, "sky130A", samples=3, seed=7)
    second = mismatch.offset_samples(text, "sky130A", samples=3, seed=7)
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


def test_missing_kit_library(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="does not exist"):
        mismatch.offset_samples(pair("pair40", w=40, m=1), samples=2)


def test_pair_ports_checked():
    text = pair("pair40", w=40, m=1).replace(" tail vss\n", " tail sub\n", 1)
    with pytest.raises(mismatch.MismatchError, match="ports"):
        mismatch.offset_samples(text, samples=2)
