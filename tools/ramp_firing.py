#!/usr/bin/env python3
# ============================================================================
# ramp_firing.py   clamp firing table over ramp time and corner
# ============================================================================

import argparse
import re
import sys

from signoff_deck import ROOT, fail
from sweep_runs import RunError, run_sweep, sweep_command, write_table

CONFIG  = "sweeps/gintrig_ramp_firing.toml"
BENCH   = "ramp_firing"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RAMPS   = ["100n", "300n", "1u", "3u", "10u"]
OUT     = "build/ramp_firing"
JOBS    = 3

I_FIRED = 1e-3
WINDOW  = "20 us"
FIGURES = ["i_peak", "i_end", "t_release"]
UNITS   = {"n": "ns", "u": "us"}

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(
    rf"^\s*({'|'.join(FIGURES)})\s*=\s*({NUMBER})"
    rf"(?:\s+(?:at|targ|trig|from|to)\s*=\s*{NUMBER})*\s*$"
)
NAMED_LINE  = re.compile(rf"^\s*({'|'.join(FIGURES)})\s*=")
TROUBLE     = re.compile(r"error|fatal|abort|failed|timestep too small", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Run folders and logs
# ----------------------------------------------------------------------------


def run_folder(out, corner, ramp):
    return out / "spec" / BENCH / f"{corner}_t_ramp_{ramp}"


def read_log(path):
    """Figures of one run, with t_release None where its measure failed."""
    if not path.is_file():
        raise RunError(f"no log {path}")

    figures = {}
    release_failed = False
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        if NAMED_LINE.match(line):
            raise RunError(f"unparsed figure line in {path}: {line.strip()!r}")

        # only the t_release measure may fail, when the clamp never fires
        if TROUBLE.search(line):
            if "t_release" in line:
                release_failed = True
            else:
                raise RunError(f"simulation failed in {path}: {line.strip()!r}")

    for name in ("i_peak", "i_end"):
        if name not in figures:
            raise RunError(f"no {name} figure in {path}")
    if "t_release" not in figures and not release_failed:
        raise RunError(f"no t_release figure and no failed t_release measure in {path}")
    return {"i_peak": figures["i_peak"], "i_end": figures["i_end"],
            "t_release": figures.get("t_release")}


def read_run(out, corner, ramp):
    folder = run_folder(out, corner, ramp)
    if not folder.is_dir():
        raise RunError(f"no run folder {folder} for {corner} at t_ramp={ramp}")
    return read_log(folder / "run.log")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def number(value):
    return f"{value:.3g}"


def cells(figures, where):
    """Peak current in mA and release time in us, as printed in the table."""
    peak = number(figures["i_peak"] * 1e3)

    # fall=last would name an earlier crossing if the clamp is still on
    if figures["i_end"] >= I_FIRED:
        return peak, f"on after {WINDOW}"
    if figures["t_release"] is not None:
        return peak, number(figures["t_release"] * 1e6)
    if figures["i_peak"] < I_FIRED:
        return peak, "not fired"
    raise RunError(f"t_release failed at {where} although the clamp fired "
                   f"(peak {figures['i_peak']:.3g} A) and was off at the end")


def table(results, command):
    """results maps (ramp, corner) to a pair of cells or a RunError."""
    lines = [f"From the whole macro extracted by Magic, made by "
             f"`{' '.join(command)}`.", ""]

    header = ["t_ramp"]
    for corner in CORNERS:
        header += [f"{corner} peak (mA)", f"{corner} release (us)"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))

    for ramp in RAMPS:
        row = [f"{ramp[:-1]} {UNITS[ramp[-1]]}"]
        for corner in CORNERS:
            result = results[(ramp, corner)]
            row += ["failed", "failed"] if isinstance(result, RunError) else list(result)
        lines.append("| " + " | ".join(row) + " |")

    failures = [result for result in results.values() if isinstance(result, RunError)]
    if failures:
        lines += ["", "Failed runs:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def collect(out):
    results = {}
    for ramp in RAMPS:
        for corner in CORNERS:
            try:
                figures = read_run(out, corner, ramp)
                results[(ramp, corner)] = cells(figures, f"{corner} t_ramp={ramp}")
            except RunError as error:
                results[(ramp, corner)] = error
    return results


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="clamp firing table over ramp time and corner")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--no-run", action="store_true",
                        help="read the run folders of an earlier sweep")
    args = parser.parse_args()

    out = ROOT / args.out
    command = sweep_command(CONFIG, BENCH, CORNERS, "t_ramp", RAMPS, args.out, JOBS)
    if not args.no_run:
        run_sweep(out, command, timeout=7200)
    elif not out.is_dir():
        fail(f"no sweep folder {out}")

    results = collect(out)
    return write_table(out, table(results, command), results)


if __name__ == "__main__":
    sys.exit(main())
