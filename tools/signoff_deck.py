# ============================================================================
# signoff_deck.py   composed bench decks from signoff sim
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gintrig.toml"
BUILD  = ROOT / "build"

# lines of a signoff sim that ran every deck, whatever its rows made of it
FIGURES_LINE = re.compile(r"^\S+ \S+: \w+=\S+(?:, \w+=\S+)*$")
ROW_LINE     = re.compile(r"^row \S+, (?:met|missed)[ :]")
CLOSING_LINE = re.compile(r"^Not a sign-off\. ")


def fail(message):
    sys.exit(f"error: {message}")


def composed_deck(bench, corner, out=None, config=CONFIG, schematic=False, missed_rows_ok=False):
    """Run one bench at one corner through signoff and return its run folder."""
    return composed_decks(bench, [corner], out, config=config, schematic=schematic,
                          missed_rows_ok=missed_rows_ok)[corner]


def config_name(config):
    """The name that signoff gives a configuration's runs."""
    path = ROOT / config
    if not path.is_file():
        fail(f"no signoff configuration {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle).get("name", path.stem)


def only_missed_rows(output):
    """True when signoff ran every deck and its non-zero exit comes from missed rows alone."""
    lines = [line for line in output.splitlines() if line.strip()]
    if not any(ROW_LINE.match(line) and re.search(r", missed[ :]", line) for line in lines):
        return False
    return all(FIGURES_LINE.match(line) or ROW_LINE.match(line) or CLOSING_LINE.match(line)
               for line in lines)


def composed_decks(bench, corners, out=None, jobs=1, config=CONFIG, schematic=False, missed_rows_ok=False):
    """Run one bench at several corners through signoff and return their run folders."""
    if shutil.which("signoff") is None:
        fail("signoff is not on PATH")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")

    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs)]
    if schematic:
        command.append("--schematic")
    if out is None:
        spec = BUILD / "signoff" / f"{config_name(config)}.sim.{bench}" / "spec"
    else:
        # signoff empties its --out folder first, so only a folder inside
        # build/ is accepted, to avoid wiping sources on a mistyped path.
        out = (ROOT / out).resolve()
        if out == BUILD or BUILD not in out.parents:
            fail(f"signoff output folder {out} is not inside {BUILD}")
        command += ["--out", str(out)]
        spec = out / "spec"

    # --corner judges every row at every corner given, so a row bound to
    # another corner can miss there; a caller that only wants the decks may
    # let such a miss pass, never a failed run
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    if result.returncode != 0 and not (missed_rows_ok and result.returncode == 1 and only_missed_rows(output)):
        fail(f"{' '.join(command)} exited with {result.returncode}\n{output}")

    folders = {}
    for corner in corners:
        folder = spec / bench / corner
        if not (folder / "run.sp").is_file():
            fail(f"signoff left no deck at {folder / 'run.sp'}")
        folders[corner] = folder
    return folders


def edited(netlist, edits, name):
    """The netlist with each (pattern, replacement) edit applied to exactly one line."""
    for pattern, replacement in edits:
        netlist, count = re.subn(pattern, replacement, netlist, flags=re.MULTILINE)
        if count != 1:
            fail(f"variant {name}: '{pattern}' matches {count} lines of the schematic netlist, not one")
    return netlist


def prepare(folder, work, variant, edits):
    """A run folder holding signoff's deck from folder and the variant's edited cells."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(folder / "run.sp", work / "run.sp")
    (work / "cells.spice").write_text(edited((folder / "cells.spice").read_text(), edits, variant))


def spice_environment(folder):
    """Environment of signoff's own ngspice runs for the deck in folder."""
    # Without signoff's start-up file ngspice leaves out ngbehavior=hsa and
    # reads the kit's models differently, which moves pad VDD by tens of mV.
    spice = folder.parents[2] / "spice"
    if not (spice / ".spiceinit").is_file():
        fail(f"signoff left no ngspice start-up file in {spice}")
    return os.environ | {
        "SPICE_USERINIT_DIR": str(spice),
        "PDK":                "sky130A",
        "OMP_NUM_THREADS":    "1",
    }


def read_wrdata(path, signals):
    """Time and signal columns of a wrdata file, which repeats time before every signal."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(value) for value in fields]
        except ValueError:
            fail(f"unparsed line {number} in {path}: {line!r}")
        if len(row) != 2 * signals:
            fail(f"line {number} of {path} holds {len(row)} columns, not {2 * signals}")
        rows.append(row)
    if len(rows) < 10:
        fail(f"{path} holds {len(rows)} samples")

    time = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        fail(f"time runs backwards in {path}")
    return time, [[row[2 * index + 1] for row in rows] for index in range(signals)]
