import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tb"))
import logic  # noqa: E402

BENCH_OUTPUT = """FAIL 180.014 us [slow ph1] expected no overlap of ph1/ph1e and ph2/ph2e gates (ph1 1 ph1e 0 ph2 0 ph2e 1)
FAIL 207.500 us [slow ph1] expected code 1: model's phases_overlap low through the conversion
checks = 5120
failures = 2
tb/logic_bench.sv:427: $finish called at 106420000000 (1ps)
"""

RESET_OUTPUT = """unknown output sleep with CLK held high: x
outputs with CLK held low: ph1 ph1e ph2 ph2e rst sleep sleep_buf done 00000110
outputs with CLK held high: ph1 ph1e ph2 ph2e rst sleep sleep_buf done 00000x10
unknowns = 1
"""


# parsing
def test_bench_output_gives_its_figures():
    checks, failures, listed = logic.parse_bench(BENCH_OUTPUT)
    assert (checks, failures) == (5120, 2)
    assert listed[0].startswith("FAIL 180.014 us [slow ph1]")


def test_reset_output_gives_its_figures():
    unknowns, listed = logic.parse_reset(RESET_OUTPUT)
    assert unknowns == 1
    assert listed == ["unknown output sleep with CLK held high: x"]


@pytest.mark.parametrize("output", [
    BENCH_OUTPUT.replace("failures = 2\n", ""),
    BENCH_OUTPUT.replace("checks = 5120\n", ""),
    BENCH_OUTPUT.replace("failures = 2", "failures = 2x"),
    BENCH_OUTPUT.replace("checks = 5120", "checks = -1"),
    BENCH_OUTPUT.replace("failures = 2", "failures = 2\nfailures = 0"),
    BENCH_OUTPUT.replace("failures = 2", "failures = 3"),
    BENCH_OUTPUT.replace("checks = 5120", "checks = 1"),
    "",
])
def test_a_missing_or_garbled_bench_line_fails(output):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(output)


STIM_OUTPUT = """FAIL 5345.014 us [slow dis] expected no overlap of the pha, phb, dump and dis gates but dump with dis (pha 1 phb 0 dump 0 dis 1)
checks = 552845
failures = 1
tb/stim_bench.sv:387: $finish called at 604180000000 (1ps)
"""


def test_the_benches_add_into_one_figure():
    checks, failures, listed = logic.combine([logic.parse_bench(BENCH_OUTPUT), logic.parse_bench(STIM_OUTPUT)])
    assert (checks, failures) == (5120 + 552845, 3)
    assert len(listed) == 3
    assert listed[2].startswith("FAIL 5345.014 us [slow dis]")


def test_every_block_has_a_bench_and_a_script():
    for block in logic.BLOCKS:
        assert any(f"rtl/{block}.sv" in sources for sources in logic.BENCHES.values())
        assert os.path.exists(os.path.join(ROOT, logic.script_path(block)))


@pytest.mark.parametrize("output", [
    RESET_OUTPUT.replace("unknowns = 1\n", ""),
    RESET_OUTPUT.replace("unknowns = 1", "unknowns = x"),
    RESET_OUTPUT.replace("unknowns = 1", "unknowns = 0"),
])
def test_a_missing_or_garbled_reset_line_fails(output):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(output)


# synthesis scripts
@pytest.mark.parametrize("block", logic.BLOCKS)
def test_the_netlist_goes_to_the_run_folder(block):
    text = open(os.path.join(ROOT, logic.script_path(block))).read()
    copy = logic.synth_script(text, block, f"/run/{block}.v")
    assert "build/" not in copy
    assert copy.count(f"/run/{block}.v") == 1
    assert copy.replace(f"/run/{block}.v", logic.netlist_path(block)) == text


def test_a_script_without_its_write_verilog_fails():
    with pytest.raises(logic.BenchError):
        logic.synth_script("read_slang rtl/ramp_ctrl.sv\nsynth -top ramp_ctrl\n", "ramp_ctrl", "/run/ramp_ctrl.v")


def test_a_script_writing_another_block_fails():
    text = open(os.path.join(ROOT, logic.script_path("ramp_ctrl"))).read()
    with pytest.raises(logic.BenchError):
        logic.synth_script(text, "stim_ctrl", "/run/stim_ctrl.v")


def test_a_missing_tool_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "checks" not in capsys.readouterr().out


# planted faults
@pytest.mark.parametrize("fault, bench, message", [
    ("ph2e_early.patch", "logic_bench", "no overlap of ph1/ph1e and ph2/ph2e gates"),
    ("pha_over_dis.patch", "stim_bench", "no overlap of the pha, phb, dump and dis gates"),
])
def test_the_logic_fault_fails_the_bench(tmp_path, fault, bench, message):
    for tool in ("patch", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    for folder in ("rtl", "model"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    (tmp_path / "tb").mkdir()
    shutil.copy(os.path.join(ROOT, "tb", f"{bench}.sv"), tmp_path / "tb")
    with open(os.path.join(ROOT, "tests", "faults", fault)) as patch:
        subprocess.run(["patch", "-p1"], stdin=patch, cwd=tmp_path, check=True, capture_output=True)
    run = tmp_path / "run"
    run.mkdir()
    checks, failures, listed = logic.parse_bench(logic.run_bench(str(tmp_path), str(run), bench))
    assert failures > 0
    assert any(message in line for line in listed)
