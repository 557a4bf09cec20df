#!/usr/bin/env python3
# ============================================================================
# risetime_table.py   1 A VF-TLP peak over rise time and corner
# ============================================================================

import sys

from signoff_deck import ROOT
from sweep_runs import (RunError, collect_runs, corner_header, corner_rows, extracted_log, failed, markdown,
                        read_figures, sweep_command, sweep_or_reuse, sweep_parser, write_table)

CONFIG  = "sweeps/gintrig_risetime.toml"
BENCH   = "vftlp_1a"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RISES   = ["10n", "2n", "1n", "200p"]
OUT     = "build/risetime"
JOBS    = 3
FIGURES = ["vdd_peak", "t_peak"]

# pulse of the bench apart from its rise, and the quiet tail after it
T_FLAT    = 5e-9
T_TAIL    = 10e-9
PREFIXES  = {"n": 1e-9, "p": 1e-12}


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


def run_folder(out, corner, rise):
    return out / "spec" / BENCH / f"{corner}_t_rise_{rise}"


def read_log(path):
    """Peak pad VDD and its time from one run."""
    return read_figures(path, FIGURES)


def read_run(out, corner, rise):
    return read_log(extracted_log(run_folder(out, corner, rise), f"{corner} at t_rise={rise}"))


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
    intro = [f"From the whole macro extracted by Magic, made by "
             f"`{' '.join(command)}`. The flat top is 5 ns at every rise time, "
             f"and the time of the peak is counted from the start of the pulse.", ""]
    header = corner_header("t_rise", CORNERS, ["peak (V)", "at (ns)"])
    rows = corner_rows(RISES, CORNERS, results, rise_label, 2)
    return markdown(intro, header, rows, [("Failed runs", failed(results))])


def collect(out):
    return collect_runs(RISES, CORNERS, lambda rise, corner: cells(read_run(out, corner, rise), rise,
                                                                  f"{corner} t_rise={rise}"))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------


def main():
    parser = sweep_parser("1 A VF-TLP peak over rise time and corner", OUT)
    args = parser.parse_args()

    out = ROOT / args.out
    command = sweep_command(CONFIG, BENCH, CORNERS, "t_rise", RISES, args.out, JOBS)
    sweep_or_reuse(out, command, args.no_run, timeout=3600)

    results = collect(out)
    return write_table(out, table(results, command), results)


if __name__ == "__main__":
    sys.exit(main())
