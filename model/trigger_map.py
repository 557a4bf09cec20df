#!/usr/bin/env python3
# ============================================================================
# trigger_map.py   model trigger map over rise time and stress
# ============================================================================

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gintrig_model import ModelError, load_parameters, simulate
from model_bench import stress_deck

ROOT       = Path(__file__).resolve().parent.parent
CORNERS    = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RISE_TIMES = [10e-9 * 10 ** (k / 4) for k in range(13)]          # 10 ns to 10 us
CURRENTS   = [0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0]     # A
LIMIT      = 3.3                                                 # V, pad
STEP_MAX   = 5e-9



def map_stress(rise_time, current):
    """stress_1a with another rise time and level; the peak falls before the fall."""
    _, stress = stress_deck()
    stress.t_rise = rise_time
    stress.v_open = stress.r_source * current + LIMIT
    stress.t_stop = stress.t_rise + stress.t_flat
    return stress


def point(parameters, rise_time, current):
    """Peak pad VDD over the rise and flat top, or None when the rail leaves the BFET table."""
    stress = map_stress(rise_time, current)
    waves = simulate(parameters, stress, step_max=STEP_MAX, stop_outside=False)
    if waves.time[-1] < stress.t_stop * (1 - 1e-9):
        return None
    return float(np.max(waves.pad))


def corner_map(path):
    parameters = load_parameters(path, "gintrig")
    return [[point(parameters, rise, current) for current in CURRENTS] for rise in RISE_TIMES]


def held(peak):
    return peak is not None and peak <= LIMIT


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def rise_label(seconds):
    return f"{seconds * 1e9:.0f} ns" if seconds < 1e-6 else f"{seconds * 1e6:.2g} us"


def cell(peak):
    if peak is None:
        return "no trigger"
    return f"{peak:.3f}" if held(peak) else f"**{peak:.3f}**"


def longest_held(grid, column):
    """Longest rise time of the run of held points that starts at 10 ns."""
    longest = None
    for row, rise in enumerate(RISE_TIMES):
        if not held(grid[row][column]):
            break
        longest = rise
    return longest


def table(maps, source):
    lines = [f"Trigger map of the Gintrig behavioural model: peak pad VDD (V) over the rise and the",
             f"100 ns flat top, open-circuit level 50 ohm x I + {LIMIT} V, 0.5 ohm of metal.",
             f"Bold is above {LIMIT} V. 'no trigger' means the clamp node passed 6 V, the top of the BFET table.",
             f"Parameters: {source}.", ""]
    for corner, grid in maps.items():
        lines += [f"## {corner}", "",
                  "| rise time | " + " | ".join(f"{current:g} A" for current in CURRENTS) + " |",
                  "|---" * (len(CURRENTS) + 1) + "|"]
        for rise, row in zip(RISE_TIMES, grid):
            lines.append(f"| {rise_label(rise)} | " + " | ".join(cell(peak) for peak in row) + " |")
        lines.append("")

    lines += ["## Longest rise time held at or below the limit", "",
              "| corner | " + " | ".join(f"{current:g} A" for current in CURRENTS) + " |",
              "|---" * (len(CURRENTS) + 1) + "|"]
    for corner, grid in maps.items():
        cells = []
        for column in range(len(CURRENTS)):
            longest = longest_held(grid, column)
            cells.append("none" if longest is None else rise_label(longest))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def plot(maps, out):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("error: matplotlib is not installed (python3 -m pip install matplotlib)")

    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.8), dpi=100, sharex=True, sharey=True)
    rise = np.array(RISE_TIMES) * 1e9
    current = np.array(CURRENTS)
    for axis, (corner, grid) in zip(axes.flat, maps.items()):
        peaks = np.array([[6.0 if peak is None else peak for peak in row] for row in grid])
        mesh = axis.pcolormesh(rise, current, peaks.T, shading="nearest", cmap="RdYlGn_r", vmin=1.0, vmax=6.0)
        axis.contour(rise, current, peaks.T, levels=[LIMIT], colors="k", linewidths=1.0)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_title(corner, fontsize=9)
        axis.tick_params(labelsize=7)
    for axis in axes[1]:
        axis.set_xlabel("rise time (ns)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("stress (A)", fontsize=8)
    bar = figure.colorbar(mesh, ax=axes, shrink=0.8)
    bar.set_label("model peak pad VDD (V), 6 = no trigger", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.suptitle(f"Trigger map, model; black line at {LIMIT} V", fontsize=9)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="model trigger map over rise time and stress")
    parser.add_argument("--parameters", default="build/model/run/spec/model",
                        help="folder with one CORNER/gintrig_params.json per corner")
    parser.add_argument("--table", default="build/model/trigger_map.md")
    parser.add_argument("--png", default="doc/trigger_map.png")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    folder = ROOT / args.parameters
    paths = {corner: folder / corner / "gintrig_params.json" for corner in CORNERS}
    for corner, path in paths.items():
        if not path.is_file():
            sys.exit(f"error: no parameter file for {corner} at {path}; run 'make model-params' first")

    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            grids = list(pool.map(corner_map, paths.values()))
    except ModelError as error:
        sys.exit(f"error: {error}")
    maps = dict(zip(CORNERS, grids))

    text = table(maps, args.parameters)
    out = ROOT / args.table
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    plot(maps, ROOT / args.png)
    print(text)
    print(f"wrote {args.table} and {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
