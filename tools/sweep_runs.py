# ============================================================================
# sweep_runs.py   signoff sweeps over one deck parameter
# ============================================================================

import re
import shutil
import subprocess
import sys

from signoff_deck import ROOT, fail

EXTRACTED = "* gintrig, extracted by Magic"
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE   = re.compile(r"error|fatal|abort|failed|timestep too small", re.IGNORECASE)


class RunError(Exception):
    pass


class RunTimeout(RunError):
    """A run stopped at its time-out, which a table shows as such, never as a figure."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sweep_command(config, bench, corners, parameter, values, out, jobs):
    return ["signoff", "sim", config, bench,
            "--corner", ",".join(corners),
            "--at", f"{parameter}=" + ",".join(values),
            "--samples", "0", "--out", str(out), "-j", str(jobs)]


def run_sweep(out, command, timeout):
    if shutil.which("signoff") is None:
        fail("signoff is not on PATH")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")

    # signoff refuses an --out folder holding files of others, so the log is
    # written only after a run that made the folder its own
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    (out / "signoff.log").write_text(result.stdout + result.stderr)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def read_figures(path, names):
    """The named figures of one run, each printed once, in a log with no trouble."""
    if not path.is_file():
        raise RunError(f"no log {path}")

    figure_line = re.compile(rf"^\s*({'|'.join(names)})\s*=\s*({NUMBER})"
                             rf"(?:\s+(?:at|from|to)\s*=\s*{NUMBER})*\s*$")
    named_line = re.compile(rf"^\s*({'|'.join(names)})\s*=")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = figure_line.match(line)
        if match:
            if match.group(1) in figures:
                raise RunError(f"{match.group(1)} printed twice in {path}")
            figures[match.group(1)] = float(match.group(2))
        elif named_line.match(line):
            raise RunError(f"unparsed figure line in {path}: {line.strip()!r}")
        elif TROUBLE.search(line):
            raise RunError(f"simulation failed in {path}: {line.strip()!r}")

    for name in names:
        if name not in figures:
            raise RunError(f"no {name} figure in {path}")
    return figures


def check_extracted(path):
    """The tables claim the extracted macro, so every run is held to it."""
    if not path.is_file():
        raise RunError(f"no cell netlist {path}")
    if EXTRACTED not in path.read_text(errors="replace"):
        raise RunError(f"gintrig is not the extracted netlist in {path}")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def write_table(out, text, results):
    """Write and print the table, and return 1 when any run failed."""
    (out / "table.md").write_text(text)
    print(text, end="")
    failures = [result for result in results.values() if isinstance(result, RunError)]
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0
