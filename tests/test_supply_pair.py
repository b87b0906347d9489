import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tb"))
import power_pair  # noqa: E402
import supply_pair  # noqa: E402


def test_expand_writes_in_nested_includes(tmp_path):
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "a.sp").write_text("title\n.include $ROOT/tb/b.inc\n.end\n")
    (tmp_path / "tb" / "b.inc").write_text("R1 a b 1k\n.include $ROOT/tb/c.inc\n")
    (tmp_path / "tb" / "c.inc").write_text("C1 b 0 1p\n")
    text = supply_pair.expand(str(tmp_path), "tb/a.sp")
    assert text == "title\nR1 a b 1k\nC1 b 0 1p\n\n.end\n"


def test_expand_fails_on_a_missing_include(tmp_path):
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "a.sp").write_text("title\n.include $ROOT/tb/none.inc\n")
    with pytest.raises(supply_pair.BenchError):
        supply_pair.expand(str(tmp_path), "tb/a.sp")


def test_expand_fails_on_an_include_loop(tmp_path):
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "a.sp").write_text("title\n.include $ROOT/tb/b.inc\n")
    (tmp_path / "tb" / "b.inc").write_text(".include $ROOT/tb/a.sp\n")
    with pytest.raises(supply_pair.BenchError):
        supply_pair.expand(str(tmp_path), "tb/a.sp")


@pytest.mark.parametrize("run", supply_pair.RUNS)
def test_both_decks_are_typed_out_after_the_header_and_cells(tmp_path, monkeypatch, run):
    for image in supply_pair.LOGIC:
        if not os.path.exists(os.path.join(ROOT, "build", "logic", image)):
            pytest.fail("build/logic is missing: run 'make logic' first")
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = supply_pair.write_deck(os.path.abspath(ROOT), run, str(tmp_path / run))
    lines = open(deck).read().splitlines()
    assert lines[0].startswith("gadwall-ramp supply bench")
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /corner/cells.spice"
    assert lines[3].endswith("sg13g2_stdcell.spice")
    text = "\n".join(lines)
    assert "$ROOT" not in text and ".include $" not in text
    for image in supply_pair.LOGIC:
        assert f'sim_args=["./{image}"]' in text
        assert os.path.islink(tmp_path / run / image)
    assert text.count(".tran ") == 1 and "vdda_start" in text


@pytest.mark.parametrize("line", ["Error: time reversal", "doAnalyses: TRAN:  Timestep too small; time",
                                  "run simulation(s) aborted"])
def test_failed_runs_are_seen_in_the_log(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: x\n{line}\nmore\n")
    assert supply_pair.failed(str(log)) == line


def test_a_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nNo. of Data Rows : 12\n")
    assert supply_pair.failed(str(log)) is None


def test_the_bench_fails_without_signoff_settings(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert supply_pair.main([]) == 1


def test_straps_put_resistors_between_the_pins_and_the_core():
    text = ("* top\n.subckt gadwall_dac VDDA VDDD VSS\nXCORE VDDA VDDD VSS VREF VRST int ramp_core\n"
            "XBIAS VDDA VSS bias\n.ends gadwall_dac\n")
    strapped = supply_pair.with_straps(text, 207.0, 1.5)
    assert "XCORE core_vdda VDDD core_vss VREF" in strapped
    assert "XBIAS VDDA VSS bias" in strapped
    assert "RSTRAPA VDDA core_vdda 207\nRSTRAPS VSS core_vss 1.5\n.ends gadwall_dac" in strapped


def test_straps_fail_without_the_core_instance():
    with pytest.raises(supply_pair.BenchError):
        supply_pair.with_straps("XBIAS VDDA VSS bias\n.ends gadwall_dac\n", 1.0, 1.0)


@pytest.mark.parametrize("run", power_pair.RUNS)
def test_both_power_decks_are_typed_out_with_the_transistor_logic(tmp_path, monkeypatch, run):
    if not os.path.exists(os.path.join(ROOT, "build", "logic", "gadwall_logic.sp")):
        pytest.fail("build/logic is missing: run 'make logic' first")
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = supply_pair.write_deck(os.path.abspath(ROOT), run, str(tmp_path / run), deck=f"tb/power_{run}.sp",
                                  images=())
    lines = open(deck).read().splitlines()
    assert lines[0].startswith("gadwall-ramp power bench")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    text = "\n".join(lines)
    assert "$ROOT" not in text and "ivlng" not in text
    assert ".subckt gadwall_logic " in text and ".subckt gadwall_ramp " in text
    assert text.count(".tran ") == 1 and "v(xdut.xhb.ga)" in text


def test_the_power_bench_fails_without_signoff_settings(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert power_pair.main() == 1
