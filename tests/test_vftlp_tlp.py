# ============================================================================
# test_vftlp_tlp.py   VF-TLP and TLP benches, rise-time and TLP tables
# ============================================================================

import re
import shutil
import sys
from pathlib import Path

import pytest

from test_benches import BENCHES, OXIDE_CASES, OXIDE_NEEDS, TOLERANCE, printed_count, run_deck

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "tools"))

import risetime_table  # noqa: E402
import tlp_curve  # noqa: E402

# ----------------------------------------------------------------------------
# Bench values
# ----------------------------------------------------------------------------

VFTLP_DECKS = ["vftlp_1a", "vftlp_2a"]
V_OPEN      = {"vftlp_1a": 53.3, "vftlp_2a": 103.6}
T_RISE      = 200e-12
T_FLAT      = 5e-9
R_GEN       = 50.0
R_METAL     = 0.3 + 0.2
R_SWITCH    = 1e-3
R_SUPPLY    = 10.0
V_SUPPLY    = 1.98
R_BUDGET    = 0.2

VFTLP_FIGURES = ["vdd_peak", "t_peak", "gate_at_peak", "v_ox_keeper", "v_ox_driver_p",
                 "v_ox_driver_gd", "v_ox_driver_n", "v_ox_bfet_gs", "v_ox_bfet_dg",
                 "v_oxide_max"]
TLP_FIGURES   = ["v_qs", "i_qs", "i_after", "v_oxide_max"]

# the deck's parameters as the model bench reads them
DECK_PARAMETER = r"^\.param\s+{name}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$"
VFTLP_PARAMETERS = {"t_rise": T_RISE, "t_flat": T_FLAT, "r_rail": 0.3}

# ----------------------------------------------------------------------------
# Stand-in values
# ----------------------------------------------------------------------------

R_LOAD     = 990.0
GATE_SLOPE = 0.2e9        # V/s, the GATE ramp of vftlp_peaks.spice

# higher clamp peak first (1 ns) or second (3 ns) on the flat top
PEAK_FIRST  = {"v_base": 1.0, "v_first": 3.0, "v_second": 2.5,
               "t_first": 1e-9, "t_second": 3e-9, "t_width": 0.5e-9}
PEAK_SECOND = dict(PEAK_FIRST, v_first=2.5, v_second=3.0)

# highest peak in the middle of the rise or of the fall
PEAK_RISE = {"v_base": 1.0, "v_first": 2.5, "v_second": 1.5,
             "t_first": 100e-12, "t_second": 3e-9, "t_width": 80e-12}
PEAK_FALL = {"v_base": 1.0, "v_first": 1.5, "v_second": 2.5,
             "t_first": 1e-9, "t_second": 5.3e-9, "t_width": 80e-12}

# highest peak in the middle of a 2 ns rise set from outside
RISE_OVERRIDE = 2e-9
PEAK_SLOW     = {"v_base": 1.0, "v_first": 2.5, "v_second": 1.5,
                 "t_first": 1e-9, "t_second": 4e-9, "t_width": 0.9e-9}

# The oxide stand-in's excursions run to 120 ns, so the pulse is stretched
# to reach them.
OXIDE_PULSE = {"t_rise": 10e-9, "t_flat": 100e-9}

# TLP current stand-in, window halves and post-pulse pulses in either order
CURRENTS_FIRST  = {"i_out": 0.2, "i_first": 0.6, "i_second": 1.0,
                   "i_early": 3e-3, "i_late": 2e-3}
CURRENTS_SECOND = {"i_out": 0.2, "i_first": 1.0, "i_second": 0.6,
                   "i_early": 2e-3, "i_late": 3e-3}

# peak times and tolerances of the VF-TLP stand-in, whose corners fall
# between the bench's 1 ps (10 ps at a 2 ns rise) time points
T_PEAK_TOLERANCE = {"default": 2e-12, "slow": 10e-12}
GATE_TOLERANCE   = 2e-3

# ----------------------------------------------------------------------------
# Running a bench
# ----------------------------------------------------------------------------


def with_overrides(text, overrides):
    """Parameters placed last, as signoff's --at places them, so they win."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    assert ends, "the composed deck has no .end line"
    definitions = [f".param {name}={value!r}" for name, value in overrides.items()]
    return "\n".join(lines[:ends[-1]] + definitions + lines[ends[-1]:]) + "\n"


def run_bench(tmp_path, deck, standin, overrides=None, **params):
    text = with_overrides((BENCHES / f"{deck}.sp").read_text(), overrides or {})
    return run_deck(tmp_path, deck, standin, deck_text=text, **params)


# ----------------------------------------------------------------------------
# Answers by hand
# ----------------------------------------------------------------------------


def generator(deck, time, t_rise=T_RISE, t_flat=T_FLAT):
    """Open-circuit pulse, linear rise, flat top and a fall as long as the rise."""
    v_open = V_OPEN[deck]
    if time <= t_rise:
        return v_open * time / t_rise
    if time <= t_rise + t_flat:
        return v_open
    return max(0.0, v_open * (1 - (time - t_rise - t_flat) / t_rise))


def pad_voltage(deck, v_clamp, time, t_rise=T_RISE):
    """Pad VDD with the clamp node forced, from the generator and metal divider."""
    v_gen = generator(deck, time, t_rise)
    return v_clamp + (v_gen - v_clamp) * R_METAL / (R_GEN + R_METAL)


def highest(peaks):
    if peaks["v_first"] >= peaks["v_second"]:
        return peaks["v_first"], peaks["t_first"]
    return peaks["v_second"], peaks["t_second"]


def tlp_open(level):
    return R_GEN * level + 3.3


# ----------------------------------------------------------------------------
# VF-TLP: peak, its time and GATE there
# ----------------------------------------------------------------------------


def peak_case(deck, peaks, label, overrides=None, tolerance="default"):
    return pytest.param(deck, peaks, overrides or {}, tolerance, id=f"{deck}-{label}")


PEAK_CASES = [case for deck in VFTLP_DECKS for case in [
    peak_case(deck, PEAK_FIRST, "worst-first"),
    peak_case(deck, PEAK_SECOND, "worst-second"),
    peak_case(deck, PEAK_RISE, "in-the-rise"),
    peak_case(deck, PEAK_FALL, "in-the-fall"),
    peak_case(deck, PEAK_SLOW, "rise-override", {"t_rise": RISE_OVERRIDE}, "slow"),
]]


@pytest.mark.parametrize("deck, peaks, overrides, tolerance", PEAK_CASES)
def test_peak(tmp_path, deck, peaks, overrides, tolerance):
    run = run_bench(tmp_path, deck, "vftlp_peaks.spice", overrides, **peaks)
    v_clamp, t_peak = highest(peaks)
    t_rise = overrides.get("t_rise", T_RISE)

    assert run.figure("vdd_peak") == pytest.approx(
        pad_voltage(deck, v_clamp, t_peak, t_rise), rel=TOLERANCE), run.log()
    assert run.figure("t_peak") == pytest.approx(t_peak, abs=T_PEAK_TOLERANCE[tolerance]), run.log()
    assert run.figure("gate_at_peak") == pytest.approx(
        GATE_SLOPE * t_peak, abs=GATE_TOLERANCE), run.log()


@pytest.mark.parametrize("deck", VFTLP_DECKS)
def test_each_figure_printed_once(tmp_path, deck):
    run = run_bench(tmp_path, deck, "vftlp_peaks.spice", **PEAK_FIRST)
    assert not run.reported_error(), run.log()
    for name in VFTLP_FIGURES:
        count = printed_count(run.stdout, name)
        assert count == 1, f"{name} printed {count} times\n{run.log()}"
        assert run.figure(name) > 0, run.log()


# ----------------------------------------------------------------------------
# VF-TLP: deck parameters
# ----------------------------------------------------------------------------


def deck_parameter(deck, name):
    text = (BENCHES / f"{deck}.sp").read_text()
    found = re.findall(DECK_PARAMETER.format(name=name), text, re.MULTILINE)
    assert len(found) == 1, f"{deck}.sp must define {name} once as a plain number, found {found}"
    return float(found[0])


@pytest.mark.parametrize("deck", VFTLP_DECKS)
def test_parameters_plain_numbers(deck):
    assert deck_parameter(deck, "v_open") == pytest.approx(V_OPEN[deck])
    for name, value in VFTLP_PARAMETERS.items():
        assert deck_parameter(deck, name) == pytest.approx(value), name


@pytest.mark.parametrize("deck", VFTLP_DECKS)
def test_array_resistance_budget(deck):
    assert deck_parameter(deck, "r_array") >= R_BUDGET


# ----------------------------------------------------------------------------
# VF-TLP: gate-oxide voltage
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("deck", VFTLP_DECKS)
@pytest.mark.parametrize("params, expected", OXIDE_CASES)
def test_oxide(tmp_path, deck, params, expected):
    run = run_bench(tmp_path, deck, "stress_oxide.spice", OXIDE_PULSE, **params)
    measured = {name: run.figure(name) for name in expected}
    assert measured == pytest.approx(expected, rel=TOLERANCE), run.log()
    for name in expected:
        count = printed_count(run.stdout, name)
        assert count == 1, f"{name} printed {count} times\n{run.log()}"


# ----------------------------------------------------------------------------
# VF-TLP: inputs that must fail the run
# ----------------------------------------------------------------------------

# figures that read the absent net of each stand-in
VFTLP_NEEDS = {
    "stress_no_det.spice":  OXIDE_NEEDS["stress_no_det.spice"],
    "stress_no_gate.spice": OXIDE_NEEDS["stress_no_gate.spice"] + ["gate_at_peak"],
}


@pytest.mark.parametrize("deck", VFTLP_DECKS)
@pytest.mark.parametrize("standin", sorted(VFTLP_NEEDS))
def test_missing_net(tmp_path, deck, standin):
    run = run_bench(tmp_path, deck, standin)
    printed = [name for name in VFTLP_NEEDS[standin] if name in run.figures]
    assert printed == [], run.log()
    assert run.reported_error(), run.log()


@pytest.mark.parametrize("deck", VFTLP_DECKS + ["tlp"])
def test_garbled_standin(tmp_path, deck):
    run = run_bench(tmp_path, deck, "garbled.spice")
    assert run.figures == {}, run.log()
    assert run.reported_error(), run.log()


# ----------------------------------------------------------------------------
# TLP bench
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("level", [0.1, 2.0])
def test_tlp_resistor(tmp_path, level):
    run = run_bench(tmp_path, "tlp", "supply_resistor.spice", {"i_level": level})
    load = R_METAL + R_LOAD
    current = tlp_open(level) / (R_GEN + R_SWITCH + load)

    assert run.figure("i_qs") == pytest.approx(current, rel=TOLERANCE), run.log()
    assert run.figure("v_qs") == pytest.approx(current * load, rel=TOLERANCE), run.log()

    # neither the idle generator nor the open supply branch may load the rail
    released = V_SUPPLY / (R_SUPPLY + R_SWITCH + load)
    assert run.figure("i_after") == pytest.approx(released, rel=TOLERANCE), run.log()


@pytest.mark.parametrize("currents", [CURRENTS_FIRST, CURRENTS_SECOND],
                         ids=["larger-second", "larger-first"])
def test_tlp_window_and_read_time(tmp_path, currents):
    run = run_bench(tmp_path, "tlp", "tlp_current.spice", **currents)
    mean = (currents["i_first"] + currents["i_second"]) / 2

    assert run.figure("i_qs") == pytest.approx(mean, rel=TOLERANCE), run.log()
    assert run.figure("v_qs") == pytest.approx(
        tlp_open(1) - (R_GEN + R_SWITCH) * mean, rel=TOLERANCE), run.log()
    assert run.figure("i_after") == pytest.approx(currents["i_late"], rel=TOLERANCE), run.log()


def test_tlp_each_figure_printed_once(tmp_path):
    run = run_bench(tmp_path, "tlp", "tlp_current.spice", **CURRENTS_FIRST)
    assert not run.reported_error(), run.log()
    for name in TLP_FIGURES:
        count = printed_count(run.stdout, name)
        assert count == 1, f"{name} printed {count} times\n{run.log()}"


# ----------------------------------------------------------------------------
# Rise-time table
# ----------------------------------------------------------------------------


def place_run(folder, log, cells="sweep_cells_extracted.spice"):
    folder.mkdir(parents=True)
    shutil.copy(CASES / log, folder / "run.log")
    shutil.copy(CASES / cells, folder / "cells.spice")


def risetime_sweep(tmp_path, placed):
    """A sweep folder with the peak log in every run but those placed."""
    for rise in risetime_table.RISES:
        for corner in risetime_table.CORNERS:
            case = placed.get((rise, corner), "peak")
            if case is not None:
                place_run(risetime_table.run_folder(tmp_path, corner, rise), f"risetime_{case}.log")
    return risetime_table.collect(tmp_path)


def table_row(text, label):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == label:
            return cells
    pytest.fail(f"no row for {label} in\n{text}")


def test_risetime_peak_log():
    figures = risetime_table.read_log(CASES / "risetime_peak.log")
    assert figures == {"vdd_peak": pytest.approx(3.4056), "t_peak": pytest.approx(72.28e-12)}
    assert risetime_table.cells(figures, "200p", "ss_cold") == ("3.406", "0.0723")


def test_risetime_labels_and_folder(tmp_path):
    assert [risetime_table.rise_label(rise) for rise in risetime_table.RISES] == \
        ["10 ns", "2 ns", "1 ns", "0.2 ns"]
    assert risetime_table.seconds("200p") == pytest.approx(200e-12)
    assert risetime_table.run_folder(tmp_path, "ss_hot", "200p").name == "ss_hot_t_rise_200p"


def test_risetime_table_columns(tmp_path):
    results = risetime_sweep(tmp_path, {})
    later = {"vdd_peak": 2.1137, "t_peak": 2.028e-9}
    results[("2n", "ff_hot")] = risetime_table.cells(later, "2n", "ff_hot")
    text = risetime_table.table(results, ["signoff", "sim"])

    assert text.splitlines()[0].startswith("From the whole macro extracted by Magic")
    column = 1 + 2 * risetime_table.CORNERS.index("ff_hot")
    assert table_row(text, "2 ns")[column:column + 2] == ["2.114", "2.03"]
    assert table_row(text, "2 ns")[column - 2:column] == ["3.406", "0.0723"]
    assert table_row(text, "0.2 ns")[1:3] == ["3.406", "0.0723"]


def test_risetime_peak_outside_the_run():
    # 1 s is what the deck's t_peak reads when no sample matches the peak
    with pytest.raises(risetime_table.RunError, match="t_peak of 1 s .* outside the run"):
        risetime_table.cells({"vdd_peak": 3.4, "t_peak": 1.0}, "200p", "tt")
    with pytest.raises(risetime_table.RunError, match="outside the run"):
        risetime_table.cells({"vdd_peak": 3.4, "t_peak": 20e-9}, "200p", "tt")
    assert risetime_table.cells({"vdd_peak": 3.4, "t_peak": 20e-9}, "10n", "tt")[1] == "20"


def test_risetime_negative_peak():
    with pytest.raises(risetime_table.RunError, match="not a peak"):
        risetime_table.cells({"vdd_peak": -3.4, "t_peak": 72e-12}, "200p", "tt")


def test_risetime_missing_log():
    with pytest.raises(risetime_table.RunError, match="no log .*risetime_missing.log"):
        risetime_table.read_log(CASES / "risetime_missing.log")


def test_risetime_garbled_log():
    with pytest.raises(risetime_table.RunError, match="unparsed figure line .*vdd_peak"):
        risetime_table.read_log(CASES / "risetime_garbled.log")


def test_risetime_missing_figure():
    with pytest.raises(risetime_table.RunError, match="no t_peak figure"):
        risetime_table.read_log(CASES / "risetime_no_peak_time.log")


def test_risetime_aborted_simulation():
    with pytest.raises(risetime_table.RunError, match="simulation failed .*Timestep too small"):
        risetime_table.read_log(CASES / "risetime_aborted.log")


def test_risetime_schematic_run(tmp_path):
    risetime_sweep(tmp_path, {("1n", "tt"): None})
    place_run(risetime_table.run_folder(tmp_path, "tt", "1n"), "risetime_peak.log",
              "sweep_cells_schematic.spice")
    results = risetime_table.collect(tmp_path)
    assert isinstance(results[("1n", "tt")], risetime_table.RunError)
    assert "not the extracted netlist" in str(results[("1n", "tt")])


def test_risetime_missing_run_folder(tmp_path):
    results = risetime_sweep(tmp_path, {("1n", "ss_cold"): None})
    assert "ss_cold_t_rise_1n" in str(results[("1n", "ss_cold")])

    text = risetime_table.table(results, ["signoff", "sim"])
    column = 1 + 2 * risetime_table.CORNERS.index("ss_cold")
    assert table_row(text, "1 ns")[column:column + 2] == ["failed", "failed"]
    assert "Failed runs:" in text


def test_risetime_no_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    risetime_sweep(tmp_path, {("10n", "tt"): "garbled"})
    monkeypatch.setattr(sys, "argv", ["risetime_table.py", "--no-run", "--out", str(tmp_path)])
    assert risetime_table.main() == 1
    assert "unparsed figure line" in capsys.readouterr().err
    assert "failed" in (tmp_path / "table.md").read_text()


# ----------------------------------------------------------------------------
# TLP table and curve
# ----------------------------------------------------------------------------


def tlp_sweep(tmp_path, placed):
    """A sweep folder with the point log in every run but those placed."""
    for level in tlp_curve.LEVELS:
        for corner in tlp_curve.CORNERS:
            case = placed.get((level, corner), "point")
            if case is not None:
                place_run(tlp_curve.run_folder(tmp_path, corner, level), f"tlp_{case}.log")
    return tlp_curve.collect(tmp_path)


def test_tlp_point_log():
    figures = tlp_curve.read_log(CASES / "tlp_point.log")
    assert figures == {"v_qs": pytest.approx(2.002838), "i_qs": pytest.approx(1.025923),
                       "i_after": pytest.approx(1.718458e-9), "v_oxide_max": pytest.approx(1.98)}
    assert tlp_curve.cells(figures) == ("2.003", "1.026", "0.00172", "1.980")


def test_tlp_levels_and_folder(tmp_path):
    levels = [float(level) for level in tlp_curve.LEVELS]
    assert 12 <= len(levels) <= 16
    assert levels == sorted(levels) and levels[0] == 0.1 and levels[-1] == 3
    assert tlp_curve.run_folder(tmp_path, "ff_hot", "1.25").name == "ff_hot_i_level_1.25"
    assert tlp_curve.run_folder(tmp_path, "tt", "2").name == "tt_i_level_2.0"
    assert tlp_curve.LEVELS == [repr(level) for level in levels]


def test_tlp_table_columns(tmp_path):
    results = tlp_sweep(tmp_path, {})
    results[("1.5", "ss_hot")] = {"v_qs": 2.5, "i_qs": 1.5, "i_after": 2.5e-7, "v_oxide_max": 2.25}
    text = tlp_curve.table(results, ["signoff", "sim"])

    assert text.splitlines()[0].startswith("From the whole macro extracted by Magic")
    column = 1 + 4 * tlp_curve.CORNERS.index("ss_hot")
    assert table_row(text, "1.5")[column:column + 4] == ["2.500", "1.500", "0.25", "2.250"]
    assert table_row(text, "1.5")[column - 4:column] == ["2.003", "1.026", "0.00172", "1.980"]


def test_tlp_curves_in_level_order(tmp_path):
    results = tlp_sweep(tmp_path, {})
    results[("3.0", "tt")] = {"v_qs": 4.1, "i_qs": 2.98, "i_after": 1.7e-9, "v_oxide_max": 3.6}
    points = tlp_curve.curves(results)
    assert list(points) == tlp_curve.CORNERS
    assert len(points["tt"]) == len(tlp_curve.LEVELS)
    assert points["tt"][-1] == (4.1, 2.98)
    assert points["ff_hot"][0] == (pytest.approx(2.002838), pytest.approx(1.025923))


def test_tlp_plot(tmp_path):
    path = tmp_path / "tlp_curve.png"
    tlp_curve.plot({"tt": [(1.0, 0.1), (2.0, 1.0), (4.1, 3.0)]}, path)
    assert path.read_bytes().startswith(b"\x89PNG")


def test_tlp_missing_log():
    with pytest.raises(tlp_curve.RunError, match="no log .*tlp_missing.log"):
        tlp_curve.read_log(CASES / "tlp_missing.log")


def test_tlp_garbled_log():
    with pytest.raises(tlp_curve.RunError, match="unparsed figure line .*i_qs"):
        tlp_curve.read_log(CASES / "tlp_garbled.log")


def test_tlp_missing_figure():
    with pytest.raises(tlp_curve.RunError, match="no i_after figure"):
        tlp_curve.read_log(CASES / "tlp_no_release.log")


def test_tlp_aborted_simulation():
    with pytest.raises(tlp_curve.RunError, match="simulation failed .*Timestep too small"):
        tlp_curve.read_log(CASES / "tlp_aborted.log")


def test_tlp_gap_fails_the_curve(tmp_path, monkeypatch, capsys):
    tlp_sweep(tmp_path, {("0.4", "ss_cold"): None, ("2.0", "tt"): "garbled"})
    plot = tmp_path / "curve.png"
    monkeypatch.setattr(sys, "argv", ["tlp_curve.py", "--no-run", "--out", str(tmp_path),
                                      "--plot", str(plot)])
    assert tlp_curve.main() == 1

    error = capsys.readouterr().err
    assert "ss_cold_i_level_0.4" in error and "unparsed figure line" in error
    assert "not drawn" in error
    assert not plot.exists()
    assert table_row((tmp_path / "table.md").read_text(), "2.0")[1:4] == ["failed"] * 3
