"""Group patterns, the amplifier's group cells and their placement."""

import os
import tomllib
from pathlib import Path

import pytest

from titlay import bench, build, groups, kits, netlist, reference
from titlay.description import Block, DescriptionError
from titlay.layout import LayoutError
from titlay.primitives import device_array

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "blocks" / "fda" / "description.py"
SIZES = ROOT / "blocks" / "fda" / "sizes_sky130A.toml"
CASES = ROOT / "tests" / "cases"
KIT = kits.load("sky130A")


def places(rows):
    """{device: (sum of x places, sum of y places, count)} with rows centred and paired about gaps."""
    found = {}
    for index, row in enumerate(rows):
        pair, lower = divmod(index, 2)
        y = -2 * pair - (1 if lower else 0)
        for i, name in enumerate(row):
            x = i - (len(row) - 1) / 2
            sx, sy, n = found.get(name, (0, 0, 0))
            found[name] = (sx + x, sy + y, n + 1)
    return found


def centroids(rows):
    return {name: (sx / n, sy / n) for name, (sx, sy, n) in places(rows).items()}


# patterns

@pytest.mark.parametrize("m", [2, 4, 6, 10, 58, 64])
def test_pair_rows_share_one_centroid_for_any_even_m(m):
    rows = device_array.pair_rows("a", "b", m)
    found = centroids(rows)
    assert found["a"] == pytest.approx(found["b"])
    assert [row.count("a") for row in rows] == [m // 2, m // 2]


def test_pair_rows_split_over_row_pairs():
    rows = device_array.pair_rows("a", "b", 40, pairs=2)
    assert len(rows) == 4 and all(len(row) == 20 for row in rows)
    found = centroids(rows)
    assert found["a"] == pytest.approx(found["b"])
    with pytest.raises(DescriptionError, match="can't be split into 4 row pairs"):
        device_array.pair_rows("a", "b", 20, pairs=4)


@pytest.mark.parametrize("m", [2, 10, 20])
def test_stack_rows_are_a_b_b_a(m):
    rows = device_array.stack_rows("a", "b", m)
    assert [set(row) for row in rows] == [{"a"}, {"b"}, {"b"}, {"a"}]
    found = centroids(rows)
    assert found["a"] == pytest.approx(found["b"])


@pytest.mark.parametrize("fixed, controlled", [(4, 12), (2, 4), (4, 26), (6, 12), (4, 4), (2, 6), (6, 10),
                                               (2, 2)])
def test_four_rows_meet_at_the_centre(fixed, controlled):
    rows = device_array.four_rows("fa", "fb", "ca", "cb", fixed, controlled)
    found = centroids(rows)
    for name in ("fb", "ca", "cb"):
        assert found[name] == pytest.approx(found["fa"]), name
    counts = {name: sum(row.count(name) for row in rows) for name in found}
    assert counts == {"fa": fixed, "fb": fixed, "ca": controlled, "cb": controlled}

    # each row is mirror-symmetric in fixed against controlled units
    for row in rows:
        kinds = [name[0] for name in row]
        assert kinds == kinds[::-1]


def test_four_rows_refuse_odd_counts():
    with pytest.raises(DescriptionError, match="5 fixed and 12 controlled units a side; both need even"):
        device_array.four_rows("fa", "fb", "ca", "cb", 5, 12)


def block_of(*devices, match=None, group=None):
    block = Block("cell", ports="vdd vss a b c d e f g", kit=KIT)
    for name, kind, nets, m in devices:
        d, g, s = nets.split()
        body = "vss" if kind == "nmos_hv" else "vdd"
        block.device(name, kind, d=d, g=g, s=s, b=body, w=5, l=1, m=m)
    if match:
        block.match(*match, ring="ptap", name="matched")
    if group:
        block.group(*group, ring="ptap", name="shared")
    return block


@pytest.mark.parametrize("m1, m2, message", [
    (5, 5, "device m1 has m = 5; every matched device needs an even m"),
    (4, 6, "m = 4 and 6; two matched devices are drawn with equal even m"),
])
def test_rows_for_refuses_a_multiplicity_by_group(m1, m2, message):
    block = block_of(("m1", "nmos_hv", "a c e", m1), ("m2", "nmos_hv", "b c e", m2), match=("m1", "m2"))
    with pytest.raises(DescriptionError, match=f"group matched: {message}"):
        device_array.rows_for(block, block.matches[0])


def test_rows_for_refuses_devices_that_share_nothing():
    block = block_of(("m1", "nmos_hv", "a c e", 4), ("m2", "nmos_hv", "b d f", 4), match=("m1", "m2"))
    with pytest.raises(DescriptionError, match="share neither a source nor a gate"):
        device_array.rows_for(block, block.matches[0])


def test_rows_for_refuses_three_matched_devices():
    block = block_of(("m1", "nmos_hv", "a c e", 4), ("m2", "nmos_hv", "b c e", 4),
                     ("m3", "nmos_hv", "d c e", 4), match=("m1", "m2", "m3"))
    with pytest.raises(DescriptionError, match="a matched group of 3 devices has no pattern"):
        device_array.rows_for(block, block.matches[0])


def test_rows_for_refuses_four_devices_of_unequal_sides():
    block = block_of(("m1", "pmos_hv", "a c vdd", 2), ("m2", "pmos_hv", "b c vdd", 4),
                     ("m3", "pmos_hv", "a d vdd", 4), ("m4", "pmos_hv", "b d vdd", 4))
    block.match("m1", "m2", "m3", "m4", ring="ntap", name="four")
    with pytest.raises(DescriptionError, match="m = 2 : 4 : 4 : 4; the two sides need equal even m"):
        device_array.rows_for(block, block.matches[0])


def test_unmatched_rows_stay_short():
    block = block_of(("m1", "nmos_hv", "a c vss", 60), group=("m1",))
    rows = device_array.rows_for(block, block.unmatched[0])
    pitch = device_array.finger_pitch(KIT, 1.0)
    assert sum(len(row) for row in rows) == 60
    assert all(len(row) * pitch <= device_array.ROW_SPAN for row in rows)
    assert max(map(len, rows)) - min(map(len, rows)) <= 1


def test_a_group_mixes_no_kinds_or_bodies():
    block = block_of(("m1", "nmos_hv", "a c vss", 2), ("m2", "pmos_hv", "b c vdd", 2))
    with pytest.raises(DescriptionError, match="mixes device kinds or bodies"):
        block.group("m1", "m2")


def test_two_groups_of_one_name_are_refused():
    block = block_of(("m1", "nmos_hv", "a c vss", 2), ("m2", "nmos_hv", "b c vss", 2))
    block.group("m1", name="bias")
    with pytest.raises(DescriptionError, match="two groups are named bias"):
        block.group("m2", name="bias")


# the amplifier's groups

@pytest.fixture(scope="module")
def amplifier():
    return groups.load(str(DESCRIPTION), str(SIZES), KIT)


def test_every_mos_device_of_the_amplifier_is_in_a_drawn_group(amplifier):
    block, floorplan = amplifier
    drawn = {name for group in groups.drawn_groups(block) for name in group.devices}
    mos = {name for name, device in block.devices.items() if device.kind in groups.MOS_KINDS}
    assert drawn == mos
    placed = {name for band in floorplan for name in groups.band_names(band)}
    assert {group.name for group in groups.drawn_groups(block)} <= placed


def test_every_matched_device_of_the_amplifier_has_an_even_m(amplifier):
    block, _ = amplifier
    odd = [name for group in block.matches for name in group.devices
           if block.devices[name].m * block.devices[name].series % 2]
    assert not odd


def test_group_cell_ports_and_netlist(amplifier):
    block, _ = amplifier
    cells = groups.cells(block)
    lone = cells["fda_m17a"]
    assert lone.ports == ["xa", "ya", "abp"]
    assert lone.groups()[0].ring == "ntap"
    text = netlist.subcircuit(cells["fda_pair"], KIT)
    assert text.count("sky130_fd_pr__nfet_g5v0d10v5") == 2 * block.devices["m1"].m
    assert " m=" not in text.lower()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("fda_groups")
    status = build.main(["--kit", "sky130A", "--out", str(out), "--block", str(DESCRIPTION),
                         "--sizes", str(SIZES)])
    assert status == 0
    return out


def test_every_group_view_stays_under_the_limit(built, amplifier):
    block, _ = amplifier
    for name in groups.cells(block):
        for folder, ending in (("gds", "gds"), ("spice", "spice"), ("lef", "lef")):
            assert os.path.getsize(built / folder / f"{name}.{ending}") < build.SIZE_LIMIT


def test_the_configuration_lists_every_group_cell(amplifier):
    block, _ = amplifier
    config = tomllib.loads((ROOT / "signoff" / "fda_groups_sky130.toml").read_text())
    assert config["library"]["cells"] == list(groups.cells(block))
    config = tomllib.loads((ROOT / "signoff" / "fda_groups_sg13g2.toml").read_text())
    patterns, _ = reference.patterns("ihp-sg13g2")
    assert config["library"]["cells"] == list(groups.cells(patterns))


def test_the_placed_gds_holds_every_group_once(built, amplifier):
    import klayout.db as db
    block, _ = amplifier
    layout = db.Layout()
    layout.read(str(built / "gds" / "fda_placed.gds"))
    top = layout.cell("fda_placed")
    placed = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert sorted(placed) == sorted(groups.cells(block))

    # leaf cells are shared by content, so the placement is smaller than its parts
    parts = sum(os.path.getsize(built / "gds" / f"{name}.gds") for name in placed)
    assert os.path.getsize(built / "gds" / "fda_placed.gds") < parts


@pytest.mark.parametrize("change, message", [
    (lambda plan: plan[:-1], "is drawn but stands in no band"),
    (lambda plan: plan + [("tail", ())], "group tail stands twice"),
    (lambda plan: plan + [(None, (("nothing", None),))], "the floorplan names nothing, which is no group"),
    (lambda plan: plan + [("tail",)], "is not \\(centre, pairs\\)"),
])
def test_floorplan_errors(amplifier, tmp_path, change, message):
    block, floorplan = amplifier
    with pytest.raises(LayoutError, match=message):
        groups.build_block(block, change(list(floorplan)), KIT, str(tmp_path), build.check_size)


def test_description_script_errors(tmp_path):
    with pytest.raises(DescriptionError, match="no such description script"):
        groups.load(str(tmp_path / "missing.py"), str(SIZES), KIT)
    script = tmp_path / "empty.py"
    script.write_text("NAME = 1\n")
    with pytest.raises(DescriptionError, match="gives no describe"):
        groups.load(str(script), str(SIZES), KIT)


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_patterns_build_on_both_kits(tmp_path, kit):
    assert build.main(["--kit", kit, "--out", str(tmp_path), "--patterns"]) == 0
    patterns, _ = reference.patterns(kit)
    for name in groups.cells(patterns):
        assert os.path.getsize(tmp_path / "gds" / f"{name}.gds") < build.SIZE_LIMIT


def test_build_arguments_are_refused_together(capsys):
    with pytest.raises(SystemExit):
        build.main(["--kit", "sky130A", "--out", "x", "--patterns", "--block", str(DESCRIPTION),
                    "--sizes", str(SIZES)])
    with pytest.raises(SystemExit):
        build.main(["--kit", "sky130A", "--out", "x", "--block", str(DESCRIPTION)])


# the group benches on stand-ins

BENCHES = ROOT / "benches" / "groups"


def run(deck, standin, **params):
    header = [f".param standin_{name}={value!r}" for name, value in params.items()]
    return bench.run(BENCHES / deck, [CASES / f"groups_standin_{standin}.sp"], header)


@pytest.mark.parametrize("fixed, controlled", [(0.01, -0.02), (-0.02, 0.01), (0.0, 0.0)])
def test_fold_balance_reads_side_b_over_side_a(fixed, controlled):
    figures = run("fda_fold_balance.sp", "fold", fixed=fixed, controlled=controlled)
    assert figures["fixed_pct"] == [pytest.approx(100 * fixed, abs=1e-3)]
    assert figures["controlled_pct"] == [pytest.approx(100 * controlled, abs=1e-3)]


@pytest.mark.parametrize("error", [0.003, -0.003])
def test_sink_balance_reads_side_b_over_side_a(error):
    figures = run("fda_sink_balance.sp", "sink", sink=error)
    assert figures["imbalance_pct"] == [pytest.approx(100 * error, abs=1e-3)]


@pytest.mark.parametrize("offset_mv", [0.2, -0.2])
def test_pair_offset_keeps_its_sign(offset_mv):
    # side B's threshold offset_mv higher lifts its diode by as much
    figures = run("fda_pair_offset.sp", "pair", offset=offset_mv / 1000)
    assert figures["offset_mv"] == [pytest.approx(-offset_mv, abs=1e-3)]


# each cell keeps its metal inside its ring, so the channels stay free

def metal_stays_inside(path, name, kit):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)

    def box(layer):
        index = layout.find_layer(*kit.LAYERS[layer])
        return db.Box() if index is None else cell.bbox(index)

    ring = box("tap")
    conductors = [layer for layer in kit.DIFF_STACK[2::2] if layer in kit.LAYERS] + ["met2"]
    outside = [layer for layer in conductors
               if not box(layer).empty() and not (ring.contains(box(layer).p1) and ring.contains(box(layer).p2))]
    crossing = [layer for layer in ("met3",) if not box(layer).empty()]
    return outside, crossing


def test_every_amplifier_cell_keeps_its_metal_inside_its_ring(built, amplifier):
    block, _ = amplifier
    for name in groups.cells(block):
        outside, crossing = metal_stays_inside(built / "gds" / f"{name}.gds", name, KIT)
        assert not outside and not crossing, name
        lef = (built / "lef" / f"{name}.lef").read_text()
        assert "met3" not in lef, name


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_every_pattern_cell_keeps_its_metal_inside_its_ring(tmp_path, kit):
    assert build.main(["--kit", kit, "--out", str(tmp_path), "--patterns"]) == 0
    patterns, _ = reference.patterns(kit)
    for name in groups.cells(patterns):
        outside, crossing = metal_stays_inside(tmp_path / "gds" / f"{name}.gds", name, kits.load(kit))
        assert not outside and not crossing, name


# placement on the axis, shared leaves, latch-up

def placed_cells(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("fda_placed")
    centres = {}
    for instance in top.each_inst():
        box = instance.bbox()
        centres[layout.cell(instance.cell_index).name] = ((box.left + box.right) / 2, box.width())
    return layout, centres


def test_centred_groups_sit_on_the_axis_and_twins_mirror(built, amplifier):
    _, floorplan = amplifier
    _, centres = placed_cells(built / "gds" / "fda_placed.gds")
    for centre, pairs in floorplan:
        if centre is not None:
            assert abs(centres[f"fda_{centre}"][0]) <= 5, centre
    for left, right in (("m17a", "m17b"), ("m21a", "m21b"), ("m22a", "m22b")):
        assert centres[f"fda_{left}"][0] == pytest.approx(-centres[f"fda_{right}"][0], abs=5)


def content_keys(layout):
    """{cell name: a key of its shapes and of its instances' keys}, built from the leaves up."""
    keys = {}
    for index in layout.each_cell_bottom_up():
        cell = layout.cell(index)
        shapes = tuple(sorted((layer, str(shape)) for layer in layout.layer_indexes()
                              for shape in cell.shapes(layer).each()))
        instances = tuple(sorted((keys[layout.cell(instance.cell_index).name], str(instance.trans),
                                  instance.na, instance.nb, str(instance.a), str(instance.b))
                                 for instance in cell.each_inst()))
        keys[cell.name] = hash((shapes, instances))
    return keys


def test_no_two_cells_of_the_placement_draw_the_same(built):
    layout, _ = placed_cells(built / "gds" / "fda_placed.gds")
    keys = content_keys(layout)
    twins = {}
    for name, key in keys.items():
        twins.setdefault(key, []).append(name)
    # the twin lone devices are one drawing under two names, as cells of their own
    repeated = [names for names in twins.values() if len(names) > 1
                and not all(name.startswith("fda_") for name in names)]
    assert not repeated


def test_a_group_too_tall_for_its_ring_is_refused():
    # the sinks at W = 6 um in four rows reach past 15 um from their ring
    block = Block("cell", ports="vss g sa sb", kit=KIT)
    block.device("m9", "nmos_hv", d="sa", g="g", s="vss", b="vss", w=6, l=2, m=80)
    block.device("m10", "nmos_hv", d="sb", g="g", s="vss", b="vss", w=6, l=2, m=80)
    block.match("m9", "m10", ring="ptap", name="sink")
    with pytest.raises(LayoutError, match="group sink puts diffusion .* from its ring, .* under 15 um"):
        groups.draw(groups.cell_of(block, block.matches[0]), KIT)


def test_latchup_reach_of_a_box():
    import klayout.db as db
    hole = db.Box(0, 0, 40000, 20000)
    # the nearest point to the centre of a box that covers it is the centre
    assert device_array.latchup_reach([(0, 0, 40000, 20000)], hole) == 10000
    # a box left of the centre peaks at its right edge, in either order of boxes
    boxes = [(1000, 9000, 5000, 11000), (1000, 1000, 39000, 2000)]
    assert device_array.latchup_reach(boxes, hole) == 5000
    assert device_array.latchup_reach(boxes[::-1], hole) == 5000


def test_every_amplifier_group_keeps_its_latchup_margin(amplifier):
    block, _ = amplifier
    for name, cell in groups.cells(block).items():
        groups.draw(cell, KIT)


def test_the_compensation_groups_have_one_side(amplifier):
    block, _ = amplifier
    by_name = {group.name: group for group in block.matches}
    assert by_name["comp_a"].sides() is None and by_name["comp_b"].sides() is None
    assert by_name["shunt"].sides() == (["csp"], ["csm"])
