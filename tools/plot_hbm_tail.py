#!/usr/bin/env python3
# ============================================================================
# plot_hbm_tail.py   Gintrig5v's 2 kV HBM tail at ss_cold, before and after
#                    the driver NMOS change
# ============================================================================
# Three runs of the hbm_2kv bench at ss_cold, each rerun with its waveforms:
#   first-cut driver NMOS 1 / 0.5 um   schematic, from `make driver-window`
#   drawn driver NMOS 0.42 / 1.5 um    schematic, from `make driver-window`
#   drawn driver NMOS 0.42 / 1.5 um    extracted macro, composed by signoff
# Every rerun must print the figures of the run that it repeats.

import argparse
import sys

from driver_window import STUDIES
from plotting import pyplot, save
from plot_stress import read_columns, simulate
from signoff_deck import BUILD, ROOT, composed_deck, fail

CONFIG   = "signoff/gintrig5v.toml"
BENCH    = "hbm_2kv"
CORNER   = "ss_cold"
STUDY    = BUILD / STUDIES["driver"]["out"]
WANTED   = "v(pad) v(xdut.gate)"
RATING   = 5.5       # g5v0d10v5 gate oxide in operation, and the residual rows' limit (V)
RESIDUAL = 3900.0    # ns, where the residual rows read the pad

# label, driver study variant (None: the extracted macro)
TRACES = [
    ("NMOS 1 / 0.5 um, schematic (before)",  "nmos_w1_l0.5"),
    ("NMOS 0.42 / 1.5 um, schematic (after)", "nmos_w0.42_l1.5"),
    ("NMOS 0.42 / 1.5 um, extracted macro",   None),
]


def study_run(variant):
    """The driver study's run of the bench, and the composed folder whose start-up file it used."""
    run = STUDY / "runs" / variant / BENCH / CORNER
    composed = STUDY / "composed" / BENCH / "spec" / BENCH / CORNER
    for path in (run / "run.sp", run / "cells.spice", run / "run.log", composed / "run.sp"):
        if not path.is_file():
            fail(f"no {path}; run make driver-window first")
    return run, composed


def residual(time, pad):
    """Pad at RESIDUAL ns, linear between the two samples around it."""
    for index in range(1, len(time)):
        if time[index] >= RESIDUAL:
            share = (RESIDUAL - time[index - 1]) / (time[index] - time[index - 1])
            return pad[index - 1] + share * (pad[index] - pad[index - 1])
    fail(f"the run ends at {time[-1]:g} ns, before {RESIDUAL:g} ns")


def main():
    parser = argparse.ArgumentParser(description="Gintrig5v's 2 kV HBM tail at ss_cold before and after the driver change")
    parser.add_argument("--out", default="doc/gintrig5v_hbm_tail.png")
    args = parser.parse_args()

    plt = pyplot()
    work = BUILD / "plots" / "gintrig5v_hbm_tail"
    figure, (pad_axis, gate_axis) = plt.subplots(
        2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 2]})

    for number, (label, variant) in enumerate(TRACES):
        if variant is None:
            folder = composed_deck(BENCH, CORNER, out=work / "signoff", config=CONFIG)
            if "extracted by Magic" not in (folder / "cells.spice").read_text():
                fail(f"the cells of {folder} are not the extracted macro")
            data = simulate(folder, work / "extracted", WANTED)
        else:
            folder, composed = study_run(variant)
            data = simulate(folder, work / variant, WANTED, environment=composed)
        time, (pad, gate) = read_columns(data, 2)
        kept = [index for index, moment in enumerate(time) if moment > 0]
        time, pad, gate = ([series[index] for index in kept] for series in (time, pad, gate))
        left = residual(time, pad)
        print(f"{label}: pad peak {max(pad):.3f} V, pad at {RESIDUAL:g} ns {left:.3f} V")
        style = ":" if variant is None else "-"
        pad_axis.plot(time, pad, style, color=f"C{number}", label=f"{label}, {left:.2f} V at 3.9 us")
        gate_axis.plot(time, gate, style, color=f"C{number}")

    pad_axis.axhline(RATING, color="k", linewidth=0.6, linestyle="--")
    pad_axis.annotate("5.5 V oxide rating", (1.2, RATING), xytext=(0, 3), textcoords="offset points", fontsize=8)
    pad_axis.axvline(RESIDUAL, color="0.5", linewidth=0.6)
    pad_axis.set_ylabel("pad VDD (V)")
    pad_axis.set_title(f"gintrig5v {BENCH}, 2 kV HBM, {CORNER}", fontsize=10)
    pad_axis.grid(True, linewidth=0.3)
    pad_axis.legend(loc="lower left", fontsize=7)
    gate_axis.set_ylabel("GATE (V)")
    gate_axis.set_xlabel("time (ns)")
    gate_axis.set_xscale("log")
    gate_axis.set_xlim(1, 4000)
    gate_axis.grid(True, linewidth=0.3)
    figure.tight_layout()

    save(figure, ROOT / args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
