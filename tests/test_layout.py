import collections
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import draw  # noqa: E402
import ramp_core  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def core_devices(extra=None):
    paths = [os.path.join(ROOT, "ip", name + ".sp") for name in ramp_core.SCHEMATICS]
    subcircuits = draw.read_subcircuits(paths)
    if extra:
        subcircuits["switch_array"]["lines"].append(extra.split())
    return {d[0]: d for d in draw.flatten(subcircuits, "ramp_core")}


def test_the_core_flattens_to_its_kit_devices():
    devices = core_devices()
    models = collections.Counter(model for _, model, _, _ in devices.values())
    assert models["cap_cmim"] == 1 + 32 + 1 + 4
    assert devices["XCAP/XCS"][2] == ["cs_top", "cs_bot"]
    assert devices["XSW/XS4"][2] == ["cs_top", "XSW/g2e", "vg", "VSS"]
    assert devices["XOTA/XM2"][3] == {"w": pytest.approx(20.0), "l": pytest.approx(2.0), "ng": 4}


def test_an_estimated_wire_load_in_the_core_is_refused():
    with pytest.raises(SystemExit):
        core_devices("CW_G1 g1 VSS 3f")


def row_entries(item):
    """The entries of one item of ROWS: a row, an aligned block or the caps."""
    if isinstance(item, tuple) and item[0] == "aligned":
        return [entry for row in item[1] for cell in row for entry in cell]
    if isinstance(item, tuple):
        return []
    return item


def test_the_rows_hold_every_finger_once():
    devices = core_devices()
    placed = collections.Counter()
    for item in ramp_core.ROWS:
        if isinstance(item, tuple) and item[0] == "caps":
            placed.update(item[1])
            continue
        for entry in row_entries(item):
            if entry.startswith(("dummy:", "gap:")):
                continue
            path, _, fingers, _, _, _ = draw.resolve(devices, entry)
            placed[path] += fingers
    for path, (_, model, _, values) in devices.items():
        if model == "cap_cmim" and not path.startswith("XSW/"):
            continue
        assert placed[path] == values.get("ng", 1), path
    assert set(placed) <= set(devices)


def test_each_shifter_keeps_to_its_own_column():
    for item in ramp_core.ROWS:
        if isinstance(item, tuple) and item[0] == "aligned":
            for column in range(len(item[1][0])):
                cells = {entry.split("/")[1] for row in item[1] for entry in row[column]
                         if not entry.startswith("XSW/XG")}
                assert len(cells) <= 1, cells


def test_aligned_columns_start_at_the_same_x_in_every_row():
    devices = core_devices()
    drawing = draw.Drawing("test")
    block = [[["XSW/XLS_T1/XM1"], ["XSW/XLS_T2/XM1", "XSW/XLS_T2/XM3"]],
             [["XSW/XLS_T1/XM7", "XSW/XLS_T1/XM8"], ["XSW/XLS_T2/XM7"]]]
    rows, starts = draw.align(drawing, devices, block)
    for row, cells in zip(rows, block):
        index = row.index(cells[1][0])
        assert draw.row_width(drawing, devices, row[:index]) + draw.DEVICE_GAP == pytest.approx(starts[1])
    # the wider cell sets the column: T1's two 5 um long PMOS against one short NMOS
    assert starts[1] > draw.row_width(drawing, devices, block[0][0]) + 2 * draw.DEVICE_GAP


def channel(base, pins):
    lane = draw.Channel(base, +1)
    for net, x in pins:
        lane.add(net, x, base)
    return lane


def test_a_net_with_close_pins_gets_a_trunk_among_them():
    channels = [channel(0.0, [("a", 10.0), ("b", 100.0), ("c", 12.0)]),
                channel(20.0, [("a", 11.0), ("b", 200.0), ("c", 11.0)])]
    local = draw.plan_local(channels, ["c"], 300.0, [])
    assert set(local) == {"a"}          # b spans 100 um, c is forced to the right
    assert 10.0 - 4 * draw.TRACK <= local["a"] <= 11.0 + 4 * draw.TRACK


def test_trunks_that_overlap_in_height_keep_a_track_apart():
    channels = [channel(0.0, [("a", 10.0), ("b", 10.0)]), channel(20.0, [("a", 10.0), ("b", 10.0)])]
    local = draw.plan_local(channels, [], 300.0, [(10.0, 0.6, -5.0, 30.0)])
    assert set(local) == {"a", "b"}
    assert abs(local["a"] - local["b"]) >= draw.TRACK
    for x in local.values():
        assert abs(x - 10.0) >= draw.TRACK / 2 + 0.6


def test_a_dummy_ties_every_terminal_to_one_net():
    devices = core_devices()
    _, model, fingers, nets, width, length = draw.resolve(devices, "dummy:XOTA/tail=XOTA/XM2")
    assert model == "sg13_hv_pmos" and fingers == 1
    assert nets == {"d": "XOTA/tail", "g": "XOTA/tail", "s": "XOTA/tail", "b": "XOTA/tail"}
    assert (width, length) == (pytest.approx(5.0), pytest.approx(2.0))


def test_check_placed_wants_every_finger_once():
    devices = {"XA": ("XA", "sg13_hv_nmos", [], {"ng": 4}), "XC": ("XC", "cap_cmim", [], {"w": 4.0}),
               "XR": ("XR", "rppd", [], {"w": 0.5})}
    draw.check_placed("t", devices, {"XA": 4})
    for placed in ({"XA": 3}, {"XA": 5}, {}):
        with pytest.raises(SystemExit):
            draw.check_placed("t", devices, placed)
    draw.check_placed("t", devices, {"XA": 4, "XC": 1}, ["XA", "XC"])
    with pytest.raises(SystemExit):
        draw.check_placed("t", devices, {"XA": 4}, ["XA", "XC"])
