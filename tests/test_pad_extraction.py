# ============================================================================
# test_pad_extraction.py   rs_int=0 on the extracted pad diodes
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pad_extraction  # noqa: E402
from pad_extraction import NetlistError, with_rs_int  # noqa: E402

CASE      = ROOT / "tests" / "cases" / "pad_extracted.spice"
TOOL      = ROOT / "tools" / "pad_extraction.py"
DRAWN     = ROOT / "build" / "layout_pad" / "gintrig_pad_extracted.spice"
SCHEMATIC = ROOT / "build" / "xschem" / "gintrig_pad.spice"


def test_known_answer():
    text, diodes = with_rs_int(CASE.read_text())
    assert diodes == 2
    source = CASE.read_text().splitlines()
    lines = text.splitlines()
    assert len(lines) == len(source)
    for before, after in zip(source, lines):
        if "sky130_fd_pr__diode_" in before:
            assert after == before + " rs_int=0"
        else:
            assert after == before


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("extracted by Magic", "written by hand"), "Magic extraction"),
    (lambda text: text.replace("perim=80.9 area=18\nX1", "perim=80.9 area=\nX1"), "unparsed diode line 3"),
    (lambda text: text.replace("area=18\nX1", "area=18 rs_int=0\nX1"), "already sets rs_int"),
    (lambda text: re.sub(r"^X.*\n", "", text, flags=re.MULTILINE), "holds no"),
    (lambda text: "", "Magic extraction"),
])
def test_garbled_netlist_fails(edit, words):
    with pytest.raises(NetlistError, match=words):
        with_rs_int(edit(CASE.read_text()))


def test_missing_source_fails(tmp_path):
    missing = tmp_path / "none.spice"
    result = subprocess.run([sys.executable, str(TOOL), "--source", str(missing), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert str(missing) in result.stderr
    assert not (tmp_path / "out").exists()


def test_main_writes_the_netlist(tmp_path, monkeypatch):
    out = tmp_path / "out.spice"
    monkeypatch.setattr(sys, "argv", ["pad_extraction.py", "--source", str(CASE), "--out", str(out)])
    assert pad_extraction.main() == 0
    assert out.read_text().count("rs_int=0") == 2


def test_drawn_cell_every_diode_zero():
    assert DRAWN.is_file(), f"{DRAWN.relative_to(ROOT)} is missing; run make pad-extraction"
    assert SCHEMATIC.is_file(), f"{SCHEMATIC.relative_to(ROOT)} is missing; run make netlists"
    drawn = [line for line in DRAWN.read_text().splitlines() if "sky130_fd_pr__diode_" in line]
    schematic = [line for line in SCHEMATIC.read_text().splitlines() if "sky130_fd_pr__diode_" in line]
    assert drawn and all(line.endswith(" rs_int=0") for line in drawn)
    for model in ("pd2nw_05v5", "pw2nd_05v5"):
        assert sum(model in line for line in drawn) == sum(model in line for line in schematic), model
