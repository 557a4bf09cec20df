# ============================================================================
# gintrig_model.py   behavioural model of the Gintrig clamp
# ============================================================================
#
# States: the clamp node V (the rail behind the pad metal), GATE G and DET D.
#
#   C_dd(V) dV/dt - C_gd(G) dG/dt = I_in(t, V) - I_bfet(V, G) - I_up(V - D, V - G)
#   C_gg(G) dG/dt - C_gd(G) dV/dt = I_up(V - D, V - G) - I_down(D, G) - I_keep(V, G)
#                           dD/dt = (V - D) / (R_det C_det(D)) + k_feed dV/dt
#
# C_det is a table of DET from a block run, because a MOS capacitor loses
# about half its capacitance below its threshold and so DET runs through its
# first volt about twice as fast. A MIM gives a nearly flat table.
#
#   I_in = (V_gen(t) - V) / (R_gen + R_rail + R_array)
#   V_pad = V + (R_rail + R_array) I_in
#
# On a powered rail a supply that sources current and never sinks it also
# feeds the pad, and V_pad solves
#
#   (V_gen - V_pad) / R_gen + I_sup(V_pad) = (V_pad - V) / (R_rail + R_array)
#   I_sup = min(I_max, max(0, (V_sup - V_pad) / R_sup))
#
# The tables come from DC sweeps of the drawn blocks at one corner, and the
# capacitances and detector constants from that corner's block runs.

import json
import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional

import numpy as np

FORMAT = "gintrig-model-parameters 2"


class ModelError(Exception):
    """A parameter file or a run that the model cannot use."""


# ----------------------------------------------------------------------------
# Current tables
# ----------------------------------------------------------------------------

# Each table is interpolated with Catmull-Rom cubics. Along the drain axis
# they run on the current itself, because it passes through zero with a finite
# slope at zero drain voltage. Along the gate axis they run on
# asinh(I / CURRENT_SCALE), which is logarithmic from leakage up: on a linear
# scale a 50 mV step would misread a subthreshold current by up to 2x, and a
# linear step in the shaped current still reads 1 A about 0.4% low at 0.1 V.
CURRENT_SCALE = 1e-12


def cubic_weights(t):
    """Catmull-Rom weights of four points and their slopes at t in [0, 1]."""
    t2, t3 = t * t, t * t * t
    weights = (0.5 * (-t3 + 2 * t2 - t),
               0.5 * (3 * t3 - 5 * t2 + 2),
               0.5 * (-3 * t3 + 4 * t2 + t),
               0.5 * (t3 - t2))
    slopes = (0.5 * (-3 * t2 + 4 * t - 1),
              0.5 * (9 * t2 - 10 * t),
              0.5 * (-9 * t2 + 8 * t + 1),
              0.5 * (3 * t2 - 2 * t))
    return weights, slopes


@dataclass
class Table:
    """Current on a uniform grid of two voltages; x is the inner sweep."""
    name:    str
    x_start: float
    x_step:  float
    y_start: float
    y_step:  float
    current: np.ndarray          # current[i_y, i_x]
    control: str = "x"           # the axis that is a gate voltage
    _rows:   list = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.current = np.asarray(self.current, dtype=float)

    @property
    def x_stop(self):
        return self.x_start + self.x_step * (self.current.shape[1] - 1)

    @property
    def y_stop(self):
        return self.y_start + self.y_step * (self.current.shape[0] - 1)

    def inside(self, x, y, slack=1e-9):
        return (self.x_start - slack <= x <= self.x_stop + slack
                and self.y_start - slack <= y <= self.y_stop + slack)

    def __call__(self, x, y):
        """Current and its slopes dI/dx and dI/dy at one point."""
        # a gate voltage below the table holds the device off, as at its edge
        below = (x < self.x_start) if self.control == "x" else (y < self.y_start)
        if below and self.control == "x":
            x = self.x_start
        elif below:
            y = self.y_start
        if not self.inside(x, y, slack=1e-6):
            raise ModelError(f"{self.name} table left at ({x:.3f} V, {y:.3f} V); "
                             f"it spans {self.x_start:g} to {self.x_stop:g} V "
                             f"and {self.y_start:g} to {self.y_stop:g} V")
        if self.control == "x":
            gate, drain = (x - self.x_start) / self.x_step, (y - self.y_start) / self.y_step
            gate_step, drain_step = self.x_step, self.y_step
        else:
            gate, drain = (y - self.y_start) / self.y_step, (x - self.x_start) / self.x_step
            gate_step, drain_step = self.y_step, self.x_step

        # rows[gate index][drain index] in plain floats, which index far
        # faster than numpy scalars inside the time loop
        if self._rows is None:
            grid = self.current.T if self.control == "x" else self.current
            self._rows = grid.tolist()
        rows = self._rows

        # edge points repeat at the borders
        gates, drains = len(rows), len(rows[0])
        i = min(max(int(gate), 0), gates - 2)
        j = min(max(int(drain), 0), drains - 2)
        (w0, w1, w2, w3), (s0, s1, s2, s3) = cubic_weights(drain - j)
        (u0, u1, u2, u3), (v0, v1, v2, v3) = cubic_weights(gate - i)
        c0, c1, c2, c3 = max(j - 1, 0), j, j + 1, min(j + 2, drains - 1)

        shaped, shaped_slope = [], []
        for index in (max(i - 1, 0), i, i + 1, min(i + 2, gates - 1)):
            row = rows[index]
            p0, p1, p2, p3 = row[c0], row[c1], row[c2], row[c3]
            current = w0 * p0 + w1 * p1 + w2 * p2 + w3 * p3
            slope = (s0 * p0 + s1 * p1 + s2 * p2 + s3 * p3) / drain_step
            shaped.append(math.asinh(current / CURRENT_SCALE))
            shaped_slope.append(slope / math.hypot(CURRENT_SCALE, current))

        a0, a1, a2, a3 = shaped
        b0, b1, b2, b3 = shaped_slope
        value = u0 * a0 + u1 * a1 + u2 * a2 + u3 * a3
        gain = CURRENT_SCALE * math.cosh(value)
        slope_gate = gain * (v0 * a0 + v1 * a1 + v2 * a2 + v3 * a3) / gate_step
        slope_drain = gain * (u0 * b0 + u1 * b1 + u2 * b2 + u3 * b3)
        current = CURRENT_SCALE * math.sinh(value)
        if below:
            slope_gate = 0.0
        if self.control == "x":
            return current, slope_gate, slope_drain
        return current, slope_drain, slope_gate


@dataclass
class Curve:
    """Capacitance on a uniform voltage grid, interpolated linearly."""
    name:   str
    start:  float
    step:   float
    values: np.ndarray

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)

    @property
    def stop(self):
        return self.start + self.step * (len(self.values) - 1)

    def __call__(self, voltage):
        position = (min(max(voltage, self.start), self.stop) - self.start) / self.step
        index = min(int(position), len(self.values) - 2)
        fraction = position - index
        return float(self.values[index] + fraction * (self.values[index + 1] - self.values[index]))

    def with_slope(self, voltage):
        """Capacitance and its slope; the slope is zero beyond either end."""
        clamped = min(max(voltage, self.start), self.stop)
        position = (clamped - self.start) / self.step
        index = min(int(position), len(self.values) - 2)
        low, high = float(self.values[index]), float(self.values[index + 1])
        slope = (high - low) / self.step if clamped == voltage else 0.0
        return low + (position - index) * (high - low), slope


# ----------------------------------------------------------------------------
# Parameters of one corner
# ----------------------------------------------------------------------------

# clamp: the top of every table and curve, the drain rating of its devices
DOMAIN_TOPS = {
    "gintrig":   6.0,
    "gintrig5v": 10.5,
}

# name: (low, high, unit); a fitted value outside its range means a broken fit
SCALAR_RANGES = {
    "vdd":          (1.0,     6.0,    "V"),
    "r_detector":   (1e3,     1e8,    "ohm"),
    "k_feed":       (0.0,     0.99,   ""),
    "bfet_leakage": (0.0,     1e-3,   "A"),
}

# name: (x, y, lowest start of both axes as a fraction of the top)
TABLES = {
    "bfet":   ("drain", "gate", 0.0),
    "pullup": ("vsg",   "vsd",  -0.5),
    "nmos":   ("det",   "gate", 0.0),
    "keeper": ("rail",  "gate", 0.0),
}

# name: (its voltage, lowest and highest value in F); each spans VSS to the top
CURVES = {
    "c_rail":       ("rail", 1e-13, 1e-9),
    "c_gate":       ("gate", 1e-13, 1e-9),
    "c_gate_drain": ("gate", 0.0,   1e-10),
    "c_detector":   ("det",  1e-14, 1e-9),
}

CURRENT_LIMIT = 1e3


@dataclass
class Parameters:
    corner:       str
    vdd:          float
    r_detector:   float
    k_feed:       float
    bfet_leakage: float
    bfet:         Table
    pullup:       Table
    nmos:         Table
    keeper:       Table
    c_rail:       Curve
    c_gate:       Curve
    c_gate_drain: Curve
    c_detector:   Curve
    domain:       str  = "gintrig"
    source:       dict = field(default_factory=dict)

    @property
    def top(self):
        return DOMAIN_TOPS[self.domain]

    def tau_detector(self, det):
        return self.r_detector * self.c_detector(det)


def table_to_json(table):
    return {"x_start": table.x_start, "x_step": table.x_step,
            "y_start": table.y_start, "y_step": table.y_step,
            "current": table.current.tolist()}


def save_parameters(parameters, path):
    data = {"format": FORMAT, "corner": parameters.corner, "domain": parameters.domain,
            "source": parameters.source}
    for name in SCALAR_RANGES:
        data[name] = getattr(parameters, name)
    for name in TABLES:
        data[name] = table_to_json(getattr(parameters, name))
    for name in CURVES:
        curve = getattr(parameters, name)
        data[name] = {"start": curve.start, "step": curve.step, "values": curve.values.tolist()}
    check_parameters(parameters, path)
    Path(path).write_text(json.dumps(data, indent=1))


def number(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{path}: '{key}' is missing or not a finite number")
    return float(value)


def table_from_json(name, data, path):
    if not isinstance(data, dict):
        raise ModelError(f"{path}: table '{name}' is missing")
    steps = {key: number(data, key, path + f" table {name}")
             for key in ("x_start", "x_step", "y_start", "y_step")}
    try:
        current = np.array(data.get("current"), dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{path}: table '{name}' holds a current that is not a grid of numbers")
    return Table(name, steps["x_start"], steps["x_step"], steps["y_start"], steps["y_step"],
                 current, "y" if TABLES[name][0] == "drain" else "x")


def curve_from_json(name, data, path):
    if not isinstance(data, dict):
        raise ModelError(f"{path}: curve '{name}' is missing")
    start = number(data, "start", path + f" curve {name}")
    step = number(data, "step", path + f" curve {name}")
    try:
        values = np.array(data.get("values"), dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{path}: curve '{name}' holds values that are not a list of numbers")
    return Curve(name, start, step, values)


def load_parameters(path, domain=None):
    """Read one corner's parameter file, and stop on anything the model cannot use.

    With domain given, a file fitted to another clamp fails as well.
    """
    path = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ModelError(f"parameter file {path} is missing")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not valid JSON: {error}")
    found = data.get("format") if isinstance(data, dict) else None
    if isinstance(found, str) and found.startswith(FORMAT.rsplit(" ", 1)[0]) and found != FORMAT:
        raise ModelError(f"parameter file {path} is in format '{found}', not '{FORMAT}'; "
                         f"fit it again with the model bench")
    if found != FORMAT:
        raise ModelError(f"{path} is not a Gintrig model parameter file (no '{FORMAT}' format line)")

    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{path}: 'corner' is missing")
    if data.get("domain") not in DOMAIN_TOPS:
        raise ModelError(f"{path}: domain {data.get('domain')!r} is none of {', '.join(DOMAIN_TOPS)}")
    if domain is not None and data["domain"] != domain:
        raise ModelError(f"{path} holds the {data['domain']} model, not the {domain} model")
    scalars = {name: number(data, name, path) for name in SCALAR_RANGES}
    tables  = {name: table_from_json(name, data.get(name), path) for name in TABLES}
    curves  = {name: curve_from_json(name, data.get(name), path) for name in CURVES}
    parameters = Parameters(corner=corner, domain=data["domain"], source=data.get("source", {}),
                            **scalars, **tables, **curves)
    check_parameters(parameters, path)
    return parameters


def check_parameters(parameters, path):
    if parameters.domain not in DOMAIN_TOPS:
        raise ModelError(f"{path}: domain {parameters.domain!r} is none of {', '.join(DOMAIN_TOPS)}")
    top = parameters.top

    for name, (low, high, unit) in SCALAR_RANGES.items():
        value = getattr(parameters, name)
        if not low <= value <= high:
            raise ModelError(f"{path}: {name} = {value:g} {unit} is outside {low:g} to {high:g} {unit}")

    for name, (_, _, start) in TABLES.items():
        span = (start * top, top)
        table = getattr(parameters, name)
        current = table.current
        if current.ndim != 2 or min(current.shape) < 2:
            raise ModelError(f"{path}: table '{name}' is not a two-dimensional grid")
        if not np.all(np.isfinite(current)) or np.max(np.abs(current)) > CURRENT_LIMIT:
            raise ModelError(f"{path}: table '{name}' holds a current that is not finite or above {CURRENT_LIMIT:g} A")
        if table.x_step <= 0 or table.y_step <= 0:
            raise ModelError(f"{path}: table '{name}' has a step that is not positive")
        if (table.x_start > span[0] + 1e-9 or table.x_stop < span[1] - 1e-9
                or table.y_start > span[0] + 1e-9 or table.y_stop < span[1] - 1e-9):
            raise ModelError(f"{path}: table '{name}' does not span {span} V on both axes")

    span = (0.0, top)
    for name, (_, low, high) in CURVES.items():
        curve = getattr(parameters, name)
        values = curve.values
        if values.ndim != 1 or len(values) < 2 or curve.step <= 0:
            raise ModelError(f"{path}: curve '{name}' is not a list of two or more values on a positive step")
        if curve.start > span[0] + 1e-9 or curve.stop < span[1] - 1e-9:
            raise ModelError(f"{path}: curve '{name}' does not span {span} V")
        if not np.all(np.isfinite(values)) or values.min() < low or values.max() > high:
            raise ModelError(f"{path}: curve '{name}' leaves {low:g} to {high:g} F")

    # The capacitance matrix must stay positive definite for any pair of rail
    # and GATE, and the least rail capacitance stands for every rail.
    voltages = np.linspace(0.0, top, int(round(top * 10)) + 1)
    rail = min(parameters.c_rail(voltage) for voltage in voltages)
    for voltage in voltages:
        coupling = parameters.c_gate_drain(voltage)
        if coupling ** 2 >= rail * parameters.c_gate(voltage):
            raise ModelError(f"{path}: c_gate_drain at {voltage:.1f} V makes the capacitance "
                             f"matrix singular against the least c_rail")


# ----------------------------------------------------------------------------
# Driver trip point
# ----------------------------------------------------------------------------

def pull_down(parameters, rail, det, gate):
    return parameters.nmos(det, gate)[0] + parameters.keeper(rail, gate)[0]


def trip_point(parameters, rail=None):
    """DET at which the inverter's input and output meet, found by bisection."""
    rail = parameters.vdd if rail is None else rail
    low, high = 0.0, rail

    def excess(det):
        return parameters.pullup(rail - det, rail - det)[0] - pull_down(parameters, rail, det, det)

    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError(f"the driver tables of {parameters.corner} have no trip point at {rail:g} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Stress circuit
# ----------------------------------------------------------------------------

# steps per generator edge and per flat part
EDGE_POINTS  = 200
FLAT_POINTS  = 500

# The pad can peak while the BFET turns on, before the rise ends, so the
# first 3 ns take the rise's step even when the rise is shorter.
EARLY_WINDOW = 3e-9


@dataclass
class Supply:
    """Converter output on the pad, which sources up to i_supply and never sinks."""
    v_supply: float = 1.98
    r_supply: float = 10.0
    i_supply: float = 0.2

    def current(self, pad):
        return min(self.i_supply, max(0.0, (self.v_supply - pad) / self.r_supply))


@dataclass
class Stress:
    """Generator behind its source resistance, and the metal up to the clamp."""
    v_open:   float = 53.3
    r_source: float = 50.0
    t_rise:   float = 10e-9
    t_flat:   float = 100e-9
    t_fall:   float = 10e-9
    r_rail:   float = 0.3
    r_array:  float = 0.2
    t_stop:   float = 200e-9
    v_idle:   float = 0.0
    supply:   Optional[Supply] = None

    @classmethod
    def for_current(cls, current, limit=3.3, **changes):
        """Open-circuit level of 50 ohm times the current plus the limit."""
        stress = cls(**changes)
        stress.v_open = stress.r_source * current + limit
        return stress

    @classmethod
    def powered(cls, supply=None, **changes):
        """The generator idles at the supply, so it draws nothing from the rail at rest."""
        supply = supply or Supply()
        changes.setdefault("t_stop", 170e-9)
        return cls(v_idle=supply.v_supply, supply=supply, **changes)

    @property
    def r_metal(self):
        return self.r_rail + self.r_array

    @property
    def t_end(self):
        return self.t_rise + self.t_flat + self.t_fall

    def generator(self, time):
        swing = self.v_open - self.v_idle
        if time <= 0:
            return self.v_idle
        if time < self.t_rise:
            return self.v_idle + swing * time / self.t_rise
        if time <= self.t_rise + self.t_flat:
            return self.v_open
        if time < self.t_end:
            return self.v_idle + swing * (self.t_end - time) / self.t_fall
        return self.v_idle

    def inflow(self, v_gen, clamp):
        """Pad voltage, current into the clamp node and its conductance seen from that node."""
        if self.supply is None:
            r_total = self.r_source + self.r_metal
            current = (v_gen - clamp) / r_total
            return clamp + self.r_metal * current, current, 1 / r_total

        # The pad sum is piecewise linear in the pad voltage, with the supply
        # cut off, at its current limit or sourcing through r_supply. The sum
        # falls monotonically, so the first branch that holds its own
        # solution is the only one.
        supply = self.supply
        g_source, g_metal = 1 / self.r_source, 1 / self.r_metal
        drive = g_source * v_gen + g_metal * clamp
        total = g_source + g_metal
        pad = drive / total
        if pad < supply.v_supply:
            pad = (drive + supply.i_supply) / total
            if pad > supply.v_supply - supply.i_supply * supply.r_supply:
                total += 1 / supply.r_supply
                pad = (drive + supply.v_supply / supply.r_supply) / total
        return pad, (pad - clamp) * g_metal, g_metal * (1 - g_metal / total)

    def start(self):
        """Clamp node, GATE and DET at t = 0: DET follows a powered rail, GATE sits at VSS."""
        if self.supply is None:
            return 0.0, 0.0, 0.0
        return self.supply.v_supply, 0.0, self.supply.v_supply

    def on_edge(self, time):
        """Inside the early window or an edge of the generator."""
        top = self.t_rise + self.t_flat
        return time < max(self.t_rise, EARLY_WINDOW) or top < time < self.t_end

    def time_grid(self, step_max=100e-12, scale=1.0):
        """Edges in EDGE_POINTS steps, flat parts in FLAT_POINTS up to step_max, every step times scale."""
        top = self.t_rise + self.t_flat
        rise = min(self.t_rise / EDGE_POINTS, step_max)
        fall = min(self.t_fall / EDGE_POINTS, step_max)
        flat = min(max(self.t_flat / FLAT_POINTS, min(rise, fall)), step_max)
        tail = min(max((self.t_stop - self.t_end) / FLAT_POINTS, fall), step_max)
        early = min(EARLY_WINDOW, self.t_stop)

        marks = sorted({min(mark, self.t_stop) for mark in
                        (0.0, early, self.t_rise, top, self.t_end, self.t_stop)})
        pieces = [np.zeros(1)]
        for start, stop in zip(marks[:-1], marks[1:]):
            middle = 0.5 * (start + stop)
            if middle < self.t_rise:
                step = rise
            elif middle < top:
                step = flat
            elif middle < self.t_end:
                step = fall
            else:
                step = tail
            if middle < early:
                step = min(step, rise)
            count = max(int(math.ceil((stop - start) / (step * scale) - 1e-6)), 1)
            pieces.append(np.linspace(start, stop, count + 1)[1:])
        return np.concatenate(pieces)


@dataclass
class Waveforms:
    time:    np.ndarray
    clamp:   np.ndarray
    gate:    np.ndarray
    det:     np.ndarray
    pad:     np.ndarray
    current: np.ndarray
    bfet:    np.ndarray
    supply:  Optional[np.ndarray] = None


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

NEWTON_LIMIT     = 60
NEWTON_TOLERANCE = 1e-7      # V
STEP_LIMIT       = 0.5       # V

# Slopes of the cubic tables jump at cell edges, so Newton can cycle there by
# some tens of microvolts with zero residual. Such a cycle is accepted once
# half the iterations are spent.
CYCLE_TOLERANCE  = 1e-4      # V

# Backward Euler at a 200th of an edge still moved the early pad peak of the
# powered stress by about 1 % when every step was halved, so the edges and the
# early window are integrated with variable-step BDF2 and the flat parts stay
# backward Euler. BDF2 stays stable while a step grows by less than
# 1 + sqrt(2) over the one before; a larger jump takes one backward-Euler step.
GROWTH_LIMIT     = 2.0


def solve3(matrix, vector):
    """Cramer's rule: faster than numpy for one 3 x 3 system inside the time loop."""
    (a, b, c), (d, e, f), (g, h, i) = matrix
    determinant = a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)
    if determinant == 0 or not math.isfinite(determinant):
        raise ModelError("singular Jacobian in the stress integration")
    r0, r1, r2 = vector
    x0 = (r0 * (e * i - f * h) - b * (r1 * i - f * r2) + c * (r1 * h - e * r2)) / determinant
    x1 = (a * (r1 * i - f * r2) - r0 * (d * i - f * g) + c * (d * r2 - r1 * g)) / determinant
    x2 = (a * (e * r2 - r1 * h) - b * (d * r2 - r1 * g) + r0 * (d * h - e * g)) / determinant
    return x0, x1, x2


class Outside(Exception):
    """The clamp node reached the top of the BFET table."""


def newton_step(p, stress, state, t_new, h, top, base=None):
    """One implicit step from state; returns the new state or None when Newton cycles.

    Backward Euler passes h as the step and no base. BDF2 passes its
    extrapolated base and h times its weight, so both share one residual.
    """
    r_det, k_feed = p.r_detector, p.k_feed
    v_gen = stress.generator(t_new)
    v0, g0, d0 = state
    second_order = base is not None
    v_base, g_base, d_base = base if second_order else state
    v, g, d = state

    # Backward Euler takes the capacitances at the start of the step, which
    # keeps its Jacobian exact. BDF2 takes them at the new point with their
    # slopes, because frozen capacitances leave it first order.
    c_dd, c_gg, c_gd = p.c_rail(v0), p.c_gate(g0), p.c_gate_drain(g0)
    c_det = p.c_detector(d0)
    s_dd = s_gg = s_gd = s_det = 0.0

    for iteration in range(NEWTON_LIMIT):
        if second_order:
            c_dd, s_dd = p.c_rail.with_slope(v)
            c_gg, s_gg = p.c_gate.with_slope(g)
            c_gd, s_gd = p.c_gate_drain.with_slope(g)
            c_det, s_det = p.c_detector.with_slope(d)
        rate = 1 / (r_det * c_det)
        i_b, dib_dv, dib_dg = p.bfet(v, g)
        i_up, diu_dsg, diu_dsd = p.pullup(v - d, v - g)
        i_n, din_dd, din_dg = p.nmos(d, g)
        i_k, dik_dv, dik_dg = p.keeper(v, g)
        _, i_in, g_in = stress.inflow(v_gen, v)

        f_rail = c_dd * (v - v_base) - c_gd * (g - g_base) - h * (i_in - i_b - i_up)
        f_gate = c_gg * (g - g_base) - c_gd * (v - v_base) - h * (i_up - i_n - i_k)
        f_det  = (d - d_base) - h * (v - d) * rate - k_feed * (v - v_base)

        # d(i_up)/dv = diu_dsg + diu_dsd, d/dd = -diu_dsg, d/dg = -diu_dsd
        jacobian = (
            (c_dd + s_dd * (v - v_base) + h * (g_in + dib_dv + diu_dsg + diu_dsd),
             -c_gd - s_gd * (g - g_base) + h * (dib_dg - diu_dsd),
             -h * diu_dsg),
            (-c_gd - h * (diu_dsg + diu_dsd - dik_dv),
             c_gg + s_gg * (g - g_base) - s_gd * (v - v_base) + h * (diu_dsd + din_dg + dik_dg),
             h * (diu_dsg + din_dd)),
            (-h * rate - k_feed,
             0.0,
             1 + h * rate * (1 + (v - d) * s_det / c_det)),
        )
        dv, dg, dd = solve3(jacobian, (-f_rail, -f_gate, -f_det))
        largest = max(abs(dv), abs(dg), abs(dd))
        if largest > STEP_LIMIT:
            scale = STEP_LIMIT / largest
            dv, dg, dd = dv * scale, dg * scale, dd * scale

        # a node held at a table edge counts as settled there; the tables
        # start at VSS, and only coupling after the pulse pushes below it
        moved = (min(max(v + dv, 0.0), top), min(max(g + dg, 0.0), top), min(max(d + dd, 0.0), top))
        largest = max(abs(moved[0] - v), abs(moved[1] - g), abs(moved[2] - d))
        v, g, d = moved
        if largest < NEWTON_TOLERANCE:
            break
        if iteration >= NEWTON_LIMIT // 2 and largest < CYCLE_TOLERANCE:
            break
    else:
        if v < top:
            return None
    if v >= top:
        raise Outside(t_new)
    return v, g, d


def advance(p, stress, state, t_old, t_new, top, previous=None, depth=0):
    """A step that Newton cannot close is split in four, down to 1/64 of it.

    previous is (state, step) of the step before, for BDF2, or None for
    backward Euler. Split steps are backward Euler.
    """
    step = t_new - t_old
    if previous is None:
        result = newton_step(p, stress, state, t_new, step, top)
    else:
        ratio = step / previous[1]
        weight = ratio * ratio / (1 + 2 * ratio)
        base = tuple(now + weight * (now - before) for now, before in zip(state, previous[0]))
        result = newton_step(p, stress, state, t_new, step * (1 + ratio) / (1 + 2 * ratio), top, base)
    if result is not None:
        return result
    if depth == 3:
        raise ModelError(f"Newton did not converge at {t_new * 1e9:.3f} ns ({p.corner})")
    times = np.linspace(t_old, t_new, 5)
    for start, stop in zip(times[:-1], times[1:]):
        state = advance(p, stress, state, start, stop, top, None, depth + 1)
    return state


def table_top(parameters):
    """Highest clamp node that every table still covers."""
    return min(parameters.bfet.x_stop, parameters.bfet.y_stop, parameters.keeper.x_stop)


def simulate(parameters, stress, step_max=100e-12, stop_outside=True, scale=1.0):
    """Integrate the stress from its start state at t = 0; scale multiplies every step.

    With stop_outside false, a rail that leaves the BFET table ends the run
    early and the waveforms stop there, which the trigger map reads as a
    clamp that failed to hold.
    """
    p = parameters
    time = stress.time_grid(step_max, scale)
    count = len(time)
    states = np.zeros((count, 3))
    states[0] = stress.start()

    # iterates stay on the tables; a solution pinned at the top has left them
    top = table_top(p)

    last = count
    for n in range(1, count):
        previous = None
        if n >= 2 and stress.on_edge(0.5 * (time[n - 1] + time[n])):
            before = time[n - 1] - time[n - 2]
            if time[n] - time[n - 1] <= GROWTH_LIMIT * before:
                previous = (tuple(states[n - 2]), before)
        try:
            states[n] = advance(p, stress, tuple(states[n - 1]), time[n - 1], time[n], top, previous)
        except Outside:
            if stop_outside:
                raise ModelError(f"the clamp node passed {top:g} V, the top of the BFET table, "
                                 f"at {time[n] * 1e9:.3f} ns ({p.corner})")
            last = n
            break

    time, states = time[:last], states[:last]
    clamp, gate, det = states[:, 0], states[:, 1], states[:, 2]
    bfet_current = np.array([p.bfet(v, g)[0] for v, g in zip(clamp, gate)])
    generator = np.array([stress.generator(t) for t in time])
    solved = np.array([stress.inflow(v_gen, v)[:2] for v_gen, v in zip(generator, clamp)])
    pad, current = solved[:, 0], solved[:, 1]
    supply = None if stress.supply is None else np.array([stress.supply.current(v) for v in pad])
    return Waveforms(time, clamp, gate, det, pad, current, bfet_current, supply)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def vdd_peak(waves):
    return float(np.max(waves.pad))


def vdd_peak_time(waves):
    """Time of the first sample at the peak pad VDD."""
    return float(waves.time[np.argmax(waves.pad)])


def gate_hold_min(waves, start=10e-9, stop=110e-9):
    """Least GATE over clamp node; the offset keeps t = 0 finite, as in the bench."""
    window = (waves.time >= start) & (waves.time <= stop)
    if not np.any(window):
        raise ModelError("no samples between 10 and 110 ns")
    return float(np.min(waves.gate[window] / (waves.clamp[window] + 1e-6)))


def hold_time(parameters, stress=None, ratio=0.9, flat=1e-6):
    """Time from the stress start at which GATE falls below ratio x clamp node, on a long flat top."""
    stress = stress or Stress()
    stress = Stress(**{**stress.__dict__, "t_flat": flat, "t_stop": stress.t_rise + flat})
    waves = simulate(parameters, stress, step_max=200e-12, stop_outside=False)
    after = waves.time >= stress.t_rise
    below = after & (waves.gate < ratio * (waves.clamp + 1e-6))
    if not np.any(below):
        return None
    return float(waves.time[np.argmax(below)])
