# ============================================================================
# signoff_deck.py   composed bench decks from signoff sim
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gintrig.toml"


def fail(message):
    sys.exit(f"error: {message}")


def composed_deck(bench, corner):
    """Run one bench at one corner through signoff and return its run folder."""
    if shutil.which("signoff") is None:
        fail("signoff is not on PATH")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")

    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")

    folder = ROOT / "build" / "signoff" / f"gintrig.sim.{bench}" / "spec" / bench / corner
    deck = folder / "run.sp"
    if not deck.is_file():
        fail(f"signoff left no deck at {deck}")
    return folder
