#!/usr/bin/env python3
# ============================================================================
# r_diode.py   series resistance of the pad diodes
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import r_array  # noqa: E402
from r_array import LayoutError, where  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Process data
# ----------------------------------------------------------------------------

# Sheet resistance (ohm/sq) and licon resistance per cut (ohm), from the
# extract section of the sky130A Magic technology file, typical-corner
# lines (pwell, nwell, *pdiff/*psd, *ndiff/nsd; pdic/psc and ndic/nsc)
WELL_SHEET = {"nwell": 950.0, "pwell": 4400.0}
DIFF_SHEET = {"p+": 197.0, "n+": 120.0}
LICON      = {"p+": 585.0, "n+": 185.0}

# GDS layer and datatype as Magic writes them for sky130
STRIPE  = (65, 20)
TAP     = (65, 44)
IMPLANT = {"p+": (94, 20), "n+": (93, 44)}

# Geometry of the kit's diode generator with overlapping tap rings (um)
GAP         = 0.34      # stripe edge to tap edge
CUT         = 0.17      # licon cut
CUT_PITCH   = 0.34
ENCLOSURE   = 0.06      # diffusion around a stripe's cuts

# The generator stops each tap contact column short of the crossing tap
# strips by the li enclosure (0.08) plus the li space (0.23), so the
# column is shorter than the strip it sits on.
TAP_SETBACK = 0.31


class Diode:
    def __init__(self, cell, well, stripe, tap, tap_net):
        self.cell = cell
        self.well = well
        self.stripe = stripe
        self.tap = tap
        self.tap_net = tap_net


DIODES = {
    "upper": Diode("gintrig_pad_upper", "nwell", "p+", "n+", "VDD"),
    "lower": Diode("gintrig_pad_lower", "pwell", "n+", "p+", "VSS"),
}
PAD    = "PAD"
NETS   = (PAD, "VDD", "VSS")
LABELS = {"m5": r_array.LABELS["m5"]}
CELL   = "gintrig_pad"


class DiodeResult:
    """Stages of one diode for 1 A: name, count and resistance (ohm)."""

    def __init__(self, kind, stages):
        self.kind = kind
        self.stages = stages

    def stage(self, name):
        for stage_name, _, value in self.stages:
            if stage_name == name:
                return value
        raise KeyError(name)

    @property
    def resistance(self):
        return sum(value for _, _, value in self.stages)


# ----------------------------------------------------------------------------
# Semiconductor
# ----------------------------------------------------------------------------

def well_term(sheet, width, length, gap):
    """Well under one stripe and out to the taps on both sides. The
    junction current spreads evenly under the stripe and leaves at both
    edges (w / 12), then crosses the gap to each side's tap (g / 2)."""
    return sheet / length * (width / 12.0 + gap / 2.0)


def diffusion_term(sheet, width, length, column):
    """Stripe diffusion between its contact column and its two edges."""
    return sheet * (width - column) / (12.0 * length)


def stripe_figures(db, kind, stripes, taps, cuts, dbu):
    """Width, length, gap and contact column (um) of each stripe, each
    turned upright before it is measured."""
    extent = stripes.bbox() + taps.bbox()
    reach = extent.width() + extent.height()
    frames = {}
    measured = []
    for polygon in stripes.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise LayoutError(f"the {kind} diode's stripe at {where(box.center(), dbu)} is not a rectangle")
        turned = box.width() > box.height()
        if turned not in frames:
            turn = db.Trans(db.Trans.R90) if turned else db.Trans()
            frames[turned] = (turn, taps.transformed(turn), stripes.transformed(turn), cuts.transformed(turn))
        turn, frame_taps, frame_stripes, frame_cuts = frames[turned]
        stripe = box.transformed(turn)
        sides = ("top", "bottom") if turned else ("left", "right")

        # nearest tap on each long side
        gaps = []
        for side, sign in zip(sides, (-1, 1)):
            if sign < 0:
                search = db.Box(stripe.left - reach, stripe.bottom, stripe.left, stripe.top)
            else:
                search = db.Box(stripe.right, stripe.bottom, stripe.right + reach, stripe.top)
            facing = frame_taps & db.Region(search)
            if facing.is_empty():
                raise LayoutError(f"the {kind} diode's stripe at {where(box.center(), dbu)} "
                                  f"has no tap along its {side} side")
            if sign < 0:
                edge = facing.bbox().right
                between = db.Box(edge, stripe.bottom, stripe.left, stripe.top)
                line = db.Box(edge - 1, stripe.bottom, edge, stripe.top)
            else:
                edge = facing.bbox().left
                between = db.Box(stripe.right, stripe.bottom, edge, stripe.top)
                line = db.Box(edge, stripe.bottom, edge + 1, stripe.top)
            if (facing & db.Region(line)).area() != stripe.height():
                raise LayoutError(f"the tap {side} of the {kind} diode's stripe at {where(box.center(), dbu)} "
                                  f"does not run its whole length")
            if not (frame_stripes & db.Region(between)).is_empty():
                raise LayoutError(f"the {kind} diode's stripe at {where(box.center(), dbu)} "
                                  f"has another stripe before the tap on its {side} side")
            gaps.append(between.width() * dbu)

        contacted = frame_cuts.inside(db.Region(stripe))
        if contacted.is_empty():
            raise LayoutError(f"the {kind} diode's stripe at {where(box.center(), dbu)} has no licon on {PAD}")

        # Unequal gaps are two paths in parallel, which the harmonic mean
        # gives in the g / 2 form.
        left, right = gaps
        gap = 2.0 * left * right / (left + right) if left + right > 0 else 0.0
        measured.append((stripe.width() * dbu, stripe.height() * dbu, gap, contacted.bbox().width() * dbu))
    return measured


def semiconductor(db, kind, stripes, taps, cuts, dbu):
    diode = DIODES[kind]
    conductance = 0.0
    for width, length, gap, column in stripe_figures(db, kind, stripes, taps, cuts, dbu):
        conductance += 1.0 / (well_term(WELL_SHEET[diode.well], width, length, gap)
                              + diffusion_term(DIFF_SHEET[diode.stripe], width, length, column))
    return 1.0 / conductance


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

def load(gds, cell_name):
    db, layout, cell, path = r_array.open_layout(gds, cell_name, "layout-pad")
    regions = {}
    for name, layer in r_array.LAYERS.items():
        if name == "diff":
            continue
        region = r_array.cell_shapes(db, layout, cell, layer)
        region.merged_semantics = name not in r_array.R_CUT
        regions[name] = region
    labels = r_array.find_labels(db, layout, cell, NETS, path, LABELS)

    called = set(cell.called_cells())
    for kind, diode in DIODES.items():
        subcell = layout.cell(diode.cell)
        if subcell is None or subcell.cell_index() not in called:
            raise LayoutError(f"{path} has no subcell {diode.cell} under {cell_name}")

        stripes = r_array.cell_shapes(db, layout, cell, STRIPE, subcell).merged()
        if stripes.is_empty():
            raise LayoutError(f"{path} has no diffusion ({STRIPE[0]}/{STRIPE[1]}) shapes in {diode.cell}")
        implant = r_array.cell_shapes(db, layout, cell, IMPLANT[diode.stripe])
        outside = stripes - implant
        if not outside.is_empty():
            layer, datatype = IMPLANT[diode.stripe]
            raise LayoutError(f"the {kind} diode's diffusion at {where(outside.bbox().center(), layout.dbu)} "
                              f"lies outside the {diode.stripe} implant ({layer}/{datatype})")

        # The upper diode's cell also holds the p+ guard ring, which is no
        # tap of its n-well, so taps are told apart by their implant.
        taps = r_array.cell_shapes(db, layout, cell, TAP, subcell) \
            & r_array.cell_shapes(db, layout, cell, IMPLANT[diode.tap])
        if taps.is_empty():
            layer, datatype = IMPLANT[diode.tap]
            raise LayoutError(f"{path} has no {diode.tap} taps ({TAP[0]}/{TAP[1]} under {layer}/{datatype}) "
                              f"in {diode.cell}")
        regions[f"{kind}.stripes"] = stripes
        regions[f"{kind}.taps"] = taps
    return db, layout, regions, labels


def diode_stages(db, regions, labels, kind, dbu):
    diode = DIODES[kind]
    stages = []
    sides = ((PAD, "stripes", diode.stripe), (diode.tap_net, "taps", diode.tap))
    paths = {}
    for net, part, implant in sides:
        top, points = labels[net]
        bottom = f"{kind}.{part}"
        path = r_array.current_path(db, regions, net, top, points, dbu, bottom, f"the {kind} diode's {part}")
        paths[part] = path
        result = r_array.net_stages(db, path, top, dbu, licon=LICON[implant])
        stages += [(f"{net}.{name}", count, value) for name, count, value in result.stages]

    # the two sides must not meet in any conductor
    for name in paths["stripes"]:
        if name in r_array.R_CUT or name not in paths["taps"]:
            continue
        shared = paths["stripes"][name] & paths["taps"][name]
        if not shared.is_empty():
            raise LayoutError(f"{PAD} and {diode.tap_net} share {r_array.TITLES[name]} at "
                              f"{where(shared.bbox().center(), dbu)}")

    # every tap piece must be on the tap net, or it collects nothing
    taps = regions[f"{kind}.taps"]
    for polygon in taps.each():
        if paths["taps"]["licon"].inside(db.Region(polygon)).is_empty():
            raise LayoutError(f"the {kind} diode's tap at {where(polygon.bbox().center(), dbu)} "
                              f"has no licon on {diode.tap_net}")

    stripes = regions[f"{kind}.stripes"]
    value = semiconductor(db, kind, stripes, taps, paths["stripes"]["licon"], dbu)
    return DiodeResult(kind, [("semiconductor", stripes.count(), value)] + stages)


def compute(gds, cell=CELL):
    # the layout must outlive the regions, which read it lazily
    db, layout, regions, labels = load(gds, cell)
    return {kind: diode_stages(db, regions, labels, kind, layout.dbu) for kind in DIODES}


# ----------------------------------------------------------------------------
# Estimate from planned sizes
# ----------------------------------------------------------------------------

def fitting_cuts(length):
    """Licon cuts in a row of the given length (um)."""
    return max(math.floor((length + CUT_PITCH - CUT) / CUT_PITCH + 1e-9), 0)


def planned(kind, width, length, stripes, metal=0.0):
    """r_diode parts (ohm) of a diode drawn by the kit's generator with
    stripes of the given width and length (um), before it is drawn. The
    metal term comes from the caller."""
    if kind not in DIODES:
        raise ValueError(f"no diode kind {kind}; it is upper or lower")
    if width <= 0 or length <= 0 or stripes < 1:
        raise ValueError(f"{kind} diode sizes must be positive (w {width}, l {length}, {stripes} stripes)")
    diode = DIODES[kind]
    columns = fitting_cuts(width - 2 * ENCLOSURE)
    if columns < 1:
        raise ValueError(f"a {width} um stripe holds no licon column")
    column = columns * CUT_PITCH - (CUT_PITCH - CUT)

    # stripe contacts, then one tap strip each side of every stripe and
    # a tap strip across each stripe's ends
    stripe_cuts = stripes * columns * fitting_cuts(length - 2 * ENCLOSURE)
    tap_cuts = (stripes + 1) * fitting_cuts(length + 2 * GAP - 2 * TAP_SETBACK) \
        + 2 * stripes * fitting_cuts(width + 2 * GAP - 2 * TAP_SETBACK)

    parts = {
        "well":         well_term(WELL_SHEET[diode.well], width, length, GAP) / stripes,
        "diffusion":    diffusion_term(DIFF_SHEET[diode.stripe], width, length, column) / stripes,
        "stripe_licon": LICON[diode.stripe] / stripe_cuts,
        "tap_licon":    LICON[diode.tap] / tap_cuts,
        "metal":        metal,
    }
    parts["total"] = sum(parts.values())
    return parts


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="series resistance of each pad diode from the drawn cell")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout_pad" / "gintrig_pad.gds"))
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("-v", "--verbose", action="store_true", help="print every stage")
    args = parser.parse_args()

    try:
        result = compute(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.verbose:
        for kind, diode_result in result.items():
            for name, count, value in diode_result.stages:
                unit = " stripes" if name == "semiconductor" else ""
                print(f"{kind}.{name} = {value:.6g}   ({count}{unit})")
    for kind, diode_result in result.items():
        print(f"r_diode_{kind} = {diode_result.resistance:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
