#!/usr/bin/env python3
# ============================================================================
# map_check.py   trigger-map boundary points checked on transistors
# ============================================================================

import argparse
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "tools"))
import trigger_map
from gintrig_model import ModelError, load_parameters
from sweep_runs import RunError, read_figures

ROOT       = Path(__file__).resolve().parent.parent
CONFIG     = "sweeps/gintrig_map_check.toml"
BENCH      = "map_point"
PARAMETERS = "build/model/run/spec/model"
OUT        = "build/model/map_check"
TABLE      = "build/model/map_check.md"
CURRENTS   = [0.1, 1.0]          # A
JOBS       = 3
TIMEOUT    = 600                 # s, one signoff call
EXTRACTED  = ["gintrig"]

FIGURES    = ["vdd_peak", "v_gate_end"]


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner:     str
    current:    float
    rise:       float
    model_peak: float | None

    @property
    def rise_value(self):
        """Rise time as given to --at, to six digits."""
        if self.rise < 1e-6:
            return f"{self.rise * 1e9:.6g}n"
        return f"{self.rise * 1e6:.6g}u"

    @property
    def name(self):
        return f"{self.corner}_{self.rise_value}_{self.current:g}"

    @property
    def label(self):
        return f"{self.corner} t_rise={self.rise_value} i_stress={self.current:g}"


# ----------------------------------------------------------------------------
# Classes and brackets
# ----------------------------------------------------------------------------

def classify(peak):
    """None is a rail above the model's BFET table, so it is not held."""
    return "held" if trigger_map.held(peak) else "not held"


def agree(model_peak, transistor_peak):
    return classify(model_peak) == classify(transistor_peak)


def bracket(peaks):
    """Indices of the first two neighbouring grid points of different class."""
    for index in range(1, len(peaks)):
        if classify(peaks[index - 1]) != classify(peaks[index]):
            return index - 1, index
    raise CheckError(f"no held / not-held boundary on the grid (every point {classify(peaks[0])})")


def corner_points(corner, path):
    parameters = load_parameters(path, "gintrig")
    points = []
    for current in CURRENTS:
        peaks = [trigger_map.point(parameters, rise, current) for rise in trigger_map.RISE_TIMES]
        try:
            pair = bracket(peaks)
        except CheckError as error:
            raise CheckError(f"{corner} at {current:g} A: {error}")
        points += [Point(corner, current, trigger_map.RISE_TIMES[index], peaks[index]) for index in pair]
    return points


# ----------------------------------------------------------------------------
# Transistor runs and logs
# ----------------------------------------------------------------------------

def sim_command(point, out):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", point.corner, "--samples", "0",
            "--at", f"t_rise={point.rise_value}", "--at", f"i_stress={point.current:g}",
            "--out", f"{out}/{point.name}", "-j", "1"]


def read_log(path):
    """Figures printed by one run of the deck."""
    try:
        return read_figures(path, FIGURES)
    except RunError as error:
        raise CheckError(str(error)) from None


def check_extracted(path):
    """The table claims the extracted macro, so every run is held to it."""
    if not path.is_file():
        raise CheckError(f"no cell netlist {path}")
    text = path.read_text(errors="replace")
    for cell in EXTRACTED:
        if f"* {cell}, extracted by Magic" not in text:
            raise CheckError(f"{cell} is not the extracted netlist in {path}")


def run_point(point, out):
    folder = ROOT / out / point.name
    command = sim_command(point, out)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{point.label}: signoff sim ran over {TIMEOUT} s")

    # signoff empties its --out folder first, so the log is written after it
    said = (result.stdout + result.stderr).strip()
    if folder.is_dir():
        (folder / "signoff.log").write_text(said + "\n")
    if result.returncode != 0:
        last = said.splitlines()[-1] if said else "no output"
        raise CheckError(f"{point.label}: signoff sim exited with {result.returncode} ({last})")

    runs = sorted((folder / "spec" / BENCH).glob(f"{point.corner}_*"))
    if len(runs) != 1:
        raise CheckError(f"{point.label}: expected one run folder under {folder / 'spec' / BENCH}, found {len(runs)}")
    check_extracted(runs[0] / "cells.spice")
    return read_log(runs[0] / "run.log")["vdd_peak"]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def model_cell(peak):
    return "no trigger" if peak is None else f"{peak:.4f}"


def table(results, command):
    """results maps each point to its transistor peak or a CheckError."""
    lines = [f"Transistor peaks from the whole macro extracted by Magic, "
             f"one run a point by `{command}`.", "",
             "| corner | current (A) | rise time | model peak (V) | transistor peak (V) "
             "| model class | transistor class | agree |",
             "|---|---|---|---|---|---|---|---|"]

    agreed = missed = 0
    failures = []
    for point, result in results.items():
        cells = [point.corner, f"{point.current:g}", trigger_map.rise_label(point.rise),
                 model_cell(point.model_peak)]
        if isinstance(result, CheckError):
            cells += ["failed", classify(point.model_peak), "failed", "failed"]
            failures.append(result)
        else:
            same = agree(point.model_peak, result)
            agreed += same
            missed += not same
            cells += [f"{result:.4f}", classify(point.model_peak), classify(result), "yes" if same else "no"]
        lines.append("| " + " | ".join(cells) + " |")

    if failures:
        lines += ["", "Failed runs:", ""] + [f"- {failure}" for failure in failures]
    lines += ["", f"{agreed} of {len(results)} points agree, {missed} missed, {len(failures)} failed."]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="trigger-map boundary points checked on transistors")
    parser.add_argument("--parameters", default=PARAMETERS,
                        help="folder with one CORNER/gintrig_params.json per corner")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()
    start = time.monotonic()

    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            sys.exit(f"error: {tool} is not on PATH")
    paths = {corner: ROOT / args.parameters / corner / "gintrig_params.json" for corner in trigger_map.CORNERS}
    for corner, path in paths.items():
        if not path.is_file():
            sys.exit(f"error: no parameter file for {corner} at {path}; run 'make model-params' first")

    # model points
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            points = [point for group in pool.map(corner_points, paths.keys(), paths.values()) for point in group]
    except (ModelError, CheckError) as error:
        sys.exit(f"error: {error}")

    # transistor runs
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {point: pool.submit(run_point, point, args.out) for point in points}
    results = {}
    for point, future in futures.items():
        try:
            results[point] = future.result()
        except CheckError as error:
            results[point] = error

    command = (f"signoff sim {CONFIG} {BENCH} --corner C --samples 0 --at t_rise=X --at i_stress=Y "
               f"--out {args.out}/C_X_Y -j 1")
    text = table(results, command)
    out = ROOT / args.table
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"wrote {args.table} in {time.monotonic() - start:.0f} s")

    failures = [result for result in results.values() if isinstance(result, CheckError)]
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
