# ============================================================================
# test_symbols.py   macro symbols placed in a chip schematic
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASE  = ROOT / "tests" / "cases" / "macro_symbols.sch"
RC    = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert RC.is_file(), f"the sky130A xschemrc is missing ({RC})"
    out = tmp_path_factory.mktemp("symbols")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RC),
         "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}; set undo_type memory",
         "-o", str(out), str(CASE)],
        capture_output=True, text=True, timeout=120, env={**os.environ, "HOME": str(home)})
    assert result.returncode == 0, result.stdout + result.stderr
    path = out / "macro_symbols.spice"
    assert path.is_file(), "xschem wrote no netlist"
    return path.read_text()


@pytest.mark.parametrize("instance, rail, cell", [("xclamp18", "VDD18", "gintrig"),
                                                  ("xclamp50", "VDD50", "gintrig5v")])
def test_instance_on_its_rails(netlist, instance, rail, cell):
    assert re.search(rf"^{instance} {rail} VSS {cell}$", netlist, re.MULTILINE), netlist


@pytest.mark.parametrize("cell", ["gintrig", "gintrig5v"])
def test_assembly_included_and_no_empty_subcircuit(netlist, cell):
    assert f".include {ROOT / 'cells' / (cell + '.spice')}" in netlist
    assert not re.search(rf"^\.subckt {cell}\b", netlist, re.MULTILINE), \
        f"xschem wrote an empty subcircuit for {cell}"
