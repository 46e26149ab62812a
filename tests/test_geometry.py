import importlib.util
import pathlib
import shutil
import sys
import types
from fractions import Fraction

import klayout.db as db
import pytest

from titlay import build, geometry, groups, kits, reference
from titlay.description import from_toml
from titlay.layout import Canvas
from titlay.primitives import device_array, diff_pair, guard_ring

KIT = kits.load("sky130A")
CASES = "tests/cases/geometry"
PAIR = "pair_nmos_w5_l1_m8"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("sky130A")
    assert build.main(["--kit", "sky130A", "--out", str(out)]) == 0
    return out / "gds"


def script(name):
    if CASES not in sys.path:
        sys.path.insert(0, CASES)
    spec = importlib.util.spec_from_file_location(name, f"{CASES}/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edited(source, tmp_path, fault, **options):
    """A copy of a built GDS with one deliberate fault applied."""
    path = tmp_path / source.name
    shutil.copy(source, path)
    layout = db.Layout()
    layout.read(str(path))
    script(fault).edit(layout, **options)
    layout.write(str(path))
    return path


def run(capsys, *arguments):
    status = geometry.main(["--kit", "sky130A", *(str(a) for a in arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def verdict(out, name):
    return [line for line in out.splitlines() if line.startswith(f"{name}: ")][-1]


def figure(out, check):
    return next(line.strip() for line in out.splitlines() if line.strip().startswith(f"{check}: "))


# reference cells of both kits

IHP = "ihp-sg13g2"


@pytest.fixture(scope="module")
def built_ihp(tmp_path_factory):
    out = tmp_path_factory.mktemp(IHP)
    assert build.main(["--kit", IHP, "--out", str(out)]) == 0
    return out / "gds"


def run_on(kit, capsys, *arguments):
    status = geometry.main(["--kit", kit, *(str(a) for a in arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("name", list(reference.cells("sky130A")))
def test_reference_cell_passes(built, capsys, name):
    status, out, err = run(capsys, built / f"{name}.gds")
    assert status == 0, out + err
    assert verdict(out, name) == f"{name}: pass"
    for check in geometry.CHECKS:
        assert figure(out, check)


@pytest.mark.parametrize("name", list(reference.cells(IHP)))
def test_ihp_reference_cell_passes(built_ihp, capsys, name):
    status, out, err = run_on(IHP, capsys, built_ihp / f"{name}.gds")
    assert status == 0, out + err
    assert verdict(out, name) == f"{name}: pass"
    for check in geometry.CHECKS:
        assert figure(out, check)


@pytest.mark.parametrize("name, fault, options, check, missed, found", [
    (PAIR, "ring_deleted", {}, "rings", "rings, exits", "rings: 0 of 1 groups in a ring of their own"),
    ("mirror_pmos_w5_l2_r2", "ring_deleted", {"tap_only": True}, "rings", "rings",
     "rings: 2 of 3 groups in a ring of their own"),
    (PAIR, "dummy_removed", {}, "dummies", "dummies", "dummies: worst row end 0 found of 1 stated"),
    (PAIR, "centroid_shift", {"dx": 10}, "centroids", "centroids",
     "centroids: worst spread 10.0 nm in x, 0.0 nm in y"),
    (PAIR, "centroid_shift", {"dy": 10}, "centroids", "centroids",
     "centroids: worst spread 0.0 nm in x, 10.0 nm in y"),
])
def test_ihp_faults_fail(built_ihp, tmp_path, capsys, name, fault, options, check, missed, found):
    path = edited(built_ihp / f"{name}.gds", tmp_path, fault, kit=IHP, **options)
    status, out, _ = run_on(IHP, capsys, path)
    assert status == 1, out
    assert verdict(out, name) == f"{name}: miss in {missed}"
    assert figure(out, check).startswith(found)


@pytest.mark.parametrize("options", [{"dx": 5}, {"dy": 5}])
def test_ihp_shift_of_one_grid_step_passes(built_ihp, tmp_path, capsys, options):
    path = edited(built_ihp / f"{PAIR}.gds", tmp_path, "centroid_shift", kit=IHP, **options)
    status, out, _ = run_on(IHP, capsys, path)
    assert status == 0, out
    assert verdict(out, PAIR) == f"{PAIR}: pass"


def test_pair_figures(built, capsys):
    status, out, _ = run(capsys, built / f"{PAIR}.gds")
    assert status == 0
    assert figure(out, "rings") == "rings: 1 of 1 groups in a ring of their own"
    assert figure(out, "dummies").startswith("dummies: worst row end 1 found of 1 stated")
    assert figure(out, "centroids") == "centroids: worst spread 0.0 nm in x, 0.0 nm in y (group ma/mb)"
    assert figure(out, "exits") == ("exits: worst mirror error 0.0 nm (da at x = 0.410 um, y = 16.020 um "
                                    "against db, group ma/mb)")


def test_only_the_asked_checks_run(built, tmp_path, capsys):
    path = edited(built / f"{PAIR}.gds", tmp_path, "ring_deleted")
    status, out, _ = run(capsys, "--only", "dummies,centroids", path)
    assert status == 0
    assert "rings:" not in out


# deliberate faults

def test_pair_without_its_ring_fails(built, tmp_path, capsys):
    path = edited(built / f"{PAIR}.gds", tmp_path, "ring_deleted")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert verdict(out, PAIR) == f"{PAIR}: miss in rings, exits"
    assert figure(out, "rings") == "rings: 0 of 1 groups in a ring of their own"
    assert "group ma/mb: no ring of its own to take the axis from" in out


def test_ring_with_a_slit_of_one_grid_step_fails(built, tmp_path, capsys):
    path = edited(built / f"{PAIR}.gds", tmp_path, "ring_gap")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert verdict(out, PAIR) == f"{PAIR}: miss in rings, exits"
    assert "no closed tap ring encloses all 20 of its units" in out


@pytest.mark.parametrize("fault, reason", [("ring_side_bare", "no licon on its left side"),
                                           ("ring_metal_slit", "its met1 is not one closed loop")])
def test_ring_without_cuts_or_metal_on_one_side_fails(built, tmp_path, capsys, fault, reason):
    path = edited(built / f"{PAIR}.gds", tmp_path, fault)
    status, out, _ = run(capsys, path)
    assert status == 1
    assert verdict(out, PAIR) == f"{PAIR}: miss in rings, exits"
    assert f"group ma/mb: the ring around it: {reason}" in out


# faults of the ring's upper layers that the ring check let through before it
# read the whole stack, drawn from the review's random draw of layout faults
# (seed 20261222): mcon cut across a side, and li cut from a side

MCON = (67, 44)
LI = (67, 20)
LICON = (66, 44)


@pytest.mark.parametrize("name, group, layer, box, missed, reason", [
    ("pair_nmos_w5_l1_m24", "ma/mb", MCON, (40.490, 3.965, 40.940, 4.710), "rings, exits",
     "room for another mcon on its right side, a gap of 0.910 um at y 3.875 to 4.785 um"),
    ("mirror_pmos_w5_l2_r1", "m4/m3", MCON, (52.650, 0.400, 53.400, 0.850), "rings",
     "room for another mcon on its bottom side, a gap of 0.910 um at x 52.590 to 53.500 um"),
    ("pair_nmos_w1p92_l1_m8", "ma/mb", LI, (9.115, 11.520, 10.085, 11.970), "rings, exits",
     "its li is not one closed loop"),
])
def test_ring_stack_cut_fails(built, tmp_path, capsys, name, group, layer, box, missed, reason):
    path = edited(built / f"{name}.gds", tmp_path, "layer_cut", layer=layer, box=box)
    status, out, _ = run(capsys, path)
    assert status == 1
    assert verdict(out, name) == f"{name}: miss in {missed}"
    assert f"group {group}: the ring around it: " in out
    assert reason in out


@pytest.mark.parametrize("layer, name, limit", [(MCON, "mcon", 170 + 190), (LICON, "licon", 170 + 170)])
@pytest.mark.parametrize("past", [False, True])
def test_gap_in_a_row_of_ring_cuts_at_its_limit(built, tmp_path, capsys, layer, name, limit, past):
    # the gap opens from the cut space to space + shift; it fails from one cut and its space
    shift = 170 if past else 165
    path = edited(built / "ring_ptap.gds", tmp_path, "cuts_spread", layer=layer, shift=shift)
    status, out, _ = run(capsys, path)
    if past:
        assert status == 1
        assert f"room for another {name} on its left side, a gap of {limit / 1000:.3f} um" in out
    else:
        assert status == 0, out


def test_largest_gap_in_either_order():
    # the wider of two inner gaps, first or second, with the cuts given in either order
    assert geometry.largest_gap(0, 100, [(10, 20), (50, 60), (70, 95)]) == (30, 20, 50)
    assert geometry.largest_gap(0, 100, [(70, 95), (50, 60), (10, 20)]) == (30, 20, 50)
    assert geometry.largest_gap(0, 100, [(10, 40), (50, 60), (90, 95)]) == (30, 60, 90)
    assert geometry.largest_gap(0, 100, [(90, 95), (10, 40), (50, 60)]) == (30, 60, 90)
    # the end gaps count, the wider end wins in either order
    assert geometry.largest_gap(0, 100, [(45, 55)]) == (45, 0, 45)  # equal ends, the first kept
    assert geometry.largest_gap(0, 100, [(40, 50)]) == (50, 50, 100)
    assert geometry.largest_gap(0, 100, [(50, 60)]) == (50, 0, 50)
    # overlapping cuts leave no negative gap
    assert geometry.largest_gap(0, 100, [(0, 60), (40, 100)]) == (0, 0, 0)
    assert geometry.largest_gap(0, 100, []) == (100, 0, 100)


@pytest.mark.parametrize("stack", [None, ("tap", "licon"), ("li", "mcon", "met1"), ("tap", "licon", "nolayer"),
                                   ("tap", "met1", "li")])
def test_a_kit_without_a_full_ring_stack_is_refused(stack):
    kit = types.SimpleNamespace(NAME="nokit", LAYERS=KIT.LAYERS, RULES=KIT.RULES)
    if stack is not None:
        kit.RING_STACK = stack
    with pytest.raises(geometry.GeometryError, match="nokit kit table"):
        geometry.ring_stack(kit)


def test_lone_ring_with_a_slit_fails(built, tmp_path, capsys):
    path = edited(built / "ring_ptap.gds", tmp_path, "ring_gap")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert verdict(out, "ring_ptap") == "ring_ptap: miss in rings"


def test_missing_dummy_fails(built, tmp_path, capsys):
    path = edited(built / f"{PAIR}.gds", tmp_path, "dummy_removed")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert verdict(out, PAIR) == f"{PAIR}: miss in dummies"
    assert figure(out, "dummies").startswith("dummies: worst row end 0 found of 1 stated")


@pytest.fixture(scope="module")
def two_dummies(tmp_path_factory):
    description = f"{CASES}/pair_two_dummies.toml"
    block = from_toml(description, kit=KIT)
    canvas = diff_pair.build(block, KIT)
    canvas.finish()
    path = tmp_path_factory.mktemp("two_dummies") / f"{block.name}.gds"
    return pathlib.Path(canvas.write(str(path))), description


def test_pair_with_two_dummies_passes(two_dummies, capsys):
    path, description = two_dummies
    status, out, _ = run(capsys, "--description", description, path)
    assert status == 0, out
    assert figure(out, "dummies").startswith("dummies: worst row end 2 found of 2 stated")


def test_outer_of_two_dummies_removed_fails(two_dummies, tmp_path, capsys):
    path, description = two_dummies
    path = edited(path, tmp_path, "dummy_removed")
    status, out, _ = run(capsys, "--description", description, path)
    assert status == 1
    assert verdict(out, "pair_two_dummies") == "pair_two_dummies: miss in dummies"
    assert figure(out, "dummies").startswith("dummies: worst row end 1 found of 2 stated")


@pytest.mark.parametrize("dx, dy, passes", [(10, 0, False), (5, 0, True), (0, 10, False), (0, 5, True)])
def test_shifted_device_and_its_centroids(built, tmp_path, capsys, dx, dy, passes):
    path = edited(built / f"{PAIR}.gds", tmp_path, "centroid_shift", dx=dx, dy=dy)
    status, out, _ = run(capsys, path)
    assert figure(out, "centroids") == (f"centroids: worst spread {dx:.1f} nm in x, "
                                        f"{dy:.1f} nm in y (group ma/mb)")
    if passes:
        assert status == 0, out
    else:
        assert status == 1
        assert verdict(out, PAIR) == f"{PAIR}: miss in centroids"


def test_kit_without_a_ring_stack_stops_the_check(built, tmp_path, capsys, monkeypatch):
    # also on a cell whose ring is gone, where no ring polygon would ask for the stack
    path = edited(built / f"{PAIR}.gds", tmp_path, "ring_deleted")
    monkeypatch.delattr(KIT, "RING_STACK")
    status, out, err = run(capsys, path)
    assert status == 2
    assert "sky130A kit table gives no ring stack" in err
    assert f"{PAIR}: pass" not in out


# one active finger of M2 moved along its row: the review's 20 nm move shifts
# M2's centroid by 2.5 nm, within the grid step; 40 nm reaches the step, 45 nm
# passes it

FINGER = (32.910, 16.600, 34.960, 22.600)  # poly x 32.930 to 34.930 um, y 16.680 to 22.430 um


@pytest.mark.parametrize("dx, spread, passes", [(20, 2.5, True), (40, 5.0, True), (45, 5.6, False)])
def test_mirror_finger_moved_along_its_row(built, tmp_path, capsys, dx, spread, passes):
    name = "mirror_pmos_w5_l2_r2"
    path = edited(built / f"{name}.gds", tmp_path, "finger_move", box=FINGER, dx=dx)
    status, out, _ = run(capsys, path)
    assert figure(out, "centroids") == f"centroids: worst spread {spread:.1f} nm in x, 0.0 nm in y (group m1/m2)"
    if passes:
        assert status == 0, out
    else:
        assert status == 1
        assert verdict(out, name) == f"{name}: miss in centroids"


# a cell of two groups, each in its own ring, inside a larger ring

GAP = 3000
MARGIN = 2000


@pytest.fixture(scope="module")
def two_pairs(tmp_path_factory):
    canvas = Canvas(KIT, "two_pairs")
    left = 0
    for number in (1, 2):
        block = reference.pair(f"two_pairs_{number}", "nmos_hv", 5, 1, 8)
        pair = diff_pair.build(block, KIT).finish()
        child = canvas.layout.create_cell(block.name)
        child.copy_tree(pair.cell)
        canvas.place(child, left, 0)

        # ports renamed in the top cell, where the check reads labels, and vss
        # left to the outer ring
        for net, metal, (x0, y0, x1, y1) in pair.pins:
            if net != "vss":
                canvas.label(metal, f"{net}{number}", x0 + left, y0, x1 + left, y1)
        left += pair.cell.bbox().width() + GAP

    hole = canvas.cell.bbox().enlarged(MARGIN, MARGIN)
    outer = guard_ring.draw(canvas, (hole.left, hole.bottom, hole.right, hole.top), "ptap", "vss")
    guard_ring.wells(canvas, outer, "ptap")
    canvas.finish()
    path = tmp_path_factory.mktemp("two_pairs") / "two_pairs.gds"
    return pathlib.Path(canvas.write(str(path))), f"{CASES}/two_pairs.toml"


def test_two_pairs_in_a_larger_ring_pass(two_pairs, capsys):
    path, description = two_pairs
    status, out, _ = run(capsys, "--description", description, path)
    assert status == 0, out
    assert figure(out, "rings") == "rings: 2 of 2 groups in a ring of their own"


def test_ring_deleted_under_a_larger_ring_fails(two_pairs, tmp_path, capsys):
    path, description = two_pairs
    path = edited(path, tmp_path, "ring_deleted")
    status, out, _ = run(capsys, "--description", description, path)
    assert status == 1
    assert verdict(out, "two_pairs") == "two_pairs: miss in rings"
    assert figure(out, "exits").endswith("exits are read on cells of one group")
    assert figure(out, "rings") == "rings: 1 of 2 groups in a ring of their own"
    assert "group ma1/mb1: the ring around it: it also holds units of ma2/mb2" in out


def test_mirror_ring_deleted_fails(built, tmp_path, capsys):
    # the bias device's source reaches the rail through its ring's metal, so
    # with the whole ring gone its units no longer fit the description, and
    # with the tap alone gone the ring check names the group
    name = "mirror_nmos_w5_l2_r1"
    path = edited(built / f"{name}.gds", tmp_path, "ring_deleted")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert verdict(out, name).startswith(f"{name}: miss in units")

    path = edited(built / f"{name}.gds", tmp_path, "ring_deleted", tap_only=True)
    status, out, _ = run(capsys, path)
    assert status == 1
    assert verdict(out, name) == f"{name}: miss in rings"
    assert figure(out, "rings") == "rings: 2 of 3 groups in a ring of their own"
    assert "group m5: no closed tap ring encloses all 4 of its units" in out


def test_pair_description_that_fits_two_pairs_is_ambiguous(two_pairs, capsys):
    path, _ = two_pairs
    status, out, _ = run(capsys, "--description", "tests/cases/pair_ok.toml", "--cell", "two_pairs", path)
    assert status == 1
    assert "fit the layout in more than one way" in out
    assert verdict(out, "two_pairs").startswith("two_pairs: miss in units")


def test_nmos_description_on_a_pmos_pair_fails(built, capsys):
    name = "pair_pmos_w5_l1_m8"
    status, out, _ = run(capsys, "--description", "tests/cases/pair_ok.toml", "--cell", name,
                         built / f"{name}.gds")
    assert status == 1
    assert verdict(out, name) == f"{name}: miss in units, rings, dummies, centroids, exits"
    assert "device ma (nmos_hv on nets ga, da tail) matches no class" in out


def test_ring_of_the_wrong_kind_fails(built, capsys):
    name = "pair_nmos_w5_l1_m8"
    status, out, _ = run(capsys, "--description", f"{CASES}/pair_ntap_ring.toml", "--cell", name,
                         built / f"{name}.gds")
    assert status == 1
    assert verdict(out, name) == f"{name}: miss in rings, exits"
    assert "it is not a ntap ring" in out


# exits of the pattern cells

KITS = ("sky130A", IHP)
PATTERN_PAIR = "pattern_pair"


@pytest.fixture(scope="module")
def patterns(tmp_path_factory):
    folders = {}
    for kit in KITS:
        out = tmp_path_factory.mktemp(f"patterns_{kit}")
        assert build.main(["--kit", kit, "--out", str(out), "--patterns"]) == 0
        folders[kit] = out / "gds"
    return folders


def pattern_cells(kit):
    return list(groups.cells(reference.patterns(kit)[0]))


@pytest.mark.parametrize("kit, name", [(kit, name) for kit in KITS for name in pattern_cells(kit)])
def test_pattern_cell_passes(patterns, capsys, kit, name):
    status, out, err = run_on(kit, capsys, "--patterns", patterns[kit] / f"{name}.gds")
    assert status == 0, out + err
    assert verdict(out, name) == f"{name}: pass"


def test_pattern_exit_figures(patterns, capsys):
    status, out, _ = run(capsys, "--patterns", patterns["sky130A"] / "pattern_four.gds")
    assert status == 0, out
    assert figure(out, "exits") == ("exits: worst mirror error 0.0 nm (fa at x = 0.560 um, y = 16.170 um "
                                    "against fb, group m7/m8/m9/m10)")
    status, out, _ = run(capsys, "--patterns", patterns["sky130A"] / "pattern_shared.gds")
    assert status == 0, out
    assert figure(out, "exits") == "exits: no matched group of two sides"


@pytest.mark.parametrize("name, pairs, sides", [
    ("pattern_pair", [("da", "db"), ("ina", "inb"), ("ta", "ta")],
     {"da": "A", "db": "B", "ina": "A", "inb": "B", "ta": "AB"}),
    ("pattern_rail_pair", [("sa", "sb"), ("ga", "ga")], {"sa": "A", "sb": "B", "ga": "AB"}),
    ("pattern_stack", [("x", "y"), ("gb", "gb"), ("fa", "fb")],
     {"x": "A", "y": "B", "gb": "AB", "fa": "A", "fb": "B"}),
    ("pattern_four", [("fa", "fb"), ("bf", "bf"), ("bc", "bc")], {"fa": "A", "fb": "B", "bf": "AB", "bc": "AB"}),
])
def test_exit_pairs_of_the_patterns(name, pairs, sides):
    # the sources on vdd and vss are joined to the ring and have no exit
    cell = groups.cells(reference.patterns(KIT)[0])[name]
    found = geometry.exit_pairs(cell, cell.groups()[0])
    assert found == pairs
    assert geometry.net_sides(found) == sides


@pytest.mark.parametrize("dx, dy, passes", [(5, 0, True), (6, 0, False), (10, 0, False),
                                            (0, 5, True), (0, 10, False)])
def test_exit_label_off_its_mirror(patterns, tmp_path, capsys, dx, dy, passes):
    path = edited(patterns["sky130A"] / f"{PATTERN_PAIR}.gds", tmp_path, "label_move", net="db", dx=dx, dy=dy)
    status, out, _ = run(capsys, "--patterns", path)
    assert figure(out, "exits") == (f"exits: worst mirror error {dx + dy:.1f} nm (da at x = 0.410 um, "
                                    f"y = 16.020 um against db, group m1/m2)")
    if passes:
        assert status == 0, out
    else:
        assert status == 1
        assert verdict(out, PATTERN_PAIR) == f"{PATTERN_PAIR}: miss in exits"
        assert "group m1/m2: no label db within the 5 nm grid step of the mirror image of da" in out


@pytest.mark.parametrize("net, reason", [("db", "port db of side B has no label"),
                                         ("ta", "port ta of both sides has no label")])
def test_missing_exit_label_fails(patterns, tmp_path, capsys, net, reason):
    path = edited(patterns["sky130A"] / f"{PATTERN_PAIR}.gds", tmp_path, "label_removed", net=net)
    status, out, _ = run(capsys, "--patterns", path)
    assert status == 1
    assert verdict(out, PATTERN_PAIR) == f"{PATTERN_PAIR}: miss in exits"
    assert f"group m1/m2: {reason}" in out


@pytest.mark.parametrize("content", ["missing", "garbage"])
def test_exits_alone_on_no_input(tmp_path, capsys, content):
    path = tmp_path / f"{PATTERN_PAIR}.gds"
    if content == "garbage":
        path.write_bytes(b"not a stream file\n" * 8)
    status, out, err = run(capsys, "--only", "exits", "--patterns", path)
    assert status == 2
    assert "pass" not in out
    assert ("is missing" if content == "missing" else "can't be read") in err


# pattern cells with one deliberate fault each, and the check that names it

def fixed_finger_across(rows, fixed, controlled):
    """The rows with the first fixed finger in the left half of a row swapped with a
    controlled finger in the right half of the same row."""
    for row in rows:
        half = len(row) // 2
        left = [i for i in range(half) if row[i] == fixed]
        right = [i for i in range(half, len(row)) if row[i] == controlled]
        if left and right:
            row[left[0]], row[right[-1]] = row[right[-1]], row[left[0]]
            return rows
    raise AssertionError(f"no row holds {fixed} left of its middle and {controlled} right of it")


@pytest.mark.parametrize("kit", KITS)
def test_four_with_a_fixed_finger_across_the_middle_fails(tmp_path, capsys, kit):
    cell = groups.cells(reference.patterns(kit)[0])["pattern_four"]
    group = cell.groups()[0]
    fixed_a, _, controlled_a, _ = (cell.devices[name] for name in group.devices)
    rows = device_array.four_rows(*group.devices, fixed_a.m, controlled_a.m)
    assert rows == device_array.rows_for(cell, group)
    fixed_finger_across(rows, fixed_a.name, controlled_a.name)

    canvas = Canvas(kit, cell.name)
    device_array.draw(canvas, cell, group, rows)
    canvas.finish()
    path = canvas.write(str(tmp_path / f"{cell.name}.gds"))
    status, out, _ = run_on(kit, capsys, "--patterns", path)
    assert status == 1
    assert verdict(out, cell.name) == f"{cell.name}: miss in centroids"
    assert "group m7/m8/m9/m10: centroids" in out


@pytest.mark.parametrize("kit", KITS)
def test_shared_ring_without_a_dummy_fails(patterns, tmp_path, capsys, kit):
    name = "pattern_shared"
    path = edited(patterns[kit] / f"{name}.gds", tmp_path, "dummy_removed", kit=kit)
    status, out, _ = run_on(kit, capsys, "--patterns", path)
    assert status == 1
    assert verdict(out, name) == f"{name}: miss in dummies"
    assert "0 dummy units at the left end, 1 stated" in out


@pytest.mark.parametrize("kit", KITS)
def test_shared_ring_deleted_fails(patterns, tmp_path, capsys, kit):
    # The ring's metal goes too, and with it the only join between the two rows
    # of sources on vss, so vss falls apart and the units check names the fault
    name = "pattern_shared"
    path = edited(patterns[kit] / f"{name}.gds", tmp_path, "ring_deleted", kit=kit)
    status, out, _ = run_on(kit, capsys, "--patterns", path)
    assert status == 1
    assert verdict(out, name) == f"{name}: miss in units, rings, dummies, centroids, exits"
    assert "device m13 (nmos_hv on nets g2, g2 vss) matches no class of units" in out
    assert figure(out, "rings") == "rings: not judged, the units could not be assigned to devices"


@pytest.mark.parametrize("kit", KITS)
def test_shared_ring_tap_deleted_fails(patterns, tmp_path, capsys, kit):
    name = "pattern_shared"
    path = edited(patterns[kit] / f"{name}.gds", tmp_path, "ring_deleted", kit=kit, tap_only=True)
    status, out, _ = run_on(kit, capsys, "--patterns", path)
    assert status == 1
    assert verdict(out, name) == f"{name}: miss in rings"
    assert "group m11/m12/m13: no closed tap ring encloses all 10 of its units" in out


@pytest.mark.parametrize("kit", KITS)
def test_rail_pair_unjoined_from_its_ring_fails(patterns, tmp_path, capsys, kit):
    name = "pattern_rail_pair"
    path = edited(patterns[kit] / f"{name}.gds", tmp_path, "joins_removed", kit=kit)
    status, out, _ = run_on(kit, capsys, "--patterns", path)
    assert status == 1
    assert verdict(out, name).startswith(f"{name}: miss in units")
    assert "device m3 (nmos_hv on nets ga, sa vss) matches no class of units" in out


@pytest.mark.parametrize("kit", KITS)
def test_pair_drains_swapped_between_the_edges_fails(patterns, tmp_path, capsys, kit):
    # da now names the drains of the m2 fingers, whose gates stay on inb, so
    # the names no longer fit the devices and the units check names it first
    path = edited(patterns[kit] / f"{PATTERN_PAIR}.gds", tmp_path, "label_swap", kit=kit)
    status, out, _ = run_on(kit, capsys, "--patterns", path)
    assert status == 1
    assert verdict(out, PATTERN_PAIR) == f"{PATTERN_PAIR}: miss in units, rings, dummies, centroids, exits"
    assert "device m1 (nmos_hv on nets ina, da ta) matches no class of units" in out


@pytest.mark.parametrize("kit", KITS)
def test_pair_sides_swapped_between_the_edges_fails(patterns, tmp_path, capsys, kit):
    # drains and gates swapped together: a consistent naming with side A on the
    # right, which only the exits check can see
    path = edited(patterns[kit] / f"{PATTERN_PAIR}.gds", tmp_path, "label_swap", kit=kit,
                  pairs=(("da", "db"), ("ina", "inb")))
    status, out, _ = run_on(kit, capsys, "--patterns", path)
    assert status == 1
    assert verdict(out, PATTERN_PAIR) == f"{PATTERN_PAIR}: miss in exits"
    for net, side, where in (("da", "A", "left"), ("db", "B", "right"), ("ina", "A", "left"),
                             ("inb", "B", "right")):
        assert f"group m1/m2: label {net} of side {side} at x = " in out
        assert f"is not {where} of the axis at x = " in out


# input the check can't run on

def test_missing_gds(tmp_path, capsys):
    status, _, err = run(capsys, tmp_path / f"{PAIR}.gds")
    assert status == 2
    assert f"GDS {tmp_path / PAIR}.gds is missing" in err


def test_unknown_layer(built, tmp_path, capsys):
    path = edited(built / f"{PAIR}.gds", tmp_path, "unknown_layer")
    status, _, err = run(capsys, path)
    assert status == 2
    assert "layers that the sky130A kit table does not name: 1/0" in err


def test_cell_not_in_the_file(built, capsys):
    status, _, err = run(capsys, "--cell", "pair_nmos_w5_l1_m24", built / f"{PAIR}.gds")
    assert status == 2
    assert f"cell pair_nmos_w5_l1_m24 is not in {built / PAIR}.gds" in err


@pytest.mark.parametrize("content", ["garbage", "truncated"])
def test_unreadable_gds(built, tmp_path, capsys, content):
    path = tmp_path / f"{PAIR}.gds"
    data = (built / f"{PAIR}.gds").read_bytes()
    path.write_bytes(b"not a stream file\n" * 8 if content == "garbage" else data[:len(data) // 2])
    status, _, err = run(capsys, path)
    assert status == 2
    assert "can't be read" in err


def test_description_error(built, capsys):
    status, _, err = run(capsys, "--description", "tests/cases/garbled.toml", built / f"{PAIR}.gds")
    assert status == 2
    assert "titlay.geometry: tests/cases/garbled.toml" in err


def test_no_description_for_a_cell_that_is_no_reference(two_pairs, capsys):
    path, _ = two_pairs
    status, _, err = run(capsys, path)
    assert status == 2
    assert "two_pairs is not a reference cell" in err


def test_device_kind_without_units_yet(built, tmp_path, capsys):
    description = tmp_path / "with_resistor.toml"
    description.write_text(open("tests/cases/pair_ok.toml").read() + """
[[device]]
name = "r1"
kind = "res_poly"
r0 = "da"
r1 = "db"
b = "vss"
w = 0.69
l = 10
""")
    status, _, err = run(capsys, "--description", description, "--cell", PAIR, built / f"{PAIR}.gds")
    assert status == 2
    assert "device r1 is a res_poly, whose units are not found in a layout yet" in err


def test_a_crash_is_no_pass(built, capsys, monkeypatch):
    def broken(extraction):
        raise RuntimeError("made to fail")

    monkeypatch.setattr(geometry, "find_units", broken)
    status, out, err = run(capsys, built / f"{PAIR}.gds")
    assert status == 2
    assert "pass" not in out
    assert "crashed on" in err and "made to fail" in err


def test_one_unreadable_file_among_good_ones(built, tmp_path, capsys):
    status, out, err = run(capsys, built / f"{PAIR}.gds", tmp_path / "ring_ptap.gds")
    assert status == 2
    assert f"{PAIR}: pass" in out
    assert f"GDS {tmp_path / 'ring_ptap.gds'} is missing" in err


# picking the worst figure

@pytest.mark.parametrize("spreads", [
    [("ma/mb", 1, 0), ("mc/md", 7, 2)],
    [("mc/md", 7, 2), ("ma/mb", 1, 0)],
    [("ma/mb", 0, 3), ("mc/md", 0, 7)],
    [("mc/md", 7, 0), ("ma/mb", 0, 3)],
    [("ma/mb", 0, 3), ("mc/md", 7, 0)],
])
def test_worst_spread(spreads):
    assert geometry.worst_spread(spreads)[0] == "mc/md"


@pytest.mark.parametrize("errors, worst", [
    ([(5, "da"), (10, "ina")], "ina"),
    ([(10, "ina"), (5, "da")], "ina"),
    ([(0, "da"), (10, "ina"), (10, "ta")], "ina"),
    ([(10, "ta"), (10, "ina"), (0, "da")], "ta"),
])
def test_worst_mirror(errors, worst):
    assert geometry.worst_mirror(errors)[1] == worst


def test_mirror_error_is_the_larger_offset_to_the_nearest():
    # axis at x = 50: (10, 7) mirrors onto (90, 7)
    assert geometry.mirror_error((10, 7), 100, [(90, 7)]) == 0
    assert geometry.mirror_error((10, 7), 100, [(93, 5), (40, 7)]) == 3
    assert geometry.mirror_error((10, 7), 100, [(40, 7), (91, 12)]) == 5


@pytest.mark.parametrize("ends", [
    [(1, 1, "top left"), (0, 1, "bottom right")],
    [(0, 1, "bottom right"), (1, 1, "top left")],
    [(2, 2, "top left"), (3, 2, "top right"), (0, 2, "bottom right")],
    [(0, 2, "bottom right"), (3, 2, "top right"), (2, 2, "top left")],
])
def test_worst_row_end(ends):
    assert geometry.worst_row_end(ends)[2] == "bottom right"


@pytest.mark.parametrize("found", [
    [("ma/mb", None), ("m5", "no closed tap ring encloses all 4 of its units")],
    [("m5", "no closed tap ring encloses all 4 of its units"), ("ma/mb", None)],
])
def test_count_rings(found):
    assert geometry.count_rings(found) == (1, 2, ["group m5: no closed tap ring encloses all 4 of its units"])


def test_worst_of_nothing():
    assert geometry.worst_spread([]) is None
    assert geometry.worst_row_end([]) is None
    assert geometry.worst_mirror([]) is None


@pytest.mark.parametrize("row, ends", [
    ("DDABBADD", (2, 2, 0)),
    ("DABBADD", (1, 2, 0)),
    ("DDABBAD", (2, 1, 0)),
    ("ABBA", (0, 0, 0)),
    ("DABDBAD", (1, 1, 1)),
    ("DDD", (3, 3, 0)),
])
def test_row_ends(row, ends):
    assert geometry.row_ends([letter == "D" for letter in row]) == ends


# made-up units and devices

def test_centroid_of_an_l_and_of_a_ring():
    corner = db.Polygon([db.Point(0, 0), db.Point(0, 30), db.Point(10, 30), db.Point(10, 10),
                         db.Point(30, 10), db.Point(30, 0)])
    area, (x, y) = geometry.area_and_centroid(corner)
    assert area == 500
    assert (x, y) == (Fraction(11), Fraction(11))

    frame = db.Polygon(db.Box(0, 0, 40, 20))
    frame.insert_hole(db.Box(20, 5, 30, 15))
    area, (x, y) = geometry.area_and_centroid(frame)
    assert area == 700
    assert (x, y) == (Fraction(20 * 800 - 25 * 100, 700), Fraction(10))


def test_short_row_of_wide_fingers_runs_along_its_units():
    # three gates of L = 1 um across a diffusion 5 um wide and 4.32 um long
    outline = db.Polygon(db.Box(0, 0, 4320, 5000))
    row = geometry.Row("mos", outline, (2.16, 2.5))
    for left, nets in ((2660, ((1,), (2, 2))), (330, ((1,), (1, 1))), (1660, ((3,), (1, 2)))):
        row.units.append(geometry.Unit("mos", db.Polygon(db.Box(left, 0, left + 1000, 5000)), nets, row))
    row.order()
    assert [unit.centroid[0] for unit in row.units] == [830, 2160, 3160]
    assert row.name == "row at y = 2.500 um"


PAIR_DEVICES = {"ma": ("mos", (("ga",), ("da", "tail"))), "mb": ("mos", (("gb",), ("db", "tail")))}


def test_assign_with_ports_fixed():
    classes = {("mos", ((1,), (3, 5))): [], ("mos", ((2,), (4, 5))): []}
    chosen = geometry.assign(PAIR_DEVICES, classes, {"ga": 1, "gb": 2, "da": 3, "db": 4, "tail": 5})
    assert chosen == {"ma": ("mos", ((1,), (3, 5))), "mb": ("mos", ((2,), (4, 5)))}


def test_assign_finds_inner_nets():
    devices = {"m1": ("mos", (("in",), ("x", "vss"))), "m4": ("mos", (("bias",), ("in", "x"))),
               "m5": ("mos", (("bias",), ("bias", "vss")))}
    classes = {("mos", ((7,), (9, 2))): [], ("mos", ((8,), (7, 9))): [], ("mos", ((8,), (2, 8))): []}
    chosen = geometry.assign(devices, classes, {"in": 7, "vss": 2, "bias": 8})
    assert chosen["m4"] == ("mos", ((8,), (7, 9)))


def test_assign_refuses_two_fits():
    classes = {("mos", ((1,), (3, 5))): [], ("mos", ((2,), (4, 5))): []}
    with pytest.raises(geometry.Unassigned, match="devices ma, mb fit the layout in more than one way"):
        geometry.assign(PAIR_DEVICES, classes, {"tail": 5})


def test_assign_refuses_no_fit():
    classes = {("mos", ((1,), (3, 6))): [], ("mos", ((2,), (4, 5))): []}
    with pytest.raises(geometry.Unassigned, match="device ma .* matches no class of units"):
        geometry.assign(PAIR_DEVICES, classes, {"ga": 1, "gb": 2, "da": 3, "db": 4, "tail": 5})


def test_assign_keeps_the_map_one_to_one():
    # da and db would both land on net 3
    classes = {("mos", ((1,), (3, 5))): [], ("mos", ((2,), (3, 5))): []}
    with pytest.raises(geometry.Unassigned):
        geometry.assign(PAIR_DEVICES, classes, {"ga": 1, "gb": 2, "tail": 5})
