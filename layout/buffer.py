"""buffer drawn with the kit's PCells: three transistor rows, the nulling resistor and the Miller capacitor."""
import argparse
import os

from draw import (GATE_TRACK, M3_LENGTH, MODELS, ROW_GAP, TRACK, Drawing, check_placed, cut_array, draw_resistors,
                  draw_row, gate_nets, pair, plan_local, plan_trunks, positions, read_block, row_width,
                  snap, wire)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# The mirror and the second stage are one row of 5/2 um single-finger units, all with the
# source on the left, so that XM5 is exactly six times XM3 and XM4 in the same orientation.
MIRROR = (["dummy:VSS=XM3"] + ["XM5*1"] * 6 + ["XM3*1", "XM4*1", "XM4*1", "XM3*1"]
          + ["XM5*1"] * 6 + ["dummy:VSS=XM3"])

# rows from the bottom: VDDA sources, input pair, mirror and second stage
ROWS = [
    ["XMD", "XMT", "XM6", "XSD"],
    pair("XM1", "XM2", [(2, "a"), (4, "b"), (4, "a"), (4, "b"), (2, "a")], "XM1", "tail"),
    MIRROR + ["gap:1.2", "XS1", "XSO", "XSP"],
]
SUPPLY = {0: "VDDA", 2: "VSS"}
FIRST = ["n1", "OUT"]

# supply rail along a row's tie, from the row's baseline, um
RAIL_LOW = -2.6     # Metal1, Metal2 and the stacks
RAIL_HIGH = -0.9    # 0.245 um under the gate contacts' Metal1
RAIL_MIDDLE = -1.75
M3_LOW = -2.5       # 0.3 um over the first gate track
STRAP = (-3.05, -0.85)   # Metal5 and TopMetal1
WIDE_SPACE = 0.28   # beside the stacks, 0.24 um and some margin

SPINE = 4.5         # VSS TopMetal1 beside the resistor, um wide
LEG = 1.4           # resistor leg pitch, 0.5 um between the legs' salicide blocks
PAD = SPINE         # VSS pads at the resistor's ends
PAD_HEIGHT = 5.0


def free_spans(low, high, blocked):
    """Parts of [LOW, HIGH] outside the BLOCKED intervals."""
    spans = []
    x = low
    for left, right in sorted(blocked):
        if right <= x:
            continue
        if left > x:
            spans.append((x, min(left, high)))
        x = max(x, right)
        if x >= high:
            break
    if x < high:
        spans.append((x, high))
    return [(a, b) for a, b in spans if b > a]


def source_links(drawing, devices, entries, x0, y0, net):
    """Metal1 from every strip on NET down to the rail, as wide as its neighbours allow."""
    strips = []
    blockers = []
    spots, _ = positions(drawing, devices, entries, x0)
    for x, _, model, _, nets, params in spots:
        cell = drawing.variant(MODELS[model][0], params)
        metal = sorted(drawing.shapes(cell, "Metal1"), key=lambda b: b.left)
        gates = sorted(drawing.shapes(cell, "GatPoly"), key=lambda b: b.left)
        xg = x + gates[len(gates) // 2].center().x
        blockers.append((xg - 0.105, xg + 0.105))
        for index, strip in enumerate(metal):
            span = (x + strip.left, x + strip.right)
            if nets["s" if index % 2 == 0 else "d"] == net:
                strips.append(span)
            else:
                blockers.append(span)
    for left, right in strips:
        centre = (left + right) / 2
        low = max([centre - 0.7] + [b + 0.22 for a, b in blockers if b <= left])
        high = min([centre + 0.7] + [a - 0.22 for a, b in blockers if a >= right])
        drawing.box("Metal1", low, y0 + RAIL_HIGH, high, y0 + 0.1)


def rail(drawing, y0, x_left, x_right, stubs, trunks):
    """A supply rail over a row's tie: Metal1, stacks up to Metal5 between the gate stubs
    (Metal2) and the trunks (Metal4) that cross it, and Metal3, Metal5 and TopMetal1 along
    its whole length with two rows of TopVia1."""
    drawing.box("Metal1", x_left, y0 + RAIL_LOW, x_right, y0 + RAIL_HIGH)
    drawing.box("Metal3", x_left, y0 + M3_LOW, x_right, y0 + RAIL_HIGH)
    drawing.box("Metal5", x_left, y0 + STRAP[0], x_right, y0 + STRAP[1])
    drawing.box("TopMetal1", x_left, y0 + STRAP[0], x_right, y0 + STRAP[1])
    cut_array(drawing, "TopVia1", x_left + 0.42, y0 + STRAP[0] + 0.42, x_right - 0.42, y0 + STRAP[1] - 0.42,
              0.42, 0.42)
    blocked = [(x - 0.1 - WIDE_SPACE, x + 0.1 + WIDE_SPACE) for x in stubs + trunks]
    for left, right in free_spans(x_left, x_right, blocked):
        columns = int((right - left + 0.12) / 0.41)
        if columns >= 1:
            drawing.stack("Metal1", "Metal5", snap((left + right) / 2), y0 + RAIL_MIDDLE, columns, 3)


def crossing(trunk_x, spans, low, high):
    """Trunks whose Metal4 runs through [LOW, HIGH]."""
    return [trunk_x[net] for net, ys in spans.items() if min(ys) - 0.25 < high and max(ys) + 0.25 > low]


def supply_pad(drawing, x1, y1, x2, y2):
    """Metal1 up to TopMetal1 over a whole box."""
    columns = int((x2 - x1 + 0.19) / 0.48)
    rows = int((y2 - y1 + 0.12) / 0.41)
    drawing.box("Metal1", x1, y1, x2, y2)
    drawing.stack("Metal1", "Metal5", snap((x1 + x2) / 2), snap((y1 + y2) / 2), columns, rows)
    drawing.box("Metal5", x1, y1, x2, y2)
    cut_array(drawing, "TopVia1", x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42, 0.42, 0.42)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "layout", "buffer.gds"))
    args = parser.parse_args()

    devices, ports = read_block(ROOT, "buffer", ["buffer"])
    drawing = Drawing("buffer")

    # transistor rows, right-aligned towards the trunks
    width = max(row_width(drawing, devices, entries) for entries in ROWS)
    channels = []
    placed = {}
    rows = []
    y = 0.0
    previous = None
    for entries in ROWS:
        depth = len(gate_nets(devices, entries))
        if previous is not None:
            y = max(y, previous.far() + ROW_GAP - GATE_TRACK + (depth - 1) * TRACK)
        x0 = width - row_width(drawing, devices, entries)
        row_channels, right = draw_row(drawing, devices, y, entries, placed, x0)
        rows.append((entries, x0, y, right, row_channels[0]))
        channels += row_channels
        previous = row_channels[1]
        y = previous.base + 4.0

    check_placed("buffer.py", devices, placed)

    # resistor and capacitor right of the trunks, the VSS spine between
    signal = [port for port in ports if port not in SUPPLY.values()]
    local = plan_local(channels, signal + FIRST, width - TRACK, [])
    trunk_x = plan_trunks(channels, width + 1.5, signal + FIRST, FIRST, local)
    trunk_x.update(local)
    outer = max(x for net, x in trunk_x.items() if net not in local)
    spine_left = outer + 1.5
    x_legs = spine_left + SPINE + 1.2
    low_row = rows[0][2]
    y_legs = low_row + 4.5
    heads = draw_resistors(drawing, devices, x_legs, y_legs,
                           ["dummy:VSS=XRZ", "XRZ", "dummy:VSS=XRZ"], LEG)
    centres = [leg[0][1] for leg in heads]
    length = devices["XRZ"][3]["l"]

    # VSS at both ends of the dummy legs: bars on Metal1 and Metal2 round XRZ's heads,
    # out to pads under the spine
    bottom_bar = (y_legs - 2.2, y_legs - 0.7)
    top_bar = (y_legs + length + 0.7, y_legs + length + 2.2)
    for (low, high), reach in [(bottom_bar, y_legs - 0.13), (top_bar, y_legs + length + 0.13)]:
        for layer in ("Metal1", "Metal2"):
            drawing.box(layer, spine_left, low, centres[2] + 0.23, high)
        cut_array(drawing, "Via1", spine_left + PAD + 0.3, low + 0.05, centres[2] + 0.18, high - 0.05, 0.19, 0.22)
        for x in (centres[0], centres[2]):
            drawing.box("Metal1", x - 0.23, min(reach, low), x + 0.23, max(reach, high))
    supply_pad(drawing, spine_left, bottom_bar[0], spine_left + PAD, bottom_bar[0] + PAD_HEIGHT)
    supply_pad(drawing, spine_left, top_bar[1] - PAD_HEIGHT, spine_left + PAD, top_bar[1])

    # XRZ leaves on Metal3 across the bars: n1 down to its trunk's wire, nz up to TopMetal1
    middle = centres[1]
    y_n1 = low_row + 2.0
    y_nz = top_bar[1] + 1.2
    for y_head, y_end in [(y_legs - 0.28, y_n1), (y_legs + length + 0.28, y_nz)]:
        drawing.via("Metal1", middle, y_head)
        drawing.via("Metal2", middle, y_head)
        drawing.box("Metal2", middle - 0.25, y_head - 0.155, middle + 0.25, y_head + 0.155)   # minimum area
        drawing.wire("Metal3", middle, y_head, middle, y_end)
    drawing.stack("Metal3", "TopMetal1", middle, y_nz)

    # XCC, bottom plate on OUT through a stack at its lower left corner
    side = devices["XCC"][3]["w"]
    x_cap = x_legs + 2 * LEG + 0.5 + 3.0
    y_cap = low_row - 0.5
    drawing.pcell("cmim", {"w": "%gu" % side, "l": "%gu" % devices["XCC"][3]["l"]}, x_cap, y_cap)
    y_out = low_row + 1.3
    drawing.stack("Metal3", "Metal5", x_cap + 1.2, y_out, 2, 2)

    # top plate over to nz
    drawing.box("TopMetal1", middle - 0.82, y_nz - 0.82, x_cap + 3.0, y_nz + 0.82)
    drawing.box("TopMetal1", x_cap + 1.36, y_cap + side - 2.0, x_cap + 3.0, y_nz)

    spans = wire(drawing, channels, trunk_x, {"n1": [(middle, y_n1)], "OUT": [(x_cap + 1.2, y_out)]})
    for net, ys in spans.items():
        if max(ys) - min(ys) < M3_LENGTH:   # a trunk on one track, Metal4's minimum area
            drawing.wire("Metal4", trunk_x[net], min(ys), trunk_x[net], min(ys) + M3_LENGTH)
            ys.append(min(ys) + M3_LENGTH)

    # supply rails, and the VSS rail out to the spine
    for index, net in SUPPLY.items():
        entries, x0, y0, right, down = rows[index]
        stubs = [x for _, x, _ in down.stubs]
        x_left, x_right = x0 - 1.04, right - 0.16
        source_links(drawing, devices, entries, x0, y0, net)
        trunks = crossing(trunk_x, spans, y0 + RAIL_LOW, y0 + RAIL_HIGH)
        rail(drawing, y0, x_left, x_right, stubs, trunks)
        if net == "VSS":
            drawing.box("TopMetal1", x_right, y0 + STRAP[0], spine_left + SPINE, y0 + STRAP[1])
            y_vss = y0 + sum(STRAP) / 2
        else:
            drawing.pin("TopMetal1", net, (x_left + x_right) / 2, y0 + sum(STRAP) / 2)
    drawing.box("TopMetal1", spine_left, bottom_bar[0], spine_left + SPINE, top_bar[1])
    drawing.pin("TopMetal1", "VSS", spine_left + SPINE / 2, y_vss)

    for port in signal:
        drawing.pin("Metal4", port, trunk_x[port], max(spans[port]))
    drawing.finish(args.gds, devices)


if __name__ == "__main__":
    main()
