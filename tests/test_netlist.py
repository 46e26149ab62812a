import re

import pytest

from titlay import netlist
from titlay.description import Block, DescriptionError


def test_pair_netlist():
    block = Block("pair", ports="da db ga gb tail vss")
    block.device("ma", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=5, l=1, m=8)
    block.device("mb", "pmos_hv", d="db", g="gb", s="tail", b="vss", w=2.5, l=0.5, m=3)
    text = netlist.subcircuit(block, "sky130A")
    lines = text.splitlines()
    assert lines[0] == ".subckt pair da db ga gb tail vss"
    assert lines[-1] == ".ends pair"
    devices = lines[1:-1]
    assert len(devices) == 11
    assert devices[0] == "Xma_0 da ga tail vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1"
    assert devices[7] == "Xma_7 da ga tail vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1"
    assert devices[8] == "Xmb_0 db gb tail vss sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5"
    assert len(set(line.split()[0] for line in devices)) == 11


def test_one_description_on_both_kits():
    block = Block("pair", ports="da db ga gb tail vss")
    block.device("ma", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=5, l=1, m=2)
    block.device("mb", "pmos_hv", d="db", g="gb", s="tail", b="vss", w=2.5, l=0.5, m=1)
    sky130 = netlist.subcircuit(block, "sky130A").splitlines()
    ihp = netlist.subcircuit(block, "ihp-sg13g2").splitlines()
    assert sky130[0] == ihp[0] == ".subckt pair da db ga gb tail vss"
    assert sky130[1:-1] == ["Xma_0 da ga tail vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1",
                            "Xma_1 da ga tail vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1",
                            "Xmb_0 db gb tail vss sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5"]
    assert ihp[1:-1] == ["Xma_0 da ga tail vss sg13_hv_nmos w=5u l=1u",
                         "Xma_1 da ga tail vss sg13_hv_nmos w=5u l=1u",
                         "Xmb_0 db gb tail vss sg13_hv_pmos w=2.5u l=0.5u"]


def test_ihp_passives_carry_w_and_l():
    block = Block("rc", ports="a b c vss")
    block.device("r1", "res_poly", r0="a", r1="b", b="vss", w=0.5, l=20)
    block.device("c1", "cap_mim", top="b", bottom="c", w=10, l=11)
    assert netlist.subcircuit(block, "ihp-sg13g2").splitlines()[1:-1] == [
        "Xr1_0 a b vss rppd w=0.5u l=20u", "Xc1_0 b c cap_cmim w=10u l=11u"]


def test_no_multiplier_anywhere():
    block = Block("pair", ports="d g s b")
    block.device("m1", "nmos_hv", d="d", g="g", s="s", b="b", w=5, l=1, m=8)
    text = netlist.subcircuit(block, "sky130A")
    assert not re.search(r"\b(m|mult)\s*=", text, re.I)


KIT_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def eight_finger_pair():
    block = Block("pair", ports="da db ga gb tail vss", nets="x")
    block.device("ma", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=5, l=1, m=8)
    block.device("mb", "nmos_hv", d="db", g="gb", s="tail", b="vss", w=5, l=1, m=8)
    return block


def subcircuits(text):
    """Name, ports and body lines of every subcircuit, in file order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            found.append((words[1], words[2:], []))
        elif line.startswith(".ends"):
            assert words[1] == found[-1][0]
        elif line.startswith("X"):
            found[-1][2].append(words)
    return found


def test_period_form_of_pair():
    text = netlist.subcircuit(eight_finger_pair(), "sky130A", periods=[{"ma": 4, "mb": 4}])
    assert not re.search(r"\b(m|mult)\s*=", text, re.I)

    (period, period_ports, fingers), (top, top_ports, calls) = subcircuits(text)
    assert text.rstrip().splitlines()[-1] == ".ends pair"
    assert (period, top) == ("pair_period0", "pair")
    assert period_ports == ["da", "db", "ga", "gb", "tail", "vss"]
    assert top_ports == ["da", "db", "ga", "gb", "tail", "vss"]

    assert len(fingers) == 8
    assert all(words[5:] == [KIT_MODEL, "W=5", "L=1"] for words in fingers)
    assert [words[0] for words in fingers] == [f"X{name}_{index}" for name in ("ma", "mb")
                                               for index in range(4)]
    assert fingers[0][1:5] == ["da", "ga", "tail", "vss"]
    assert fingers[4][1:5] == ["db", "gb", "tail", "vss"]

    assert calls == [["Xpair_period0_0"] + period_ports + ["pair_period0"],
                     ["Xpair_period0_1"] + period_ports + ["pair_period0"]]
    assert len(fingers) * len(calls) == 16


def test_device_outside_period_stays_flat():
    block = eight_finger_pair()
    block.device("mc", "nmos_hv", d="x", g="ga", s="tail", b="vss", w=5, l=1, m=2)
    text = netlist.subcircuit(block, "sky130A", periods=[{"ma": 4, "mb": 4}])
    (_, _, fingers), (_, _, top) = subcircuits(text)
    assert not any(words[0].startswith("Xmc") for words in fingers)
    assert top[:2] == [["Xmc_0", "x", "ga", "tail", "vss", KIT_MODEL, "W=5", "L=1"],
                       ["Xmc_1", "x", "ga", "tail", "vss", KIT_MODEL, "W=5", "L=1"]]
    assert [words[0] for words in top[2:]] == ["Xpair_period0_0", "Xpair_period0_1"]


def test_flat_stays_default(tmp_path):
    block = eight_finger_pair()
    assert netlist.subcircuit(block, "sky130A", periods=None) == netlist.subcircuit(block, "sky130A")
    path = netlist.write(block, "sky130A", tmp_path / "pair.spice", periods=[{"ma": 4, "mb": 4}])
    lines = path.read_text().splitlines()
    assert lines[0] == "* pair, written by titlay.netlist for sky130A"
    assert lines[1] == ".subckt pair_period0 da db ga gb tail vss"


@pytest.mark.parametrize("periods, device", [
    ([{"ma": 4, "mz": 4}], "mz"),
    ([{"ma": 4}, {"ma": 4, "mb": 4}], "ma"),
    ([{"ma": 0, "mb": 4}], "ma"),
    ([{"ma": 4, "mb": -4}], "mb"),
    ([{"ma": 4, "mb": 4.0}], "mb"),
    ([{"ma": True, "mb": 4}], "ma"),
    ([{"ma": 4, "mb": 3}], "mb"),
    ([{"ma": 4, "mb": 2}], "mb"),
])
def test_bad_periods(periods, device):
    with pytest.raises(DescriptionError, match=rf"block pair: .*\b{device}\b"):
        netlist.subcircuit(eight_finger_pair(), "sky130A", periods=periods)


def test_flat_name_clashing_with_period_instance():
    block = eight_finger_pair()
    block.device("pair_period0", "nmos_hv", d="x", g="ga", s="tail", b="vss", w=5, l=1, m=1)
    with pytest.raises(DescriptionError, match="Xpair_period0_0"):
        netlist.subcircuit(block, "sky130A", periods=[{"ma": 4, "mb": 4}])


def test_passive_lines_carry_only_the_model_parameters():
    block = Block("passives", ports="a b c vss")
    block.device("r1", "res_poly", r0="a", r1="b", b="vss", w=0.69, l=20)
    block.device("c1", "cap_mim", top="b", bottom="c", w=10, l=11, m=2)
    lines = netlist.subcircuit(block, "sky130A").splitlines()[1:-1]
    assert lines == ["Xr1_0 a b vss sky130_fd_pr__res_high_po_0p69 L=20",
                     "Xc1_0 b c sky130_fd_pr__cap_mim_m3_1 W=10 L=11",
                     "Xc1_1 b c sky130_fd_pr__cap_mim_m3_1 W=10 L=11"]


def test_series_units_form_a_chain():
    block = Block("sense", ports="a b vss")
    block.device("r1", "res_poly", r0="a", r1="b", b="vss", w=0.69, l=10, m=2, series=3)
    lines = netlist.subcircuit(block, "sky130A").splitlines()[1:-1]
    assert [line.split()[:4] for line in lines] == [
        ["Xr1_0_0", "a", "r1_0_1", "vss"], ["Xr1_0_1", "r1_0_1", "r1_0_2", "vss"],
        ["Xr1_0_2", "r1_0_2", "b", "vss"],
        ["Xr1_1_0", "a", "r1_1_1", "vss"], ["Xr1_1_1", "r1_1_1", "r1_1_2", "vss"],
        ["Xr1_1_2", "r1_1_2", "b", "vss"]]


def test_a_net_named_like_an_inner_node_of_a_chain_is_refused():
    block = Block("sense", ports="a b vss", nets="r1_0_1")
    block.device("r1", "res_poly", r0="a", r1="b", b="vss", w=0.69, l=10, series=2)
    block.device("r2", "res_poly", r0="a", r1="r1_0_1", b="vss", w=0.69, l=10)
    with pytest.raises(DescriptionError, match="net r1_0_1 is also an inner node of a chain"):
        netlist.subcircuit(block, "sky130A")


@pytest.mark.parametrize("kind, series, message", [
    ("res_poly", 0, "has 0 series units"),
    ("res_poly", 1.5, "has 1.5 series units"),
    ("nmos_hv", 2, "only a res_poly is drawn as a chain"),
])
def test_series_units_errors(kind, series, message):
    block = Block("cell", ports="a b vss")
    pins = {"r0": "a", "r1": "b", "b": "vss"} if kind == "res_poly" else {"d": "a", "g": "b", "s": "vss", "b": "vss"}
    with pytest.raises(DescriptionError, match=message):
        block.device("x1", kind, w=0.69 if kind == "res_poly" else 5, l=10, series=series, **pins)
