#!/usr/bin/env python3
# ============================================================================
# plot_stress.py   waveform plot of the 1 A stress
# ============================================================================

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from signoff_deck import ROOT, composed_deck, fail

SIGNALS = "v(pad) v(clamp) v(xdut.gate) v(xdut.det)"


def simulate(folder, work):
    """Rerun the composed stress deck with its waveforms written out."""
    work.mkdir(parents=True, exist_ok=True)
    deck = (folder / "run.sp").read_text()
    marker = "tran 50p 200n 0 50p"
    if marker not in deck:
        fail(f"no '{marker}' line in {folder / 'run.sp'}")
    deck = deck.replace(marker, f"{marker}\nwrdata stress.dat {SIGNALS}", 1)

    (work / "run.sp").write_text(deck)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work,
                            capture_output=True, text=True, timeout=600)
    data = work / "stress.dat"
    if result.returncode != 0 or not data.is_file():
        fail(f"ngspice failed in {work}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return data


def read_columns(path):
    """wrdata writes a time column before every signal."""
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            fail(f"unparsed line in {path}: {line!r}")
    if not rows or len(rows[0]) != 8:
        fail(f"{path} does not hold four signals")
    time = [row[0] * 1e9 for row in rows]
    return time, [[row[2 * index + 1] for row in rows] for index in range(4)]


def main():
    parser = argparse.ArgumentParser(description="waveform plot of the 1 A stress")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/stress_1a_tt.png")
    args = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        fail("matplotlib is not installed (python3 -m pip install matplotlib)")

    folder = composed_deck("stress_1a", args.corner)
    data = simulate(folder, ROOT / "build" / "plots" / f"stress_1a_{args.corner}")
    time, (pad, clamp, gate, det) = read_columns(data)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(time, pad, label="VDD at the pad")
    axis.plot(time, gate, label="GATE")
    axis.plot(time, det, label="DET")
    axis.plot(time, [0.8 * value for value in clamp], "k:", label="0.8 x clamp node")
    axis.axvline(110, color="grey", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"stress_1a, 1 A for 100 ns, {args.corner}, extracted core")
    axis.set_xlim(0, 200)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()

    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
