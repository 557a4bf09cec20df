#!/usr/bin/env python3
# ============================================================================
# bench_cputime.py   CPU time of each bench at one corner
# ============================================================================

import argparse
import os
import subprocess
import sys
import tomllib

from signoff_deck import CONFIG, ROOT, composed_deck, fail, spice_environment


def cpu_seconds(folder):
    """CPU time of one ngspice run of the composed deck, model loading included."""
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=spice_environment(folder),
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        fail(f"ngspice failed on {folder / 'run.sp'}")
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="CPU time of each bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration, default {CONFIG}")
    parser.add_argument("--bench", action="append", help="time only this bench (repeatable)")
    args = parser.parse_args()

    print(f"| Bench | CPU time at {args.corner} (s) |")
    print("|---|---|")
    benches = tomllib.loads((ROOT / args.config).read_text()).get("bench", [])
    if not benches:
        fail(f"{args.config} names no bench")
    if args.bench:
        unknown = sorted(set(args.bench) - {bench["name"] for bench in benches})
        if unknown:
            fail(f"{args.config} has no bench {', '.join(unknown)}")
        benches = [bench for bench in benches if bench["name"] in args.bench]
    for bench in benches:
        name = bench["name"]
        if "command" in bench:
            print(f"| {name} | timed by its own command, no composed deck |")
            continue
        if "deck" not in bench:
            fail(f"bench {name} in {args.config} has neither a deck nor a command")
        # a row bound to another corner, or one out of reach, may miss
        # here; the deck is timed all the same
        folder = composed_deck(name, args.corner, config=args.config, missed_rows_ok=True)
        print(f"| {name} | {cpu_seconds(folder):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
