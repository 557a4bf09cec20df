#!/usr/bin/env python3
# ============================================================================
# powered_study.py   sizing variants against the powered stress
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from signoff_deck import BUILD, CONFIG, ROOT, fail, prepare, spice_environment
from sweep_runs import NUMBER

OUT     = BUILD / "powered_study"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COSTS   = ["ss_cold", "ff_hot"]
LIMITED = "i_supply_0.05"
JOBS    = 2

FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})")

# ----------------------------------------------------------------------------
# Variants of the leaf netlists
# ----------------------------------------------------------------------------
# Each is one edit of the schematic netlist that signoff composes, so the
# study runs on the schematic and compares variants with its own baseline.

DRIVER_PMOS = r"^(XM1 GATE DET VDD VDD sky130_fd_pr__pfet_01v8)"
KEEPER      = r"^(XM1 GATE VDD VSS VSS sky130_fd_pr__nfet_01v8)"
MIM_LINE    = r"^(XC2 DET VSS sky130_fd_pr__cap_mim_m3_1 .*)$"
EXTRA_MIM   = "XC{n} DET VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1"

VARIANTS = {
    "baseline":       [],
    "pmos_w2000":     [(DRIVER_PMOS + r" l=0.25 w=200 nf=20", r"\1 l=0.25 w=2000 nf=200")],
    "pmos_w100":      [(DRIVER_PMOS + r" l=0.25 w=200 nf=20", r"\1 l=0.25 w=100 nf=10")],
    "pmos_w50":       [(DRIVER_PMOS + r" l=0.25 w=200 nf=20", r"\1 l=0.25 w=50 nf=5")],
    "pmos_l020":      [(DRIVER_PMOS + r" l=0.25", r"\1 l=0.20")],
    "pmos_l018":      [(DRIVER_PMOS + r" l=0.25", r"\1 l=0.18")],
    "pmos_l015":      [(DRIVER_PMOS + r" l=0.25", r"\1 l=0.15")],
    "keeper_l2":      [(KEEPER + r" l=15", r"\1 l=2")],
    "keeper_l6":      [(KEEPER + r" l=15", r"\1 l=6")],
    "keeper_l20":     [(KEEPER + r" l=15", r"\1 l=20")],
    "detector_3pf":   [(MIM_LINE, r"\1\n" + EXTRA_MIM.format(n=3))],
    "detector_4pf":   [(MIM_LINE, r"\1\n" + EXTRA_MIM.format(n=3) + "\n" + EXTRA_MIM.format(n=4))],
    "detector_split": [(r"^XC1 DET VSS", "XC1 n4 VSS")],
}

# bench: the corners it runs at
BENCHES = {
    "powered":   CORNERS,
    "stress_1a": COSTS,
    "step":      COSTS,
    "ramp_fast": COSTS,
    "standby":   COSTS,
}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def composed(bench, corners):
    """Schematic decks of one bench from signoff, the powered limited run included."""
    out = OUT / "composed" / bench
    command = ["signoff", "sim", "build/powered_study/study.toml", bench, "--corner", ",".join(corners),
               "--schematic", "--samples", "0", "--out", str(out), "-j", str(JOBS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    folders = sorted(path for path in (out / "spec" / bench).iterdir() if (path / "run.sp").is_file())
    if len(folders) < len(corners):
        fail(f"signoff left {len(folders)} decks of {bench} in {out}, expected {len(corners)} or more")
    return folders


def run(folder, variant, edits):
    work = OUT / "runs" / variant / folder.parent.name / folder.name
    prepare(folder, work, variant, edits)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=spice_environment(folder),
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small", log):
        return None
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, log.splitlines()) if match}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def value(results, variant, bench, run_name, figure, scale=1.0, digits=3):
    figures = results.get((variant, bench, run_name))
    if figures is None:
        return "failed"
    if figure not in figures:
        fail(f"{variant} {bench} {run_name} printed no {figure}")
    return f"{figures[figure] * scale:.{digits}g}"


def supply_cells(results, variant, suffix):
    """Worst release and brown-out of the powered runs with one supply, over the corners."""
    runs = [results.get((variant, "powered", corner + suffix)) for corner in CORNERS]
    if any(figures is None for figures in runs):
        return ["failed"] * 4
    return [f"{max(figures['i_5us'] for figures in runs) * 1e6:.3g}",
            f"{max(figures['t_release'] for figures in runs) * 1e6:.3g}",
            f"{min(figures['rail_min'] for figures in runs):.3g}",
            f"{max(figures['t_brownout'] for figures in runs) * 1e6:.3g}"]


def table(results, variants):
    supply_header = ["worst i_5us (uA)", "latest fall under 1 mA (us)", "lowest rail (V)",
                     "longest below 1.62 V (us)"]
    header = (["Variant"] + [f"powered peak {corner} (V)" for corner in CORNERS]
              + [f"0.2 A, {name}" for name in supply_header]
              + [f"50 mA, {name}" for name in supply_header]
              + [f"gate_hold {corner}" for corner in COSTS]
              + [f"step i_peak {corner} (uA)" for corner in COSTS]
              + [f"ramp_fast i_2us {corner} (uA)" for corner in COSTS]
              + [f"ramp_fast i_3us {corner} (uA)" for corner in COSTS]
              + [f"standby {corner} (nA)" for corner in COSTS])
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for variant in variants:
        cells = ([variant] + [value(results, variant, "powered", corner, "vdd_peak", digits=4) for corner in CORNERS]
                 + supply_cells(results, variant, "")
                 + supply_cells(results, variant, f"_{LIMITED}")
                 + [value(results, variant, "stress_1a", corner, "gate_hold_min") for corner in COSTS]
                 + [value(results, variant, "step", corner, "i_peak", 1e6) for corner in COSTS]
                 + [value(results, variant, "ramp_fast", corner, "i_2us", 1e6) for corner in COSTS]
                 + [value(results, variant, "ramp_fast", corner, "i_3us", 1e6) for corner in COSTS]
                 + [value(results, variant, "standby", corner, "i_standby", 1e9) for corner in COSTS])
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="sizing variants against the powered stress, on the schematic")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    args = parser.parse_args()
    variants = args.variants.split(",")
    unknown = [name for name in variants if name not in VARIANTS]
    if unknown:
        fail(f"no variant {', '.join(unknown)}; the variants are {', '.join(VARIANTS)}")
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        fail("signoff and ngspice must be on PATH")

    # the powered limited run comes from the row that sets i_supply
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "study.toml").write_text(f'include = "{CONFIG}"\nname = "gintrig_powered_study"\n')

    jobs = [(folder, variant) for bench, corners in BENCHES.items() for folder in composed(bench, corners)
            for variant in variants]
    with ThreadPoolExecutor(JOBS) as pool:
        outcomes = list(pool.map(lambda job: run(job[0], job[1], VARIANTS[job[1]]), jobs))
    results = {(variant, folder.parent.name, folder.name): figures
               for (folder, variant), figures in zip(jobs, outcomes)}

    text = table(results, variants)
    (OUT / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
