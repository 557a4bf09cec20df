#!/usr/bin/env python3
# ============================================================================
# plot_bfet.py   BFET output curves from the model bench sweeps
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gintrig_model import ModelError, load_parameters

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = {"tt": "-", "ss_hot": "--"}
GATES   = [0.9, 1.2, 1.5, 1.8, 2.1]


def main():
    parser = argparse.ArgumentParser(description="BFET output curves from the model bench sweeps")
    parser.add_argument("--parameters", default="build/model/run/spec/model")
    parser.add_argument("--out", default="doc/bfet_iv.png")
    args = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("error: matplotlib is not installed (python3 -m pip install matplotlib)")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for corner, style in CORNERS.items():
        path = ROOT / args.parameters / corner / "gintrig_params.json"
        try:
            bfet = load_parameters(path, "gintrig").bfet
        except ModelError as error:
            sys.exit(f"error: {error}; run 'make model-params' first")

        # grid points only: these are the DC sweep itself, not the interpolation
        drain = bfet.x_start + bfet.x_step * np.arange(bfet.current.shape[1])
        for colour, gate in zip(colours, GATES):
            row = int(round((gate - bfet.y_start) / bfet.y_step))
            label = f"GATE {gate:.1f} V" if corner == "tt" else None
            axis.plot(drain, bfet.current[row], style, color=colour, linewidth=1.0, label=label)

    axis.set_xlabel("drain (V)")
    axis.set_ylabel("drain current (A)")
    axis.set_xlim(0, 6)
    axis.set_ylim(bottom=0)
    axis.set_title("BFET array, extracted, DC sweep: tt solid, ss_hot dashed", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()

    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
