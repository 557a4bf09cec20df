#!/usr/bin/env python3
# ============================================================================
# plot_ramps.py   clamp current plots of the supply ramps
# ============================================================================

import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from plotting import pyplot, save
from signoff_deck import ROOT, composed_decks, fail, read_wrdata, spice_environment

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LIMITS  = "signoff/gintrig.limits.toml"
MARKER  = "let i_clamp = -i(vsup)"
JOBS    = 3

# time unit, limit row and where it starts, current floor, legend place
PLOTS = {
    "ramp_fast": {"unit": "us", "scale": 1e6, "row": "ramp_fast_release", "from": 2e-6,
                  "label": "release limit", "floor": 1e-9, "legend": "lower left",
                  "title": "ramp_fast, 0 to 1.98 V in 100 ns through 10 ohm"},
    "ramp_slow": {"unit": "ms", "scale": 1e3, "row": "ramp_slow_peak", "from": 0.0,
                  "label": "peak limit", "floor": 1e-10, "legend": "upper right",
                  "title": "ramp_slow, 0 to 1.98 V in 1 ms through 10 ohm"},
}


def simulate(folder, work):
    """Rerun a composed ramp deck with the clamp current written out."""
    work.mkdir(parents=True, exist_ok=True)
    deck = (folder / "run.sp").read_text()
    if MARKER not in deck:
        fail(f"no '{MARKER}' line in {folder / 'run.sp'}")
    deck = deck.replace(MARKER, f"{MARKER}\nwrdata ramp.dat i_clamp", 1)

    (work / "run.sp").write_text(deck)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    data = work / "ramp.dat"
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=spice_environment(folder),
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not data.is_file():
        fail(f"ngspice failed in {work}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return data


def read_current(path):
    time, (current,) = read_wrdata(path, 1)
    return time, current


def row_limit(name):
    for row in tomllib.loads((ROOT / LIMITS).read_text()).get("spec", []):
        if row.get("name") == name and "max" in row:
            return row["max"]
    fail(f"no row {name} with a max in {LIMITS}")


def plot(plt, bench, curves, out):
    settings = PLOTS[bench]
    limit = row_limit(settings["row"])

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (time, current) in curves.items():
        axis.plot([value * settings["scale"] for value in time], current, label=corner)

    end = max(time[-1] for time, _ in curves.values()) * settings["scale"]
    axis.hlines(limit, settings["from"] * settings["scale"], end,
                colors="k", linestyles=":", label=settings["label"])

    # The log axis drops near-zero and negative currents. The floor hides the
    # solver's sub-nanoampere ripple once the clamp is off.
    axis.set_yscale("log")
    axis.set_ylim(bottom=settings["floor"])
    axis.set_xlim(0, end)
    axis.set_xlabel(f"time ({settings['unit']})")
    axis.set_ylabel("clamp current (A)")
    axis.set_title(f"{settings['title']}, extracted macro", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc=settings["legend"], fontsize=8)
    figure.tight_layout()

    save(figure, out)
    print(f"wrote {out.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="clamp current plots of the supply ramps")
    parser.add_argument("--out", default="build/plots/ramps",
                        help="folder for the signoff runs and the reruns")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()

    plt = pyplot()

    work = ROOT / args.out
    for bench in PLOTS:
        folders = composed_decks(bench, CORNERS, work / f"signoff_{bench}", JOBS)
        curves = {}
        for corner, folder in folders.items():
            data = simulate(folder, work / f"{bench}_{corner}")
            curves[corner] = read_current(data)
        plot(plt, bench, curves, ROOT / args.doc / f"{bench}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
