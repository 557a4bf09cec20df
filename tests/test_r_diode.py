# ============================================================================
# test_r_diode.py   pad diode series resistance from the drawing
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
TOOL     = ROOT / "tools" / "r_diode.py"
CASES    = Path(__file__).resolve().parent / "cases"
PAD_CELL = ROOT / "build" / "layout_pad" / "gintrig_pad.gds"
PAD_INC  = ROOT / "benches" / "common" / "pad.inc"
PROCS    = ROOT / "layout" / "gintrig_procs.tcl"
TIMEOUT  = 300

sys.path.insert(0, str(ROOT / "tools"))
import r_diode  # noqa: E402

# The semiconductor and cut stages are closed forms and the conductor
# stages of the cases are exact line solutions, so the match is tight.
# Printed figures carry six significant digits.
TIGHT   = 1e-6
PRINTED = 1e-5

# GDS layer and datatype as Magic writes them for sky130, kept apart from
# the tool's own tables so that a wrong number there fails the known answers
GDS = {
    "diff":  (65, 20), "tap":   (65, 44), "pplus": (94, 20), "nplus": (93, 44),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "m1":    (68, 20),
    "via1":  (68, 44), "m2":    (69, 20), "via2":  (69, 44), "m3":    (70, 20),
    "via3":  (70, 44), "m4":    (71, 20), "via4":  (71, 44), "m5":    (72, 20),
}
LABEL_GDS = (72, 5)
TOP = "gintrig_pad"

# ----------------------------------------------------------------------------
# Hand-computed stages of tests/cases/r_diode_pair.txt (ohm, for 1 A)
# ----------------------------------------------------------------------------
# Upper stripe, 950 ohm/sq n-well, w 1.0, L 10, g 0.5, one 0.17 um column:
#   950 / 10 * (1.0 / 12 + 0.5 / 2) + 197 * (1.0 - 0.17) / (12 * 10)
#   = 31.666667 + 1.362583 = 33.029250, two in parallel 16.514625.
# Lower stripe, 4400 ohm/sq p-well, w 0.8, L 8, g 0.4, one 0.17 um column:
#   4400 / 8 * (0.8 / 12 + 0.4 / 2) + 120 * (0.8 - 0.17) / (12 * 8)
#   = 146.666667 + 0.7875 = 147.454167, two in parallel 73.727083.
# licon: 6 p+ stripe cuts (585 / 6) and 6 n+ tap cuts (185 / 6) upper,
# 4 n+ stripe cuts (185 / 4) and 3 p+ tap cuts (585 / 3) lower. Taking
# every PAD cut for both diodes would give 10.
# li: each licon has an mcon over it, so no li current flows along.
# PAD m1, upper: 1/6 A over 4 um of 0.3 um metal1 each side of the via1,
#   4 * (1/6)^2 * 0.125 * 4 / 0.3.
# PAD m1, lower: 1/4 A over 3 um and 1 um of 0.3 um metal1 per stripe,
#   2 * (1/4)^2 * 0.125 * (3 + 1) / 0.3.
# VDD m1: 1/6 A over 4 um, then 1/3 A over 3.5 um of 0.2 um metal1, on
#   three strips. VSS m1: 1/3 A over 4 um of 0.2 um metal1, three strips.
# m2 bars 0.4 um wide, via2 in the middle: PAD 0.5 A over 1.1 um (upper)
#   or 0.9 um (lower) each side; VDD 1/3 A over 2.2 um and VSS 1/3 A over
#   1.8 um each side.
# PAD m3: the whole 1 A over 4.7 um (upper) or 4.9 um (lower) of the
#   shared 0.4 um bar to its via3. Every other m3, m4 and m5 piece has its
#   cuts stacked over its whole area, so it takes no current across.

UPPER_STRIPE = 950 / 10 * (1.0 / 12 + 0.5 / 2) + 197 * (1.0 - 0.17) / (12 * 10)
LOWER_STRIPE = 4400 / 8 * (0.8 / 12 + 0.4 / 2) + 120 * (0.8 - 0.17) / (12 * 8)

STACK = {"via2": 3.41, "via3": 3.41, "m4": 0.0, "via4": 0.38, "m5": 0.0}

EXPECTED = {
    "upper": {
        "semiconductor": UPPER_STRIPE / 2,
        "PAD.licon": 585 / 6,
        "PAD.li":    0.0,
        "PAD.mcon":  9.3 / 6,
        "PAD.m1":    4 * (1 / 6) ** 2 * 0.125 * 4 / 0.3,
        "PAD.via1":  4.5 / 2,
        "PAD.m2":    2 * 0.5 ** 2 * 0.125 * 1.1 / 0.4,
        "PAD.m3":    0.047 * 4.7 / 0.4,
        **{f"PAD.{name}": value for name, value in STACK.items()},
        "VDD.licon": 185 / 6,
        "VDD.li":    0.0,
        "VDD.mcon":  9.3 / 6,
        "VDD.m1":    3 * ((1 / 6) ** 2 * 0.125 * 4 / 0.2 + (1 / 3) ** 2 * 0.125 * 3.5 / 0.2),
        "VDD.via1":  4.5 / 3,
        "VDD.m2":    2 * (1 / 3) ** 2 * 0.125 * 2.2 / 0.4,
        "VDD.m3":    0.0,
        **{f"VDD.{name}": value for name, value in STACK.items()},
    },
    "lower": {
        "semiconductor": LOWER_STRIPE / 2,
        "PAD.licon": 185 / 4,
        "PAD.li":    0.0,
        "PAD.mcon":  9.3 / 4,
        "PAD.m1":    2 * (1 / 4) ** 2 * 0.125 * (3 + 1) / 0.3,
        "PAD.via1":  4.5 / 2,
        "PAD.m2":    2 * 0.5 ** 2 * 0.125 * 0.9 / 0.4,
        "PAD.m3":    0.047 * 4.9 / 0.4,
        **{f"PAD.{name}": value for name, value in STACK.items()},
        "VSS.licon": 585 / 3,
        "VSS.li":    0.0,
        "VSS.mcon":  9.3 / 3,
        "VSS.m1":    3 * (1 / 3) ** 2 * 0.125 * 4 / 0.2,
        "VSS.via1":  4.5 / 3,
        "VSS.m2":    2 * (1 / 3) ** 2 * 0.125 * 1.8 / 0.4,
        "VSS.m3":    0.0,
        **{f"VSS.{name}": value for name, value in STACK.items()},
    },
}

# ----------------------------------------------------------------------------
# Hand-computed estimates from planned sizes (ohm)
# ----------------------------------------------------------------------------
# w 0.45, L 40: one 0.17 um column fits in 0.45 - 2 * 0.06, so 197 or 120
# ohm/sq act on 0.28 um. A stripe takes 117 cuts along 39.88 um, a tap
# column 118 along 40.06 um, and each tap strip across a stripe's end 2
# along 0.51 um.
# Upper, 24 stripes: 950 / 40 * (0.45 / 12 + 0.34 / 2) / 24 = 0.205339,
#   197 * 0.28 / 480 / 24 = 0.004788, 585 / (24 * 117) = 0.208333,
#   185 / (25 * 118 + 48 * 2) = 185 / 3046 = 0.060735.
# Lower, 32 stripes: 4400 / 40 * 0.2075 / 32 = 0.713281,
#   120 * 0.28 / 480 / 32 = 0.0021875, 185 / 3744 = 0.049412,
#   585 / (33 * 118 + 64 * 2) = 585 / 4022 = 0.145450.
# w 1.0, L 12, 3 stripes: three columns fit in 0.88 um and span 0.85 um,
#   36 cuts along 11.88 um, 35 along a 12.06 um tap column, 3 across each
#   end. Lower: 4400 / 12 * (1 / 12 + 0.17) / 3 = 30.975309,
#   120 * 0.15 / 144 / 3 = 0.041667, 185 / (3 * 3 * 35) = 0.587302,
#   585 / (4 * 35 + 6 * 3) = 585 / 158 = 3.702532.

PLANNED = {
    ("upper", 0.45, 40.0, 24): {"well": 950 / 40 * (0.45 / 12 + 0.34 / 2) / 24,
                                "diffusion": 197 * 0.28 / 480 / 24,
                                "stripe_licon": 585 / (24 * 117),
                                "tap_licon": 185 / (25 * 118 + 48 * 2)},
    ("lower", 0.45, 40.0, 32): {"well": 4400 / 40 * (0.45 / 12 + 0.34 / 2) / 32,
                                "diffusion": 120 * 0.28 / 480 / 32,
                                "stripe_licon": 185 / (32 * 117),
                                "tap_licon": 585 / (33 * 118 + 64 * 2)},
    ("lower", 1.0, 12.0, 3):   {"well": 4400 / 12 * (1.0 / 12 + 0.34 / 2) / 3,
                                "diffusion": 120 * (1.0 - 0.85) / 144 / 3,
                                "stripe_licon": 185 / (3 * 3 * 35),
                                "tap_licon": 585 / (4 * 35 + 6 * 3)},
}

# Trial pad drawn by the kit's generator: (width, length, stripes)
TRIAL = {"upper": (0.45, 15.0, 4), "lower": (1.0, 12.0, 3)}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def case_layout(lines):
    """Layout of a case, on the layers that Magic writes. Every cell but
    the pad cell is placed in it at the origin."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    cell = top
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "cell":
            cell = layout.cell(fields[1])
            if cell is None:
                cell = layout.create_cell(fields[1])
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
            continue
        if fields[0] == "label":
            cell.shapes(layout.layer(*LABEL_GDS)).insert(db.DText(fields[1], float(fields[2]), float(fields[3])))
            continue
        cell.shapes(layout.layer(*GDS[fields[0]])).insert(db.DBox(*map(float, fields[1:5])))
    return layout


def case_lines(*names):
    return [line for name in names for line in (CASES / name).read_text().splitlines()]


def write_case(target, lines):
    case_layout(lines).write(str(target))
    return target


def pair_case(tmp_path, edit=None, extra=()):
    lines = case_lines("r_diode_pair.txt", *extra)
    if edit is not None:
        lines = edit(lines)
    return write_case(tmp_path / "pair.gds", lines)


def cell_lines(lines, cell):
    """Indexes of the lines that belong to one cell of a case."""
    indexes = []
    current = TOP
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == "cell":
            current = fields[1]
        elif current == cell:
            indexes.append(index)
    return indexes


def drop(lines, cell, layer):
    """The case without the shapes of one layer in one cell."""
    gone = {index for index in cell_lines(lines, cell) if lines[index].split()[:1] == [layer]}
    return [line for index, line in enumerate(lines) if index not in gone]


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *arguments],
                          capture_output=True, text=True, timeout=TIMEOUT)


def figures(output):
    """kind -> r_diode from the printed lines, each printed exactly once."""
    found = {}
    for kind in r_diode.DIODES:
        values = re.findall(rf"^r_diode_{kind} = (\S+)$", output, re.MULTILINE)
        assert len(values) == 1, f"r_diode.py printed r_diode_{kind} {len(values)} times:\n{output}"
        found[kind] = float(values[0])
    return found


def stage_values(result):
    return {kind: {name: value for name, _, value in diode.stages} for kind, diode in result.items()}


def check_stages(found, expected):
    for kind, stages in expected.items():
        assert set(found[kind]) == set(stages), kind
        for name, value in stages.items():
            assert found[kind][name] == pytest.approx(value, rel=TIGHT, abs=1e-9), f"{kind}.{name}"


def bench_shortfalls(text, drawn):
    """What the pad include gets wrong against the drawn figures: a
    missing, doubled or unreadable r_diode, or one below the drawing."""
    shortfalls = []
    for kind, figure in drawn.items():
        found = re.findall(rf"^\.param\s+r_diode_{kind}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            shortfalls.append(f"r_diode_{kind} is set {len(found)} times")
            continue
        try:
            carried = float(found[0])
        except ValueError:
            shortfalls.append(f"r_diode_{kind} = {found[0]} is no plain number")
            continue
        if carried < figure:
            shortfalls.append(f"r_diode_{kind} = {carried} is below the drawn {figure:.4f} ohm")
    return shortfalls


def trial_script(upper, lower):
    """Magic script of a trial pad cell: both diodes from the kit's
    generator side by side, PAD up from the stripes over the top half of
    each diode and VDD or VSS up from the taps over the bottom half, each
    on stacked plates to metal5. The cuts of neighbouring via layers sit in
    different bands of the plates so that Magic never stacks them."""
    lines = [f"source {PROCS}", "fresh {gintrig_pad_upper gintrig_pad_lower gintrig_pad}"]
    devices = {"upper": "diode_pd2nw_05v5", "lower": "diode_pw2nd_05v5"}
    sizes = {"upper": upper, "lower": lower}
    for kind, (width, length, count) in sizes.items():
        lines.append(f"generate gintrig_pad_{kind} {devices[kind]} "
                     f"[list w {width} l {length} nx {count} doverlap 1 viagl 100 viagr 100]")
        lines.append(f"save gintrig_pad_{kind}")

    lines.append("load gintrig_pad -silent")
    spans = {}
    for kind, (width, length, count) in sizes.items():
        # the generator's pitch: two 0.34 um gaps and a 0.17 um tap strip
        pitch = width + 0.85
        half = count * pitch / 2
        centre = 0.0 if kind == "upper" else spans["upper"][1] + half + 12.0
        lines.append(f"place gintrig_pad_{kind} 0 {centre:.3f} 0")
        left, right = centre - half, centre + half
        spans[kind] = (left, right)
        stripes = [centre + (k - (count - 1) / 2) * pitch for k in range(count)]
        taps = [x - pitch / 2 for x in stripes] + [stripes[-1] + pitch / 2]
        edge, quarter = length / 2, length / 4
        for x in stripes:
            lines.append(f"rect via1 {x - 0.13:.3f} 0.6 {x + 0.13:.3f} {quarter:.3f}")
        for x in taps:
            lines.append(f"rect via1 {x - 0.13:.3f} {-edge + 0.6:.3f} {x + 0.13:.3f} {-quarter - 0.3:.3f}")

        for sign, net in ((1, "PAD"), (-1, "VDD" if kind == "upper" else "VSS")):
            def span(low, high):
                return (low, high) if sign > 0 else (-high, -low)
            plate = span(0.3, edge - 0.3)
            first = span(0.5, quarter)
            second = span(quarter + 0.5, edge - 0.6)
            for layer in ("metal2", "metal3", "metal4"):
                lines.append(f"rect {layer} {left:.3f} {plate[0]:.3f} {right:.3f} {plate[1]:.3f}")
            for layer, band in (("via2", second), ("via3", first), ("via4", second)):
                lines.append(f"rect {layer} {left + 0.3:.3f} {band[0]:.3f} {right - 0.3:.3f} {band[1]:.3f}")
            if net == "PAD":
                lines.append(f"rect metal5 {left:.3f} {plate[0]:.3f} {right:.3f} {plate[1]:.3f}")
            else:
                lines.append(f"pin {net} metal5 {2 if net == 'VDD' else 3} "
                             f"{left:.3f} {plate[0]:.3f} {right:.3f} {plate[1]:.3f}")

    # one metal5 bridge joins the two PAD plates and carries the label
    top = min(length for _, length, _ in sizes.values()) / 2 - 0.3
    lines.append(f"pin PAD metal5 1 {spans['upper'][0]:.3f} 0.3 {spans['lower'][1]:.3f} {top:.3f}")
    lines.append("finish gintrig_pad")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def draw_trial(folder, upper, lower):
    assert shutil.which("magic"), "magic is not on PATH; the trial pad cell can't be drawn"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set; the trial pad cell needs the sky130A kit"
    magicrc = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert magicrc.is_file(), f"the sky130A magicrc is missing ({magicrc})"
    script = folder / "trial.tcl"
    script.write_text(trial_script(upper, lower))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=TIMEOUT)
    gds = folder / "gintrig_pad.gds"
    assert run.returncode == 0 and gds.is_file(), f"Magic drew no trial pad cell:\n{run.stdout}\n{run.stderr}"
    return gds


def tech_extract_lines():
    """Typical-corner resistance lines of the extract section of the
    sky130A Magic technology file, keyed by their layer list."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set; the kit's resistance values can't be read"
    tech = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    assert tech.is_file(), f"the sky130A technology file is missing ({tech})"
    text = tech.read_text()
    section = re.search(r"^extract\n(.*?)^end\b", text, re.MULTILINE | re.DOTALL)
    assert section, "the sky130A technology file has no extract section"
    typical = re.search(r"^variants \(\),\(orig\),\(si\)\n(.*?)^variants", section.group(1),
                        re.MULTILINE | re.DOTALL)
    assert typical, "the extract section has no typical-corner variants block"
    values = {}
    for kind, layers, value in re.findall(r"^\s*(resist|contact)\s+(\S+)\s+(\d+)", typical.group(1), re.MULTILINE):
        values[(kind, layers)] = int(value) / 1000.0
    return values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_pair_stages(tmp_path):
    result = r_diode.compute(str(pair_case(tmp_path)), TOP)
    check_stages(stage_values(result), EXPECTED)


def test_pair_totals(tmp_path):
    run = run_tool("--gds", str(pair_case(tmp_path)))
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    for kind, stages in EXPECTED.items():
        assert found[kind] == pytest.approx(sum(stages.values()), rel=PRINTED), kind


def test_verbose_prints_every_stage(tmp_path):
    run = run_tool("--gds", str(pair_case(tmp_path)), "-v")
    assert run.returncode == 0, run.stderr
    printed = dict(re.findall(r"^(\w+\.[\w.]+) = \S+\s+\((\d+(?: stripes)?)\)$", run.stdout, re.MULTILINE))
    assert set(printed) == {f"{kind}.{name}" for kind, stages in EXPECTED.items() for name in stages}
    assert printed["upper.semiconductor"] == "2 stripes"
    assert printed["upper.PAD.licon"] == "6"
    assert printed["lower.VSS.licon"] == "3"
    assert printed["lower.PAD.m3"] == "1"
    figures(run.stdout)


def test_guard_ring_on_vss_left_out(tmp_path):
    # The guard ring's licon is on VSS and in the upper diode's cell. Were
    # it taken as a tap of the lower diode, VSS.licon would be 585 / 4, and
    # as a tap of the upper diode's n-well it would hold no VDD contact.
    gds = pair_case(tmp_path, extra=["r_diode_guard.txt"])
    check_stages(stage_values(r_diode.compute(str(gds), TOP)), EXPECTED)


def test_unequal_gaps_in_parallel(tmp_path):
    # The upper diode's second stripe moved 0.15 um left sees 0.35 and
    # 0.65 um, two paths of 0.35 * 0.65 / 1.0 um in parallel.
    def shift(lines):
        return [line.replace("diff   2.9    0.0    3.9", "diff   2.75   0.0    3.75")
                    .replace("pplus  2.8    -0.1   4.0", "pplus  2.65   -0.1   3.85") for line in lines]
    gds = pair_case(tmp_path, shift)
    found = r_diode.compute(str(gds), TOP)["upper"].stage("semiconductor")
    second = 950 / 10 * (1.0 / 12 + 0.35 * 0.65 / 1.0) + 197 * 0.83 / 120
    assert found == pytest.approx(1 / (1 / UPPER_STRIPE + 1 / second), rel=TIGHT)


def test_planned_known_answers():
    for (kind, width, length, count), parts in PLANNED.items():
        found = r_diode.planned(kind, width, length, count, metal=0.05)
        assert set(found) == {"well", "diffusion", "stripe_licon", "tap_licon", "metal", "total"}
        for name, value in parts.items():
            assert found[name] == pytest.approx(value, rel=TIGHT), (kind, width, name)
        assert found["metal"] == 0.05
        assert found["total"] == pytest.approx(sum(parts.values()) + 0.05, rel=TIGHT)


def test_planned_rejects_bad_sizes():
    with pytest.raises(ValueError, match="middle"):
        r_diode.planned("middle", 0.45, 40, 24)
    with pytest.raises(ValueError, match="licon column"):
        r_diode.planned("upper", 0.25, 40, 24)
    with pytest.raises(ValueError, match="positive"):
        r_diode.planned("lower", 0.45, 40, 0)


def test_kit_values():
    kit = tech_extract_lines()
    pairs = {
        ("resist", "(nwell)/well"):            r_diode.WELL_SHEET["nwell"],
        ("resist", "(pwell,isosub)/well"):     r_diode.WELL_SHEET["pwell"],
        ("resist", "(*pdiff,*psd)/active"):    r_diode.DIFF_SHEET["p+"],
        ("resist", "(*ndiff,nsd)/active"):     r_diode.DIFF_SHEET["n+"],
        ("contact", "pdic,pdilvtc,pdihvtc"):   r_diode.LICON["p+"],
        ("contact", "pdc,psc"):                r_diode.LICON["p+"],
        ("contact", "ndic,ndilvtc,nndic"):     r_diode.LICON["n+"],
        ("contact", "ndc,nsc"):                r_diode.LICON["n+"],
    }
    for key, value in pairs.items():
        assert key in kit, f"the kit's typical-corner extract lines have no {' '.join(key)}"
        assert kit[key] == value, key


# ----------------------------------------------------------------------------
# Trial cell drawn by the kit's generator against the planned estimate
# ----------------------------------------------------------------------------

def test_planned_matches_trial_drawing(tmp_path):
    gds = draw_trial(tmp_path, TRIAL["upper"], TRIAL["lower"])
    result = r_diode.compute(str(gds), TOP)
    for kind, (width, length, count) in TRIAL.items():
        drawn = result[kind]
        tap_net = r_diode.DIODES[kind].tap_net
        device = drawn.stage("semiconductor") + drawn.stage("PAD.licon") + drawn.stage(f"{tap_net}.licon")
        metal = drawn.resistance - device
        plan = r_diode.planned(kind, width, length, count, metal)
        assert drawn.stage("semiconductor") == pytest.approx(plan["well"] + plan["diffusion"], rel=TIGHT), kind
        assert drawn.stage("PAD.licon") == pytest.approx(plan["stripe_licon"], rel=TIGHT), kind
        assert drawn.stage(f"{tap_net}.licon") == pytest.approx(plan["tap_licon"], rel=TIGHT), kind
        assert drawn.resistance == pytest.approx(plan["total"], rel=TIGHT), kind
        assert metal > 0, kind


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def failure(gds, *arguments):
    run = run_tool("--gds", str(gds), *arguments)
    assert run.returncode != 0, run.stdout
    assert run.stderr.startswith("error: "), run.stderr
    assert "r_diode_" not in run.stdout
    return run.stderr


def test_missing_layout_fails(tmp_path):
    missing = tmp_path / "absent.gds"
    message = failure(missing)
    assert str(missing) in message and "make layout-pad" in message


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert str(garbled) in failure(garbled)


def test_missing_cell_fails(tmp_path):
    assert "gintrig_pads" in failure(pair_case(tmp_path), "--cell", "gintrig_pads")


def test_missing_subcell_fails(tmp_path):
    def rename(lines):
        return [line.replace("cell gintrig_pad_lower", "cell gintrig_pad_low") for line in lines]
    assert "gintrig_pad_lower" in failure(pair_case(tmp_path, rename))


def test_missing_label_fails(tmp_path):
    def unlabel(lines):
        return [line for line in lines if not line.startswith("label  VSS")]
    message = failure(pair_case(tmp_path, unlabel))
    assert "VSS" in message and "metal5" in message


def test_metal4_label_is_not_a_pin(tmp_path):
    import klayout.db as db
    layout = case_layout([line for line in case_lines("r_diode_pair.txt") if not line.startswith("label  VDD")])
    layout.cell(TOP).shapes(layout.layer(71, 5)).insert(db.DText("VDD", 2.3, 10.5))
    gds = tmp_path / "metal4.gds"
    layout.write(str(gds))
    assert "VDD" in failure(gds)


def test_no_diffusion_fails(tmp_path):
    message = failure(pair_case(tmp_path, lambda lines: drop(lines, "gintrig_pad_upper", "diff")))
    assert "diffusion" in message and "gintrig_pad_upper" in message


def test_no_taps_fails(tmp_path):
    message = failure(pair_case(tmp_path, lambda lines: drop(lines, "gintrig_pad_lower", "tap")))
    assert "taps" in message and "gintrig_pad_lower" in message


def test_stripe_outside_implant_fails(tmp_path):
    message = failure(pair_case(tmp_path, lambda lines: drop(lines, "gintrig_pad_upper", "pplus")))
    assert "upper" in message and "p+ implant" in message


def test_missing_side_tap_fails(tmp_path):
    def drop_right_tap(lines):
        return [line for line in lines if not line.startswith(("tap    4.4", "tap    0.0    11.0", "tap    0.0    -1.2"))]
    message = failure(pair_case(tmp_path, drop_right_tap))
    assert "upper" in message and "right side" in message


def test_pad_cut_open_fails(tmp_path):
    def drop_pad_via3(lines):
        return [line for line in lines if not line.startswith("via3   6.9")]
    message = failure(pair_case(tmp_path, drop_pad_via3))
    assert "PAD" in message and "via3" in message


def test_taps_off_their_net_fail(tmp_path):
    def drop_tap_cuts(lines):
        cuts = {index for index in cell_lines(lines, "gintrig_pad_lower")
                if lines[index].startswith("licon") and lines[index].split()[2] == "3.915"}
        return [line for index, line in enumerate(lines) if index not in cuts]
    message = failure(pair_case(tmp_path, drop_tap_cuts))
    assert "VSS" in message and "licon" in message


def test_loose_tap_fails(tmp_path):
    def add_tap(lines):
        return lines + ["cell gintrig_pad_upper", "tap 6.0 0.0 6.2 10.0", "nplus 5.9 -0.1 6.3 10.1"]
    message = failure(pair_case(tmp_path, add_tap))
    assert "upper" in message and "no licon on VDD" in message


def test_short_between_nets_fails(tmp_path):
    def join_bars(lines):
        return lines + ["cell gintrig_pad", "m2 1.0 5.0 1.2 10.5"]
    message = failure(pair_case(tmp_path, join_bars))
    assert "PAD and VDD share metal2" in message


def test_stripe_off_pad_fails(tmp_path):
    def drop_second_stripe_cuts(lines):
        return [line for line in lines if not line.startswith("licon  3.315")]
    message = failure(pair_case(tmp_path, drop_second_stripe_cuts))
    assert "upper" in message and "no licon on PAD" in message


def test_layer_without_cuts_fails(tmp_path):
    message = failure(pair_case(tmp_path, lambda lines: [line for line in lines if not line.startswith("via2")]))
    assert "via2" in message and "69/44" in message


def test_default_layout_is_the_pad_cell():
    run = run_tool()
    if PAD_CELL.is_file():
        assert run.returncode == 0, run.stderr
        figures(run.stdout)
    else:
        assert run.returncode != 0
        assert str(PAD_CELL) in run.stderr


# ----------------------------------------------------------------------------
# Drawn pad cell against the pad benches
# ----------------------------------------------------------------------------

def test_bench_check_catches_low_value():
    drawn = {"upper": 0.45, "lower": 0.62}
    carried = ".param r_diode_upper = 0.5\n.param r_diode_lower = 0.62\n"
    assert bench_shortfalls(carried, drawn) == []
    planted = ".param r_diode_upper = 0.44\n.param r_diode_lower = 0.62\n"
    shortfalls = bench_shortfalls(planted, drawn)
    assert len(shortfalls) == 1 and "r_diode_upper = 0.44" in shortfalls[0]
    assert len(bench_shortfalls(".param r_diode_upper = 0.5\n", drawn)) == 1
    assert len(bench_shortfalls(carried + ".param r_diode_lower = 0.7\n", drawn)) == 1
    assert len(bench_shortfalls(".param r_diode_upper = 500m\n.param r_diode_lower = 0.7\n", drawn)) == 1


def test_bench_carries_drawn_diodes():
    assert PAD_CELL.is_file(), f"{PAD_CELL.relative_to(ROOT)} is missing; the pad cell must be drawn first"
    assert PAD_INC.is_file(), f"{PAD_INC.relative_to(ROOT)} is missing"
    run = run_tool("--gds", str(PAD_CELL), "--cell", TOP)
    assert run.returncode == 0, run.stderr
    shortfalls = bench_shortfalls(PAD_INC.read_text(), figures(run.stdout))
    assert not shortfalls, f"{PAD_INC.relative_to(ROOT)}: " + "; ".join(shortfalls)
