import os

import pytest

from titlay import build, reference
from titlay.layout import LayoutError


KITS = ("sky130A", "ihp-sg13g2")


@pytest.fixture(scope="module")
def built_kits(tmp_path_factory):
    folders = {}
    for kit in KITS:
        out = tmp_path_factory.mktemp(kit)
        assert build.main(["--kit", kit, "--out", str(out)]) == 0
        folders[kit] = out
    return folders


@pytest.fixture(scope="module")
def built(built_kits):
    return built_kits["sky130A"]


@pytest.mark.parametrize("kit", KITS)
def test_every_view_is_under_50_kb(built_kits, kit):
    for name in reference.cells(kit):
        for folder, ending in (("gds", "gds"), ("spice", "spice"), ("lef", "lef")):
            path = built_kits[kit] / folder / f"{name}.{ending}"
            assert 0 < os.path.getsize(path) < 50 * 1024, path


def test_nokit_has_no_reference_set():
    with pytest.raises(Exception, match="unknown kit 'nokit'"):
        reference.cells("nokit")


def test_a_cell_of_the_other_kit_is_refused(tmp_path, capsys):
    assert build.main(["--kit", "ihp-sg13g2", "--out", str(tmp_path), "pair_nmos_w1p92_l1_m8"]) == 2
    assert "no reference cell pair_nmos_w1p92_l1_m8 on ihp-sg13g2" in capsys.readouterr().err


def test_size_check_just_past_the_limit(tmp_path):
    path = tmp_path / "big.gds"
    path.write_bytes(b"\0" * (50 * 1024))
    with pytest.raises(LayoutError, match="over the 51200 byte limit"):
        build.check_size(path)
    path.write_bytes(b"\0" * (50 * 1024 - 1))
    assert build.check_size(path) == 50 * 1024 - 1


def test_size_check_of_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        build.check_size(tmp_path / "absent.gds")


def test_nokit_fails_the_build(tmp_path, capsys):
    assert build.main(["--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_unknown_cell_fails_the_build(tmp_path, capsys):
    assert build.main(["--kit", "sky130A", "--out", str(tmp_path), "no_such_cell"]) == 2
    assert "no reference cell no_such_cell" in capsys.readouterr().err


def test_period_netlist_of_the_largest_pair(built):
    text = (built / "spice" / "pair_pmos_w5_l1_m64.spice").read_text()
    assert ".subckt pair_pmos_w5_l1_m64_period0 da db ga gb tail vdd\n" in text
    calls = [line for line in text.splitlines() if line.startswith("X") and line.endswith(" pair_pmos_w5_l1_m64_period0")]
    assert len(calls) == 16
    assert text.count("sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1\n") == 8
    assert (built / "spice" / "pair_pmos_w5_l1_m8.spice").read_text().count("W=5 L=1\n") == 16


def test_period_netlist_of_the_largest_ihp_pair(built_kits):
    text = (built_kits["ihp-sg13g2"] / "spice" / "pair_pmos_w5_l1_m64.spice").read_text()
    assert ".subckt pair_pmos_w5_l1_m64_period0 da db ga gb tail vdd\n" in text
    assert text.count("sg13_hv_pmos w=5u l=1u\n") == 8


def test_unknown_netlist_style(monkeypatch):
    cells = dict(reference.COMMON)
    cells["odd"] = ("guard_ring", {"kind": "ptap", "width_um": 10, "height_um": 6, "netlist": "periods"})
    monkeypatch.setattr(reference, "COMMON", cells)
    with pytest.raises(LayoutError, match="no periods netlist is written for a guard_ring"):
        build.netlist_periods("odd", None, "sky130A")
