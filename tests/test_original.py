import os
import types

import klayout.db as db
import pytest

from titlay import build, original, reference
from titlay.kits import sky130a

KIT_CELL = "sky130_fd_pr__rf_nfet_01v8_mcM04W5p00L0p15"
LAYERS = [sky130a.LAYERS[name] for name in sky130a.ORIGINAL_LAYERS]
GRID = sky130a.GRID


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("sky130A")
    assert build.main(["--kit", "sky130A", "--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def kit_regions():
    layout = db.Layout()
    layout.read(os.path.join(os.environ["PDK_ROOT"], sky130a.ORIGINAL_LIBRARIES[0]))
    cell = layout.cell(KIT_CELL)
    regions = []
    for number, datatype in LAYERS:
        regions.append(db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged())
    assert all(not region.is_empty() for region in regions)
    return regions


def write_copy(path, regions, placement=db.Trans(), split=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("copy")
    regions = [region.transformed(placement) for region in regions]
    for (number, datatype), region in zip(LAYERS, regions):
        top.shapes(layout.layer(number, datatype)).insert(region)

    # left half into a turned subcell, cut right through the shapes
    if split:
        box = db.Box()
        for region in regions:
            box += region.bbox()
        left = db.Region(db.Box(box.left, box.bottom, box.center().x, box.top))
        half = layout.create_cell("half")
        instance = db.Trans(1, True, 700, -300)
        top.insert(db.CellInstArray(half.cell_index(), instance))
        for (number, datatype), region in zip(LAYERS, regions):
            layer = layout.layer(number, datatype)
            half.shapes(layer).insert((region & left).transformed(instance.inverted()))
            top.shapes(layer).clear()
            top.shapes(layer).insert(region - left)

    layout.write(str(path))
    return path


def test_no_reference_cell_has_a_twin(built):
    for name in reference.cells("sky130A"):
        assert original.twins(built / "gds" / f"{name}.gds", name, "sky130A") == [], name


def test_command_line_on_the_reference_set(built, capsys):
    compared = len(original.kit_cells("sky130A"))
    assert compared > 0
    for name in reference.cells("sky130A"):
        assert original.main(["--kit", "sky130A", str(built / "gds" / f"{name}.gds"), name]) == 0
        assert f"{name}: {compared} kit cells compared, no kit cell equals it" in capsys.readouterr().out


def test_no_ihp_reference_cell_has_a_twin(tmp_path):
    assert build.main(["--kit", "ihp-sg13g2", "--out", str(tmp_path)]) == 0
    assert len(original.kit_cells("ihp-sg13g2")) > 0
    for name in reference.cells("ihp-sg13g2"):
        assert original.twins(tmp_path / "gds" / f"{name}.gds", name, "ihp-sg13g2") == [], name


@pytest.mark.parametrize("placement, split", [
    (db.Trans(), False),
    (db.Trans(1, True, 0, 0), False),
    (db.Trans(7 * GRID, -13 * GRID), True),
])
def test_copy_of_a_kit_cell_is_a_twin(kit_regions, tmp_path, placement, split):
    path = write_copy(tmp_path / "copy.gds", kit_regions, placement, split)
    assert KIT_CELL in original.twins(path, "copy", "sky130A")


def test_command_line_fails_on_a_twin(kit_regions, tmp_path, capsys):
    path = write_copy(tmp_path / "copy.gds", kit_regions)
    assert original.main(["--kit", "sky130A", str(path), "copy"]) == 1
    assert KIT_CELL in capsys.readouterr().out


def test_poly_one_grid_step_off_is_no_twin(kit_regions, tmp_path):
    diff, poly, met1 = kit_regions
    polygons = list(poly.each())
    moved = db.Region(polygons[1:]) + db.Region(polygons[0].moved(GRID, 0))
    path = write_copy(tmp_path / "copy.gds", [diff, moved, met1])
    assert original.twins(path, "copy", "sky130A") == []


def test_missing_gds(tmp_path):
    with pytest.raises(original.OriginalError, match="absent.gds is missing"):
        original.twins(tmp_path / "absent.gds", "copy", "sky130A")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    with pytest.raises(original.OriginalError, match="can't be read"):
        original.twins(path, "copy", "sky130A")


def test_missing_cell(kit_regions, tmp_path):
    path = write_copy(tmp_path / "copy.gds", kit_regions)
    with pytest.raises(original.OriginalError, match="cell no_such_cell is not in"):
        original.twins(path, "no_such_cell", "sky130A")


def test_cell_without_compared_layers(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("met2_only")
    cell.shapes(layout.layer(*sky130a.LAYERS["met2"])).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "met2_only.gds"
    layout.write(str(path))
    with pytest.raises(original.OriginalError, match="no shapes on diff, poly, met1"):
        original.twins(path, "met2_only", "sky130A")


def test_empty_pdk_root(kit_regions, tmp_path, monkeypatch):
    path = write_copy(tmp_path / "copy.gds", kit_regions)
    root = tmp_path / "pdk"
    root.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(original.OriginalError, match="sky130_fd_pr.gds is missing"):
        original.twins(path, "copy", "sky130A")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(original.OriginalError, match="PDK_ROOT is not set"):
        original.twins(path, "copy", "sky130A")


def test_layer_not_in_the_kit_table(kit_regions, tmp_path):
    path = write_copy(tmp_path / "copy.gds", kit_regions)
    kit = types.SimpleNamespace(NAME="sky130A", LAYERS=sky130a.LAYERS,
                                ORIGINAL_LAYERS=("diff", "poly", "metal1"),
                                ORIGINAL_LIBRARIES=sky130a.ORIGINAL_LIBRARIES)
    with pytest.raises(original.OriginalError, match="layer 'metal1' of ORIGINAL_LAYERS"):
        original.twins(path, "copy", kit)


def test_nokit(kit_regions, tmp_path, capsys):
    path = write_copy(tmp_path / "copy.gds", kit_regions)
    assert original.main(["--kit", "nokit", str(path), "copy"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
