# ============================================================================
# test_benches.py   measurement lines of the ngspice testbenches
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = Path(__file__).resolve().parent / "cases"

INCLUDE   = '.include "$ROOT/cells/gintrig.spice"'
TIMEOUT   = 30
TOLERANCE = 0.01

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(
    rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})"
    rf"(?:\s+(?:at|from|to)\s*=\s*{NUMBER})*\s*$"
)

# ----------------------------------------------------------------------------
# Bench values
# ----------------------------------------------------------------------------

V_OPEN     = {"stress_1a": 53.3, "stress_2a": 103.6}
R_GEN      = 50.0
R_METAL    = 0.3 + 0.2
R_SUPPLY   = 10.0
V_RAMP_TOP = 1.98
CORNER_VDD = 1.8

# ----------------------------------------------------------------------------
# Stand-in values
# ----------------------------------------------------------------------------

R_LOAD     = 990.0
PULSE_FLAT = 4

# higher clamp plateau and deeper GATE dip first, or second
WORST_FIRST  = {"v_rest": 0.1, "v_first": 2.5, "v_second": 2.0,
                "hold_first": 0.90, "hold_second": 0.95}
WORST_SECOND = {"v_rest": 0.1, "v_first": 2.0, "v_second": 2.5,
                "hold_first": 0.95, "hold_second": 0.90}

# clamp-node bump from 1 to 2 ns, then a higher plateau from 10 ns
EARLY_BUMP = {"v_bump": 2.0, "v_dip": 0.5, "v_top": 3.0}
BUMP_END   = 2e-9
EDGE       = 10e-9

# ----------------------------------------------------------------------------
# Running a bench
# ----------------------------------------------------------------------------


class Run:
    def __init__(self, deck, completed):
        self.deck = deck
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = parse_figures(completed.stdout)

    def log(self):
        return (f"--- ngspice exit {self.returncode}\n"
                f"--- stdout\n{self.stdout}\n--- stderr\n{self.stderr}")

    def figure(self, name):
        if name not in self.figures:
            pytest.fail(f"{self.deck} printed no figure {name}\n{self.log()}")
        return self.figures[name]

    def reported_error(self):
        output = (self.stdout + self.stderr).lower()
        return self.returncode != 0 or "error" in output


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def compose(deck, standin, params):
    lines = (BENCHES / f"{deck}.sp").read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == INCLUDE]
    assert len(found) == 1, f"{deck}.sp must hold exactly one line {INCLUDE}"
    lines[found[0]] = f'.include "{CASES / standin}"'

    # parameters go right after the title line
    definitions = [f".param {name}={value!r}" for name, value in params.items()]
    return "\n".join(lines[:1] + definitions + lines[1:]) + "\n"


def run_deck(tmp_path, deck, standin, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the bench tests need ngspice -b")
    if deck in ("step", "standby"):
        params.setdefault("vdd", CORNER_VDD)

    path = tmp_path / f"{deck}.sp"
    path.write_text(compose(deck, standin, params))
    try:
        completed = subprocess.run(
            ["ngspice", "-b", path.name], cwd=tmp_path,
            capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish {deck} within {TIMEOUT} s")
    return Run(deck, completed)


# ----------------------------------------------------------------------------
# Answers by hand
# ----------------------------------------------------------------------------


def pad_voltage(deck, v_clamp):
    """Pad VDD with the clamp node forced, from the generator and metal divider."""
    return v_clamp + (V_OPEN[deck] - v_clamp) * R_METAL / (R_GEN + R_METAL)


def pulses(t_first, t_second, edge, i_first, i_second):
    return {"t_first": t_first, "t_second": t_second, "t_edge": edge,
            "i_first": i_first, "i_second": i_second}


def pulse_charge(current, edge):
    return current * (PULSE_FLAT + 1) * edge


V_CLAMP_TOP = max(WORST_FIRST["v_first"], WORST_FIRST["v_second"])
HOLD_MIN    = min(WORST_FIRST["hold_first"], WORST_FIRST["hold_second"])
V_PAD_90NS  = pad_voltage("stress_1a", WORST_FIRST["v_second"])
V_GEN_BUMP  = V_OPEN["stress_1a"] * BUMP_END / EDGE
V_PAD_EARLY = EARLY_BUMP["v_bump"] + (V_GEN_BUMP - EARLY_BUMP["v_bump"]) * R_METAL / (R_GEN + R_METAL)
I_RAMP_TOP  = V_RAMP_TOP / (R_LOAD + R_SUPPLY)
I_STANDBY   = pulse_charge(3e-6, 1e-6) / 10e-6

# 3 mA flat over 2 us and 2 mA flat over 3 us, so each read point sees its own pulse
RELEASE_PULSES = pulses(1.95e-6, 2.95e-6, 20e-9, 3e-3, 2e-3)

# ----------------------------------------------------------------------------
# Figures with a known answer
# ----------------------------------------------------------------------------


def case(deck, standin, params, name, expected, label):
    return pytest.param(deck, standin, params, name, expected,
                        id=f"{deck}-{name}-{label}")


# The step bench measures from 50 us, so the larger pulse at 30 us of its
# window case must not count.
FIGURE_CASES = [
    case("stress_1a", "stress_load.spice", WORST_FIRST, "vdd_peak",
         pad_voltage("stress_1a", V_CLAMP_TOP), "worst-first"),
    case("stress_1a", "stress_load.spice", WORST_SECOND, "vdd_peak",
         pad_voltage("stress_1a", V_CLAMP_TOP), "worst-second"),
    case("stress_2a", "stress_load.spice", WORST_FIRST, "vdd_peak",
         pad_voltage("stress_2a", V_CLAMP_TOP), "worst-first"),
    case("stress_2a", "stress_load.spice", WORST_SECOND, "vdd_peak",
         pad_voltage("stress_2a", V_CLAMP_TOP), "worst-second"),
    case("stress_1a", "stress_load.spice", WORST_FIRST, "vdd_90ns",
         V_PAD_90NS, "point"),
    case("stress_1a", "stress_load.spice", WORST_FIRST, "gate_hold_min",
         HOLD_MIN, "worst-first"),
    case("stress_1a", "stress_load.spice", WORST_SECOND, "gate_hold_min",
         HOLD_MIN, "worst-second"),
    case("ramp_fast", "supply_resistor.spice", {}, "i_3us",
         I_RAMP_TOP, "point"),
    case("ramp_fast", "supply_pulses.spice", RELEASE_PULSES, "i_2us", 3e-3,
         "first-of-two"),
    case("ramp_fast", "supply_pulses.spice", RELEASE_PULSES, "i_3us", 2e-3,
         "second-of-two"),
    case("stress_1a", "stress_early.spice", EARLY_BUMP, "v_early",
         V_PAD_EARLY, "bump"),
    case("ramp_fast", "supply_pulses.spice",
         pulses(1e-6, 2e-6, 50e-9, 3e-3, 2e-3), "i_ramp_max", 3e-3,
         "worst-first"),
    case("ramp_fast", "supply_pulses.spice",
         pulses(1e-6, 2e-6, 50e-9, 2e-3, 3e-3), "i_ramp_max", 3e-3,
         "worst-second"),
    case("ramp_slow", "supply_pulses.spice",
         pulses(300e-6, 700e-6, 10e-6, 3e-3, 2e-3), "i_peak", 3e-3,
         "worst-first"),
    case("ramp_slow", "supply_pulses.spice",
         pulses(300e-6, 700e-6, 10e-6, 2e-3, 3e-3), "i_peak", 3e-3,
         "worst-second"),
    case("step", "supply_pulses.spice",
         pulses(50.4e-6, 51e-6, 50e-9, 3e-3, 2e-3), "i_peak", 3e-3,
         "worst-first"),
    case("step", "supply_pulses.spice",
         pulses(50.4e-6, 51e-6, 50e-9, 2e-3, 3e-3), "i_peak", 3e-3,
         "worst-second"),
    case("step", "supply_pulses.spice",
         pulses(30e-6, 51e-6, 50e-9, 10e-3, 2e-3), "i_peak", 2e-3,
         "window"),
    case("standby", "supply_pulses.spice",
         pulses(25e-6, 42e-6, 1e-6, 50e-6, 3e-6), "i_standby", I_STANDBY,
         "average"),
]


@pytest.mark.parametrize("deck, standin, params, name, expected", FIGURE_CASES)
def test_figure(tmp_path, deck, standin, params, name, expected):
    run = run_deck(tmp_path, deck, standin, **params)
    assert run.figure(name) == pytest.approx(expected, rel=TOLERANCE), run.log()


# An unpowered clamp node is exactly 0 V at t = 0, and the deck divides by it
# over the whole run before the window is applied
def test_gate_hold_min_unpowered(tmp_path):
    params = dict(WORST_FIRST, v_rest=0)
    run = run_deck(tmp_path, "stress_1a", "stress_load.spice", **params)
    assert "gate_hold_min" in run.figures, run.log()
    assert run.figures["gate_hold_min"] == pytest.approx(HOLD_MIN, rel=TOLERANCE)


# ----------------------------------------------------------------------------
# Inputs that must fail the run
# ----------------------------------------------------------------------------


def test_missing_gate_net(tmp_path):
    run = run_deck(tmp_path, "stress_1a", "stress_no_gate.spice")
    assert "gate_hold_min" not in run.figures, run.log()
    assert run.reported_error(), run.log()


@pytest.mark.parametrize("deck", ["stress_1a", "stress_2a", "ramp_fast",
                                  "ramp_slow", "step", "standby"])
def test_garbled_standin(tmp_path, deck):
    run = run_deck(tmp_path, deck, "garbled.spice")
    assert run.figures == {}, run.log()
    assert run.reported_error(), run.log()
