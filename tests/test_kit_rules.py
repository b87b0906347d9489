import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

LAYOUT = os.path.join(os.path.dirname(__file__), "..", "layout")
sys.path.insert(0, LAYOUT)
import kit_rules  # noqa: E402

SCRIPT = os.path.join(LAYOUT, "kit_rules.py")
ACTIV, PSD, NWELL, NBULAY = (1, 0), (14, 0), (31, 0), (32, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def draw(shapes, layout=None, name="TOP"):
    """A cell of boxes, each (layer, (left, bottom, right, top)) in um."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, cell


def tie(*box):
    return [(ACTIV, box), (PSD, box)]


def lu_b(shapes):
    return kit_rules.lu_b_margin(*draw(shapes))


def wide_space(shapes):
    return kit_rules.wide_space_margin(*draw(shapes))


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)],
                          capture_output=True, text=True, timeout=60)


# LU.b

def test_lu_b_straight_across():
    # N+ 2 x 2 um, its far side 15.0 um from the tie's near side
    assert lu_b([(ACTIV, (0, 0, 2, 2))] + tie(-14, 0, -13, 2)) == pytest.approx(5.0, abs=0.02)


def test_lu_b_diagonal_is_euclidean():
    # the far corner (2, 2) is 9 and 12 um from the tie's corner (-7, -10): 15.0 um
    assert lu_b([(ACTIV, (0, 0, 2, 2))] + tie(-8, -11, -7, -10)) == pytest.approx(5.0, abs=0.02)


def test_lu_b_farthest_point_inside_an_edge():
    # a strip 30 um long with a tie past each end: its vertices are 1 um from a tie and
    # its middle 16 um
    strip = [(ACTIV, (0, 0, 30, 1))] + tie(-2, 0, -1, 1) + tie(31, 0, 32, 1)
    assert lu_b(strip) == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farther_area_in_either_order(order):
    areas = [(ACTIV, (5, 0, 6, 1)), (ACTIV, (12, 0, 13, 1))]  # far sides 6 and 13 um out
    assert lu_b(tie(-1, 0, 0, 1) + areas[::order]) == pytest.approx(7.0, abs=0.02)


def test_lu_b_violation_is_negative():
    assert lu_b([(ACTIV, (24, 0, 25, 1))] + tie(-1, 0, 0, 1)) == pytest.approx(-5.0, abs=0.02)


def test_lu_b_leaves_out_wells_and_their_p_plus():
    base = [(ACTIV, (0, 0, 1, 1))] + tie(-11, 0, -10, 1)  # 11 um: margin 9
    # N+ 60 um away inside NWell and inside nBuLay is not judged
    wells = [(ACTIV, (60, 0, 61, 1)), (NWELL, (59, -1, 62, 2)),
             (ACTIV, (0, 60, 1, 61)), (NBULAY, (-1, 59, 2, 62))]
    # P+ Activ inside NWell beside the N+ is not a tie
    well_p_plus = tie(2, 0, 3, 1) + [(NWELL, (1.5, -0.5, 3.5, 1.5))]
    assert lu_b(base) == pytest.approx(9.0, abs=0.02)
    assert lu_b(base + wells + well_p_plus) == pytest.approx(9.0, abs=0.02)


def test_lu_b_counts_shapes_of_placed_cells():
    layout, child = draw([(ACTIV, (0, 0, 1, 1))], name="NFET")
    layout, top = draw(tie(-1, 0, 0, 1), layout)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10.0, 0.0)))
    assert kit_rules.lu_b_margin(layout, top) == pytest.approx(9.0, abs=0.02)


def test_lu_b_needs_n_plus_and_a_tie():
    with pytest.raises(kit_rules.RuleError, match="no N\\+ area"):
        lu_b(tie(0, 0, 1, 1))
    with pytest.raises(kit_rules.RuleError, match="no substrate tie"):
        lu_b([(ACTIV, (0, 0, 1, 1))] + tie(5, 0, 6, 1) + [(NWELL, (4, -1, 7, 2))])


# wide-metal spacing

def test_metal2_wide_line_beside_a_line():
    line = [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.3, 5, 1.5))]
    assert wide_space(line) == pytest.approx(0.06, abs=0.005)


def test_metal3_plate_takes_the_0_6_rule():
    plate = [(METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.7, 12, 13.2))]
    assert wide_space(plate) == pytest.approx(0.1, abs=0.005)
    # beside only 5 um of the plate the run is short of 10 um, and 0.24 um holds
    short = [(METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.5, 5, 13))]
    assert wide_space(short) == pytest.approx(0.26, abs=0.005)


def test_topmetal2_wide_line():
    line = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.5, 0, 12.5, 60))]
    assert wide_space(line) == pytest.approx(-0.5, abs=0.005)


def test_metal1_threshold_and_run():
    # 0.35 um is wide on Metal1 (above 0.30); the neighbour runs 1.5 um beside it
    assert wide_space([(METAL1, (0, 0, 5, 0.35)), (METAL1, (1, 0.6, 2.5, 0.8))]) == \
        pytest.approx(0.03, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_takes_the_closer_neighbour_in_either_order(order):
    neighbours = [(METAL2, (0, 1.3, 5, 1.5)), (METAL2, (0, -0.45, 5, -0.25))]
    assert wide_space([(METAL2, (0, 0, 5, 1))] + neighbours[::order]) == \
        pytest.approx(0.01, abs=0.005)


def test_spacing_violation_is_negative():
    assert wide_space([(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.2, 5, 1.4))]) == \
        pytest.approx(-0.04, abs=0.005)


def test_narrow_lines_and_short_runs_are_not_judged():
    judged = [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.3, 5, 1.5))]  # 0.06
    narrow_pair = [(METAL2, (20, 0, 25, 0.3)), (METAL2, (20, 0.5, 25, 0.8))]  # 0.2 um apart
    short_run = [(METAL2, (2, -0.4, 2.8, -0.2))]  # 0.2 um from the wide line over 0.8 um
    assert wide_space(judged + narrow_pair + short_run) == pytest.approx(0.06, abs=0.005)


def test_run_is_that_of_the_wide_part():
    # wide for 0.5 um only, then 0.3 um wide for 10 um along the same edge, with a line
    # 0.2 um below all of it: the wide part's run is 0.5 um, so the pair is not judged,
    # and the figure is the 0.3 um pair of a wide line elsewhere
    tapered = [(METAL2, (0, 0, 0.5, 1)), (METAL2, (0.5, 0, 10.5, 0.3)),
               (METAL2, (0, -0.4, 10.5, -0.2))]
    elsewhere = [(METAL2, (30, 0, 35, 1)), (METAL2, (30, 1.3, 35, 1.5))]
    assert wide_space(tapered + elsewhere) == pytest.approx(0.06, abs=0.005)


def test_own_continuation_counts_only_across_a_gap():
    # the wide line's own narrow continuation turns back 0.25 um beside it: a gap
    hook = [(METAL2, (0, 0, 5, 1)), (METAL2, (5, 0, 5.2, 1.45)), (METAL2, (0, 1.25, 5.2, 1.45))]
    assert wide_space(hook) == pytest.approx(0.01, abs=0.005)
    # a wide line with narrow stubs and nothing across a gap within reach: its nearest
    # neighbour 4 um away is the figure
    stubs = [(METAL2, (0, 0, 5, 1)), (METAL2, (5, 0.4, 8, 0.6)), (METAL2, (2, 1, 2.2, 3)),
             (METAL2, (0, 5, 5, 5.2))]
    assert wide_space(stubs) == pytest.approx(3.76, abs=0.005)


def test_no_wide_line_is_an_error():
    with pytest.raises(kit_rules.RuleError, match="no wide line"):
        wide_space([(METAL2, (0, 0, 5, 0.3)), (METAL2, (0, 0.5, 5, 0.8))])


# the command

def write(tmp_path, shapes, name="TOP"):
    layout, _ = draw(shapes, name=name)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


CASE = [(ACTIV, (0, 0, 2, 2))] + tie(-14, 0, -13, 2) + \
    [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.3, 5, 1.5))]


def test_command_prints_two_lines(tmp_path):
    result = run(write(tmp_path, CASE, "RAMP"), "--cell", "RAMP")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["lu_b_margin_um", "wide_space_margin_um"]
    assert all(re.fullmatch(r"-?\d+\.\d{3}", line.split(" = ")[1]) for line in lines)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(5.0, abs=0.02)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(0.06, abs=0.0005)


def test_command_fails_on_bad_input(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(256)) * 8)
    cases = [
        (tmp_path / "missing.gds", []),
        (junk, []),
        (write(tmp_path, CASE), ["--cell", "NOPE"]),
        (write(tmp_path, CASE[:1] + [(METAL2, (0, 0, 5, 1))]), []),  # N+ with no tie
    ]
    for path, extra in cases:
        result = run(path, *extra)
        assert result.returncode != 0
        assert result.stdout == ""
        assert "kit_rules:" in result.stderr


def test_command_wants_the_cell_in_the_netlist(tmp_path):
    gds = write(tmp_path, CASE, "RAMP")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt RAMP A B\n.ends\n")
    assert run(gds, "--netlist", netlist).returncode == 0
    netlist.write_text(".subckt OTHER A B\n.ends\n")
    result = run(gds, "--netlist", netlist)
    assert result.returncode != 0 and "no subcircuit RAMP" in result.stderr
    assert run(gds, "--netlist", tmp_path / "missing.spice").returncode != 0
