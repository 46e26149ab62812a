import pytest

from titlay import kits
from titlay.description import Block, DescriptionError, from_toml

CASES = "tests/cases"


def pair():
    block = Block("pair", ports="da db ga gb tail vss")
    block.device("ma", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=5, l=1, m=8)
    block.device("mb", "nmos_hv", d="db", g="gb", s="tail", b="vss", w=5, l=1, m=8)
    return block


def test_good_pair():
    block = pair()
    block.match("ma", "mb")
    block.check("sky130A")
    assert block.devices["ma"].area_um2 == 40


def test_unknown_kind_names_the_device():
    block = pair()
    with pytest.raises(DescriptionError, match="device mc has unknown kind 'nfet'"):
        block.device("mc", "nfet", d="da", g="ga", s="tail", b="vss", w=5, l=1)


def test_net_not_a_port_or_inner_net():
    block = pair()
    with pytest.raises(DescriptionError, match="device mc pin d is on net 'out'"):
        block.device("mc", "nmos_hv", d="out", g="ga", s="tail", b="vss", w=5, l=1)


def test_match_names_missing_device():
    block = pair()
    with pytest.raises(DescriptionError, match="names device mz, which is not described"):
        block.match("ma", "mz")


def test_interdigitated_pattern_is_refused():
    block = pair()
    with pytest.raises(DescriptionError, match="not common centroid"):
        block.match("ma", "mb", pattern="interdigitated")


@pytest.mark.parametrize("w, l, text", [(0.415, 1, "W = 0.415 um, under"),
                                        (5, 0.495, "L = 0.495 um, under")])
def test_size_just_under_the_kit_minimum(w, l, text):
    block = Block("small", ports="d g s b", kit="sky130A")
    with pytest.raises(kits.KitError, match=f"device m1 has {text}"):
        block.device("m1", "nmos_hv", d="d", g="g", s="s", b="b", w=w, l=l)


def test_size_at_the_kit_minimum():
    block = Block("small", ports="d g s b", kit="sky130A")
    block.device("m1", "nmos_hv", d="d", g="g", s="s", b="b", w=0.42, l=0.5)


@pytest.mark.parametrize("kind, w, l, text", [
    ("nmos_hv", 0.295, 1, "W = 0.295 um, under the ihp-sg13g2 minimum of 0.3 um for sg13_hv_nmos"),
    ("nmos_hv", 5, 0.445, "L = 0.445 um, under the ihp-sg13g2 minimum of 0.45 um for sg13_hv_nmos"),
    ("pmos_hv", 5, 0.395, "L = 0.395 um, under the ihp-sg13g2 minimum of 0.4 um for sg13_hv_pmos"),
])
def test_size_just_under_the_ihp_minimum(kind, w, l, text):
    block = Block("small", ports="d g s b", kit="ihp-sg13g2")
    with pytest.raises(kits.KitError, match=f"device m1 has {text}"):
        block.device("m1", kind, d="d", g="g", s="s", b="b", w=w, l=l)


def test_size_at_the_ihp_minimum():
    block = Block("small", ports="d g s b", kit="ihp-sg13g2")
    block.device("m1", "nmos_hv", d="d", g="g", s="s", b="b", w=0.3, l=0.45)
    block.device("m2", "pmos_hv", d="d", g="g", s="s", b="b", w=0.3, l=0.4)


def test_size_checked_when_bound_later():
    block = Block("small", ports="d g s b")
    block.device("m1", "pmos_hv", d="d", g="g", s="s", b="b", w=5, l=0.45)
    with pytest.raises(kits.KitError, match="device m1 has L = 0.45 um"):
        block.check("sky130A")


def test_off_grid_size():
    block = Block("small", ports="d g s b", kit="sky130A")
    with pytest.raises(kits.KitError, match="off the 5 nm grid"):
        block.device("m1", "nmos_hv", d="d", g="g", s="s", b="b", w=5.002, l=1)


def test_bad_multiplicity():
    block = pair()
    with pytest.raises(DescriptionError, match="multiplicity 0"):
        block.device("mc", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=5, l=1, m=0)


def test_nokit():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        pair().check("nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        Block("x", ports="a", kit="nokit")


def test_description_file():
    block = from_toml(f"{CASES}/pair_ok.toml", kit="sky130A")
    assert list(block.devices) == ["ma", "mb"]
    assert block.matches[0].devices == ["ma", "mb"]


def test_garbled_description_file():
    with pytest.raises(DescriptionError, match="not a readable description"):
        from_toml(f"{CASES}/garbled.toml")


def test_missing_description_file():
    with pytest.raises(DescriptionError, match="no such description file"):
        from_toml(f"{CASES}/absent.toml")


def test_resistor_and_capacitor_pins():
    block = Block("passives", ports="a b c vss")
    block.device("r1", "res_poly", r0="a", r1="b", b="vss", w=0.69, l=20)
    block.device("c1", "cap_mim", top="b", bottom="c", w=10, l=10, m=2)
    block.check("sky130A")
    assert block.devices["r1"].nets == {"r0": "a", "r1": "b", "b": "vss"}
    assert block.devices["c1"].nets == {"top": "b", "bottom": "c"}


def test_pin_that_the_kind_lacks():
    block = Block("passives", ports="a b vss")
    with pytest.raises(DescriptionError, match="device c1 names pin d, which a cap_mim does not have"):
        block.device("c1", "cap_mim", top="a", bottom="b", d="vss", w=10, l=10)


def test_resistor_width_is_fixed_by_the_model():
    block = Block("passives", ports="a b vss")
    block.device("r1", "res_poly", r0="a", r1="b", b="vss", w=1.41, l=20)
    with pytest.raises(kits.KitError, match="r1 has W = 1.41 um, but .* is 0.69 um wide"):
        block.check("sky130A")


@pytest.mark.parametrize("kind, w, l, text", [
    ("cap_mim", 1.995, 10, "W = 1.995 um, under"),
    ("cap_mim", 10, 1.995, "L = 1.995 um, under"),
    ("res_poly", 0.69, 0.495, "L = 0.495 um, under")])
def test_passive_just_under_its_minimum(kind, w, l, text):
    block = Block("small", ports="a b vss", kit="sky130A")
    pins = {"r0": "a", "r1": "b", "b": "vss"} if kind == "res_poly" else {"top": "a", "bottom": "b"}
    with pytest.raises(kits.KitError, match=f"device x1 has {text}"):
        block.device("x1", kind, w=w, l=l, **pins)


def test_isolated_device_has_a_group_of_its_own():
    block = pair()
    block.device("mc", "nmos_hv", d="da", g="da", s="vss", b="vss", w=5, l=4, m=2)
    block.match("ma", "mb")
    group = block.isolate("mc", dummies=1, ring="ptap")
    assert group.devices == ["mc"] and group.pattern == "alone"
    assert block.groups() == block.matches + [group]


@pytest.mark.parametrize("name, dummies, ring, message", [
    ("mz", 1, "ptap", "names device mz, which is not described"),
    ("ma", 1, "ptap", "device ma is in two groups"),
    ("mc", 0, "ptap", "at least one dummy unit"),
    ("mc", 1, "nwell", "unknown ring 'nwell'"),
])
def test_isolated_device_errors(name, dummies, ring, message):
    block = pair()
    block.device("mc", "nmos_hv", d="da", g="da", s="vss", b="vss", w=5, l=4, m=2)
    block.match("ma", "mb")
    with pytest.raises(DescriptionError, match=message):
        block.isolate(name, dummies=dummies, ring=ring)


def test_isolated_device_from_file(tmp_path):
    text = open(f"{CASES}/pair_ok.toml").read()
    text += '\n[[device]]\nname = "mc"\nkind = "nmos_hv"\nd = "da"\ng = "da"\ns = "vss"\nb = "vss"\n' \
            'w = 5\nl = 4\nm = 2\n\n[[isolate]]\ndevice = "mc"\ndummies = 1\nring = "ptap"\n'
    path = tmp_path / "isolated.toml"
    path.write_text(text)
    block = from_toml(str(path))
    assert [group.devices for group in block.groups()] == [["ma", "mb"], ["mc"]]


def test_shared_ring_group_from_file(tmp_path):
    text = open(f"{CASES}/pair_ok.toml").read()
    for name, length in (("mc", 4), ("md", 0.5)):
        text += (f'\n[[device]]\nname = "{name}"\nkind = "nmos_hv"\nd = "da"\ng = "da"\ns = "vss"\n'
                 f'b = "vss"\nw = 5\nl = {length}\nm = 2\n')
    text += '\n[[group]]\ndevices = ["mc", "md"]\nring = "ptap"\nname = "bias"\n'
    path = tmp_path / "group.toml"
    path.write_text(text)
    block = from_toml(str(path))
    assert [(group.name, group.pattern) for group in block.groups()] == [("ma_mb", "common_centroid"),
                                                                          ("bias", "none")]
    assert block.matches == block.groups()[:1]
