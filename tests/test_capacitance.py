"""The mirrored-capacitance check on netlists written for these tests."""

from pathlib import Path

import pytest

from titlay import capacitance, groups, kits, reference
from titlay.capacitance import CapacitanceError

CASES = Path(__file__).resolve().parent / "cases" / "capacitance"


def test_pieces_of_a_net_are_summed():
    # xa: 10 + 5 + 1 fF, xb: 12 + 1 fF
    totals = capacitance.net_totals(CASES / "pieces.spice")
    assert totals["xa"] == pytest.approx(16e-15)
    assert totals["xb"] == pytest.approx(13e-15)
    rows, misses = capacitance.compare(totals, [("xa", "xb")])
    assert rows[0][4] == pytest.approx(3 / 16)
    assert misses == ["xa and xb differ by 18.7 %, over 5 %"]


@pytest.mark.parametrize("b, fails", [(95.1e-15, False), (94.9e-15, True), (105.2e-15, False), (105.3e-15, True)])
def test_a_pair_just_inside_and_just_past_the_limit(b, fails):
    _, misses = capacitance.compare({"a": 100e-15, "b": b}, [("a", "b")])
    assert bool(misses) is fails


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_pair_is_found_in_either_order(order):
    totals = {"a": 100e-15, "b": 99e-15, "c": 100e-15, "d": 97e-15}
    pairs = [("a", "b"), ("c", "d")][::1 if order else -1]
    rows, _ = capacitance.compare(totals, pairs)
    assert capacitance.worst(rows)[:2] == ("c", "d")


def test_a_missing_net_fails():
    _, misses = capacitance.compare({"a": 1e-15}, [("a", "b")])
    assert misses == ["net b has no capacitance in the extracted netlist"]


@pytest.mark.parametrize("name, message", [("garbled", "capacitor line not understood"),
                                           ("none", "holds no capacitor"),
                                           ("missing", "is missing")])
def test_a_netlist_that_can_not_be_read_fails(name, message):
    with pytest.raises(CapacitanceError, match=message):
        capacitance.net_totals(CASES / f"{name}.spice")


def test_mirrored_nets_of_the_patterns():
    block, _ = reference.patterns(kits.load("sky130A"))
    cells = groups.cells(block)
    assert capacitance.mirrored_nets(cells["pattern_pair"]) == [("da", "db"), ("ina", "inb")]
    assert capacitance.mirrored_nets(cells["pattern_four"]) == [("fa", "fb")]
    assert capacitance.mirrored_nets(cells["pattern_shared"]) == []
    assert capacitance.mirrored_nets(cells["pattern_mirror"]) == []


def test_main_refuses_an_unknown_cell(capsys):
    status = capacitance.main(["--kit", "sky130A", "--config", "signoff/fda_groups_sg13g2.toml",
                               "--patterns", "pattern_nothing"])
    assert status == 2
    assert "pattern_nothing is no group cell of the patterns" in capsys.readouterr().err


def test_a_stale_netlist_is_not_judged(tmp_path, monkeypatch):
    # an extraction that writes nothing leaves no netlist of an earlier run behind
    monkeypatch.chdir(tmp_path)
    stale = tmp_path / "build" / "extracted" / "cell.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text((CASES / "pieces.spice").read_text())
    monkeypatch.setattr(capacitance.subprocess, "run",
                        lambda *args, **kwargs: capacitance.subprocess.CompletedProcess(args, 0, "", ""))
    netlists = capacitance.extract("config.toml", ["cell"])
    with pytest.raises(CapacitanceError, match="is missing"):
        capacitance.net_totals(netlists["cell"])
