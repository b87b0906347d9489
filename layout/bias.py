"""bias drawn with the kit's PCells: transistor rows, rppd legs, the start-up MIM and supply straps."""
import argparse
import os

import klayout.db as db

from draw import (GATE_TRACK, MODELS, RESISTOR_PITCH, ROW_GAP, TIE, TRACK, Drawing, check_placed, draw_resistors,
                  draw_row, plan_local, plan_trunks, positions, read_block, row_width, um, wire)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

SUPPLIES = ("VDDA", "VSS")
OUTPUTS = ("IOTA", "IBUF", "IDRV")   # pins at the bottom edge, the sleep lines' at the top

# rows from the bottom: output cascodes with the driver branch's switch, outputs, the mirror, the cascode reference
# with the NMOS sleep switches, the PMOS, then the start-up
ROWS = [
    ["XMO1C", "XMO2C", "XMO3C", "XMO3S"],
    ["dummy:VSS=XMO1", "XMO1", "XMO2", "XMO3", "dummy:VSS=XMO1"],
    ["dummy:VSS=XMN1", "XMN2*4", "XMN1", "XMN2*4", "dummy:VSS=XMN1"],
    ["XMD", "XMC2", "XMSN", "XMSC"],
    ["dummy:VDDA=XMP1", "XMP1", "XMP2", "dummy:VDDA=XMP1", "XMSP", "XMSS"],
    ["XMK", "XMSE"],
    ["XMS1", "XMS2"],
    ["XMS4", "XMS3"],
]
MIRROR = 2
PMOS = 4
STARTUP = 5

# XR2 is drawn with its terminals swapped, so that the three legs form a serpentine with
# head-to-head links (r1 at the top, r2 at the bottom) and ns at the bottom of XR1.
LEGS = ["dummy:VSS=XR1", "XR3", "XR2", "XR1", "dummy:VSS=XR1"]
SWAPPED = "XR2"

# supply geometry, um
SPINE = 7.0          # VSS Metal1 spine, left of the rows
SPINE_GAP = 1.9      # spine to the rows' left edge, clear of the VDDA plate
SPINE_PITCH = 2.0    # between a spine's Via1 arrays
PLATE_GAP = 0.3      # plate to the strip pads of the row below
PLATE = 5.0          # height of a plate that stops short of the row below
TRACK_GAP = 0.5      # such a plate to the centre of that row's last track
JUMPER = 0.3         # half width of a source strip's Metal1 down to its tie
BAR = 2.0            # Metal1 bars over and under the rppd heads
HEAD_GAP = 0.3       # rppd heads to a bar
MIM_GAP = 1.5        # start-up row to the capacitor's top plate stack, and that stack to the MIM
STACK_GAP = 0.6      # PMOS gate tracks to the VDDA stack
VDDA_STACK = 10      # cuts a side, 2.3 um from its centre to its Metal1 edge
VDDA_PIN = 0.65      # of the way from the rows' left edge to the VDDA stack, which evens
                     # the capacitor's path against the PMOS row's far end
RIGHT_SPINE = 3.0    # VSS Metal1 and Metal2 right of the rows below the PMOS
TRUNK_GAP = 1.4      # rows' left edge to the nearest trunk on the left

# A plate runs under the source and drain tracks of the row below only where none of
# them is a mirror gate or source that the plate's rail would move against its own.
SENSITIVE = {"VSS": {"pb"}, "VDDA": {"nb", "ns", "nk", "ncas"}}


def gate_depth(devices, entries):
    """Gate channel tracks of a row; the supplies have none."""
    nets = []
    for entry in entries:
        if entry.startswith("dummy:"):
            continue
        net = devices[entry.split("*")[0]][2][1]
        if net not in SUPPLIES and net not in nets:
            nets.append(net)
    return len(nets)


def row_bulk(devices, entries):
    path = next(e.split("*")[0] for e in entries if not e.startswith("dummy:"))
    return devices[path][2][3]


def row_top(drawing, devices, entries, x0, y0):
    """Top of the strips' Via1 pads."""
    spots, _ = positions(drawing, devices, entries, x0)
    return y0 + 0.14 + max(drawing.variant(MODELS[spot[2]][0], spot[5]).dbbox_per_layer(
        drawing.layers["Activ"]).top for spot in spots)


def drop_supplies(drawing, channels):
    """The supplies run on their own plates, so their stubs leave the channels. The
    Via1 pads draw_row left on them get Metal2 down to the minimum area."""
    for channel in channels:
        for net, x, y in channel.stubs:
            if net in SUPPLIES:
                drawing.box("Metal2", x - 0.1, y - 0.6, x + 0.1, y + 0.155)
        channel.stubs = [s for s in channel.stubs if s[0] not in SUPPLIES]
        channel.nets = [n for n in channel.nets if n not in SUPPLIES]


def supply_jumpers(drawing, devices, entries, x0, y0):
    """Metal1 from each supply strip and each dummy gate down to the row's tie.
    Returns the supply strips' tops."""
    spots, _ = positions(drawing, devices, entries, x0)
    tie_top = y0 + TIE[1] - 0.03
    tops = []
    for x, path, model, fingers, nets, params in spots:
        cell = drawing.variant(MODELS[model][0], params)
        strips = sorted(drawing.shapes(cell, "Metal1"), key=lambda b: b.left)
        gates = sorted(drawing.shapes(cell, "GatPoly"), key=lambda b: b.left)
        xg = x + gates[len(gates) // 2].center().x
        for index, strip in enumerate(strips):
            net = nets["s" if index % 2 == 0 else "d"]
            if net not in SUPPLIES:
                continue
            xc = x + strip.center().x
            tops.append((net, xc, y0 + strip.top + 0.14))
            left, right = xc - JUMPER, xc + JUMPER
            if xg > xc:
                right = min(right, xg - 0.105 - 0.22)
            else:
                left = max(left, xg + 0.105 + 0.22)
            drawing.box("Metal1", min(left, xc - 0.08), tie_top, max(right, xc + 0.08), y0 + 0.2)
        if nets["g"] in SUPPLIES:
            drawing.box("Metal1", xg - 0.105, tie_top, xg + 0.105, y0 - 0.43)
    return tops


def draw_legs(drawing, devices, x0, y0):
    """The rppd legs, their head-to-head links and the VSS bars over and under them.
    Returns ns's head and the bars' outer edges."""
    swapped = dict(devices)
    path, model, pins, values = devices[SWAPPED]
    swapped[SWAPPED] = (path, model, [pins[1], pins[0]] + pins[2:], values)
    heads = draw_resistors(drawing, swapped, x0, y0, LEGS)
    length = values["l"]
    right = x0 + (len(LEGS) - 1) * RESISTOR_PITCH + 0.7
    below = y0 - 0.43 - HEAD_GAP
    above = y0 + length + 0.43 + HEAD_GAP
    ends = {}
    for pair in heads:
        for end, (net, x, y) in enumerate(pair):
            if net == "VSS":
                drawing.box("Metal1", x - 0.23, y, x + 0.23, below if end == 0 else above)
            ends.setdefault((net, end), []).append(x)
    for (net, end), xs in ends.items():
        if net != "VSS" and len(xs) == 2:
            y = y0 - 0.43 if end == 0 else y0 + length + 0.13
            drawing.box("Metal1", min(xs) - 0.23, y, max(xs) + 0.23, y + 0.3)
    drawing.box("Metal1", x0 - 0.2, below - BAR, right + 1.0, below)
    drawing.box("Metal1", x0 - 0.2, above, right + 1.0, above + BAR)

    # one salicide and extraction block over the legs, whose own are 0.3 um apart
    for layer, low, high in (((28, 0), 0.0, length), ((111, 0), -0.61, length + 0.61)):
        shapes = drawing.top.shapes(drawing.layout.layer(*layer))
        shapes.insert(db.DBox(x0 - 0.2, y0 + low, right, y0 + high))
    (_, xn, yn), _ = heads[LEGS.index("XR1")]
    return (xn, yn), below - BAR, above + BAR


def draw_rows(drawing, devices, x0):
    """The transistor rows from the bottom, each over a plate of its bulk net.
    Returns the channels and, a row each, its plate [net, bottom, top, right], base and right edge."""
    channels = []
    placed = {}
    plates = []
    bases = []
    rights = []
    tops = []
    y = 0.0
    previous = None
    below = None
    for entries in ROWS:
        depth = gate_depth(devices, entries)
        net = row_bulk(devices, entries)
        reach = False
        if previous is None:
            bottom = None
        else:
            y = max(y, previous.far() + ROW_GAP - GATE_TRACK + (depth - 1) * TRACK)
            if SENSITIVE[net] & set(previous.nets):
                y = max(y, previous.far() + TRACK_GAP + PLATE - TIE[1] + 0.03)
                bottom = previous.far() + TRACK_GAP
            else:
                bottom = below + PLATE_GAP
                reach = True
        row_channels, right = draw_row(drawing, devices, y, entries, placed, x0)
        drop_supplies(drawing, row_channels)
        tops.append(supply_jumpers(drawing, devices, entries, x0, y))
        if bottom is None:
            bottom = min(y + GATE_TRACK - depth * TRACK - 0.5, y + TIE[1] - 0.03 - PLATE)
        plate_right = right + 1.0
        if reach:
            plate_right = max(plate_right, rights[-1] + 1.0)
            for strip_net, xc, top in tops[-2]:
                if strip_net == net:
                    drawing.box("Metal1", xc - JUMPER, top - 0.2, xc + JUMPER, bottom + 0.1)
        plates.append([net, bottom, y + TIE[1] - 0.03, plate_right])
        bases.append(y)
        rights.append(right)
        below = row_top(drawing, devices, entries, x0, y)
        channels += row_channels
        previous = row_channels[1]
        y = previous.base + 4.0

    check_placed("bias.py", devices, placed)
    return channels, plates, bases, rights, below


def via_column(drawing, x1, x2, y1, y2):
    """Metal1 and Metal2 over one box, joined by Via1 arrays every SPINE_PITCH."""
    drawing.box("Metal1", x1, y1, x2, y2)
    drawing.box("Metal2", x1, y1, x2, y2)
    columns = int((x2 - x1 - 0.4) / 0.48)
    count = max(1, int((y2 - y1 - 1.0) / SPINE_PITCH))
    for index in range(count + 1):
        yv = round(y1 + 0.5 + index * (y2 - y1 - 1.0) / count, 2)
        drawing.stack("Metal1", "Metal2", round((x1 + x2) / 2, 2), yv, columns, 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "layout", "bias.gds"))
    args = parser.parse_args()

    devices, ports = read_block(ROOT, "bias", ["bias"])
    signals = [p for p in ports if p not in SUPPLIES]
    drawing = Drawing("bias")

    x0 = 0.0
    width = max(row_width(drawing, devices, entries) for entries in ROWS)
    spine = (x0 - SPINE_GAP - SPINE, x0 - SPINE_GAP)
    channels, plates, bases, rights, below = draw_rows(drawing, devices, x0)

    # rppd legs left of the spine, ns up to the mirror's source track
    legs_x = spine[0] - 0.8 - (len(LEGS) - 1) * RESISTOR_PITCH
    legs_y = plates[0][1] + BAR + HEAD_GAP + 0.43
    (xn, yn), legs_bottom, legs_top = draw_legs(drawing, devices, legs_x, legs_y)
    drawing.via("Metal1", xn, yn)
    channels[2 * MIRROR + 1].add("ns", xn, yn)
    block_top = max(below + 1.0, legs_top)

    # The capacitor sits right of the start-up row, over the VDDA stack that ends the
    # PMOS row's plate. Trunks keep out of that column, so no net runs under the plates.
    side = devices["XCST"][3]["w"]
    stack_x = rights[STARTUP] + MIM_GAP
    xm = stack_x + MIM_GAP
    yc = bases[STARTUP] + 5.0
    ym = yc - side / 2
    pmos_gates = channels[2 * PMOS]
    vdda_x = round(max(x for _, x, _ in pmos_gates.stubs) + STACK_GAP + 2.3, 2)
    vdda_y = round((plates[PMOS][1] + plates[PMOS][2]) / 2, 2)
    column = (stack_x - 1.0, width, plates[PMOS][1], ym + side + 0.6)
    obstacles = [((column[0] + column[1]) / 2, (column[1] - column[0]) / 2, column[2], column[3])]

    # trunks among their pins, the ports' on the left over the spine
    local = plan_local(channels, signals, width - TRACK, obstacles)
    trunk_x = plan_trunks(channels, 0.0, signals, (), local)
    shift = x0 - TRUNK_GAP - max(trunk_x.values())
    trunk_x = {net: round(x + shift, 2) for net, x in trunk_x.items()}
    trunk_x.update(local)

    drawing.pcell("cmim", {"w": um(side), "l": um(side)}, xm, ym)
    drawing.box("TopMetal1", stack_x - 0.82, yc - 0.82, xm + 1.0, yc + 0.82)
    drawing.stack("Metal3", "TopMetal1", stack_x, yc)
    spans = wire(drawing, channels, trunk_x, {"st": [(stack_x, yc)]})

    # VDDA: the PMOS row's plate to a stack under the capacitor's bottom plate
    drawing.stack("Metal1", "Metal5", vdda_x, vdda_y, VDDA_STACK, VDDA_STACK)
    drawing.box("Metal5", vdda_x - 2.3, vdda_y - 2.0, vdda_x + 2.3, ym)
    plates[PMOS][3] = vdda_x + 2.3

    # VSS: plates, the spine on the left and one on the right up to the PMOS row
    right_spine = (width + 0.5, width + 0.5 + RIGHT_SPINE)
    for index, (net, bottom, top, right) in enumerate(plates):
        if net == "VDDA":
            drawing.box("Metal1", x0 - 0.99, bottom, right, top)
            continue
        if index < PMOS:
            right = right_spine[1]
        drawing.box("Metal1", spine[1] - 0.5, bottom, right, top)
    via_column(drawing, spine[0], spine[1], legs_bottom, block_top)
    via_column(drawing, right_spine[0], right_spine[1], plates[0][1], plates[PMOS - 1][2])

    # ports: signals at their trunks' ends, the supplies on their plates
    for port in signals:
        edge = legs_bottom if port in OUTPUTS else block_top
        ys = spans[port] + [edge]
        drawing.wire("Metal4", trunk_x[port], min(ys), trunk_x[port], max(ys))
        drawing.pin("Metal4", port, trunk_x[port], edge)
    drawing.pin("Metal1", "VSS", (spine[0] + spine[1]) / 2, (legs_bottom + block_top) / 2)
    drawing.pin("Metal1", "VDDA", round(x0 + VDDA_PIN * (vdda_x - x0), 2), vdda_y)
    drawing.finish(args.gds, devices)


if __name__ == "__main__":
    main()
