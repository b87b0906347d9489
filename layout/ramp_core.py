"""ramp_core drawn with the kit's PCells: transistor rows, capacitor grid, straight wires."""
import argparse
import os

from draw import (GATE_TRACK, ROW_GAP, TRACK, Drawing, align, draw_cap_row, draw_row,
                  flatten, gate_nets, pair, plan_local, plan_trunks, read_subcircuits, row_width, um, wire)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


UNIT = 12.86   # 250 fF
PITCH = 15.0   # leaves 0.94 um between bottom plates and 2.4 um between top plates
GRID = 8       # 6 x 6 units and a ring of dummies
GUARD = 1.0       # substrate guard ring width
GUARD_GAP = 1.0   # from the dummies' bottom plates to the guard ring


def draw_cap_array(drawing, devices, x0, y0, exit_x):
    """Cs, the 32 units of Cf and their dummies, then the 1 pF on INT beside them.

    Returns {net: [(x, y)]}, the Metal3 points left of the array where each net leaves."""
    cs = (1, 1)
    spare = {(2, 1), (1, 2), (2, 2)}
    role = {}
    for column in range(GRID):
        for row in range(GRID):
            ring = column in (0, GRID - 1) or row in (0, GRID - 1)
            role[column, row] = "cs" if (column, row) == cs else (
                "dummy" if ring or (column, row) in spare else "cf")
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
    + [OTA + d for d in ("XMB6", "XMB7", "XMB1", "XMS0", "XMS1", "XS8", "XS0A", "XS0B", "XS1A", "XS1B",
                         "XS2A", "XS2B", "XS3A", "XS3B")],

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "layout", "ramp_core.gds"))
    args = parser.parse_args()

    subcircuits = read_subcircuits([os.path.join(ROOT, "ip", name + ".sp") for name in SCHEMATICS])
    devices = {d[0]: d for d in flatten(subcircuits, "ramp_core")}
    ports = subcircuits["ramp_core"]["ports"]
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
    count = len(rows)
    channels = []
    placed = {}
    obstacles = []
    y = 0.0
    width = max(row_width(drawing, devices, entries) for entries in rows if not isinstance(entries, tuple))
    previous = None
    for index, entries in enumerate(rows):
        caps = isinstance(entries, tuple)
        depth = 2 if caps else len(gate_nets(devices, entries))
        if previous is not None:
            y = max(y, previous.far() + ROW_GAP - GATE_TRACK + (depth - 1) * TRACK)
        if caps:
            row_channels, _ = draw_cap_row(drawing, devices, y, entries[1], offsets["SLP"], obstacles)
            for path in entries[1]:
                placed[path] = 1
        else:
            x0 = width - row_width(drawing, devices, entries) if index >= count - RIGHT else 0.0
            order = SWITCH_TRACKS if index == count + SWITCH else ()
            row_channels, _ = draw_row(drawing, devices, y, entries, placed, x0, order)
        channels += row_channels
        previous = row_channels[1]
        y = previous.base + 4.0

    # every finger drawn once
    for path, (_, model, _, values) in devices.items():
        if path.startswith("XCAP/") or path == "XCINT":
            continue
        want = values.get("ng", 1) if model != "cap_cmim" else 1
        if placed.get(path, 0) != want:
            raise SystemExit("ramp_core.py: %s has %d of %d fingers placed" % (path, placed.get(path, 0), want))

    # capacitors above the last channel, right of the trunks that reach them
    local = plan_local(channels, ports + FIRST, width - TRACK, obstacles)
    trunk_x = plan_trunks(channels, width + 1.5, ports + FIRST, FIRST, local)
    trunk_x.update(local)
    x0 = trunk_x[FIRST[-1]] + 6.0
    y0 = max(channel.far() for channel in channels) + 6.0
    exits = draw_cap_array(drawing, devices, x0, y0, x0 - 4.0)
    spans = wire(drawing, channels, trunk_x, exits)

    # ports on the trunks
    for port in ports:
        drawing.pin("Metal4", port, trunk_x[port], max(spans[port]))
    drawing.write(args.gds)
    box = drawing.top.dbbox()
    print("ramp_core: %.1f x %.1f um, %d devices, written to %s" % (box.width(), box.height(), len(devices), args.gds))


if __name__ == "__main__":
    main()
