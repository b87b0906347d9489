#!/usr/bin/env python3
"""Largest resistance from each supply pin to the taps of its net, in ohms, from a GDS.

The net's metal is flattened and merged per layer, split into boxes, and each box is cut
into tiles no wider than TILE_UM and no longer than twice their width. A tile is a node at
its centre, two tiles that share an edge are joined by their half-tiles in series, and a
via cut joins the tiles it overlaps below and above in proportion to the overlap. Each box
is also cut across its length at the edges of every via and tap contact, so that a cut
sits on tiles of its own. The pin is the cross-section of its box at the label, across
the box's length. A tap is either a device terminal or a tie contact. The Metal1 of a MOS
or resistor PCell and the plates of a MIM are terminals, each one node of no resistance.
A contact of a ptap1 or ntap1, or of a tie drawn as Activ, pSD and Metal1 outside any
PCell, is a tap on the tie's own Metal1, which stays resistive, and the figure ends on top
of the contact. Note that a bend in a strip one tile wide counts as a whole square, where
it conducts as 0.56 of one, so the figure errs high by that much a bend.
"""

import argparse
import math
import os
import re
import sys

# One thread for the solver: numpy's BLAS would take every core, and each bench gets one.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402
import scipy.sparse as sparse  # noqa: E402
from scipy.sparse import csgraph  # noqa: E402
from scipy.sparse.linalg import splu  # noqa: E402

from kit_rules import RuleError, check_cell, figure, load  # noqa: E402

# name, layer, ohm per square (typical)
METALS = [
    ("Metal1", (8, 0), 0.110),
    ("Metal2", (10, 0), 0.088),
    ("Metal3", (30, 0), 0.088),
    ("Metal4", (50, 0), 0.088),
    ("Metal5", (67, 0), 0.088),
    ("TopMetal1", (126, 0), 0.018),
    ("TopMetal2", (134, 0), 0.011),
]
SHEET = {name: ohm for name, _, ohm in METALS}
PIN_DATATYPE = 25

# name, layer, metal below, metal above, ohm per cut, area of one cut (um2)
CUTS = [
    ("Via1", (19, 0), "Metal1", "Metal2", 9.0, 0.0361),
    ("Via2", (29, 0), "Metal2", "Metal3", 9.0, 0.0361),
    ("Via3", (49, 0), "Metal3", "Metal4", 9.0, 0.0361),
    ("Via4", (66, 0), "Metal4", "Metal5", 9.0, 0.0361),
    ("TopVia1", (125, 0), "Metal5", "TopMetal1", 2.2, 0.1764),
    ("TopVia2", (133, 0), "TopMetal1", "TopMetal2", 1.1, 0.81),
]

CONT = (6, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

# kit PCells by what their metal means to a supply net; any other cell is wiring
TERMINAL_CELLS = {
    "nmos", "pmos", "nmosHV", "pmosHV", "rfnmos", "rfpmos", "rfnmosHV", "rfpmosHV",
    "rppd", "rsil", "rhigh", "npn13G2", "npn13G2L", "npn13G2V", "pnpMPA",
    "dantenna", "dpantenna", "schottky", "SVaricap", "esd",
}
PLATE_CELLS = {"cmim", "rfcmim"}
PLATE_LAYERS = ["Metal5", "TopMetal1"]
TIE_CELLS = {"ptap1", "ntap1"}

TILE_UM = 0.5
BUCKET_UM = 2.0
BATCH = 64


# the kit rules' script reads the GDS the same way, and fails with the same error
SupplyError = RuleError


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def kind_of(cell):
    # A PCell variant read back from GDS is named like nmosHV$3, with or without the kit
    # library loaded, so the suffix is dropped.
    name = re.sub(r"\$\d+$", "", cell.basic_name())
    if name in TERMINAL_CELLS:
        return "terminal", name
    if name in PLATE_CELLS:
        return "plate", name
    if name in TIE_CELLS:
        return "tie", name
    return None, name


class Parts:
    """Device terminals and contacts found below the top cell, in its coordinates."""

    def __init__(self):
        self.terminals = {name: [] for name, _, _ in METALS}   # (polygon, label)
        self.tie_contacts = []                                  # (box, label)
        self.drawn_contacts = db.Region()


def collect(layout, top):
    parts = Parts()
    index = {name: layout.find_layer(*layer) for name, layer, _ in METALS}
    cont = layout.find_layer(*CONT)
    cache = {}

    def inside(cell, layer):
        key = (cell.cell_index(), layer)
        if key not in cache:
            cache[key] = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer)).merged()
        return cache[key]

    def walk(cell, trans):
        if cont is not None:
            parts.drawn_contacts.insert(db.Region(cell.shapes(cont)).transformed(trans))
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            kind, name = kind_of(child)
            for each in instance.cell_inst.each_cplx_trans():
                placed = trans * each
                if kind is None:
                    walk(child, placed)
                    continue
                if kind == "tie":
                    for polygon in inside(child, cont).transformed(placed).each():
                        parts.tie_contacts.append((polygon.bbox(), f"contact of {child.name}"))
                    continue
                layers = ["Metal1"] if kind == "terminal" else PLATE_LAYERS
                for layer in layers:
                    for polygon in inside(child, index[layer]).transformed(placed).each():
                        parts.terminals[layer].append((polygon, f"{layer} of {child.name}"))

    walk(top, db.ICplxTrans())
    return parts


def drawn_ties(layout, top, contacts):
    """Contacts outside the PCells that sit on tie diffusion: P+ outside NWell or N+ in it."""
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    ties = ((activ & psd) - nwell) + ((activ - psd) & nwell)
    on_tie = contacts.inside(ties.merged()).not_interacting(flat(layout, top, GATPOLY))
    return [(polygon.bbox(), "contact of a drawn tie") for polygon in on_tie.each()]


def find_pin(layout, top, net):
    found = []
    for name, (number, _), _ in METALS:
        index = layout.find_layer(number, PIN_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == net:
                found.append((name, shape.text_pos))
    if not found:
        raise SupplyError(f"{net}: no pin label on any metal")
    if len(found) > 1:
        places = ", ".join(f"{layer} ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
                           for layer, point in found)
        raise SupplyError(f"{net}: {len(found)} pin labels ({places})")
    return found[0]


def trace(metals, cuts, layer, point):
    """Every metal polygon connected to the one under POINT on LAYER, per layer."""
    spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    net = {name: db.Region() for name in metals}
    net[layer] = metals[layer].interacting(spot)
    if net[layer].is_empty():
        return None
    sizes = None
    while sizes != [net[name].count() for name in metals]:
        sizes = [net[name].count() for name in metals]
        for name, _, lower, upper, _, _ in CUTS:
            joined = cuts[name].overlapping(net[lower]) + cuts[name].overlapping(net[upper])
            net[lower] = metals[lower].overlapping(joined) + net[lower]
            net[upper] = metals[upper].overlapping(joined) + net[upper]
            net[lower].merge()
            net[upper].merge()
    return net


def boxes_of(region):
    """Rectangles of a merged region; a slanted piece stands in as its bounding box."""
    boxes = []
    slanted = 0
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    for polygon in pieces.each():
        box = polygon.bbox()
        if not polygon.is_box():
            slanted += 1
        if box.width() > 0 and box.height() > 0:
            boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes, slanted


class Grid:
    """Boxes bucketed on a square grid, for overlap queries."""

    def __init__(self, size):
        self.size = size
        self.buckets = {}
        self.boxes = []

    def add(self, box, item):
        self.boxes.append((box, item))
        number = len(self.boxes) - 1
        for key in self.keys(box):
            self.buckets.setdefault(key, []).append(number)

    def keys(self, box):
        x0, y0, x1, y1 = (v // self.size for v in box)
        return [(i, j) for i in range(x0, x1 + 1) for j in range(y0, y1 + 1)]

    def overlaps(self, box):
        """(overlap area, item) for every stored box overlapping BOX by some area."""
        seen = set()
        found = []
        for key in self.keys(box):
            for number in self.buckets.get(key, ()):
                if number in seen:
                    continue
                seen.add(number)
                other, item = self.boxes[number]
                width = min(box[2], other[2]) - max(box[0], other[0])
                height = min(box[3], other[3]) - max(box[1], other[1])
                if width > 0 and height > 0:
                    found.append((width * height, item))
        return found

    def touches(self, point):
        found = []
        for number in self.buckets.get((point[0] // self.size, point[1] // self.size), ()):
            box, item = self.boxes[number]
            if box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]:
                found.append((box, item))
        return found


def tile(box, marks, size):
    """Tiles of BOX: cut across its length at MARKS, then into pieces of at most SIZE wide
    and twice as long."""
    x0, y0, x1, y1 = box
    along_x = x1 - x0 >= y1 - y0
    start, end = (x0, x1) if along_x else (y0, y1)
    low, high = (y0, y1) if along_x else (x0, x1)
    rows = max(1, math.ceil((high - low) / size))
    rows = min(rows, high - low)
    edges = [low + round(k * (high - low) / rows) for k in range(rows + 1)]
    longest = min(2 * (high - low) / rows, size)
    stops = [start] + sorted({m for m in marks if start < m < end}) + [end]
    tiles = []
    for first, last in zip(stops, stops[1:]):
        count = min(max(1, math.ceil((last - first) / longest)), last - first)
        cuts = [first + round(k * (last - first) / count) for k in range(count + 1)]
        for a, b in zip(cuts, cuts[1:]):
            for c, d in zip(edges, edges[1:]):
                tiles.append((a, c, b, d) if along_x else (c, a, d, b))
    return tiles


def shared_edges(first, second):
    """(i, j, length, vertical) for every box i of FIRST whose right or top side lies on
    the left or bottom side of box j of SECOND over some length."""
    pairs = []
    for vertical in (True, False):
        ends = {}
        for j, box in enumerate(second):
            at, low, high = (box[0], box[1], box[3]) if vertical else (box[1], box[0], box[2])
            ends.setdefault(at, []).append((low, high, j))
        starts = {}
        for i, box in enumerate(first):
            at, low, high = (box[2], box[1], box[3]) if vertical else (box[3], box[0], box[2])
            if at in ends:
                starts.setdefault(at, []).append((low, high, i))
        for at, near in starts.items():
            near.sort()
            far = sorted(ends[at])
            k = 0
            for low, high, i in near:
                while k < len(far) and far[k][1] <= low:
                    k += 1
                m = k
                while m < len(far) and far[m][0] < high:
                    length = min(high, far[m][1]) - max(low, far[m][0])
                    if length > 0:
                        pairs.append((i, far[m][2], length, vertical))
                    m += 1
    return pairs


def half(box, vertical):
    """Centre-to-side distance of a box across a vertical or horizontal edge."""
    return (box[2] - box[0]) / 2 if vertical else (box[3] - box[1]) / 2


def on_line(box, line, far_side=False):
    """How long a side of BOX (its right or top one only, if FAR_SIDE) lies on the pin's
    line, which crosses the pin's box."""
    along_x, at, pin_box = line
    if along_x:
        sides, start, end, low, high = (box[0], box[2]), box[1], box[3], pin_box[1], pin_box[3]
    else:
        sides, start, end, low, high = (box[1], box[3]), box[0], box[2], pin_box[0], pin_box[2]
    if at not in (sides[1:] if far_side else sides):
        return 0
    return max(0, min(end, high) - max(start, low))


class Network:
    """Nodes joined by conductances, and nodes shorted together."""

    def __init__(self):
        self.parent = []
        self.first = []
        self.second = []
        self.conductance = []

    def node(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def join(self, a, b, conductance):
        self.first.append(a)
        self.second.append(b)
        self.conductance.append(conductance)

    def root(self, a):
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def short(self, a, b):
        a, b = self.root(a), self.root(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def effective(self, pin, taps):
        """Resistance from PIN to each of TAPS, or None for a tap that no metal reaches."""
        count = len(self.parent)
        roots = np.array([self.root(a) for a in range(count)])
        first = roots[np.array(self.first, dtype=int)]
        second = roots[np.array(self.second, dtype=int)]
        values = np.array(self.conductance, dtype=float)
        keep = first != second
        links = sparse.coo_matrix((values[keep], (first[keep], second[keep])), shape=(count, count)).tocsr()
        links = links + links.T
        _, group = csgraph.connected_components(links, directed=False)
        ground = roots[pin]
        alive = np.flatnonzero((group == group[ground]) & (roots == np.arange(count)) & (np.arange(count) != ground))
        order = np.full(count, -1)
        order[alive] = np.arange(len(alive))
        matrix = (sparse.diags(np.asarray(links.sum(axis=1)).ravel()) - links).tocsr()[alive][:, alive]

        wanted = {}
        for tap in taps:
            node = roots[tap]
            if node != ground and order[node] >= 0:
                wanted.setdefault(node, None)
        found = {ground: 0.0}
        if wanted:
            factor = splu(matrix.tocsc(), permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                          options={"SymmetricMode": True})
            nodes = list(wanted)
            for start in range(0, len(nodes), BATCH):
                chunk = [order[node] for node in nodes[start:start + BATCH]]
                right = np.zeros((len(alive), len(chunk)))
                right[chunk, np.arange(len(chunk))] = 1.0
                solution = factor.solve(right)
                for column, index in enumerate(chunk):
                    found[alive[index]] = float(solution[index, column])
        return [found.get(roots[tap]) for tap in taps]


class Context:
    """What every net of one cell shares: its metal, cuts, terminals and tie contacts."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.metals = {name: flat(layout, top, layer).merged() for name, layer, _ in METALS}
        self.cuts = {name: flat(layout, top, layer).merged() for name, layer, *_ in CUTS}
        self.parts = collect(layout, top)
        self.contacts = {}
        for box, label in self.parts.tie_contacts + drawn_ties(layout, top, self.parts.drawn_contacts):
            self.contacts.setdefault((box.left, box.bottom, box.right, box.top), label)


class Result:
    """Every tap as (ohms, label, (x, y) in um), the worst first."""

    def __init__(self, taps, nodes, slanted):
        self.taps = taps
        self.ohm, self.label, self.where = taps[0]
        self.nodes = nodes
        self.slanted = slanted


def net_terminals(context, net, bucket):
    """{layer: [(polygon, label, centre)]} of the device terminals on the net."""
    terminals = {}
    for name, _, _ in METALS:
        raw = context.parts.terminals[name]
        if not raw:
            continue
        merged = (db.Region([polygon for polygon, _ in raw]).merged() & net[name]).merged()
        if merged.is_empty():
            continue
        owners = Grid(bucket)
        for polygon, label in raw:
            box = polygon.bbox()
            owners.add((box.left, box.bottom, box.right, box.top), label)
        for polygon in merged.each():
            box = polygon.bbox()
            hits = sorted(owners.overlaps((box.left, box.bottom, box.right, box.top)), key=lambda hit: -hit[0])
            label = hits[0][1] if hits else name
            terminals.setdefault(name, []).append((polygon, label, (box.center().x, box.center().y)))
    return terminals


def resistance(layout, top, net_name, context=None):
    """The largest resistance from the net's pin to any of its taps."""
    context = context or Context(layout, top)
    dbu = layout.dbu
    bucket = round(BUCKET_UM / dbu)
    side = round(TILE_UM / dbu)
    pin_layer, pin_point = find_pin(layout, top, net_name)
    point = (pin_point.x, pin_point.y)
    net = trace(context.metals, context.cuts, pin_layer, pin_point)
    if net is None:
        raise SupplyError(f"{net_name}: the pin label at ({point[0] * dbu:.3f}, {point[1] * dbu:.3f}) um"
                          f" lies on no {pin_layer}")
    terminals = net_terminals(context, net, bucket)

    # cuts on the net, a box each, weighted by area
    net_cuts = {}
    for name, _, lower, upper, ohm, area in CUTS:
        joined = context.cuts[name].overlapping(net[lower]).overlapping(net[upper])
        boxes, _ = boxes_of(joined)
        unit = area / dbu / dbu
        net_cuts[name] = [(box, (box[2] - box[0]) * (box[3] - box[1]) / unit / ohm) for box in boxes]

    # tie contacts under the net's Metal1
    under = Grid(bucket)
    for box in boxes_of(net["Metal1"])[0]:
        under.add(box, None)
    tie_taps = [(box, label) for box, label in sorted(context.contacts.items()) if under.overlaps(box)]

    # where boxes are cut across: cut and contact edges
    marks = {name: Grid(bucket) for name in SHEET}
    for name, _, lower, upper, _, _ in CUTS:
        for box, _ in net_cuts[name]:
            marks[lower].add(box, box)
            marks[upper].add(box, box)
    for box, _ in tie_taps:
        marks["Metal1"].add(box, box)

    network = Network()
    grids = {}
    taps = []            # (node, label, centre)
    slanted = 0
    pin = None
    for name, _, _ in METALS:
        if net[name].is_empty():
            continue
        sheet = SHEET[name]
        own = terminals.get(name, [])
        boxes, count = boxes_of(net[name] - db.Region([polygon for polygon, _, _ in own]))
        slanted += count
        grid = grids[name] = Grid(bucket)

        # terminals, one node each
        pieces = []
        owners = []
        for polygon, label, centre in own:
            node = network.node()
            taps.append((node, label, centre))
            for box in boxes_of(db.Region(polygon))[0]:
                pieces.append(box)
                owners.append(node)
                grid.add(box, node)

        # the pin: a terminal under it, or else the cross-section of its box
        line = None
        if name == pin_layer:
            touched = [item for box, item in grid.touches(point)]
            if touched:
                pin = touched[0]
            else:
                holding = sorted(b for b in boxes if b[0] <= point[0] <= b[2] and b[1] <= point[1] <= b[3])
                if not holding:
                    raise SupplyError(f"{net_name}: no metal box holds the pin label")
                box = holding[0]
                along_x = box[2] - box[0] >= box[3] - box[1]
                line = (along_x, point[0] if along_x else point[1], box)

        # tiles
        tiles = []
        for box in boxes:
            along_x = box[2] - box[0] >= box[3] - box[1]
            edges = []
            for _, cut in marks[name].overlaps(box):
                edges += [cut[0], cut[2]] if along_x else [cut[1], cut[3]]
            if line is not None and box == line[2]:
                edges.append(line[1])
            tiles += tile(box, edges, side)
        nodes = [network.node() for _ in tiles]
        for box, node in zip(tiles, nodes):
            grid.add(box, node)

        # neighbours on the layer, except across the pin's line, which joins them itself
        for i, j, length, vertical in shared_edges(tiles, tiles):
            if line is not None and vertical == line[0] and on_line(tiles[i], line, far_side=True):
                continue
            span = half(tiles[i], vertical) + half(tiles[j], vertical)
            network.join(nodes[i], nodes[j], length / span / sheet)
        for i, j, length, vertical in shared_edges(tiles, pieces):
            network.join(nodes[i], owners[j], length / half(tiles[i], vertical) / sheet)
        for j, i, length, vertical in shared_edges(pieces, tiles):
            network.join(owners[j], nodes[i], length / half(tiles[i], vertical) / sheet)

        if line is not None:
            pin = network.node()
            for tile_box, node in zip(tiles, nodes):
                length = on_line(tile_box, line)
                if length:
                    network.join(pin, node, length / half(tile_box, line[0]) / sheet)

    # via cuts: half of each cut's resistance on either side
    for name, _, lower, upper, _, _ in CUTS:
        for box, conductance in net_cuts[name]:
            node = network.node()
            for layer in (lower, upper):
                hits = grids[layer].overlaps(box)
                total = sum(area for area, _ in hits)
                for area, item in hits:
                    network.join(node, item, 2 * conductance * area / total)

    # tie contacts short the tiles they sit on
    for box, label in tie_taps:
        hits = [item for _, item in grids["Metal1"].overlaps(box)]
        if not hits:
            raise SupplyError(f"{net_name}: the {label} at ({box[0] * dbu:.3f}, {box[1] * dbu:.3f}) um"
                              f" lies on no tile of its Metal1")
        for item in hits[1:]:
            network.short(hits[0], item)
        taps.append((hits[0], label, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)))

    if not taps:
        raise SupplyError(f"{net_name}: no device terminal or tie contact on the net")
    values = network.effective(pin, [node for node, _, _ in taps])
    lost = [(label, centre) for (_, label, centre), value in zip(taps, values) if value is None]
    if lost:
        label, centre = lost[0]
        raise SupplyError(f"{net_name}: {len(lost)} taps reached by no metal, such as {label}"
                          f" at ({centre[0] * dbu:.3f}, {centre[1] * dbu:.3f}) um")
    every = sorted(((value, label, (centre[0] * dbu, centre[1] * dbu))
                    for (_, label, centre), value in zip(taps, values)), key=lambda tap: (-tap[0], tap[2]))
    return Result(every, len(network.parent), slanted)


def main(argv):
    parser = argparse.ArgumentParser(description="Largest pin-to-tap resistance of supply nets.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--nets", nargs="+", default=["VDDA", "VSS"])
    parser.add_argument("--netlist", help="extracted netlist that must hold the cell")
    args = parser.parse_args(argv[1:])
    try:
        layout, cell = load(args.gds, args.cell)
        if args.netlist:
            check_cell(args.netlist, cell)
        context = Context(layout, cell)
        results = [(net, resistance(layout, cell, net, context)) for net in args.nets]
    except RuleError as err:
        sys.exit(f"supply_resistance: {err}")
    for net, result in results:
        x, y = result.where
        print(f"{net}_max_ohm = {figure(result.ohm)}")
        print(f"# {net} worst tap: {result.label} at ({x:.3f}, {y:.3f}) um"
              f" ({len(result.taps)} taps, {result.nodes} nodes)")
        if result.slanted:
            print(f"# {net}: {result.slanted} slanted metal pieces were taken as their bounding boxes")


if __name__ == "__main__":
    main(sys.argv)
