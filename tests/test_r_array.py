# ============================================================================
# test_r_array.py   array resistance from the drawn clamp layout
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
TOOL    = ROOT / "tools" / "r_array.py"
CASES   = Path(__file__).resolve().parent / "cases"
MACRO   = ROOT / "build" / "layout" / "gintrig.gds"
BFET    = ROOT / "build" / "layout" / "gintrig_bfet.gds"
BENCHES = ["stress_1a", "stress_2a", "powered", "negative_1a", "hbm_2kv", "hbm_4kv",
           "vftlp_1a", "vftlp_2a", "pad_ps_1a", "pad_ns_1a", "pad_pd_1a", "pad_nd_1a"]
MACRO5V   = ROOT / "build" / "layout5v" / "gintrig5v.gds"
BENCHES5V = ["stress_1a", "stress_2a", "powered", "negative_1a", "hbm_2kv", "hbm_4kv",
             "pad_ps_1a", "pad_ns_1a", "pad_pd_1a", "pad_nd_1a"]
BUDGET  = 0.2
TIMEOUT = 120

# five times under the 100 ns level of 3.2e7 A/cm2 in every metal layer at
# 2 A (architecture, sections 10 and 13.1)
DENSITY = 3.2e7 / 5
METALS  = ["li", "m1", "m2", "m3", "m4", "m5"]

sys.path.insert(0, str(ROOT / "tools"))
import r_array  # noqa: E402

TOLERANCE = 0.01

# GDS layer and datatype as Magic writes them for sky130, kept apart from the
# tool's own table so that a wrong number there fails the known answers
GDS = {
    "diff":  (65, 20), "licon": (66, 44), "li":   (67, 20), "mcon": (67, 44),
    "m1":    (68, 20), "via1":  (68, 44), "m2":   (69, 20), "via2": (69, 44),
    "m3":    (70, 20), "via3":  (70, 44), "m4":   (71, 20), "via4": (71, 44),
    "m5":    (72, 20),
}
LABEL_GDS = {"m4": (71, 5), "m5": (72, 5)}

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

# Worst figures at 2 A, with the net that sets them (None on a tie). The
# VDD li run carries 1 A and the VSS metal1 runs 1 A each, the VDD mcon
# takes the whole 2 A and the two VDD licons 1 A each.
SMALL_DENSITY = {
    "li": (2 * 0.5 / (0.2 * 0.10) * 1e8, "VDD"),
    "m1": (2 * 0.5 / (0.4 * 0.36) * 1e8, "VSS"),
    "m2": (0.0, None),
    "m3": (2 / (0.4 * 0.845) * 1e8, None),
}
SMALL_CUT = {
    "licon": (2 / 2, "VDD"),
    "mcon":  (2.0, "VDD"),
    "via1":  (2.0, None),
    "via2":  (2.0, None),
    "via3":  (2.0, None),
}

# ----------------------------------------------------------------------------
# Hand-computed stages of tests/cases/r_array_plates.txt (ohm, for 1 A)
# ----------------------------------------------------------------------------
# The cuts of the metal4 and metal5 strips span the whole strip width,
# so the current flows along them. The cuts of li, metal1 and metal2 all sit
# on one point of the long axis, so those stages are 0.
# VDD m3: 1 A over 9.5 um of 0.4 um metal3. VSS m3: 4.2 um of 0.8 um.
# VDD m4: 1 A over the 19.0 um of 1 um metal4 between the via3 and the via4
# pair, plus a third of each cut's length, because the via3 draws evenly and
# the 0.38 ohm of the via4 is large against the metal4 under it.
# VSS m4: the same along the L of 0.8 um metal4, 10.0 um up and 8.4 um
# across, plus 0.56 squares for the corner square.
# m5: the bus lands evenly on a strip of L = 20 um, width W, with the via4
# over the first a = 0.8 um, which gives Rs (L - a)^2 / (3 W L).

PLATES_EXPECTED = {
    ("VDD", "licon"): 185.0,
    ("VDD", "li"):    0.0,
    ("VDD", "mcon"):  9.3,
    ("VDD", "m1"):    0.0,
    ("VDD", "via1"):  4.5 / 4,
    ("VDD", "m2"):    0.0,
    ("VDD", "via2"):  3.41,
    ("VDD", "m3"):    0.047 * 9.5 / 0.4,
    ("VDD", "via3"):  3.41,
    ("VDD", "m4"):    0.047 * (0.2 / 3 + 19.0 + 0.8 / 3) / 1.0,
    ("VDD", "via4"):  0.38 / 2,
    ("VDD", "m5"):    0.029 * 19.2 ** 2 / (3 * 1.0 * 20),
    ("VSS", "licon"): 185.0 / 2,
    ("VSS", "li"):    0.0,
    ("VSS", "mcon"):  9.3,
    ("VSS", "m1"):    0.0,
    ("VSS", "via1"):  4.5 / 3,
    ("VSS", "m2"):    0.0,
    ("VSS", "via2"):  3.41,
    ("VSS", "m3"):    0.047 * 4.2 / 0.8,
    ("VSS", "via3"):  3.41,
    ("VSS", "m4"):    0.047 * (0.2 / 3 / 0.8 + 10.0 / 0.8 + 0.56 + 8.4 / 0.8 + 0.8 / 3 / 0.8),
    ("VSS", "via4"):  0.38,
    ("VSS", "m5"):    0.029 * 19.2 ** 2 / (3 * 0.8 * 20),
}

# At 2 A the whole current crosses the 0.4 um VDD metal3 and the 0.8 um VSS
# metal4, and 19.2 / 20 of it the metal5 at the via4 edge, narrowest on VSS.
# The single VDD licon and VSS via4 carry 2 A, and the three VSS via1 share it.
PLATES_DENSITY = {
    "li": (0.0, None),
    "m1": (0.0, None),
    "m2": (0.0, None),
    "m3": (2 / (0.4 * 0.845) * 1e8, "VDD"),
    "m4": (2 / (0.8 * 0.845) * 1e8, "VSS"),
    "m5": (2 * 19.2 / 20 / (0.8 * 1.26) * 1e8, "VSS"),
}
PLATES_CUT = {
    "licon": (2.0, "VDD"),
    "mcon":  (2.0, None),
    "via1":  (2 / 3, "VSS"),
    "via2":  (2.0, None),
    "via3":  (2.0, None),
    "via4":  (2.0, "VSS"),
}

# a small transistor on VDD outside the BFET cell, tied to its metal1
DRIVER = [
    ("diff",  (0.5,   -3.0,   1.5,   -2.0)),
    ("licon", (0.915, -2.585, 1.085, -2.415)),
    ("li",    (0.8,   -2.7,   1.2,   -2.3)),
    ("mcon",  (0.915, -2.585, 1.085, -2.415)),
    ("m1",    (0.7,   -2.7,   1.3,   0.3)),
]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def case_layout(lines):
    """Layout of a case, on the layers that Magic writes."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "label":
            top = fields[4] if len(fields) > 4 else "m4"
            index = layout.layer(*LABEL_GDS[top])
            cell.shapes(index).insert(db.DText(fields[1], float(fields[2]), float(fields[3])))
            continue
        index = layout.layer(*GDS[fields[0]])
        cell.shapes(index).insert(db.DBox(*map(float, fields[1:5])))
    return layout, cell


def write_case(source, target, edit=None):
    lines = source.read_text().splitlines()
    if edit is not None:
        lines = edit(lines)
    layout, _ = case_layout(lines)
    layout.write(str(target))
    return target


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *arguments],
                          capture_output=True, text=True, timeout=TIMEOUT)


def figure(output, name="r_array"):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert match, f"r_array.py printed no {name}:\n{output}"
    return float(match.group(1))


def worst_lines(output, kind):
    """name -> (value, net) from the j_max or i_max lines."""
    found = {}
    for match in re.finditer(rf"^{kind}\.(\w+) = (\S+) \S+\s+\((\w+)\)$", output, re.MULTILINE):
        found[match.group(1)] = (float(match.group(2)), match.group(3))
    return found


def stage_values(result):
    return {(net, name): value for net, net_result in result.items() for name, _, value in net_result.stages}


def check_worst(found, expected):
    assert set(found) == set(expected)
    for name, (value, net) in expected.items():
        assert found[name][0] == pytest.approx(value, rel=TOLERANCE, abs=1e-6), name
        if net is not None:
            assert found[name][1] == net, name


# The macro is read once. A missing macro fails each test that needs it,
# in the test itself, so it is reported as a failure and not as an error.
@pytest.fixture(scope="module")
def macro_run():
    if not MACRO.is_file():
        return None
    return run_tool("--gds", str(MACRO), "--cell", "gintrig")


@pytest.fixture(scope="module")
def macro5v_run():
    if not MACRO5V.is_file():
        return None
    return run_tool("--gds", str(MACRO5V), "--cell", "gintrig5v", "--device", "gintrig5v_bfet")


def macro_figure(run, macro=MACRO):
    return figure(macro_output(run, macro))


def macro_output(run, macro=MACRO):
    assert run is not None, f"{macro.relative_to(ROOT)} is missing; the clamp macro must be drawn first"
    assert run.returncode == 0, run.stderr
    return run.stdout


# ----------------------------------------------------------------------------
# Known answer, metal4 labels only
# ----------------------------------------------------------------------------

def test_small_case_stages(tmp_path):
    gds = write_case(CASES / "r_array_small.txt", tmp_path / "case.gds")
    found = stage_values(r_array.compute(str(gds), "case"))
    assert set(found) == set(EXPECTED)
    for key, expected in EXPECTED.items():
        assert found[key] == pytest.approx(expected, rel=TOLERANCE, abs=1e-9), key


def test_small_case_worst(tmp_path):
    gds = write_case(CASES / "r_array_small.txt", tmp_path / "case.gds")
    result = run_tool("--gds", str(gds), "--cell", "case")
    assert result.returncode == 0, result.stderr
    check_worst(worst_lines(result.stdout, "j_max"), SMALL_DENSITY)
    check_worst(worst_lines(result.stdout, "i_max"), SMALL_CUT)


# ----------------------------------------------------------------------------
# Known answer, metal5 plates
# ----------------------------------------------------------------------------

def test_plates_case_stages(tmp_path):
    gds = write_case(CASES / "r_array_plates.txt", tmp_path / "plates.gds")
    result = r_array.compute(str(gds), "case")
    assert result["VDD"].top == "m5", "the metal5 label must win over the metal4 one"
    found = stage_values(result)
    assert set(found) == set(PLATES_EXPECTED)
    for key, expected in PLATES_EXPECTED.items():
        assert found[key] == pytest.approx(expected, rel=TOLERANCE, abs=1e-9), key


@pytest.mark.parametrize("case, expected", [("r_array_small.txt", EXPECTED),
                                            ("r_array_plates.txt", PLATES_EXPECTED)])
def test_case_totals(tmp_path, case, expected):
    gds = write_case(CASES / case, tmp_path / "case.gds")
    result = run_tool("--gds", str(gds), "--cell", "case")
    assert result.returncode == 0, result.stderr
    for net in r_array.NETS:
        share = sum(value for (owner, _), value in expected.items() if owner == net)
        assert figure(result.stdout, f"r_array_{net.lower()}") == pytest.approx(share, rel=TOLERANCE)
    assert figure(result.stdout) == pytest.approx(sum(expected.values()), rel=TOLERANCE)


def test_plates_case_worst(tmp_path):
    gds = write_case(CASES / "r_array_plates.txt", tmp_path / "plates.gds")
    result = run_tool("--gds", str(gds), "--cell", "case")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^i_clamp = 2 A$", result.stdout, re.MULTILINE), result.stdout
    check_worst(worst_lines(result.stdout, "j_max"), PLATES_DENSITY)
    check_worst(worst_lines(result.stdout, "i_max"), PLATES_CUT)


def test_only_device_diffusion_counts(tmp_path):
    import klayout.db as db
    layout, cell = case_layout((CASES / "r_array_small.txt").read_text().splitlines())
    device = layout.create_cell(r_array.DEVICE)
    diffusion = layout.layer(*GDS["diff"])
    device.shapes(diffusion).insert(cell.shapes(diffusion))
    cell.shapes(diffusion).clear()
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    for name, box in DRIVER:
        cell.shapes(layout.layer(*GDS[name])).insert(db.DBox(*box))
    gds = tmp_path / "device.gds"
    layout.write(str(gds))

    found = stage_values(r_array.compute(str(gds), "case"))
    for key, expected in EXPECTED.items():
        assert found[key] == pytest.approx(expected, rel=TOLERANCE, abs=1e-9), key

    # the driver's licon is on the VDD path once every diffusion counts
    everything = stage_values(r_array.compute(str(gds), "case", device="no_such_cell"))
    assert everything[("VDD", "licon")] == pytest.approx(185.0 / 3, rel=TOLERANCE)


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


def test_truncated_layout_fails(tmp_path):
    gds = write_case(CASES / "r_array_plates.txt", tmp_path / "plates.gds")
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    result = run_tool("--gds", str(gds), "--cell", "case")
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_missing_cell_fails(tmp_path):
    gds = write_case(CASES / "r_array_small.txt", tmp_path / "case.gds")
    result = run_tool("--gds", str(gds), "--cell", "gintrig_bfet")
    assert result.returncode != 0
    assert "gintrig_bfet" in result.stderr


def test_default_layout_is_the_macro():
    result = run_tool()
    if MACRO.is_file():
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert str(MACRO) in result.stderr


def test_metal5_plate_without_via4_fails(tmp_path):
    def drop_vss_via4(lines):
        return [line for line in lines if not line.startswith("via4   59.6")]
    gds = write_case(CASES / "r_array_plates.txt", tmp_path / "open.gds", drop_vss_via4)
    result = run_tool("--gds", str(gds), "--cell", "case")
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert "VSS metal5" in result.stderr and "via4" in result.stderr


def test_label_off_metal5_fails(tmp_path):
    def move_vdd_label(lines):
        return [line.replace("label  VDD    30.0   10.0", "label  VDD    45.0   10.0") for line in lines]
    gds = write_case(CASES / "r_array_plates.txt", tmp_path / "off.gds", move_vdd_label)
    result = run_tool("--gds", str(gds), "--cell", "case")
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert "VDD label" in result.stderr and "metal5" in result.stderr


def test_missing_via_layer_fails(tmp_path):
    def drop_via2(lines):
        return [line for line in lines if not line.startswith("via2")]
    gds = write_case(CASES / "r_array_plates.txt", tmp_path / "novia2.gds", drop_via2)
    result = run_tool("--gds", str(gds), "--cell", "case")
    assert result.returncode != 0
    assert "error:" in result.stderr and "via2" in result.stderr


# ----------------------------------------------------------------------------
# Drawn layout against its budget and the stress benches
# ----------------------------------------------------------------------------

def test_bfet_alone_runs():
    assert BFET.is_file(), f"{BFET.relative_to(ROOT)} is missing; run make layout first"
    result = run_tool("--gds", str(BFET), "--cell", "gintrig_bfet")
    assert result.returncode == 0, result.stderr
    total = figure(result.stdout)
    assert figure(result.stdout, "r_array_vdd") + figure(result.stdout, "r_array_vss") == pytest.approx(total, rel=1e-4)
    assert total <= BUDGET, f"r_array of the BFET alone is {total:.4f} ohm, over the {BUDGET} ohm budget"


def test_array_within_budget(macro_run):
    drawn = macro_figure(macro_run)
    assert drawn <= BUDGET, f"r_array is {drawn:.4f} ohm, over the {BUDGET} ohm budget"


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_carries_array_resistance(bench, macro_run):
    drawn = macro_figure(macro_run)
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    match = re.search(r"^\.param\s+r_array\s*=\s*(\S+)", text, re.MULTILINE)
    assert match, f"benches/{bench}.sp sets no r_array"
    carried = float(match.group(1))
    assert carried >= drawn, \
        f"benches/{bench}.sp carries r_array = {carried}, below the drawn {drawn:.4f} ohm"


# ----------------------------------------------------------------------------
# Gintrig5v macro
# ----------------------------------------------------------------------------

def test_array5v_within_budget(macro5v_run):
    drawn = macro_figure(macro5v_run, MACRO5V)
    assert drawn <= BUDGET, f"r_array of Gintrig5v is {drawn:.4f} ohm, over the {BUDGET} ohm budget"


@pytest.mark.parametrize("bench", BENCHES5V)
def test_bench5v_carries_array_resistance(bench, macro5v_run):
    drawn = macro_figure(macro5v_run, MACRO5V)
    text = (ROOT / "benches" / "gintrig5v" / f"{bench}.sp").read_text()
    match = re.search(r"^\.param\s+r_array\s*=\s*(\S+)", text, re.MULTILINE)
    assert match, f"benches/gintrig5v/{bench}.sp sets no r_array"
    carried = float(match.group(1))
    assert carried >= max(drawn, BUDGET), \
        f"benches/gintrig5v/{bench}.sp carries r_array = {carried}, below the larger of " \
        f"the drawn {drawn:.4f} ohm and the {BUDGET} ohm budget"


# ----------------------------------------------------------------------------
# Current density of both macros at 2 A
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("which", ["gintrig", "gintrig5v"])
def test_macro_density_under_level(which, macro_run, macro5v_run):
    run, macro = (macro_run, MACRO) if which == "gintrig" else (macro5v_run, MACRO5V)
    found = worst_lines(macro_output(run, macro), "j_max")
    assert set(found) == set(METALS), f"r_array.py printed j_max for {sorted(found)}"
    over = {name: value for name, (value, _) in found.items() if value >= DENSITY}
    assert not over, f"{which}: worst density over {DENSITY:.3g} A/cm2 in {over}"
