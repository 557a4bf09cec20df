#!/usr/bin/env python3
# ============================================================================
# tlp_curve.py   TLP curve and release current over level and corner
# ============================================================================

import sys

from plotting import pyplot, save
from signoff_deck import ROOT
from sweep_runs import (RunError, collect_runs, corner_header, corner_rows, extracted_log, failed, markdown,
                        read_figures, sweep_command, sweep_or_reuse, sweep_parser, write_table)

CONFIG  = "sweeps/gintrig_tlp.toml"
BENCH   = "tlp"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LEVELS  = ["0.1", "0.2", "0.4", "0.6", "0.8", "1.0", "1.25", "1.5",
           "1.75", "2.0", "2.25", "2.5", "2.75", "3.0"]
OUT     = "build/tlp"
PLOT    = "doc/tlp_curve.png"
JOBS    = 3
FIGURES = ["v_qs", "i_qs", "i_after", "v_oxide_max"]

# ----------------------------------------------------------------------------
# Run folders and logs
# ----------------------------------------------------------------------------


def run_folder(out, corner, level):
    # signoff names the folder after the level read as a float (1 becomes
    # 1.0), so every level is written in that form
    return out / "spec" / BENCH / f"{corner}_i_level_{float(level)!r}"


def read_log(path):
    """Quasi-static pad VDD and current, and the release current, of one run."""
    figures = read_figures(path, FIGURES)
    if figures["v_qs"] <= 0 or figures["i_qs"] <= 0:
        raise RunError(f"the quasi-static point in {path} is not positive "
                       f"(v_qs {figures['v_qs']:.4g} V, i_qs {figures['i_qs']:.4g} A)")
    return figures


def read_run(out, corner, level):
    return read_log(extracted_log(run_folder(out, corner, level), f"{corner} at i_level={level}"))


def collect(out):
    """Figures of every run, or the RunError that stopped its reading."""
    return collect_runs(LEVELS, CORNERS, lambda level, corner: read_run(out, corner, level))


# ----------------------------------------------------------------------------
# Table and curves
# ----------------------------------------------------------------------------


def cells(figures):
    """Pad VDD in V, current in A, release current in uA and gate-oxide voltage in V."""
    return (f"{figures['v_qs']:.3f}", f"{figures['i_qs']:.3f}",
            f"{figures['i_after'] * 1e6:.3g}", f"{figures['v_oxide_max']:.3f}")


def table(results, command):
    intro = [f"From the whole macro extracted by Magic, made by `{' '.join(command)}`. "
             f"The open-circuit level is 50 ohm x i_level + 3.3 V. v_qs and i_qs are "
             f"the means from 70 to 90 ns, and i_after is the clamp current 30 us "
             f"after the pulse with 1.98 V through 10 ohm. v_oxide_max is the largest "
             f"voltage across a gate oxide of the clamp over the whole run.", ""]
    header = corner_header("i_level (A)", CORNERS, ["v_qs (V)", "i_qs (A)", "i_after (uA)", "v_oxide_max (V)"])
    rows = corner_rows(LEVELS, CORNERS, results, str, len(FIGURES), cells)
    return markdown(intro, header, rows, [("Failed runs", failed(results))])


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
    plt = pyplot()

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

    save(figure, path)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------


def main():
    parser = sweep_parser("TLP curve and release current over level and corner", OUT)
    parser.add_argument("--plot", default=PLOT, help="PNG path of the curve")
    args = parser.parse_args()

    out = ROOT / args.out
    command = sweep_command(CONFIG, BENCH, CORNERS, "i_level", LEVELS, args.out, JOBS)
    sweep_or_reuse(out, command, args.no_run, timeout=7200)

    results = collect(out)

    # a curve with gaps would pass for a whole one, so it is drawn only from
    # a complete sweep
    if write_table(out, table(results, command), results):
        print(f"error: {args.plot} not drawn", file=sys.stderr)
        return 1

    plot(curves(results), ROOT / args.plot)
    print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
