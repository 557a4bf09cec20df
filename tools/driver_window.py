#!/usr/bin/env python3
# ============================================================================
# driver_window.py   driver, BFET and detector studies of Gintrig5v
# ============================================================================

import argparse
import json
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from plotting import pyplot, save
from signoff_deck import BUILD, ROOT, composed_decks, fail, prepare, spice_environment
from sweep_runs import RunError, RunTimeout, markdown, read_figures, write_table

CONFIG  = "signoff/gintrig5v.toml"
JOBS    = 2
TIMEOUT = 600
FINGER  = 20
STOPPED = "time-out:"


def row_limit(name, bound, config=CONFIG):
    """The min or max of a row of a configuration (the 5 V one by default), so that a study judges as
    the sign-off does."""
    path = ROOT / config
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"{config} can't be read: {error}")
    if bound not in rows.get(name, {}):
        fail(f"{config} has no {bound} on a row {name}")
    return rows[name][bound]


# limits of the rows that bound the driver (architecture, section 13.1)
HOLD      = row_limit("gate5v_hold", "min")
RELEASE   = row_limit("release5v_2us", "max")
TAIL      = row_limit("hbm5v_4kv_residual", "max")
HBM_PEAK  = row_limit("hbm5v_4kv", "max")
STEP      = row_limit("step5v_peak", "max")
STANDBY   = {"tt": row_limit("standby5v_tt", "max"), "ff_hot": row_limit("standby5v_ff_hot", "max")}

# ----------------------------------------------------------------------------
# Variants of the leaf netlists
# ----------------------------------------------------------------------------
# Each edit rewrites the device lines of the schematic netlist that signoff
# composes, and must match exactly once. Sizes that stay at the schematic's
# are written back unchanged, so every variant also checks its baseline.

DRIVER_PMOS = r"^(XM1 GATE DET VDD VDD sky130_fd_pr__pfet_g5v0d10v5) l=0\.5 w=200 nf=10 "
DRIVER_NMOS = r"^(XM2 GATE DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5) l=1\.5 w=0\.42 nf=1 "
RESISTOR    = r"^(XR{index} \S+ \S+ VSS sky130_fd_pr__res_high_po_1p41) l=53\.07 "
SEGMENTS    = 8
SEGMENT     = 53.07

# The BFET is one instance a finger, so a width is a count of 20 um
# instances. The edit matches the whole array as one block, exactly
# BFET_COUNT alike instances with no further one after them, and writes each
# instance back with the first one's model and parameters.
BFET_COUNT  = 200
BFET_ARRAY  = (r"^XM1 VDD GATE VSS VSS (sky130_fd_pr__nfet_g5v0d10v5) l=0\.5 w=20 nf=1 (.*)\n"
               rf"(?:XM\d+ VDD GATE VSS VSS \1 l=0\.5 w=20 nf=1 \2\n){{{BFET_COUNT - 1}}}"
               r"(?!XM\d+ VDD GATE VSS VSS )")

# NMOS sizes as width and length in um
FIRST_NMOS = (1, 0.5)
WEAK_NMOS  = (0.42, 8)
WIDE_NMOS  = (2, 0.5)

PMOS_WIDTHS      = [20, 30, 50, 100, 200, 500, 1000, 1500, 2000, 3000]
WEAK_NMOS_WIDTHS = [35, 100, 350]
BFET_WIDTHS      = [2000, 2200, 2600, 3000, 3500, 4000, 5000]
RESISTOR_SCALES  = [0.65, 0.72, 0.8, 1, 1.02, 1.04, 1.06, 1.08, 1.1, 1.12, 1.15, 1.2]

# The HBM tail bounds the NMOS from above and the release from below; 4 kV
# sets the upper bound (design review, R35).
TAIL_NMOS = [(0.42, 1), (0.42, 1.5), (0.42, 2), (0.42, 2.7), (0.42, 3), (0.55, 1), (0.7, 1), FIRST_NMOS]
TAIL_PMOS = 200


def fingers(width):
    """Finger count that keeps each finger near 20 um."""
    return max(1, round(width / FINGER))


def pmos_edit(width):
    return (DRIVER_PMOS, rf"\1 l=0.5 w={width:g} nf={fingers(width)} ")


def nmos_edit(size):
    width, length = size
    return (DRIVER_NMOS, rf"\1 l={length:g} w={width:g} nf=1 ")


def bfet_edits(total):
    count = fingers(total)
    lines = "".join(rf"XM{index} VDD GATE VSS VSS \1 l=0.5 w={total / count:g} nf=1 \2\n"
                    for index in range(1, count + 1))
    return [(BFET_ARRAY, lines)]


def resistor_edits(scale):
    return [(RESISTOR.format(index=index), rf"\1 l={SEGMENT * scale:.4g} ")
            for index in range(1, SEGMENTS + 1)]


def nmos_name(size):
    width, length = size
    return f"nmos_w{width:g}_l{length:g}"


def driver_variant(pmos, nmos):
    return {"pmos": pmos, "nmos": nmos, "edits": [pmos_edit(pmos), nmos_edit(nmos)]}


DRIVER_VARIANTS = (
    {f"pmos_w{width}": driver_variant(width, FIRST_NMOS) for width in PMOS_WIDTHS}
    | {f"pmos_w{width}_nmos_weak": driver_variant(width, WEAK_NMOS) for width in WEAK_NMOS_WIDTHS}
    | {"pmos_w200_nmos_w2": driver_variant(200, WIDE_NMOS)}
    | {nmos_name(size): driver_variant(TAIL_PMOS, size) for size in TAIL_NMOS}
)

BFET_VARIANTS = {f"bfet_w{total}": {"bfet": total, "edits": bfet_edits(total)} for total in BFET_WIDTHS}

DETECTOR_VARIANTS = {f"resistor_x{scale:g}": {"scale": scale, "edits": resistor_edits(scale)}
                     for scale in RESISTOR_SCALES}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------


def places(value):
    return f"{value:.3f}"


def amount(value):
    """Three significant digits, without an exponent above 1000."""
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


# header, bench, corner, figure, scale to the printed unit, format
DRIVER_COLUMNS = [
    ("hold ss_cold",              "stress_1a", "ss_cold", "gate_hold_min", 1,   places),
    ("hold ss_hot",               "stress_1a", "ss_hot",  "gate_hold_min", 1,   places),
    ("1 A pad peak ss_hot (V)",   "stress_1a", "ss_hot",  "vdd_peak",      1,   places),
    ("i_2us ff_hot (uA)",         "ramp_fast", "ff_hot",  "i_2us",         1e6, amount),
    ("i_3us ff_hot (uA)",         "ramp_fast", "ff_hot",  "i_3us",         1e6, amount),
    ("step i_peak ff_hot (uA)",   "step",      "ff_hot",  "i_peak",        1e6, amount),
    ("step i_peak ss_cold (uA)",  "step",      "ss_cold", "i_peak",        1e6, amount),
    ("standby tt (nA)",           "standby",   "tt",      "i_standby",     1e9, amount),
    ("standby ff_hot (nA)",       "standby",   "ff_hot",  "i_standby",     1e9, amount),
    ("4 kV residual tt (V)",      "hbm_4kv",   "tt",      "vdd_residual",  1,   places),
    ("4 kV residual ss_cold (V)", "hbm_4kv",   "ss_cold", "vdd_residual",  1,   places),
    ("4 kV residual ss_hot (V)",  "hbm_4kv",   "ss_hot",  "vdd_residual",  1,   places),
    ("4 kV residual ff_hot (V)",  "hbm_4kv",   "ff_hot",  "vdd_residual",  1,   places),
    ("2 kV residual ss_cold (V)", "hbm_2kv",   "ss_cold", "vdd_residual",  1,   places),
    ("4 kV pad peak ss_hot (V)",  "hbm_4kv",   "ss_hot",  "vdd_peak",      1,   places),
]

# (bench, corner, figure, least, most) that an NMOS inside the window meets
NMOS_BOUNDS = [
    ("stress_1a", "ss_cold", "gate_hold_min", HOLD, None),
    ("stress_1a", "ss_hot",  "gate_hold_min", HOLD, None),
    ("ramp_fast", "ff_hot",  "i_2us",         None, RELEASE),
    ("step",      "ff_hot",  "i_peak",        None, STEP),
    ("step",      "ss_cold", "i_peak",        None, STEP),
    ("standby",   "tt",      "i_standby",     None, STANDBY["tt"]),
    ("standby",   "ff_hot",  "i_standby",     None, STANDBY["ff_hot"]),
    ("hbm_4kv",   "tt",      "vdd_residual",  None, TAIL),
    ("hbm_4kv",   "ss_cold", "vdd_residual",  None, TAIL),
    ("hbm_4kv",   "ss_hot",  "vdd_residual",  None, TAIL),
    ("hbm_4kv",   "ff_hot",  "vdd_residual",  None, TAIL),
    ("hbm_2kv",   "ss_cold", "vdd_residual",  None, TAIL),
    ("hbm_4kv",   "ss_hot",  "vdd_peak",      None, HBM_PEAK),
]

BFET_COLUMNS = [
    ("1 A clamp_peak ss_hot (V)", "stress_1a", "ss_hot",  "clamp_peak",    1,   places),
    ("1 A vdd_peak ss_hot (V)",   "stress_1a", "ss_hot",  "vdd_peak",      1,   places),
    ("1 A hold ss_hot",           "stress_1a", "ss_hot",  "gate_hold_min", 1,   places),
    ("2 A vdd_peak ss_hot (V)",   "stress_2a", "ss_hot",  "vdd_peak",      1,   places),
    ("standby ff_hot (nA)",       "standby",   "ff_hot",  "i_standby",     1e9, amount),
]


DETECTOR_COLUMNS = [
    ("t_det_63 ss_cold (ns)",     "block_detector", "ss_cold", "t_det_63",  1,   places),
    ("t_det_63 tt (ns)",          "block_detector", "tt",      "t_det_63",  1,   places),
    ("t_det_63 ff_hot (ns)",      "block_detector", "ff_hot",  "t_det_63",  1,   places),
    ("hold ss_cold",              "stress_1a",      "ss_cold", "gate_hold_min", 1, places),
    ("i_2us ff_hot (uA)",         "ramp_fast",      "ff_hot",  "i_2us",     1e6, amount),
]


def driver_sizes(variant):
    width, length = variant["nmos"]
    return [f"{variant['pmos']:g}", str(fingers(variant["pmos"])), f"{width:g} / {length:g}"]


def bfet_sizes(variant):
    count = fingers(variant["bfet"])
    return [f"{variant['bfet']:g}", f"{count} x {variant['bfet'] / count:g}"]


def detector_sizes(variant):
    return [f"{variant['scale']:g}", f"{SEGMENT * variant['scale']:.4g}"]


STUDIES = {
    "driver": {
        "out":      "driver_window",
        "variants": DRIVER_VARIANTS,
        "columns":  DRIVER_COLUMNS,
        "sizes":    (["PMOS W (um)", "PMOS nf", "NMOS W / L (um)"], driver_sizes),
        "about":    "Driver variants of Gintrig5v on the schematic, the other leaves as drawn there.",
    },
    "bfet": {
        "out":      "bfet_width",
        "variants": BFET_VARIANTS,
        "columns":  BFET_COLUMNS,
        "sizes":    (["BFET W (um)", "instances x W (um)"], bfet_sizes),
        "about":    "BFET widths of Gintrig5v on the schematic, the other leaves as drawn there.",
    },
    "detector": {
        "out":      "detector_window",
        "variants": DETECTOR_VARIANTS,
        "columns":  DETECTOR_COLUMNS,
        "sizes":    (["resistor scale", "segment L (um)"], detector_sizes),
        "about":    "Detector resistor lengths of Gintrig5v on the schematic, the other leaves as drawn there.",
    },
}


def bench_runs(columns):
    """Corners and figures of each bench that the columns read."""
    runs = {}
    for _, bench, corner, figure, _, _ in columns:
        corners, figures = runs.setdefault(bench, ([], []))
        if corner not in corners:
            corners.append(corner)
        if figure not in figures:
            figures.append(figure)
    return runs


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def run(folder, work, timeout=TIMEOUT):
    """Run one prepared deck and leave its log, marked where ngspice failed or was stopped."""
    log = work / "run.log"
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=spice_environment(folder),
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as stopped:
        partial = stopped.stdout or ""
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        log.write_text(f"{STOPPED} ngspice stopped after {timeout} s\n{partial}")
        return

    text = result.stdout + result.stderr
    if result.returncode != 0:
        text += f"\nfailed: ngspice exited with {result.returncode}\n"
    log.write_text(text)


def read_run(log, names):
    """Figures of one run, or the RunError that its log holds."""
    if log.is_file():
        first = log.read_text(errors="replace").partition("\n")[0]
        if first.startswith(STOPPED):
            shown = log.relative_to(ROOT) if ROOT in log.parents else log
            return RunTimeout(f"{shown}: {first}")
    try:
        return read_figures(log, names)
    except RunError as error:
        return error


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def cell(results, variant, column):
    _, bench, corner, figure, scale, form = column
    result = results.get((variant, bench, corner))
    if result is None:
        fail(f"no run of {variant} {bench} at {corner}")
    if isinstance(result, RunTimeout):
        return "time-out"
    if isinstance(result, RunError):
        return "failed"
    if figure not in result:
        fail(f"{variant} {bench} at {corner} printed no {figure}")
    return form(result[figure] * scale)


def window(results):
    """PMOS widths at the first-cut NMOS that hold at both corners and release by 2 us."""
    inside, unjudged = [], []
    for name, variant in DRIVER_VARIANTS.items():
        if variant["nmos"] != FIRST_NMOS:
            continue
        needed = [results.get((name, "stress_1a", "ss_cold")), results.get((name, "stress_1a", "ss_hot")),
                  results.get((name, "ramp_fast", "ff_hot"))]
        if any(result is None for result in needed):
            continue
        if any(isinstance(result, RunError) for result in needed):
            unjudged.append(variant["pmos"])
            continue
        cold, hot, ramp = needed
        if min(cold["gate_hold_min"], hot["gate_hold_min"]) >= HOLD and ramp["i_2us"] < RELEASE:
            inside.append(variant["pmos"])
    return inside, unjudged


def meets(result, figure, least, most):
    value = result[figure]
    return (least is None or value >= least) and (most is None or value < most)


def nmos_window(results):
    """NMOS sizes at the 200 um PMOS that meet every bound, and those that a failed run left unjudged."""
    inside, unjudged = [], []
    for size in TAIL_NMOS:
        name = nmos_name(size)
        needed = [(results.get((name, bench, corner)), figure, least, most)
                  for bench, corner, figure, least, most in NMOS_BOUNDS]
        if any(result is None for result, _, _, _ in needed):
            continue
        if any(isinstance(result, RunError) for result, _, _, _ in needed):
            unjudged.append(size)
            continue
        missing = [figure for result, figure, _, _ in needed if figure not in result]
        if missing:
            fail(f"{name} printed no {', '.join(missing)}")
        if all(meets(result, figure, least, most) for result, figure, least, most in needed):
            inside.append(size)
    return inside, unjudged


def longest_release(results):
    """Longest resistor scale that releases by 2 us at ff_hot with every shorter one, and its t_det_63 there."""
    longest = None
    for scale in sorted(RESISTOR_SCALES):
        name = f"resistor_x{scale:g}"
        ramp = results.get((name, "ramp_fast", "ff_hot"))
        block = results.get((name, "block_detector", "ff_hot"))
        if ramp is None or block is None:
            continue
        if isinstance(ramp, RunError) or isinstance(block, RunError):
            break
        if "i_2us" not in ramp or "t_det_63" not in block:
            fail(f"{name} printed no i_2us or t_det_63 at ff_hot")
        if ramp["i_2us"] >= RELEASE:
            break
        longest = (scale, block["t_det_63"])
    return longest


def sizes_text(sizes):
    return ", ".join(f"{width:g} / {length:g}" for width, length in sizes)


def table(study, results, variants):
    settings = STUDIES[study]
    size_header, sizes = settings["sizes"]
    columns = settings["columns"]
    intro = [f"{settings['about']} Decks from `signoff sim {CONFIG} --schematic`, with a "
             f"{TIMEOUT // 60} min time-out on each run. A run stopped there gives no figure.", ""]
    header = ["Variant"] + size_header + [column[0] for column in columns]
    rows = [[name] + sizes(settings["variants"][name]) + [cell(results, name, column) for column in columns]
            for name in variants]

    closing = []
    if study == "driver":
        inside, unjudged = window(results)
        listed = ", ".join(f"{width:g}" for width in inside) or "none"
        closing = ["", f"Window at the first-cut NMOS, every hold at least {HOLD} and i_2us at ff_hot "
                       f"under {RELEASE * 1e3:g} mA: PMOS W {listed} um."]
        if unjudged:
            closing.append(f"Not judged, a run failed: PMOS W {', '.join(f'{width:g}' for width in unjudged)} um.")
        if any(nmos_name(size) in variants for size in TAIL_NMOS):
            inside, unjudged = nmos_window(results)
            closing.append(f"Window at the {TAIL_PMOS} um PMOS, every hold at least {HOLD}, i_2us at ff_hot "
                           f"under {RELEASE * 1e3:g} mA, every residual under {TAIL:g} V, the 4 kV peak "
                           f"under {HBM_PEAK:g} V, and step and standby within their rows: NMOS W / L "
                           f"{sizes_text(inside) or 'none'} um.")
            if unjudged:
                closing.append(f"Not judged, a run failed: NMOS W / L {sizes_text(unjudged)} um.")
    if study == "detector":
        longest = longest_release(results)
        closing = ["", "Longest resistor releasing under "
                       f"{RELEASE * 1e3:g} mA at 2 us at ff_hot, with every shorter one: "
                       + ("none." if longest is None else
                          f"scale {longest[0]:g}, t_det_63 {longest[1]:.1f} ns at ff_hot.")]

    timeouts = [result for result in results.values() if isinstance(result, RunTimeout)]
    failures = [result for result in results.values()
                if isinstance(result, RunError) and not isinstance(result, RunTimeout)]
    return markdown(intro, header, rows, [("Runs stopped at the time-out", timeouts), ("Failed runs", failures)],
                    after=closing)


def stored(results):
    """Figures of every run for the plot, with a failed or stopped run named as such."""
    runs = {}
    for (variant, bench, corner), result in results.items():
        if isinstance(result, RunTimeout):
            entry = {"time-out": str(result)}
        elif isinstance(result, RunError):
            entry = {"failed": str(result)}
        else:
            entry = result
        runs.setdefault(variant, {})[f"{bench} {corner}"] = entry
    return runs


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------


def release_points(runs, variants):
    """PMOS width and release currents at 2 and 3 us at ff_hot, for each variant given."""
    points = []
    for name in variants:
        entry = runs.get(name, {}).get("ramp_fast ff_hot")
        if entry is None:
            fail(f"the driver study holds no ramp_fast run of {name} at ff_hot")
        for figure in ("i_2us", "i_3us"):
            if figure not in entry:
                reason = entry.get("time-out") or entry.get("failed") or "not printed"
                fail(f"no {figure} for {name} at ff_hot: {reason}")
            if entry[figure] <= 0:
                fail(f"{figure} of {name} at ff_hot is {entry[figure]:.3g} A, which a log axis can't show")
        points.append((DRIVER_VARIANTS[name]["pmos"], entry["i_2us"], entry["i_3us"]))
    return points


def plot(figures_path, path):
    if not figures_path.is_file():
        fail(f"no driver study figures {figures_path}; run make driver-window first")
    runs = json.loads(figures_path.read_text())
    first = release_points(runs, [name for name, variant in DRIVER_VARIANTS.items()
                                  if variant["nmos"] == FIRST_NMOS])
    weak = release_points(runs, [name for name, variant in DRIVER_VARIANTS.items()
                                 if variant["nmos"] == WEAK_NMOS])

    plt = pyplot()

    figure, axes = plt.subplots(figsize=(5.6, 4.2), dpi=100)
    # colour by time after the ramp, line and marker fill by NMOS
    for points, style, fill, nmos in ((first, "-", "full", "NMOS 1 / 0.5 um"),
                                      (weak, "--", "none", "NMOS 0.42 / 8 um")):
        widths, at_2us, at_3us = zip(*points)
        axes.loglog(widths, [value * 1e3 for value in at_2us], "o" + style, color="tab:blue", markersize=4,
                    fillstyle=fill, label=f"i_2us, {nmos}")
        axes.loglog(widths, [value * 1e3 for value in at_3us], "s" + style, color="tab:orange", markersize=4,
                    fillstyle=fill, label=f"i_3us, {nmos}")
    axes.axhline(RELEASE * 1e3, color="black", linewidth=0.8, linestyle=":")
    axes.annotate("1 mA", (300, RELEASE * 1e3), xytext=(0, 3), textcoords="offset points", fontsize=8)
    axes.set_xlabel("driver PMOS width (um)")
    axes.set_ylabel("clamp current (mA)")
    axes.set_title("Gintrig5v release after 0 to 5.5 V in 100 ns, ff_hot")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="center left", fontsize=7)
    figure.tight_layout()

    save(figure, path)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------


def compose_and_run(out, settings, variants):
    # schematic decks from signoff, then every variant's edit up front, so a
    # stale pattern stops the study before any run
    jobs = []
    for bench, (corners, _) in bench_runs(settings["columns"]).items():
        folders = composed_decks(bench, corners, out / "composed" / bench, jobs=JOBS, config=CONFIG,
                                 schematic=True, missed_rows_ok=True)
        for variant in variants:
            for corner in corners:
                work = out / "runs" / variant / bench / corner
                prepare(folders[corner], work, variant, settings["variants"][variant]["edits"])
                jobs.append((folders[corner], work))

    with ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(lambda job: run(*job), jobs))


def main():
    parser = argparse.ArgumentParser(description="driver, BFET and detector studies of Gintrig5v, on the schematic")
    parser.add_argument("--study", choices=sorted(STUDIES), default="driver")
    parser.add_argument("--variants", help="variants of the study, with commas between them")
    parser.add_argument("--no-run", action="store_true", help="read the run folders of an earlier study")
    parser.add_argument("--plot", metavar="PNG",
                        help="draw the release currents of the last driver study, and run nothing")
    args = parser.parse_args()

    if args.plot:
        plot(BUILD / STUDIES["driver"]["out"] / "figures.json", ROOT / args.plot)
        print(f"wrote {args.plot}")
        return 0

    settings = STUDIES[args.study]
    variants = args.variants.split(",") if args.variants else list(settings["variants"])
    unknown = [name for name in variants if name not in settings["variants"]]
    if unknown:
        fail(f"no {args.study} variant {', '.join(unknown)}; the variants are {', '.join(settings['variants'])}")

    start = time.monotonic()
    out = BUILD / settings["out"]
    runs = [(variant, bench, corner, names) for bench, (corners, names) in bench_runs(settings["columns"]).items()
            for variant in variants for corner in corners]
    if not args.no_run:
        compose_and_run(out, settings, variants)
    elif not out.is_dir():
        fail(f"no study folder {out}")
    results = {(variant, bench, corner): read_run(out / "runs" / variant / bench / corner / "run.log", names)
               for variant, bench, corner, names in runs}

    (out / "figures.json").write_text(json.dumps(stored(results), indent=1) + "\n")
    status = write_table(out, table(args.study, results, variants), results)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{args.study} study: {len(runs)} runs, CPU {(usage.ru_utime + usage.ru_stime) / 60:.1f} min, "
          f"wall {(time.monotonic() - start) / 60:.1f} min")
    return status


if __name__ == "__main__":
    sys.exit(main())
