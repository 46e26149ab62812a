"""The common-mode loop margin, read from the loop gain and from a step on VCM."""

import math
import os
import re
import sys
from pathlib import Path

import pytest

from titlay import bench, netlist
from titlay.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CMLOOP = ROOT / "benches" / "fda" / "cmloop.sp"
CMSTEP = ROOT / "tests" / "cases" / "fda_cmstep.sp"
STANDIN = ROOT / "tests" / "cases" / "fda_standin_cmloop.sp"
SIZES = ROOT / "blocks" / "fda" / "sizes_sky130A.toml"
FIRST_SIZES = ROOT / "tests" / "cases" / "fda_sizes_first.toml"
LIBRARY = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
TT = [f'.lib "{LIBRARY}" tt']

sys.path.insert(0, str(ROOT / "blocks" / "fda"))
import description  # noqa: E402
import sizing  # noqa: E402


# hand calculations

def damping_from_margin(pm_deg):
    """Damping of the closed loop of T = A0 / ((1 + s/p1) (1 + s/p2)) with A0 >> 1.

    Near the crossing T is A0 p1 p2 / (s (s + p2)), so the closed loop has
    wn^2 = A0 p1 p2 and 2 zeta wn = p2. At the crossing wc, p2 = wc tan(pm)
    and wn^2 = wc^2 / cos(pm), which gives zeta = sin(pm) / (2 sqrt(cos(pm))).
    """
    if pm_deg <= 0:
        raise ValueError(f"a margin of {pm_deg} deg leaves no stable closed loop")
    if pm_deg >= 90:
        return math.inf
    pm = math.radians(pm_deg)
    return math.sin(pm) / (2 * math.sqrt(math.cos(pm)))


def overshoot_from_margin(pm_deg):
    zeta = damping_from_margin(pm_deg)
    if zeta >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def margin_from_overshoot(overshoot_pct):
    """Inverse of overshoot_from_margin. No overshoot gives the margin at zeta = 1."""
    if overshoot_pct <= 0:
        zeta = 1.0
    else:
        log = math.log(overshoot_pct / 100)
        zeta = -log / math.sqrt(math.pi ** 2 + log * log)

    # wc / wn of the same loop, then tan(pm) = p2 / wc = 2 zeta wn / wc
    crossing = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta * zeta)
    return math.degrees(math.atan(2 * zeta / crossing))


def test_step_deck_wiring():
    text = CMSTEP.read_text()
    lines = text.splitlines()
    assert lines[0] and not lines[0].startswith(("*", "."))
    assert "Xdut vdd 0 inp inm outp outm vcm cmsp cmsm ibias fda" in lines
    assert {"Cloadp outp 0 2p", "Cloadm outm 0 2p", "Ibias vdd ibias 20u"} <= set(lines)
    assert {"Vdd vdd 0 {vdd}", "set num_threads=1"} <= set(lines)
    assert not re.search(r"(?im)^\.(lib|include|inc|temp)\b", text)


def test_textbook_point():
    assert damping_from_margin(45) == pytest.approx(0.420, abs=0.001)
    assert overshoot_from_margin(45) == pytest.approx(23.3, abs=0.1)
    assert margin_from_overshoot(overshoot_from_margin(45)) == pytest.approx(45)
    assert margin_from_overshoot(0) == pytest.approx(76.35, abs=0.01)


# stand-ins

# Two-pole stand-in with a 40 MHz gain-bandwidth. A sense pole far out and a
# small ro leave the VCM step with T / (1 + T) alone.
GBW = 40e6
A0 = 1000

# The stand-ins follow the two-pole relation to 0.1 point of overshoot. One
# point is about 1 deg of margin near 45 deg, and the closest factor of 2
# (60 deg doubled, which gives no overshoot) is 8.9 points away.
OVERSHOOT_TOLERANCE = 1.0


def run_standin(deck, pm_deg, sign=1):
    pm = math.radians(pm_deg)
    values = {"a0": A0, "p1": GBW / A0, "p2": GBW * math.sin(pm) * math.tan(pm),
              "f0": 1e15, "p3": 10e9, "ro": 1, "sign": sign, "fn": 1e15, "rn": 1}
    header = [f".param standin_{name}={value!r}" for name, value in values.items()]
    return bench.run(deck, [STANDIN], header)


def agrees(overshoot_pct, pm_deg):
    return abs(overshoot_pct - overshoot_from_margin(pm_deg)) <= OVERSHOOT_TOLERANCE


@pytest.mark.parametrize("target", [30, 45, 60])
def test_standin_step_follows_the_margin(target):
    margin = run_standin(CMLOOP, target)["pm_deg"][0]
    assert margin == pytest.approx(target, abs=0.5)

    step = run_standin(CMSTEP, target)
    assert step["change_mv"][0] == pytest.approx(step["step_mv"][0], rel=0.01)
    assert step["tail_pct"][0] < 0.1

    overshoot = step["overshoot_pct"][0]
    assert agrees(overshoot, margin)
    assert not agrees(overshoot, 2 * margin)
    assert not agrees(overshoot, margin / 2)


def test_standin_with_regenerative_loop():
    assert run_standin(CMLOOP, 45, sign=-1)["pm_deg"][0] < 0
    with pytest.raises(BenchError, match="did not follow VCM"):
        run_standin(CMSTEP, 45, sign=-1)


# the amplifier at tt

# the branch currents of the first sizing: tail, folding sources and their fixed
# part, sinks, error pair's tail
FIRST_CURRENTS = {"TAIL": 400e-6, "FOLD": 300e-6, "FIXED": 50e-6, "SINK": 100e-6, "CM_TAIL": 100e-6}


@pytest.fixture(scope="module", params=[(SIZES, None), (FIRST_SIZES, FIRST_CURRENTS)],
                ids=["committed", "first"])
def amplifier(request, tmp_path_factory):
    """Netlist, sizes, branch currents and cmloop figures of one sizing at tt."""
    sizes_file, currents = request.param
    loaded = description.load_sizes(str(sizes_file))
    path = tmp_path_factory.mktemp("fda") / "fda.spice"
    netlist.write(description.describe(loaded, "sky130A"), "sky130A", str(path))
    sizes = {name: (entry["w"], entry["l"], entry["m"]) for name, entry in loaded["device"].items()}
    return {"path": path, "sizes": sizes, "currents": currents or {},
            "first": currents is not None, "cmloop": bench.run(CMLOOP, [path], TT)}


# Equivalent margin within 0.75 to 1.33 of the cmloop margin, a band narrower
# than a factor of 2 end to end, so a margin doubled or halved from a passing
# pair, or one of the wrong sign, falls outside it.
RATIO_LOW, RATIO_HIGH = 0.75, 1 / 0.75


def test_amplifier_step_follows_the_margin(amplifier):
    margin = amplifier["cmloop"]["pm_deg"][0]
    assert margin > 0
    step = bench.run(CMSTEP, [amplifier["path"]], TT)
    assert step["tail_pct"][0] < 0.1

    # The sense node, not the outputs: the outputs add the sense network's
    # inverse, which lifted a 51 % overshoot to 65 % in the first sizing.
    overshoot = step["sense_overshoot_pct"][0]
    equivalent = margin_from_overshoot(overshoot)
    ratio = equivalent / margin
    detail = f"cmloop {margin:.1f} deg, step {overshoot:.1f} % or {equivalent:.1f} deg"
    assert ratio <= RATIO_HIGH, detail

    # a step without overshoot only bounds the equivalent margin from below
    if overshoot > 0:
        assert ratio >= RATIO_LOW, detail


# The first sizing put the cmd pole at the crossing, where leaving it out of
# the prediction moves the margin by about 50 deg. The prediction leaves out
# the input pair's own common-mode path and the bias nodes, which read about
# 10 deg of extra lag in the first sizing.
def test_predicted_loop_matches_simulation(amplifier, monkeypatch):
    for name, current in amplifier["currents"].items():
        monkeypatch.setattr(sizing, name, current)
    predicted = sizing.predict_cm(amplifier["sizes"], "tt")
    simulated = amplifier["cmloop"]
    ratio = simulated["ugf_mhz"][0] / predicted["ugf_mhz"]
    assert 1 / 1.6 <= ratio <= 1.6, (simulated, predicted)
    assert abs(simulated["pm_deg"][0] - predicted["pm_deg"]) <= 12, (simulated, predicted)

    # With the cascode bias lines bypassed the committed sizes leave the
    # prediction little to miss (0.8 deg at tt on the sizes of 08b01bf).
    if not amplifier["first"]:
        assert abs(simulated["pm_deg"][0] - predicted["pm_deg"]) <= 4, (simulated, predicted)

    # the same prediction without the cmd pole must miss the first sizing
    if amplifier["first"]:
        lag = math.degrees(math.atan(predicted["ugf_mhz"] / predicted["cmd_pole_mhz"]))
        assert abs(simulated["pm_deg"][0] - (predicted["pm_deg"] + lag)) > 12
