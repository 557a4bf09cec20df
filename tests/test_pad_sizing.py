# ============================================================================
# test_pad_sizing.py   pad diode sweep: variant cells and the best pair
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pad_sizing  # noqa: E402
from sweep_runs import RunError, RunTimeout  # noqa: E402

CELLS = """* gintrig, extracted by Magic
.subckt gintrig VDD VSS
X0 VDD VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18
.ends
* gintrig_pad, extracted by Magic
.subckt gintrig_pad PAD VDD VSS
X0 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=80.9 area=18 rs_int=0
Cw0 PAD VDD 5.294e-13
.ends
"""


def test_variant_cell_known_answer():
    text = pad_sizing.pad_cell("lower", 0.6, 3)
    lines = text.splitlines()
    assert lines[0] == ".subckt gintrig_pad PAD VDD VSS" and lines[-1] == ".ends"
    assert lines[1:-1] == [f"XD{index} VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=24 perim=81.2 rs_int=0"
                           for index in (1, 2, 3)]
    upper = pad_sizing.pad_cell("upper", 0.45, 2).splitlines()
    assert upper[1] == "XD1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=18 perim=80.9 rs_int=0"


def test_variant_replaces_only_the_pad_cell():
    edited, count = re.subn(pad_sizing.PAD_CELL, pad_sizing.pad_cell("upper", 0.45, 1), CELLS,
                            flags=re.MULTILINE)
    assert count == 1
    assert ".subckt gintrig VDD VSS\nX0 VDD VSS sky130_fd_pr__nfet_01v8" in edited
    assert "Cw0" not in edited and "pw2nd" not in edited and "pd2nw" in edited


def test_resistance_set_once():
    deck = ".param r_diode_upper = 0.4\n.param r_diode_lower = 0.6\n"
    assert ".param r_diode_lower = 1.25" in pad_sizing.with_resistance(deck, "lower", 1.25)
    assert ".param r_diode_upper = 0.4" in pad_sizing.with_resistance(deck, "lower", 1.25)
    with pytest.raises(ValueError, match="on 0 lines"):
        pad_sizing.with_resistance(".param r_diode_upper = 0.4\n", "lower", 1.0)
    with pytest.raises(ValueError, match="on 2 lines"):
        pad_sizing.with_resistance(deck + deck, "upper", 1.0)


def row(kind, count, capacitance, meets, width=0.45):
    return {"kind": kind, "width": width, "count": count, "area": width * 40 * count,
            "capacitance": capacitance, "meets": meets}


def test_best_pair_least_capacitance_that_meets():
    rows = {"a": row("upper", 20, 0.30, False), "b": row("upper", 24, 0.40, True),
            "c": row("upper", 30, 0.50, True), "d": row("lower", 30, 0.70, True),
            "e": row("lower", 26, 0.60, False), "f": row("lower", 22, None, False)}
    best = pad_sizing.best_pair(rows)
    assert best["upper"]["count"] == 24 and best["lower"]["count"] == 30
    swapped = {"b": rows["c"] | {"capacitance": 0.40}, "c": rows["b"] | {"capacitance": 0.50}, "d": rows["d"]}
    assert pad_sizing.best_pair(swapped)["upper"]["count"] == 30


def test_best_pair_none_where_nothing_meets():
    best = pad_sizing.best_pair({"a": row("upper", 20, 0.3, False), "d": row("lower", 30, 0.7, True)})
    assert best["upper"] is None and best["lower"]["count"] == 30


def test_judged_marks_failed_runs_and_the_limit():
    table = {"up": {"kind": "upper", "width": 0.45, "count": 24},
             "low": {"kind": "lower", "width": 0.45, "count": 30},
             "slow": {"kind": "lower", "width": 0.45, "count": 31}}
    limit = pad_sizing.DIODES["upper"]["limit"]
    results = {("up", "pad_pd_1a"): {"pad_peak": limit + 0.01}, ("up", "pad_capacitance"): {"c_pad_pf": 0.4},
               ("low", "pad_ns_1a"): RunError("no log"), ("low", "pad_capacitance"): {"c_pad_pf": 0.6},
               ("slow", "pad_ns_1a"): RunTimeout("stopped"), ("slow", "pad_capacitance"): {"c_pad_pf": 0.6}}
    rows = pad_sizing.judged(table, results)
    assert rows["low"]["failed"] == "failed" and rows["slow"]["failed"] == "time-out"
    assert rows["low"]["meets"] is False and rows["low"]["area"] == pytest.approx(540)
    assert rows["up"]["meets"] is False and rows["up"]["area"] == pytest.approx(432)
    results[("up", "pad_pd_1a")] = {"pad_peak": limit}
    assert pad_sizing.judged(table, results)["up"]["meets"] is True
    text = pad_sizing.table_text(table, pad_sizing.judged(table, results))
    assert "| lower | 0.45 | 30 | 540 |" in text and "time-out" in text
    assert "No lower variant meets pad_ns_1a" in text
