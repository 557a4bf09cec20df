#!/usr/bin/env python3
# ============================================================================
# tlp_curve.py   TLP curve and release current over level and corner
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys

from signoff_deck import ROOT, fail

CONFIG  = "sweeps/gintrig_tlp.toml"
BENCH   = "tlp"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LEVELS  = ["0.1", "0.2", "0.4", "0.6", "0.8", "1.0", "1.25", "1.5",
           "1.75", "2.0", "2.25", "2.5", "2.75", "3.0"]
OUT     = "build/tlp"
PLOT    = "doc/tlp_curve.png"
JOBS    = 3

EXTRACTED = "* gintrig, extracted by Magic"

FIGURES     = ["v_qs", "i_qs", "i_after"]
NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(
    rf"^\s*({'|'.join(FIGURES)})\s*=\s*({NUMBER})"
    rf"(?:\s+(?:at|from|to)\s*=\s*{NUMBER})*\s*$"
)
NAMED_LINE  = re.compile(rf"^\s*({'|'.join(FIGURES)})\s*=")
TROUBLE     = re.compile(r"error|fatal|abort|failed|timestep too small", re.IGNORECASE)


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders and logs
# ----------------------------------------------------------------------------


def sweep_command(out):
    return ["signoff", "sim", CONFIG, BENCH,
            "--corner", ",".join(CORNERS),
            "--at", "i_level=" + ",".join(LEVELS),
            "--samples", "0", "--out", str(out), "-j", str(JOBS)]


def run_folder(out, corner, level):
    # signoff names the folder after the level read as a float (1 becomes
    # 1.0), so every level is written in that form
    return out / "spec" / BENCH / f"{corner}_i_level_{float(level)!r}"


def read_log(path):
    """Quasi-static pad VDD and current, and the release current, of one run."""
    if not path.is_file():
        raise RunError(f"no log {path}")

    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            if match.group(1) in figures:
                raise RunError(f"{match.group(1)} printed twice in {path}")
            figures[match.group(1)] = float(match.group(2))
        elif NAMED_LINE.match(line):
            raise RunError(f"unparsed figure line in {path}: {line.strip()!r}")
        elif TROUBLE.search(line):
            raise RunError(f"simulation failed in {path}: {line.strip()!r}")

    for name in FIGURES:
        if name not in figures:
            raise RunError(f"no {name} figure in {path}")
    if figures["v_qs"] <= 0 or figures["i_qs"] <= 0:
        raise RunError(f"the quasi-static point in {path} is not positive "
                       f"(v_qs {figures['v_qs']:.4g} V, i_qs {figures['i_qs']:.4g} A)")
    return figures


def check_extracted(path):
    """The table claims the extracted macro, so every run is held to it."""
    if not path.is_file():
        raise RunError(f"no cell netlist {path}")
    if EXTRACTED not in path.read_text(errors="replace"):
        raise RunError(f"gintrig is not the extracted netlist in {path}")


def read_run(out, corner, level):
    folder = run_folder(out, corner, level)
    if not folder.is_dir():
        raise RunError(f"no run folder {folder} for {corner} at i_level={level}")
    check_extracted(folder / "cells.spice")
    return read_log(folder / "run.log")


def collect(out):
    """Figures of every run, or the RunError that stopped its reading."""
    results = {}
    for level in LEVELS:
        for corner in CORNERS:
            try:
                results[(level, corner)] = read_run(out, corner, level)
            except RunError as error:
                results[(level, corner)] = error
    return results


# ----------------------------------------------------------------------------
# Table and curves
# ----------------------------------------------------------------------------


def cells(figures):
    """Pad VDD in V, current in A and release current in uA."""
    return (f"{figures['v_qs']:.3f}", f"{figures['i_qs']:.3f}",
            f"{figures['i_after'] * 1e6:.3g}")


def table(results, command):
    lines = [f"From the whole macro extracted by Magic, made by `{' '.join(command)}`. "
             f"The open-circuit level is 50 ohm x i_level + 3.3 V. v_qs and i_qs are "
             f"the means from 70 to 90 ns, and i_after is the clamp current 30 us "
             f"after the pulse with 1.98 V through 10 ohm.", ""]

    header = ["i_level (A)"]
    for corner in CORNERS:
        header += [f"{corner} v_qs (V)", f"{corner} i_qs (A)", f"{corner} i_after (uA)"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))

    for level in LEVELS:
        row = [level]
        for corner in CORNERS:
            result = results[(level, corner)]
            row += ["failed"] * 3 if isinstance(result, RunError) else list(cells(result))
        lines.append("| " + " | ".join(row) + " |")

    failures = [result for result in results.values() if isinstance(result, RunError)]
    if failures:
        lines += ["", "Failed runs:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def curves(results):
    """Points (v_qs, i_qs) of each corner in order of level."""
    points = {}
    for corner in CORNERS:
        points[corner] = []
        for level in LEVELS:
            result = results[(level, corner)]
            if isinstance(result, RunError):
                raise RunError(f"no point at {corner} i_level={level}: {result}")
            points[corner].append((result["v_qs"], result["i_qs"]))
    return points


def plot(points, path):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        fail("matplotlib is not installed (python3 -m pip install matplotlib)")

    figure, axes = plt.subplots(figsize=(5.6, 4.2), dpi=100)
    for corner, pairs in points.items():
        voltage, current = zip(*pairs)
        axes.plot(voltage, current, "o-", markersize=3, label=corner)
    axes.set_xlabel("quasi-static pad VDD, 70 to 90 ns (V)")
    axes.set_ylabel("pad current (A)")
    axes.set_title("TLP curve, 100 ns pulses, extracted macro")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"matplotlib wrote no figure {path}")


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------


def run_sweep(out, command):
    if shutil.which("signoff") is None:
        fail("signoff is not on PATH")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")

    # signoff refuses an --out folder holding files of others, so the log is
    # written only after a run that made the folder its own
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    (out / "signoff.log").write_text(result.stdout + result.stderr)


def main():
    parser = argparse.ArgumentParser(description="TLP curve and release current over level and corner")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--plot", default=PLOT, help="PNG path of the curve")
    parser.add_argument("--no-run", action="store_true",
                        help="read the run folders of an earlier sweep")
    args = parser.parse_args()

    out = ROOT / args.out
    command = sweep_command(args.out)
    if not args.no_run:
        run_sweep(out, command)
    elif not out.is_dir():
        fail(f"no sweep folder {out}")

    results = collect(out)
    text = table(results, command)
    (out / "table.md").write_text(text)
    print(text, end="")

    # a curve with gaps would pass for a whole one, so it is drawn only from
    # a complete sweep
    failures = [result for result in results.values() if isinstance(result, RunError)]
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    if failures:
        print(f"error: {args.plot} not drawn", file=sys.stderr)
        return 1

    plot(curves(results), ROOT / args.plot)
    print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
