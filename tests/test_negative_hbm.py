# ============================================================================
# test_negative_hbm.py   negative-stress and HBM testbenches
# ============================================================================

import re

import numpy as np
import pytest

from test_benches import (BENCHES, OXIDE_CASES, R_GEN, R_METAL,
                          TOLERANCE, printed_count, run_deck)

# ----------------------------------------------------------------------------
# Bench values
# ----------------------------------------------------------------------------

V_NEGATIVE  = 53.3
HBM_VOLTAGE = {"hbm_2kv": 2000.0, "hbm_4kv": 4000.0}
C_HBM       = 100e-12
R_HBM       = 1500.0
L_HBM       = 7.5e-6
T_HBM_END   = 2e-6
T_HBM_5V    = 4e-6
T_RESIDUAL  = 3.9e-6
R_ARRAY_MIN = 0.2

HBM_DECKS = sorted(HBM_VOLTAGE)
ALL_DECKS = ["negative_1a"] + HBM_DECKS
HBM_SHARED = BENCHES / "common" / "hbm.inc"

# ----------------------------------------------------------------------------
# Stand-in values
# ----------------------------------------------------------------------------

# deeper point first, or second, behind a bump above VSS that an abs() or
# a max of the pad itself would report
NEGATIVE_FIRST  = {"v_bump": 4.0, "v_first": 2.5, "v_second": 2.0}
NEGATIVE_SECOND = {"v_bump": 4.0, "v_first": 2.0, "v_second": 2.5}

# corners of the clamp node in hbm_load.spice, levels by name
HBM_CORNERS = [
    (0,      0),
    (2e-9,   "v_early"),
    (7e-9,   "v_early"),
    (8e-9,   "v_first"),
    (99e-9,  "v_first"),
    (100e-9, "v_second"),
    (199e-9, "v_second"),
    (200e-9, 0),
    (249e-9, 0),
    (250e-9, "-v_kick"),
    (299e-9, "-v_kick"),
    (300e-9, 0),
    (399e-9, 0),
    (400e-9, "v_late"),
    (499e-9, "v_late"),
    (500e-9, 0),
]

HBM_QUIET = {"v_early": 0.5, "v_first": 1.0, "v_second": 0.8, "v_kick": 0.0, "v_late": 0.6}

# corners of the clamp node in hbm_tail_load.spice
TAIL_CORNERS = [
    (0,        0),
    (10e-9,    "v_first"),
    (1e-6,     "v_first"),
    (1.1e-6,   "v_drop"),
    (3e-6,     "v_drop"),
    (4e-6,     "v_end"),
]

# a climb through 3.9 us, or a fall, so that a read at the run's end differs
TAIL_RISING  = {"v_first": 4.0, "v_drop": 1.0, "v_end": 3.0}
TAIL_FALLING = {"v_first": 4.0, "v_drop": 3.0, "v_end": 1.0}

# ----------------------------------------------------------------------------
# Answers by hand
# ----------------------------------------------------------------------------


def negative_depth(v_clamp):
    """Depth of the pad below VSS with the clamp node forced to -v_clamp."""
    return v_clamp + (V_NEGATIVE - v_clamp) * R_METAL / (R_GEN + R_METAL)


def clamp_corners(params, listed=HBM_CORNERS):
    corners = []
    for time, level in listed:
        if isinstance(level, str):
            level = -params[level[1:]] if level.startswith("-") else params[level]
        corners.append((time, float(level)))
    return corners


def hbm_waveforms(v_hbm, params, step=1e-12, listed=HBM_CORNERS, end=T_HBM_END):
    """Branch current and pad VDD of the HBM network into the forced clamp node.

    Between two corners the clamp node is v0 + slope * t, which the current
    i_p = -slope * C and the capacitor excess R * i_p hold in steady state.
    The rest is the free series RLC, solved in closed form.
    """
    resistance = R_HBM + R_METAL
    root = np.sqrt(resistance ** 2 - 4 * L_HBM / C_HBM)
    s1 = (-resistance + root) / (2 * L_HBM)
    s2 = (-resistance - root) / (2 * L_HBM)

    corners = clamp_corners(params, listed)
    corners += [(end, corners[-1][1])] if corners[-1][0] < end else []
    v_cap, current = v_hbm, 0.0
    times, currents, pads = [], [], []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        span = t1 - t0
        slope = (v1 - v0) / span
        i_steady = -slope * C_HBM
        x0 = current - i_steady
        y0 = (v_cap - v0) - resistance * i_steady
        a = ((y0 - resistance * x0) / L_HBM - s2 * x0) / (s1 - s2)
        b = x0 - a

        t = np.arange(0, span, step)
        i = a * np.exp(s1 * t) + b * np.exp(s2 * t) + i_steady
        times.append(t0 + t)
        currents.append(i)
        pads.append(v0 + slope * t + R_METAL * i)

        x = a * np.exp(s1 * span) + b * np.exp(s2 * span)
        dx = s1 * a * np.exp(s1 * span) + s2 * b * np.exp(s2 * span)
        current = x + i_steady
        v_cap = L_HBM * dx + resistance * x + resistance * i_steady + v1
    return np.concatenate(times), np.concatenate(currents), np.concatenate(pads)


def hbm_figures(v_hbm, params):
    _, current, pad = hbm_waveforms(v_hbm, params)
    peak = int(np.argmax(current))
    return {"vdd_peak": pad.max(), "i_peak": current[peak],
            "vdd_after_peak": pad[peak:].max()}


def tail_figures(v_hbm, params):
    """Peak and residual of a 4 us run into the tail stand-in."""
    times, _, pad = hbm_waveforms(v_hbm, params, step=1e-11, listed=TAIL_CORNERS, end=T_HBM_5V)
    return {"vdd_peak": pad.max(), "vdd_residual": float(np.interp(T_RESIDUAL, times, pad))}


# The closed form against the free discharge into a short, whose peak is
# V (e^(s1 t) - e^(s2 t)) / (L (s1 - s2)) at t = ln(s2 / s1) / (s1 - s2)
def test_tail_closed_form_residual():
    expected = TAIL_RISING["v_drop"] + 0.9 * (TAIL_RISING["v_end"] - TAIL_RISING["v_drop"])
    residual = tail_figures(2000, TAIL_RISING)["vdd_residual"]
    assert residual == pytest.approx(expected, rel=1e-3)
    assert residual != pytest.approx(TAIL_RISING["v_end"], rel=0.01)


def test_hbm_closed_form_short():
    resistance = R_HBM + R_METAL
    root = np.sqrt(resistance ** 2 - 4 * L_HBM / C_HBM)
    s1 = (-resistance + root) / (2 * L_HBM)
    s2 = (-resistance - root) / (2 * L_HBM)
    t_peak = np.log(s2 / s1) / (s1 - s2)
    i_peak = 2000 * (np.exp(s1 * t_peak) - np.exp(s2 * t_peak)) / (L_HBM * (s1 - s2))
    levels = dict.fromkeys(HBM_QUIET, 0.0)
    assert hbm_figures(2000, levels)["i_peak"] == pytest.approx(i_peak, rel=1e-4)
    assert i_peak == pytest.approx(1.22, abs=0.01)


# ----------------------------------------------------------------------------
# Figures with a known answer
# ----------------------------------------------------------------------------


def negative_case(params, label):
    return pytest.param(params, negative_depth(max(params["v_first"], params["v_second"])),
                        id=f"negative_1a-vdd_negative-{label}")


@pytest.mark.parametrize("params, expected", [
    negative_case(NEGATIVE_FIRST, "worst-first"),
    negative_case(NEGATIVE_SECOND, "worst-second"),
])
def test_vdd_negative(tmp_path, params, expected):
    run = run_deck(tmp_path, "negative_1a", "negative_load.spice", **params)
    assert run.figure("vdd_negative") == pytest.approx(expected, rel=TOLERANCE), run.log()


def hbm_case(name, label, kick=0.0, **levels):
    """One case on each HBM deck, with the kick as a share of its voltage."""
    cases = []
    for deck in HBM_DECKS:
        params = dict(HBM_QUIET, **levels, v_kick=kick * HBM_VOLTAGE[deck])
        cases.append(pytest.param(deck, params, name, id=f"{deck}-{name}-{label}"))
    return cases


# The plateaus are far enough apart that the pad's I x R share (up to 1.2 V
# at 4 kV) cannot reorder them. In the after-peak cases the early plateau
# is the pad's highest point, ahead of the current peak, and the kick case
# moves the current peak past the higher second plateau.
HBM_CASES = [
    *hbm_case("vdd_peak",       "worst-first",  v_first=3.0, v_second=2.0),
    *hbm_case("vdd_peak",       "worst-second", v_first=2.0, v_second=3.0),
    *hbm_case("i_peak",         "worst-first",  kick=0.5),
    *hbm_case("i_peak",         "worst-second", kick=1.0),
    *hbm_case("vdd_after_peak", "worst-first",  v_early=4.0, v_second=3.0, v_late=2.0),
    *hbm_case("vdd_after_peak", "worst-second", v_early=4.0, v_second=2.0, v_late=3.0),
    *hbm_case("vdd_after_peak", "kick",         kick=1.0, v_second=3.0, v_late=2.0),
]


@pytest.mark.parametrize("deck, params, name", HBM_CASES)
def test_hbm_figure(tmp_path, deck, params, name):
    expected = hbm_figures(HBM_VOLTAGE[deck], params)[name]
    run = run_deck(tmp_path, deck, "hbm_load.spice", **params)
    assert run.figure(name) == pytest.approx(expected, rel=TOLERANCE), run.log()


# A 2 us run reaches no 3.9 us, so it prints no residual, and still prints
# every other figure without an error.
@pytest.mark.parametrize("deck", HBM_DECKS)
def test_short_run_prints_no_residual(tmp_path, deck):
    run = run_deck(tmp_path, deck, "hbm_load.spice", **HBM_QUIET)
    assert "vdd_residual" not in run.figures, run.log()
    assert not run.reported_error(), run.log()
    assert run.figure("vdd_peak") == pytest.approx(hbm_figures(HBM_VOLTAGE[deck], HBM_QUIET)["vdd_peak"],
                                                   rel=TOLERANCE)


# ----------------------------------------------------------------------------
# Gate-oxide voltage
# ----------------------------------------------------------------------------

# Every oxide term is an absolute difference, so the cases of stress_oxide.spice
# with every level negated give the same peaks on a clamp node below VSS.
NEGATED_OXIDE_CASES = [
    pytest.param({name: -value for name, value in case.values[0].items()},
                 case.values[1], id=f"negated-{case.id}")
    for case in OXIDE_CASES
]


def check_oxide(run, expected):
    measured = {name: run.figure(name) for name in expected}
    assert measured == pytest.approx(expected, rel=TOLERANCE), run.log()
    for name in expected:
        count = printed_count(run.stdout, name)
        assert count == 1, f"{name} printed {count} times\n{run.log()}"


@pytest.mark.parametrize("params, expected", NEGATED_OXIDE_CASES)
def test_oxide_negative(tmp_path, params, expected):
    check_oxide(run_deck(tmp_path, "negative_1a", "stress_oxide.spice", **params), expected)


# The oxide cases on the positive stand-in, the missing nets and the garbled
# stand-in run on these decks from test_benches.py.


# ----------------------------------------------------------------------------
# Deck rules
# ----------------------------------------------------------------------------


def code_lines(path):
    lines = [line.strip().lower() for line in path.read_text().splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


HBM_RUNS = [pytest.param(BENCHES / f"{deck}.sp", deck, "2u", id=deck) for deck in HBM_DECKS] + \
           [pytest.param(BENCHES / "gintrig5v" / f"{deck}.sp", deck, "4u", id=f"gintrig5v-{deck}")
            for deck in HBM_DECKS]


# An .ic or a second ic= would start another node charged, and a missing uic
# would drop the capacitor's ic=. The network and run are in the shared file,
# the level and run length in each deck.
@pytest.mark.parametrize("path, deck, stop", HBM_RUNS)
def test_hbm_starts_from_charged_capacitor(path, deck, stop):
    own, shared = code_lines(path), code_lines(HBM_SHARED)
    assert own.count('.include "$root/benches/common/hbm.inc"') == 1
    code = own + shared
    assert [line for line in code if "ic=" in line.replace(" ", "")] == \
        ["chbm  charge 0     100p ic={v_hbm}"]
    assert not [line for line in code if line.startswith((".ic", ".nodeset"))]
    tran = [line for line in code if line.startswith("tran ")]
    assert tran == ["tran 5p $&t_end 0 1n uic"], tran
    assert ".csparam t_end = {t_stop}" in shared
    assert f".param v_hbm   = {HBM_VOLTAGE[deck]:.0f}" in own
    assert f".param t_stop  = {stop}" in own


# tests/test_r_array.py holds r_array at or above the drawn figure and the
# drawn figure under the 0.2 ohm budget, for the benches that it lists
@pytest.mark.parametrize("deck", ALL_DECKS)
def test_rail_and_array_resistance(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    rail = re.findall(r"^\.param\s+r_rail\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    array = re.findall(r"^\.param\s+r_array\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert rail == ["0.3"], rail
    assert len(array) == 1 and float(array[0]) >= R_ARRAY_MIN, array
