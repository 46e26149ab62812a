import klayout.db as db
import pytest

from titlay import build, kits
from titlay.primitives import guard_ring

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


@pytest.mark.parametrize("name", ["pair_nmos_w5_l1_m8", "pair_pmos_w5_l1_m8", "pair_nmos_w5_l1_m24"])
def test_pair_ports_are_labelled(name):
    canvas, block = build.build_cell(name, KIT)
    assert sorted(net for net, _, _ in canvas.pins) == sorted(block.ports)
