#!/usr/bin/env python3
# ============================================================================
# r_array.py   metal, via and contact resistance of the BFET array
# ============================================================================

import argparse
import os
import sys
from collections import deque
from pathlib import Path

# The plate solves are many small dense blocks, which run no faster on
# several BLAS threads and would only crowd the other jobs on the machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

try:
    import numpy
except ImportError:
    numpy = None

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Process data
# ----------------------------------------------------------------------------

# Per cut (ohm) and per square (ohm), from the SkyWater SKY130 PDK
# documentation, Parasitic Layout Extraction, section Resistance Values
# (Table - Resistances): LICON contact (ndiff), MCON contact, VIA, VIA2,
# VIA3, VIA4; Local interconnect, Metal1 to Metal5. The extract section of
# the kit's $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech holds the same
# values.
R_CUT   = {"licon": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
R_SHEET = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}

# Conductor thickness (um), from the same documentation, Criteria &
# Assumptions, section Process Stack Diagram, and the height lines of
# sky130A.tech
THICKNESS = {"li": 0.10, "m1": 0.36, "m2": 0.36, "m3": 0.845, "m4": 0.845, "m5": 1.26}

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
    "via4":  (71, 44),
    "m5":    (72, 20),
}
LABELS = {
    "m5": [(72, 5), (72, 16), (72, 20)],
    "m4": [(71, 5), (71, 16), (71, 20)],
}
TITLES = {
    "diff": "diffusion", "licon": "licon", "li": "li", "mcon": "mcon",
    "m1": "metal1", "via1": "via1", "m2": "metal2", "via2": "via2",
    "m3": "metal3", "via3": "via3", "m4": "metal4", "via4": "via4", "m5": "metal5",
}

# from the diffusion up: each cut layer and the conductor above it
STACK  = [("licon", "li"), ("mcon", "m1"), ("via1", "m2"), ("via2", "m3"), ("via3", "m4"), ("via4", "m5")]
PLATES = ("m4", "m5")
NETS   = ("VDD", "VSS")
DEVICE = "gintrig_bfet"

# The block solve of a plate needs memory for the cells along it times the
# square of the cells across, so a plate wider than GRID_ACROSS cells takes
# a coarser grid.
CLAMP_CURRENT = 2.0     # A
GRID_PITCH    = 0.1     # um
GRID_ACROSS   = 100     # cells


class LayoutError(Exception):
    pass


class Solution:
    """One conductor piece for 1 A through its net: power, the current of
    each feed cut, and the worst current per um of drawn width."""

    def __init__(self, power, feed_currents, sheet_current):
        self.power = power
        self.feed_currents = feed_currents
        self.sheet_current = sheet_current


class NetResult:
    def __init__(self, top, stages, sheet_current, cut_current):
        self.top = top
        self.stages = stages
        self.sheet_current = sheet_current
        self.cut_current = cut_current

    @property
    def resistance(self):
        return sum(value for _, _, value in self.stages)


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# ----------------------------------------------------------------------------
# Reading the layout
# ----------------------------------------------------------------------------

def open_layout(gds, cell_name, target="layout"):
    try:
        import klayout.db as db
    except ImportError as error:
        raise LayoutError("the klayout Python module is missing (python3 -m pip install klayout)") from error
    if numpy is None:
        raise LayoutError("NumPy is missing (python3 -m pip install numpy)")

    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}; run make {target}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read as GDS: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path} holds no cell {cell_name}")
    return db, layout, cell, path


def cell_shapes(db, layout, cell, layer, only=None):
    """Shapes of one GDS layer under cell, in its coordinates. With only
    given, just the shapes of that subcell and the cells it calls."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    iterator = cell.begin_shapes_rec(index)
    if only is not None and only.cell_index() != cell.cell_index():
        iterator.unselect_all_cells()
        iterator.select_cells([only.cell_index()] + list(only.called_cells()))
    return db.Region(iterator)


def find_labels(db, layout, cell, nets, path, tops=LABELS):
    """net name -> top conductor and label points, the first of tops that
    carries a label of the net winning"""
    labels = {}
    for top, purposes in tops.items():
        for layer, datatype in purposes:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            iterator = cell.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text() and shape.text.string in nets:
                    point = iterator.trans() * db.Point(shape.text.x, shape.text.y)
                    found = labels.setdefault(shape.text.string, (top, []))
                    if found[0] == top and point not in found[1]:
                        found[1].append(point)
                iterator.next()

    missing = [name for name in nets if name not in labels]
    if missing:
        layers = " or ".join(TITLES[top] for top in tops)
        raise LayoutError(f"{path} has no {layers} label for {', '.join(missing)} in {cell.name}")
    return labels


def load_regions(gds, cell_name, device=DEVICE):
    db, layout, cell, path = open_layout(gds, cell_name)

    # The driver and keeper also sit on VDD and VSS in the macro, so only
    # the diffusion of the BFET cell counts when the layout holds that cell.
    device_cell = layout.cell(device)
    regions = {}
    for name, layer in LAYERS.items():
        region = cell_shapes(db, layout, cell, layer, device_cell if name == "diff" else None)
        region.merged_semantics = name not in R_CUT
        regions[name] = region

    labels = find_labels(db, layout, cell, NETS, path)
    if regions["diff"].is_empty():
        owner = device if device_cell is not None else cell_name
        raise LayoutError(f"{path} has no diffusion (65/20) shapes in {owner}")
    return db, layout, regions, labels


# ----------------------------------------------------------------------------
# Current path of one net
# ----------------------------------------------------------------------------

def current_path(db, regions, net, top, points, dbu, bottom="diff", bottom_title="the device diffusion"):
    """Cuts and conductors that carry the net's current between the region
    named bottom and its labelled top metal."""
    levels = STACK[:[conductor for _, conductor in STACK].index(top) + 1]

    # label to top metal
    conductors = regions[top].merged()
    for point in points:
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        if conductors.interacting(probe).is_empty():
            raise LayoutError(f"the {net} label at {where(point, dbu)} lies on no {TITLES[top]}")
    probes = db.Region([db.Box(point, point).enlarged(1, 1) for point in points])
    conductor = conductors.interacting(probes)
    first_cut = levels[-1][0]
    below_top = levels[-2][1]
    for polygon in conductor.each():
        if regions[first_cut].inside(db.Region(polygon)).is_empty():
            raise LayoutError(f"the {net} {TITLES[top]} at {where(polygon.bbox().center(), dbu)} "
                              f"has no {first_cut} down to {TITLES[below_top]}")

    # top-down: everything joined to the label
    joined = {top: conductor}
    for position in reversed(range(len(levels))):
        cut, above = levels[position]
        below = levels[position - 1][1] if position else None
        if cut == "licon":
            cuts = regions[cut].interacting(conductor)
        else:
            cuts = regions[cut].inside(conductor)
        cuts.merged_semantics = False
        if cuts.is_empty():
            if regions[cut].is_empty():
                layer, datatype = LAYERS[cut]
                raise LayoutError(f"the layout has no {cut} ({layer}/{datatype}) shapes, "
                                  f"so {net} ends at {TITLES[above]}")
            title = TITLES[below] if below else TITLES["diff"]
            raise LayoutError(f"no {cut} joins the {net} {TITLES[above]} to {title}")
        joined[cut] = cuts
        if below is None:
            break
        conductor = regions[below].merged().interacting(cuts)
        joined[below] = conductor

    # bottom-up: only what leads down to the bottom region
    path = {}
    previous = None
    for cut, conductor_name in levels:
        if cut == "licon":
            cuts = joined[cut].inside(regions[bottom])
        else:
            cuts = joined[cut].inside(path[previous])
        cuts.merged_semantics = False
        if cuts.is_empty():
            raise LayoutError(f"no {cut} of {net} leads down to {bottom_title}")
        path[cut] = cuts
        path[conductor_name] = joined[conductor_name].interacting(cuts)
        previous = conductor_name
    return path


# ----------------------------------------------------------------------------
# Line conductors
# ----------------------------------------------------------------------------

def line_solution(db, polygon, loads, feeds, load_current, sheet, feed_resistance, dbu):
    """Conductor solved as a line along its long axis. Each cut below draws
    load_current, and each cut above leads through feed_resistance to the
    level above, taken at 0 V."""
    box = polygon.bbox()
    turn = db.Trans(db.Trans.R90) if box.width() > box.height() else db.Trans()
    inverse = turn.inverted()
    turned = polygon.transformed(inverse)
    slabs = [trapezoid.bbox() for trapezoid in turned.decompose_trapezoids(db.Polygon.TD_simple)]

    # node position -> [load current, feed cut indexes]
    nodes = {}
    for cut in loads:
        y = cut.bbox().transformed(inverse).center().y
        nodes.setdefault(y, [0.0, []])[0] += load_current
    for index, cut in enumerate(feeds):
        y = cut.bbox().transformed(inverse).center().y
        nodes.setdefault(y, [0.0, []])[1].append(index)
    if not any(feed for _, feed in nodes.values()):
        raise LayoutError(f"the conductor at {where(box.center(), dbu)} has no cut to the level above")

    # branches between neighbouring nodes
    positions = sorted(nodes)
    conductance = []
    narrowest = []
    for low, high in zip(positions, positions[1:]):
        breaks = sorted({low, high} | {edge for slab in slabs for edge in (slab.bottom, slab.top)
                                       if low < edge < high})
        squares = 0.0
        least = None
        for start, end in zip(breaks, breaks[1:]):
            middle = (start + end) / 2.0
            width = sum(slab.width() for slab in slabs if slab.bottom <= middle < slab.top)
            if width == 0:
                raise LayoutError(f"a conductor breaks between two of its cuts near {where(box.center(), dbu)}")
            squares += (end - start) / width
            least = width if least is None else min(least, width)
        conductance.append(1.0 / (sheet * squares))
        narrowest.append(least)

    # nodal solution
    size = len(positions)
    matrix = numpy.zeros((size, size))
    for index, g in enumerate(conductance):
        matrix[index, index] += g
        matrix[index + 1, index + 1] += g
        matrix[index, index + 1] -= g
        matrix[index + 1, index] -= g
    for index, position in enumerate(positions):
        matrix[index, index] += len(nodes[position][1]) / feed_resistance
    current = numpy.array([-nodes[position][0] for position in positions])
    voltage = numpy.linalg.solve(matrix, current)

    branch = [g * (voltage[index + 1] - voltage[index]) for index, g in enumerate(conductance)]
    power = sum(g * (voltage[index + 1] - voltage[index]) ** 2 for index, g in enumerate(conductance))
    sheet_current = max((abs(flow) / (width * dbu) for flow, width in zip(branch, narrowest)), default=0.0)

    feed_currents = [0.0] * len(feeds)
    for index, position in enumerate(positions):
        for cut in nodes[position][1]:
            feed_currents[cut] = -voltage[index] / feed_resistance
    return Solution(float(power), [float(value) for value in feed_currents], float(sheet_current))


# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------

def ceiling(numerator, denominator):
    return -(-numerator // denominator)


def connected(active):
    """True when the active cells form one piece."""
    columns, rows = active.shape
    cells = numpy.argwhere(active)
    seen = numpy.zeros_like(active)
    seen[tuple(cells[0])] = True
    queue = deque([tuple(cells[0])])
    reached = 1
    while queue:
        x, y = queue.popleft()
        for column, row in ((x - 1, y), (x + 1, y), (x, y - 1), (x, y + 1)):
            if 0 <= column < columns and 0 <= row < rows and active[column, row] and not seen[column, row]:
                seen[column, row] = True
                reached += 1
                queue.append((column, row))
    return reached == len(cells)


def solve_grid(free, between, within, ground, injection):
    """Node voltages of a grid by block elimination along the first axis.
    Cells that are not free are held at 0 V, and ground is each cell's
    conductance to 0 V."""
    blocks, size = free.shape
    coupling_between = between * (free[:-1] & free[1:])
    coupling_within = within * (free[:, :-1] & free[:, 1:])
    diagonal = numpy.zeros((blocks, size))
    diagonal[:-1] += between
    diagonal[1:] += between
    diagonal[:, :-1] += within
    diagonal[:, 1:] += within
    diagonal += ground
    diagonal = numpy.where(free, diagonal, 1.0)
    right = numpy.where(free, injection, 0.0)

    steps = numpy.arange(size - 1)
    factors = []
    reduced = []
    for block in range(blocks):
        matrix = numpy.diag(diagonal[block])
        matrix[steps, steps + 1] = -coupling_within[block]
        matrix[steps + 1, steps] = -coupling_within[block]
        vector = right[block].copy()
        if block > 0:
            coupling = coupling_between[block - 1]
            matrix += coupling[:, None] * factors[-1]
            vector += coupling * reduced[-1]
        if block < blocks - 1:
            solved = numpy.linalg.solve(matrix, numpy.column_stack([-numpy.diag(coupling_between[block]), vector]))
            factors.append(solved[:, :-1])
            reduced.append(solved[:, -1])
        else:
            reduced.append(numpy.linalg.solve(matrix, vector))

    voltage = numpy.zeros((blocks, size))
    voltage[-1] = reduced[-1]
    for block in range(blocks - 2, -1, -1):
        voltage[block] = reduced[block] - factors[block] @ voltage[block + 1]
    return voltage


def worst_run(currents, edges, pitch):
    """Largest mean current per um across the runs of neighbouring edges
    along each grid line, which is the current over the drawn width there."""
    worst = 0.0
    for line_currents, line_edges in zip(numpy.abs(currents), edges):
        padded = numpy.concatenate(([False], line_edges, [False]))
        changes = numpy.flatnonzero(padded[1:] != padded[:-1])
        if len(changes) == 0:
            continue
        starts, ends = changes[0::2], changes[1::2]
        total = numpy.concatenate(([0.0], numpy.cumsum(line_currents)))
        worst = max(worst, float(((total[ends] - total[starts]) / (ends - starts)).max()) / pitch)
    return worst


def plate_solution(db, polygon, loads, feeds, load_current, sheet, feed_resistance, dbu):
    """Conductor solved on a square grid. Each cut below draws load_current,
    and each cut above leads through feed_resistance to 0 V, shared by the
    cells under it. With feeds None the bus feeds every cell alike."""
    box = polygon.bbox()
    if not polygon.is_rectilinear():
        raise LayoutError(f"the plate at {where(box.center(), dbu)} is not rectilinear")
    pitch = max(round(GRID_PITCH / dbu), ceiling(min(box.width(), box.height()), GRID_ACROSS))
    columns = ceiling(box.width(), pitch)
    rows = ceiling(box.height(), pitch)

    # cells whose centres lie in [low, high)
    def span(low, high, origin, count):
        first = ceiling(2 * (low - origin) - pitch, 2 * pitch)
        last = ceiling(2 * (high - origin) - pitch, 2 * pitch)
        return max(first, 0), min(last, count)

    active = numpy.zeros((columns, rows), dtype=bool)
    for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_simple):
        part = trapezoid.bbox()
        x0, x1 = span(part.left, part.right, box.left, columns)
        y0, y1 = span(part.bottom, part.top, box.bottom, rows)
        active[x0:x1, y0:y1] = True
    if not active.any() or not connected(active):
        raise LayoutError(f"the plate at {where(box.center(), dbu)} falls apart on a "
                          f"{pitch * dbu:.3f} um grid")

    # A cut smaller than a cell takes the cell under its centre.
    def cells_of(cut):
        part = cut.bbox()
        x0, x1 = span(part.left, part.right, box.left, columns)
        y0, y1 = span(part.bottom, part.top, box.bottom, rows)
        picked = numpy.argwhere(active[x0:x1, y0:y1]) + (x0, y0)
        if len(picked) == 0:
            centre = part.center()
            x = min(max((centre.x - box.left) // pitch, 0), columns - 1)
            y = min(max((centre.y - box.bottom) // pitch, 0), rows - 1)
            if not active[x, y]:
                raise LayoutError(f"the cut at {where(centre, dbu)} falls off the grid of its plate")
            picked = numpy.array([[x, y]])
        return picked[:, 0], picked[:, 1]

    injection = numpy.zeros((columns, rows))
    for cut in loads:
        xs, ys = cells_of(cut)
        numpy.subtract.at(injection, (xs, ys), load_current / len(xs))

    free = active.copy()
    ground = numpy.zeros((columns, rows))
    feed_cells = []
    if feeds is None:
        # The chip's bus is taken to land evenly on the whole metal5 plate,
        # so every cell of it takes the same share of the current. One cell
        # is held at 0 V as the reference.
        injection[active] += load_current * len(loads) / active.sum()
        free[tuple(numpy.argwhere(active)[0])] = False
    else:
        if not feeds:
            raise LayoutError(f"the conductor at {where(box.center(), dbu)} has no cut to the level above")
        for cut in feeds:
            xs, ys = cells_of(cut)
            numpy.add.at(ground, (xs, ys), 1.0 / (feed_resistance * len(xs)))
            feed_cells.append((xs, ys, 1.0 / (feed_resistance * len(xs))))

    between = (active[:-1] & active[1:]) / sheet
    within = (active[:, :-1] & active[:, 1:]) / sheet
    if rows <= columns:
        voltage = solve_grid(free, between, within, ground, injection)
    else:
        voltage = solve_grid(free.T, within.T, between.T, ground.T, injection.T).T

    flow_between = between * (voltage[:-1] - voltage[1:])
    flow_within = within * (voltage[:, :-1] - voltage[:, 1:])
    power = float((flow_between * (voltage[:-1] - voltage[1:])).sum()
                  + (flow_within * (voltage[:, :-1] - voltage[:, 1:])).sum())

    feed_currents = [float(-(voltage[xs, ys] * g).sum()) for xs, ys, g in feed_cells]

    pitch_um = pitch * dbu
    sheet_current = max(worst_run(flow_between, active[:-1] & active[1:], pitch_um),
                        worst_run(flow_within.T, (active[:, :-1] & active[:, 1:]).T, pitch_um))
    return Solution(power, feed_currents, sheet_current)


# ----------------------------------------------------------------------------
# Stages of one net
# ----------------------------------------------------------------------------

def net_stages(db, path, top, dbu, licon=R_CUT["licon"]):
    """Resistance of each stage of one net for 1 A, with its worst currents.
    A cut stage takes its cuts as sharing the current evenly, while the
    worst current per cut comes from the solution of the conductor below.
    licon is the resistance of one licon cut, which depends on the implant
    under it."""
    levels = STACK[:[conductor for _, conductor in STACK].index(top) + 1]
    stages = []
    sheet_current = {}
    cut_current = {}
    for position, (cut, conductor) in enumerate(levels):
        count = path[cut].count()
        stages.append((cut, count, (licon if cut == "licon" else R_CUT[cut]) / count))
        if cut == "licon":
            cut_current[cut] = 1.0 / count

        # A metal4 top is the BFET's own port rail, which is left out as it
        # always has been for the BFET alone. The bus lands on metal5 only.
        if conductor == top and top != "m5":
            break

        above = levels[position + 1][0] if conductor != top else None
        solve = plate_solution if conductor in PLATES else line_solution
        power = 0.0
        worst = 0.0
        for polygon in path[conductor].each():
            region = db.Region(polygon)
            loads = list(path[cut].inside(region).each())
            feeds = None if above is None else list(path[above].inside(region).each())
            solution = solve(db, polygon, loads, feeds, 1.0 / count, R_SHEET[conductor], R_CUT.get(above), dbu)
            power += solution.power
            worst = max(worst, solution.sheet_current)
            if above is not None:
                cut_current[above] = max([cut_current.get(above, 0.0)] + solution.feed_currents)
        stages.append((conductor, path[conductor].count(), power))
        sheet_current[conductor] = worst
    return NetResult(top, stages, sheet_current, cut_current)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def compute(gds, cell, device=DEVICE):
    # the layout must outlive the regions, which read it lazily
    db, layout, regions, labels = load_regions(gds, cell, device)
    dbu = layout.dbu
    result = {}
    for net in NETS:
        top, points = labels[net]
        path = current_path(db, regions, net, top, points, dbu)
        result[net] = net_stages(db, path, top, dbu)
    return result


def worst_figures(result, current):
    """Worst current density (A/cm2) of each conductor and worst current per
    cut (A) of each cut layer at the given clamp current, with the net."""
    density = {}
    per_cut = {}
    for cut, conductor in STACK:
        for net, net_result in result.items():
            if cut in net_result.cut_current:
                value = net_result.cut_current[cut] * current
                if cut not in per_cut or value > per_cut[cut][0]:
                    per_cut[cut] = (value, net)
            if conductor in net_result.sheet_current:
                value = net_result.sheet_current[conductor] * current / THICKNESS[conductor] * 1e8
                if conductor not in density or value > density[conductor][0]:
                    density[conductor] = (value, net)
    return density, per_cut


def main():
    parser = argparse.ArgumentParser(description="metal, via and contact resistance of the BFET array")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "gintrig.gds"))
    parser.add_argument("--cell", default="gintrig")
    parser.add_argument("--device", default=DEVICE,
                        help="cell whose diffusion is the array, when the layout holds it")
    parser.add_argument("--current", type=float, default=CLAMP_CURRENT,
                        help="clamp current for the densities (A)")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every stage")
    args = parser.parse_args()

    try:
        result = compute(args.gds, args.cell, args.device)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.verbose:
        for net, net_result in result.items():
            for name, count, resistance in net_result.stages:
                print(f"{net}.{name} = {resistance:.6g}   ({count})")
    for net, net_result in result.items():
        print(f"r_array_{net.lower()} = {net_result.resistance:.6g}")
    print(f"r_array = {sum(net_result.resistance for net_result in result.values()):.6g}")

    density, per_cut = worst_figures(result, args.current)
    print(f"i_clamp = {args.current:g} A")
    for conductor, (value, net) in density.items():
        print(f"j_max.{conductor} = {value:.4g} A/cm2   ({net})")
    for cut, (value, net) in per_cut.items():
        print(f"i_max.{cut} = {value:.4g} A   ({net})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
