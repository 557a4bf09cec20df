#!/usr/bin/env python3
# ============================================================================
# r_array.py   metal, via and contact resistance of the BFET array
# ============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Per cut (ohm) and per square (ohm), from the SkyWater SKY130 PDK
# documentation, Parasitic Layout Extraction, section Resistance Values
# (Table - Resistances): LICON contact (ndiff), MCON contact, VIA, VIA2,
# VIA3; Local interconnect, Metal1, Metal2, Metal3.
R_CUT   = {"licon": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}
R_SHEET = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047}

# GDS layer and datatype as Magic writes them for sky130
LAYERS = {
    "diff":  (65, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "m1":    (68, 20),
    "via1":  (68, 44),
    "m2":    (69, 20),
    "via2":  (69, 44),
    "m3":    (70, 20),
    "via3":  (70, 44),
    "m4":    (71, 20),
}
LABELS = [(71, 5), (71, 16), (71, 20)]

# from the diffusion up: each cut layer and the conductor above it
STACK = [("licon", "li"), ("mcon", "m1"), ("via1", "m2"), ("via2", "m3"), ("via3", "m4")]
NETS  = ("VDD", "VSS")


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the layout
# ----------------------------------------------------------------------------

def load_regions(gds, cell_name):
    try:
        import klayout.db as db
    except ImportError as error:
        raise LayoutError("the klayout Python module is missing (python3 -m pip install klayout)") from error

    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}; run make layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read as GDS: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path} holds no cell {cell_name}")

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merged_semantics = name not in R_CUT
        regions[name] = region

    labels = {}
    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * db.Point(shape.text.x, shape.text.y)
                labels.setdefault(shape.text.string, point)
            iterator.next()

    missing = [name for name in NETS if name not in labels]
    if missing:
        raise LayoutError(f"{path} has no metal4 label for {', '.join(missing)}")
    for name in ("diff",) + tuple(R_CUT):
        if regions[name].is_empty():
            raise LayoutError(f"{path} has no {name} shapes in {cell_name}")
    return db, layout, regions, labels


# ----------------------------------------------------------------------------
# Current path of one net
# ----------------------------------------------------------------------------

def current_path(db, regions, label_point):
    """Cuts and conductors that carry the net's current between the diffusion
    and its labelled metal4."""
    # top-down: everything joined to the label
    top = regions["m4"].merged().interacting(db.Region(db.Box(label_point, label_point).enlarged(1, 1)))
    if top.is_empty():
        raise LayoutError(f"the label at {label_point} lies on no metal4")
    joined = {"m4": top}
    conductor = top
    for cut, below in reversed(list(zip(["licon", "mcon", "via1", "via2", "via3"],
                                        ["diff", "li", "m1", "m2", "m3"]))):
        cuts = regions[cut].inside(conductor) if cut != "licon" else regions[cut].interacting(conductor)
        joined[cut] = cuts
        if below == "diff":
            break
        conductor = regions[below].merged().interacting(cuts)
        joined[below] = conductor

    # bottom-up: only what leads down to the device diffusion
    path = {}
    cuts = joined["licon"].inside(regions["diff"])
    for cut, conductor_name in STACK:
        if cut != "licon":
            cuts = joined[cut].inside(path[previous])
        path[cut] = cuts
        if conductor_name == "m4":
            break
        path[conductor_name] = joined[conductor_name].interacting(cuts)
        previous = conductor_name
    return path


# ----------------------------------------------------------------------------
# Distributed resistance of a conductor
# ----------------------------------------------------------------------------

def chain_power(db, polygon, loads, feeds, load_current, sheet, dbu):
    """Power in one conductor that collects load_current at every load cut
    and hands it on at its feed cuts, solved as a line along its long axis."""
    box = polygon.bbox()
    turn = db.Trans(db.Trans.R90) if box.width() > box.height() else db.Trans()
    inverse = turn.inverted()
    turned = polygon.transformed(inverse)
    slabs = [trapezoid.bbox() for trapezoid in turned.decompose_trapezoids(db.Polygon.TD_simple)]

    nodes = {}
    for cut in loads:
        y = cut.bbox().transformed(inverse).center().y
        nodes.setdefault(y, [0.0, False])[0] += load_current
    for cut in feeds:
        y = cut.bbox().transformed(inverse).center().y
        nodes.setdefault(y, [0.0, False])[1] = True
    if not any(feed for _, feed in nodes.values()):
        centre = box.center()
        raise LayoutError(f"the conductor at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um "
                          "has no cut to the level above")

    positions = sorted(nodes)
    conductance = []
    for low, high in zip(positions, positions[1:]):
        middle = (low + high) / 2.0
        width = sum(slab.width() for slab in slabs if slab.bottom <= middle < slab.top)
        if width == 0:
            raise LayoutError(f"a conductor breaks between two of its cuts near "
                              f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um")
        conductance.append(width / (sheet * (high - low)))

    # nodal solution with every feed held at 0 V
    size = len(positions)
    voltage = [0.0] * size
    free = [index for index in range(size) if not nodes[positions[index]][1]]
    if free:
        import numpy
        matrix = numpy.zeros((size, size))
        current = numpy.zeros(size)
        for index, g in enumerate(conductance):
            matrix[index, index] += g
            matrix[index + 1, index + 1] += g
            matrix[index, index + 1] -= g
            matrix[index + 1, index] -= g
        for index in range(size):
            current[index] = -nodes[positions[index]][0]
        solved = numpy.linalg.solve(matrix[numpy.ix_(free, free)], current[free])
        for index, value in zip(free, solved):
            voltage[index] = value
    return sum(g * (voltage[index + 1] - voltage[index]) ** 2 for index, g in enumerate(conductance))


def net_stages(db, path, dbu):
    """Resistance of each stage of one net for 1 A, shared evenly between
    the cuts of each layer."""
    stages = []
    cuts_below = None
    for cut, conductor in STACK:
        count = path[cut].count()
        if count == 0:
            raise LayoutError(f"no {cut} cut on the current path")
        stages.append((cut, count, R_CUT[cut] / count))
        if conductor == "m4":
            break
        load_current = 1.0 / count
        above = STACK[[name for name, _ in STACK].index(cut) + 1][0]
        power = 0.0
        for polygon in path[conductor].each():
            region = db.Region(polygon)
            loads = list(path[cut].inside(region).each())
            feeds = list(path[above].inside(region).each())
            power += chain_power(db, polygon, loads, feeds, load_current, R_SHEET[conductor], dbu)
        stages.append((conductor, path[conductor].count(), power))
    return stages


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def compute(gds, cell):
    # the layout must outlive the regions, which read it lazily
    db, layout, regions, labels = load_regions(gds, cell)
    dbu = layout.dbu
    result = {}
    for net in NETS:
        path = current_path(db, regions, labels[net])
        result[net] = net_stages(db, path, dbu)
    return result


def main():
    parser = argparse.ArgumentParser(description="metal, via and contact resistance of the BFET array")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "gintrig_bfet.gds"))
    parser.add_argument("--cell", default="gintrig_bfet")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every stage")
    args = parser.parse_args()

    try:
        result = compute(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = 0.0
    for net, stages in result.items():
        for name, count, resistance in stages:
            total += resistance
            if args.verbose:
                print(f"{net}.{name} = {resistance:.6g}   ({count})")
    print(f"r_array = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
