"""The fda benches on behavioural stand-ins whose figures come from hand calculations."""

import cmath
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from titlay import bench
from titlay.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "fda"
CASES = ROOT / "tests" / "cases"
LIMITS = tomllib.loads((ROOT / "signoff" / "fda_sky130.limits.toml").read_text())
SIGNOFF = tomllib.loads((ROOT / "signoff" / "fda_sky130.toml").read_text())

# our own bound on the output common mode after start-up
CM_ERROR_MAX_MV = 100

# bench conditions that the hand calculations use
LOAD = 2e-12
IBIAS_MA = 0.02
RAMP = 5e-6
RAMP_END = 20e-6

DECKS = ("loop", "step", "offset", "supply", "startup", "cmloop")


def run(deck, standin, vdd=3.3, temp=27, **params):
    header = [f".param standin_{name}={value!r}" for name, value in params.items()]
    return bench.run(BENCHES / f"{deck}.sp", [CASES / f"fda_standin_{standin}.sp"], header,
                     vdd=vdd, temp=temp)


def bounds(figure):
    if figure == "startup.cm_error_mv":
        return -math.inf, CM_ERROR_MAX_MV
    row = next(row for row in LIMITS["spec"] if row["figure"] == figure)
    return row.get("min", -math.inf), row.get("max", math.inf)


def passes(figure, values):
    low, high = bounds(figure)
    return all(low <= value <= high for value in values)


def spec(name):
    return next(row for row in LIMITS["spec"] + SIGNOFF["spec"] if row["name"] == name)


def corner(name):
    return next(entry for entry in LIMITS["corner"] if entry["name"] == name)


def holds(name, deck, figures):
    """Whether the row holds on one deck's figures, which it never does on a missing figure."""
    row = spec(name)
    assert row["figure"].startswith(f"{deck}.")
    values = figures.get(row["figure"].split(".", 1)[1], [])
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return bool(values) and all(low <= value <= high for value in values)


# hand calculations

def two_pole(gm, r1, c1, ro, rin):
    """DC gain in dB, UGF in MHz and phase margin in degrees of the two-pole stand-in.

    In differential mode each output has ro from its driver, the 2 pF load and
    half of rin to the virtual ground, so the loop gain is
    gm r1 k / ((1 + s r1 c1) (1 + s rp CL)) with k = (rin/2) / (ro + rin/2)
    and rp = ro || rin/2.
    """
    half = rin / 2
    k = half / (ro + half)
    rp = ro * half / (ro + half)
    a0 = gm * r1 * k
    w1, w2 = 1 / (r1 * c1), 1 / (rp * LOAD)

    # |T(jw)| = 1 is a quadratic in w squared
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - a0 ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(w / w1) + math.atan(w / w2))
    return {"dc_gain_db": 20 * math.log10(a0), "ugf_mhz": w / (2 * math.pi) / 1e6, "pm_deg": pm}


def cm_loop_gain(f, a0, p1, p2, f0, p3, ro, sign, fn, rn):
    """Common-mode loop gain of the cmloop stand-in at f in Hz.

    The sense node sits behind 200 kOhm from each output with the capacitor
    that makes p3, so in the common mode it sees 100 kOhm against that
    capacitor. Each output has ro from its driver, the 2 pF load and one
    200 kOhm arm into the sense node. The pole at p2 is 1 kOhm and its
    inductor into a capacitor that resonates at f0, and the node also has
    the notch's series resonator (2 kOhm at fn, rn of loss) to vss.
    """
    s = 2j * math.pi * f
    arm = 200e3
    sense_c = 1 / (2 * math.pi * 100e3 * p3)
    sense = 1 / (1 + s * (sense_c / 2) * arm)
    output = (1 / ro) / (1 / ro + s * LOAD + (1 - sense) / arm)
    pole_c = 1 / (2 * math.pi * 1e3 * p2)
    pole_l = 1 / ((2 * math.pi * f0) ** 2 * pole_c)
    notch = rn + s * 2e3 / (2 * math.pi * fn) + 1 / (s / (2 * math.pi * 2e3 * fn))
    second = 1 + (1e3 + s * pole_l) * (s * pole_c + 1 / notch)
    error = a0 / ((1 + s / (2 * math.pi * p1)) * second)
    return sign * error * output * sense


def follow(gain):
    """(f in Hz, T, phase in degrees) from 1 Hz to 10 GHz in 2000 steps a decade.

    The phase is followed continuously from 1 Hz, and a start near +180
    degrees counts as 180 degrees of lag, as the cmloop bench reads it. The
    differential stand-in's loop gain is positive at DC, so it never starts
    there.
    """
    steps = 20000
    frequency = 1.0
    value = gain(frequency)
    phase = math.degrees(cmath.phase(value))
    if phase > 90:
        phase -= 360
    yield frequency, value, phase
    for k in range(1, steps + 1):
        frequency = 10 ** (10 * k / steps)
        now = gain(frequency)
        phase += math.degrees(cmath.phase(now / value))
        value = now
        yield frequency, value, phase


def unity_falls(gain):
    """(MHz, margin in degrees) of every fall of |T| through 0 dB.

    Each fall is found by bisection between the two steps around it, and its
    margin is 180 degrees plus the phase followed continuously up to it.
    """
    falls = []
    points = follow(gain)
    low, low_value, low_phase = next(points)
    for high, high_value, high_phase in points:
        if abs(low_value) >= 1 > abs(high_value):
            fall_hz = bisect(low, high, lambda frequency: abs(gain(frequency)) >= 1)
            phase = low_phase + math.degrees(cmath.phase(gain(fall_hz) / low_value))
            falls.append((fall_hz / 1e6, 180 + phase))
        low, low_value, low_phase = high, high_value, high_phase
    return falls


def cm_loop_falls(**values):
    return unity_falls(lambda frequency: cm_loop_gain(frequency, **values))


def bisect(low, high, below):
    """Frequency between low and high in Hz where below(f) turns false, halving log f."""
    for _ in range(50):
        middle = math.sqrt(low * high)
        if below(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_passes(gain):
    """First fall of |T| through 0 dB, and every pass of its phase through a line.

    The lines are -180 degrees and every further multiple of 360 degrees,
    passed in either direction. A pass is (MHz, margin in dB, line in
    degrees), its margin being the distance of |T| under 0 dB there. Each
    fall and pass is found by bisection between the two steps around it, so
    its frequency and |T| are exact, where the bench interpolates within its
    own steps of 1.2 % in frequency.
    """
    first_hz = None
    passes = []
    points = follow(gain)
    low, low_value, low_phase = next(points)
    for high, high_value, high_phase in points:
        if first_hz is None and abs(low_value) >= 1 > abs(high_value):
            first_hz = bisect(low, high, lambda frequency: abs(gain(frequency)) >= 1)

        zones = [math.floor((phase + 180) / 360) for phase in (low_phase, high_phase)]
        if zones[0] != zones[1]:
            line = 360 * max(zones) - 180
            side = low_phase > line
            pass_hz = bisect(low, high, lambda frequency: side == (
                low_phase + math.degrees(cmath.phase(gain(frequency) / low_value)) > line))
            passes.append((pass_hz / 1e6, -20 * math.log10(abs(gain(pass_hz))), line))
        low, low_value, low_phase = high, high_value, high_phase
    return first_hz / 1e6, passes


def gain_margins(gain):
    """The passes above the first fall of |T| through 0 dB, which the benches read."""
    first_mhz, passes = phase_passes(gain)
    return [entry for entry in passes if entry[0] >= first_mhz]


def loop_gain(f, gm, r1, c1, ro, rin, p3, fn, rn, f0, q, shift):
    """Differential loop gain of the two-pole stand-in at f in Hz.

    It is the loop gain of two_pole() times the three buffered sections, a
    real pole at p3, the notch (a series resonator of 1 kOhm characteristic
    impedance and rn of loss, behind 1 kOhm) and the resonance
    1 / (1 + s/(w0 q) + (s/w0)^2). The shift moves the common mode alone.
    """
    s = 2j * math.pi * f
    half = rin / 2
    k = half / (ro + half)
    rp = ro * half / (ro + half)
    two_poles = gm * r1 * k / ((1 + s * r1 * c1) * (1 + s * rp * LOAD))
    third = 1 / (1 + s / (2 * math.pi * p3))
    resonator = rn + s * 1e3 / (2 * math.pi * fn) + 2 * math.pi * 1e3 * fn / s
    notch = resonator / (1e3 + resonator)
    w0 = 2 * math.pi * f0
    resonance = 1 / (1 + s / (w0 * q) + (s / w0) ** 2)
    return two_poles * third * notch * resonance


def cm_loop(**values):
    """DC gain in dB, UGF in MHz and phase margin in degrees of the cmloop stand-in.

    The stand-in without a resonance has real poles and no zero, so its |T|
    falls through 0 dB once.
    """
    falls = cm_loop_falls(**values)
    assert len(falls) == 1, falls
    (ugf_mhz, pm_deg), = falls
    return {"dc_gain_db": 20 * math.log10(abs(cm_loop_gain(1.0, **values))), "ugf_mhz": ugf_mhz,
            "pm_deg": pm_deg}


def settling_ns(gm, c1, current):
    """0.1 % settling of a 2 V step of the slewing stand-in.

    It slews at current / c1 until the error is down to current / gm, and
    the error then decays with c1 / gm to 2 mV.
    """
    linear = current / gm
    return 1e9 * ((2 - linear) * c1 / current + c1 / gm * math.log(linear / 2e-3))


def lagging_cm_error_mv(vdd, lag):
    """Common-mode error at the end of the ramp bench for a first-order lag."""
    slope = vdd / 2 / RAMP
    at_ramp_end = slope * lag * (1 - math.exp(-RAMP / lag))
    return 1000 * at_ramp_end * math.exp(-(RAMP_END - RAMP) / lag)


# the decks themselves

@pytest.mark.parametrize("deck", DECKS)
def test_deck_wiring(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    lines = text.splitlines()
    assert lines[0] and not lines[0].startswith(("*", "."))
    assert "Xdut vdd 0 inp inm outp outm vcm cmsp cmsm ibias fda" in lines
    assert {"Cloadp outp 0 2p", "Cloadm outm 0 2p"} <= set(lines)
    assert re.search(r"(?m)^Vdd vdd 0 (dc )?\{vdd\}", text)
    assert re.search(r"(?m)^Vcm vcm 0 (dc )?\{vdd/2\}", text)
    assert re.search(r"(?m)^Ibias vdd ibias (dc )?20u", text)
    assert "set num_threads=1" in lines
    assert not re.search(r"(?im)^\.(lib|include|inc|temp)\b", text)

    # signoff cuts a line at ' ;' or ' $ ', and draws no sample in a deck
    assert not re.search(r"\s(;|\$\s)", text)
    assert not re.search(r"(?im)^\s*(setseed|mc_source)\b", text)


def test_startup_deck_holds_every_node_at_zero_first():
    # the stand-ins can't show it, because ngspice's own first guess for
    # behavioural elements is already zero
    assert ".nodeset all=0" in (BENCHES / "startup.sp").read_text().splitlines()


# loop

LOOP = {"gm": 1e-3, "r1": 12.5e6, "c1": 1.414e-12, "ro": 500, "rin": 4e3}

# the twopole stand-in's further sections out of the way, and no common-mode shift
PLAIN = {"p3": 1e15, "fn": 1e15, "rn": 1, "f0": 1e15, "q": 1, "shift": 0}


def check_loop(figures, expected):
    assert figures["crossings"] == [1]
    assert figures["dc_gain_db"] == [pytest.approx(expected["dc_gain_db"], abs=0.05)]
    assert figures["ugf_mhz"] == [pytest.approx(expected["ugf_mhz"], rel=0.005)]
    assert figures["pm_deg"] == [pytest.approx(expected["pm_deg"], abs=0.25)]
    assert figures["pm_mhz"] == figures["ugf_mhz"]


def test_loop_of_two_pole_standin():
    # rin loads the outputs, so a probe that injected voltage alone would read
    # about 82 dB and 98 MHz here
    expected = two_pole(**LOOP)
    assert expected["dc_gain_db"] == pytest.approx(80)
    assert expected["ugf_mhz"] == pytest.approx(83.09, abs=0.01)
    assert expected["pm_deg"] == pytest.approx(67.34, abs=0.01)
    figures = run("loop", "twopole", **LOOP, **PLAIN)
    check_loop(figures, expected)
    assert all(passes(f"loop.{name}", figures[name]) for name in expected)


def test_loop_with_a_path_across_the_probe():
    # The feedback wires short the bypass in the closed loop, so the loop gain
    # is that of the plain two-pole stand-in. A probe formula that keeps only
    # part of the two runs reads about 70 dB and 43 MHz here.
    figures = run("loop", "bypass", **LOOP, bypass=500)
    check_loop(figures, two_pole(**LOOP))


@pytest.mark.parametrize("changes, figure, target, fails", [
    ({"r1": 3.523e6}, "dc_gain_db", 69, True),
    ({"r1": 4.435e6}, "dc_gain_db", 71, False),
    ({"c1": 2.523e-12}, "ugf_mhz", 49, True),
    ({"c1": 2.418e-12}, "ugf_mhz", 51, False),
    ({"c1": 7.124e-13}, "pm_deg", 54, True),
    ({"c1": 7.864e-13}, "pm_deg", 56, False),
])
def test_loop_at_its_limits(changes, figure, target, fails):
    values = LOOP | changes
    expected = two_pole(**values)
    assert expected[figure] == pytest.approx(target, abs=0.01)
    figures = run("loop", "twopole", **values, **PLAIN)
    check_loop(figures, expected)
    failing = {name for name in expected if not passes(f"loop.{name}", figures[name])}
    assert failing == ({figure} if fails else set())


# margin over every fall of the loop

def loop_falls(values):
    return unity_falls(lambda frequency: loop_gain(frequency, **values))


def check_falls(figures, falls):
    # The bench interpolates within its steps of 1.2 % in frequency, which
    # puts it within 0.1 deg and 0.06 % of the hand figures on these cases.
    # The tolerance also keeps the cases 0.5 deg either side of a row on
    # their own side.
    least_mhz, least_deg = min(falls, key=lambda fall: fall[1])
    assert figures["crossings"] == [len(falls)]
    assert figures["ugf_mhz"] == [pytest.approx(falls[0][0], rel=0.005)]
    assert figures["pm_deg"] == [pytest.approx(least_deg, abs=0.25)]
    assert figures["pm_mhz"] == [pytest.approx(least_mhz, rel=0.005)]


# Worse second: the resonance of test_loop_gain_margin lifts |T| above 0 dB
# again past the first fall, and |T| falls a second time with the phase
# past -180 deg. Worse first: the notch's lag below its centre takes |T|
# under 0 dB, and |T| rises past the notch to fall again with its lead.
@pytest.mark.parametrize("changes, hand, least", [
    ({"f0": 250e6, "q": 8}, [(94.79, 61.36), (267.97, -101.43)], 1),
    ({"fn": 20e6, "rn": 50}, [(18.02, 19.56), (80.43, 82.79)], 0),
], ids=["worse_second", "worse_first"])
def test_loop_takes_the_least_margin_of_two_falls(changes, hand, least):
    values = LOOP | PLAIN | changes
    falls = loop_falls(values)
    assert falls == [pytest.approx(fall, abs=0.01) for fall in hand]
    assert falls[least][1] < falls[1 - least][1]
    figures = run("loop", "twopole", **values)
    check_falls(figures, falls)


# The notch just under the first fall dips |T| 0.8 dB below 0 dB near its
# centre, where its phase is still small, and |T| rises 12 dB above 0 dB past
# it before it falls again near 436 MHz with the second pole's lag. A third
# pole far above the second fall moves that fall's margin, and the first
# one's by under 0.7 deg.
NOTCHED = {"fn": 55e6, "rn": 100, "c1": 0.4e-12, "gm": 1.5e-3, "ro": 150}


@pytest.mark.parametrize("p3, target, fails", [(5.62e9, 55.5, False), (4.54e9, 54.5, True)])
def test_loop_margin_at_its_limit_on_the_second_fall(p3, target, fails):
    values = LOOP | PLAIN | NOTCHED | {"p3": p3}
    falls = loop_falls(values)
    assert len(falls) == 2
    (first_mhz, first_deg), (second_mhz, second_deg) = falls
    assert first_mhz == pytest.approx(53.93, abs=0.01) and first_deg > target + 9
    assert second_mhz == pytest.approx(435.4, abs=0.5)
    assert second_deg == pytest.approx(target, abs=0.01)

    figures = run("loop", "twopole", **values)
    check_falls(figures, falls)
    assert spec("phase_margin")["figure"] == "loop.pm_deg"
    assert holds("phase_margin", "loop", figures) is not fails
    failing = {name for name in ("dc_gain_db", "ugf_mhz", "pm_deg")
               if not passes(f"loop.{name}", figures[name])}
    assert failing == ({"pm_deg"} if fails else set())


# under 0 dB from 1 Hz, and still above 0 dB at the sweep's 10 GHz
@pytest.mark.parametrize("gm, above", [(5e-8, False), (1e3, True)], ids=["below", "above"])
def test_loop_without_a_fall(gm, above):
    values = LOOP | PLAIN | {"gm": gm}
    assert all((abs(value) >= 1) is above for _, value, _ in follow(
        lambda frequency: loop_gain(frequency, **values)))
    with pytest.raises(BenchError, match="never falls through 0 dB"):
        run("loop", "twopole", **values)


# gain margin and output common mode of the loop

def check_gain_margin(figures, margins):
    # Within each step of 1.2 % in frequency the bench interpolates the phase
    # and |T| in dB linearly, which puts it within 0.01 dB and 0.02 % of the
    # exact figure on these stand-ins. Under 0.1 dB, the tolerance also keeps
    # the cases 0.1 dB either side of a row on their own side.
    mhz, db, _ = min(margins, key=lambda entry: entry[1])
    assert figures["gm_falls"] == [len(margins)]
    assert figures["gm_db"] == [pytest.approx(db, abs=0.05)]
    assert figures["gm_mhz"] == [pytest.approx(mhz, rel=0.005)]


def loop_margins(values):
    return gain_margins(lambda frequency: loop_gain(frequency, **values))


# The resonance lifts |T| above 0 dB again where the phase passes -180 deg,
# so that margin is negative.
@pytest.mark.parametrize("changes, hand", [
    ({"p3": 100e6}, (141.06, 10.42, -180)),
    ({"f0": 250e6, "q": 8}, (232.41, -2.98, -180)),
], ids=["third_pole", "resonance"])
def test_loop_gain_margin(changes, hand):
    values = LOOP | PLAIN | changes
    margins = loop_margins(values)
    assert margins == [pytest.approx(hand, abs=0.01)]
    check_gain_margin(run("loop", "twopole", **values), margins)


# The third pole sets the phase, and gm moves |T| alone.
@pytest.mark.parametrize("gm, target, fails", [(1.645e-3, 6.1, False), (1.683e-3, 5.9, True)])
def test_loop_gain_margin_at_its_limit(gm, target, fails):
    values = LOOP | PLAIN | {"gm": gm, "p3": 100e6}
    margins = loop_margins(values)
    assert len(margins) == 1
    assert margins[0][1] == pytest.approx(target, abs=0.01)
    figures = run("loop", "twopole", **values)
    check_gain_margin(figures, margins)
    assert spec("gain_margin")["figure"] == "loop.gm_db"
    assert holds("gain_margin", "loop", figures) is not fails


# Worse first: the notch's lag below its centre takes the two-pole loop
# through -180 deg where it cuts |T| by 3.7 dB, and its lead brings the phase
# back where it cuts |T| by 13.9 dB. Worse second: with the third pole and
# twice the gm the phase is already under -180 deg at the crossing, which
# leaves one pass below it. The notch's lead brings the phase back where it
# cuts |T| by 20.8 dB, and the phase falls again where it cuts |T| by 2 dB.
@pytest.mark.parametrize("changes, hand, below", [
    ({"fn": 400e6, "rn": 200}, [(247.00, 16.51), (373.34, 32.83)], 0),
    ({"gm": 2e-3, "p3": 100e6, "fn": 140e6, "rn": 100}, [(139.94, 25.09), (271.90, 19.40)], 1),
], ids=["worse_first", "worse_second"])
def test_loop_takes_the_least_gain_margin(changes, hand, below):
    values = LOOP | PLAIN | changes
    first_mhz, passes = phase_passes(lambda frequency: loop_gain(frequency, **values))
    margins = loop_margins(values)
    assert [entry[:2] for entry in margins] == [pytest.approx(pair, abs=0.01) for pair in hand]
    assert len(passes) == len(margins) + below
    figures = run("loop", "twopole", **values)
    assert figures["ugf_mhz"] == [pytest.approx(first_mhz, rel=0.005)]
    check_gain_margin(figures, margins)


def test_loop_without_a_gain_margin():
    # the phase of the plain two-pole stand-in only tends to -180 deg
    values = LOOP | PLAIN
    assert phase_passes(lambda frequency: loop_gain(frequency, **values))[1] == []
    figures = run("loop", "twopole", **values)
    assert figures["gm_falls"] == [0]
    assert "gm_db" not in figures and "gm_mhz" not in figures
    assert not holds("gain_margin", "loop", figures)


# Hand calculation: the drivers sit either side of VCM + shift, and the loads,
# Rin and the feedback paths carry no common-mode current at DC, so the
# output common mode is VCM + shift.
@pytest.mark.parametrize("shift_mv, fails", [(20.1, True), (-20.1, True), (19.9, False), (-19.9, False)])
def test_loop_output_common_mode(shift_mv, fails):
    figures = run("loop", "twopole", **LOOP | PLAIN | {"shift": shift_mv / 1000})
    assert figures["vocm_mv"] == [pytest.approx(shift_mv, abs=1e-3)]
    assert spec("output_cm")["figure"] == "loop.vocm_mv"
    assert holds("output_cm", "loop", figures) is not fails


@pytest.mark.parametrize("name", PLAIN)
def test_loop_standin_without_one_parameter(name):
    values = LOOP | PLAIN
    del values[name]
    with pytest.raises(BenchError, match="(?i)undefined parameter"):
        run("loop", "twopole", **values)


# common-mode loop

CMLOOP = {"a0": 1000, "p1": 1e5, "p2": 200e6, "f0": 1e15, "p3": 1e9, "ro": 100, "sign": 1,
          "fn": 1e15, "rn": 1}


def check_cmloop(figures, expected):
    assert figures["crossings"] == [1]
    assert figures["dc_gain_db"] == [pytest.approx(expected["dc_gain_db"], abs=0.05)]
    assert figures["ugf_mhz"] == [pytest.approx(expected["ugf_mhz"], rel=0.005)]
    assert figures["pm_deg"] == [pytest.approx(expected["pm_deg"], abs=0.25)]


def test_cmloop_hand_calculation():
    assert cm_loop(**CMLOOP | {"p2": 50e6, "ro": 1000}) == pytest.approx(
        {"dc_gain_db": 60, "ugf_mhz": 55.13, "pm_deg": 4.43}, abs=0.01)
    assert cm_loop(**CMLOOP | {"p2": 30e6, "p3": 40e6, "ro": 1000}) == pytest.approx(
        {"dc_gain_db": 60, "ugf_mhz": 39.04, "pm_deg": -32.80}, abs=0.01)
    assert cm_loop(**CMLOOP | {"p2": 50e6, "ro": 1000, "sign": -1}) == pytest.approx(
        {"dc_gain_db": 60, "ugf_mhz": 55.13, "pm_deg": -175.57}, abs=0.01)


@pytest.mark.parametrize("row, p2, target, fails", [
    ("cmloop_margin", 115.4e6, 44.5, True),
    ("cmloop_margin", 122.0e6, 45.5, False),
    ("cmfb_phase_margin", 280.6e6, 59.5, True),
    ("cmfb_phase_margin", 300.9e6, 60.5, False),
])
def test_cmloop_at_its_limits(row, p2, target, fails):
    values = CMLOOP | {"p2": p2}
    expected = cm_loop(**values)
    assert expected["pm_deg"] == pytest.approx(target, abs=0.01)
    figures = run("cmloop", "cmloop", **values)
    check_cmloop(figures, expected)
    assert spec(row)["figure"] == "cmloop.pm_deg"
    assert (figures["pm_deg"][0] >= spec(row)["min"]) is not fails


# a third pole near the crossing, and a loop whose phase starts near +180
# degrees, which must read as lag and not as lead
@pytest.mark.parametrize("changes, hand_deg", [
    ({"p2": 50e6, "p3": 26e6}, -10.02),
    ({"sign": -1}, -125.84),
], ids=["three_poles", "regenerative"])
def test_cmloop_negative_margin(changes, hand_deg):
    values = CMLOOP | changes
    expected = cm_loop(**values)
    assert expected["pm_deg"] == pytest.approx(hand_deg, abs=0.01)
    figures = run("cmloop", "cmloop", **values)
    check_cmloop(figures, expected)
    assert figures["pm_deg"][0] < 0


def test_cmloop_takes_the_least_margin_of_two_falls():
    # A resonance at 400 MHz with a Q of 8 lifts |T| above 0 dB again after
    # the first fall near 106 MHz, and the second fall has the less margin.
    values = CMLOOP | {"p2": 3.2e9, "f0": 400e6}
    falls = cm_loop_falls(**values)
    assert len(falls) == 2
    (first_mhz, first_deg), (second_mhz, second_deg) = falls
    assert first_mhz == pytest.approx(106, abs=2) and first_deg > 60
    assert second_mhz > 400 and second_deg < 0
    figures = run("cmloop", "cmloop", **values)
    assert figures["crossings"] == [2]
    assert figures["pm_deg"] == [pytest.approx(second_deg, abs=0.25)]
    assert figures["ugf_mhz"] == [pytest.approx(second_mhz, rel=0.01)]


def test_cmloop_takes_the_least_margin_when_the_first_fall_is_worse():
    # A notch at 20 MHz takes |T| under 0 dB with little margin, and |T|
    # rises again past it to fall a second time near 93 MHz with more.
    values = CMLOOP | {"fn": 20e6, "rn": 50}
    falls = cm_loop_falls(**values)
    assert len(falls) == 2
    (first_mhz, first_deg), (second_mhz, second_deg) = falls
    assert first_mhz == pytest.approx(19.02, abs=0.01) and first_deg == pytest.approx(22.22, abs=0.01)
    assert second_mhz == pytest.approx(93.19, abs=0.01) and second_deg == pytest.approx(58.60, abs=0.01)
    figures = run("cmloop", "cmloop", **values)
    assert figures["crossings"] == [2]
    assert figures["pm_deg"] == [pytest.approx(first_deg, abs=0.5)]
    assert figures["ugf_mhz"] == [pytest.approx(first_mhz, rel=0.005)]


def test_cmloop_without_gain():
    with pytest.raises(BenchError, match="never falls through 0 dB"):
        run("cmloop", "cmloop", **CMLOOP | {"a0": 0.5})


# gain margin of the common-mode loop

def cm_loop_margins(values):
    return gain_margins(lambda frequency: cm_loop_gain(frequency, **values))


# The resonance lifts |T| above 0 dB again between the two falls, where the
# phase passes -180 deg. The regenerative loop starts at -180 deg and passes
# -540 deg above its resonance.
@pytest.mark.parametrize("changes, falls_mhz, hand", [
    ({}, [90.21], (282.46, 14.63, -180)),
    ({"p2": 3.2e9, "f0": 400e6}, [105.94, 426.29], (375.12, -2.56, -180)),
    ({"p2": 3.2e9, "f0": 400e6, "sign": -1}, [105.94, 426.29], (951.34, 39.60, -540)),
], ids=["four_poles", "resonance", "regenerative"])
def test_cmloop_gain_margin(changes, falls_mhz, hand):
    values = CMLOOP | changes
    assert [fall[0] for fall in cm_loop_falls(**values)] == pytest.approx(falls_mhz, abs=0.01)
    margins = cm_loop_margins(values)
    assert margins == [pytest.approx(hand, abs=0.01)]
    check_gain_margin(run("cmloop", "cmloop", **values), margins)


# The four poles set the phase, and a0 moves |T| alone.
@pytest.mark.parametrize("a0, target, fails", [(2670, 6.1, False), (2733, 5.9, True)])
def test_cmloop_gain_margin_at_its_limit(a0, target, fails):
    values = CMLOOP | {"a0": a0}
    margins = cm_loop_margins(values)
    assert len(margins) == 1
    assert margins[0][1] == pytest.approx(target, abs=0.01)
    figures = run("cmloop", "cmloop", **values)
    assert figures["crossings"] == [1]
    check_gain_margin(figures, margins)
    assert spec("cmloop_gain_margin")["figure"] == "cmloop.gm_db"
    assert holds("cmloop_gain_margin", "cmloop", figures) is not fails


# Worse first: the loop of p1 and the output pole alone, whose phase the
# notch takes through -180 deg where it cuts |T| by 2.3 dB and brings back
# where it cuts |T| by 11.5 dB. Worse second: the three-pole loop of
# test_cmloop_negative_margin, under -180 deg at its crossing, with the notch
# above the crossing. Its lead brings the phase back where it cuts |T| by
# 17.3 dB, and the phase falls again where the notch, now inductive against
# the pole's capacitor, lifts |T| by 3.3 dB.
@pytest.mark.parametrize("changes, hand, below", [
    ({"p2": 1e15, "p3": 1e15, "ro": 500, "fn": 400e6, "rn": 300}, [(278.24, 17.27), (382.89, 31.52)], 0),
    ({"p2": 50e6, "p3": 26e6, "fn": 54e6, "rn": 100}, [(53.55, 22.46), (68.25, 6.95)], 1),
], ids=["worse_first", "worse_second"])
def test_cmloop_takes_the_least_gain_margin(changes, hand, below):
    values = CMLOOP | changes
    passes = phase_passes(lambda frequency: cm_loop_gain(frequency, **values))[1]
    margins = cm_loop_margins(values)
    assert [entry[:2] for entry in margins] == [pytest.approx(pair, abs=0.01) for pair in hand]
    assert len(passes) == len(margins) + below
    figures = run("cmloop", "cmloop", **values)
    assert figures["crossings"] == [1]
    check_gain_margin(figures, margins)


# The loop of p1 and the output pole only tends to -180 deg, and the
# regenerative loop starts at -180 deg and only tends to -540 deg.
@pytest.mark.parametrize("changes", [{"p2": 1e15, "p3": 1e15}, {"sign": -1}],
                         ids=["two_poles", "regenerative"])
def test_cmloop_without_a_gain_margin(changes):
    values = CMLOOP | changes
    assert phase_passes(lambda frequency: cm_loop_gain(frequency, **values))[1] == []
    figures = run("cmloop", "cmloop", **values)
    assert figures["crossings"] == [1]
    assert figures["gm_falls"] == [0]
    assert "gm_db" not in figures and "gm_mhz" not in figures
    assert not holds("cmloop_gain_margin", "cmloop", figures)


# step

SLEW = {"gm": 1e-3, "c1": 4e-12}


@pytest.mark.parametrize("rise, fall", [(200e-6, 300e-6), (300e-6, 200e-6)])
def test_step_keeps_edges_apart(rise, fall):
    hand_rise = settling_ns(current=rise, **SLEW)
    hand_fall = settling_ns(current=fall, **SLEW)
    assert abs(hand_rise - hand_fall) > 10
    figures = run("step", "slew", rise=rise, fall=fall, **SLEW)
    assert figures["settle_rise_ns"] == [pytest.approx(hand_rise, abs=0.1)]
    assert figures["settle_fall_ns"] == [pytest.approx(hand_fall, abs=0.1)]
    assert figures["settle_ns"] == [pytest.approx(hand_rise, abs=0.1),
                                    pytest.approx(hand_fall, abs=0.1)]


@pytest.mark.parametrize("rise, fall, target, fails", [
    (300e-6, 169.3e-6, 61, True),
    (169.3e-6, 300e-6, 61, True),
    (300e-6, 177.6e-6, 59, False),
    (177.6e-6, 300e-6, 59, False),
])
def test_step_at_its_limit(rise, fall, target, fails):
    slower = settling_ns(current=min(rise, fall), **SLEW)
    assert slower == pytest.approx(target, abs=0.02)
    figures = run("step", "slew", rise=rise, fall=fall, **SLEW)
    assert len(figures["settle_ns"]) == 2
    assert max(figures["settle_ns"]) == pytest.approx(slower, abs=0.1)
    assert passes("step.settle_ns", figures["settle_ns"]) is not fails


# offset

@pytest.mark.parametrize("offset_mv", [2, -2])
def test_offset_keeps_its_sign(offset_mv):
    figures = run("offset", "offset", offset=offset_mv / 1000)
    assert figures["offset_mv"] == [pytest.approx(offset_mv, abs=1e-3)]


@pytest.mark.parametrize("offset_mv, fails", [(6.1, True), (-6.1, True), (5.9, False), (-5.9, False)])
def test_offset_at_its_limits(offset_mv, fails):
    figures = run("offset", "offset", offset=offset_mv / 1000)
    assert figures["offset_mv"] == [pytest.approx(offset_mv, abs=1e-3)]
    assert passes("offset.offset_mv", figures["offset_mv"]) is not fails


# supply

@pytest.mark.parametrize("vdd, hand", [(3.3, 1.52), (2.97, 1.37)])
def test_supply_current_of_a_resistor(vdd, hand):
    assert vdd / 2.2 + IBIAS_MA == pytest.approx(hand)
    figures = run("supply", "supply", vdd=vdd, rsupply=2.2e3)
    assert figures["idd_ma"] == [pytest.approx(hand, abs=1e-4)]
    assert figures["vod_mv"] == [pytest.approx(0, abs=1e-3)]


@pytest.mark.parametrize("rsupply, target, fails", [(1089, 3.05, True), (1126, 2.95, False)])
def test_supply_at_its_limit(rsupply, target, fails):
    hand = 3.3 / rsupply * 1000 + IBIAS_MA
    assert hand == pytest.approx(target, abs=0.001)
    figures = run("supply", "supply", rsupply=rsupply)
    assert figures["idd_ma"] == [pytest.approx(hand, abs=1e-4)]
    assert passes("supply.idd_ma", figures["idd_ma"]) is not fails


def test_supply_run_fails_when_railed():
    with pytest.raises(BenchError, match="not in feedback"):
        run("supply", "railed")


@pytest.mark.parametrize("offset_mv", [25, -25])
def test_supply_run_fails_out_of_balance(offset_mv):
    with pytest.raises(BenchError, match="not in feedback"):
        run("supply", "offset", offset=offset_mv / 1000)


@pytest.mark.parametrize("offset_mv", [15, -15])
def test_supply_run_passes_in_balance(offset_mv):
    figures = run("supply", "offset", offset=offset_mv / 1000)
    assert figures["vod_mv"] == [pytest.approx(offset_mv, abs=1e-3)]
    assert figures["idd_ma"] == [pytest.approx(IBIAS_MA, abs=1e-6)]


# startup

STARTUP = {"shift": 0, "stuck": 0, "lag": 1e-9}


@pytest.mark.parametrize("name", ["ss_cold", "fs_cold"])
@pytest.mark.parametrize("changes, hand_mv, fails", [
    ({}, 0, False),
    ({"shift": 0.099}, 99, False),
    ({"shift": 0.101}, 101, True),
    ({"stuck": 1}, None, True),
])
def test_startup(name, changes, hand_mv, fails):
    conditions = corner(name)
    if hand_mv is None:
        hand_mv = 1000 * conditions["vdd"] / 2
    figures = run("startup", "startup", vdd=conditions["vdd"], temp=conditions["temp"],
                  **STARTUP | changes)
    assert figures["cm_error_mv"] == [pytest.approx(hand_mv, abs=0.1)] * 2
    assert passes("startup.cm_error_mv", figures["cm_error_mv"]) is not fails


def test_startup_ramps_from_zero():
    # a common-mode loop far slower than the ramp settles in the operating
    # point but still lags at the end of a ramp that starts from 0 V
    figures = run("startup", "startup", **STARTUP | {"lag": 100e-6})
    hand = lagging_cm_error_mv(3.3, 100e-6)
    assert hand == pytest.approx(1385, abs=1)
    assert figures["cm_error_op_mv"] == [pytest.approx(0, abs=0.1)]
    assert figures["cm_error_ramp_mv"] == [pytest.approx(hand, rel=0.01)]
    assert figures["cm_error_mv"] == figures["cm_error_op_mv"] + figures["cm_error_ramp_mv"]
    assert not passes("startup.cm_error_mv", figures["cm_error_mv"])


# runner

def test_figures_parsed_in_order():
    text = "Circuit: x\nsettle_ns = 12.5\nugf_hz              =  8.3e+07\nsettle_ns = 30\n"
    assert bench.figures(text) == {"settle_ns": [12.5, 30], "ugf_hz": [8.3e7]}


@pytest.mark.parametrize("line", ["offset_mv = 1.5mV", "pm_deg = nan", "ugf_mhz = ", "idd_ma = inf"])
def test_figure_without_a_number(line):
    with pytest.raises(BenchError, match="without a number"):
        bench.figures(line + "\n")


def test_composed_deck_order():
    text = bench.compose("Title\nX1 a b c\n.end\n", [CASES / "fda_standin_railed.sp"],
                         ['.lib "models.lib" ss'], vdd=2.97, temp=-55)
    lines = text.splitlines()
    assert lines[:5] == ["Title", ".param vdd=2.97", ".temp -55", ".option seed=1",
                         '.lib "models.lib" ss']
    assert lines[5] == f'.include "{(CASES / "fda_standin_railed.sp").resolve()}"'
    assert lines[6:] == ["X1 a b c", ".end"]


def test_seed_is_fixed_and_can_be_set(tmp_path):
    deck = tmp_path / "draw.sp"
    deck.write_text("Draw one gaussian\n.param x=agauss(0,1,1)\nR1 a 0 {1000+x}\nV1 a 0 1\n"
                    ".control\nop\nlet r = -1/i(v1)\nprint r\n.endc\n.end\n")
    first = bench.run(deck)["r"]
    assert bench.run(deck)["r"] == first
    assert bench.run(deck, seed=2)["r"] != first


def test_missing_deck():
    with pytest.raises(BenchError, match="does not exist"):
        bench.run(BENCHES / "no_such_bench.sp")


def test_missing_cell():
    with pytest.raises(BenchError, match="does not exist"):
        bench.run(BENCHES / "offset.sp", [CASES / "fda_standin_none.sp"])


def test_garbled_output():
    with pytest.raises(BenchError, match="without a number"):
        bench.run(CASES / "bench_garbled.sp")


def test_rejected_deck():
    with pytest.raises(BenchError, match="ngspice reported"):
        bench.run(CASES / "bench_rejected.sp")


def test_silent_deck():
    with pytest.raises(BenchError, match="no figure"):
        bench.run(CASES / "bench_silent.sp")


def test_exit_code_alone():
    with pytest.raises(BenchError, match="code 3"):
        bench.run(CASES / "bench_exit.sp")


@pytest.mark.parametrize("deck, standin", [("loop", "twopole"), ("cmloop", "cmloop")])
def test_standin_without_its_parameters(deck, standin):
    with pytest.raises(BenchError, match="(?i)undefined parameter"):
        bench.run(BENCHES / f"{deck}.sp", [CASES / f"fda_standin_{standin}.sp"])


def test_ngspice_missing():
    with pytest.raises(BenchError, match="not on PATH"):
        bench.run(BENCHES / "offset.sp", [CASES / "fda_standin_railed.sp"], ngspice="no-such-ngspice")


def test_command_line():
    command = [sys.executable, "-m", "titlay.bench", str(BENCHES / "offset.sp"),
               str(CASES / "fda_standin_railed.sp"), "--vdd", "3.3"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.fullmatch(r"offset_mv = 3\d{3}(\.\d+)?\n", done.stdout)

    command[3] = str(BENCHES / "supply.sp")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "not in feedback" in done.stderr


# start-up file and the kit's OSDI models

RPPD_LIBRARY = ['.lib "{}" res_typ'.format(
    Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice",
         "models", "cornerRES.lib"))]


def test_startup_file_of_each_kit():
    assert bench.startup(bench.SPICEINIT) == bench.SPICEINIT
    assert bench.startup(bench.SPICEINIT, "sky130A") == bench.SPICEINIT

    lines = bench.startup(bench.SPICEINIT, "ihp-sg13g2").splitlines()
    assert lines[:4] == bench.SPICEINIT.splitlines()
    root = os.environ["PDK_ROOT"]
    assert lines[4:] == [f"osdi '{root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi'"
                         for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]


def test_startup_refuses(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="unknown kit 'nokit'"):
        bench.startup(bench.SPICEINIT, "nokit")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match=r"OSDI model \$PDK_ROOT/ihp-sg13g2/\S*/psp103.osdi "
                                         "does not exist"):
        bench.startup(bench.SPICEINIT, "ihp-sg13g2")

    # a root whose name would end the quoted path of the osdi line
    quoted = tmp_path / "kit's"
    for relative in bench.OSDI["ihp-sg13g2"]:
        (quoted / relative).parent.mkdir(parents=True, exist_ok=True)
        (quoted / relative).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(quoted))
    with pytest.raises(BenchError, match="holds a quote"):
        bench.startup(bench.SPICEINIT, "ihp-sg13g2")

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        bench.startup(bench.SPICEINIT, "ihp-sg13g2")


def test_kit_loads_its_osdi_models():
    # hand calculation: 260 ohm/sq over W + 12 nm for 20 um, and two heads of 35 ohm um / W
    figures = bench.run(CASES / "bench_rppd.sp", header=RPPD_LIBRARY, kit="ihp-sg13g2")
    assert figures["r"][0] == pytest.approx(260 * 20 / 1.012 + 70, rel=1e-3)

    # r3_cmc comes only from its OSDI file
    with pytest.raises(BenchError, match="ngspice reported"):
        bench.run(CASES / "bench_rppd.sp", header=RPPD_LIBRARY)


def test_command_line_kit():
    library = RPPD_LIBRARY[0].split('"')[1]
    command = [sys.executable, "-m", "titlay.bench", str(CASES / "bench_rppd.sp"),
               "--lib", library, "res_typ", "--kit", "ihp-sg13g2"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.fullmatch(r"r = 520\d(\.\d+)?\n", done.stdout)

    done = subprocess.run(command[:-1] + ["nokit"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "unknown kit 'nokit'" in done.stderr
