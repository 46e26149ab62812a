import os

import klayout.db as db
import pytest

from titlay import build, kits, reference
from titlay.layout import LayoutError
from titlay.primitives import diff_pair

KIT = kits.load("sky130A")


def region(canvas, name):
    index = canvas.layout.layer(*KIT.LAYERS[name])
    return db.Region(canvas.cell.begin_shapes_rec(index)).merged()


def ring_ok(canvas):
    """The tap and its metal1 are each one polygon with one hole, and the port is on the metal."""
    for name in ("tap", "li", "met1"):
        merged = region(canvas, name)
        polygons = list(merged.each())
        if len(polygons) != 1 or polygons[0].holes() != 1:
            return False
    metal = region(canvas, "met1")
    if not canvas.pins:
        return False
    return all(metal.interacting(db.Region(db.Box(*b))).count() == 1 for _, _, b in canvas.pins)


@pytest.mark.parametrize("name", ["ring_ptap", "ring_ntap"])
def test_lone_ring_is_closed(name):
    canvas, block = build.build_cell(name, KIT)
    assert ring_ok(canvas)
    assert [net for net, _, _ in canvas.pins] == block.ports


def test_ring_with_a_gap_fails():
    canvas, _ = build.build_cell("ring_ptap", KIT)
    cut = db.Region(db.Box(-100, 2000, 1000, 2005))
    for name in ("tap", "li", "met1"):
        index = canvas.layer(name)
        flat = db.Region(canvas.cell.begin_shapes_rec(index)) - cut
        canvas.cell.shapes(index).clear()
        canvas.cell.shapes(index).insert(flat)
    assert not ring_ok(canvas)


def test_ring_without_a_port_fails():
    canvas, _ = build.build_cell("ring_ptap", KIT)
    canvas.pins = []
    assert not ring_ok(canvas)


PAIRS = [name for name, (primitive, _) in reference.CELLS.items() if primitive == "diff_pair"]


@pytest.mark.parametrize("name", PAIRS)
def test_pair_ports_are_labelled(name):
    canvas, block = build.build_cell(name, KIT)
    assert sorted(net for net, _, _ in canvas.pins) == sorted(block.ports)


def gates(canvas):
    return (region(canvas, "poly") & region(canvas, "diff")).merged()


@pytest.mark.parametrize("name", PAIRS)
def test_every_finger_and_dummy_is_drawn(name):
    canvas, block = build.build_cell(name, KIT)
    m = block.devices["ma"].m + block.devices["mb"].m
    dummies = 2 * 2 * block.matches[0].dummies
    assert gates(canvas).count() == m + dummies

    # the fingers sit in subcells, so a reader of the top cell's own shapes sees none
    poly = canvas.layout.layer(*KIT.LAYERS["poly"])
    assert canvas.cell.shapes(poly).is_empty()


def test_pair_gds_hardly_grows_with_fingers(tmp_path):
    sizes = {}
    for m in (8, 64):
        block = reference.pair(f"pair_m{m}", "pmos_hv", 5, 1, m)
        canvas = diff_pair.build(block, KIT)
        canvas.finish()
        sizes[m] = os.path.getsize(canvas.write(str(tmp_path / f"pair_m{m}.gds")))
    assert sizes[64] - sizes[8] < 200, sizes


@pytest.mark.parametrize("w, fits", [(1.915, False), (1.92, True)])
def test_narrowest_pair(w, fits):
    block = reference.pair("narrow", "nmos_hv", w, 1, 8)
    if fits:
        assert gates(diff_pair.build(block, KIT)).count() == 20
    else:
        with pytest.raises(LayoutError, match="1.92 um is the least that is drawn"):
            diff_pair.build(block, KIT)


def test_a_subcell_name_is_drawn_once():
    canvas, _ = build.build_cell("pair_nmos_w5_l1_m8", KIT)
    with pytest.raises(LayoutError, match="pair_nmos_w5_l1_m8_row0 is drawn twice"):
        canvas.subcell("row0")
