#!/usr/bin/env python3
# ============================================================================
# plot_stress.py   waveform plots of the stress benches
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys

from plotting import pyplot, save
from signoff_deck import CONFIG, ROOT, composed_deck, config_name, fail, read_wrdata, spice_environment

VOLTAGES    = "v(pad) v(clamp) v(xdut.gate) v(xdut.det)"
HOLD_WINDOW = (10.0, 110.0)
MEASURE     = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

# bench: title, current vector and its sign, current label, time scale
STRESSES = {
    "stress_1a": ("1 A for 100 ns",             "i(vgen)",   -1, "pad current (A)",    "linear"),
    "stress_2a": ("2 A for 100 ns",             "i(vgen)",   -1, "pad current (A)",    "linear"),
    "powered":   ("1 A on a powered rail",      "i(vclamp)", 1, "clamp current (A)", "log"),
    "hbm_2kv":   ("2 kV HBM",                   "i(lhbm)",    1, "pad current (A)",    "log"),
    "vftlp_1a":  ("1 A, 200 ps rise",           "i(vgen)",   -1, "pad current (A)",    "log"),
}


def signals(bench):
    return f"{VOLTAGES} {STRESSES[bench][1]}"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def with_waveforms(deck, path, wanted):
    """Insert the save and wrdata lines around the one tran line of a deck."""
    control = re.search(r"^\.control\b.*?^\.endc\b", deck, re.M | re.S | re.I)
    if control is None:
        fail(f"no .control section in {path}")
    lines = re.findall(r"^[ \t]*tran[ \t].*$", control.group(0), re.M | re.I)
    if len(lines) != 1:
        fail(f"expected one tran line in the .control section of {path}, found {len(lines)}")

    # The benches save only what their measures read (stress_2a keeps v(pad)
    # alone), so every plotted signal is saved again before the tran line.
    tran = lines[0]
    start = control.start() + control.group(0).index(tran)
    block = f"save {wanted}\n{tran}\nwrdata stress.dat {wanted}"
    return deck[:start] + block + deck[start + len(tran):]


def simulate(folder, work, wanted, environment=None):
    """Rerun the composed stress deck with its waveforms written out.

    environment is the composed signoff folder whose ngspice start-up file
    the run takes, when folder is a study's run folder outside signoff's own.
    """
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    deck = with_waveforms((folder / "run.sp").read_text(), folder / "run.sp", wanted)

    (work / "run.sp").write_text(deck)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=spice_environment(environment or folder),
                            capture_output=True, text=True, timeout=600)
    data = work / "stress.dat"
    if result.returncode != 0 or not data.is_file():
        fail(f"ngspice failed in {work}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # the rerun must reproduce every figure of the signoff run
    signed = dict(MEASURE.findall((folder / "run.log").read_text()))
    rerun = dict(MEASURE.findall(result.stdout))
    if not signed:
        fail(f"no figures in {folder / 'run.log'}")
    for name, value in signed.items():
        if name not in rerun:
            fail(f"the rerun in {work} printed no {name}")
        if abs(float(rerun[name]) - float(value)) > 1e-6 * abs(float(value)):
            fail(f"the rerun in {work} gives {name} = {rerun[name]}, signoff gave {value}")
    return data


def read_columns(path, count):
    time, columns = read_wrdata(path, count)
    return [moment * 1e9 for moment in time], columns


# ----------------------------------------------------------------------------
# Figures read off the waveforms
# ----------------------------------------------------------------------------

def figures(time, pad, clamp, gate):
    peak = max(range(len(pad)), key=pad.__getitem__)
    window = [index for index, value in enumerate(time)
              if HOLD_WINDOW[0] <= value <= HOLD_WINDOW[1]]
    if not window:
        fail(f"no samples between {HOLD_WINDOW[0]:g} and {HOLD_WINDOW[1]:g} ns")

    # same offset as the bench's gate_ratio, for the unpowered rail at t = 0
    hold = min(gate[index] / (clamp[index] + 1e-6) for index in window)
    return pad[peak], time[peak], hold


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="waveform plots of the stress benches")
    parser.add_argument("--bench", choices=sorted(STRESSES), default="stress_1a")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration, default {CONFIG}")
    parser.add_argument("--out", help="PNG path, default doc/BENCH_CORNER.png")
    args = parser.parse_args()
    design = config_name(args.config)
    name = f"{args.bench}_{args.corner}" if args.config == CONFIG else f"{design}_{args.bench}_{args.corner}"
    title, _, sign, current_label, scale = STRESSES[args.bench]

    plt = pyplot()

    # each plot keeps its own signoff folder, so two can run at once
    build = ROOT / "build" / "plots" / name
    folder = composed_deck(args.bench, args.corner, out=build / "signoff", config=args.config)
    view = "extracted macro" if "extracted by Magic" in (folder / "cells.spice").read_text() else "schematic"
    wanted = signals(args.bench)
    data = simulate(folder, build / "wave", wanted)
    time, (pad, clamp, gate, det, source) = read_columns(data, len(wanted.split()))
    current = [sign * value for value in source]

    vdd_peak, t_peak, hold = figures(time, pad, clamp, gate)
    held = f", gate_hold_min = {hold:.4f}" if args.bench.startswith("stress_") else ""
    print(f"{name}: vdd_peak = {vdd_peak:.4f} V at {t_peak:.3f} ns{held}, "
          f"current peak = {max(current):.3f} A")

    # a log time axis starts after t = 0, and the clamp current is shown
    # in magnitude over its decades
    if scale == "log":
        kept = [index for index, moment in enumerate(time) if moment > 0]
        time, pad, clamp, gate, det = ([series[index] for index in kept] for series in (time, pad, clamp, gate, det))
        current = [max(abs(current[index]), 1e-12) for index in kept]

    figure, (volts, amps) = plt.subplots(
        2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True,
        gridspec_kw={"height_ratios": [3, 1]})
    volts.plot(time, pad, label="VDD at the pad")
    volts.plot(time, clamp, "k:", label="clamp node")
    volts.plot(time, gate, label="GATE")
    volts.plot(time, det, label="DET")
    volts.plot([t_peak], [vdd_peak], "o", color="C0", markersize=4)
    volts.annotate(f"{vdd_peak:.3f} V", (t_peak, vdd_peak), xytext=(6, -2),
                   textcoords="offset points", fontsize=8, va="top")
    volts.set_ylabel("voltage (V)")
    volts.set_title(f"{design} {args.bench}, {title}, {args.corner}, {view}", fontsize=10)
    volts.grid(True, linewidth=0.3)
    volts.legend(loc="upper right", fontsize=8)

    amps.plot(time, current, color="C3")
    amps.set_ylabel(current_label)
    amps.set_xlabel("time (ns)")
    amps.grid(True, linewidth=0.3)
    if scale == "log":
        amps.set_xscale("log")
        amps.set_yscale("log")
        amps.set_xlim(time[0], time[-1])
    else:
        amps.set_xlim(0, time[-1])
    figure.tight_layout()

    target = args.out or f"doc/{name}.png"
    out = ROOT / target
    save(figure, out)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
