# ============================================================================
# test_r_array.py   array resistance from the drawn BFET layout
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
TOOL    = ROOT / "tools" / "r_array.py"
CASES   = Path(__file__).resolve().parent / "cases"
LAYOUT  = ROOT / "build" / "layout" / "gintrig_bfet.gds"
BENCHES = ["stress_1a", "stress_2a"]
BUDGET  = 0.2
TIMEOUT = 120

sys.path.insert(0, str(ROOT / "tools"))
import r_array  # noqa: E402

# ----------------------------------------------------------------------------
# Hand-computed stages of tests/cases/r_array_small.txt (ohm, for 1 A)
# ----------------------------------------------------------------------------
# VDD li: 0.5 A over 2 um of 0.2 um li, 0.25 * 12.8 * 2 / 0.2.
# VSS li: the middle contact's 1/3 A splits over two 1 um runs.
# VSS m1: 0.5 A from each mcon over 1 um of 0.4 um metal1 to the via1.
# m3: the whole 1 A over 5.5 um (VDD) or 2.5 um (VSS) of 0.4 um metal3.

EXPECTED = {
    ("VDD", "licon"): 185.0 / 2,
    ("VDD", "li"):    32.0,
    ("VDD", "mcon"):  9.3,
    ("VDD", "m1"):    0.0,
    ("VDD", "via1"):  4.5,
    ("VDD", "m2"):    0.0,
    ("VDD", "via2"):  3.41,
    ("VDD", "m3"):    0.047 * 5.5 / 0.4,
    ("VDD", "via3"):  3.41,
    ("VSS", "licon"): 185.0 / 3,
    ("VSS", "li"):    2 * (1 / 6) ** 2 * 12.8 * 1 / 0.2,
    ("VSS", "mcon"):  9.3 / 2,
    ("VSS", "m1"):    2 * 0.5 ** 2 * 0.125 * 1 / 0.4,
    ("VSS", "via1"):  4.5,
    ("VSS", "m2"):    0.0,
    ("VSS", "via2"):  3.41,
    ("VSS", "m3"):    0.047 * 2.5 / 0.4,
    ("VSS", "via3"):  3.41,
}
TOLERANCE = 0.01


def write_case(source, target):
    """GDS of a case file, on the layers that Magic writes."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for line in source.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "label":
            index = layout.layer(*r_array.LABELS[0])
            cell.shapes(index).insert(db.DText(fields[1], float(fields[2]), float(fields[3])))
            continue
        index = layout.layer(*r_array.LAYERS[fields[0]])
        cell.shapes(index).insert(db.DBox(*map(float, fields[1:5])))
    layout.write(str(target))


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *arguments],
                          capture_output=True, text=True, timeout=TIMEOUT)


def figure(output):
    match = re.search(r"^r_array = (\S+)$", output, re.MULTILINE)
    assert match, f"r_array.py printed no figure:\n{output}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def array_figure():
    assert LAYOUT.is_file(), f"{LAYOUT.relative_to(ROOT)} is missing; run make layout first"
    result = run_tool("--gds", str(LAYOUT))
    assert result.returncode == 0, result.stderr
    return figure(result.stdout)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_small_case_stages(tmp_path):
    gds = tmp_path / "case.gds"
    write_case(CASES / "r_array_small.txt", gds)
    result = r_array.compute(str(gds), "case")
    found = {(net, name): value for net, stages in result.items() for name, _, value in stages}
    assert set(found) == set(EXPECTED)
    for key, expected in EXPECTED.items():
        assert found[key] == pytest.approx(expected, rel=TOLERANCE, abs=1e-9), key


def test_small_case_total(tmp_path):
    gds = tmp_path / "case.gds"
    write_case(CASES / "r_array_small.txt", gds)
    result = run_tool("--gds", str(gds), "--cell", "case")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(sum(EXPECTED.values()), rel=TOLERANCE)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    missing = tmp_path / "absent.gds"
    result = run_tool("--gds", str(missing))
    assert result.returncode != 0
    assert str(missing) in result.stderr


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_tool("--gds", str(garbled))
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "case.gds"
    write_case(CASES / "r_array_small.txt", gds)
    result = run_tool("--gds", str(gds), "--cell", "gintrig_bfet")
    assert result.returncode != 0
    assert "gintrig_bfet" in result.stderr


# ----------------------------------------------------------------------------
# Drawn array against its budget and the stress benches
# ----------------------------------------------------------------------------

def test_array_within_budget(array_figure):
    assert array_figure <= BUDGET, f"r_array is {array_figure:.4f} ohm, over the {BUDGET} ohm budget"


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_carries_array_resistance(bench, array_figure):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    match = re.search(r"^\.param\s+r_array\s*=\s*(\S+)", text, re.MULTILINE)
    assert match, f"benches/{bench}.sp sets no r_array"
    carried = float(match.group(1))
    assert carried >= array_figure, \
        f"benches/{bench}.sp carries r_array = {carried}, below the drawn {array_figure:.4f} ohm"
