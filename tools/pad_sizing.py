#!/usr/bin/env python3
# ============================================================================
# pad_sizing.py   stripe width and area sweep of the pad diodes
# ============================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from driver_window import read_run, row_limit, run
from r_diode import planned
from signoff_deck import BUILD, ROOT, composed_decks, fail, prepare
from sweep_runs import RunError, RunTimeout, markdown, write_table

CONFIG = "signoff/gintrig.toml"
OUT    = BUILD / "pad_sizing"
JOBS   = 4

# A run takes 10 to 40 s. One that stalls at the lower diode's sidewall
# step (design note 52) is stopped and shown as a time-out.
RUN_TIMEOUT = 240

# limits of the rows that size the diodes (architecture, section 13.2)
PD_LIMIT  = row_limit("pad_pd_1a", "max", CONFIG)
NS_LIMIT  = row_limit("pad_ns_1a", "max", CONFIG)
CAP_LIMIT = row_limit("pad_capacitance", "max", CONFIG)

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# Stripes of one length at three widths, each diode swept alone. The metal
# from the contacts to the pins is an allowance until the cell is drawn, a
# little over what the first drawing gave (0.055 and 0.038 ohm). The drawn
# cell's thinner straps came to 0.100 and 0.077 ohm (design note 50), so
# its counts are confirmed on the extraction, not here.

LENGTH = 40
WIDTHS = [0.45, 0.6, 0.8]
METAL  = 0.06
AREAS  = {
    "upper": [250, 300, 350, 400, 450, 500, 600, 800],
    "lower": [400, 450, 500, 550, 600, 700, 800, 1000],
}

# model, PAD terminal first, and the row that judges each diode
DIODES = {
    "upper": {"model": "sky130_fd_pr__diode_pd2nw_05v5", "pins": "PAD VDD",
              "bench": "pad_pd_1a", "figure": "pad_peak",  "limit": PD_LIMIT},
    "lower": {"model": "sky130_fd_pr__diode_pw2nd_05v5", "pins": "VSS PAD",
              "bench": "pad_ns_1a", "figure": "pad_depth", "limit": NS_LIMIT},
}
ROW_CORNER = "ss_cold"
CAP_BENCH  = "pad_capacitance"
CAP_CORNER = "tt"

PAD_CELL = r"^\.subckt gintrig_pad PAD VDD VSS\b(?s:.*?)^\.ends\b.*$"


def stripes(width, area):
    return max(1, round(area / (width * LENGTH)))


def variant_name(kind, width, count):
    return f"{kind}_w{width:g}_n{count}"


def variants():
    """Each diode's (width, stripe count) once, keyed by name."""
    found = {}
    for kind, areas in AREAS.items():
        for width in WIDTHS:
            for area in areas:
                count = stripes(width, area)
                found[variant_name(kind, width, count)] = {"kind": kind, "width": width, "count": count}
    return found


def pad_cell(kind, width, count):
    """The pad cell holding only the swept diode, one instance a stripe as Magic extracts it."""
    diode = DIODES[kind]
    area = width * LENGTH
    perimeter = 2 * (width + LENGTH)
    lines = [".subckt gintrig_pad PAD VDD VSS"]
    lines += [f"XD{index} {diode['pins']} {diode['model']} area={area:g} perim={perimeter:g} rs_int=0"
              for index in range(1, count + 1)]
    return "\n".join(lines + [".ends"])


def with_resistance(deck, kind, value):
    """The deck with the diode's r_diode set, from a line that must appear exactly once."""
    deck, found = re.subn(rf"^\.param r_diode_{kind} = \S+$", f".param r_diode_{kind} = {value:.6g}",
                          deck, flags=re.MULTILINE)
    if found != 1:
        raise ValueError(f"the deck sets r_diode_{kind} on {found} lines, not one")
    return deck


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compose():
    """signoff's own decks of the three benches, the clamp as the configuration has it."""
    folders = {}
    for bench, corner in [("pad_pd_1a", ROW_CORNER), ("pad_ns_1a", ROW_CORNER), (CAP_BENCH, CAP_CORNER)]:
        # the capacitance row of the cell as it stands can miss, which
        # leaves the deck as good as any
        folders[bench] = composed_decks(bench, [corner], OUT / "compose" / bench, config=CONFIG,
                                        missed_rows_ok=True)[corner]
    return folders


def runs_of(table):
    """(variant, bench) of every run of the sweep."""
    return [(name, bench) for name, variant in table.items()
            for bench in (DIODES[variant["kind"]]["bench"], CAP_BENCH)]


def prepare_run(folders, name, variant, bench):
    kind, width, count = variant["kind"], variant["width"], variant["count"]
    work = OUT / "runs" / name / bench
    prepare(folders[bench], work, name, [(PAD_CELL, pad_cell(kind, width, count))])
    if bench != CAP_BENCH:
        value = planned(kind, width, LENGTH, count, METAL)["total"]
        deck = work / "run.sp"
        try:
            deck.write_text(with_resistance(deck.read_text(), kind, value))
        except ValueError as error:
            fail(f"{name}: {error}")
    return folders[bench], work


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def judged(table, results):
    """Each variant with its sizes, r_diode, row figure, capacitance share and verdict. Where a run
    failed, the figures are None and failed says how."""
    rows = {}
    for name, variant in table.items():
        kind, width, count = variant["kind"], variant["width"], variant["count"]
        diode = DIODES[kind]
        row = results[(name, diode["bench"])]
        share = results[(name, CAP_BENCH)]
        rows[name] = variant | {
            "area":        width * LENGTH * count,
            "perimeter":   2 * (width + LENGTH) * count,
            "r_diode":     planned(kind, width, LENGTH, count, METAL)["total"],
            "figure":      None,
            "capacitance": None,
            "meets":       False,
            "failed":      None,
        }
        errors = [result for result in (row, share) if isinstance(result, RunError)]
        if errors:
            rows[name]["failed"] = "time-out" if any(isinstance(error, RunTimeout) for error in errors) else "failed"
            continue
        rows[name] |= {"figure": row[diode["figure"]], "capacitance": share["c_pad_pf"],
                       "meets": row[diode["figure"]] <= diode["limit"]}
    return rows


def best_pair(rows):
    """The upper and lower variants that meet their rows with the least capacitance between them, or
    None for a diode that no variant serves."""
    best = {}
    for kind in DIODES:
        serving = [row for row in rows.values() if row["kind"] == kind and row["meets"]]
        best[kind] = min(serving, key=lambda row: (row["capacitance"], row["area"]), default=None)
    return best


def table_text(table, rows):
    header = ["diode", "stripe w (um)", "stripes", "area (um2)", "perimeter (um)", "r_diode (ohm)",
              f"row figure {ROW_CORNER} (V)", f"capacitance {CAP_CORNER} (pF)", "row"]
    lines = []
    for name in table:
        row = rows[name]
        sizes = [row["kind"], f"{row['width']:g}", str(row["count"]), f"{row['area']:.0f}",
                 f"{row['perimeter']:.0f}", f"{row['r_diode']:.3f}"]
        if row["failed"]:
            lines.append(sizes + [row["failed"]] * 3)
            continue
        lines.append(sizes + [f"{row['figure']:.3f}", f"{row['capacitance']:.3f}",
                              "met" if row["meets"] else "missed"])

    best = best_pair(rows)
    after = [""]
    for kind, row in best.items():
        if row is None:
            after.append(f"No {kind} variant meets {DIODES[kind]['bench']}.")
        else:
            after.append(f"Least capacitance meeting {DIODES[kind]['bench']}: {row['count']} stripes of "
                         f"{row['width']:g} x {LENGTH} um, {row['capacitance']:.3f} pF.")
    if all(best.values()):
        total = sum(row["capacitance"] for row in best.values())
        verdict = "meets" if total <= CAP_LIMIT else "misses"
        after.append(f"Together {total:.3f} pF of junction against the {CAP_LIMIT:g} pF of pad_capacitance, "
                     f"which it {verdict} before wiring.")

    intro = [f"Pad diode sweep: stripes {LENGTH} um long, each diode alone in the cell, "
             f"{ROW_CORNER} for pad_pd_1a ({PD_LIMIT:g} V) and pad_ns_1a ({NS_LIMIT:g} V), "
             f"{CAP_CORNER} for the capacitance, with r_diode planned from the sizes plus {METAL:g} ohm of metal.",
             ""]
    return markdown(intro, header, lines, after=after)


def main():
    parser = argparse.ArgumentParser(description="stripe width and area sweep of the pad diodes")
    parser.add_argument("--no-run", action="store_true", help="read the run folders of an earlier sweep")
    args = parser.parse_args()

    table = variants()
    if not args.no_run:
        folders = compose()
        prepared = [prepare_run(folders, name, table[name], bench) for name, bench in runs_of(table)]
        with ThreadPoolExecutor(JOBS) as pool:
            list(pool.map(lambda pair: run(*pair, timeout=RUN_TIMEOUT), prepared))
    elif not OUT.is_dir():
        fail(f"no sweep folder {OUT}")

    names = {bench: [DIODES[kind]["figure"]] for kind in DIODES for bench in [DIODES[kind]["bench"]]}
    names[CAP_BENCH] = ["c_pad_pf"]
    results = {(name, bench): read_run(OUT / "runs" / name / bench / "run.log", names[bench])
               for name, bench in runs_of(table)}
    return write_table(OUT, table_text(table, judged(table, results)), results)


if __name__ == "__main__":
    sys.exit(main())
