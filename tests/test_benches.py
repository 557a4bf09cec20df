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

# clamp node, DET and GATE between the excursions of the oxide stand-in
OXIDE_REST = {"v_clamp": 2.0,
              "det_base": 0.4, "det_first": 0.4, "det_second": 0.4,
              "gate_base": 1.5, "gate_first": 1.5, "gate_second": 1.5}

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


def compose(deck, standin, params, text=None, include=INCLUDE):
    lines = (text or (BENCHES / f"{deck}.sp").read_text()).splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == include]
    assert len(found) == 1, f"{deck}.sp must hold exactly one line {include}"
    lines[found[0]] = f'.include "{CASES / standin}"'

    # the shared measure files, as signoff finds them
    lines = [line.replace("$ROOT", str(ROOT)) for line in lines]

    # parameters go right after the title line
    definitions = [f".param {name}={value!r}" for name, value in params.items()]
    return "\n".join(lines[:1] + definitions + lines[1:]) + "\n"


def run_deck(tmp_path, deck, standin, deck_text=None, include=INCLUDE, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the bench tests need ngspice -b")
    if deck in ("step", "standby"):
        params.setdefault("vdd", CORNER_VDD)

    path = tmp_path / f"{deck}.sp"
    path.write_text(compose(deck, standin, params, deck_text, include))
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
# Gate-oxide voltage
# ----------------------------------------------------------------------------

OXIDE_DECKS   = ["stress_1a", "stress_2a", "powered", "negative_1a", "hbm_2kv", "hbm_4kv", "tlp"]
OXIDE_FIGURES = ["v_ox_keeper", "v_ox_driver_p", "v_ox_driver_gd", "v_ox_driver_n",
                 "v_ox_bfet_gs", "v_ox_bfet_dg", "v_oxide_max"]


def oxide_case(label, excursions, *peaks):
    params = dict(OXIDE_REST, **excursions)
    return pytest.param(params, dict(zip(OXIDE_FIGURES, peaks, strict=True)), id=label)


# Peaks by hand at the corners of stress_oxide.spice. The larger excursion of
# each node comes first in the high cases and second in the low cases, and
# each of the six terms holds v_oxide_max in one case.
OXIDE_CASES = [
    #           label              excursions
    #             keeper  driver_p  driver_gd  driver_n  bfet_gs  bfet_dg  worst
    oxide_case("clamp-node",       {},
                  2.0,    1.6,      1.1,       0.4,      1.5,     0.5,     2.0),
    oxide_case("det-high",         {"det_first": 4.6, "det_second": -0.3},
                  2.0,    2.6,      3.1,       4.6,      1.5,     0.5,     4.6),
    oxide_case("det-low",          {"det_first": 0.9, "det_second": -1.8},
                  2.0,    3.8,      3.3,       1.8,      1.5,     0.5,     3.8),
    oxide_case("gate-high",        {"gate_first": 4.6, "gate_second": -0.3},
                  2.0,    1.6,      4.2,       0.4,      4.6,     2.6,     4.6),
    oxide_case("gate-low",         {"gate_first": 0.9, "gate_second": -1.8},
                  2.0,    1.6,      2.2,       0.4,      1.8,     3.8,     3.8),
    oxide_case("gate-over-clamp",  {"gate_base": 2.2, "gate_first": 2.2,
                                    "gate_second": 2.2, "det_second": -1.0},
                  2.0,    3.0,      3.2,       1.0,      2.2,     0.2,     3.2),
]


def printed_count(text, name):
    return sum(1 for line in text.splitlines()
               if (match := FIGURE_LINE.match(line)) and match.group(1) == name)


@pytest.mark.parametrize("deck", OXIDE_DECKS)
@pytest.mark.parametrize("params, expected", OXIDE_CASES)
def test_oxide(tmp_path, deck, params, expected):
    run = run_deck(tmp_path, deck, "stress_oxide.spice", **params)
    measured = {name: run.figure(name) for name in expected}
    assert measured == pytest.approx(expected, rel=TOLERANCE), run.log()
    for name in expected:
        count = printed_count(run.stdout, name)
        assert count == 1, f"{name} printed {count} times\n{run.log()}"


# ----------------------------------------------------------------------------
# Inputs that must fail the run
# ----------------------------------------------------------------------------


def test_missing_gate_net(tmp_path):
    run = run_deck(tmp_path, "stress_1a", "stress_no_gate.spice")
    assert "gate_hold_min" not in run.figures, run.log()
    assert run.reported_error(), run.log()


# figures that read the absent net of each stand-in
OXIDE_NEEDS = {
    "stress_no_det.spice":  ["v_ox_driver_p", "v_ox_driver_gd", "v_ox_driver_n", "v_oxide_max"],
    "stress_no_gate.spice": ["v_ox_driver_gd", "v_ox_bfet_gs", "v_ox_bfet_dg", "v_oxide_max"],
}


@pytest.mark.parametrize("deck", OXIDE_DECKS)
@pytest.mark.parametrize("standin", sorted(OXIDE_NEEDS))
def test_oxide_missing_net(tmp_path, deck, standin):
    run = run_deck(tmp_path, deck, standin)
    printed = [name for name in OXIDE_NEEDS[standin] if name in run.figures]
    assert printed == [], run.log()
    assert run.reported_error(), run.log()


@pytest.mark.parametrize("deck", ["stress_1a", "stress_2a", "ramp_fast", "ramp_slow", "step",
                                  "standby", "powered", "negative_1a", "hbm_2kv", "hbm_4kv"])
def test_garbled_standin(tmp_path, deck):
    run = run_deck(tmp_path, deck, "garbled.spice")
    assert run.figures == {}, run.log()
    assert run.reported_error(), run.log()
