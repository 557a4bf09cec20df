# ============================================================================
# test_risetime_model.py   model against transistors over rise time
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import risetime_model  # noqa: E402
from risetime_table import CORNERS, RISES, RunError  # noqa: E402
from gintrig_model import save_parameters  # noqa: E402
from test_model import five_volt_clamp, resistor_clamp  # noqa: E402


def test_error_is_signed_against_the_transistors():
    assert risetime_model.error(3.0, 3.3) == pytest.approx(-9.0909, rel=1e-4)
    assert risetime_model.error(3.3, 3.0) == pytest.approx(10.0, rel=1e-4)


# A 2 ohm BFET on 50 pF settles in about 0.1 ns, well within the 5 ns flat
# top, so the peak is the settled divider at the pad, whatever the rise time.
@pytest.mark.parametrize("rise", ["2n", "200p"])
def test_model_point_reaches_the_settled_divider(rise):
    parameters = resistor_clamp(c_rail=50e-12)
    r_metal, r_total = 0.5, 50.5
    clamp = 53.3 * 2.0 / (2.0 + r_total)
    pad = clamp + r_metal * (53.3 - clamp) / r_total
    peak, time = risetime_model.model_point(parameters, rise)
    assert peak == pytest.approx(pad, rel=2e-3)
    assert 0 < time <= 2 * float(rise[:-1]) * {"n": 1e-9, "p": 1e-12}[rise[-1]] + 15e-9


def points(failed=None):
    found = {(rise, corner): (3.0, 70e-12, 3.3, 72e-12) for rise in RISES for corner in CORNERS}
    if failed:
        found[failed] = RunError("no log")
    return found


def test_table_gives_both_peaks_and_the_error():
    text, complete = risetime_model.table(points(), "parameters")
    assert complete
    row = next(line for line in text.splitlines() if line.startswith("| 0.2 ns"))
    assert "3.000 at 0.07" in row and "3.300 at 0.072" in row and "-9.1" in row


def test_failed_point_is_listed_and_marks_the_table_incomplete():
    text, complete = risetime_model.table(points(("2n", "ss_cold")), "parameters")
    assert not complete
    assert "failed" in text and "ss_cold t_rise=2n: no log" in text


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["risetime_model.py", "--parameters", str(tmp_path)])
    with pytest.raises(SystemExit, match="gintrig_params.json"):
        risetime_model.main()


def test_five_volt_parameter_file_fails_naming_its_clamp(tmp_path, monkeypatch):
    (tmp_path / "tt").mkdir()
    save_parameters(five_volt_clamp(), tmp_path / "tt" / "gintrig_params.json")
    monkeypatch.setattr(sys, "argv", ["risetime_model.py", "--parameters", str(tmp_path)])
    with pytest.raises(SystemExit, match="holds the gintrig5v model, not the gintrig model"):
        risetime_model.main()
