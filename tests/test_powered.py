# ============================================================================
# test_powered.py   measurement lines of the powered-stress testbench
# ============================================================================

import re

import pytest

from test_benches import BENCHES, INCLUDE, run_deck

R_GEN    = 50.0
R_SUPPLY = 10.0
V_SUPPLY = 1.98
V_OPEN   = 53.3
V_LOW    = 1.62
TOLERANCE = 0.01

# ----------------------------------------------------------------------------
# Stand-in values
# ----------------------------------------------------------------------------

REST = {"det_offset": 0.0, "gate_rest": 0.0}

# higher pad plateau and deeper tail first, or second
WORST_FIRST  = dict(REST, i_first=1.00, i_second=1.01, i_tail_first=0.08, i_tail_second=0.06)
WORST_SECOND = dict(REST, i_first=1.01, i_second=1.00, i_tail_first=0.06, i_tail_second=0.08)

# ----------------------------------------------------------------------------
# Answers by hand
# ----------------------------------------------------------------------------


def pad_on_top(current):
    """Pad on the flat top, where the supply is cut off above 1.98 V."""
    return V_OPEN - R_GEN * current


def pad_after(current, limit):
    """Pad after the pulse, fed by the idling generator and the supply."""
    unlimited = V_SUPPLY - current / (1 / R_GEN + 1 / R_SUPPLY)
    if (V_SUPPLY - unlimited) / R_SUPPLY <= limit:
        return unlimited
    return V_SUPPLY - (current - limit) * R_GEN


def crossing(start, level_from, level_to, level, edge=10e-9):
    return start + edge * (level_from - level) / (level_from - level_to)


# the tail currents below the brown-out level, on a full supply
I_BROWNOUT = (V_SUPPLY - V_LOW) * (1 / R_GEN + 1 / R_SUPPLY)
T_BROWNOUT = crossing(2e-6, 0.06, 3e-3, I_BROWNOUT) - 120e-9
T_RELEASE  = crossing(5.5e-6, 2e-3, 0.0, 1e-3)

# ----------------------------------------------------------------------------
# Running the bench
# ----------------------------------------------------------------------------


def run_powered(tmp_path, params, i_supply=None):
    """The bench with its supply capability replaced, since its own .param comes last."""
    text = (BENCHES / "powered.sp").read_text()
    if i_supply is not None:
        text, count = re.subn(r"(?m)^\.param i_supply\s*=.*$", f".param i_supply = {i_supply}", text)
        assert count == 1, "powered.sp must set .param i_supply once"
    return run_deck(tmp_path, "powered", "powered_load.spice", deck_text=text, **params)


def case(params, name, expected, label, i_supply=None):
    return pytest.param(params, i_supply, name, expected, id=f"{name}-{label}")


FIGURE_CASES = [
    case(WORST_FIRST,  "vdd_peak",   pad_on_top(1.00), "worst-first"),
    case(WORST_SECOND, "vdd_peak",   pad_on_top(1.00), "worst-second"),
    case(WORST_FIRST,  "vdd_90ns",   pad_on_top(1.01), "point"),
    case(WORST_FIRST,  "rail_min",   pad_after(0.08, 0.2), "worst-first"),
    case(WORST_SECOND, "rail_min",   pad_after(0.08, 0.2), "worst-second"),
    case(WORST_FIRST,  "rail_min",   pad_after(0.08, 0.05), "limited", 0.05),
    case(WORST_FIRST,  "t_brownout", T_BROWNOUT, "integral"),
    case(WORST_FIRST,  "i_5us",      2e-3, "point"),
    case(WORST_FIRST,  "t_release",  T_RELEASE, "last-of-two"),
    case(dict(WORST_FIRST, det_offset=5e-3, gate_rest=2e-3), "start_offset", 5e-3, "det-larger"),
    case(dict(WORST_FIRST, det_offset=2e-3, gate_rest=5e-3), "start_offset", 5e-3, "gate-larger"),
]


@pytest.mark.parametrize("params, i_supply, name, expected", FIGURE_CASES)
def test_figure(tmp_path, params, i_supply, name, expected):
    run = run_powered(tmp_path, params, i_supply)
    assert run.figure(name) == pytest.approx(expected, rel=TOLERANCE), run.log()


def test_limited_supply_sets_the_branch():
    # 80 mA is past the 50 mA capability, so the generator carries the rest
    assert pad_after(0.08, 0.05) == pytest.approx(0.48)
    assert pad_after(0.08, 0.2) == pytest.approx(V_SUPPLY - 0.08 / 0.12)


# ----------------------------------------------------------------------------
# Inputs that must fail the run
# ----------------------------------------------------------------------------


def test_include_line_is_there():
    text = (BENCHES / "powered.sp").read_text()
    assert text.count(INCLUDE) == 1


# DET and GATE are absent from this stand-in, which every start figure reads
def test_missing_net(tmp_path):
    run = run_deck(tmp_path, "powered", "stress_no_gate.spice")
    assert "start_offset" not in run.figures, run.log()
    assert run.reported_error(), run.log()
