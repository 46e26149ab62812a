import os

import klayout.db as db
import pytest

from titlay import build, kits, reference
from titlay.description import DescriptionError
from titlay.layout import LayoutError
from titlay.primitives import cascode_mirror, diff_pair

KIT = kits.load("sky130A")
KITS = [kits.load("sky130A"), kits.load("ihp-sg13g2")]
KIT_IDS = [kit.NAME for kit in KITS]


def region(canvas, name):
    index = canvas.layout.layer(*canvas.kit.LAYERS[name])
    return db.Region(canvas.cell.begin_shapes_rec(index)).merged()


def ring_ok(canvas):
    """The tap and each conductor of the ring stack are one polygon with one hole, and the port is on metal1."""
    for name in canvas.kit.RING_STACK[0::2]:
        merged = region(canvas, name)
        polygons = list(merged.each())
        if len(polygons) != 1 or polygons[0].holes() != 1:
            return False
    metal = region(canvas, "met1")
    if not canvas.pins:
        return False
    return all(metal.interacting(db.Region(db.Box(*b))).count() == 1 for _, _, b in canvas.pins)


@pytest.mark.parametrize("kit", KITS, ids=KIT_IDS)
@pytest.mark.parametrize("name", ["ring_ptap", "ring_ntap"])
def test_lone_ring_is_closed(name, kit):
    canvas, block = build.build_cell(name, kit)
    assert ring_ok(canvas)
    assert [net for net, _, _ in canvas.pins] == block.ports


@pytest.mark.parametrize("kit", KITS, ids=KIT_IDS)
def test_ring_with_a_gap_fails(kit):
    canvas, _ = build.build_cell("ring_ptap", kit)
    cut = db.Region(db.Box(-100, 2000, 1000, 2005))
    for name in kit.RING_STACK[0::2]:
        index = canvas.layer(name)
        flat = db.Region(canvas.cell.begin_shapes_rec(index)) - cut
        canvas.cell.shapes(index).clear()
        canvas.cell.shapes(index).insert(flat)
    assert not ring_ok(canvas)


def test_ring_without_a_port_fails():
    canvas, _ = build.build_cell("ring_ptap", KIT)
    canvas.pins = []
    assert not ring_ok(canvas)


PAIRS = [(kit, name) for kit in KITS
         for name, (primitive, _) in reference.cells(kit).items() if primitive == "diff_pair"]
PAIR_IDS = [f"{kit.NAME}-{name}" for kit, name in PAIRS]


@pytest.mark.parametrize("kit, name", PAIRS, ids=PAIR_IDS)
def test_pair_ports_are_labelled(kit, name):
    canvas, block = build.build_cell(name, kit)
    assert {net for net, _, _ in canvas.pins} == set(block.ports)

    # the shared source leaves at both edges, the ring's rail at the ring alone
    assert sorted(net for net, _, _ in canvas.pins).count("tail") == 2
    assert sorted(net for net, _, _ in canvas.pins).count(block.ports[-1]) == 1


def gates(canvas):
    return (region(canvas, "poly") & region(canvas, "diff")).merged()


@pytest.mark.parametrize("kit, name", PAIRS, ids=PAIR_IDS)
def test_every_finger_and_dummy_is_drawn(kit, name):
    canvas, block = build.build_cell(name, kit)
    m = block.devices["ma"].m + block.devices["mb"].m
    dummies = 2 * 2 * block.matches[0].dummies
    assert gates(canvas).count() == m + dummies

    # the fingers sit in subcells, so a reader of the top cell's own shapes sees none
    poly = canvas.layout.layer(*kit.LAYERS["poly"])
    assert canvas.cell.shapes(poly).is_empty()


def test_pair_gds_hardly_grows_with_fingers(tmp_path):
    sizes = {}
    for m in (8, 64):
        block = reference.pair(f"pair_m{m}", "pmos_hv", 5, 1, m)
        canvas = diff_pair.build(block, KIT)
        canvas.finish()
        sizes[m] = os.path.getsize(canvas.write(str(tmp_path / f"pair_m{m}.gds")))
    assert sizes[64] - sizes[8] < 200, sizes


@pytest.mark.parametrize("kit, w, fits", [("sky130A", 1.915, False), ("sky130A", 1.92, True),
                                           ("ihp-sg13g2", 1.935, False), ("ihp-sg13g2", 1.94, True)])
def test_narrowest_pair(kit, w, fits):
    block = reference.pair("narrow", "nmos_hv", w, 1, 8)
    least = {"sky130A": "1.92", "ihp-sg13g2": "1.94"}[kit]
    if fits:
        assert gates(diff_pair.build(block, kit)).count() == 20
    else:
        with pytest.raises(LayoutError, match=f"{least} um is the least that is drawn"):
            diff_pair.build(block, kit)


def test_a_subcell_name_is_drawn_once():
    canvas, _ = build.build_cell("pair_nmos_w5_l1_m8", KIT)
    canvas.subcell("extra")
    with pytest.raises(LayoutError, match="pair_nmos_w5_l1_m8_extra is drawn twice"):
        canvas.subcell("extra")


MIRRORS = [name for name, (primitive, _) in reference.cells(KIT).items() if primitive == "cascode_mirror"]


def test_bias_device_follows_table_5_1():
    # (W/L) / (n (alpha + 1)^2) of four fingers at L = 2 um, drawn as two fingers
    assert cascode_mirror.bias_length(2, 4, 1.0, 1) == pytest.approx(4.0)
    assert cascode_mirror.bias_length(2, 4, 1.0, 2) == pytest.approx(8.0)
    assert cascode_mirror.bias_length(2, 8, 0.5, 1) == pytest.approx(1.125)
    block = reference.mirror("m", "nmos_hv", 5, 2, 4, 2)
    assert block.devices["m5"].l == 4.0 and block.devices["m5"].m == 2
    assert block.devices["m3"].l == block.devices["m1"].l == 2.0


def test_mirror_rows_are_common_centroid():
    for ratio in (1, 2):
        block = reference.mirror("m", "nmos_hv", 5, 2, 8, ratio)
        mirror, cascode = cascode_mirror.rows_for(block)
        for rows in (mirror, cascode):
            # rows are centred on one axis and a device's rows sit in pairs
            # about the middle gap, so its places about the axis sum to zero
            for name in {n for row in rows for n in row}:
                places = [i - (len(row) - 1) / 2 for row in rows for i, n in enumerate(row) if n == name]
                assert sum(places) == 0
        counts = {n: sum(row.count(n) for row in mirror + cascode) for n in block.devices}
        assert counts == {"m1": 8, "m2": 8 * ratio, "m3": 8 * ratio, "m4": 8, "m5": 0}
        assert all(mirror[0].count(n) == mirror[1].count(n) for n in ("m1", "m2"))
        assert [len(set(row)) for row in cascode] == [1, 1, 1, 1]
        assert cascode[0] == cascode[3] and cascode[1] == cascode[2]
        assert all(row == row[::-1] for row in cascode)


@pytest.mark.parametrize("kind, ratio, m, message", [
    ("res_poly", 1, 4, "drawn of nmos_hv or pmos_hv"),
    ("nmos_hv", 3, 4, "ratio 1 and 2 are drawn"),
    ("nmos_hv", 1, 6, "multiple of 4"),
])
def test_mirror_refuses_what_it_does_not_draw(kind, ratio, m, message):
    with pytest.raises((DescriptionError, LayoutError), match=message):
        block = reference.mirror("m", kind, 5, 2, m, ratio)
        cascode_mirror.build(block, KIT)


@pytest.mark.parametrize("name", MIRRORS)
def test_every_mirror_finger_and_dummy_is_drawn(name):
    canvas, block = build.build_cell(name, KIT)
    fingers = sum(device.m for device in block.devices.values())
    rows = 2 + 4 + 1
    assert gates(canvas).count() == fingers + 2 * rows


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_ports_are_on_the_top_cell_tracks(name):
    canvas, block = build.build_cell(name, KIT)
    assert sorted(net for net, _, _ in canvas.pins) == sorted(block.ports)
    assert {metal for _, metal, _ in canvas.pins} == {"met3"}
    for suffix in ("bias", "mirror", "cascode"):
        cell = canvas.layout.cell(f"{name}_{suffix}")
        texts = [shape for index in canvas.layout.layer_indexes()
                 for shape in cell.shapes(index).each() if shape.is_text()]
        assert not texts, f"{suffix} holds a label, which a flattening extractor would take as a port"


def test_mirror_with_other_groups_or_ports_is_refused():
    block = reference.mirror("m", "nmos_hv", 5, 2, 4, 1)
    block.ports = ["out", "in", "bias", "vss"]
    with pytest.raises(DescriptionError, match="ports in, out, bias and its rail"):
        cascode_mirror.build(block, KIT)
    block = reference.mirror("m", "nmos_hv", 5, 2, 4, 1)
    block.isolated = []
    with pytest.raises(DescriptionError, match="bias device m5 alone"):
        cascode_mirror.build(block, KIT)
