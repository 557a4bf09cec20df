# ============================================================================
# test_benches5v.py   Gintrig5v decks on the shared measure files
# ============================================================================

import re
import subprocess

import pytest

from test_benches import (BENCHES, CASES, CORNER_VDD, R_GEN, R_LOAD, R_METAL, R_SUPPLY, ROOT, TIMEOUT,
                          TOLERANCE, WORST_FIRST, WORST_SECOND, Run, run_deck)

DECKS5V   = BENCHES / "gintrig5v"
INCLUDE5V = '.include "$ROOT/cells/gintrig5v.spice"'
DUT5V     = re.compile(r"^xdut\s+(\w+)\s+0\s+gintrig5v\s*$", re.MULTILINE)
SHARED    = re.compile(r'^\.include "\$ROOT/benches/common/\w+\.inc"\s*$', re.MULTILINE)
PARAMETER = r"^\.param\s+{name}\s*=\s*(\S+)\s*$"

DECKS = ["stress_1a", "stress_2a", "ramp_fast", "ramp_slow", "step", "standby", "powered"]

# ----------------------------------------------------------------------------
# 5 V levels
# ----------------------------------------------------------------------------
# The generator's open circuit is 50 ohm times the current plus the row's
# limit: 8.0 V at 1 A, 7.0 V at 2 A and 9.0 V on the powered rail.

LEVELS = {
    "stress_1a": {"v_open": 58.0, "r_rail": 0.3},
    "stress_2a": {"v_open": 107.0, "r_rail": 0.3},
    "ramp_fast": {"v_top": 5.5, "r_sup": 10},
    "ramp_slow": {"v_top": 5.5, "r_sup": 10},
    "step":      {},
    "standby":   {},
    "powered":   {"v_supply": 5.5, "v_low": 4.5, "r_supply": 10, "i_supply": 0.55,
                  "v_open": 59.0, "r_rail": 0.3},
}
R_ARRAY_BUDGET = 0.2
V_STEP_TOP     = 5.0


def deck_text(deck):
    return (DECKS5V / f"{deck}.sp").read_text()


def as_standin(deck):
    """The 5 V deck with its clamp renamed to the stand-ins' gintrig."""
    text, count = DUT5V.subn(lambda match: f"xdut {match.group(1)} 0 gintrig", deck_text(deck))
    assert count == 1, f"gintrig5v/{deck}.sp must place gintrig5v once as xdut"
    return text


def run5v(tmp_path, deck, standin, **params):
    return run_deck(tmp_path, deck, standin, deck_text=as_standin(deck), include=INCLUDE5V,
                    **params)


# ----------------------------------------------------------------------------
# Deck rules
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("deck", DECKS)
def test_measures_are_shared(deck):
    """A 5 V deck holds the 1.8 V deck's shared measure files and no measure of its own."""
    text = deck_text(deck)
    assert text.count(INCLUDE5V) == 1
    assert SHARED.findall(text) == SHARED.findall((BENCHES / f"{deck}.sp").read_text())
    assert SHARED.findall(text), f"gintrig5v/{deck}.sp includes no shared measure file"
    assert ".control" not in text and "meas " not in text


@pytest.mark.parametrize("deck", DECKS)
def test_levels(deck):
    text = deck_text(deck)
    for name, value in LEVELS[deck].items():
        found = re.findall(PARAMETER.format(name=name), text, re.MULTILINE)
        assert len(found) == 1 and float(found[0]) == pytest.approx(value), (name, found)


@pytest.mark.parametrize("deck", ["stress_1a", "stress_2a", "powered"])
def test_array_resistance_budget(deck):
    found = re.findall(PARAMETER.format(name="r_array"), deck_text(deck), re.MULTILINE)
    assert len(found) == 1 and float(found[0]) >= R_ARRAY_BUDGET, found


# ----------------------------------------------------------------------------
# Figures with a known answer
# ----------------------------------------------------------------------------


def pad_voltage(v_open, v_clamp):
    return v_clamp + (v_open - v_clamp) * R_METAL / (R_GEN + R_METAL)


@pytest.mark.parametrize("deck", ["stress_1a", "stress_2a"])
@pytest.mark.parametrize("params", [WORST_FIRST, WORST_SECOND], ids=["worst-first", "worst-second"])
def test_stress_peak(tmp_path, deck, params):
    run = run5v(tmp_path, deck, "stress_load.spice", **params)
    expected = pad_voltage(LEVELS[deck]["v_open"], max(params["v_first"], params["v_second"]))
    assert run.figure("vdd_peak") == pytest.approx(expected, rel=TOLERANCE), run.log()


def test_clamp_node_90ns(tmp_path):
    run = run5v(tmp_path, "stress_1a", "stress_load.spice", **WORST_FIRST)
    assert run.figure("clamp_90ns") == pytest.approx(WORST_FIRST["v_second"], rel=TOLERANCE)
    assert run.figure("clamp_peak") == pytest.approx(WORST_FIRST["v_first"], rel=TOLERANCE)


def test_ramp_top(tmp_path):
    run = run5v(tmp_path, "ramp_fast", "supply_resistor.spice")
    expected = LEVELS["ramp_fast"]["v_top"] / (R_LOAD + R_SUPPLY)
    assert run.figure("i_3us") == pytest.approx(expected, rel=TOLERANCE), run.log()


def test_standby_follows_corner_supply(tmp_path):
    run = run5v(tmp_path, "standby", "supply_resistor.spice", vdd=V_STEP_TOP)
    expected = V_STEP_TOP / (R_LOAD + R_SUPPLY)
    assert run.figure("i_standby") == pytest.approx(expected, rel=TOLERANCE), run.log()
    assert expected > 2 * CORNER_VDD / (R_LOAD + R_SUPPLY)


def test_powered_flat_top(tmp_path):
    params = {"det_offset": 0.0, "gate_rest": 0.0, "i_first": 1.00, "i_second": 1.01,
              "i_tail_first": 0.08, "i_tail_second": 0.06}
    run = run5v(tmp_path, "powered", "powered_load.spice", **params)
    assert run.figure("vdd_90ns") == pytest.approx(LEVELS["powered"]["v_open"] - R_GEN * 1.01,
                                                   rel=TOLERANCE), run.log()
    assert run.figure("start_offset") < 1e-3, run.log()


# ----------------------------------------------------------------------------
# Inputs that must fail the run
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("deck", DECKS)
def test_garbled_standin(tmp_path, deck):
    run = run5v(tmp_path, deck, "garbled.spice")
    assert run.figures == {}, run.log()
    assert run.reported_error(), run.log()


def test_missing_gate_net(tmp_path):
    run = run5v(tmp_path, "stress_1a", "stress_no_gate.spice")
    assert "gate_hold_min" not in run.figures and "v_oxide_max" not in run.figures, run.log()
    assert run.reported_error(), run.log()


# ----------------------------------------------------------------------------
# Detector block bench, both clamps
# ----------------------------------------------------------------------------
# The decks place the leaves by name with no include of their own, so the
# stand-in goes in right after the title line.

DETECTOR_DECKS = {"gintrig": BENCHES / "block_detector.sp",
                  "gintrig5v": DECKS5V / "block_detector.sp"}
RC_TIME        = 100e3 * 2e-12
EDGE_HALF      = 0.05e-9


def run_detector(tmp_path, clamp, standin):
    lines = [line.replace("$ROOT", str(ROOT)) for line in DETECTOR_DECKS[clamp].read_text().splitlines()]
    path = tmp_path / "block_detector.sp"
    path.write_text("\n".join(lines[:1] + [f'.include "{CASES / standin}"'] + lines[1:]) + "\n")
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                               text=True, timeout=TIMEOUT)
    return Run("block_detector", completed)


@pytest.mark.parametrize("clamp", sorted(DETECTOR_DECKS))
def test_detector_time(tmp_path, clamp):
    run = run_detector(tmp_path, clamp, "detector_rc.spice")
    expected = (RC_TIME + EDGE_HALF) * 1e9
    assert run.figure("t_det_63") == pytest.approx(expected, rel=TOLERANCE), run.log()


@pytest.mark.parametrize("clamp", sorted(DETECTOR_DECKS))
def test_detector_garbled_standin(tmp_path, clamp):
    run = run_detector(tmp_path, clamp, "garbled.spice")
    assert "t_det_63" not in run.figures, run.log()
    assert run.reported_error(), run.log()
