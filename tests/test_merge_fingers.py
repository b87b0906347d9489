import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")


def merged():
    with open(CASE) as handle:
        return [line.split() for line in merge_fingers.merge(handle.readlines())]


def params(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def test_parallel_fingers_become_one_device():
    devices = [w for w in merged() if w[0].startswith("X") and w[5] == "sg13_hv_pmos"]
    source = [w for w in devices if w[2] == "BIAS" and params(w)["l"] == "4u"]
    assert len(source) == 1
    assert source[0][1:5] == ["OUT", "BIAS", "VDDA", "VDDA"]
    values = params(source[0])
    assert values["w"] == "1.5u" and values["ng"] == "3"
    # the flipped finger's drain area lands on OUT's side
    assert merge_fingers.value(values["ad"], 0) == pytest.approx(0.17e-12 + 0.1e-12 + 0.17e-12)
    assert merge_fingers.value(values["as"], 0) == pytest.approx(0.2e-12 + 0.3e-12 + 0.2e-12)
    assert merge_fingers.value(values["pd"], 0) == pytest.approx((1.68 + 1 + 1.68) * 1e-6)
    assert values["pre_layout"] == "0"


def test_other_gate_or_length_stays_apart():
    devices = [w for w in merged() if w[0].startswith("X") and w[5] == "sg13_hv_pmos"]
    assert sorted((w[2], params(w)["l"]) for w in devices) == [("BIAS", "2u"), ("BIAS", "4u"), ("VSS", "4u")]


def test_shorted_dummies_go_and_the_rest_stays():
    lines = merged()
    assert not any(w[0] == "X5" for w in lines)
    assert not any(w[0] == "X6" for w in lines)
    assert ["X7", "OUT", "VSS", "cap_cmim", "l=12.86u", "w=12.86u"] in lines
    assert ["Cw0", "OUT", "BIAS", "1.5e-16"] in lines
    assert lines[-1] == [".ends"]


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    result = run(CASE, tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "8 devices in, 4 out" in result.stdout


def test_bad_input_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt core A B\nX0 A B A B sg13_hv_nmos w=zero l=1u\n.ends\n")
    short = tmp_path / "short.spice"
    short.write_text(".subckt core A B\nX0 A B sg13_hv_nmos w=1u l=1u\n.ends\n")
    for path in (tmp_path / "missing.spice", garbled, short):
        result = run(path, tmp_path / "out.spice")
        assert result.returncode != 0
        assert "merge_fingers:" in result.stderr


def test_small_couplings_go_to_ground_and_nets_keep_their_total():
    lines = [".subckt core A B cs_top VSS\n", "Cw0 A B 5e-17\n", "Cw1 A B 2e-16\n",
             "Cw2 A cs_top 1e-18\n", "Cw3 A VSS 3e-17\n", "Cw4 B A 2e-17\n", ".ends\n"]
    out = [line.split() for line in merge_fingers.ground_small(lines, 1e-16, {"cs_top"})]
    assert ["Cw1", "A", "B", "2e-16"] in out
    assert ["Cw2", "A", "cs_top", "1e-18"] in out
    grounded = {w[1]: float(w[3]) for w in out if w[0].startswith("Cground")}
    assert grounded["A"] == pytest.approx(5e-17 + 3e-17 + 2e-17)
    assert grounded["B"] == pytest.approx(5e-17 + 2e-17)
    assert all(w[2] == "VSS" for w in out if w[0].startswith("Cground"))
    assert out[-1] == [".ends"]


def test_a_garbled_coupling_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.ground_small([".subckt c A B\n", "Cw0 A B\n", ".ends\n"], 1e-16, set())
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.ground_small([".subckt c A B\n", "Cw0 A B tiny\n", ".ends\n"], 1e-16, set())
