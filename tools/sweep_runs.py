# ============================================================================
# sweep_runs.py   signoff sweeps over one deck parameter
# ============================================================================

import argparse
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


def sweep_parser(description, out):
    """Arguments of every sweep: its output folder, and a read of an earlier sweep."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=out)
    parser.add_argument("--no-run", action="store_true",
                        help="read the run folders of an earlier sweep")
    return parser


def sweep_or_reuse(out, command, no_run, timeout):
    """Run the sweep, or with no_run read the folders of an earlier one."""
    if not no_run:
        run_sweep(out, command, timeout)
    elif not out.is_dir():
        fail(f"no sweep folder {out}")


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


def extracted_log(folder, where):
    """The log of one run of the extracted macro, or the RunError that stops its reading."""
    if not folder.is_dir():
        raise RunError(f"no run folder {folder} for {where}")
    check_extracted(folder / "cells.spice")
    return folder / "run.log"


def check_extracted(path):
    """The tables claim the extracted macro, so every run is held to it."""
    if not path.is_file():
        raise RunError(f"no cell netlist {path}")
    if EXTRACTED not in path.read_text(errors="replace"):
        raise RunError(f"gintrig is not the extracted netlist in {path}")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def collect_runs(values, corners, read):
    """read(value, corner) of every run, keyed (value, corner), or the RunError that stopped it."""
    results = {}
    for value in values:
        for corner in corners:
            try:
                results[(value, corner)] = read(value, corner)
            except RunError as error:
                results[(value, corner)] = error
    return results


def failed(results):
    return [result for result in results.values() if isinstance(result, RunError)]


def corner_header(first, corners, columns):
    """First column, then each column of the run at every corner."""
    return [first] + [f"{corner} {column}" for corner in corners for column in columns]


def corner_rows(values, corners, results, label, width, cells=tuple):
    """A row a value: its label, then width cells at every corner, 'failed' where the run failed.
    cells turns a run's result into its cells; by default the results are the cells."""
    rows = []
    for value in values:
        row = [label(value)]
        for corner in corners:
            result = results[(value, corner)]
            row += ["failed"] * width if isinstance(result, Exception) else list(cells(result))
        rows.append(row)
    return rows


def markdown(intro, header, rows, lists=(), after=()):
    """A Markdown table between its intro lines and the lines after it, then each
    (title, items) list that has items."""
    lines = list(intro) + ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows] + list(after)
    for title, items in lists:
        if items:
            lines += ["", f"{title}:", ""] + [f"- {item}" for item in items]
    return "\n".join(lines) + "\n"


def write_table(out, text, results):
    """Write and print the table, and return 1 when any run failed."""
    (out / "table.md").write_text(text)
    print(text, end="")
    failures = failed(results)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0
