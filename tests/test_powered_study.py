# ============================================================================
# test_powered_study.py   netlist edits and table of the powered study
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import powered_study  # noqa: E402
from powered_study import CORNERS, COSTS, LIMITED, VARIANTS, edited, table  # noqa: E402

# the leaf lines of the schematic netlist that signoff composes, as the
# variants expect them
NETLIST = """.subckt gintrig_detector VDD DET VSS
XR4 n4 n3 VSS sky130_fd_pr__res_high_po_1p41 l=53.07 mult=1 m=1
XC1 DET VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
XC2 DET VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
.ends
.subckt gintrig_driver VDD DET GATE VSS
XM1 GATE DET VDD VDD sky130_fd_pr__pfet_01v8 l=0.25 w=200 nf=20 ad=1 mult=1 m=1
XM2 GATE DET VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=1 mult=1 m=1
.ends
.subckt gintrig_keeper VDD GATE VSS
XM1 GATE VDD VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=1 mult=1 m=1
.ends
"""


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_every_variant_applies(name):
    changed = edited(NETLIST, VARIANTS[name], name)
    if name == "baseline":
        assert changed == NETLIST
    else:
        assert changed != NETLIST


def test_driver_width_edit():
    changed = edited(NETLIST, VARIANTS["pmos_w2000"], "pmos_w2000")
    assert "pfet_01v8 l=0.25 w=2000 nf=200 ad=1" in changed
    assert "nfet_01v8 l=8 w=0.42" in changed


def test_keeper_edit_leaves_the_driver():
    changed = edited(NETLIST, VARIANTS["keeper_l2"], "keeper_l2")
    assert "XM1 GATE VDD VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=0.42" in changed
    assert "XM2 GATE DET VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42" in changed


def test_detector_edits():
    four = edited(NETLIST, VARIANTS["detector_4pf"], "detector_4pf")
    assert four.count("sky130_fd_pr__cap_mim_m3_1") == 4
    split = edited(NETLIST, VARIANTS["detector_split"], "detector_split")
    assert "XC1 n4 VSS" in split and "XC2 DET VSS" in split


def test_edit_that_matches_nothing_fails():
    garbled = NETLIST.replace("pfet_01v8 l=0.25", "pfet_01v8 l=0.5")
    with pytest.raises(SystemExit, match="pmos_l020"):
        edited(garbled, VARIANTS["pmos_l020"], "pmos_l020")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def results(variant, release_times, currents):
    """Figures of every run of one variant; the limited runs take the given releases."""
    found = {}
    for corner, release, current in zip(CORNERS, release_times, currents):
        found[(variant, "powered", corner)] = {"vdd_peak": 3.5, "i_5us": 1e-9, "t_release": 1e-7}
        found[(variant, "powered", f"{corner}_{LIMITED}")] = {"vdd_peak": 3.5, "i_5us": current,
                                                             "t_release": release}
    for corner in COSTS:
        found[(variant, "stress_1a", corner)] = {"gate_hold_min": 0.95}
        found[(variant, "step", corner)] = {"i_peak": 40e-6}
        found[(variant, "ramp_fast", corner)] = {"i_2us": 2e-6, "i_3us": 3e-7}
        found[(variant, "standby", corner)] = {"i_standby": 3e-7}
    return found


def row(text, variant):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == variant:
            return cells
    pytest.fail(f"no row {variant} in\n{text}")


# the latest release and the largest current, whichever corner holds them
@pytest.mark.parametrize("releases, currents", [
    ([2e-6, 1e-6, 1e-6, 1e-6], [5e-7, 1e-7, 1e-7, 1e-7]),
    ([1e-6, 1e-6, 1e-6, 2e-6], [1e-7, 1e-7, 1e-7, 5e-7]),
])
def test_limited_release_takes_the_worst(releases, currents):
    cells = row(table(results("baseline", releases, currents), ["baseline"]), "baseline")
    assert cells[5] == "0.5"
    assert cells[6] == "2"


def test_failed_run_is_marked():
    found = results("baseline", [1e-6] * 4, [1e-7] * 4)
    found[("baseline", "step", "ff_hot")] = None
    cells = row(table(found, ["baseline"]), "baseline")
    assert "failed" in cells


def test_missing_figure_fails():
    found = results("baseline", [1e-6] * 4, [1e-7] * 4)
    del found[("baseline", "standby", "ss_cold")]["i_standby"]
    with pytest.raises(SystemExit, match="i_standby"):
        table(found, ["baseline"])


def test_unknown_variant_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["powered_study.py", "--variants", "no_such_variant"])
    with pytest.raises(SystemExit, match="no_such_variant"):
        powered_study.main()
