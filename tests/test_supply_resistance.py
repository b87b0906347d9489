import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

LAYOUT = os.path.join(os.path.dirname(__file__), "..", "layout")
sys.path.insert(0, LAYOUT)
import supply_resistance  # noqa: E402

SCRIPT = os.path.join(LAYOUT, "supply_resistance.py")
ACTIV, CONT, GATPOLY, PSD, NWELL = (1, 0), (6, 0), (5, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL5, TOPMETAL1 = (8, 0), (10, 0), (67, 0), (126, 0)
VIA1, TOPVIA1 = (19, 0), (125, 0)

# the kit's typical sheet resistances, ohm per square
SHEET = {METAL1: 0.110, METAL2: 0.088, METAL5: 0.088, TOPMETAL1: 0.018}


class Sketch:
    """A top cell of boxes, pin labels and placed cells, in um."""

    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, *box, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(*box))

    def pin(self, layer, text, x, y):
        index = self.layout.layer(layer[0], 25)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cell(self, name, shapes):
        cell = self.layout.create_cell(name)
        for layer, box in shapes:
            self.box(layer, *box, cell=cell)
        return cell

    def place(self, cell, x, y, rotation=0, parent=None):
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))

    def contact(self, name, x, y):
        """A tie PCell of one contact centred on (x, y)."""
        cell = self.cell(name, [(CONT, (-0.08, -0.08, 0.08, 0.08))])
        self.place(cell, x, y)

    def result(self, net="VDDA"):
        return supply_resistance.resistance(self.layout, self.top, net)

    def write(self, tmp_path, name="case"):
        path = tmp_path / f"{name}.gds"
        self.layout.write(str(path))
        return path


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def terminal(sketch, layer, *box):
    """A device whose metal on LAYER is a terminal: a MOS for Metal1, else a MIM's plate."""
    name = "nmosHV" if layer == METAL1 else "cmim"
    sketch.place(sketch.cell(name, [(layer, box)]), 0, 0)


# straight straps

@pytest.mark.parametrize("layer", [METAL1, METAL5, TOPMETAL1])
@pytest.mark.parametrize("width, length", [(1.0, 10.0), (0.2, 6.0), (2.0, 20.0)])
def test_strap_to_a_terminal_is_its_squares(layer, width, length):
    sketch = Sketch()
    sketch.box(layer, 0, 0, length, width)
    sketch.pin(layer, "VDDA", 0, width / 2)
    terminal(sketch, layer, length, 0, length + 1, width)
    result = sketch.result()
    assert result.ohm == pytest.approx(length / width * SHEET[layer], rel=1e-9)
    assert len(result.taps) == 1


@pytest.mark.parametrize("tie", ["ptap1", "ntap1", "ptap1$3", "drawn"])
def test_strap_to_a_tie_contact_is_its_squares(tie):
    # 12 squares from the pin to the contact's centre, and a stub beyond it
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 12.5, 1)
    sketch.pin(METAL1, "VSS", 0, 0.5)
    if tie == "drawn":
        for layer in (ACTIV, PSD):
            sketch.box(layer, 11.5, 0.1, 12.5, 0.9)
        sketch.box(CONT, 11.92, 0.42, 12.08, 0.58)
    else:
        sketch.contact(tie, 12, 0.5)
    result = sketch.result("VSS")
    assert result.ohm == pytest.approx(12 * 0.110, rel=1e-9)
    assert result.where == pytest.approx((12, 0.5))


def test_pin_inside_a_strap_feeds_both_ways():
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 20, 1)
    sketch.pin(METAL1, "VDDA", 8, 0.5)
    sketch.contact("ntap1", 0.5, 0.5)
    terminal(sketch, METAL1, 20, 0, 21, 1)
    ohms = sorted(ohm for ohm, _, _ in sketch.result().taps)
    assert ohms == pytest.approx([7.5 * 0.110, 12 * 0.110], rel=1e-9)


# via cuts

@pytest.mark.parametrize("cuts", [1, 2, 4])
def test_parallel_via_cuts_in_series(cuts):
    # Metal2 from the pin to a column of cuts at x = 5.5, then Metal1 to a terminal. The
    # strap is 0.5 um wide a cut, and each cut sits in the middle of its own half-micron
    # row, so that the current is spread evenly across the strap on either side.
    width = 0.5 * cuts
    sketch = Sketch()
    sketch.box(METAL2, 0, 0, 6, width)
    sketch.box(METAL1, 5, 0, 15, width)
    sketch.pin(METAL2, "VDDA", 0, width / 2)
    for row in range(cuts):
        y = 0.25 + 0.5 * row
        sketch.box(VIA1, 5.405, y - 0.095, 5.595, y + 0.095)
    terminal(sketch, METAL1, 15, 0, 16, width)
    expected = 5.5 / width * 0.088 + 9.0 / cuts + 9.5 / width * 0.110
    assert sketch.result().ohm == pytest.approx(expected, rel=1e-9)


def test_top_via_between_metal5_and_topmetal1():
    # one 0.42 um cut across two rows of 0.42 um, from TopMetal1 down to a MIM's bottom plate
    sketch = Sketch()
    sketch.box(TOPMETAL1, 0, 0, 6, 0.84)
    sketch.box(METAL5, 5, 0, 15, 0.84)
    sketch.pin(TOPMETAL1, "VDDA", 0, 0.42)
    sketch.box(TOPVIA1, 5.29, 0.21, 5.71, 0.63)
    terminal(sketch, METAL5, 15, 0, 16, 0.84)
    expected = 5.5 / 0.84 * 0.018 + 2.2 + 9.5 / 0.84 * 0.088
    assert sketch.result().ohm == pytest.approx(expected, rel=1e-9)


def test_two_straps_in_parallel():
    # Metal1 and Metal2 straps 0.5 x 10 um on top of each other, joined by one cut near
    # each end (centres 0.25 um in); the pin and the terminal are on Metal1
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 10, 0.5)
    sketch.box(METAL2, 0, 0, 10, 0.5)
    sketch.pin(METAL1, "VDDA", 0, 0.25)
    for x in (0.25, 9.75):
        sketch.box(VIA1, x - 0.095, 0.155, x + 0.095, 0.345)
    terminal(sketch, METAL1, 10, 0, 11, 0.5)
    ends = 2 * 0.5 * 0.110                 # half a square of Metal1 at each end
    lower = 19 * 0.110                     # 9.5 um between the cuts
    upper = 9.0 + 19 * 0.088 + 9.0
    expected = ends + lower * upper / (lower + upper)
    assert sketch.result().ohm == pytest.approx(expected, rel=1e-9)


def test_two_side_by_side_straps_between_terminals():
    # the pin on a terminal that feeds two straps of 10 and 20 squares into another
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 10, 1)
    sketch.box(METAL1, 0, 3, 10, 3.5)
    device = sketch.cell("nmos", [(METAL1, (-1, 0, 0, 3.5)), (METAL1, (10, 0, 11, 3.5))])
    sketch.place(device, 0, 0)
    sketch.pin(METAL1, "VDDA", -0.5, 1.75)
    result = sketch.result()
    assert result.ohm == pytest.approx(10 * 20 / 30 * 0.110, rel=1e-9)
    assert sorted(ohm for ohm, _, _ in result.taps)[0] == 0


def test_l_shaped_strap():
    # 9 + 9 squares in the arms and a corner square, which conducts as 0.56 of a square.
    # Tiles of 0.5 um give it 0.71, so 0.2 of a square is allowed, and only above.
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 10, 1)
    sketch.box(METAL1, 9, 0, 10, 10)
    sketch.pin(METAL1, "VDDA", 0, 0.5)
    terminal(sketch, METAL1, 9, 10, 10, 11)
    squares = sketch.result().ohm / 0.110
    assert 18.56 <= squares <= 18.76


# taps

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_taps_in_either_order(order):
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 20, 1)
    sketch.pin(METAL1, "VSS", 0, 0.5)
    for x in (5, 15)[::order]:
        sketch.contact("ptap1", x, 0.5)
    result = sketch.result("VSS")
    assert result.ohm == pytest.approx(15 * 0.110, rel=1e-9)
    assert result.where == pytest.approx((15, 0.5))
    assert [ohm for ohm, _, _ in result.taps] == pytest.approx([15 * 0.110, 5 * 0.110], rel=1e-9)


def test_device_terminal_is_one_node():
    # The strap reaches the end of a 40 um source strip. The strip is fed by its own
    # contacts along it, which are not taps, so the whole strip is one node.
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 10, 1)
    sketch.pin(METAL1, "VDDA", 0, 0.5)
    contacts = [(CONT, (10.42, y, 10.58, y + 0.16)) for y in range(-19, 20, 2)]
    device = sketch.cell("pmosHV$2", [(METAL1, (10, -20, 11, 20)), (METAL1, (12, -20, 13, 20)),
                                      (ACTIV, (10, -20, 13, 20)), (PSD, (10, -20, 13, 20))] + contacts)
    sketch.place(device, 0, 0)
    result = sketch.result()
    assert result.ohm == pytest.approx(10 * 0.110, rel=1e-9)
    assert len(result.taps) == 1
    assert result.label == "Metal1 of pmosHV$2"


def test_devices_in_a_rotated_subcell():
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 10, 1)
    sketch.pin(METAL1, "VDDA", 0, 0.5)
    device = sketch.cell("nmos", [(METAL1, (0, 0, 1, 4))])
    block = sketch.layout.create_cell("block")
    sketch.place(device, 0, 0, parent=block)
    # turned a quarter, the strip lies from x = 10 to 14, y = 0 to 1
    sketch.place(block, 10, 1, rotation=-90)
    assert sketch.result().ohm == pytest.approx(10 * 0.110, rel=1e-9)


def test_drawn_contacts_that_are_no_ties():
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 12, 1)
    sketch.pin(METAL1, "VSS", 0, 0.5)
    terminal(sketch, METAL1, 12, 0, 13, 1)
    # a gate contact, and a contact on N+ outside a well
    sketch.box(GATPOLY, 1.5, 0, 2.5, 1)
    sketch.box(CONT, 1.92, 0.42, 2.08, 0.58)
    sketch.box(ACTIV, 3.5, 0, 4.5, 1)
    sketch.box(CONT, 3.92, 0.42, 4.08, 0.58)
    assert len(sketch.result("VSS").taps) == 1
    # N+ inside a well is a well tie
    sketch.box(NWELL, 3, -0.5, 5, 1.5)
    assert len(sketch.result("VSS").taps) == 2


def test_only_the_nets_own_metal():
    # another net's strap crosses on Metal2 without a cut, and its tie is not counted
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 10, 1)
    sketch.pin(METAL1, "VDDA", 0, 0.5)
    terminal(sketch, METAL1, 10, 0, 11, 1)
    sketch.box(METAL2, 5, -5, 6, 5)
    sketch.box(METAL1, 20, 0, 30, 1)
    sketch.contact("ptap1", 25, 0.5)
    result = sketch.result()
    assert result.ohm == pytest.approx(10 * 0.110, rel=1e-9)
    assert len(result.taps) == 1


# the command

def supplies(tmp_path, name="TOP"):
    sketch = Sketch(name)
    sketch.box(METAL1, 0, 0, 10, 1)
    sketch.pin(METAL1, "VDDA", 0, 0.5)
    terminal(sketch, METAL1, 10, 0, 11, 1)
    sketch.box(METAL1, 0, 5, 20.5, 6)
    sketch.pin(METAL1, "VSS", 0, 5.5)
    sketch.contact("ptap1", 20, 5.5)
    return sketch


def test_command_prints_a_figure_and_a_comment_a_net(tmp_path):
    result = run(supplies(tmp_path).write(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = [line for line in lines if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in figures] == ["VDDA_max_ohm", "VSS_max_ohm"]
    assert all(re.fullmatch(r"\w+ = \d+\.\d{3}", line) for line in figures)
    assert float(figures[0].split(" = ")[1]) == pytest.approx(1.100, abs=0.0005)
    assert float(figures[1].split(" = ")[1]) == pytest.approx(2.200, abs=0.0005)
    comments = [line for line in lines if line.startswith("#")]
    assert len(comments) == 2
    assert "(20.000, 5.500)" in comments[1] and "ptap1" in comments[1]


def test_command_takes_the_nets_asked_for(tmp_path):
    result = run(supplies(tmp_path).write(tmp_path), "--nets", "VSS")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "VSS_max_ohm = 2.200"


def test_command_wants_the_cell_in_the_netlist(tmp_path):
    gds = supplies(tmp_path).write(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt %s VDDA VSS\n.ends\n" % db_top_name(gds))
    assert run(gds, "--netlist", netlist).returncode == 0
    netlist.write_text(".subckt OTHER VDDA VSS\n.ends\n")
    result = run(gds, "--netlist", netlist)
    assert result.returncode != 0 and "another cell" in result.stderr
    assert run(gds, "--netlist", tmp_path / "none.spice").returncode != 0


def db_top_name(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout.top_cell().name


def failing(tmp_path, change):
    sketch = supplies(tmp_path)
    change(sketch)
    failing.count += 1
    return sketch.write(tmp_path, f"case{failing.count}")


failing.count = 0


def test_command_fails_on_bad_input(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(256)) * 8)
    vddd = ["--nets", "VDDA", "VDDD"]
    cases = [
        (tmp_path / "missing.gds", [], "no such file"),
        (junk, [], "not a readable GDS"),
        (failing(tmp_path, lambda s: None), vddd, "VDDD: no pin label"),
        (failing(tmp_path, lambda s: s.pin(METAL2, "VSS", 5, 5.5)), [], "VSS: 2 pin labels"),
        (failing(tmp_path, lambda s: s.pin(METAL1, "VDDD", 40, 40)), vddd, "lies on no Metal1"),
        (failing(tmp_path, lambda s: (s.box(METAL1, 0, 10, 10, 11), s.pin(METAL1, "VDDD", 0, 10.5))),
         vddd, "VDDD: no device terminal or tie contact"),
    ]
    for path, extra, message in cases:
        result = run(path, *extra)
        assert result.returncode != 0, message
        assert result.stdout == ""
        assert "supply_resistance:" in result.stderr and message in result.stderr, result.stderr
