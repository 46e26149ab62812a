import pytest

from titlay import build, kits, lef
from titlay.description import Block
from titlay.layout import Canvas, LayoutError

KIT = kits.load("sky130A")


def obstructions(text):
    part = text.split("  OBS")[1]
    return [line.split()[1] for line in part.splitlines() if line.strip().startswith("LAYER")]


def test_pair_abstract(tmp_path):
    canvas, block = build.build_cell("pair_pmos_w5_l1_m64", KIT)
    text = open(lef.write(canvas, block, tmp_path / "pair.lef")).read()
    for port in block.ports:
        assert f"  PIN {port}\n" in text
    assert obstructions(text) == ["li1", "met1", "met2"]


def small_cell(metal_in_subcell):
    canvas = Canvas(KIT, "small")
    canvas.box("met1", 0, 0, 500, 500)
    canvas.label("met1", "a", 0, 0, 500, 500)
    target = canvas.subcell("inner") if metal_in_subcell else None
    canvas.box("met2", 1000, 0, 3000, 500, cell=target)
    if target is not None:
        canvas.place(target, 0, 0)
    canvas.finish()
    return canvas, Block("small", ports="a")


@pytest.mark.parametrize("metal_in_subcell", [False, True])
def test_metal_of_a_subcell_is_covered(tmp_path, metal_in_subcell):
    canvas, block = small_cell(metal_in_subcell)
    text = open(lef.write(canvas, block, tmp_path / "small.lef")).read()
    assert obstructions(text) == ["met1", "met2"]
    assert "SIZE 3.000 BY 0.500 ;" in text


def test_port_without_a_pin(tmp_path):
    canvas, _ = small_cell(True)
    with pytest.raises(LayoutError, match="port b has no pin"):
        lef.write(canvas, Block("small", ports="a b"), tmp_path / "small.lef")


def test_layout_off_the_origin(tmp_path):
    canvas, block = small_cell(False)
    canvas.box("met1", -100, -100, 0, 0)
    with pytest.raises(LayoutError, match="not at the origin"):
        lef.write(canvas, block, tmp_path / "small.lef")
