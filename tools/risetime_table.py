#!/usr/bin/env python3
# ============================================================================
# risetime_table.py   1 A VF-TLP peak over rise time and corner
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys

from signoff_deck import ROOT, fail

CONFIG  = "sweeps/gintrig_risetime.toml"
BENCH   = "vftlp_1a"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RISES   = ["10n", "2n", "1n", "200p"]
OUT     = "build/risetime"
JOBS    = 3

# pulse of the bench apart from its rise, and the quiet tail after it
T_FLAT    = 5e-9
T_TAIL    = 10e-9
PREFIXES  = {"n": 1e-9, "p": 1e-12}
EXTRACTED = "* gintrig, extracted by Magic"

FIGURES     = ["vdd_peak", "t_peak"]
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
# Rise times
# ----------------------------------------------------------------------------


def seconds(rise):
    """Rise time as given to --at, in seconds."""
    return float(rise[:-1]) * PREFIXES[rise[-1]]


def rise_label(rise):
    return f"{seconds(rise) * 1e9:g} ns"


# ----------------------------------------------------------------------------
# Run folders and logs
# ----------------------------------------------------------------------------


def sweep_command(out):
    return ["signoff", "sim", CONFIG, BENCH,
            "--corner", ",".join(CORNERS),
            "--at", "t_rise=" + ",".join(RISES),
            "--samples", "0", "--out", str(out), "-j", str(JOBS)]


def run_folder(out, corner, rise):
    return out / "spec" / BENCH / f"{corner}_t_rise_{rise}"


def read_log(path):
    """Peak pad VDD and its time from one run."""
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
    return figures


def check_extracted(path):
    """The table claims the extracted macro, so every run is held to it."""
    if not path.is_file():
        raise RunError(f"no cell netlist {path}")
    if EXTRACTED not in path.read_text(errors="replace"):
        raise RunError(f"gintrig is not the extracted netlist in {path}")


def read_run(out, corner, rise):
    folder = run_folder(out, corner, rise)
    if not folder.is_dir():
        raise RunError(f"no run folder {folder} for {corner} at t_rise={rise}")
    check_extracted(folder / "cells.spice")
    return read_log(folder / "run.log")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def cells(figures, rise, where):
    """Peak in V and its time in ns, as printed in the table."""
    peak, time = figures["vdd_peak"], figures["t_peak"]
    if peak <= 0:
        raise RunError(f"vdd_peak of {peak:.4g} V at {where} is not a peak")

    # The deck sets t_peak past the run when no sample matches the peak.
    t_stop = 2 * seconds(rise) + T_FLAT + T_TAIL
    if not 0 < time <= t_stop:
        raise RunError(f"t_peak of {time:.4g} s at {where} lies outside the run (0 to {t_stop:.4g} s)")
    return f"{peak:.3f}", f"{time * 1e9:.3g}"


def table(results, command):
    """results maps (rise, corner) to a pair of cells or a RunError."""
    lines = [f"From the whole macro extracted by Magic, made by "
             f"`{' '.join(command)}`. The flat top is 5 ns at every rise time, "
             f"and the time of the peak is counted from the start of the pulse.", ""]

    header = ["t_rise"]
    for corner in CORNERS:
        header += [f"{corner} peak (V)", f"{corner} at (ns)"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))

    for rise in RISES:
        row = [rise_label(rise)]
        for corner in CORNERS:
            result = results[(rise, corner)]
            row += ["failed", "failed"] if isinstance(result, RunError) else list(result)
        lines.append("| " + " | ".join(row) + " |")

    failures = [result for result in results.values() if isinstance(result, RunError)]
    if failures:
        lines += ["", "Failed runs:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def collect(out):
    results = {}
    for rise in RISES:
        for corner in CORNERS:
            try:
                figures = read_run(out, corner, rise)
                results[(rise, corner)] = cells(figures, rise, f"{corner} t_rise={rise}")
            except RunError as error:
                results[(rise, corner)] = error
    return results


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
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    (out / "signoff.log").write_text(result.stdout + result.stderr)


def main():
    parser = argparse.ArgumentParser(description="1 A VF-TLP peak over rise time and corner")
    parser.add_argument("--out", default=OUT)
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

    failures = [result for result in results.values() if isinstance(result, RunError)]
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
