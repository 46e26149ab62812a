"""Device, passive and mismatch tables, against hand numbers and a fresh run."""

import math
import os
import re
import tomllib

import pytest

from titlay import bench, tables
from titlay.tables import TableError

KIT = "sky130A"
KITS = ["sky130A", "ihp-sg13g2"]
PDK_ROOT = os.environ.get("PDK_ROOT", "/nonexistent")
CONTINUOUS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous")
SG13G2_MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
MODELS = {
    "sky130A": {"nmos_hv": "sky130_fd_pr__nfet_g5v0d10v5", "pmos_hv": "sky130_fd_pr__pfet_g5v0d10v5"},
    "ihp-sg13g2": {"nmos_hv": "sg13_hv_nmos", "pmos_hv": "sg13_hv_pmos"},
}

# W = 5, L = 1 as each kit's netlist writes it, and the operating point of an
# instance X<name>: the device inside it and the name of its VDSAT
SIZES = {"sky130A": "W=5 L=1", "ihp-sg13g2": "w=5u l=1u"}
INNER = {"sky130A": ("@m.x{name}.m{model}", "vdsat"), "ihp-sg13g2": ("@n.x{name}.n{model}", "vdss")}

# fresh run point and steps, W = 5, L = 1
VGS = 1.2
DELTA = 0.005
OMEGA = 2 * math.pi * 1e6


def relative(value, reference):
    return abs(value / reference - 1)


def close(value, rel=1e-9):
    # no absolute floor, which would pass any capacitance in farads
    return pytest.approx(value, rel=rel, abs=0)


def fake_ngspice(tmp_path, body):
    path = tmp_path / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def committed_sweep(device, corner, kit=KIT):
    return tables.load(kit, device, corner)


# names and kit

@pytest.mark.parametrize("call", [
    lambda: tables.load("nokit", "nmos_hv", "tt"),
    lambda: tables.load("ihp-sg13g2", "nmos_hv", "nocorner"),
    lambda: tables.passives("ihp-sg13g2", "nominal"),
    lambda: tables.mismatch("ihp-sg13g2", "res_poly"),
    lambda: tables.load(KIT, "res_poly", "tt"),
    lambda: tables.load(KIT, "nmos_lv", "tt"),
    lambda: tables.load(KIT, "nmos_hv", "nocorner"),
    lambda: tables.passives(KIT, "nominal"),
    lambda: tables.mismatch(KIT, "cap_mim"),
    lambda: tables.sweep_deck(KIT, "nmos_hv", "ss"),
])
def test_unknown_names(call):
    with pytest.raises(TableError):
        call()


def test_unknown_corner():
    message = ("unknown corner 'nocorner' for sky130A "
               "(known: tt, ss_hot, ff_cold, ss_cold, ff_hot, sf_hot, fs_cold)")
    with pytest.raises(TableError, match=re.escape(message)):
        tables.load(KIT, "nmos_hv", "nocorner")


def test_missing_kit_library(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT"):
        tables.passive_deck(KIT, "typical")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="does not exist"):
        tables.sweep_deck(KIT, "nmos_hv", "tt")
    with pytest.raises(TableError, match="cornerMOShv.lib does not exist"):
        tables.sweep_deck("ihp-sg13g2", "nmos_hv", "tt")


@pytest.mark.parametrize("present, missing", [((), "cornerRES.lib"),
                                              (("cornerRES.lib",), "cornerCAP.lib"),
                                              (("cornerCAP.lib",), "cornerRES.lib")])
def test_missing_passive_library(monkeypatch, tmp_path, present, missing):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for name in present:
        (folder / name).write_text("* written for this test\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match=f"passive library .*/{missing} does not exist"):
        tables.passive_deck("ihp-sg13g2", "typical")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TableError, match="PDK_ROOT"):
        tables.passive_deck("ihp-sg13g2", "typical")


def test_passive_deck_sections():
    deck = tables.passive_deck("ihp-sg13g2", "low").splitlines()
    assert deck[1] == f'.lib "{SG13G2_MODELS}/cornerRES.lib" res_bcs'
    assert deck[2] == f'.lib "{SG13G2_MODELS}/cornerCAP.lib" cap_bcs'
    assert deck[3] == ".temp -55"
    assert "Xlong rl 0 0 rppd w=1u l=20u" in deck
    assert "Xcap c 0 cap_cmim w=10u l=10u" in deck

    # sky130A takes both from its one library, and its resistor's W from its name
    deck = tables.passive_deck(KIT, "low").splitlines()
    assert deck[1].endswith("/sky130.lib.spice\" ll") and deck[2] == ".temp -55"
    assert "Xlong rl 0 0 sky130_fd_pr__res_high_po_0p69 L=20" in deck


# ngspice runs

@pytest.mark.parametrize("call", [
    lambda: tables.run_deck("* empty\n.end\n", ngspice="/nonexistent"),
    lambda: tables.sweep_rows(KIT, "nmos_hv", "tt", ngspice="/nonexistent"),
    lambda: tables.passive_row(KIT, "typical", ngspice="/nonexistent"),
    lambda: tables.mismatch_row(KIT, "nmos_hv", 1.0, 1, 7100, ngspice="/nonexistent"),
])
def test_missing_ngspice(call):
    with pytest.raises(TableError, match="not on PATH"):
        call()


@pytest.mark.parametrize("body, message", [
    ("echo partial; exit 3", "code 3"),
    ("echo 'Error: unknown subckt: xfoo'", "ngspice reported"),
    ("echo 'op simulation(s) aborted'", "ngspice reported"),
    ("echo done", "wrote no sweep.txt"),
])
def test_failed_ngspice_run(tmp_path, body, message):
    with pytest.raises(TableError, match=re.escape(message)):
        tables.run_deck("* deck\n.end\n", fake_ngspice(tmp_path, body), result="sweep.txt")


def test_printed_values():
    output = "Circuit: * passives\nrlong = 9.945e+03\n  rshort = 5.235e+03\n"
    assert tables.printed_values(output, ("rlong", "rshort")) == {"rlong": 9945.0, "rshort": 5235.0}


@pytest.mark.parametrize("output", [
    "rlong = 9.945e+03\n",
    "rlong = 9.945e+03\nrshort = 5.2x5e+03\n",
    "rlong = 9.945e+03\nrshort = nan\n",
    "rlong = 9.945e+03\nrshort = inf\n",
    "rlong = 9.945e+03\nrshort = 5.235e+03\nrlong = 9.945e+03\n",
    "",
])
def test_printed_values_garbled(output):
    with pytest.raises(TableError):
        tables.printed_values(output, ("rlong", "rshort"))


# passives from a stand-in ngspice

def passive_output(rlong="1.0e+04", rshort="5.5e+03", cunit="2.0e-13"):
    lines = [f"{name} = {value}" for name, value in
             (("rlong", rlong), ("rshort", rshort), ("cunit", cunit)) if value is not None]
    return "echo 'Circuit: * passives'\n" + "\n".join(f"echo '{line}'" for line in lines)


@pytest.mark.parametrize("kit, section", [(KIT, "hh"), ("ihp-sg13g2", "wcs")])
def test_passive_row_by_hand(tmp_path, kit, section):
    row = tables.passive_row(kit, "high", fake_ngspice(tmp_path, passive_output()))

    # (10000 - 5500) / (20 - 10) = 450 per um, 10000 - 20 * 450 = 1000 of heads
    assert row["r_per_um"] == close(450.0)
    assert row["r_end"] == close(1000.0)
    assert row["c_per_um2"] == close(2e-15)
    assert (row["setting"], row["section"], row["temp_c"]) == ("high", section, 125)


@pytest.mark.parametrize("values, message", [
    ({"cunit": None}, "printed no cunit"),
    ({"rshort": "5.5e+0x3"}, "not a number"),
    ({"cunit": "-2.0e-13"}, "not positive"),
    ({"rlong": "5.5e+03"}, "not above"),
    ({"rlong": "5.0e+03"}, "not above"),
])
def test_passive_row_refuses(tmp_path, values, message):
    with pytest.raises(TableError, match=message):
        tables.passive_row(KIT, "typical", fake_ngspice(tmp_path, passive_output(**values)))


# sweeps from a stand-in ngspice

OP = {
    "sky130A": {"id": 5e-6, "gm": 5e-5, "vdsat": 0.2, "cgg": 1e-14, "cgs": 6e-15, "cgd": 2e-15,
                "cdd": 3e-15, "cgso": 1e-16, "cgdo": 2e-16, "cgbo": 3e-16, "capbd": 4e-16},
    "ihp-sg13g2": {"ids": 5e-6, "gm": 5e-5, "vdss": 0.2, "cgg": 1e-14, "cgs": 6e-15,
                   "cgd": 2e-15, "cdd": 3e-15, "cgsol": 1e-16, "cgdol": 2e-16, "cjd": 4e-16},
}
VECTOR = re.compile(r"^@([mn])\.x(\d+)\.\1\w+\[(\w+)\]$")


def instance_gds(instance):
    return 1e-9 * instance


class MadeUpSweep:
    """A stand-in ngspice that copies a sweep.txt with every row at OP.

    gds differs between instances, so each gds column shows which instance
    it came from.
    """

    def __init__(self, tmp_path, device, kit=KIT):
        self.tmp_path = tmp_path
        self.device = device
        self.kit = kit
        self.deck, self.vectors = tables.sweep_deck(kit, device, "tt")
        self.keys = [tuple(VECTOR.match(vector).groups()[1:]) for vector in self.vectors]
        sign = tables.POLARITY[device]
        self.rows = []
        for step in range(tables.sweep_count()):
            row = [sign * (tables.VGS_START + step * tables.VGS_STEP)]
            for instance, name in self.keys:
                if name == "gds":
                    row.append(instance_gds(int(instance)))
                else:
                    row.append(sign * OP[kit][name] if name in ("id", "ids") else OP[kit][name])
            self.rows.append(row)
        self.header = "v-sweep " + " ".join(self.vectors)

    def position(self, instance, name):
        return 1 + self.keys.index((str(instance), name))

    def drains(self):
        """Instance number: (|VDS|, L) as the deck sets them."""
        sources = {node: abs(float(value)) for node, value in
                   re.findall(r"^Vd\w* (\w+) 0 (\S+)$", self.deck, re.MULTILINE)}
        return {int(instance): (sources[node], float(length)) for instance, node, length in
                re.findall(r"^X(\d+) (\w+) g 0 0 \S+ [Ww]=5u? [Ll]=([\d.]+)u?$", self.deck,
                           re.MULTILINE)}

    def ngspice(self):
        lines = [self.header] + [" ".join(value if isinstance(value, str) else f"{value:.12e}"
                                          for value in row) for row in self.rows]
        source = self.tmp_path / "made_up_sweep.txt"
        source.write_text("\n".join(lines) + "\n")
        return fake_ngspice(self.tmp_path, f"cp '{source}' sweep.txt")

    def table(self):
        return tables.sweep_rows(self.kit, self.device, "tt", self.ngspice())


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("device", ["nmos_hv", "pmos_hv"])
def test_sweep_row_by_hand(tmp_path, kit, device):
    sweep = MadeUpSweep(tmp_path, device, kit)
    assert f"X2 d g 0 0 {MODELS[kit][device]} {SIZES[kit]}" in sweep.deck.splitlines()
    table = sweep.table()
    assert len(table) == len(tables.LENGTHS) * tables.sweep_count()
    first = table[0]

    # 5 um finger: 5 uA is 1 uA/um, gm/ID 10 /V, intrinsic plus overlap caps,
    # where PSP has no gate-bulk overlap
    bulk_overlap = {"sky130A": 3e-16, "ihp-sg13g2": 0.0}[kit]
    expected = {"l_um": 0.5, "vgs_v": 0.3, "id_w": 1e-6, "gm_id": 10.0, "gm_w": 1e-5,
                "vdsat_v": 0.2, "cgg_w": (1e-14 + 3e-16 + bulk_overlap) / 5,
                "cgs_w": (6e-15 + 1e-16) / 5, "cgd_w": (2e-15 + 2e-16) / 5,
                "cdd_w": (3e-15 + 2e-16 + 4e-16) / 5}
    assert {name: first[name] for name in expected} == close(expected, rel=1e-9)
    assert first["gm_gds"] == close(first["gm_w"] / first["gds_w"], rel=1e-9)

    # every gds column comes from the instance at its own VDS and L
    drains = sweep.drains()
    assert sorted(drains.values()) == sorted(
        (vds, length) for vds in (tables.VDS,) + tables.LOW_VDS for length in tables.LENGTHS)
    for instance, (vds, length) in drains.items():
        name = "gds_w" if vds == tables.VDS else tables.LOW_GDS_COLUMNS[tables.LOW_VDS.index(vds)]
        row = next(row for row in table if row["l_um"] == length)
        assert row[name] == close(instance_gds(instance) / 5, rel=1e-9), (name, length)


def test_sweep_current_floor(tmp_path):
    sweep = MadeUpSweep(tmp_path, "nmos_hv")
    floor = tables.MIN_ID_W * tables.FINGER_W
    sweep.rows[0][sweep.position(1, "id")] = 0.99 * floor
    sweep.rows[1][sweep.position(1, "id")] = 1.01 * floor
    sweep.rows[2][sweep.position(1, "id")] = 0.0

    short = [row["vgs_v"] for row in sweep.table() if row["l_um"] == tables.LENGTHS[0]]
    assert short[:2] == [0.31, 0.33]
    assert len(short) == tables.sweep_count() - 2


def test_sweep_below_floor_everywhere(tmp_path):
    sweep = MadeUpSweep(tmp_path, "nmos_hv")
    for row in sweep.rows:
        for instance in range(1, len(tables.LENGTHS) + 1):
            row[sweep.position(instance, "id")] = 0.5 * tables.MIN_ID_W * tables.FINGER_W
    with pytest.raises(TableError, match="no point carries"):
        sweep.table()


def test_sweep_zero_gds(tmp_path):
    sweep = MadeUpSweep(tmp_path, "nmos_hv")
    sweep.rows[40][sweep.position(2, "gds")] = 0.0
    with pytest.raises(TableError, match="gm_gds is inf"):
        sweep.table()


@pytest.mark.parametrize("garble, message", [
    (lambda sweep: sweep.rows[7].__setitem__(sweep.position(3, "cgg"), "nan"), "is nan"),
    (lambda sweep: sweep.rows[7].__setitem__(-1, "-inf"), "is -inf"),
    (lambda sweep: sweep.rows[7].__setitem__(sweep.position(3, "cgg"), "1.0e-1x4"),
     "not a number"),
    (lambda sweep: sweep.rows[9].pop(), "fields"),
    (lambda sweep: sweep.rows.pop(), "points"),
    (lambda sweep: (sweep.rows.clear(), setattr(sweep, "header", "")), "empty"),
    (lambda sweep: setattr(sweep, "header", sweep.header.rsplit(" ", 1)[0]), "saved vectors"),
])
def test_sweep_garbled(tmp_path, garble, message):
    sweep = MadeUpSweep(tmp_path, "nmos_hv")
    garble(sweep)
    with pytest.raises(TableError, match=message):
        sweep.table()


# writing and reading

PASSIVE_ROWS = [
    {"setting": "typical", "section": "tt", "temp_c": 27, "r_per_um": 470.975934,
     "r_end": 525.695639, "c_per_um2": 2.06045e-15},
    {"setting": "high", "section": "hh", "temp_c": 125, "r_per_um": 569.1451161,
     "r_end": 601.1139999, "c_per_um2": 2.340608558e-15},
]


def passive_lines(tmp_path):
    path = tables.write_table(tmp_path / KIT / "passives.csv",
                              "python3 -m titlay.tables passives --kit sky130A --out x.csv",
                              ["made up"], tables.PASSIVE_COLUMNS, PASSIVE_ROWS)
    return path, open(path).read().splitlines()


def test_round_trip(tmp_path):
    path, _ = passive_lines(tmp_path)
    assert os.listdir(tmp_path / KIT) == ["passives.csv"]
    assert tables.passives(KIT, "high", folder=tmp_path) == close(
        {"r_per_um": 569.1451161, "r_end": 601.1139999, "c_per_um2": 2.340608558e-15}, rel=1e-9)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        tables.load(KIT, "nmos_hv", "tt", folder=tmp_path)
    with pytest.raises(TableError, match="no such table"):
        tables.mismatch(KIT, "pmos_hv", folder=tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[1:], "first line"),
    (lambda lines: ["# generated by hand, do not edit"] + lines[1:], "first line"),
    (lambda lines: [""] + lines, "first line"),
    (lambda lines: [], "first line"),
    (lambda lines: lines[:2], "no column line"),
    (lambda lines: lines[:3], "no rows"),
    (lambda lines: lines[:3] + [lines[3].replace("470.975934", "470.97x5934")] + lines[4:],
     "not a number"),
    (lambda lines: lines[:3] + [lines[3].replace("470.975934", "nan")] + lines[4:], "is nan"),
    (lambda lines: lines[:3] + [lines[3].replace(",525.695639", "")] + lines[4:], "5 fields"),
    (lambda lines: lines[:3] + [lines[3] + ",1"] + lines[4:], "7 fields"),
    (lambda lines: lines[:2] + [lines[2].replace(",r_end", "")]
     + [",".join(line.split(",")[:4] + line.split(",")[5:]) for line in lines[3:]], "are not"),
    (lambda lines: lines[:2] + [lines[2].replace("r_end", "r_head")] + lines[3:], "unknown column"),
    (lambda lines: lines[:2] + [lines[2] + ",r_end"] + [line + ",1" for line in lines[3:]],
     "are not"),
])
def test_garbled_table(tmp_path, garble, message):
    path, lines = passive_lines(tmp_path)
    with open(path, "w") as handle:
        handle.write("\n".join(garble(lines)) + "\n")
    with pytest.raises(TableError, match=message):
        tables.read_table(path, tables.PASSIVE_COLUMNS, text_columns=("setting", "section"))


def test_passive_setting_rows(tmp_path):
    path, lines = passive_lines(tmp_path)
    with pytest.raises(TableError, match="0 rows for setting low"):
        tables.passives(KIT, "low", folder=tmp_path)
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(TableError, match="2 rows for setting high"):
        tables.passives(KIT, "high", folder=tmp_path)


def test_command_line_refuses(tmp_path):
    out = tmp_path / "table.csv"
    assert tables.main(["sweep", "--kit", KIT, "--device", "nmos_hv", "--corner", "nocorner",
                        "--out", str(out)]) == 2
    assert tables.main(["mismatch", "--kit", KIT, "--device", "res_poly", "--out", str(out)]) == 2
    assert tables.main(["mismatch", "--kit", "ihp-sg13g2", "--device", "res_poly",
                        "--out", str(out)]) == 2
    assert tables.main(["passives", "--kit", "nokit", "--out", str(out)]) == 2
    assert not out.exists()


def test_mismatch_seeds(monkeypatch):
    # each kit's rows draw from seeds of their own
    assert tables.mismatch_notes(KIT, "nmos_hv")[2].startswith("seed of row k (from 0) is 7100 + k")
    assert tables.mismatch_notes("ihp-sg13g2", "pmos_hv")[2].startswith(
        "seed of row k (from 0) is 8200 + k")
    monkeypatch.setitem(tables.KIT_MISMATCH_SEEDS, "ihp-sg13g2", {"nmos_hv": 8100})
    with pytest.raises(TableError, match="no mismatch seed .* 'pmos_hv' of ihp-sg13g2"):
        tables.mismatch_notes("ihp-sg13g2", "pmos_hv")


# lookups on made-up curves

def device_table(curves, changed=None):
    """curves: {L: [(VGS, id_w, gm_id), ...]}, the other columns made up from those."""
    rows = []
    for length, points in curves.items():
        for vgs, id_w, gm_id in points:
            row = {"l_um": length, "vgs_v": vgs, "id_w": id_w, "gm_id": gm_id,
                   "gm_w": gm_id * id_w, "gds_w": id_w / 50, "gm_gds": gm_id * 50,
                   "vdsat_v": 0.1 * vgs, "cgg_w": 2e-15, "cgs_w": 1.5e-15,
                   "cgd_w": 3e-16, "cdd_w": 3.5e-16}
            row.update((name, id_w / 20) for name in tables.LOW_GDS_COLUMNS)
            row.update((name, id_w / 2 ** (k + 1)) for k, name in enumerate(tables.BODY_COLUMNS))
            rows.append(row)
    if changed:
        rows[-1].update(changed)
    return tables.DeviceTable("made up", rows)


@pytest.mark.parametrize("name, value", [("gds_w", -1e-9), ("gds_w_0p3", 0.0), ("cgg_w", -2e-15),
                                         ("cdd_w", 0.0), ("vdsat_v", -0.1)])
def test_sweep_figure_not_positive(name, value):
    with pytest.raises(TableError, match=f"{name} = .*, not positive"):
        device_table({1.0: FALLING}, {name: value})


@pytest.mark.parametrize("name", ["r_per_um", "r_end", "c_per_um2"])
def test_passive_figure_not_positive(tmp_path, name):
    path, lines = passive_lines(tmp_path)
    columns = lines[2].split(",")
    fields = lines[-1].split(",")
    fields[columns.index(name)] = "-" + fields[columns.index(name)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:-1] + [",".join(fields)]) + "\n")
    with pytest.raises(TableError, match=f"{name} = .*, not positive"):
        tables.passives(KIT, "high", folder=tmp_path)


FALLING = [(1.0, 1e-6, 20.0), (1.1, 4e-6, 15.0), (1.2, 9e-6, 10.0), (1.3, 16e-6, 5.0)]


def test_lookup_in_gm_id_by_hand():
    point = device_table({1.0: FALLING}).at(1.0, 12.0)

    # 12 /V lies 0.6 of the way from 15 to 10, ID geometric between 4 and 9 uA/um
    id_w = 4e-6 * (9 / 4) ** 0.6
    assert point["vgs_v"] == close(1.16)
    assert point["id_w"] == close(id_w)
    assert point["gm_w"] == close(12.0 * id_w)
    assert point["gm_gds"] == close(point["gm_w"] / point["gds_w"], rel=1e-12)
    assert point["vdsat_v"] == close(0.116)


def test_gm_id_range_edges():
    table = device_table({1.0: FALLING})
    assert table.gm_id_range(1.0) == (5.0, 20.0)
    assert table.at(1.0, 20.0)["vgs_v"] == close(1.0)
    assert table.at(1.0, 5.0)["vgs_v"] == close(1.3)
    for gm_id in (20.0 * (1 + 1e-9), 5.0 * (1 - 1e-9), math.nan):
        with pytest.raises(TableError, match="outside"):
            table.at(1.0, gm_id)


def test_gm_id_peak_in_both_orders():
    rising = device_table({1.0: [(0.8, 1e-8, 18.0), (0.9, 1e-7, 22.0), (1.0, 1e-6, 15.0),
                                 (1.1, 4e-6, 10.0)]})
    falling = device_table({1.0: [(0.8, 1e-8, 22.0), (0.9, 1e-7, 18.0), (1.0, 1e-6, 15.0),
                                  (1.1, 4e-6, 10.0)]})
    assert rising.gm_id_range(1.0) == falling.gm_id_range(1.0) == (10.0, 22.0)
    assert rising.at(1.0, 20.0)["vgs_v"] == close(0.9 + 0.1 * 2 / 7)
    assert falling.at(1.0, 20.0)["vgs_v"] == close(0.85)

    # of two equal peaks the one at the higher VGS starts the branch
    tied = device_table({1.0: [(0.8, 1e-8, 20.0), (0.9, 1e-7, 20.0), (1.0, 1e-6, 15.0)]})
    assert tied.at(1.0, 20.0)["vgs_v"] == close(0.9)


@pytest.mark.parametrize("points, message", [
    ([(1.0, 1e-6, 22.0), (1.1, 4e-6, 18.0), (1.2, 9e-6, 18.0), (1.3, 16e-6, 10.0)], "fall"),
    ([(1.0, 1e-6, 22.0), (1.1, 4e-6, 18.0), (1.2, 9e-6, 19.0), (1.3, 16e-6, 10.0)], "fall"),
    ([(1.0, 1e-6, 22.0), (1.0, 4e-6, 18.0)], "twice"),
    ([(1.0, 0.0, 22.0), (1.1, 4e-6, 18.0)], "positive"),
    ([(1.0, 1e-6, 22.0), (1.1, 4e-6, -18.0)], "positive"),
])
def test_bad_curve(points, message):
    with pytest.raises(TableError, match=message):
        device_table({1.0: points})


def test_lengths_are_not_blended():
    table = device_table({0.5: FALLING, 1.0: FALLING})
    for call in (lambda: table.at(0.75, 12.0), lambda: table.at_vgs(0.75, 1.1),
                 lambda: table.at_current(0.75, 5e-6), lambda: table.gm_id_range(2.0)):
        with pytest.raises(TableError, match="not tabulated"):
            call()


def test_single_row_curve():
    table = device_table({1.0: [(1.0, 1e-6, 20.0)]})
    assert table.at(1.0, 20.0)["vgs_v"] == 1.0
    with pytest.raises(TableError, match="outside"):
        table.at(1.0, 19.99)
    with pytest.raises(TableError, match="outside"):
        table.at_vgs(1.0, 1.01)


def test_lookup_in_vgs_by_hand():
    table = device_table({1.0: FALLING})
    point = table.at_vgs(1.0, 1.125)
    id_w = 4e-6 * (9 / 4) ** 0.25
    assert point["gm_id"] == close(13.75)
    assert point["id_w"] == close(id_w)
    assert point["gm_w"] == close(13.75 * id_w)
    assert point["gm_gds"] == close(point["gm_w"] / point["gds_w"], rel=1e-12)

    assert table.at_vgs(1.0, 1.0)["id_w"] == close(1e-6)
    assert table.at_vgs(1.0, 1.3)["id_w"] == close(16e-6)
    for vgs in (1.0 - 1e-9, 1.3 + 1e-9):
        with pytest.raises(TableError, match="outside"):
            table.at_vgs(1.0, vgs)


def test_lookup_in_current_by_hand():
    table = device_table({1.0: FALLING})

    # 6 uA/um is log(6/4) / log(9/4) = 0.5 of the way from 1.1 to 1.2 V
    point = table.at_current(1.0, 6e-6)
    assert point["vgs_v"] == close(1.15)
    assert point["gm_id"] == close(12.5)
    assert point["gm_w"] == close(12.5 * 6e-6)
    for id_w in (1e-6 * (1 - 1e-9), 16e-6 * (1 + 1e-9)):
        with pytest.raises(TableError, match="outside"):
            table.at_current(1.0, id_w)

    flat = device_table({1.0: [(1.0, 1e-6, 20.0), (1.1, 1e-6, 15.0), (1.2, 9e-6, 10.0)]})
    with pytest.raises(TableError, match="does not rise"):
        flat.at_current(1.0, 5e-6)


def test_gds_against_vds():
    point = {"gds_w": 1e-8}
    point.update((name, 1e-8 * 4 ** (len(tables.LOW_VDS) - index))
                 for index, name in enumerate(tables.LOW_GDS_COLUMNS))
    low, next_low = tables.LOW_VDS[:2]
    assert tables.gds_at(point, low) == close(point[tables.LOW_GDS_COLUMNS[0]])
    assert tables.gds_at(point, (low + next_low) / 2) == close(
        point[tables.LOW_GDS_COLUMNS[0]] / 2)
    assert tables.gds_at(point, tables.VDS) == tables.gds_at(point, 3.3) == 1e-8
    for vds in (low * (1 - 1e-9), math.nan):
        with pytest.raises(TableError, match="below"):
            tables.gds_at(point, vds)
    point[tables.LOW_GDS_COLUMNS[0]] = 0.0
    with pytest.raises(TableError, match="interpolated"):
        tables.gds_at(point, low)


# made-up mismatch rows

def mismatch_table(rows):
    return tables.MismatchTable("made up", [
        {"l_um": length, "w_um": w_um, "fingers": w_um / 5, "current_a": 1e-5, "samples": 40,
         "sigma_mv": sigma, "avt_mv_um": sigma * math.sqrt(w_um * length)}
        for length, w_um, sigma in rows])


def test_pelgrom_fit_by_hand():
    # A of 10 at W = 5 and 14 at W = 20 (L = 1), then the other way round.
    # The fit through the origin weighs the narrow device four times as much.
    first = mismatch_table([(1.0, 5.0, 10 / math.sqrt(5)), (1.0, 20.0, 14 / math.sqrt(20))])
    second = mismatch_table([(1.0, 5.0, 14 / math.sqrt(5)), (1.0, 20.0, 10 / math.sqrt(20))])
    assert first.pelgrom_a(1.0) == close(10.8)
    assert second.pelgrom_a(1.0) == close(13.2)
    assert first.sigma_mv(40.0, 1.0) == close(10.8 / math.sqrt(40))


def test_mismatch_refuses():
    table = mismatch_table([(1.0, 5.0, 5.0)])
    with pytest.raises(TableError, match="not tabulated"):
        table.pelgrom_a(2.0)
    with pytest.raises(TableError, match="no sigma"):
        table.sigma_mv(0.0, 1.0)
    for row in ((1.0, 5.0, 0.0), (1.0, 0.0, 5.0), (0.0, 5.0, 5.0)):
        with pytest.raises(TableError, match="positive"):
            mismatch_table([row])


# committed tables

SWEEPS = [(kit, device, corner) for kit in KITS
          for device in tables.POLARITY for corner in tables.CORNERS[kit]]
DEVICES = [(kit, device) for kit in KITS for device in tables.POLARITY]

# a |VGS| near threshold at L = 1 um, where the hot corner carries more than the cold
NEAR_THRESHOLD = {"sky130A": 1.1, "ihp-sg13g2": 0.9}


def header(kit, name, command, notes):
    path = os.path.join(tables.FOLDER, kit, name)
    lines = open(path).read().splitlines()[:len(notes) + 1]
    assert lines[0] == (f"# generated by python3 -m titlay.tables {command} "
                        f"--out tables/{kit}/{name}, do not edit")
    assert lines[1:] == [f"# {note}" for note in notes]


@pytest.mark.parametrize("kit", KITS)
def test_committed_headers(kit):
    for device in tables.POLARITY:
        for corner in tables.CORNERS[kit]:
            header(kit, f"{device}_{corner}.csv",
                   f"sweep --kit {kit} --device {device} --corner {corner}",
                   tables.sweep_notes(kit, device, corner))
        header(kit, f"mismatch_{device}.csv", f"mismatch --kit {kit} --device {device}",
               tables.mismatch_notes(kit, device))
    header(kit, "passives.csv", f"passives --kit {kit}", tables.passive_notes(kit))


@pytest.mark.parametrize("kit, device, corner", SWEEPS)
def test_committed_sweep(kit, device, corner):
    table = committed_sweep(device, corner, kit)
    assert table.lengths == list(tables.LENGTHS)

    checked = 0
    for length in table.lengths:
        curve = table.rows[length]
        assert curve[-1]["vgs_v"] == tables.VGS_STOP
        assert len(curve) > 100
        for row in curve:
            assert row["id_w"] >= tables.MIN_ID_W
            assert row["gm_id"] == close(row["gm_w"] / row["id_w"], rel=1e-8)
            assert row["gm_gds"] == close(row["gm_w"] / row["gds_w"], rel=1e-8)

        # gm against the slope of ID over the neighbouring rows, 20 mV apart
        for below, row, above in zip(curve, curve[1:], curve[2:]):
            if round(above["vgs_v"] - below["vgs_v"], 6) == 2 * tables.VGS_STEP:
                slope = (above["id_w"] - below["id_w"]) / (2 * tables.VGS_STEP)
                assert relative(slope, row["gm_w"]) < 0.1, (length, row["vgs_v"])
                checked += 1
    assert checked > 300


@pytest.mark.parametrize("kit", KITS)
def test_committed_corners_in_order(kit):
    def id_w(device, corner, vgs):
        return committed_sweep(device, corner, kit).at_vgs(1.0, vgs)["id_w"]

    # strong inversion follows mobility (cold and fast above), near threshold hot is above cold
    near = NEAR_THRESHOLD[kit]
    for device in tables.POLARITY:
        assert (id_w(device, "ff_cold", 2.6) > id_w(device, "ss_cold", 2.6)
                > id_w(device, "tt", 2.6) > id_w(device, "ss_hot", 2.6))
        assert id_w(device, "ss_hot", near) > id_w(device, "ss_cold", near)
        assert id_w(device, "ff_cold", near) > id_w(device, "ss_cold", near)


# Corners of one temperature on sky130A, most current first at L = 1 um. The
# kit's sf section makes the NMOS fast and the PMOS slow, which is the reverse
# of the comment at the head of its library, and fs the other way round. Both
# skews lie beyond ff and ss, not between them.
SKEWED_ORDER = {
    "nmos_hv": (("sf_hot", "ff_hot", "ss_hot"), ("ff_cold", "ss_cold", "fs_cold")),
    "pmos_hv": (("ff_hot", "ss_hot", "sf_hot"), ("fs_cold", "ff_cold", "ss_cold")),
}


@pytest.mark.parametrize("device", list(tables.POLARITY))
def test_committed_skewed_corners_in_order(device):
    def id_w(corner, vgs):
        return committed_sweep(device, corner).at_vgs(1.0, vgs)["id_w"]

    near = NEAR_THRESHOLD[KIT]
    for vgs in (near, tables.VGS_STOP):
        for order in SKEWED_ORDER[device]:
            currents = [id_w(corner, vgs) for corner in order]
            assert all(first > second for first, second in zip(currents, currents[1:])), \
                (vgs, order, currents)

    # ff moves with temperature as ss does
    assert id_w("ff_cold", tables.VGS_STOP) > id_w("ff_hot", tables.VGS_STOP)
    assert id_w("ff_hot", near) > id_w("ff_cold", near)


def test_sky130_corners_are_the_locked_ones():
    path = os.path.join(os.path.dirname(tables.FOLDER), "signoff", "fda_sky130.limits.toml")
    with open(path, "rb") as handle:
        locked = tomllib.load(handle)["corner"]
    assert len(locked) == len(tables.CORNERS[KIT])
    assert {corner["name"]: (corner["process"], corner["temp"]) for corner in locked} \
        == tables.CORNERS[KIT]


@pytest.mark.parametrize("kit", KITS)
def test_interpolated_point_agrees_with_itself(kit):
    table = committed_sweep("nmos_hv", "tt", kit)
    low, high = table.gm_id_range(1.0)
    for point in (table.at(1.0, (low + high) / 2), table.at_vgs(1.0, 1.205)):
        assert point["gm_w"] == close(point["gm_id"] * point["id_w"], rel=1e-12)
        assert point["gm_gds"] == close(point["gm_w"] / point["gds_w"], rel=1e-12)


@pytest.mark.parametrize("kit", KITS)
def test_committed_gds_falls_with_vds(kit):
    # VDSAT is 0.2 to 0.45 V here, so the lowest VDS is near triode
    for device in tables.POLARITY:
        row = committed_sweep(device, "tt", kit).at_vgs(1.0, VGS)
        values = [row[name] for name in tables.LOW_GDS_COLUMNS] + [row["gds_w"]]
        assert values == sorted(values, reverse=True)
        assert values[0] > 3 * values[-1]


# one fresh tt run: W = 5, L = 1 at |VGS| = 1.2 V, |VDS| = 1 V

LOW = tables.LOW_VDS[0]

# case: (|VGS|, |VDS|, terminal with the 1 V AC drive)
CASES = {"mid": (VGS, 1.0, ""), "gate_low": (VGS - DELTA, 1.0, ""),
         "gate_high": (VGS + DELTA, 1.0, ""), "drain_low": (VGS, 1.0 - DELTA, ""),
         "drain_high": (VGS, 1.0 + DELTA, ""), "low_vds_low": (VGS, LOW - DELTA, ""),
         "low_vds_high": (VGS, LOW + DELTA, ""), "gate_ac": (VGS, 1.0, "g"),
         "drain_ac": (VGS, 1.0, "d"), "source_ac": (VGS, 1.0, "s")}


# the tt section of each kit's model library
TT = {"sky130A": "tt", "ihp-sg13g2": "mos_tt"}


def fresh_deck(kit):
    models = MODELS[kit]
    lines = ["* titlay table check", f".lib \"{tables._library(tables._kit(kit))}\" {TT[kit]}",
             ".temp 27"]
    for device, model in models.items():
        sign = tables.POLARITY[device]
        for case, (vgs, vds, drive) in CASES.items():
            name = f"{device}_{case}"
            lines += [f"X{name} d_{name} g_{name} s_{name} 0 {model} {SIZES[kit]}",
                      f"Vg_{name} g_{name} 0 dc {sign * vgs:g}" + (" ac 1" if drive == "g" else ""),
                      f"Vd_{name} d_{name} 0 dc {sign * vds:g}" + (" ac 1" if drive == "d" else ""),
                      f"Vs_{name} s_{name} 0 dc 0" + (" ac 1" if drive == "s" else "")]

    # drain current out of the nmos drain source and into the pmos one, so both positive
    lines += [".control", "option numdgt=12", "op"]
    for device, model in models.items():
        sign = tables.POLARITY[device]
        inner, vdsat = INNER[kit]
        inner = inner.format(name=f"{device}_mid", model=model)
        dc = [case for case, (_, _, drive) in CASES.items() if not drive]
        lines += [f"let {device}_{case} = {-sign}*i(vd_{device}_{case})" for case in dc]
        lines += [f"let {device}_vdsat = {inner}[{vdsat}]", f"let {device}_vth = {inner}[vth]",
                  "print " + " ".join(f"{device}_{name}" for name in dc + ["vdsat", "vth"])]
    lines.append("ac lin 1 1e6 1e6")
    for device in models:
        lines += [f"let {device}_cgg = -imag(i(vg_{device}_gate_ac))",
                  f"let {device}_cdd = -imag(i(vd_{device}_drain_ac))",
                  f"let {device}_cgd = imag(i(vg_{device}_drain_ac))",
                  f"let {device}_cgs = imag(i(vg_{device}_source_ac))",
                  f"print {device}_cgg {device}_cdd {device}_cgd {device}_cgs"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module", params=KITS)
def fresh(request):
    """The kit, and ID, gm and gds from differences of ID, capacitances from 1 MHz currents, per um."""
    kit = request.param
    names = [case for case, (_, _, drive) in CASES.items() if not drive]
    names += ["vdsat", "vth", "cgg", "cdd", "cgd", "cgs"]
    output = tables.run_deck(fresh_deck(kit), kit=kit)
    values = tables.printed_values(output, [f"{device}_{name}" for device in MODELS[kit]
                                            for name in names])

    results = {}
    for device in MODELS[kit]:
        value = {name: values[f"{device}_{name}"] for name in names}
        results[device] = {
            "id_w": value["mid"] / 5,
            "gm_w": (value["gate_high"] - value["gate_low"]) / (2 * DELTA) / 5,
            "gds_w": (value["drain_high"] - value["drain_low"]) / (2 * DELTA) / 5,
            tables.LOW_GDS_COLUMNS[0]:
                (value["low_vds_high"] - value["low_vds_low"]) / (2 * DELTA) / 5,
            "cgg_w": value["cgg"] / OMEGA / 5, "cgs_w": value["cgs"] / OMEGA / 5,
            "cgd_w": value["cgd"] / OMEGA / 5, "cdd_w": value["cdd"] / OMEGA / 5,
            "vdsat_v": abs(value["vdsat"]), "vth": abs(value["vth"]),
        }
    return kit, results


@pytest.mark.parametrize("device", list(tables.POLARITY))
def test_table_against_fresh_run(fresh, device):
    kit, results = fresh
    result = results[device]
    row = committed_sweep(device, "tt", kit).at_vgs(1.0, VGS)
    assert row["vgs_v"] == VGS
    for name in ("id_w", "gm_w", "gds_w", tables.LOW_GDS_COLUMNS[0],
                 "cgg_w", "cgs_w", "cgd_w", "cdd_w"):
        assert result[name] > 0, name
        assert relative(row[name], result[name]) < 0.03, (name, row[name], result[name])
    assert row["gm_id"] == close(result["gm_w"] / result["id_w"], rel=0.03)
    assert row["vdsat_v"] == close(result["vdsat_v"], rel=1e-3)
    assert 0 < row["vdsat_v"] < VGS - result["vth"]


# passives against the kit's parameter files

def kit_parameter(filename, name):
    text = open(os.path.join(CONTINUOUS, filename)).read()
    match = re.search(rf"^\.param {name} = \{{([-+.\deE]+)\+corner_factor\*([-+.\deE]+)\}}",
                      text, re.MULTILINE)
    assert match, (filename, name)
    return float(match.group(1)) + float(match.group(2))


@pytest.mark.parametrize("setting, files", [("typical", "nom"), ("high", "high"), ("low", "low")])
def test_passives_by_hand(setting, files):
    sheet = kit_parameter(f"parameters_res_{files}.spice", "sw_sky130_fd_pr__res_high_po_rs")
    head = kit_parameter(f"parameters_res_{files}.spice", "sw_poly_head_res")
    area = kit_parameter(f"parameters_cap_{files}.spice", "sw_cap_mim_ca")
    bias = kit_parameter(f"parameters_cap_{files}.spice", "sw_cap_mim_dw") * 1e6
    temperature = tables.SETTINGS[KIT][setting][1]

    # sky130_fd_pr__res_high_po in models_resistors.spice: body W less 1 nm,
    # body L plus 0.247 um with tc1 and tc2 from 30 C, one head of 345.8312
    # ohm/sq over W + 0.1558 um without a temperature term
    width = 0.69 - 0.001
    drift = 1 + 0.514e-3 * (temperature - 30) + 0.122e-5 * (temperature - 30) ** 2
    resistance = (sheet * (tables.RESISTOR_LONG + 0.247) / width * drift
                  + 345.8312 * head / (width + 0.1558))

    # cap_mim_m3_1 is the area cap over each side grown by its edge bias
    capacitance = area * (tables.CAPACITOR_SIDE + bias) ** 2

    row = tables.passives(KIT, setting)
    assert relative(row["r_per_um"] * tables.RESISTOR_LONG + row["r_end"], resistance) < 0.005
    assert relative(row["r_per_um"], sheet / 0.69 * drift) < 0.005
    assert relative(row["c_per_um2"] * tables.CAPACITOR_SIDE ** 2, capacitance) < 0.005


def sg13g2_parameter(filename, section, name):
    """A .param of one .LIB section of an sg13g2 corner library, a product of numbers."""
    text = open(os.path.join(SG13G2_MODELS, filename)).read()
    body = re.search(rf"^\.LIB {section}$(.*?)^\.ENDL {section}$", text, re.MULTILINE | re.DOTALL)
    assert body, (filename, section)
    match = re.search(rf"^\s*\.param {name}\s*=\s*([-+.\deE*]+)\s*$", body.group(1), re.MULTILINE)
    assert match, (filename, section, name)
    return math.prod(float(factor) for factor in match.group(1).split("*"))


@pytest.mark.parametrize("setting", ["typical", "high", "low"])
def test_sg13g2_passives_by_hand(setting):
    section, temperature = tables.SETTINGS["ihp-sg13g2"][setting]
    sheet = sg13g2_parameter("cornerRES.lib", f"res_{section}", "rsh_rppd")
    area = sg13g2_parameter("cornerCAP.lib", f"cap_{section}", "cap_carea")
    change = temperature - 27

    # rppd in resistors_mod.lib: the subcircuit's weff and the model's xw
    # each add 6 nm to W, tc1 and tc2 from 27 C, and each head is
    # rzspec = 35 ohm um over W with its own tc1rc
    width = tables.RESISTOR_W + 0.012
    drift = 1 + 170e-6 * change + 0.4e-6 * change ** 2
    heads = 2 * 35 / tables.RESISTOR_W * (1 - 950e-6 * change)

    # cmim_core in capacitors_mod.lib takes W and L in um, so cap_carea is
    # per um2, with 40 aF/um of edge and TC1 and TC2 from 27 C on both
    side = tables.CAPACITOR_SIDE
    capacitance = ((area * side ** 2 + 40e-18 * 4 * side)
                   * (1 + 3.6e-6 * change + 2e-9 * change ** 2))

    row = tables.passives("ihp-sg13g2", setting)
    assert relative(row["r_per_um"], sheet / width * drift) < 0.005
    assert relative(row["r_end"], heads) < 0.005
    assert relative(row["c_per_um2"] * side ** 2, capacitance) < 0.005

    # near the kit's own figures of 260 ohm/sq and 1.5 fF/um2 at typical
    if setting == "typical":
        assert relative(row["r_per_um"] * width, 260) < 0.005
        assert relative(row["c_per_um2"], 1.5e-15) < 0.02


@pytest.mark.parametrize("kit", KITS)
def test_passive_settings_in_order(kit):
    rows = {setting: tables.passives(kit, setting) for setting in tables.SETTINGS[kit]}
    for name in ("r_per_um", "c_per_um2"):
        assert rows["low"][name] < rows["typical"][name] < rows["high"][name]

    # the rppd heads keep their resistance at every corner and fall as they
    # warm, so on sg13g2 r_end is highest in the cold low setting
    if kit == "sky130A":
        assert rows["low"]["r_end"] < rows["typical"]["r_end"] < rows["high"]["r_end"]
    else:
        assert rows["low"]["r_end"] > rows["typical"]["r_end"] > rows["high"]["r_end"]


# mismatch against Pelgrom scaling and the kit's matching constant

# file below $PDK_ROOT and name of each device's delvto mismatch constant
DELVTO = {
    "sky130A": ("sky130A/libs.tech/combined/continuous/models_global.spice",
                {device: f"sw_mm_vth0_{model}" for device, model in MODELS["sky130A"].items()}),
    "ihp-sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib",
                   {"nmos_hv": "sg13g2_hv_nmos_delvto_mm", "pmos_hv": "sg13g2_hv_pmos_delvto_mm"}),
}


@pytest.mark.parametrize("kit, device", DEVICES)
def test_committed_mismatch(kit, device):
    table = tables.mismatch(kit, device)
    rows = [row for length in table.lengths for row in table.rows[length]]
    points = tables.mismatch_points()
    assert [(row["l_um"], row["fingers"]) for row in rows] == points
    assert table.lengths == list(tables.MISMATCH_LENGTHS)

    for row in rows:
        assert row["w_um"] == tables.FINGER_W * row["fingers"]
        assert row["samples"] == tables.MISMATCH_SAMPLES
        assert row["current_a"] == close(200e-6 * row["w_um"] / row["l_um"] / 120, rel=1e-8)
        area = row["w_um"] * row["l_um"]
        assert row["avt_mv_um"] == close(row["sigma_mv"] * math.sqrt(area), rel=1e-8)

    # each side draws delvto with sigma constant / sqrt(W L), so the pair has sqrt(2) of it
    filename, names = DELVTO[kit]
    text = open(os.path.join(PDK_ROOT, filename)).read()
    constant = float(re.search(rf"\b{names[device]}\s*=\s*([-+.\deE]+)", text).group(1))
    hand = math.sqrt(2) * constant * 1e3
    pooled = math.sqrt(sum(row["avt_mv_um"] ** 2 for row in rows) / len(rows))
    assert relative(pooled, hand) < 0.12
    for row in rows:
        assert pooled / 1.5 < row["avt_mv_um"] < pooled * 1.5, row
    for length in table.lengths:
        assert relative(table.pelgrom_a(length), hand) < 0.25

    # log sigma against log W L falls with a slope near -1/2
    xs = [math.log(row["w_um"] * row["l_um"]) for row in rows]
    ys = [math.log(row["sigma_mv"]) for row in rows]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    assert -0.6 < slope < -0.4


# the body-effect lookup on a made-up curve: a decade of current every 0.2 V,
# and a bulk bias that moves the curve by 0.5 V a volt up to 0.5 V and by
# 0.3 V a volt beyond

def body_shift(vsb):
    return 0.5 * min(vsb, 0.5) + 0.3 * max(vsb - 0.5, 0)


def body_table(changed=None):
    rows = []
    for step in range(21):
        vgs = 0.8 + 0.1 * step
        id_w = 1e-8 * 10 ** ((vgs - 0.8) / 0.2)
        row = {"l_um": 1.0, "vgs_v": vgs, "id_w": id_w, "gm_id": 11.5 / (1 + step),
               "gm_w": 11.5 / (1 + step) * id_w, "gds_w": id_w / 50, "gm_gds": 50.0,
               "vdsat_v": 0.1, "cgg_w": 2e-15, "cgs_w": 1.5e-15, "cgd_w": 3e-16, "cdd_w": 3.5e-16}
        row.update((name, id_w / 20) for name in tables.LOW_GDS_COLUMNS)
        row.update((name, id_w / 10 ** (body_shift(vsb) / 0.2))
                   for name, vsb in zip(tables.BODY_COLUMNS, tables.BODY_VSB))
        rows.append(row)
    if changed:
        rows[10].update(changed)
    return tables.DeviceTable("made up", rows)


@pytest.mark.parametrize("vsb, slope", [(0.0, 0.5), (0.3, 0.5), (0.5, 0.3), (0.6, 0.3), (1.0, 0.3)])
def test_body_vgs_on_a_made_up_curve(vsb, slope):
    vgs, found = body_table().body_vgs(1.0, 1e-6, vsb)
    assert vgs == pytest.approx(1.2 + body_shift(vsb), abs=1e-9)
    assert found == pytest.approx(slope, abs=1e-9)


@pytest.mark.parametrize("vsb", [-0.001, tables.BODY_VSB[-1] + 0.001])
def test_body_vgs_just_past_the_swept_vsb(vsb):
    with pytest.raises(TableError, match="VSB"):
        body_table().body_vgs(1.0, 1e-6, vsb)


def test_body_vgs_of_a_current_past_a_column():
    # 20 A/um is on the curve up to VSB = 0.25 V and out of reach from 0.5 V
    vgs = 0.8 + 0.2 * math.log10(20.0 / 1e-8) + body_shift(0.1)
    assert body_table().body_vgs(1.0, 20.0, 0.1)[0] == pytest.approx(vgs, abs=1e-9)
    with pytest.raises(TableError, match="id_w_vsb0p5 = 20 A/um is outside"):
        body_table().body_vgs(1.0, 20.0, 0.6)


def test_body_vgs_of_a_column_that_does_not_rise():
    table = body_table({tables.BODY_COLUMNS[0]: 1e-12})
    with pytest.raises(TableError, match="id_w_vsb0p25 does not rise with VGS"):
        table.body_vgs(1.0, 1e-6, 0.1)


# the committed body columns against a run of one device

@pytest.mark.parametrize("kit, device, vsb", [("sky130A", "nmos_hv", 0.22), ("ihp-sg13g2", "pmos_hv", 0.39)])
def test_body_vgs_against_a_fresh_run(tmp_path, kit, device, vsb):
    polarity = tables.POLARITY[device]
    sizes = {"sky130A": "W=5 L=2", "ihp-sg13g2": "w=5u l=2u"}[kit]
    cell = tmp_path / "dut.spice"
    cell.write_text(f".subckt dut d g s b\nX1 d g s b {MODELS[kit][device]} {sizes}\n.ends dut\n")
    section, _ = tables.CORNERS[kit]["tt"]
    header = [f'.lib "{tables._library(tables._kit(kit))}" {section}',
              f".param polarity={polarity} vsb={vsb}"]
    values = bench.run("tests/cases/body_vgs.sp", [cell], header, kit=kit)
    vgs, _ = tables.load(kit, device, "tt").body_vgs(2.0, 2e-6, vsb)
    assert values["vgs_v"][0] == pytest.approx(vgs, abs=0.005)
