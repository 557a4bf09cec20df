# ============================================================================
# test_plot_hbm_tail.py   the pad read at 3.9 us in the HBM tail plot
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from plot_hbm_tail import RESIDUAL, residual, study_run  # noqa: E402


def test_residual_between_two_samples():
    # 9 V at 3.8 us falling to 5 V at 4.0 us reads 7 V at 3.9 us
    assert residual([3800.0, 4000.0], [9.0, 5.0]) == pytest.approx(7.0)


def test_residual_on_a_rising_tail():
    assert residual([0.0, 3850.0, 3950.0], [1.0, 2.0, 6.0]) == pytest.approx(4.0)


def test_residual_at_a_sample():
    assert residual([1000.0, RESIDUAL, 4000.0], [3.0, 0.05, 0.04]) == pytest.approx(0.05)


def test_residual_of_a_short_run_fails():
    with pytest.raises(SystemExit, match="before 3900 ns"):
        residual([0.0, 1000.0, 3800.0], [2.0, 1.0, 0.5])


def test_study_run_missing_fails(tmp_path, monkeypatch):
    import plot_hbm_tail
    monkeypatch.setattr(plot_hbm_tail, "STUDY", tmp_path / "driver_window")
    with pytest.raises(SystemExit, match="run make driver-window first"):
        study_run("nmos_w1_l0.5")
