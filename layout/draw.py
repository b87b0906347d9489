"""Drawing helpers shared by the layout scripts: the kit's PCells, vias, wires, rows and their channels."""
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.modules["pya"] = db
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCell library, SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "Substrate": (40, 0),
}
PIN_DATATYPE = 25

# wiring pitches, um
TRACK = 0.48       # Metal3 tracks and Metal4 trunks
WIRE = 0.20        # Metal2 to Metal4 width
PAD = 0.31         # Metal1 and Metal2 around a Via1, 0.09 um2 at least
CUT = 0.19         # Via1 to Via3
DEVICE_GAP = 0.60  # between neighbouring PCells in a row
M3_LENGTH = 0.60   # shortest Metal3 track, 0.144 um2 with its ends

MODELS = {
    "sg13_hv_nmos": ("nmosHV", "n"), "sg13_hv_pmos": ("pmosHV", "p"),
    "sg13_lv_nmos": ("nmos", "n"), "sg13_lv_pmos": ("pmos", "p"),
}


# schematic, flattened
def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        with open(path) as handle:
            for raw in handle:
                text = raw.split(";")[0].rstrip()
                if not text.strip() or text.lstrip().startswith("*"):
                    continue
                if text.lstrip().startswith("+"):
                    lines[-1] += " " + text.lstrip()[1:]
                else:
                    lines.append(text.strip())
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def parameter(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    value = value.lower()
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]] * 1e6
    return float(value)


def flatten(subcircuits, name, prefix="", nets=None):
    """Every kit device under NAME, as (path, model, nets, {parameter: um or count})."""
    body = subcircuits[name]
    nets = nets or {port: port for port in body["ports"]}

    def net(local):
        if local in nets:
            return nets[local]
        return prefix + local

    devices = []
    for words in body["lines"]:
        if not words[0].upper().startswith("X"):
            raise SystemExit("layout: element %s in %s is not a kit device or a block" % (words[0], name))
        params = {k: v for k, v in (w.split("=") for w in words if "=" in w)}
        plain = [w for w in words if "=" not in w]
        model = plain[-1]
        pins = [net(p) for p in plain[1:-1]]
        path = prefix + plain[0]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], pins))
            devices += flatten(subcircuits, model, path + "/", inner)
        elif model in MODELS or model in ("cap_cmim", "rppd"):
            values = {k: (parameter(v) if k in ("w", "l") else int(v)) for k, v in params.items()}
            devices.append((path, model, pins, values))
        else:
            raise SystemExit("layout: unknown model %s for %s" % (model, path))
    return devices


def read_block(root, name, files):
    """NAME's kit devices by path, from the schematics FILES in ip/, and NAME's ports."""
    subcircuits = read_subcircuits([os.path.join(root, "ip", file + ".sp") for file in files])
    return {d[0]: d for d in flatten(subcircuits, name)}, subcircuits[name]["ports"]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        """A straight wire from point to point, ends extended by half its width."""
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.variant(name, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
        return cell

    def shapes(self, cell, layer):
        return [shape.bbox().to_dtype(self.layout.dbu) for shape in
                db.Region(cell.begin_shapes_rec(self.layers[layer])).merged().each()]

    def via(self, lower, x, y):
        """A single cut from metal LOWER to the metal above. Metal3 runs across and
        the others along, so each pad is long in its wire's direction."""
        cut, upper = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"),
                      "Metal3": ("Via3", "Metal4")}[lower]
        half = CUT / 2
        self.box(cut, x - half, y - half, x + half, y + half)
        for layer in (lower, upper):
            narrow = 0.105 if layer == "Metal1" else WIRE / 2
            if layer == "Metal3":
                self.box(layer, x - PAD / 2, y - narrow, x + PAD / 2, y + narrow)
            else:
                self.box(layer, x - narrow, y - PAD / 2, x + narrow, y + PAD / 2)

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        """The kit's via stack between two metals, centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2),
                  "vt2_columns": max(1, columns // 4), "vt2_rows": max(1, rows // 4)}
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        for layer in order[order.index(bottom) + 1:order.index(top)]:
            if layer in ("Metal2", "Metal3", "Metal4"):
                self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)   # minimum area
        return self.pcell("via_stack", params, x, y)

    def pin(self, layer, name, x, y):
        index = self.layout.layer(LAYERS[layer][0], PIN_DATATYPE)
        self.top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)

    def finish(self, path, devices):
        """Write the GDS and say what it holds."""
        self.write(path)
        box = self.top.dbbox()
        print("%s: %.1f x %.1f um, %d devices, written to %s"
              % (self.top.name, box.width(), box.height(), len(devices), path))



# row geometry, um, from the row's baseline (bottom of the active areas)
GATE_Y = -0.43       # gate contact centre
TIE = (-2.3, -1.3)   # tie strip
SD_GAP = 0.7         # tallest finger to the first source and drain track
GATE_TRACK = -2.9    # first gate track
ROW_GAP = 0.7        # last track of one row to the first of the next


class Channel:
    """Horizontal Metal3 tracks, one a net, reached by vertical Metal2 stubs."""

    def __init__(self, base, direction):
        self.base = base
        self.direction = direction
        self.nets = []
        self.stubs = []

    def add(self, net, x, y):
        if net not in self.nets:
            self.nets.append(net)
        self.stubs.append((net, x, y))

    def y(self, net):
        return self.base + self.direction * self.nets.index(net) * TRACK

    def span(self, net):
        """A track's x extent: its stubs', or the whole channel's for a shield."""
        xs = [x for n, x, _ in self.stubs if n == net] or [x for _, x, _ in self.stubs]
        return min(xs), max(xs)

    def far(self):
        return self.base + self.direction * max(len(self.nets) - 1, 0) * TRACK


def resolve(devices, entry):
    """ENTRY is 'PATH' (every finger), 'PATH*K' (K of its fingers) or 'dummy:NET=PATH'."""
    if entry.startswith("dummy:"):
        net, path = entry[6:].split("=")
        _, model, pins, values = devices[path]
        width = values["w"] / values.get("ng", 1)
        return path + "/dummy", model, 1, {"d": net, "g": net, "s": net, "b": pins[3]}, width, values["l"]
    path, _, count = entry.partition("*")
    _, model, pins, values = devices[path]
    fingers = values.get("ng", 1)
    return path, model, int(count) if count else fingers, dict(zip("dgsb", pins)), values["w"] / fingers, values["l"]


def um(value):
    return "%gu" % round(value, 4)


def gate_nets(devices, entries):
    nets = []
    for entry in entries:
        if entry.startswith("gap:"):
            continue
        pins = resolve(devices, entry)[3]
        for net in (pins["g"], pins["b"]):
            if net not in nets:
                nets.append(net)
    return nets


def draw_row(drawing, devices, y0, entries, placed, x0=0.0, order=(), record=None):
    """Place one row of transistors of one kind from X0; returns its two channels and
    its right edge. ORDER puts those source and drain tracks first, shields included.
    RECORD, if a list, receives (net, box) of every source and drain strip's Metal1,
    and last of the tie's."""
    parts = []
    models = set()
    spots, right = positions(drawing, devices, entries, x0)
    for x, path, model, fingers, nets, params in spots:
        cell = drawing.pcell(MODELS[model][0], params, x, y0)
        parts.append((x, cell, nets))
        models.add(model)
        placed.setdefault(path, 0)
        placed[path] += fingers
    kinds = {MODELS[model] for model in models}
    thick = {model.startswith("sg13_hv") for model in models}
    bulks = {p[2]["b"] for p in parts}
    if len(kinds) != 1 or len(thick) != 1 or len(bulks) != 1:
        raise SystemExit("layout: a row mixes device kinds, oxides or bulks: %s" % entries)
    polarity = kinds.pop()[1]
    thick = thick.pop()
    bulk = bulks.pop()
    height = max(cell.dbbox_per_layer(drawing.layers["Activ"]).top for _, cell, _ in parts)

    up = Channel(y0 + height + SD_GAP, +1)
    up.nets = list(order)
    down = Channel(y0 + GATE_TRACK, -1)
    for xp, cell, nets in parts:
        strips = sorted(drawing.shapes(cell, "Metal1"), key=lambda b: b.left)
        for index, strip in enumerate(strips):
            xc = xp + strip.center().x
            yc = y0 + strip.top - PAD / 2
            drawing.box("Metal1", xc - 0.105, y0 + strip.top - PAD, xc + 0.105, y0 + strip.top + 0.14)
            drawing.via("Metal1", xc, yc)
            up.add(nets["s" if index % 2 == 0 else "d"], xc, yc)
            if record is not None:
                record.append((nets["s" if index % 2 == 0 else "d"], strip.moved(xp, y0)))

        gates = sorted(drawing.shapes(cell, "GatPoly"), key=lambda b: b.left)
        xg = xp + gates[len(gates) // 2].center().x
        yg = y0 + GATE_Y
        drawing.box("GatPoly", min(xp + gates[0].left, xg - 0.15), y0 - 0.68,
                    max(xp + gates[-1].right, xg + 0.15), y0 - 0.18)
        drawing.box("Cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08)
        drawing.box("Metal1", xg - 0.105, yg - 0.225, xg + 0.105, yg + 0.225)
        drawing.via("Metal1", xg, yg)
        down.add(nets["g"], xg, yg)

    # tie strip, reached at its left end
    tie = drawing.pcell("ptap1" if polarity == "n" else "ntap1",
                        {"w": um(right - x0 + 1.2), "l": um(TIE[1] - TIE[0])}, x0 - 1.2, y0 + TIE[0])
    if record is not None:
        record += [(bulk, box.moved(x0 - 1.2, y0 + TIE[0])) for box in drawing.shapes(tie, "Metal1")]
    drawing.via("Metal1", x0 - 0.8, y0 + (TIE[0] + TIE[1]) / 2)
    down.add(bulk, x0 - 0.8, y0 + (TIE[0] + TIE[1]) / 2)

    # wells and implants over the whole row
    if polarity == "p":
        drawing.box("NWell", x0 - 1.6, y0 + TIE[0] - 0.4, right + 0.7, y0 + height + 0.7)
        drawing.box("pSD", x0 - 0.2, y0 - 0.9, right + 0.2, y0 + height + 0.45)
    if thick:
        drawing.box("ThickGateOx", x0 - 0.65, y0 - 0.9, right + 0.65, y0 + height + 0.65)
    return [down, up], right


def check_placed(script, devices, placed, paths=None):
    """Every finger of PATHS (default: every transistor) placed exactly once, a MIM once."""
    for path in paths if paths is not None else [p for p, d in devices.items() if d[1] in MODELS]:
        _, model, _, values = devices[path]
        want = 1 if model == "cap_cmim" else values.get("ng", 1)
        if placed.get(path, 0) != want:
            raise SystemExit("%s: %s has %d of %d fingers placed" % (script, path, placed.get(path, 0), want))


def positions(drawing, devices, entries, x0=0.0):
    """Where a row puts its devices: (x, path, model, fingers, nets, PCell parameters)
    for each, a 'gap:W' entry leaving W um, and the row's right edge."""
    spots = []
    x = x0
    for entry in entries:
        if entry.startswith("gap:"):
            x += float(entry[4:])
            continue
        path, model, fingers, nets, finger, length = resolve(devices, entry)
        params = {"w": um(finger * fingers), "l": um(length), "ng": fingers}
        spots.append((x, path, model, fingers, nets, params))
        cell = drawing.variant(MODELS[model][0], params)
        x += cell.dbbox_per_layer(drawing.layers["Activ"]).right + DEVICE_GAP
    return spots, x - DEVICE_GAP


def row_width(drawing, devices, entries):
    """Width of ENTRIES as draw_row places them."""
    return positions(drawing, devices, entries)[1]


COLUMN_GAP = 1.2   # between the columns of an aligned block


def align(drawing, devices, block):
    """Rows whose columns line up: BLOCK[row][column] lists a column's devices in that row.
    Each column is as wide as its widest row, so a cell's devices sit one above another."""
    def advance(cell):
        return row_width(drawing, devices, cell) + DEVICE_GAP if cell else 0.0

    widths = [max(advance(row[column]) for row in block) for column in range(len(block[0]))]
    rows = []
    for row in block:
        entries = []
        for column, cell in enumerate(row):
            entries += cell
            if column < len(row) - 1:
                entries.append("gap:%.3f" % (widths[column] - advance(cell) + COLUMN_GAP))
        rows.append(entries)
    return rows, [sum(widths[:k]) + k * COLUMN_GAP for k in range(len(widths))]


def base(net):
    """A shield track is named NET~K and joins NET's trunk."""
    return net.split("~")[0]


LOCAL_SPAN = 40.0   # um; a net whose pins lie within this width gets its trunk among them


def plan_local(channels, forced, x_max, obstacles):
    """A Metal4 trunk among its pins for each net in several channels whose pins lie close
    together, so that a cell's inner nets stay short instead of running to the right edge.
    OBSTACLES are (x, half width, y low, y high) of other Metal4 in the rows."""
    pins = {}
    for channel in channels:
        for net in channel.nets:
            xs = [x for n, x, _ in channel.stubs if n == net]
            if net == base(net) and xs:
                entry = pins.setdefault(net, ([], []))
                entry[0].extend(xs)
                entry[1].append(channel.y(net))
    taken = list(obstacles)
    local = {}
    for net, (xs, ys) in sorted(pins.items(), key=lambda item: (max(item[1][0]) - min(item[1][0]), item[0])):
        if len(ys) < 2 or net in forced or max(xs) - min(xs) > LOCAL_SPAN:
            continue
        low, high = min(ys) - TRACK, max(ys) + TRACK
        centre = (min(xs) + max(xs)) / 2
        steps = int((max(xs) - min(xs)) / (TRACK / 2)) + 17
        candidates = [min(xs) - 4 * TRACK + k * TRACK / 2 for k in range(steps)]
        for x in sorted((c for c in candidates if c <= x_max), key=lambda c: abs(c - centre)):
            if all(abs(x - tx) >= TRACK / 2 + half or high < tlow or low > thigh
                   for tx, half, tlow, thigh in taken):
                local[net] = x
                taken.append((x, TRACK / 2, low, high))
                break
    return local


def plan_trunks(channels, trunk_x0, forced, first=(), local=()):
    """A Metal4 trunk at the right for each net that leaves its channel or is FORCED, and
    has no LOCAL one; FIRST go nearest the rows."""
    count = {}
    for channel in channels:
        for net in channel.nets:
            count[base(net)] = count.get(base(net), 0) + 1 + (net != base(net))
    trunked = [net for net in count if (count[net] > 1 or net in forced) and net not in local]
    trunked += [net for net in forced if net not in trunked]
    trunked = [n for n in first if n in trunked] + [n for n in trunked if n not in first]
    return {net: trunk_x0 + index * TRACK for index, net in enumerate(trunked)}


def wire(drawing, channels, trunk_x, attach):
    """Draw every stub and track, and the trunks. ATTACH maps a net to Metal3 points
    (x, y) that its trunk must reach. Returns each trunk's y range."""
    spans = {}
    for channel in channels:
        for net in channel.nets:
            y = channel.y(net)
            xs = list(channel.span(net))
            trunk = base(net)
            if trunk in trunk_x:
                xs.append(trunk_x[trunk])
                drawing.via("Metal3", trunk_x[trunk], y)
                spans.setdefault(trunk, []).append(y)
            low, high = min(xs), max(xs)
            if high - low < M3_LENGTH:   # Metal3's minimum area
                middle = round((low + high) / 2, 2)
                low, high = middle - M3_LENGTH / 2, middle + M3_LENGTH / 2
            drawing.wire("Metal3", low, y, high, y)
        for net, x, y in channel.stubs:
            drawing.wire("Metal2", x, y, x, channel.y(net))
            drawing.via("Metal2", x, channel.y(net))
    for net, points in attach.items():
        for x, y in points:
            drawing.wire("Metal3", trunk_x[net], y, x, y)
            drawing.via("Metal3", trunk_x[net], y)
            spans.setdefault(net, []).append(y)
    for net, ys in spans.items():
        drawing.wire("Metal4", trunk_x[net], min(ys), trunk_x[net], max(ys))
    return spans


def draw_cap_row(drawing, devices, y0, entries, x0, obstacles):
    """Small MIM capacitors side by side from X0: top plates reach up, bottom plates down.
    The via stacks' Metal4 go into OBSTACLES."""
    up = Channel(0.0, +1)
    down = Channel(y0 + GATE_TRACK, -1)
    x = x0
    height = 0.0
    for path in entries:
        _, _, (top, bottom), values = devices[path]
        side = values["w"]
        cell = drawing.pcell("cmim", {"w": um(side), "l": um(values["l"])}, x + 2.0, y0)
        plate = drawing.shapes(cell, "TopMetal1")[0]
        height = max(height, values["l"])

        # top plate out to the left, clear of the bottom plate
        yt = y0 + values["l"] / 2
        drawing.box("TopMetal1", x - 0.32, yt - 0.82, x + 2.0 + plate.left + 1.0, yt + 0.82)
        drawing.stack("Metal2", "TopMetal1", x + 0.5, yt)
        drawing.wire("Metal2", x + 0.5, yt, x + 0.5, yt + 0.3)
        up.add(top, x + 0.5, yt)
        obstacles.append((x + 0.5, 0.6, yt - 0.6, yt + 0.6))

        # bottom plate through a tab below the MIM
        xb = x + 2.0 + side / 2
        drawing.box("Metal5", xb - 0.5, y0 - 2.1, xb + 0.5, y0 - 0.6)
        drawing.stack("Metal2", "Metal5", xb, y0 - 1.6)
        down.add(bottom, xb, y0 - 1.6)
        obstacles.append((xb, 0.6, y0 - 2.2, y0 - 1.0))
        x += side + 4.0
    up.base = y0 + height + 0.6 + SD_GAP
    return [down, up], x - 4.0



def pair(a, b, groups, dummy, net):
    """Interdigitated fingers of A and B in groups (count, which), with an end dummy each side."""
    entries = ["dummy:%s=%s" % (net, dummy)]
    for count, which in groups:
        entries.append("%s*%d" % (a if which == "a" else b, count))
    return entries + ["dummy:%s=%s" % (net, dummy)]


# um, leg to leg. The PCells' own SalBlock and EXTBlock then lie 0.3 um apart, under the
# 0.42 and 0.31 um that Sal.b and EXTB.b ask, so the caller covers the legs with one of each.
RESISTOR_PITCH = 1.2


def draw_resistors(drawing, devices, x0, y0, entries, pitch=RESISTOR_PITCH):
    """rppd legs side by side from X0, each upright with its first terminal's head at the
    bottom. ENTRIES are 'PATH' or 'dummy:NET=PATH', a dummy being a leg of PATH's size with
    both heads on NET. Returns each leg's (net, x, y) at its two heads' centres, bottom
    first, for the caller to wire."""
    heads = []
    for index, entry in enumerate(entries):
        if entry.startswith("dummy:"):
            net, path = entry[6:].split("=")
            nets = (net, net)
        else:
            path = entry
            nets = tuple(devices[path][2][:2])
        values = devices[path][3]
        params = {"w": um(values["w"]), "l": um(values["l"]), "b": values.get("b", 0)}
        x = x0 + index * pitch
        drawing.pcell("rppd", params, x, y0)
        middle = x + values["w"] / 2
        heads.append(((nets[0], middle, y0 - 0.28), (nets[1], middle, y0 + values["l"] + 0.28)))
    return heads


def snap(value):
    """VALUE on the 10 nm grid, so that a centred cut array lands on the kit's 5 nm grid."""
    return round(value / 0.01) * 0.01


def cut_array(drawing, cut, x1, y1, x2, y2, size, space):
    """As many square cuts of SIZE, SPACE apart, as fit in the box, centred in it.
    Returns their count. The caller's box already allows for the metals' enclosures."""
    pitch = size + space
    if x2 - x1 < size + 0.01 or y2 - y1 < size + 0.01:
        return 0
    columns = int((x2 - x1 - size - 0.01) / pitch) + 1
    rows = int((y2 - y1 - size - 0.01) / pitch) + 1
    xs = snap((x1 + x2) / 2) - (columns - 1) * pitch / 2
    ys = snap((y1 + y2) / 2) - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            x, y = xs + i * pitch, ys + j * pitch
            drawing.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return columns * rows


# supply straps: spaces and enclosures kept by the fill, um
STRAP_SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.6,
               "TopMetal1": 1.64, "TopMetal2": 2.0}
STRAP_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
               "TopMetal1": 1.64, "TopMetal2": 2.0}
# cut: lower metal, upper metal, size, space, lower and upper enclosure
STRAP_CUTS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.22, 0.05, 0.05),
    "Via2": ("Metal2", "Metal3", 0.19, 0.22, 0.05, 0.05),
    "Via3": ("Metal3", "Metal4", 0.19, 0.22, 0.05, 0.05),
    "Via4": ("Metal4", "Metal5", 0.19, 0.22, 0.05, 0.05),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42, 0.10, 0.42),
    "TopVia2": ("TopMetal1", "TopMetal2", 0.90, 1.06, 0.50, 0.50),
}

# Arrays of more than three rows and columns need wider spaces in one direction, the rows'.
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}


def nm(value):
    return int(round(value * 1000))


def region(boxes):
    """A Region in database units from DBoxes or (x1, y1, x2, y2) in um."""
    result = db.Region()
    for box in boxes:
        if not isinstance(box, db.DBox):
            box = db.DBox(*box)
        result.insert(db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)))
    return result.merged()


def existing(drawing, layer, near):
    """Every shape on LAYER, flattened, that touches the Region NEAR grown by 2 um."""
    box = near.bbox().enlarged(2000, 2000)
    shapes = db.Region(drawing.top.begin_shapes_rec_touching(drawing.layers[layer], box))
    return shapes.merged()


def opened(shapes, layer):
    half = nm(STRAP_WIDTH[layer] / 2)
    return shapes.sized(-half).sized(half) & shapes


def insert(drawing, layer, shapes):
    target = drawing.top.shapes(drawing.layers[layer])
    for polygon in shapes.each():
        target.insert(polygon)


def cut_sites(cut, allowed):
    """Cuts in each piece of ALLOWED, wholly inside it and clear of the other pieces'
    cuts: in columns on one grid for the whole cell, so that the cuts of a stack line
    up, and in rows from the piece's bottom."""
    size, space = nm(STRAP_CUTS[cut][2]), nm(STRAP_CUTS[cut][3])
    pitch = size + space
    rise = size + nm(ARRAY_SPACE.get(cut, STRAP_CUTS[cut][3]))
    sites = db.Region()
    for piece in allowed.each():
        box = piece.bbox()
        found = db.Region()
        first = -(-box.left // pitch) * pitch
        for i in range((box.right - size - first) // pitch + 1):
            for j in range((box.height() - size) // rise + 1):
                x, y = first + i * pitch, box.bottom + j * rise
                found.insert(db.Box(x, y, x + size, y + size))
        found = found.inside(db.Region(piece))
        if not sites.is_empty():
            found = found.not_interacting(sites.sized(space - 1))
        sites += found
    return sites


def strap_layer(drawing, cut, below, area):
    """Fill AREA (a Region) on the metal above CUT, clear of every shape already there,
    and join it to the Region BELOW with as many cuts as fit. Only pieces that get a cut
    are drawn. Returns the drawn metal."""
    lower, upper, _, space, low_enclosure, up_enclosure = STRAP_CUTS[cut]
    free = area - existing(drawing, upper, area).sized(nm(STRAP_SPACE[upper]))
    free = opened(free, upper)
    allowed = below.sized(-nm(low_enclosure)) & free.sized(-nm(up_enclosure))
    allowed -= existing(drawing, cut, area).sized(nm(space))
    sites = cut_sites(cut, allowed)
    kept = free.interacting(sites)
    insert(drawing, cut, sites)
    insert(drawing, upper, kept)
    return kept


def strap_stack(drawing, metal1, areas):
    """Supply fill from Metal1 up: AREAS maps Metal2 and the metals above, as far as
    wanted, to the Region each may take. Returns the drawn metal of each."""
    kept = {"Metal1": metal1}
    for cut, (lower, upper, *_) in STRAP_CUTS.items():
        if upper not in areas:
            break
        kept[upper] = strap_layer(drawing, cut, kept[lower], areas[upper])
    return kept


def strap_drops(drawing, strips, net, reach=0.5):
    """Metal1 from each strip of NET in STRIPS down to the tie (the last entry) and
    to its sides, clear of the other nets' Metal1. Returns the net's Metal1 Region."""
    own = region([box for each, box in strips if each == net])
    tie = strips[-1][1]
    near = existing(drawing, "Metal1", own)
    blocked = near.not_interacting(own).sized(nm(STRAP_SPACE["Metal1"]))
    drops = db.Region()
    for each, box in strips[:-1]:
        if each != net:
            continue
        reach_box = region([(box.left - reach, tie.top - 0.3, box.right + reach, box.top)])
        piece = opened(reach_box - blocked, "Metal1")
        drops += piece.interacting(region([box]))
    drops.merge()
    insert(drawing, "Metal1", drops)
    return (drops + own).merged()


def strap_cuts(drawing, cut, lower, upper):
    """As many cuts as fit between two Regions already drawn."""
    _, _, _, space, low_enclosure, up_enclosure = STRAP_CUTS[cut]
    allowed = lower.sized(-nm(low_enclosure)) & upper.sized(-nm(up_enclosure))
    if allowed.is_empty():
        return db.Region()
    allowed -= existing(drawing, cut, allowed).sized(nm(space))
    sites = cut_sites(cut, allowed)
    insert(drawing, cut, sites)
    return sites
