#!/usr/bin/env python3
# ============================================================================
# pad_extraction.py   extracted pad cell with rs_int=0 on every diode
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

EXTRACTED = "extracted by Magic"
DIODE     = re.compile(r"^X\S+ \S+ \S+ sky130_fd_pr__diode_(?:pd2nw|pw2nd)_05v5(?: \S+=\S+)+$")


class NetlistError(Exception):
    pass


def with_rs_int(text, source="the netlist"):
    """The extracted netlist with rs_int=0 added to each kit diode line.

    The kit's diode models default to a series resistance of picoohms, which
    stops a stress transient with 'timestep too small', and Magic's netlist
    carries no instance value. The schematic sets rs_int=0 on every stripe,
    so the extraction is given the same.
    """
    lines = text.splitlines()
    if not lines or EXTRACTED not in lines[0]:
        raise NetlistError(f"{source} does not begin as a Magic extraction ('* CELL, {EXTRACTED}')")

    diodes = 0
    out = []
    for number, line in enumerate(lines, start=1):
        if "sky130_fd_pr__diode_" in line:
            if not DIODE.match(line):
                raise NetlistError(f"unparsed diode line {number} in {source}: {line!r}")
            if "rs_int=" in line:
                raise NetlistError(f"line {number} of {source} already sets rs_int: {line!r}")
            line += " rs_int=0"
            diodes += 1
        out.append(line)
    if diodes == 0:
        raise NetlistError(f"{source} holds no pd2nw_05v5 or pw2nd_05v5 diode")
    return "\n".join(out) + "\n", diodes


def main():
    parser = argparse.ArgumentParser(description="extracted pad cell with rs_int=0 on every diode")
    parser.add_argument("--source", default=str(ROOT / "build" / "extracted" / "gintrig_pad.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout_pad" / "gintrig_pad_extracted.spice"))
    args = parser.parse_args()

    source = Path(args.source)
    if not source.is_file():
        print(f"error: no extracted netlist {source}; run signoff extract signoff/gintrig_pad.toml gintrig_pad",
              file=sys.stderr)
        return 1
    try:
        text, diodes = with_rs_int(source.read_text(), str(source))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out} with rs_int=0 on {diodes} diodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
