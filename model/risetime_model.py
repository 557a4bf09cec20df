#!/usr/bin/env python3
# ============================================================================
# risetime_model.py   model against transistors over rise time
# ============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from gintrig_model import ModelError, Stress, load_parameters, simulate, vdd_peak, vdd_peak_time  # noqa: E402
from risetime_table import CORNERS, OUT, RISES, T_FLAT, T_TAIL, RunError, read_run, rise_label, seconds  # noqa: E402
from sweep_runs import corner_header, corner_rows, markdown  # noqa: E402


def model_point(parameters, rise):
    """Model peak pad VDD and its time for the 1 A pulse of the VF-TLP deck at one rise time."""
    time = seconds(rise)
    stress = Stress(t_rise=time, t_fall=time, t_flat=T_FLAT, t_stop=2 * time + T_FLAT + T_TAIL)
    waves = simulate(parameters, stress)
    return vdd_peak(waves), vdd_peak_time(waves)


def error(model, transistors):
    return (model - transistors) / transistors * 100


def point_cells(point):
    model, model_time, transistors, transistor_time = point
    return [f"{model:.3f} at {model_time * 1e9:.3g}",
            f"{transistors:.3f} at {transistor_time * 1e9:.3g}",
            f"{error(model, transistors):+.1f}"]


def table(points, parameters_folder):
    """points maps (rise, corner) to (model peak, model time, transistor peak, transistor time) or an error."""
    intro = [f"Model fitted by the model bench ({parameters_folder}) against the extracted macro "
             f"of the rise-time sweep ({OUT}). Peaks in V, times in ns, and the model's error in "
             f"percent of the transistors' peak.", ""]
    header = corner_header("t_rise", CORNERS, ["model", "transistors", "error (%)"])
    rows = corner_rows(RISES, CORNERS, points, rise_label, 3, point_cells)
    failures = [f"{corner} t_rise={rise}: {points[(rise, corner)]}" for rise in RISES for corner in CORNERS
                if isinstance(points[(rise, corner)], Exception)]
    return markdown(intro, header, rows, [("Failed points", failures)]), not failures


def main():
    parser = argparse.ArgumentParser(description="model against transistors over rise time")
    parser.add_argument("--parameters", default="build/model/run/spec/model",
                        help="folder with one folder of gintrig_params.json a corner")
    args = parser.parse_args()
    folder = ROOT / args.parameters
    out = ROOT / OUT

    points = {}
    for corner in CORNERS:
        try:
            parameters = load_parameters(folder / corner / "gintrig_params.json", "gintrig")
        except ModelError as failure:
            sys.exit(f"error: {failure}")
        for rise in RISES:
            try:
                figures = read_run(out, corner, rise)
                points[(rise, corner)] = (*model_point(parameters, rise), figures["vdd_peak"], figures["t_peak"])
            except (RunError, ModelError) as failure:
                points[(rise, corner)] = failure

    text, complete = table(points, args.parameters)
    (out / "model.md").write_text(text)
    print(text, end="")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
