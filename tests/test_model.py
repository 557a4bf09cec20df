# ============================================================================
# test_model.py   behavioural model, its fit and its map
# ============================================================================

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import gintrig_model as model
import model_bench
import trigger_map

# ----------------------------------------------------------------------------
# Made-up clamp with closed-form answers
# ----------------------------------------------------------------------------

STEP = 0.1
AXIS = np.arange(0.0, 6.0 + STEP / 2, STEP)
DRIVER_AXIS = np.arange(-3.0, 6.0 + STEP / 2, STEP)
C_DETECTOR = 2e-12


def table(name, x_axis, y_axis, function, control="x"):
    current = np.array([[function(x, y) for x in x_axis] for y in y_axis])
    return model.Table(name, float(x_axis[0]), STEP, float(y_axis[0]), STEP, current, control)


def curve(name, value, axis=AXIS):
    return model.Curve(name, 0.0, STEP, np.full(len(axis), value))


def stepped_curve(name, low, high, edge=1.0, axis=AXIS):
    """low up to the edge, high from one grid step above it."""
    return model.Curve(name, 0.0, STEP, np.where(axis <= edge + STEP / 2, low, high))


def square_law(drain, gate, k=2.0, threshold=0.5):
    """Long-channel NMOS: linear below saturation, square law above."""
    overdrive = max(gate - threshold, 0.0)
    if drain < overdrive:
        return k * (overdrive - drain / 2) * drain
    return k * overdrive ** 2 / 2


def resistor_clamp(r_bfet=2.0, c_rail=500e-12, c_gate=5e-12, tau=100e-9, k_feed=0.0):
    """A BFET that is a plain resistor, a driver that is off and a flat detector table."""
    zero = lambda x, y: 0.0
    return model.Parameters(
        corner="made_up", vdd=1.8, r_detector=tau / C_DETECTOR, k_feed=k_feed, bfet_leakage=1e-9,
        bfet=table("bfet", AXIS, AXIS, lambda drain, gate: drain / r_bfet, "y"),
        pullup=table("pullup", DRIVER_AXIS, DRIVER_AXIS, zero),
        nmos=table("nmos", AXIS, AXIS, zero),
        keeper=table("keeper", AXIS, AXIS, zero),
        c_rail=curve("c_rail", c_rail), c_gate=curve("c_gate", c_gate),
        c_gate_drain=curve("c_gate_drain", 0.0), c_detector=curve("c_detector", C_DETECTOR))


def five_volt_clamp():
    """resistor_clamp on tables up to the 10.5 V top of Gintrig5v, with a 5 V driver sweep."""
    axis = np.arange(0.0, 10.5 + STEP / 2, STEP)
    driver_axis = np.arange(-5.5, 10.5 + STEP / 2, STEP)
    zero = lambda x, y: 0.0
    parameters = resistor_clamp()
    parameters.domain, parameters.vdd = "gintrig5v", 5.0
    parameters.bfet = table("bfet", axis, axis, lambda drain, gate: drain / 2.0, "y")
    parameters.pullup = table("pullup", driver_axis, driver_axis, zero)
    parameters.nmos = table("nmos", axis, axis, zero)
    parameters.keeper = table("keeper", axis, axis, zero)
    for name in ("c_rail", "c_gate", "c_gate_drain", "c_detector"):
        setattr(parameters, name, curve(name, getattr(parameters, name)(0.0), axis))
    return parameters


def off_clamp():
    """A square-law BFET whose GATE sits at VSS, so nothing conducts at rest."""
    parameters = resistor_clamp()
    parameters.bfet = table("bfet", AXIS, AXIS, square_law, "y")
    return parameters


def ramp_response(time, slope, tau):
    """First-order response to a ramp of the given slope from t = 0."""
    return slope * (time - tau * (1 - np.exp(-time / tau)))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_bfet_table_reads_square_law_between_grid_points():
    bfet = table("bfet", AXIS, AXIS, square_law, "y")
    current, slope_drain, slope_gate = bfet(2.43, 1.57)
    assert current == pytest.approx(square_law(2.43, 1.57), rel=2e-3)
    assert slope_gate == pytest.approx(2.0 * (1.57 - 0.5), rel=1e-2)
    assert abs(slope_drain) < 1e-2


def test_bfet_table_keeps_drain_and_gate_apart():
    bfet = table("bfet", AXIS, AXIS, square_law, "y")
    in_linear = bfet(0.3, 2.0)[0]
    in_saturation = bfet(2.0, 0.3 + 0.5)[0]
    assert in_linear == pytest.approx(square_law(0.3, 2.0), rel=2e-3)
    assert in_saturation == pytest.approx(square_law(2.0, 0.8), rel=2e-2)
    assert in_linear > 5 * in_saturation


def test_subthreshold_current_keeps_its_exponential_between_grid_points():
    exponential = lambda x, y: 1e-12 * math.exp(x / 0.04)
    leakage = table("nmos", AXIS, AXIS, exponential)
    assert leakage(0.45, 1.0)[0] == pytest.approx(exponential(0.45, 1.0), rel=1e-2)


def test_table_refuses_a_point_off_its_drain_axis():
    bfet = table("bfet", AXIS, AXIS, square_law, "y")
    with pytest.raises(model.ModelError, match="bfet table left"):
        bfet(6.5, 1.0)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_resistor_capacitor_stress_follows_closed_form():
    parameters = resistor_clamp()
    stress = model.Stress(t_stop=60e-9)
    waves = model.simulate(parameters, stress)

    r_total = stress.r_source + stress.r_metal
    gain = 2.0 / (2.0 + r_total)
    tau = 500e-12 * 2.0 * r_total / (2.0 + r_total)
    slope = gain * stress.v_open / stress.t_rise

    rise = waves.time <= stress.t_rise
    expected = ramp_response(waves.time[rise], slope, tau)
    index = np.argmin(abs(waves.time - 5e-9))
    assert waves.clamp[index] == pytest.approx(expected[index], rel=5e-3)

    settled = gain * stress.v_open
    assert waves.clamp[-1] == pytest.approx(settled, rel=1e-3)
    current = (stress.v_open - settled) / r_total
    assert waves.pad[-1] == pytest.approx(settled + stress.r_metal * current, rel=1e-3)


def test_detector_follows_its_time_constant():
    parameters = resistor_clamp(c_rail=10e-12, tau=100e-9)
    stress = model.Stress(t_stop=200e-9)
    waves = model.simulate(parameters, stress)

    # the rail settles in tens of picoseconds, so it is a ramp then a flat top
    r_total = stress.r_source + stress.r_metal
    level = 2.0 / (2.0 + r_total) * stress.v_open
    tau, rise = 100e-9, stress.t_rise
    moment = rise + tau
    expected = level * (1 - tau / rise * (math.exp(rise / tau) - 1) * math.exp(-moment / tau))
    index = np.argmin(abs(waves.time - moment))
    assert waves.det[index] == pytest.approx(expected, rel=5e-3)


def det_crossing(waves, level):
    """First time DET reaches level, between samples."""
    index = int(np.argmax(waves.det >= level))
    assert index > 0, f"DET never reaches {level} V"
    before = index - 1
    fraction = (level - waves.det[before]) / (waves.det[index] - waves.det[before])
    return waves.time[before] + fraction * (waves.time[index] - waves.time[before])


def ramp_crossing(level, flat, tau, rise):
    """Time at which the first-order response to a ramp then a flat top at flat reaches level."""
    return tau * math.log(flat * tau / rise * (math.exp(rise / tau) - 1) / (flat - level))


# The rail follows the 10 ns ramp within tens of picoseconds and settles at 2.03 V.
@pytest.mark.parametrize("low, expected_tau", [(C_DETECTOR, 100e-9), (C_DETECTOR / 2, 50e-9)])
def test_detector_first_volt_follows_the_table_below_it(low, expected_tau):
    parameters = resistor_clamp(c_rail=10e-12, tau=100e-9)
    parameters.c_detector = stepped_curve("c_detector", low, C_DETECTOR)
    stress = model.Stress(t_stop=200e-9)
    waves = model.simulate(parameters, stress)
    flat = 2.0 / (2.0 + stress.r_source + stress.r_metal) * stress.v_open
    assert det_crossing(waves, 1.0) == pytest.approx(ramp_crossing(1.0, flat, expected_tau, stress.t_rise),
                                                     rel=5e-3)


def test_stepped_table_nearly_halves_the_time_to_the_first_volt():
    flat = resistor_clamp(c_rail=10e-12)
    stepped = resistor_clamp(c_rail=10e-12)
    stepped.c_detector = stepped_curve("c_detector", C_DETECTOR / 2, C_DETECTOR)
    stress = model.Stress(t_stop=200e-9)
    flat_waves, stepped_waves = model.simulate(flat, stress), model.simulate(stepped, stress)
    slow, fast = det_crossing(flat_waves, 1.0), det_crossing(stepped_waves, 1.0)

    # a little over half, as DET moves little during the 10 ns rise
    assert 0.5 < fast / slow < 0.6

    # above the step both charge at the same rate, so the lead is kept; it
    # grows a little across the 1.0 to 1.1 V grid step that the table ramps over
    lead = det_crossing(flat_waves, 1.2) - det_crossing(stepped_waves, 1.2)
    assert slow - fast < lead < 1.1 * (slow - fast)


def test_detector_charges_as_the_integral_of_its_table():
    # a rail step of 3 V in 0.1 ns, and a table that rises by half over 0 to 3 V
    parameters = resistor_clamp(c_rail=1e-12, r_bfet=1e3, tau=20e-9)
    values = C_DETECTOR * (1 + np.minimum(AXIS, 3.0) / 6.0)
    parameters.c_detector = model.Curve("c_detector", 0.0, STEP, values)
    stress = model.Stress(v_open=3.0 * (1e3 + 50.5) / 1e3, t_rise=0.1e-9, t_flat=100e-9, t_stop=60e-9)
    waves = model.simulate(parameters, stress)
    level = waves.clamp[-1]
    assert level == pytest.approx(3.0, rel=1e-3)

    start = int(np.argmax(waves.time >= 3e-9))
    for target in (1.0, 2.0):
        delay = model_bench.step_delay(parameters.c_detector, waves.det[start], target, level)
        expected = waves.time[start] + parameters.r_detector * delay
        assert det_crossing(waves, target) == pytest.approx(expected, rel=5e-3)


def test_detector_feed_through_lifts_det_with_the_rail_edge():
    # D - k V obeys the plain RC equation with (1 - k) V as its input
    still = model.simulate(resistor_clamp(c_rail=10e-12), model.Stress(t_stop=11e-9))
    fed = model.simulate(resistor_clamp(c_rail=10e-12, k_feed=0.2), model.Stress(t_stop=11e-9))
    expected = 0.2 * still.clamp[-1] + 0.8 * still.det[-1]
    assert fed.det[-1] == pytest.approx(expected, rel=1e-3)
    assert fed.det[-1] > 1.5 * still.det[-1]


def test_gate_takes_its_share_of_the_rail_edge():
    parameters = resistor_clamp(c_rail=10e-12)
    parameters.c_gate_drain = curve("c_gate_drain", 1e-12)
    waves = model.simulate(parameters, model.Stress(t_stop=11e-9))
    assert waves.gate[-1] == pytest.approx(0.2 * waves.clamp[-1], rel=1e-3)


def test_driver_currents_pull_gate_up_and_down():
    # 1 kohm from the rail to GATE, then 1 kohm from GATE to VSS as well
    parameters = resistor_clamp(c_rail=10e-12)
    parameters.pullup = table("pullup", DRIVER_AXIS, DRIVER_AXIS, lambda vsg, vsd: vsd / 1e3)
    up = model.simulate(parameters, model.Stress(t_stop=60e-9))
    assert up.gate[-1] == pytest.approx(up.clamp[-1], rel=1e-3)

    parameters.nmos = table("nmos", AXIS, AXIS, lambda det, gate: gate / 1e3)
    divided = model.simulate(parameters, model.Stress(t_stop=60e-9))
    assert divided.gate[-1] == pytest.approx(divided.clamp[-1] / 2, rel=1e-3)


def test_fast_edge_is_integrated_to_second_order():
    # 1 ps steps against a 100 ps constant: backward Euler alone reads 0.1 % high
    stress = model.Stress(v_open=5.3, t_rise=200e-12, t_flat=5e-9, t_fall=200e-12, t_stop=300e-12)
    r_total = stress.r_source + stress.r_metal
    parameters = off_clamp()
    parameters.c_rail = curve("c_rail", 100e-12 / r_total)
    waves = model.simulate(parameters, stress)

    index = np.argmin(abs(waves.time - stress.t_rise))
    expected = ramp_response(waves.time[index], stress.v_open / stress.t_rise, 100e-12)
    assert waves.clamp[index] == pytest.approx(expected, rel=2e-5)


# A 20 ohm BFET settles the clamp node near 15 V, far above the 6 V tables,
# as a faulted detector can; the bench then reports a lower bound that fails.
def test_run_off_the_tables_gives_a_bound_above_the_top(capsys):
    parameters = resistor_clamp(r_bfet=20.0)
    stress = model.Stress(t_stop=60e-9)
    with pytest.raises(model.ModelError, match="top of the BFET table"):
        model.simulate(parameters, stress)

    waves, peak = model_bench.model_peak(parameters, stress, "1 A stress")
    assert waves.time[-1] < stress.t_stop
    assert peak >= model.table_top(parameters) == pytest.approx(6.0)
    assert "lower bound" in capsys.readouterr().out


def test_run_on_the_tables_gives_its_own_peak(capsys):
    parameters = resistor_clamp()
    stress = model.Stress(t_stop=60e-9)
    waves, peak = model_bench.model_peak(parameters, stress, "1 A stress")
    assert peak == pytest.approx(model.vdd_peak(model.simulate(parameters, stress)))
    assert peak < 3.0
    assert capsys.readouterr().out == ""


def test_stress_level_follows_current_and_limit():
    assert model.Stress.for_current(1.0).v_open == pytest.approx(53.3)
    assert model.Stress.for_current(2.0, limit=3.6).v_open == pytest.approx(103.6)


# ----------------------------------------------------------------------------
# Powered start and step grid
# ----------------------------------------------------------------------------

def test_powered_start_without_stress_stays_put():
    stress = model.Stress.powered(v_open=1.98, t_stop=50e-9)
    waves = model.simulate(off_clamp(), stress)
    assert waves.clamp == pytest.approx(np.full(len(waves.time), 1.98), abs=1e-9)
    assert waves.det == pytest.approx(np.full(len(waves.time), 1.98), abs=1e-9)
    assert waves.pad == pytest.approx(np.full(len(waves.time), 1.98), abs=1e-9)
    assert np.all(waves.gate == 0.0)
    assert np.max(np.abs(waves.supply)) < 1e-12


@pytest.mark.parametrize("i_supply, v_gen, clamp, pad, supply, conductance", [
    # cut off: (53.3 / 50 + 3.0 / 0.5) / (1 / 50 + 1 / 0.5)
    (0.2,  53.3, 3.0, 3.498020, 0.0,      1 / 50.5),
    # sourcing: (1.98 / 50 + 1.5 / 0.5 + 1.98 / 10) / (1 / 50 + 1 / 0.5 + 1 / 10)
    (0.2,  1.98, 1.5, 1.527170, 0.045283, 1 / (0.5 + 1 / (1 / 50 + 1 / 10))),
    # at its limit: (1.98 / 50 + 0.5 / 0.5 + 0.05) / (1 / 50 + 1 / 0.5)
    (0.05, 1.98, 0.5, 0.539406, 0.05,     1 / 50.5),
])
def test_pad_solution_of_supply_and_generator(i_supply, v_gen, clamp, pad, supply, conductance):
    stress = model.Stress.powered(model.Supply(i_supply=i_supply))
    solved, current, slope = stress.inflow(v_gen, clamp)
    assert solved == pytest.approx(pad, abs=1e-6)
    assert stress.supply.current(solved) == pytest.approx(supply, abs=1e-6)
    assert current == pytest.approx((solved - clamp) / 0.5, rel=1e-12)
    assert (v_gen - solved) / 50 + stress.supply.current(solved) == pytest.approx(current, rel=1e-9)

    # the conductance is the one the clamp node sees, as Newton needs it
    assert slope == pytest.approx(conductance, rel=1e-9)
    nudge = 1e-6
    numeric = (stress.inflow(v_gen, clamp - nudge)[1] - stress.inflow(v_gen, clamp + nudge)[1]) / (2 * nudge)
    assert numeric == pytest.approx(conductance, rel=1e-6)


def test_pad_solution_without_supply_is_the_series_divider():
    stress = model.Stress()
    pad, current, conductance = stress.inflow(53.3, 2.0)
    assert current == pytest.approx(51.3 / 50.5)
    assert pad == pytest.approx(2.0 + 0.5 * 51.3 / 50.5)
    assert conductance == pytest.approx(1 / 50.5)


def steps_between(grid, start, stop):
    inside = (grid >= start - 1e-15) & (grid <= stop + 1e-15)
    return np.diff(grid[inside])


@pytest.mark.parametrize("t_rise, t_flat, t_stop", [(200e-12, 5e-9, 15.4e-9), (10e-9, 100e-9, 200e-9)])
def test_step_grid_takes_a_two_hundredth_of_each_edge(t_rise, t_flat, t_stop):
    stress = model.Stress(t_rise=t_rise, t_flat=t_flat, t_fall=t_rise, t_stop=t_stop)
    grid = stress.time_grid()
    top = t_rise + t_flat
    assert steps_between(grid, 0.0, t_rise) == pytest.approx(t_rise / 200, rel=1e-6)
    assert steps_between(grid, top, top + t_rise) == pytest.approx(t_rise / 200, rel=1e-6)
    assert steps_between(grid, 0.0, 3e-9) == pytest.approx(t_rise / 200, rel=1e-6)

    # flat parts are coarser, up to 100 ps
    flat = steps_between(grid, max(t_rise, 3e-9), top)
    assert np.all(flat > t_rise / 200 * 1.5) and np.all(flat <= 100e-12 * (1 + 1e-9))

    halved = stress.time_grid(scale=0.5)
    assert steps_between(halved, 0.0, t_rise) == pytest.approx(t_rise / 400, rel=1e-6)
    assert np.max(np.diff(halved)) == pytest.approx(np.max(np.diff(grid)) / 2, rel=1e-6)


# ----------------------------------------------------------------------------
# Figures that pick a worst
# ----------------------------------------------------------------------------

def waves_with(pad, gate=None, clamp=None):
    time = np.linspace(0, 200e-9, len(pad))
    pad = np.array(pad, dtype=float)
    clamp = pad if clamp is None else np.array(clamp, dtype=float)
    gate = clamp if gate is None else np.array(gate, dtype=float)
    zeros = np.zeros(len(pad))
    return model.Waveforms(time, clamp, gate, zeros, pad, zeros, zeros)


@pytest.mark.parametrize("pad", [[0, 2.5, 2.0, 1.0, 0], [0, 1.0, 2.0, 2.5, 0]])
def test_vdd_peak_takes_the_highest_in_either_order(pad):
    assert model.vdd_peak(waves_with(pad)) == pytest.approx(2.5)


@pytest.mark.parametrize("gate", [[0, 1.9, 1.5, 2.0, 2.0, 0, 0, 0, 0],
                                  [0, 2.0, 2.0, 1.5, 1.9, 0, 0, 0, 0]])
def test_gate_hold_takes_the_least_inside_its_window(gate):
    # samples every 25 ns: only 25 to 100 ns fall inside 10 to 110 ns
    clamp = [1, 2, 2, 2, 2, 1, 1, 1, 1]
    assert model.gate_hold_min(waves_with(clamp, gate=gate, clamp=clamp)) == pytest.approx(0.75, rel=1e-5)


@pytest.mark.parametrize("column, expected", [(0, 20e-9), (1, None)])
def test_longest_held_stops_at_the_first_miss(monkeypatch, column, expected):
    monkeypatch.setattr(trigger_map, "RISE_TIMES", [10e-9, 20e-9, 40e-9, 80e-9])
    grid = [[2.0, 3.5], [3.2, 2.0], [3.4, 2.0], [2.0, 2.0]]
    assert trigger_map.longest_held(grid, column) == expected


def test_trip_point_sits_where_pull_up_meets_pull_down():
    parameters = resistor_clamp()
    parameters.pullup = table("pullup", DRIVER_AXIS, DRIVER_AXIS, lambda vsg, vsd: square_law(vsd, vsg))
    parameters.nmos = table("nmos", AXIS, AXIS, lambda det, gate: square_law(gate, det))
    assert model.trip_point(parameters, rail=1.8) == pytest.approx(0.9, abs=2e-3)

    parameters.nmos = table("nmos", AXIS, AXIS, lambda det, gate: 4 * square_law(gate, det))
    assert model.trip_point(parameters, rail=1.8) < 0.85


# ----------------------------------------------------------------------------
# Detector fit
# ----------------------------------------------------------------------------

def test_detector_fit_with_a_flat_table_recovers_feed_and_time_constant():
    time = np.linspace(0, 1.5e-6, 15001)
    step, edge, tau, feed = 2.0, 0.1e-9, 180e-9, 0.13
    det = np.where(time < edge, feed * step * time / edge,
                   step * (1 - (1 - feed) * np.exp(-(time - edge) / tau)))
    flat = curve("c_detector", C_DETECTOR)
    k_feed, resistance, fitted = model_bench.fit_detector(time, det, step, edge, flat)
    assert k_feed == pytest.approx(feed, abs=2e-3)
    assert fitted == pytest.approx(tau, rel=1e-2)
    assert resistance * C_DETECTOR == pytest.approx(tau, rel=1e-2)


def test_detector_fit_with_a_stepped_table_recovers_the_resistance():
    # DET charged through 100 kohm onto half of 2 pF below 1 V and all of it above
    table = stepped_curve("c_detector", C_DETECTOR / 2, C_DETECTOR)
    step, edge, resistance, feed = 3.0, 0.1e-9, 100e3, 0.1
    time = np.linspace(0, 1.5e-6, 150001)
    det = np.empty(len(time))
    det[0] = feed * step
    for n in range(1, len(time)):
        h = time[n] - time[n - 1]
        det[n] = det[n - 1] + h * (step - det[n - 1]) / (resistance * table(det[n - 1]))
    time = time + edge
    k_feed, fitted, tau = model_bench.fit_detector(time, det, step, edge, table)
    assert k_feed == pytest.approx(feed, abs=2e-3)
    assert fitted == pytest.approx(resistance, rel=5e-3)

    # the step's own time constant falls 16 % short of R_det times the settled capacitance
    assert tau == pytest.approx(0.84 * resistance * C_DETECTOR, rel=0.02)


def test_step_delay_of_a_flat_table_is_one_time_constant_over_r():
    flat = curve("c_detector", C_DETECTOR)
    step, start = 2.0, 0.3
    target = step - (step - start) / math.e
    assert model_bench.step_delay(flat, start, target, step) == pytest.approx(C_DETECTOR, rel=1e-6)


def test_detector_fit_fails_when_det_never_charges():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(model.ModelError, match="never reached"):
        model_bench.fit_detector(time, np.full(101, 0.1), 2.0, 0.1e-9, curve("c_detector", C_DETECTOR))


def test_detector_fit_fails_when_det_jumps_with_the_rail():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(model.ModelError, match="feed-through outside 0 to 1"):
        model_bench.fit_detector(time, np.full(101, 2.0), 2.0, 0.1e-9, curve("c_detector", C_DETECTOR))


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    parameters = resistor_clamp()
    parameters.c_detector = stepped_curve("c_detector", C_DETECTOR / 2, C_DETECTOR)
    model.save_parameters(parameters, path)
    loaded = model.load_parameters(path, "gintrig")
    assert loaded.domain == "gintrig"
    assert loaded.tau_detector(0.5) == pytest.approx(50e-9)
    assert loaded.tau_detector(2.0) == pytest.approx(100e-9)
    assert loaded.bfet(1.0, 0.0)[0] == pytest.approx(0.5, rel=1e-6)


def test_five_volt_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    model.save_parameters(five_volt_clamp(), path)
    loaded = model.load_parameters(path, "gintrig5v")
    assert model.table_top(loaded) == pytest.approx(10.5)
    assert loaded.bfet(10.0, 0.0)[0] == pytest.approx(5.0, rel=1e-6)


def test_five_volt_parameters_on_six_volt_tables_fail(tmp_path):
    parameters = resistor_clamp()
    parameters.domain = "gintrig5v"
    with pytest.raises(model.ModelError, match=r"table 'bfet' does not span \(0.0, 10.5\)"):
        model.save_parameters(parameters, tmp_path / "params.json")


def test_parameter_file_of_the_other_clamp_fails(tmp_path):
    path = tmp_path / "params.json"
    model.save_parameters(five_volt_clamp(), path)
    with pytest.raises(model.ModelError, match="holds the gintrig5v model, not the gintrig model"):
        model.load_parameters(path, "gintrig")


def test_old_parameter_file_fails_naming_its_format():
    path = CASES / "model_params_format1.json"
    with pytest.raises(model.ModelError,
                       match=re.escape(str(path)) + " is in format 'gintrig-model-parameters 1'"):
        model.load_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="is missing"):
        model.load_parameters(tmp_path / "nokit_params.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError, match="not valid JSON"):
        model.load_parameters(CASES / "model_params_garbled.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(r_detector=1.0), "r_detector"),
    (lambda data: data.pop("k_feed"), "k_feed"),
    (lambda data: data.update(domain="nokit"), "domain 'nokit'"),
    (lambda data: data.pop("c_detector"), "curve 'c_detector' is missing"),
    (lambda data: data["c_detector"].update(values="2e-12"), "c_detector"),
    (lambda data: data["c_detector"].update(values=[2e-12] * 31), r"c_detector' does not span \(0.0, 6.0\)"),
    (lambda data: data["c_detector"].update(values=[1e-6] * 61), "c_detector' leaves"),
    (lambda data: data.update(vdd="1.8"), "vdd"),
    (lambda data: data["bfet"].update(current=[[1.0, 2.0], [3.0]]), "bfet"),
    (lambda data: data["keeper"].update(x_step=0.05), "keeper"),
    (lambda data: data["c_gate"].update(values=[1.0] * 61), "c_gate"),
    (lambda data: data.update(format="other"), "format"),
])
def test_parameter_value_out_of_range_fails(tmp_path, change, message):
    path = tmp_path / "params.json"
    model.save_parameters(resistor_clamp(), path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(path)


# ----------------------------------------------------------------------------
# Bench input
# ----------------------------------------------------------------------------

def test_stress_deck_sets_the_stress_conditions():
    _, stress = model_bench.stress_deck()
    assert stress.v_open == pytest.approx(53.3)
    assert stress.r_rail == pytest.approx(0.3)
    assert stress.r_array >= 0.2


def test_five_volt_decks_set_their_levels():
    benches = model_bench.domain_named("gintrig5v").benches
    _, stress = model_bench.stress_deck(benches / "stress_1a.sp")
    assert (stress.v_open, stress.r_rail, stress.r_array) == pytest.approx((58.0, 0.3, 0.2))
    _, powered = model_bench.powered_deck(benches / "powered.sp")
    assert (powered.supply.v_supply, powered.supply.i_supply) == pytest.approx((5.5, 0.55))
    assert powered.generator(0.0) == pytest.approx(5.5)


@pytest.mark.parametrize("name, top", [("gintrig", 6.0), ("gintrig5v", 10.5)])
def test_domain_sweeps_cover_the_spans_that_the_model_checks(name, top):
    domain = model_bench.domain_named(name)
    assert domain.top == top
    assert domain.cell("detector") == f"{name}_detector"

    # vsg and vsd run from the rail minus the top to the rail minus driver_low
    assert domain.driver_rail - top <= -top / 2 + 1e-9
    assert domain.driver_rail - domain.driver_low >= top - 1e-9
    assert (-domain.driver_low / model_bench.SWEEP_STEP) == pytest.approx(
        round(-domain.driver_low / model_bench.SWEEP_STEP))
    assert (domain.benches / "stress_1a.sp").is_file()


def test_unknown_domain_fails_naming_it():
    with pytest.raises(model.ModelError, match="unknown domain 'nokit'"):
        model_bench.main(["--domain", "nokit"])


def test_powered_deck_sets_the_supply():
    _, stress = model_bench.powered_deck()
    assert (stress.supply.v_supply, stress.supply.r_supply) == pytest.approx((1.98, 10.0))
    assert stress.supply.i_supply == pytest.approx(0.2)
    assert stress.v_idle == pytest.approx(1.98)
    assert stress.generator(0.0) == pytest.approx(1.98)
    assert stress.generator(60e-9) == pytest.approx(53.3)


def test_vftlp_deck_sets_the_fast_edge():
    _, stress = model_bench.vftlp_deck()
    assert stress.t_rise == pytest.approx(200e-12)
    assert stress.t_fall == pytest.approx(200e-12)
    assert stress.t_flat == pytest.approx(5e-9)
    assert stress.v_open == pytest.approx(53.3)
    assert stress.t_stop == pytest.approx(15.4e-9)
    assert stress.supply is None


def test_garbled_vftlp_deck_fails_naming_the_file():
    path = CASES / "model_vftlp_garbled.sp"
    with pytest.raises(model.ModelError, match=re.escape(str(path)) + ".*t_rise"):
        model_bench.vftlp_deck(path)


def test_missing_vftlp_deck_fails_naming_the_file(tmp_path):
    path = tmp_path / "vftlp_1a.sp"
    with pytest.raises(model.ModelError, match=re.escape(str(path)) + " is missing"):
        model_bench.vftlp_deck(path)


def test_printed_figure_with_its_time():
    log = "vdd_peak            =  3.694496e+00 at=  1.100000e-07\nvdd_90ns = 3.6\n"
    assert model_bench.printed_at(log, "vdd_peak", "powered.log") == pytest.approx((3.694496, 1.1e-7))
    with pytest.raises(model.ModelError, match="printed no vdd_90ns with its time"):
        model_bench.printed_at(log, "vdd_90ns", "powered.log")


def test_printed_figure_must_be_there(tmp_path):
    log = "vdd_peak            =  2.017e+00 at=  1.0e-08\n"
    assert model_bench.printed(log, "vdd_peak", tmp_path) == pytest.approx(2.017)
    with pytest.raises(model.ModelError, match="printed no gate_hold_min"):
        model_bench.printed(log, "gate_hold_min", tmp_path)


def test_sweep_data_of_the_wrong_shape_fails(tmp_path):
    path = tmp_path / "bfet_iv.dat"
    path.write_text("0 1\n0.1 2\n0.2\n")
    with pytest.raises(model.ModelError, match="cannot read"):
        model_bench.read_data(path, 2, 3)
    path.write_text("0 1\n0.1 2\n")
    with pytest.raises(model.ModelError, match="expected 3 x 2"):
        model_bench.read_data(path, 2, 3)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model.ModelError, match="SIGNOFF_DIR is not set"):
        model_bench.main([])


def test_bench_with_a_garbled_supply_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(model.ModelError, match="SIGNOFF_VDD is not a number"):
        model_bench.main(["--domain", "gintrig5v"])
