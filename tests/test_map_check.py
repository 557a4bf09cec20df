# ============================================================================
# test_map_check.py   log parsing and classes of the map check
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "model"))

import map_check  # noqa: E402
from gintrig_model import ModelError  # noqa: E402
from map_check import CheckError, Point  # noqa: E402


def peak(case):
    return map_check.read_log(CASES / f"map_check_{case}.log")["vdd_peak"]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------


def test_held_at_3v25():
    assert peak("held") == pytest.approx(3.25)
    assert map_check.classify(peak("held")) == "held"


def test_not_held_at_3v35():
    assert peak("not_held") == pytest.approx(3.35)
    assert map_check.classify(peak("not_held")) == "not held"


def test_no_trigger_agrees_with_a_high_rail():
    assert map_check.classify(None) == "not held"
    assert map_check.agree(None, 7.1)
    assert not map_check.agree(None, 3.25)


def test_rise_value_and_folder():
    point = Point("ss_hot", 1.0, 10e-9 * 10 ** (7 / 4), 3.3)
    assert point.rise_value == "562.341n"
    assert point.name == "ss_hot_562.341n_1"
    assert Point("ff_hot", 0.1, 10e-9 * 10 ** (10 / 4), None).rise_value == "3.16228u"


# ----------------------------------------------------------------------------
# Brackets
# ----------------------------------------------------------------------------


def test_bracket_held_first():
    assert map_check.bracket([1.4, 2.9, 3.3, 3.31, None]) == (2, 3)


def test_bracket_not_held_first():
    assert map_check.bracket([None, 4.1, 3.2, 2.0]) == (1, 2)


def test_bracket_without_boundary():
    with pytest.raises(CheckError, match="no held / not-held boundary"):
        map_check.bracket([None, 3.4, 5.0])


# ----------------------------------------------------------------------------
# Logs that must fail
# ----------------------------------------------------------------------------


def test_missing_log():
    with pytest.raises(CheckError, match="no log .*map_check_missing.log"):
        peak("missing")


def test_garbled_log():
    with pytest.raises(CheckError, match="unparsed figure line .*vdd_peak"):
        peak("garbled")


def test_failed_row_in_table():
    held = Point("tt", 0.1, 562e-9, 2.96)
    lost = Point("tt", 0.1, 1e-6, 4.35)
    text = map_check.table({held: 3.1, lost: CheckError("no log run.log")}, "signoff sim")
    rows = [line for line in text.splitlines() if line.startswith("| tt")]
    assert rows[1].endswith("| failed | not held | failed | failed |")
    assert "- no log run.log" in text
    assert text.splitlines()[-1] == "1 of 2 points agree, 0 missed, 1 failed."


def test_old_parameter_file_stops_the_model_points():
    path = CASES / "model_params_format1.json"
    with pytest.raises(ModelError, match=f"{path} is in format 'gintrig-model-parameters 1'"):
        map_check.corner_points("tt", path)
