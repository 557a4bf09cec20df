#!/usr/bin/env python3
# ============================================================================
# ramp_firing.py   clamp firing table over ramp time and corner
# ============================================================================

import re
import sys

from signoff_deck import ROOT
from sweep_runs import (NUMBER, TROUBLE, RunError, collect_runs, corner_header, corner_rows, failed, markdown,
                        sweep_command, sweep_or_reuse, sweep_parser, write_table)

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

FIGURE_LINE = re.compile(
    rf"^\s*({'|'.join(FIGURES)})\s*=\s*({NUMBER})"
    rf"(?:\s+(?:at|targ|trig|from|to)\s*=\s*{NUMBER})*\s*$"
)
NAMED_LINE  = re.compile(rf"^\s*({'|'.join(FIGURES)})\s*=")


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


def ramp_label(ramp):
    return f"{ramp[:-1]} {UNITS[ramp[-1]]}"


def table(results, command):
    """results maps (ramp, corner) to a pair of cells or a RunError."""
    intro = [f"From the whole macro extracted by Magic, made by `{' '.join(command)}`.", ""]
    header = corner_header("t_ramp", CORNERS, ["peak (mA)", "release (us)"])
    rows = corner_rows(RAMPS, CORNERS, results, ramp_label, 2)
    return markdown(intro, header, rows, [("Failed runs", failed(results))])


def collect(out):
    return collect_runs(RAMPS, CORNERS, lambda ramp, corner: cells(read_run(out, corner, ramp),
                                                                  f"{corner} t_ramp={ramp}"))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------


def main():
    parser = sweep_parser("clamp firing table over ramp time and corner", OUT)
    args = parser.parse_args()

    out = ROOT / args.out
    command = sweep_command(CONFIG, BENCH, CORNERS, "t_ramp", RAMPS, args.out, JOBS)
    sweep_or_reuse(out, command, args.no_run, timeout=7200)

    results = collect(out)
    return write_table(out, table(results, command), results)


if __name__ == "__main__":
    sys.exit(main())
