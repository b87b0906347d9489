import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def blocks_text(offset_slope=-2e-4, trim_step=2.3e-3, buffer_offset=1e-3, buffer_gain=0.999):
    lines = []
    for code in range(16):
        lines.append(f"trim_offset {code} {(code - 8) * trim_step:.6g}")
    for index in range(15):
        level = 0.4 + 0.1 * index
        lines.append(f"ota_offset {level:.6g} {5e-5 + offset_slope * (level - 0.4):.6g}")
        out = 0.4 + buffer_offset + buffer_gain * (level - 0.4)
        lines.append(f"buffer {level:.6g} {out - level:.6g}")
    return "\n".join(lines) + "\n"


# block run log

def test_blocks_parsed():
    table = model_bench.parse_blocks(blocks_text())
    assert len(table["ota_offset"]) == 15
    assert table["trim_offset"][15][1] == pytest.approx(7 * 2.3e-3)


def test_blocks_missing_line_fails():
    text = blocks_text().replace("trim_offset 3 ", "trim_offset_missing 3 ")
    with pytest.raises(BenchError):
        model_bench.parse_blocks(text)


def test_blocks_garbled_number_fails():
    text = blocks_text().replace("ota_offset 0.5 ", "ota_offset 0.5x ")
    with pytest.raises(BenchError):
        model_bench.parse_blocks(text)


# buffer fit

def test_buffer_fit_known_answer():
    table = model_bench.parse_blocks(blocks_text(buffer_offset=1.5e-3, buffer_gain=0.995))
    offset, gain = model_bench.buffer_fit(table["buffer"])
    assert offset == pytest.approx(1.5e-3, abs=1e-6)
    assert gain == pytest.approx(0.995, abs=1e-5)


# step run and ramp log

def test_levels_parsed_in_volts():
    text = "level 3.00 0 0.5\nlevel 3.00 1 -0.25\nlevel 3.60 0 0.1\nlevel 3.60 1 0.2\n"
    levels = model_bench.parse_levels(text, [3.0, 3.6], 1)
    assert levels[3.0] == pytest.approx([0.4005, 0.40975])
    assert levels[3.6][1] == pytest.approx(0.4102)


def test_levels_missing_code_fails():
    text = "level 3.00 0 0.5\nlevel 3.60 0 0.1\nlevel 3.60 1 0.2\n"
    with pytest.raises(BenchError):
        model_bench.parse_levels(text, [3.0, 3.6], 1)


def test_levels_unasked_supply_fails():
    text = "level 3.00 0 0.5\nlevel 3.00 1 0.5\nlevel 3.30 0 0.5\n"
    with pytest.raises(BenchError):
        model_bench.parse_levels(text, [3.0], 1)


# parameters from a step run made by the model's own equations

def model_steps(vref_effective, s5_step, table, count=8):
    level = 0.4 + model_bench.interpolate(table, 0.4) + s5_step
    levels = [level]
    for _ in range(count):
        guess = level + model_bench.CS_OVER_CF * (vref_effective + model_bench.interpolate(table, level))
        offset = model_bench.interpolate(table, guess)
        level = level + model_bench.CS_OVER_CF * (vref_effective + offset) + offset - model_bench.interpolate(table, level)
        levels.append(level)
    return levels


def test_parameters_recover_step_and_opening():
    blocks = model_bench.parse_blocks(blocks_text(offset_slope=-3e-3, buffer_offset=0.0, buffer_gain=1.0))
    levels = model_steps(0.3184, 2.4e-4, blocks["ota_offset"])
    values = model_bench.parameters(blocks, levels)
    assert values["vref_effective"] == pytest.approx(0.3184, abs=2e-5)
    assert values["s5_step"] == pytest.approx(2.4e-4, abs=1e-7)


def test_parameters_undo_the_buffer():
    blocks = model_bench.parse_blocks(blocks_text(buffer_offset=2e-3, buffer_gain=0.99))
    levels = model_steps(0.32, 0.0, blocks["ota_offset"])
    seen = [0.4 + 2e-3 + 0.99 * (level - 0.4) for level in levels]
    values = model_bench.parameters(blocks, seen)
    assert values["vref_effective"] == pytest.approx(0.32, abs=2e-5)
    assert values["s5_step"] == pytest.approx(0.0, abs=1e-7)


# figures

def test_inl_of_a_bow():
    levels = [0.4 + 0.01 * code + 2e-3 * (code / 127) * (1 - code / 127) * 4 for code in range(128)]
    step = 0.01
    assert model_bench.endpoint_inl(levels) == pytest.approx(2e-3 / step, rel=1e-3)


def test_inl_of_a_line_is_zero():
    levels = [0.41 + 0.0099 * code for code in range(128)]
    assert model_bench.endpoint_inl(levels) == pytest.approx(0.0, abs=1e-9)


def test_inl_falling_ramp_fails():
    with pytest.raises(BenchError):
        model_bench.endpoint_inl([1.0 - 0.01 * code for code in range(128)])


def test_agreement_either_order():
    model = [0.4 + 0.01 * code for code in range(128)]
    transistors = list(model)
    transistors[40] += 3e-3
    transistors[90] -= 1e-3
    assert model_bench.agreement(model, transistors) == pytest.approx(0.3)
    assert model_bench.agreement(transistors, model) == pytest.approx(0.3)


def test_agreement_length_mismatch_fails():
    with pytest.raises(BenchError):
        model_bench.agreement([0.4] * 128, [0.4] * 127)


def test_interpolation_held_at_ends():
    table = [(0.4, 1.0), (0.5, 2.0)]
    assert model_bench.interpolate(table, 0.3) == 1.0
    assert model_bench.interpolate(table, 0.45) == pytest.approx(1.5)
    assert model_bench.interpolate(table, 0.9) == 2.0
