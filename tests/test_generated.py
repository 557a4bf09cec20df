# ============================================================================
# test_generated.py   committed symbols equal what generate.py writes
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
FILES = ["gintrig_detector.sym", "gintrig_driver.sym", "gintrig_keeper.sym",
         "gintrig_bfet.sym", "gintrig_bfet.sch",
         "gintrig5v_detector.sym", "gintrig5v_driver.sym", "gintrig5v_keeper.sym",
         "gintrig5v_bfet.sym", "gintrig5v_bfet.sch", "gintrig.sym", "gintrig5v.sym",
         "gintrig_pad.sym"]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    subprocess.run([sys.executable, str(CELLS / "generate.py"), "--out", str(out)],
                   check=True, timeout=60)
    return out


@pytest.mark.parametrize("name", FILES)
def test_committed_equals_generated(generated, name):
    assert (generated / name).read_text() == (CELLS / name).read_text(), \
        f"cells/{name} differs from what cells/generate.py writes"
