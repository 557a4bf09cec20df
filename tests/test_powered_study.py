# ============================================================================
# test_powered_study.py   netlist edits and table of the powered study
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import powered_study  # noqa: E402
from powered_study import CORNERS, COSTS, LIMITED, VARIANTS, table  # noqa: E402
from signoff_deck import edited  # noqa: E402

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


def results(variant, limited, full=None):
    """Figures of every run of one variant; each supply's runs take the figures given a corner."""
    quiet = {"i_5us": 1e-9, "t_release": 1e-7, "rail_min": 1.5, "t_brownout": 1e-8}
    found = {}
    for index, corner in enumerate(CORNERS):
        found[(variant, "powered", corner)] = dict(quiet, vdd_peak=3.5, **(full or {}).get(index, {}))
        found[(variant, "powered", f"{corner}_{LIMITED}")] = dict(quiet, vdd_peak=3.5, **limited.get(index, {}))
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


# each supply's worst current, latest release, lowest rail and longest
# brown-out, whichever corner holds them
WORST = {"i_5us": 5e-7, "t_release": 2e-6, "rail_min": 0.2, "t_brownout": 1.2e-6}


@pytest.mark.parametrize("corner", [0, 3], ids=["worst-first", "worst-last"])
@pytest.mark.parametrize("supply, columns", [("full", slice(5, 9)), ("limited", slice(9, 13))])
def test_supply_takes_the_worst(corner, supply, columns):
    worst = {corner: WORST}
    found = results("baseline", worst if supply == "limited" else {}, worst if supply == "full" else None)
    cells = row(table(found, ["baseline"]), "baseline")
    assert cells[columns] == ["0.5", "2", "0.2", "1.2"]
    other = slice(9, 13) if supply == "full" else slice(5, 9)
    assert cells[other] == ["0.001", "0.1", "1.5", "0.01"]


def test_failed_run_is_marked():
    found = results("baseline", {})
    found[("baseline", "step", "ff_hot")] = None
    cells = row(table(found, ["baseline"]), "baseline")
    assert "failed" in cells


def test_missing_figure_fails():
    found = results("baseline", {})
    del found[("baseline", "standby", "ss_cold")]["i_standby"]
    with pytest.raises(SystemExit, match="i_standby"):
        table(found, ["baseline"])


def test_unknown_variant_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["powered_study.py", "--variants", "no_such_variant"])
    with pytest.raises(SystemExit, match="no_such_variant"):
        powered_study.main()
