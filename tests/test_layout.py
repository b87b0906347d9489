import collections
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import ramp_core  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def core_devices(extra=None):
    paths = [os.path.join(ROOT, "ip", name + ".sp") for name in ramp_core.SCHEMATICS]
    subcircuits = ramp_core.read_subcircuits(paths)
    if extra:
        subcircuits["switch_array"]["lines"].append(extra.split())
    return {d[0]: d for d in ramp_core.flatten(subcircuits, "ramp_core")}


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


def test_the_rows_hold_every_finger_once():
    devices = core_devices()
    placed = collections.Counter()
    for entries in ramp_core.ROWS:
        if entries[0] == "caps":
            placed.update(entries[1:])
            continue
        for entry in entries:
            if entry.startswith("dummy:"):
                continue
            path, _, fingers, _, _, _ = ramp_core.resolve(devices, entry)
            placed[path] += fingers
    for path, (_, model, _, values) in devices.items():
        if model == "cap_cmim" and not path.startswith("XSW/"):
            continue
        assert placed[path] == values.get("ng", 1), path
    assert set(placed) <= set(devices)


def test_a_dummy_ties_every_terminal_to_one_net():
    devices = core_devices()
    _, model, fingers, nets, width, length = ramp_core.resolve(devices, "dummy:XOTA/tail=XOTA/XM2")
    assert model == "sg13_hv_pmos" and fingers == 1
    assert nets == {"d": "XOTA/tail", "g": "XOTA/tail", "s": "XOTA/tail", "b": "XOTA/tail"}
    assert (width, length) == (pytest.approx(5.0), pytest.approx(2.0))
