#!/usr/bin/env python3
# ============================================================================
# model_bench.py   model fit and agreement at one corner
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gintrig_model import (DOMAIN_TOPS, Curve, ModelError, Parameters, Stress, Supply, Table,
                           gate_hold_min, hold_time, save_parameters, simulate, table_top,
                           trip_point, vdd_peak, vdd_peak_time)

ROOT         = Path(__file__).resolve().parent.parent
STRESS_DECK  = ROOT / "benches" / "stress_1a.sp"
POWERED_DECK = ROOT / "benches" / "powered.sp"
VFTLP_DECK   = ROOT / "benches" / "vftlp_1a.sp"
PARAMETERS   = "gintrig_params.json"
TIMEOUT      = 600

# the VF-TLP bench runs on for 10 ns after the fall
VFTLP_TAIL   = 10e-9

# ----------------------------------------------------------------------------
# Sweep grids and fit conditions
# ----------------------------------------------------------------------------

SWEEP_STEP    = 0.1      # V, every table and curve

# The rail and GATE sweeps hold DET on the rail by a source, so that no
# detector, faulted or not, couples into them. DET has a sweep of its own.
CAP_FREQUENCY = 100e6

# The detector step and the DET capacitance sweep load DET with the driver,
# GATE tied to the rail as during the hold, so the PMOS gate capacitance
# returns to the rail. The DET sweep keeps the rail cap_rail above DET, so
# that the PMOS stays on as in the hold and the table follows the detector's
# capacitor. On a fixed rail the PMOS turning off cuts a dip of about 10 %
# into a MIM's table, at a DET set by that rail.
DET_EDGE      = 0.1e-9
DET_STOP      = 1.5e-6
DET_POINTS    = 4001

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    raise ModelError(message)


# ----------------------------------------------------------------------------
# Clamps
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Domain:
    """Leaves, benches and sweep levels of one clamp; its leaves are NAME_detector and so on."""
    name:        str
    benches:     Path
    driver_rail: float       # V
    driver_low:  float       # V, DET and GATE
    cap_rail:    float       # V
    det_step:    float       # V
    vftlp:       bool        # the clamp has a VF-TLP bench

    @property
    def top(self):
        return DOMAIN_TOPS[self.name]

    def cell(self, block):
        return f"{self.name}_{block}"


# The tables reach the drain rating of the clamp's devices. The driver's
# source and bulk sit on the rail, so its sweep depends on the rail only
# through the span of vsg and vsd, which runs from the rail minus the top to
# the rail minus driver_low. The capacitance sweeps and the detector step
# hold the rail where the clamp holds it under 1 A.
DOMAINS = {
    "gintrig":   Domain("gintrig",   ROOT / "benches",
                        driver_rail=3.0, driver_low=-3.0, cap_rail=2.0, det_step=2.0,
                        vftlp=True),
    "gintrig5v": Domain("gintrig5v", ROOT / "benches" / "gintrig5v",
                        driver_rail=5.0, driver_low=-5.5, cap_rail=3.0, det_step=3.0,
                        vftlp=False),
}


def domain_named(name):
    if name not in DOMAINS:
        fail(f"unknown domain '{name}'; the model bench knows {', '.join(DOMAINS)}")
    return DOMAINS[name]


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def deck(title, body, header, netlist):
    return (f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n\n{body}\n.end\n")


def run_ngspice(work, name, text):
    path = work / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        fail("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran past {TIMEOUT} s on {path}")
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        fail(f"ngspice failed on {path} (exit {result.returncode}); see {name}.log")
    return log


def read_data(path, columns, rows):
    """wrdata output: a sweep or time column before every vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if data.shape[1] != columns or (rows is not None and data.shape[0] != rows):
        fail(f"{path} holds {data.shape[0]} x {data.shape[1]} values, expected {rows} x {columns}")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds values that are not finite")
    return data


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def printed(log, name, path):
    match = re.search(rf"^\s*{name}\s*=\s*({NUMBER})", log, re.MULTILINE)
    if not match:
        fail(f"{path} printed no {name}")
    return float(match.group(1))


def printed_at(log, name, path):
    """A measure printed with the time it was found at, 'name = value at= time'."""
    match = re.search(rf"^\s*{name}\s*=\s*({NUMBER})\s+at\s*=\s*({NUMBER})", log, re.MULTILINE)
    if not match:
        fail(f"{path} printed no {name} with its time")
    return float(match.group(1)), float(match.group(2))


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def bfet_table(work, header, netlist, vdd, domain):
    """BFET drain current against drain (inner sweep) and gate, and its leakage at vdd."""
    top = domain.top
    body = f"""vdrain drain 0 0
vgate  gate  0 0
xbfet  drain gate 0 {domain.cell("bfet")}

.control
set num_threads=1
dc vdrain 0 {top} {SWEEP_STEP} vgate 0 {top} {SWEEP_STEP}
let i_drain = -i(vdrain)
wrdata bfet_iv.dat i_drain
alter vdrain dc = {vdd}
alter vgate dc = 0
op
let bfet_leakage = -i(vdrain)
echo "bfet_leakage = $&bfet_leakage"
.endc"""
    log = run_ngspice(work, "bfet_iv", deck(f"{domain.name} BFET I-V", body, header, netlist))
    axis = grid(0, top, SWEEP_STEP)
    data = read_data(work / "bfet_iv.dat", 2, len(axis) ** 2)
    if not np.allclose(data[: len(axis), 0], axis, atol=1e-6):
        fail("bfet_iv.dat does not sweep the drain as its inner axis")
    current = data[:, 1].reshape(len(axis), len(axis))
    leakage = printed(log, "bfet_leakage", work / "bfet_iv.log")
    return Table("bfet", 0.0, SWEEP_STEP, 0.0, SWEEP_STEP, current, "y"), leakage


def driver_tables(work, header, netlist, domain):
    """PMOS pull-up against vsg and vsd, driver NMOS against DET and GATE."""
    rail, low, top = domain.driver_rail, domain.driver_low, domain.top
    body = f"""vrail rail 0 {rail}
vdet  det  0 0
vgate gate 0 0
vss   vss  0 0
xdrv  rail det gate vss {domain.cell("driver")}

.control
set num_threads=1
dc vdet {low} {top} {SWEEP_STEP} vgate {low} {top} {SWEEP_STEP}
let i_up   = -i(vrail)
let i_down = i(vss)
wrdata driver.dat i_up i_down
.endc"""
    run_ngspice(work, "driver", deck(f"{domain.name} driver currents", body, header, netlist))
    axis = grid(low, top, SWEEP_STEP)
    count = len(axis)
    data = read_data(work / "driver.dat", 4, count ** 2)
    if not np.allclose(data[:count, 0], axis, atol=1e-6):
        fail("driver.dat does not sweep DET as its inner axis")
    i_up = data[:, 1].reshape(count, count)          # [gate, det]
    i_down = data[:, 3].reshape(count, count)

    # vsg = rail - det and vsd = rail - gate, so both axes run backwards
    pullup = i_up[::-1, ::-1]
    vsg_start = rail - axis[-1]

    # the NMOS table keeps DET and GATE at or above VSS
    first = int(round(-low / SWEEP_STEP))
    nmos = i_down[first:, first:]
    return (Table("pullup", vsg_start, SWEEP_STEP, vsg_start, SWEEP_STEP, pullup),
            Table("nmos", 0.0, SWEEP_STEP, 0.0, SWEEP_STEP, nmos))


def keeper_table(work, header, netlist, domain):
    """Keeper current into GATE against the rail (inner sweep) and GATE."""
    top = domain.top
    body = f"""vrail rail 0 0
vgate gate 0 0
vss   vss  0 0
xkeep rail gate vss {domain.cell("keeper")}

.control
set num_threads=1
dc vrail 0 {top} {SWEEP_STEP} vgate 0 {top} {SWEEP_STEP}
let i_keep = i(vss)
wrdata keeper.dat i_keep
.endc"""
    run_ngspice(work, "keeper", deck(f"{domain.name} keeper current", body, header, netlist))
    axis = grid(0, top, SWEEP_STEP)
    data = read_data(work / "keeper.dat", 2, len(axis) ** 2)
    if not np.allclose(data[: len(axis), 0], axis, atol=1e-6):
        fail("keeper.dat does not sweep the rail as its inner axis")
    current = data[:, 1].reshape(len(axis), len(axis))
    return Table("keeper", 0.0, SWEEP_STEP, 0.0, SWEEP_STEP, current)


def capacitances(work, header, netlist, domain):
    """Capacitance curves of the rail, GATE, GATE to rail and DET, each against its own node."""
    count = int(round(domain.top / SWEEP_STEP)) + 1
    rail = domain.cap_rail
    body = f"""vrail rail 0 dc 0 ac 1
vgate gate 0 dc 0 ac 0
vdet  det  0 dc 0 ac 0
xdet  rail det 0       {domain.cell("detector")}
xdrv  rail det gate 0  {domain.cell("driver")}
xkeep rail gate 0      {domain.cell("keeper")}
xbfet rail gate 0      {domain.cell("bfet")}

.control
set num_threads=1
let omega = 2 * pi * {CAP_FREQUENCY}

* rail swept with GATE at VSS
let index = 0
while index < {count}
  let volts = index * {SWEEP_STEP}
  alter vrail dc = $&volts
  alter vdet dc = $&volts
  ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}
  let c_rail = -imag(i(vrail)) / omega
  echo "c_rail_at $&volts $&c_rail"
  destroy ac1
  let index = index + 1
end

* GATE swept with the rail at its flat-top level
alter vrail dc = {rail}
alter vdet dc = {rail}
let index = 0
while index < {count}
  let volts = index * {SWEEP_STEP}
  alter vgate dc = $&volts
  alter vrail acmag = 1
  alter vgate acmag = 0
  ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}
  let c_gate_drain = imag(i(vgate)) / omega
  echo "c_gate_drain_at $&volts $&c_gate_drain"
  destroy ac1
  alter vrail acmag = 0
  alter vgate acmag = 1
  ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}
  let c_gate = -imag(i(vgate)) / omega
  echo "c_gate_at $&volts $&c_gate"
  destroy ac1
  let index = index + 1
end

* DET swept with the rail and GATE a flat-top level above it
alter vrail acmag = 0
alter vgate acmag = 0
alter vdet acmag = 1
let index = 0
while index < {count}
  let volts = index * {SWEEP_STEP}
  let above = volts + {rail}
  alter vdet dc = $&volts
  alter vrail dc = $&above
  alter vgate dc = $&above
  ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}
  let c_detector = -imag(i(vdet)) / omega
  echo "c_detector_at $&volts $&c_detector"
  destroy ac1
  let index = index + 1
end
.endc"""
    log = run_ngspice(work, "capacitance", deck(f"{domain.name} capacitances", body, header, netlist))
    path = work / "capacitance.log"
    curves = {}
    for name, label in (("c_rail", "c_rail_at"), ("c_gate", "c_gate_at"),
                        ("c_gate_drain", "c_gate_drain_at"), ("c_detector", "c_detector_at")):
        curves[name] = Curve(name, 0.0, SWEEP_STEP, points(log, label, 2, count, path)[:, 1])
    return curves


def points(log, label, columns, count, path):
    """Lines 'label value value ...' echoed by a control loop, checked against their voltages."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == label:
            try:
                rows.append([float(value) for value in fields[1:]])
            except ValueError:
                fail(f"unparsed line in {path}: {line!r}")
    data = np.array(rows)
    if data.shape != (count, columns) or not np.all(np.isfinite(data)):
        fail(f"{path} holds {len(rows)} '{label}' lines of {columns} numbers, expected {count}")
    if not np.allclose(data[:, 0], SWEEP_STEP * np.arange(count), atol=1e-6):
        fail(f"the '{label}' lines of {path} are not on the {SWEEP_STEP} V grid")
    return data


def detector_constants(work, header, netlist, domain, c_detector):
    """Feed-through, resistance and step time constant of DET after a fast rail step."""
    body = f"""vrail rail 0 pwl(0 0 {DET_EDGE} {domain.det_step})
xdet  rail det 0          {domain.cell("detector")}
xdrv  rail det rail 0     {domain.cell("driver")}

.control
set num_threads=1
tran 0.05n {DET_STOP} 0 1n
wrdata detector.dat v(det)
.endc"""
    run_ngspice(work, "detector", deck(f"{domain.name} detector step", body, header, netlist))
    data = read_data(work / "detector.dat", 2, None)
    return fit_detector(data[:, 0], data[:, 1], domain.det_step, DET_EDGE, c_detector)


def step_delay(c_detector, start, target, step):
    """Time over R_det for DET to charge from start to target with the rail held at step.

    With the rail still, dD/dt = (V - D) / (R_det C_det(D)), so the time is
    R_det times the integral of C_det(D) / (V - D) dD.
    """
    det = np.linspace(start, target, DET_POINTS)
    load = np.array([c_detector(value) for value in det]) / (step - det)
    return float(np.sum(0.5 * (load[1:] + load[:-1]) * np.diff(det)))


def fit_detector(time, det, step, edge, c_detector):
    """k_feed from DET just after the edge, R_det from its 1 - 1/e point after that.

    Returns k_feed, R_det and the time constant of the step, the time from
    the end of the edge to that point. R_det puts the model's crossing there.
    """
    after = time >= 2 * edge
    if not np.any(after):
        fail("the detector run stops before its edge ends")
    start = int(np.argmax(after))
    k_feed = det[start] / step
    if not 0 <= k_feed < 1:
        fail(f"DET jumps to {det[start]:.3f} V with the {step:g} V rail edge, "
             f"a feed-through outside 0 to 1")
    target = step * (1 - (1 - k_feed) * np.exp(-1.0))
    crossed = np.nonzero(det[start:] >= target)[0]
    if len(crossed) == 0:
        fail(f"DET never reached {target:.3f} V in the detector run")
    index = start + crossed[0]
    previous = index - 1
    fraction = (target - det[previous]) / (det[index] - det[previous])
    t_cross = time[previous] + fraction * (time[index] - time[previous])
    tau = t_cross - time[start]
    return k_feed, tau / step_delay(c_detector, det[start], target, step), tau


# ----------------------------------------------------------------------------
# Transistor stress
# ----------------------------------------------------------------------------

def deck_parameters(path, names):
    """Text of a bench and the plain-number .param lines that the model reads from it."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        fail(f"{path} is missing")
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    values = {}
    for name in names:
        match = re.search(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not match:
            fail(f"{path} sets no .param {name} as a plain number")
        values[name] = float(match.group(1))
    return text, values


def stress_deck(path=STRESS_DECK):
    """The 1 A bench as it stands, and the stress conditions its parameters set."""
    text, values = deck_parameters(path, ("v_open", "r_rail", "r_array"))
    return text, Stress(**values)


def powered_deck(path=POWERED_DECK):
    """The 1 A bench on a powered rail; its pulse timing is that of stress_1a."""
    text, values = deck_parameters(path, ("v_supply", "r_supply", "i_supply",
                                          "v_open", "r_rail", "r_array"))
    supply = Supply(values.pop("v_supply"), values.pop("r_supply"), values.pop("i_supply"))
    if supply.r_supply <= 0 or supply.i_supply < 0:
        fail(f"{path}: the supply needs a positive r_supply and an i_supply of zero or more")
    return text, Stress.powered(supply, **values)


def vftlp_deck(path=VFTLP_DECK):
    """The VF-TLP bench, whose fall is as fast as its rise."""
    text, values = deck_parameters(path, ("v_open", "t_rise", "t_flat", "r_rail", "r_array"))
    if values["t_rise"] <= 0 or values["t_flat"] < 0:
        fail(f"{path}: t_rise must be positive and t_flat zero or more")
    t_stop = 2 * values["t_rise"] + values["t_flat"] + VFTLP_TAIL
    return text, Stress(t_fall=values["t_rise"], t_stop=t_stop, **values)


def transistor_run(work, header, netlist, text, name):
    """A bench deck behind this corner's models and netlist, which come before its own include."""
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return run_ngspice(work, name, deck(title, body, header, netlist))


def transistor_stress(work, header, netlist, text):
    log = transistor_run(work, header, netlist, text, "stress_1a")
    path = work / "stress_1a.log"
    return {name: printed(log, name, path) for name in ("vdd_peak", "gate_hold_min")}


def transistor_powered(work, header, netlist, text):
    log = transistor_run(work, header, netlist, text, "powered")
    peak, time = printed_at(log, "vdd_peak", work / "powered.log")
    return {"vdd_peak": peak, "t_peak": time}


def transistor_vftlp(work, header, netlist, text):
    log = transistor_run(work, header, netlist, text, "vftlp_1a")
    path = work / "vftlp_1a.log"
    return {name: printed(log, name, path) for name in ("vdd_peak", "t_peak")}


def percent(value, reference):
    return abs(value - reference) / reference * 100


def model_peak(parameters, stress, mode, scale=1.0):
    """Waveforms and peak pad VDD of one stress in the model.

    A clamp node that leaves the BFET table ends the run there, as a faulted
    detector can make it do. The peak is then only known to lie above the
    table's top, so that bound is returned and a note says so; it fails any
    row that the true peak would fail.
    """
    waves = simulate(parameters, stress, scale=scale, stop_outside=False)
    peak = vdd_peak(waves)
    if waves.time[-1] < stress.t_stop * (1 - 1e-9):
        peak = max(peak, table_top(parameters))
        if scale == 1.0:
            print(f"note: in the {mode} run the model's clamp node left the BFET table at "
                  f"{waves.time[-1] * 1e9:.3f} ns, so model peak {peak:.4g} V is a lower bound")
    return waves, peak


def halving_change(parameters, stress, mode, peak):
    """Move of the model's peak pad VDD, in percent, when every step is halved."""
    return percent(model_peak(parameters, stress, mode, scale=0.5)[1], peak)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; the model bench runs under signoff")
    return value


def check_start_up():
    """signoff's ngspice start-up file sets ngbehavior=hsa, which the kit's models need."""
    folder = Path(environment("SPICE_USERINIT_DIR"))
    if not (folder / ".spiceinit").is_file():
        fail(f"no ngspice start-up file in {folder}")


def fit(work, header, netlist, corner, vdd, domain):
    """Parameters of this corner, saved in the run folder, and the detector's step time constant."""
    bfet, leakage = bfet_table(work, header, netlist, vdd, domain)
    pullup, nmos = driver_tables(work, header, netlist, domain)
    keeper = keeper_table(work, header, netlist, domain)
    capacitance = capacitances(work, header, netlist, domain)
    k_feed, r_detector, tau = detector_constants(work, header, netlist, domain, capacitance["c_detector"])
    parameters = Parameters(corner=corner, vdd=vdd, r_detector=r_detector, k_feed=k_feed,
                            bfet_leakage=max(leakage, 0.0), bfet=bfet, pullup=pullup,
                            nmos=nmos, keeper=keeper, domain=domain.name,
                            source={"netlist": str(netlist)}, **capacitance)
    save_parameters(parameters, work / PARAMETERS)
    return parameters, tau


def arguments(argv):
    parser = argparse.ArgumentParser(description="model fit and agreement at one corner")
    parser.add_argument("--domain", default="gintrig",
                        help=f"clamp whose leaves are fitted: {', '.join(DOMAINS)}")
    return domain_named(parser.parse_args(argv).domain)


def peak_figures(stress, transistors, waves, peak):
    """The model's peak of a stress against the transistors', with the times of both."""
    return {
        f"model_{stress}_peak":   peak,
        f"{stress}_peak":         transistors["vdd_peak"],
        f"{stress}_peak_error":   percent(peak, transistors["vdd_peak"]),
        f"model_{stress}_t_peak": vdd_peak_time(waves),
        f"{stress}_t_peak":       transistors["t_peak"],
    }


def main(argv=None):
    domain  = arguments(argv)
    work    = Path(environment("SIGNOFF_DIR"))
    header  = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner  = environment("SIGNOFF_CORNER")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    check_start_up()
    for path in (header, netlist):
        if not path.is_file():
            fail(f"{path} is missing")

    # bench decks, read before any run
    text, stress = stress_deck(domain.benches / "stress_1a.sp")
    powered_text, powered = powered_deck(domain.benches / "powered.sp")
    if domain.vftlp:
        vftlp_text, vftlp = vftlp_deck(domain.benches / "vftlp_1a.sp")

    parameters, tau = fit(work, header, netlist, corner, vdd, domain)
    transistors = transistor_stress(work, header, netlist, text)
    waves, stress_peak = model_peak(parameters, stress, "1 A stress")
    hold = hold_time(parameters, stress)

    figures = {
        "vdd_peak_error":       percent(stress_peak, transistors["vdd_peak"]),
        "model_vdd_peak":       stress_peak,
        "vdd_peak":             transistors["vdd_peak"],
        "model_gate_hold_min":  gate_hold_min(waves),
        "gate_hold_min":        transistors["gate_hold_min"],
        "detector_tau_ns":      tau * 1e9,
        "detector_feed":        parameters.k_feed,
        "detector_r_kohm":      parameters.r_detector * 1e-3,
        "c_detector_vss_pf":    parameters.c_detector(0.0) * 1e12,
        "c_detector_pf":        parameters.c_detector(domain.cap_rail) * 1e12,
        "trip_point":           trip_point(parameters),
        "c_rail_pf":            parameters.c_rail(domain.cap_rail) * 1e12,
        "c_gate_pf":            parameters.c_gate(domain.cap_rail) * 1e12,
        "c_gate_drain_pf":      parameters.c_gate_drain(domain.cap_rail) * 1e12,
        "bfet_leakage":         parameters.bfet_leakage,
    }

    # the powered and fast-edge stresses
    powered_transistors = transistor_powered(work, header, netlist, powered_text)
    powered_waves, powered_peak = model_peak(parameters, powered, "powered")
    figures.update(peak_figures("powered", powered_transistors, powered_waves, powered_peak))
    if domain.vftlp:
        vftlp_transistors = transistor_vftlp(work, header, netlist, vftlp_text)
        vftlp_waves, vftlp_peak = model_peak(parameters, vftlp, "VF-TLP")
        figures.update(peak_figures("vftlp", vftlp_transistors, vftlp_waves, vftlp_peak))

    figures["step_halving_stress"] = halving_change(parameters, stress, "1 A stress", stress_peak)
    figures["step_halving_powered"] = halving_change(parameters, powered, "powered", powered_peak)
    if domain.vftlp:
        figures["step_halving_vftlp"] = halving_change(parameters, vftlp, "VF-TLP", vftlp_peak)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_time_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    if hold is not None:
        figures["hold_time_ns"] = hold * 1e9
    else:
        print("note: GATE stays above 0.9 of the clamp node through the 1 us flat top, so no hold time")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        sys.exit(f"error: {error}")
