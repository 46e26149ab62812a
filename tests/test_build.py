import os

import pytest

from titlay import build, reference
from titlay.layout import LayoutError


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("sky130A")
    assert build.main(["--kit", "sky130A", "--out", str(out)]) == 0
    return out


def test_every_view_is_under_50_kb(built):
    for name in reference.CELLS:
        for folder, ending in (("gds", "gds"), ("spice", "spice"), ("lef", "lef")):
            path = built / folder / f"{name}.{ending}"
            assert 0 < os.path.getsize(path) < 50 * 1024, path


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
