"""ramp_core drawn with the kit's PCells: transistor rows, capacitor grid, straight wires."""
import argparse
import collections
import os

import klayout.db as db

from draw import (GATE_TRACK, ROW_GAP, STRAP_SPACE, TRACK, Drawing, align, check_placed, draw_cap_row,
                  draw_row, existing, gate_nets, insert, nm, opened, pair, plan_local, plan_trunks, read_block,
                  region, row_width, strap_cuts, strap_drops, strap_stack, um, wire)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


UNIT = 12.86   # 250 fF
PITCH = 15.0   # leaves 0.94 um between bottom plates and 2.4 um between top plates
GRID = 8       # 6 x 6 units and a ring of dummies
GUARD = 1.0       # substrate guard ring width
GUARD_GAP = 1.0   # from the dummies' bottom plates to the guard ring


CS = (1, 1)


def roles():
    """Each unit of the grid: Cs, a unit of Cf or a dummy."""
    spare = {(2, 1), (1, 2), (2, 2)}
    role = {}
    for column in range(GRID):
        for row in range(GRID):
            ring = column in (0, GRID - 1) or row in (0, GRID - 1)
            role[column, row] = "cs" if (column, row) == CS else (
                "dummy" if ring or (column, row) in spare else "cf")
    return role


def draw_cap_array(drawing, devices, x0, y0, exit_x):
    """Cs, the 32 units of Cf and their dummies, then the 1 pF on INT beside them.

    Returns {net: [(x, y)]}, the Metal3 points left of the array where each net leaves."""
    cs = CS
    role = roles()
    count = sum(1 for r in role.values() if r == "cf")
    cf = [d for d in devices if d.startswith("XCAP/XCF")]
    if count != len(cf) or "XCAP/XCS" not in devices:
        raise SystemExit("ramp_core.py: the grid holds %d units of Cf, the schematic %d" % (count, len(cf)))

    def corner(column, row):
        return x0 + column * PITCH, y0 + row * PITCH

    for (column, row), kind in role.items():
        drawing.pcell("cmim", {"w": um(UNIT), "l": um(UNIT)}, *corner(column, row))

    # bridges between neighbours of one kind
    for (column, row), kind in role.items():
        if kind == "cs":
            continue
        x, y = corner(column, row)
        if role.get((column + 1, row)) == kind:
            drawing.box("Metal5", x + UNIT, y + UNIT / 2 - 1.5, x + PITCH, y + UNIT / 2 + 1.5)
            drawing.box("TopMetal1", x + UNIT - 0.5, y + UNIT / 2 - 1.5, x + PITCH + 0.5, y + UNIT / 2 + 1.5)
        if role.get((column, row + 1)) == kind:
            drawing.box("Metal5", x + UNIT / 2 - 1.5, y + UNIT, x + UNIT / 2 + 1.5, y + PITCH)
            drawing.box("TopMetal1", x + UNIT / 2 - 1.5, y + UNIT - 0.5, x + UNIT / 2 + 1.5, y + PITCH + 0.5)

    # dummies' top plates down to their bottom plates, VSS
    for column, row in [(0, 0), (0, GRID - 2), (GRID - 1, 0), (GRID - 1, GRID - 2)]:
        x, y = corner(column, row)
        drawing.stack("Metal5", "TopMetal1", x + UNIT / 2, y + UNIT + (PITCH - UNIT) / 2)

    exits = {}

    # Cs top plate leaves to the left on TopMetal2, over the ring
    x, y = corner(*cs)
    yc = y + UNIT / 2
    drawing.stack("TopMetal1", "TopMetal2", x + 2.0, yc)
    drawing.wire("TopMetal2", exit_x, yc, x + 2.0, yc, width=2.0)
    drawing.stack("Metal3", "TopMetal2", exit_x, yc)
    exits["cs_top"] = [(exit_x, yc)]

    # Cs bottom plate leaves downwards on Metal4, under the ring
    drawing.stack("Metal4", "Metal5", x + UNIT / 2, y + 2.0)
    yb = y0 - 3.0
    drawing.wire("Metal4", x + UNIT / 2, y + 2.0, x + UNIT / 2, yb)
    drawing.wire("Metal4", exit_x, yb, x + UNIT / 2, yb)
    drawing.via("Metal3", exit_x, yb)
    exits["cs_bot"] = [(exit_x, yb)]

    # vg from a unit of Cf, on TopMetal2 like Cs's top plate
    x, y = corner(1, 4)
    yv = y + UNIT / 2
    drawing.stack("TopMetal1", "TopMetal2", x + 2.0, yv)
    drawing.wire("TopMetal2", exit_x, yv, x + 2.0, yv, width=2.0)
    drawing.stack("Metal3", "TopMetal2", exit_x, yv)
    exits["vg"] = [(exit_x, yv)]

    # INT from the bridge between two units of Cf, on Metal4 under the array to the 1 pF
    x, y = corner(1, 3)
    yi = y + UNIT / 2
    xi = x + UNIT + (PITCH - UNIT) / 2
    drawing.stack("Metal4", "Metal5", xi, yi)
    xl, yl = corner(GRID, 3)
    drawing.pcell("cmim", {"w": "25.8u", "l": "25.8u"}, xl + 1.0, yl)
    drawing.box("Metal5", xl - 2.0, yl + 5.0, xl + 1.0, yl + 8.0)   # bottom plate to the ring, VSS
    xt = xl + 1.0 + 25.8 + 2.5
    drawing.box("TopMetal1", xl + 1.0 + 20.0, yi - 0.82, xt + 0.82, yi + 0.82)
    drawing.stack("Metal4", "TopMetal1", xt, yi)
    drawing.wire("Metal4", exit_x, yi, xt, yi)
    drawing.via("Metal3", exit_x, yi)
    exits["INT"] = [(exit_x, yi)]

    # VSS from the ring, between two dummies on the left
    x, y = corner(0, 5)
    ys = y + UNIT + (PITCH - UNIT) / 2
    drawing.stack("Metal4", "Metal5", x + UNIT / 2, ys)
    drawing.wire("Metal4", exit_x, ys, x + UNIT / 2, ys)
    drawing.via("Metal3", exit_x, ys)
    exits["VSS"] = [(exit_x, ys)]

    # substrate guard ring around the grid, tied to VSS where the VSS wire crosses it
    inner = 0.6 + GUARD_GAP
    left, bottom = x0 - inner - GUARD, y0 - inner - GUARD
    right, top = x0 + (GRID - 1) * PITCH + UNIT + inner, y0 + (GRID - 1) * PITCH + UNIT + inner
    sides = [(left, bottom, right + GUARD, bottom + GUARD), (left, top, right + GUARD, top + GUARD),
             (left, bottom, left + GUARD, top + GUARD), (right, bottom, right + GUARD, top + GUARD)]
    for x1, y1, x2, y2 in sides:
        drawing.box("Activ", x1, y1, x2, y2)
        drawing.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        drawing.box("Substrate", x1, y1, x2, y2)
        drawing.box("Metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
        length = max(x2 - x1, y2 - y1) - 2 * GUARD
        count = int(length / 0.4)
        for index in range(count):
            offset = GUARD + (length - (count - 1) * 0.4) / 2 + index * 0.4
            xc, yc = (x1 + offset, (y1 + y2) / 2) if x2 - x1 > y2 - y1 else ((x1 + x2) / 2, y1 + offset)
            drawing.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    drawing.stack("Metal1", "Metal4", left + GUARD / 2, ys)
    return exits


# placement, from the logic edge (bottom) to the switches next to Cs (top)
# Each level shifter, down-shifter and gate is a column of its own devices, one row a
# device kind, so that its inner nets stay within the column (plan_local).
GROUP1 = ["PH1", "PH1E", "PH2", "PH2E", "RST", "T0"]
GROUP2 = ["T1", "T2", "T3", "SLP", "SLPB"]
DOWN = ["1", "1E", "2", "2E"]
# the gates under the shifter that drives them; XG5H takes RST's other output
GATES = {"PH1": ["XG1", "XG1B"], "PH1E": ["XG1E", "XG1EB"], "PH2": ["XG2"], "PH2E": ["XG2E", "XG2EB"],
         "RST": ["XG5S", "XG5SB"], "T0": ["XG5H"]}
# the NOR and NAND gates have two devices of each kind, the inverters one
TWO = {"XG1", "XG1E", "XG2", "XG2E", "XG5S", "XG5H"}


# the phase shifters have no OUT driver
PHASES = {"PH1", "PH1E", "PH2", "PH2E"}
OUT_DRIVER = {"XM9", "XM10"}


def shifter_rows(names, devices):
    """One row a device kind; in each row a column a shifter."""
    return [[["XSW/XLS_%s/%s" % (name, d) for d in row if name not in PHASES or d not in OUT_DRIVER]
             for name in names] for row in devices]


SHIFTER_ROWS = [["XM1", "XM3"], ["XM2", "XM4"], ["XM5", "XM6", "XM13", "XM14", "XM9", "XM11"],
                ["XM7", "XM8", "XM10", "XM12"]]
DOWN_ROWS = [["XM3"], ["XM4"], ["XM1"], ["XM2"]]


def gate_row(kind):
    """The gates' devices of one KIND ("N" or "P"), a column a shifter."""
    return [["XSW/%s/XM%s%s" % (g, kind, s) for g in GATES[name] for s in (("A", "B") if g in TWO else ("",))]
            for name in GROUP1]


BLOCK1 = shifter_rows(GROUP1, SHIFTER_ROWS) + [gate_row("N"), gate_row("P")]
# The down-shifters' PMOS sit in a row of their own: their well is on VDDD.
BLOCK2 = [shifters + [["XSW/XDS%s/%s" % (d, device) for device in down] for d in DOWN]
          for shifters, down in zip(shifter_rows(GROUP2, SHIFTER_ROWS), DOWN_ROWS)]
BLOCK2[-1] = BLOCK2[-1][:len(GROUP2)] + [[] for _ in DOWN]
BLOCK2.append([[] for _ in GROUP2] + [["XSW/XDS%s/XM2" % d] for d in DOWN])
CAPS = ["XSW/XLS_SLP/XC1", "XSW/XLS_SLP/XC2", "XSW/XLS_SLPB/XC1", "XSW/XLS_SLPB/XC2"]



OTA = "XOTA/"
# The dump switches' drains are on VSS in a row on VDDA, so each has room beside it
# for its own way up to the VSS strap.
ISLAND = 2.4
ROWS = [
    ("aligned", BLOCK1),
    ("aligned", BLOCK2),
    ("caps", CAPS),

    # OTA: folding sinks, cascodes and bias
    pair(OTA + "XM10", OTA + "XM11", [(1, "a"), (2, "b"), (2, "a"), (2, "b"), (2, "a"), (2, "b"), (1, "a")],
         OTA + "XM10", "VSS"),
    pair(OTA + "XM8", OTA + "XM9", [(1, "a"), (2, "b"), (2, "a"), (2, "b"), (1, "a")], OTA + "XM8", "VSS")
    + [OTA + d for d in ("XMB2", "XMB4", "XMB3", "XMB5", "XMS2", "XMS3")],

    # OTA: PMOS sources, all 0.5/4 fingers on IOTA
    pair(OTA + "XM4", OTA + "XM5", [(3, "a"), (6, "b"), (6, "a"), (3, "b")], OTA + "XM4", "VDDA"),
    pair(OTA + "XM4", OTA + "XM5", [(3, "b"), (6, "a"), (6, "b"), (3, "a")], OTA + "XM4", "VDDA"),
    pair(OTA + "XM0", OTA + "XM1", [(3, "a"), (6, "b"), (6, "a"), (3, "b")], OTA + "XM0", "VDDA"),
    pair(OTA + "XM0", OTA + "XM1", [(3, "b"), (6, "a"), (6, "b"), (3, "a")], OTA + "XM0", "VDDA"),
    pair(OTA + "XM0", OTA + "XM1", [(3, "a"), (6, "b"), (6, "a"), (3, "b")], OTA + "XM0", "VDDA"),
    pair(OTA + "XM0", OTA + "XM1", [(3, "b"), (6, "a"), (6, "b"), (3, "a")], OTA + "XM0", "VDDA"),

    # OTA: trim sources
    ["dummy:VDDA=XOTA/XT8", OTA + "XT8*4", OTA + "XT3*4", OTA + "XT2*2", OTA + "XT0", "dummy:VDDA=XOTA/XT8"],
    ["dummy:VDDA=XOTA/XT8", OTA + "XT2*2", OTA + "XT3*4", OTA + "XT8*4", OTA + "XT1", "dummy:VDDA=XOTA/XT8"],

    # OTA: cascodes, bias and switches
    pair(OTA + "XM6", OTA + "XM7", [(1, "a"), (2, "b"), (1, "a")], OTA + "XM6", "VDDA")
    + [OTA + d for d in ("XMB6", "XMB7", "XMB1", "XMS0", "XMS1", "XS8", "XS0A", "XS1A", "XS2A", "XS3A")]
    + [entry for d in ("XS0B", "XS1B", "XS2B", "XS3B") for entry in (OTA + d, "gap:%g" % ISLAND)],

    # switches: S3, S4 and their dummies together, nearest Cs, the OTA's input pair above
    ["XSW/XS1P", "XSW/XS5P"],
    ["XSW/XS1N", "XSW/XS2", "XSW/XS5H", "XSW/XS5N", "XSW/XS5V", "XSW/XS3", "XSW/XD3", "XSW/XD4", "XSW/XS4"],
    pair(OTA + "XM2", OTA + "XM3", [(1, "a"), (2, "b"), (2, "a"), (2, "b"), (1, "a")], OTA + "XM2", "XOTA/tail"),
]

# The switches and the input pair sit at the right, next to the first trunks and Cs
# above them. Over the switches, vg and Cs's top plate take the last tracks, each
# between VSS shields, and INT is kept away from vg, whose stray to it adds to Cf.
RIGHT = 3    # the last rows
SWITCH = -2  # from the end
SWITCH_TRACKS = ["VREF", "cs_bot", "INT", "XSW/s5mid", "VRST", "VSS", "vg", "VSS~1", "cs_top", "VSS~2"]

SCHEMATICS = ["ramp_core", "ota", "switch_array", "level_shifter", "cap_array"]
FIRST = ["vg", "VSS", "cs_top", "INT", "cs_bot"]
SUPPLIES = ["VDDA", "VSS"]
Row = collections.namedtuple("Row", "index y0 x0 right channels strips shifter")


def local_supplies(channel, index):
    """The shifters' supply tracks stay within their channel: their straps reach the
    pins apart from the analog ones'."""
    def rename(net):
        return "%s.%d.%d" % (net, index, channel.direction) if net in SUPPLIES else net
    channel.nets = [rename(net) for net in channel.nets]
    channel.stubs = [(rename(net), x, y) for net, x, y in channel.stubs]


# TopMetal2 of the supply straps, um: (x1, y1, x2, y2). Over each group of rows the
# VDDA and VSS spines alternate. None is wider than 5 um, except the analog VSS spine,
# which keeps 5 um from the others.
SHIFTER_TOP = 198.0
SHIFTER_VDDA = ([(x, -16.0, x + 5.0, 191.0) for x in (0.0, 28.0, 56.0, 84.0)]
                + [(-7.0, -16.0, 89.0, -11.0), (-7.0, 186.0, 5.0, 191.0), (-7.0, -16.0, -2.0, 242.0)])
SHIFTER_VSS = ([(x, -9.0, x + 5.0, SHIFTER_TOP) for x in (14.0, 42.0, 70.0, 91.0)]
               + [(14.0, SHIFTER_TOP - 5.0, 97.5, SHIFTER_TOP)])
ANALOG_VDDA = ([(x, 237.0, x + 5.0, 323.0) for x in (-7.0, 21.0, 49.0, 70.0)]
               + [(-7.0, 237.0, 87.5, 242.0)])
ANALOG_VSS = [(92.5, SHIFTER_TOP, 102.0, 297.0), (80.0, 297.0, 97.5, 324.0), (97.5, 312.0, 118.0, 317.0),
              (3.0, 211.3, 92.5, 216.3), (3.0, 225.5, 92.5, 230.5)]
GRID_RISE = 113.0
LONGER_TIE = {23: 78.0}
CAP_DROP = 185.0
PINS = {"VDDA": (-4.5, 234.0), "VSS": (95.0, 200.0)}

# a row's straps, from its baseline: Metal2 to Metal4 over the tie, Metal5 and TopMetal1
BAND = (-2.56, -0.9)
BAND5 = (-2.7, -0.7)
BAND_TOP = (-2.8, -0.6)


def draw_supplies(drawing, devices, rows, caps, grid):
    """Straps of VDDA and VSS: the shifters' rows and the analog rows each on their own,
    the two meeting only at the pins."""
    grid_x, grid_y = grid
    draw_grid_supply(drawing, grid_x, grid_y)
    rise = region([(GRID_RISE, 312.0, GRID_RISE + 5.0, grid_y + UNIT / 2)])
    straps = {("shifter", "VDDA"): region(SHIFTER_VDDA), ("shifter", "VSS"): region(SHIFTER_VSS),
              ("analog", "VDDA"): region(ANALOG_VDDA), ("analog", "VSS"): region(ANALOG_VSS) + rise}
    for shapes in straps.values():
        insert(drawing, "TopMetal2", shapes)
    tops = {key: db.Region() for key in straps}

    strapped = [row for row in rows if row.strips[-1][0] in SUPPLIES]
    for row in strapped:
        if row.strips[-1][0] == "VDDA" and any(net == "VSS" for net, _ in row.strips[:-1]):
            tops["shifter" if row.shifter else "analog", "VSS"] += draw_islands(drawing, row)

    for row in strapped:
        bulk = row.strips[-1][0]
        left, right, y0 = row.x0 - 1.2, row.right, row.y0
        edge = right
        if any(net in ("vg", "cs_top") for net, _ in row.strips):
            # only the tie's straps pass the switches on vg and Cs's top plate
            edge = min(box.left for net, box in row.strips if net in ("vg", "cs_top")) - 1.0
        band = [(left, y0 + BAND[0], right, y0 + BAND[1])]
        wide = {"Metal5": [(left, y0 + BAND5[0], edge, y0 + BAND5[1]),
                           (edge, y0 + BAND5[0], right, y0 + BAND[1])],
                "TopMetal1": [(left, y0 + BAND_TOP[0], edge, y0 + BAND_TOP[1])]}
        for layer, boxes in WIDE.get(row.index, {}).items():
            wide[layer] += boxes
        metal1 = strap_drops(drawing, row.strips, bulk)
        if row.index in LONGER_TIE:
            # a short row's tie gets more Metal1 to its left, for more cuts
            tie = row.strips[-1][1]
            longer = region([(LONGER_TIE[row.index], tie.bottom, tie.left + 0.5, tie.top)])
            longer -= existing(drawing, "Metal1", longer).not_interacting(metal1).sized(nm(STRAP_SPACE["Metal1"]))
            longer = opened(longer, "Metal1").interacting(metal1)
            insert(drawing, "Metal1", longer)
            metal1 = (metal1 + longer).merged()
            left = LONGER_TIE[row.index]
            band = [(left, y0 + BAND[0], right, y0 + BAND[1])]
            wide["Metal5"].append((left, y0 + BAND5[0], right, y0 + BAND5[1]))
        kept = strap_stack(drawing, metal1, {"Metal2": region(band), "Metal3": region(band),
                                             "Metal4": region(band), "Metal5": region(wide["Metal5"]),
                                             "TopMetal1": region(wide["TopMetal1"])})
        tops["shifter" if row.shifter else "analog", bulk] += kept["TopMetal1"]

    # the sleep shifters' capacitors: bottom plates down to TopMetal1, VDDA's on to the
    # TopMetal1 of the row below, VSS's up to the shifters' VSS
    x, y = caps
    for path in CAPS:
        side = devices[path][3]["w"]
        net = devices[path][2][1]
        middle = x + 2.0 + side / 2
        plate = region([(middle - 2.5, CAP_DROP, middle + 2.5, y - 0.6)])
        reach = region([(middle - 2.5, CAP_DROP - 6.0 if net == "VDDA" else SHIFTER_TOP - 5.5,
                         middle + 2.5, y - 1.6)])
        insert(drawing, "Metal5", plate)
        insert(drawing, "TopMetal1", reach)
        strap_cuts(drawing, "TopVia1", plate, reach)
        tops["shifter", net] += reach
        x += side + 4.0

    for key, shapes in tops.items():
        strap_cuts(drawing, "TopVia2", shapes, straps[key])
    for net, (x, y) in PINS.items():
        drawing.pin("TopMetal2", net, x, y)


# more room for a row's TopMetal1, to reach its TopMetal2
WIDE = {12: {"TopMetal1": [(40.0, 212.72, 97.5, 214.92)]},
        13: {"TopMetal1": [(46.0, 226.94, 97.5, 229.14)]},
        23: {"TopMetal1": [(70.0, 315.62, 96.0, 318.2)]},
        24: {"TopMetal1": [(79.85, 319.9, 87.0, 328.6)]}}


def draw_grid_supply(drawing, x0, y0):
    """The guard ring strapped up to Metal5 along its length, its Metal5 bridged to the
    dummies' bottom plates, each pair of neighbouring dummies' plates joined, and the
    bottom row of dummies reached from TopMetal2."""
    inner = 0.6 + GUARD_GAP
    left, bottom = x0 - inner - GUARD, y0 - inner - GUARD
    right, top = x0 + (GRID - 1) * PITCH + UNIT + inner, y0 + (GRID - 1) * PITCH + UNIT + inner
    # each side, and the way its straps may widen away from the grid
    sides = [((left, bottom, right + GUARD, bottom + GUARD), (0, -0.6)),
             ((left, top, right + GUARD, top + GUARD), (0, 0.6)),
             ((left, bottom, left + GUARD, top + GUARD), (-0.6, 0)),
             ((right, bottom, right + GUARD, top + GUARD), (0.6, 0))]
    for (x1, y1, x2, y2), (dx, dy) in sides:
        metal1 = region([(x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)])
        band = region([(min(x1, x1 + dx), min(y1, y1 + dy), max(x2, x2 + dx), max(y2, y2 + dy))])
        strap_stack(drawing, metal1, {"Metal2": band, "Metal3": band, "Metal4": band, "Metal5": band})

    # Metal5 from the ring to each dummy beside it, except under Cs's top plate and vg
    # where they leave over the ring
    role = roles()
    bridges = []
    for index in range(GRID):
        middle = index * PITCH + UNIT / 2
        bridges.append((x0 + middle - 1.5, bottom + 0.2, x0 + middle + 1.5, y0 - 0.5))
        bridges.append((x0 + middle - 1.5, y0 + (GRID - 1) * PITCH + UNIT + 0.5,
                        x0 + middle + 1.5, top + GUARD - 0.2))
        bridges.append((right + 0.2, y0 + middle - 1.5, x0 + (GRID - 1) * PITCH + UNIT + 0.5, y0 + middle + 1.5))
        if index not in (CS[1], 4):
            bridges.append((left + 0.2, y0 + middle - 1.5, x0 - 0.5, y0 + middle + 1.5))
    insert(drawing, "Metal5", region(bridges))

    # plates of neighbouring dummies joined where a bridge lies between them
    corners = {(0, 0), (0, GRID - 2), (GRID - 1, 0), (GRID - 1, GRID - 2)}
    gap = (PITCH - UNIT) / 2
    for (column, row), kind in role.items():
        if kind != "dummy":
            continue
        x, y = x0 + column * PITCH, y0 + row * PITCH
        if role.get((column + 1, row)) == "dummy":
            drawing.stack("Metal5", "TopMetal1", x + UNIT + gap, y + UNIT / 2, 4, 4)
        if role.get((column, row + 1)) == "dummy" and (column, row) not in corners:
            drawing.stack("Metal5", "TopMetal1", x + UNIT / 2, y + UNIT + gap, 4, 4)

    # TopMetal2 over the bottom row, down to the bridges between its plates
    strap = region([(left, y0 + UNIT / 2 - 2.5, right + GUARD, y0 + UNIT / 2 + 2.5)])
    insert(drawing, "TopMetal2", strap)
    links = region([(x0 + column * PITCH + UNIT - 0.5, y0 + UNIT / 2 - 1.5,
                     x0 + column * PITCH + PITCH + 0.5, y0 + UNIT / 2 + 1.5) for column in range(GRID - 1)])
    strap_cuts(drawing, "TopVia2", links, strap)


def draw_islands(drawing, row):
    """Each VSS drain in a row on VDDA goes up on its own stack beside it, and the
    stacks share one Metal5 and TopMetal1 plate above the row. Returns the plate."""
    down, up = row.channels
    own = [box for net, box in row.strips[:-1] if net == "VSS"]
    near = existing(drawing, "Metal1", region(own))
    blocked = near.not_interacting(region(own)).sized(nm(STRAP_SPACE["Metal1"]))
    low = row.y0 - 1.05
    metal1 = db.Region()
    boxes = []
    for box in own:
        reach = (box.left - 0.3, low, box.right + ISLAND - 0.2, up.base - 0.34)
        piece = opened(region([reach]) - blocked, "Metal1").interacting(region([box]))
        metal1 += piece
        boxes.append(reach)
    insert(drawing, "Metal1", metal1)
    plate = [(min(b[0] for b in boxes), row.y0 + 1.2, max(b[2] for b in boxes) + 1.0, up.far() - 0.5)]
    kept = strap_stack(drawing, metal1 + region(own), {"Metal2": region(boxes), "Metal3": region(boxes),
                                                       "Metal4": region(boxes), "Metal5": region(plate),
                                                       "TopMetal1": region(plate)})
    return kept["TopMetal1"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "layout", "ramp_core.gds"))
    args = parser.parse_args()

    devices, ports = read_block(ROOT, "ramp_core", SCHEMATICS)
    drawing = Drawing("ramp_core")

    # transistor rows: the aligned blocks become rows, and the caps go over SLP's column
    rows = []
    offsets = {}
    for item in ROWS:
        if isinstance(item, tuple) and item[0] == "aligned":
            block_rows, columns = align(drawing, devices, item[1])
            rows += block_rows
            if item[1] is BLOCK2:
                offsets = dict(zip(GROUP2 + DOWN, columns))
        else:
            rows.append(item)
        if isinstance(item, tuple) and item[0] == "caps":
            shifter_count = len(rows)
    count = len(rows)
    channels = []
    placed = {}
    obstacles = []
    drawn = []
    y = 0.0
    width = max(row_width(drawing, devices, entries) for entries in rows if not isinstance(entries, tuple))
    previous = None
    for index, entries in enumerate(rows):
        caps = isinstance(entries, tuple)
        depth = 2 if caps else len(gate_nets(devices, entries))
        if previous is not None:
            y = max(y, previous.far() + ROW_GAP - GATE_TRACK + (depth - 1) * TRACK)
        if caps:
            caps_y = y
            row_channels, _ = draw_cap_row(drawing, devices, y, entries[1], offsets["SLP"], obstacles)
            for path in entries[1]:
                placed[path] = 1
        else:
            x0 = width - row_width(drawing, devices, entries) if index >= count - RIGHT else 0.0
            order = SWITCH_TRACKS if index == count + SWITCH else ()
            strips = []
            row_channels, right = draw_row(drawing, devices, y, entries, placed, x0, order, strips)
            drawn.append(Row(index, y, x0, right, row_channels, strips, index < shifter_count))
        if index < shifter_count:
            for channel in row_channels:
                local_supplies(channel, index)
        channels += row_channels
        previous = row_channels[1]
        y = previous.base + 4.0

    # every finger drawn once; the grid and the 1 pF are drawn apart
    check_placed("ramp_core.py", devices, placed,
                 [path for path in devices if not path.startswith("XCAP/") and path != "XCINT"])

    # capacitors above the last channel, right of the trunks that reach them
    local = plan_local(channels, ports + FIRST, width - TRACK, obstacles)
    trunk_x = plan_trunks(channels, width + 1.5, ports + FIRST, FIRST, local)
    trunk_x.update(local)
    x0 = trunk_x[FIRST[-1]] + 6.0
    y0 = max(channel.far() for channel in channels) + 6.0
    exits = draw_cap_array(drawing, devices, x0, y0, x0 - 4.0)
    spans = wire(drawing, channels, trunk_x, exits)

    draw_supplies(drawing, devices, drawn, (offsets["SLP"], caps_y), (x0, y0))

    # ports on the trunks, the supplies' on their straps
    for port in ports:
        if port not in SUPPLIES:
            drawing.pin("Metal4", port, trunk_x[port], max(spans[port]))
    drawing.finish(args.gds, devices)


if __name__ == "__main__":
    main()
