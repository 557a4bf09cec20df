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
from driver_window import (BFET_VARIANTS, DRIVER_VARIANTS, bench_runs, read_run, release_points, run,  # noqa: E402
                           stored, table, window)
from signoff_deck import edited  # noqa: E402
from sweep_runs import RunError, RunTimeout, write_table  # noqa: E402
from test_powered_study import row  # noqa: E402

# the leaves of Gintrig5v as signoff composes them from the schematics
CELLS = (CASES / "driver_window_cells.spice").read_text()

STRESS_FIGURES = ["vdd_peak", "clamp_peak", "gate_hold_min"]

ALL_VARIANTS = DRIVER_VARIANTS | BFET_VARIANTS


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
    assert len(changed.splitlines()) == len(CELLS.splitlines())


def test_first_cut_variants_leave_the_netlist():
    assert edited(CELLS, DRIVER_VARIANTS["pmos_w200"]["edits"], "pmos_w200") == CELLS
    assert edited(CELLS, BFET_VARIANTS["bfet_w4000"]["edits"], "bfet_w4000") == CELLS


def test_pmos_width_edit_hits_the_driver_pmos_alone():
    changed = changed_lines(CELLS, edited(CELLS, DRIVER_VARIANTS["pmos_w1000"]["edits"], "pmos_w1000"))
    assert len(changed) == 1
    old, new = changed[0]
    assert device(old) == ("XM1", "GATE DET VDD VDD", {"l": "0.5", "w": "200", "nf": "10"})
    assert device(new) == ("XM1", "GATE DET VDD VDD", {"l": "0.5", "w": "1000", "nf": "50"})
    assert "sky130_fd_pr__pfet_g5v0d10v5" in new
    assert new.split(" nf=50 ")[1] == old.split(" nf=10 ")[1]


def test_weak_nmos_edit_leaves_the_keeper():
    changed = changed_lines(CELLS, edited(CELLS, DRIVER_VARIANTS["pmos_w35_nmos_weak"]["edits"],
                                          "pmos_w35_nmos_weak"))
    assert [device(new) for _, new in changed] == [
        ("XM1", "GATE DET VDD VDD", {"l": "0.5", "w": "35", "nf": "2"}),
        ("XM2", "GATE DET VSS VSS", {"l": "8", "w": "0.42", "nf": "1"}),
    ]
    keeper = [line for line in CELLS.splitlines() if line.startswith("XM1 GATE VDD VSS VSS")]
    assert len(keeper) == 1 and "l=20 w=0.42" in keeper[0]


def test_bfet_edit_hits_the_eight_devices():
    after = edited(CELLS, BFET_VARIANTS["bfet_w3000"]["edits"], "bfet_w3000")
    changed = changed_lines(CELLS, after)
    assert [device(new)[0] for _, new in changed] == [f"XM{index}" for index in range(1, 9)]
    for _, new in changed:
        assert device(new)[1:] == ("VDD GATE VSS VSS", {"l": "0.5", "w": "375", "nf": "19"})
    assert "C1 GATE VSS 100f m=1" in after and "C2 VDD VSS 400f m=1" in after


@pytest.mark.parametrize("name", sorted(ALL_VARIANTS))
def test_fingers_stay_near_20_um(name):
    for _, new in changed_lines(CELLS, edited(CELLS, ALL_VARIANTS[name]["edits"], name)):
        _, nodes, sizes = device(new)
        if nodes == "GATE DET VSS VSS":
            continue
        assert 15 <= float(sizes["w"]) / int(sizes["nf"]) <= 25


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
    with pytest.raises(SystemExit, match=r"bfet_w5000: '\^\(XM8 .* matches 0 lines"):
        edited(missing, BFET_VARIANTS["bfet_w5000"]["edits"], "bfet_w5000")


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
    "standby":   {"i_standby": 2.07e-6},
}


def driver_results(variants, **changes):
    """Figures of every driver run; changes replace whole runs, keyed variant, bench, corner."""
    found = {}
    for variant in variants:
        for bench, (corners, _) in bench_runs(driver_window.DRIVER_COLUMNS).items():
            for corner in corners:
                found[(variant, bench, corner)] = dict(DRIVER_FIGURES[bench])
    for key, value in changes.items():
        variant, bench, corner = key.split(".")
        found[(variant, bench, corner)] = value
    return found


def test_driver_row_holds_sizes_and_figures():
    cells = row(table("driver", driver_results(["pmos_w35_nmos_weak"]), ["pmos_w35_nmos_weak"]),
                "pmos_w35_nmos_weak")
    assert cells == ["pmos_w35_nmos_weak", "35", "2", "0.42 / 8", "0.980", "0.980", "3.930",
                     "2.75", "2.09", "43.6", "43.6", "2070", "2070"]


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


def test_missed_row_alone_leaves_the_decks():
    assert signoff_deck.only_missed_rows(MISSED_ONLY)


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
