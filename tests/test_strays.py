import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "strays.py")
CORE = os.path.join(os.path.dirname(__file__), "cases", "strays_core.spice")
GATES = ("g1", "g1b", "g2", "g1e", "g2e", "g1eb", "g2eb")


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def draw(tmp_path, strays, top="cs_top"):
    """A ramp_core with every gate net on a device line and the given C lines to the top plate."""
    lines = ["* ramp_core, made up", ".subckt ramp_core VDDA VSS VREF VRST INT",
             f"X0 {top} cs_bot cap_cmim w=12.86u l=12.86u"]
    for number, gate in enumerate(GATES, 1):
        lines.append(f"X{number} {top} XSW_{gate} VRST VSS sg13_hv_nmos w=0.6u l=0.45u")
    for number, (net, value) in enumerate(strays.items()):
        lines.append(f"Cw{number} {top} {net} {value}")
    lines.append(".ends")
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def edit(tmp_path, pattern, replacement):
    original = open(CORE).read()
    text = re.sub(pattern, replacement, original, flags=re.IGNORECASE | re.MULTILINE)
    assert text != original
    path = tmp_path / "edited.spice"
    path.write_text(text)
    return path


# known answer
def test_case_file_figures():
    values = figures(CORE)
    assert values["swing_fF"] == pytest.approx(-0.5, abs=1e-4)
    assert values["swing_lsb_code85"] == pytest.approx(-1.753, abs=1e-3)
    assert values["swing_lsb_supply"] == pytest.approx(-0.476, abs=1e-3)
    assert values["gate_imbalance_fF"] == pytest.approx(0.5, abs=1e-4)
    assert values["gate_imbalance_lsb_code85"] == pytest.approx(0.611, abs=1e-3)
    assert values["cs_top_to_vg_fF"] == pytest.approx(0.25, abs=1e-4)


def test_split_lines_in_both_orders_add_up():
    values = figures(CORE)
    assert values["cs_top_to_XSW_g1_fF"] == pytest.approx(1.0, abs=1e-4)
    assert values["cs_top_to_XSW_g1e_fF"] == pytest.approx(0.8, abs=1e-4)
    assert values["cs_top_to_XSW_g2e_fF"] == pytest.approx(0.3, abs=1e-4)


def test_capacitor_device_is_not_a_stray():
    values = figures(CORE)
    assert values["plate_fF"] == pytest.approx(1.2, abs=1e-4)
    assert values["plate_lsb_code85"] == pytest.approx(0.408, abs=1e-3)


def test_gate_without_a_wire_beside_the_plate_is_zero():
    values = figures(CORE)
    for gate in ("g1b", "g1eb", "g2eb"):
        assert values[f"cs_top_to_XSW_{gate}_fF"] == 0.0


@pytest.mark.parametrize("gate, sign", [
    ("g1", -1), ("g1b", +1), ("g2", +1), ("g1eb", +1), ("g2eb", -1), ("g1e", 0), ("g2e", 0),
])
def test_sign_of_each_gate_in_the_swing(tmp_path, gate, sign):
    values = figures(draw(tmp_path, {f"xsw_{gate}": "2f"}))
    assert values["swing_fF"] == pytest.approx(2.0 * sign, abs=1e-4)
    assert values["swing_lsb_code85"] == pytest.approx(7.0125 * sign, abs=1e-3)
    assert values["swing_lsb_supply"] == pytest.approx(1.905 * sign, abs=1e-3)


def test_gate_imbalance_in_both_orders(tmp_path):
    g1e_larger = figures(draw(tmp_path, {"XSW_g1e": "1.5f", "XSW_g2e": "0.5f"}))
    g2e_larger = figures(draw(tmp_path, {"XSW_g1e": "0.5f", "XSW_g2e": "1.5f"}))
    assert g1e_larger["gate_imbalance_fF"] == pytest.approx(1.0, abs=1e-4)
    assert g1e_larger["gate_imbalance_lsb_code85"] == pytest.approx(1.222, abs=1e-3)
    assert g2e_larger["gate_imbalance_fF"] == pytest.approx(-1.0, abs=1e-4)
    assert g2e_larger["gate_imbalance_lsb_code85"] == pytest.approx(-1.222, abs=1e-3)
    assert g1e_larger["swing_fF"] == g2e_larger["swing_fF"] == 0.0


def test_spice_suffixes(tmp_path):
    values = figures(draw(tmp_path, {"XSW_g2": "1500a", "XSW_g1b": "0.0005p", "vg": "1e-15"}))
    assert values["swing_fF"] == pytest.approx(2.0, abs=1e-4)
    assert values["cs_top_to_vg_fF"] == pytest.approx(1.0, abs=1e-4)


# refused inputs
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


@pytest.mark.parametrize("pattern, replacement", [
    (r"^Cw2 XSW_g2 cs_top 5e-16$", "Cw2 XSW_g2 cs_top"),
    (r"^Cw2 XSW_g2 cs_top 5e-16$", "Cw2 XSW_g2 cs_top 5e-16 m=2"),
    (r"^Cw2 XSW_g2 cs_top 5e-16$", "Cw2 XSW_g2 cs_top {cw}"),
    (r"^Cw2 XSW_g2 cs_top 5e-16$", "Cw2 XSW_g2 cs_top 5e-16e"),
])
def test_garbled_c_line_fails(tmp_path, pattern, replacement):
    result = run(edit(tmp_path, pattern, replacement))
    assert result.returncode != 0
    assert "line 15" in result.stderr


@pytest.mark.parametrize("pattern, replacement, named", [
    (r"\bcs_top\b", "plate", "cs_top"),                              # no top plate
    (r"^.*XSW_g2eb.*\n", "", "XSW_g2eb"),                             # a gate net absent
    (r"^\.(subckt ramp_core|ends).*\n", "", ".subckt"),               # no subcircuit
])
def test_a_missing_part_fails_and_is_named(tmp_path, pattern, replacement, named):
    result = run(edit(tmp_path, pattern, replacement))
    assert result.returncode != 0
    assert named in result.stderr
