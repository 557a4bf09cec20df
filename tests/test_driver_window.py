# ============================================================================
# test_driver_window.py   netlist edits, logs and tables of the 5 V studies
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import driver_window  # noqa: E402
import signoff_deck  # noqa: E402
from driver_window import (BFET_VARIANTS, DETECTOR_VARIANTS, DRIVER_VARIANTS, bench_runs,  # noqa: E402
                           longest_release, nmos_window, read_run, release_points, run, stored, table,
                           window)
from signoff_deck import edited  # noqa: E402
from sweep_runs import RunError, RunTimeout, write_table  # noqa: E402
from test_powered_study import row  # noqa: E402

# the leaves of Gintrig5v as signoff composes them from the schematics
CELLS = (CASES / "driver_window_cells.spice").read_text()

STRESS_FIGURES = ["vdd_peak", "clamp_peak", "gate_hold_min"]
HBM_FIGURES    = ["vdd_residual", "vdd_peak"]

ALL_VARIANTS = DRIVER_VARIANTS | BFET_VARIANTS | DETECTOR_VARIANTS

BFET_LINE = re.compile(r"^XM\d+ VDD GATE VSS VSS ", re.MULTILINE)


def changed_lines(before, after):
    return [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]


def device(line):
    """Instance name, nodes and sizes of one device line."""
    fields = line.split()
    sizes = dict(re.findall(r"\b(l|w|nf)=([\d.]+)", line))
    return fields[0], " ".join(fields[1:5]), sizes


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", sorted(ALL_VARIANTS))
def test_every_variant_applies(name):
    changed = edited(CELLS, ALL_VARIANTS[name]["edits"], name)
    instances = len(BFET_LINE.findall(changed)) - len(BFET_LINE.findall(CELLS))
    assert len(changed.splitlines()) == len(CELLS.splitlines()) + instances


def test_schematic_sizes_leave_the_netlist():
    assert edited(CELLS, DRIVER_VARIANTS["nmos_w0.42_l1.5"]["edits"], "nmos_w0.42_l1.5") == CELLS
    assert edited(CELLS, BFET_VARIANTS["bfet_w4000"]["edits"], "bfet_w4000") == CELLS
    assert edited(CELLS, DETECTOR_VARIANTS["resistor_x1"]["edits"], "resistor_x1") == CELLS


def test_pmos_width_edit_hits_the_driver_alone():
    changed = changed_lines(CELLS, edited(CELLS, DRIVER_VARIANTS["pmos_w1000"]["edits"], "pmos_w1000"))
    assert len(changed) == 2
    (old, new), (old_nmos, new_nmos) = changed
    assert device(old) == ("XM1", "GATE DET VDD VDD", {"l": "0.5", "w": "200", "nf": "10"})
    assert device(new) == ("XM1", "GATE DET VDD VDD", {"l": "0.5", "w": "1000", "nf": "50"})
    assert "sky130_fd_pr__pfet_g5v0d10v5" in new
    assert new.split(" nf=50 ")[1] == old.split(" nf=10 ")[1]

    # the PMOS sweep runs at the first-cut NMOS
    assert device(old_nmos) == ("XM2", "GATE DET VSS VSS", {"l": "1.5", "w": "0.42", "nf": "1"})
    assert device(new_nmos) == ("XM2", "GATE DET VSS VSS", {"l": "0.5", "w": "1", "nf": "1"})


@pytest.mark.parametrize("name, sizes", [
    ("nmos_w0.42_l2",   {"l": "2", "w": "0.42", "nf": "1"}),
    ("nmos_w0.7_l1",    {"l": "1", "w": "0.7", "nf": "1"}),
    ("nmos_w1_l0.5",    {"l": "0.5", "w": "1", "nf": "1"}),
])
def test_nmos_edit_hits_the_driver_nmos_alone(name, sizes):
    changed = changed_lines(CELLS, edited(CELLS, DRIVER_VARIANTS[name]["edits"], name))
    assert [device(new) for _, new in changed] == [("XM2", "GATE DET VSS VSS", sizes)]


def test_weak_nmos_edit_leaves_the_keeper():
    changed = changed_lines(CELLS, edited(CELLS, DRIVER_VARIANTS["pmos_w35_nmos_weak"]["edits"],
                                          "pmos_w35_nmos_weak"))
    assert [device(new) for _, new in changed] == [
        ("XM1", "GATE DET VDD VDD", {"l": "0.5", "w": "35", "nf": "2"}),
        ("XM2", "GATE DET VSS VSS", {"l": "8", "w": "0.42", "nf": "1"}),
    ]
    keeper = [line for line in CELLS.splitlines() if line.startswith("XM1 GATE VDD VSS VSS")]
    assert len(keeper) == 1 and "l=20 w=0.42" in keeper[0]


def bfet_lines(netlist):
    body = netlist.split(".subckt gintrig5v_bfet ")[1].split(".ends gintrig5v_bfet")[0]
    return [line for line in body.splitlines() if line.strip()][1:]


def test_bfet_edit_rewrites_the_array():
    after = edited(CELLS, BFET_VARIANTS["bfet_w3000"]["edits"], "bfet_w3000")
    before_lines, after_lines = bfet_lines(CELLS), bfet_lines(after)
    assert len(before_lines) == 200 and len(after_lines) == 150
    assert [device(line)[0] for line in after_lines] == [f"XM{index}" for index in range(1, 151)]
    for line in after_lines:
        assert device(line)[1:] == ("VDD GATE VSS VSS", {"l": "0.5", "w": "20", "nf": "1"})
        assert line.split(" nf=1 ")[1] == before_lines[0].split(" nf=1 ")[1]
        assert "sky130_fd_pr__nfet_g5v0d10v5" in line

    # the other leaves are untouched
    outside = [line for line in after.splitlines() if line not in after_lines]
    assert outside == [line for line in CELLS.splitlines() if line not in before_lines]


def test_bfet_width_that_is_no_whole_count_of_fingers():
    variant = driver_window.bfet_edits(2210)
    after = bfet_lines(edited(CELLS, variant, "bfet_w2210"))
    assert len(after) == 110
    assert {device(line)[2]["w"] for line in after} == {"20.0909"}


@pytest.mark.parametrize("name", sorted(ALL_VARIANTS))
def test_fingers_stay_near_20_um(name):
    for line in edited(CELLS, ALL_VARIANTS[name]["edits"], name).splitlines():
        _, nodes, sizes = device(line) if line.startswith("XM") else (None, None, None)
        if nodes in ("GATE DET VDD VDD", "VDD GATE VSS VSS"):
            assert 15 <= float(sizes["w"]) / int(sizes["nf"]) <= 25, line


def test_edit_that_matches_nothing_fails():
    first = edited(CELLS, DRIVER_VARIANTS["pmos_w100"]["edits"], "pmos_w100")
    with pytest.raises(SystemExit, match=r"pmos_w500: .* matches 0 lines"):
        edited(first, DRIVER_VARIANTS["pmos_w500"]["edits"], "pmos_w500")


def test_edit_that_matches_two_lines_fails():
    line = next(line for line in CELLS.splitlines() if line.startswith("XM1 GATE DET VDD VDD"))
    doubled = CELLS.replace(line, line + "\n" + line)
    with pytest.raises(SystemExit, match=r"pmos_w50: .* matches 2 lines"):
        edited(doubled, DRIVER_VARIANTS["pmos_w50"]["edits"], "pmos_w50")


def test_bfet_edit_with_a_device_missing_fails():
    missing = "\n".join(line for line in CELLS.splitlines() if not line.startswith("XM8 VDD GATE VSS VSS"))
    with pytest.raises(SystemExit, match=r"bfet_w5000: '\^XM1 VDD GATE .* matches 0 lines"):
        edited(missing, BFET_VARIANTS["bfet_w5000"]["edits"], "bfet_w5000")


def test_bfet_edit_with_a_device_too_many_fails():
    line = next(line for line in CELLS.splitlines() if line.startswith("XM200 VDD GATE VSS VSS"))
    extra = CELLS.replace(line, line + "\n" + line.replace("XM200", "XM201"))
    with pytest.raises(SystemExit, match=r"bfet_w2000: .* matches 0 lines"):
        edited(extra, BFET_VARIANTS["bfet_w2000"]["edits"], "bfet_w2000")


def test_bfet_edit_with_a_wider_finger_fails():
    line = next(line for line in CELLS.splitlines() if line.startswith("XM57 VDD GATE VSS VSS"))
    wider = CELLS.replace(line, line.replace(" w=20 ", " w=40 "))
    with pytest.raises(SystemExit, match=r"bfet_w3000: .* matches 0 lines"):
        edited(wider, BFET_VARIANTS["bfet_w3000"]["edits"], "bfet_w3000")


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------


def test_known_log_is_read():
    figures = read_run(CASES / "driver_window_stress_1a.log", STRESS_FIGURES)
    assert figures == {"vdd_peak": 3.928494, "clamp_peak": 3.387779, "gate_hold_min": 0.9829691}


def test_garbled_figure_fails():
    result = read_run(CASES / "driver_window_garbled.log", STRESS_FIGURES)
    assert isinstance(result, RunError) and not isinstance(result, RunTimeout)
    assert "unparsed figure line" in str(result)


def test_missing_figure_fails():
    result = read_run(CASES / "driver_window_missing.log", STRESS_FIGURES)
    assert isinstance(result, RunError) and "no gate_hold_min figure" in str(result)


def test_missing_log_fails(tmp_path):
    result = read_run(tmp_path / "run.log", STRESS_FIGURES)
    assert isinstance(result, RunError) and "no log" in str(result)


def test_stopped_log_is_a_timeout():
    result = read_run(CASES / "driver_window_stopped.log", STRESS_FIGURES)
    assert isinstance(result, RunTimeout)
    assert "600 s" in str(result)


def test_hung_ngspice_is_stopped_and_recorded(tmp_path, monkeypatch):
    """A stand-in ngspice that never ends is stopped at the time-out and its log says so."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "ngspice"
    stand_in.write_text("#!/bin/sh\necho 'Circuit: stand-in'\nexec sleep 30\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ.get('PATH', '')}")

    folder = tmp_path / "composed" / "spec" / "stress_1a" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* stand-in\n")
    spice = tmp_path / "composed" / "spice"
    spice.mkdir()
    (spice / ".spiceinit").write_text("set ngbehavior=hsa\n")
    work = tmp_path / "work"
    work.mkdir()

    run(folder, work, timeout=1)
    result = read_run(work / "run.log", STRESS_FIGURES)
    assert isinstance(result, RunTimeout)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

DRIVER_FIGURES = {
    "stress_1a": {"vdd_peak": 3.93, "clamp_peak": 3.39, "gate_hold_min": 0.98},
    "ramp_fast": {"i_2us": 2.75e-6, "i_3us": 2.09e-6},
    "step":      {"i_peak": 43.6e-6},
    "standby":   {"i_standby": 1.07e-6},
    "hbm_4kv":   {"vdd_peak": 6.83, "vdd_residual": 0.0526},
    "hbm_2kv":   {"vdd_peak": 3.64, "vdd_residual": 0.0517},
}


def driver_results(variants, **changes):
    """Figures of every driver run; changes replace whole runs, keyed variant, bench, corner."""
    found = {}
    for variant in variants:
        for bench, (corners, _) in bench_runs(driver_window.DRIVER_COLUMNS).items():
            for corner in corners:
                found[(variant, bench, corner)] = dict(DRIVER_FIGURES[bench])
    for key, value in changes.items():
        # a variant's name may hold a decimal point, so split from the right
        variant, bench, corner = key.rsplit(".", 2)
        found[(variant, bench, corner)] = value
    return found


def test_driver_row_holds_sizes_and_figures():
    cells = row(table("driver", driver_results(["pmos_w35_nmos_weak"]), ["pmos_w35_nmos_weak"]),
                "pmos_w35_nmos_weak")
    assert cells == ["pmos_w35_nmos_weak", "35", "2", "0.42 / 8", "0.980", "0.980", "3.930",
                     "2.75", "2.09", "43.6", "43.6", "1070", "1070",
                     "0.053", "0.053", "0.053", "0.053", "0.052", "6.830"]


def test_tail_columns_read_their_corner():
    found = driver_results(["nmos_w0.7_l1"], **{
        "nmos_w0.7_l1.hbm_4kv.ss_cold": {"vdd_peak": 6.03, "vdd_residual": 9.94},
        "nmos_w0.7_l1.hbm_4kv.ss_hot":  {"vdd_peak": 7.63, "vdd_residual": 7.41},
        "nmos_w0.7_l1.hbm_2kv.ss_cold": {"vdd_peak": 3.64, "vdd_residual": 0.002},
    })
    cells = row(table("driver", found, ["nmos_w0.7_l1"]), "nmos_w0.7_l1")
    assert cells[:4] == ["nmos_w0.7_l1", "200", "10", "0.7 / 1"]
    assert cells[13:] == ["0.053", "9.940", "7.410", "0.053", "0.002", "7.630"]


def test_timeout_is_recorded_as_a_timeout(tmp_path):
    stopped = RunTimeout("runs/bfet_w2000/stress_2a/ss_hot/run.log: time-out: ngspice stopped after 600 s")
    found = {("bfet_w2000", "stress_1a", "ss_hot"): {"vdd_peak": 4.6, "clamp_peak": 4.1, "gate_hold_min": 0.98},
             ("bfet_w2000", "stress_2a", "ss_hot"): stopped,
             ("bfet_w2000", "standby", "ff_hot"): {"i_standby": 1.2e-6}}
    text = table("bfet", found, ["bfet_w2000"])
    cells = row(text, "bfet_w2000")
    assert cells[6] == "time-out"
    assert cells.count("time-out") == 1 and "failed" not in cells
    assert "Runs stopped at the time-out:" in text and "Failed runs:" not in text

    assert write_table(tmp_path, text, found) == 1
    assert stored(found)["bfet_w2000"]["stress_2a ss_hot"] == {"time-out": str(stopped)}


def test_failed_run_is_marked_failed():
    found = driver_results(["pmos_w100"], **{"pmos_w100.step.ff_hot": RunError("ngspice exited with 1")})
    text = table("driver", found, ["pmos_w100"])
    assert row(text, "pmos_w100")[9] == "failed"
    assert "Failed runs:" in text


def test_figure_missing_from_a_run_fails():
    found = driver_results(["pmos_w100"])
    del found[("pmos_w100", "standby", "tt")]["i_standby"]
    with pytest.raises(SystemExit, match="i_standby"):
        table("driver", found, ["pmos_w100"])


def test_window_takes_hold_and_release():
    variants = ["pmos_w20", "pmos_w50", "pmos_w200", "pmos_w2000", "pmos_w35_nmos_weak"]
    found = driver_results(variants, **{
        "pmos_w20.stress_1a.ss_hot":    {"vdd_peak": 4.4, "clamp_peak": 3.9, "gate_hold_min": 0.86},
        "pmos_w2000.ramp_fast.ff_hot":  {"i_2us": 16.7e-3, "i_3us": 2.8e-6},
        "pmos_w200.ramp_fast.ff_hot":   RunTimeout("stopped"),
    })
    assert window(found) == ([50], [200])
    text = table("driver", found, variants)
    assert "PMOS W 50 um." in text
    assert "Not judged, a run failed: PMOS W 200 um." in text


# ----------------------------------------------------------------------------
# NMOS window
# ----------------------------------------------------------------------------

TAIL_VARIANTS = [driver_window.nmos_name(size) for size in driver_window.TAIL_NMOS]


def tail_results(**changes):
    return driver_results(TAIL_VARIANTS, **changes)


def test_nmos_window_with_every_bound_met():
    assert nmos_window(tail_results()) == (driver_window.TAIL_NMOS, [])


# each change puts one variant out by one figure, above or below its bound
OUT_OF_WINDOW = {
    "nmos_w1_l0.5.hbm_4kv.ss_cold":    {"vdd_peak": 6.03, "vdd_residual": 9.94},
    "nmos_w0.55_l1.hbm_4kv.ss_cold":   {"vdd_peak": 5.98, "vdd_residual": 9.43},
    "nmos_w0.42_l1.hbm_4kv.tt":        {"vdd_peak": 6.30, "vdd_residual": 6.95},
    "nmos_w0.7_l1.hbm_4kv.ff_hot":     {"vdd_peak": 6.85, "vdd_residual": 5.51},
    "nmos_w0.42_l3.ramp_fast.ff_hot":  {"i_2us": 1.2e-3, "i_3us": 2e-6},
    "nmos_w0.42_l2.7.hbm_2kv.ss_cold": {"vdd_peak": 3.64, "vdd_residual": 5.6},
}


def test_nmos_window_drops_each_bound_missed():
    inside, unjudged = nmos_window(tail_results(**OUT_OF_WINDOW))
    assert inside == [(0.42, 1.5), (0.42, 2)] and unjudged == []


@pytest.mark.parametrize("change, value", [
    ("stress_1a.ss_cold", {"vdd_peak": 3.9, "clamp_peak": 3.4, "gate_hold_min": 0.89}),
    ("stress_1a.ss_hot",  {"vdd_peak": 3.9, "clamp_peak": 3.4, "gate_hold_min": 0.89}),
    ("hbm_4kv.tt",        {"vdd_peak": 6.3, "vdd_residual": 5.5}),
    ("hbm_4kv.ss_hot",    {"vdd_peak": 8.0, "vdd_residual": 0.01}),
    ("step.ss_cold",      {"i_peak": 1.5e-3}),
    ("standby.tt",        {"i_standby": 2.5e-6}),
    ("standby.ff_hot",    {"i_standby": 150e-6}),
])
def test_nmos_window_bound(change, value):
    found = tail_results(**{f"nmos_w0.42_l2.{change}": value})
    inside, _ = nmos_window(found)
    assert (0.42, 2) not in inside and (0.42, 1.5) in inside


def test_nmos_window_leaves_a_failed_run_unjudged():
    found = tail_results(**{"nmos_w0.42_l1.5.hbm_4kv.ss_hot": RunTimeout("stopped"),
                            "nmos_w0.42_l3.hbm_2kv.ss_cold": RunError("ngspice exited with 1")})
    inside, unjudged = nmos_window(found)
    assert unjudged == [(0.42, 1.5), (0.42, 3)]
    assert (0.42, 1.5) not in inside and (0.42, 2) in inside
    text = table("driver", found, TAIL_VARIANTS)
    assert "Not judged, a run failed: NMOS W / L 0.42 / 1.5, 0.42 / 3 um." in text


def test_nmos_window_refuses_a_missing_residual():
    found = tail_results()
    del found[("nmos_w0.7_l1", "hbm_4kv", "ff_hot")]["vdd_residual"]
    with pytest.raises(SystemExit, match="nmos_w0.7_l1 printed no vdd_residual"):
        nmos_window(found)


def test_nmos_window_in_the_table():
    text = table("driver", tail_results(**OUT_OF_WINDOW), TAIL_VARIANTS)
    assert text.rstrip().endswith("NMOS W / L 0.42 / 1.5, 0.42 / 2 um.")
    # nmos_w1_l0.5 is the first-cut NMOS at the 200 um PMOS, which the
    # PMOS window judges too
    assert "PMOS W 200 um." in text


def test_pmos_sweep_alone_has_no_nmos_window():
    text = table("driver", driver_results(["pmos_w50"]), ["pmos_w50"])
    assert "Window at the 200 um PMOS" not in text and "PMOS W 50 um." in text


# ----------------------------------------------------------------------------
# Detector edge
# ----------------------------------------------------------------------------

DETECTOR_FIGURES = {"block_detector": {"t_det_63": 200.0}, "stress_1a": {"gate_hold_min": 0.97},
                    "ramp_fast": {"i_2us": 24e-6}}


def detector_results(releases):
    """Figures of every detector run; releases give i_2us and t_det_63 at ff_hot by scale."""
    found = {}
    for scale, (i_2us, t_det) in releases.items():
        name = f"resistor_x{scale:g}"
        for bench, (corners, _) in bench_runs(driver_window.DETECTOR_COLUMNS).items():
            for corner in corners:
                found[(name, bench, corner)] = dict(DETECTOR_FIGURES[bench])
        found[(name, "ramp_fast", "ff_hot")] = {"i_2us": i_2us}
        found[(name, "block_detector", "ff_hot")] = {"t_det_63": t_det}
    return found


RELEASES = {1: (24e-6, 218.0), 1.02: (0.4e-3, 222.4), 1.04: (1.6e-3, 226.7), 1.06: (0.9e-3, 231.1)}


def test_longest_release_stops_at_the_first_miss():
    assert longest_release(detector_results(RELEASES)) == (1.02, 222.4)


def test_longest_release_reads_every_order():
    shuffled = dict(reversed(list(detector_results(RELEASES).items())))
    assert longest_release(shuffled) == (1.02, 222.4)


def test_longest_release_stops_at_a_failed_run():
    found = detector_results(RELEASES)
    found[("resistor_x1.02", "ramp_fast", "ff_hot")] = RunError("ngspice exited with 1")
    assert longest_release(found) == (1, 218.0)


def test_longest_release_with_none_released():
    assert longest_release(detector_results({1: (5.8e-3, 218.0)})) is None
    text = table("detector", detector_results({1: (5.8e-3, 218.0)}), ["resistor_x1"])
    assert text.rstrip().endswith("with every shorter one: none.")


def test_longest_release_refuses_a_missing_time():
    found = detector_results(RELEASES)
    found[("resistor_x1.02", "block_detector", "ff_hot")] = {}
    with pytest.raises(SystemExit, match="resistor_x1.02 printed no"):
        longest_release(found)


def test_detector_edge_in_the_table():
    found = detector_results(RELEASES)
    text = table("detector", found, [f"resistor_x{scale:g}" for scale in RELEASES])
    assert text.rstrip().endswith("scale 1.02, t_det_63 222.4 ns at ff_hot.")
    assert row(text, "resistor_x1.04")[1:3] == ["1.04", "55.19"]


def test_unknown_variant_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["driver_window.py", "--study", "bfet", "--variants", "bfet_w1"])
    with pytest.raises(SystemExit, match="bfet_w1"):
        driver_window.main()


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------


def test_plot_refuses_a_stopped_point():
    runs = stored(driver_results(["pmos_w20"], **{"pmos_w20.ramp_fast.ff_hot": RunTimeout("stopped at 600 s")}))
    with pytest.raises(SystemExit, match="i_2us for pmos_w20 at ff_hot: stopped at 600 s"):
        release_points(runs, ["pmos_w20"])


def test_plot_is_small(tmp_path):
    variants = list(DRIVER_VARIANTS)
    figures = tmp_path / "figures.json"
    figures.write_text(json.dumps(stored(driver_results(variants))))
    path = tmp_path / "release.png"
    driver_window.plot(figures, path)
    assert 0 < path.stat().st_size < 100_000


# ----------------------------------------------------------------------------
# signoff runs
# ----------------------------------------------------------------------------

MISSED_ONLY = """standby tt: i_standby=4.6406e-09
standby ff_hot: i_standby=2.0747e-06
row standby5v_tt, missed on the schematic: 2.07474e-06 A (at most 2e-06) at ff_hot; 2 values
row standby5v_ff_hot, met on the schematic: 2.07474e-06 A (at most 0.0001) at ff_hot; 2 values
Not a sign-off. Schematic of gintrig5v_detector; runs in build/driver_window/composed/standby/spec
"""

RUN_FAILED = """stress_2a ss_hot: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log
row vdd5v_peak_2a, missed on the schematic: no value at ss_hot
Not a sign-off. Schematic of gintrig5v_detector; runs in build/bfet_width/composed/stress_2a/spec
"""


# the same on the configured netlists, where the row line names no view
MISSED_EXTRACTED = """pad_capacitance tt: c_pad_pf=2.2815
row pad_capacitance, missed: 2.281458 pF (at most 1) at tt
Not a sign-off. Configured netlists; runs in build/pad_sizing/compose/pad_capacitance/spec
"""


def test_missed_row_alone_leaves_the_decks():
    assert signoff_deck.only_missed_rows(MISSED_ONLY)
    assert signoff_deck.only_missed_rows(MISSED_EXTRACTED)
    assert not signoff_deck.only_missed_rows(MISSED_EXTRACTED.replace("missed:", "met:"))


def test_failed_run_is_no_missed_row():
    assert not signoff_deck.only_missed_rows(RUN_FAILED)
    assert not signoff_deck.only_missed_rows(MISSED_ONLY.replace("missed", "met"))


def test_config_names():
    assert signoff_deck.config_name(signoff_deck.CONFIG) == "gintrig"
    assert signoff_deck.config_name("crossings/gintrig_crossings.toml") == "gintrig_crossings"
    with pytest.raises(SystemExit, match="no_such_config.toml"):
        signoff_deck.config_name("signoff/no_such_config.toml")


class Stop(Exception):
    pass


def signoff_command(monkeypatch, *args, **kwargs):
    """The command line that composed_decks hands to signoff, which is not run."""
    commands = []

    def stand_in(command, **_):
        commands.append(command)
        raise Stop

    monkeypatch.setattr(signoff_deck.subprocess, "run", stand_in)
    with pytest.raises(Stop):
        signoff_deck.composed_decks(*args, **kwargs)
    return commands


def test_default_signoff_command_is_unchanged(monkeypatch):
    commands = signoff_command(monkeypatch, "stress_1a", ["tt", "ss_cold"], None, 2)
    assert commands == [["signoff", "sim", "signoff/gintrig.toml", "stress_1a", "--corner", "tt,ss_cold",
                         "--samples", "0", "-j", "2"]]


def test_schematic_decks_of_another_config(monkeypatch):
    commands = signoff_command(monkeypatch, "standby", ["tt"], "build/driver_window/composed/standby", jobs=3,
                               config=driver_window.CONFIG, schematic=True)
    assert commands[0][:4] == ["signoff", "sim", "signoff/gintrig5v.toml", "standby"]
    assert "--schematic" in commands[0]


@pytest.mark.parametrize("allowed", [False, True])
def test_signoff_failure_stops_the_decks(monkeypatch, allowed):
    failed = subprocess.CompletedProcess([], 1, stdout=RUN_FAILED, stderr="")
    monkeypatch.setattr(signoff_deck.subprocess, "run", lambda command, **_: failed)
    with pytest.raises(SystemExit, match="exited with 1"):
        signoff_deck.composed_decks("stress_2a", ["ss_hot"], "build/bfet_width/composed/stress_2a",
                                    config=driver_window.CONFIG, missed_rows_ok=allowed)


def test_missed_row_stops_the_decks_unless_allowed(monkeypatch):
    missed = subprocess.CompletedProcess([], 1, stdout=MISSED_ONLY, stderr="")
    monkeypatch.setattr(signoff_deck.subprocess, "run", lambda command, **_: missed)
    with pytest.raises(SystemExit, match="exited with 1"):
        signoff_deck.composed_decks("standby", ["ff_hot"], "build/driver_window/composed/standby",
                                    config=driver_window.CONFIG)


# ----------------------------------------------------------------------------
# Limits from the configuration
# ----------------------------------------------------------------------------


def test_limits_are_the_configuration_rows():
    assert driver_window.row_limit("gate5v_hold", "min") == pytest.approx(0.9)
    assert driver_window.row_limit("hbm5v_4kv_residual", "max") == pytest.approx(5.5)
    assert driver_window.STANDBY == {"tt": pytest.approx(2e-6), "ff_hot": pytest.approx(100e-6)}


def test_limit_of_a_missing_row_fails():
    with pytest.raises(SystemExit, match="no max on a row no_such_row"):
        driver_window.row_limit("no_such_row", "max")
    with pytest.raises(SystemExit, match="no min on a row release5v_2us"):
        driver_window.row_limit("release5v_2us", "min")


def test_limit_of_a_garbled_configuration_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / driver_window.CONFIG).write_text("[[spec]\nname = \n")
    monkeypatch.setattr(driver_window, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="can't be read"):
        driver_window.row_limit("gate5v_hold", "min")
