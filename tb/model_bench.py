#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameters from them, the model in
Icarus, and at typ the transistor ramp that the model is judged against.

Block runs (tb/model_blocks.sp, tb/model_step.sp) are made at VDDA 3.0 and 3.6 V and at
the corner's own supply, each deck typed out after $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
The model runs once for each supply, so it also predicts how the step run's step and the
code-127 level move from 3.0 to 3.6 V.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from supply_pair import INCLUDE, BenchError, expand, failed  # noqa: E402

VRST = 0.400
LSB = 0.010
CS_OVER_CF = 250e-15 / 8e-12
TOP_CODE = 127
STEP_BENCH_TRANSFERS = 16
SUPPLIES = (3.0, 3.6)
STEP_SUPPLIES = "foreach supply 3.0 3.6"
STEP_PHASES = ".include $ROOT/tb/model_step_phases.inc"
RAMP_PHASES = ".include $ROOT/tb/model_ramp_phases.inc"
MODEL_SOURCES = ("tb/model_run.sv", "model/gadwall_ramp.sv", "rtl/ramp_ctrl.sv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# decks

def write_deck(root, source, folder, replacements):
    """A project deck with its includes written in, after the corner's header and cells."""
    path = os.path.join(root, source)
    if not os.path.exists(path):
        raise BenchError(f"{source}: missing")
    text = open(path).read()
    for old, new in replacements:
        if old not in text:
            raise BenchError(f"{source}: no line '{old}' to replace")
        text = text.replace(old, new)
    text = INCLUDE.sub(lambda match: expand(root, match.group(1), (source,)), text)
    if "$ROOT" in text:
        raise BenchError(f"{source}: a $ROOT outside an include line")
    title, body = text.split("\n", 1)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(title + "\n")
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(body)
    return deck


def start(deck):
    folder = os.path.dirname(deck)
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, log, process


def finish(run, name):
    """The run's log text; a failed run raises."""
    folder, log, process = run
    code = process.wait()
    log.close()
    path = os.path.join(folder, "run.log")
    reason = failed(path)
    if code != 0 or reason:
        raise BenchError(f"{name}: ngspice exit {code}" + (f", {reason}" if reason else ""))
    return open(path).read()


# block run logs

def parse_blocks(text):
    """OTA offset against int and trim code, and the buffer's offset against its input."""
    table = {"trim_offset": [], "ota_offset": [], "buffer": []}
    pattern = re.compile(rf"^(trim_offset|ota_offset|buffer) ({NUMBER}) ({NUMBER})\s*$", flags=re.M)
    for name, first, second in pattern.findall(text):
        table[name].append((float(first), float(second)))
    expected = {"trim_offset": 16, "ota_offset": 15, "buffer": 15}
    for name, count in expected.items():
        if len(table[name]) != count:
            raise BenchError(f"block run: {len(table[name])} {name} lines, expected {count}")
    codes = [int(code) for code, _ in table["trim_offset"]]
    if codes != list(range(16)):
        raise BenchError("block run: trim codes out of order")
    levels = [level for level, _ in table["ota_offset"]]
    if levels != sorted(levels):
        raise BenchError("block run: OTA levels out of order")
    return table


def parse_levels(text, supplies, count):
    """OUT at each code of a step run or ramp, in volts, for each supply."""
    pattern = re.compile(rf"^level ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", flags=re.M)
    levels = {supply: {} for supply in supplies}
    for supply, index, error_mv in pattern.findall(text):
        supply, index = float(supply), int(round(float(index)))
        if supply not in levels:
            raise BenchError(f"step run: a level at VDDA {supply} V, which was not asked for")
        levels[supply][index] = VRST + index * LSB + float(error_mv) / 1000
    result = {}
    for supply, found in levels.items():
        if sorted(found) != list(range(count + 1)):
            raise BenchError(f"step run: {len(found)} levels at VDDA {supply} V, expected {count + 1}")
        result[supply] = [found[index] for index in range(count + 1)]
    return result


# parameters

def interpolate(table, level):
    """Linear between the table's points, held at its ends, as the model does."""
    if level <= table[0][0]:
        return table[0][1]
    for (low, low_value), (high, high_value) in zip(table, table[1:]):
        if level <= high:
            return low_value + (level - low) / (high - low) * (high_value - low_value)
    return table[-1][1]


def buffer_fit(points):
    """Offset at VRST and gain of OUT against the buffer's input, by least squares."""
    inputs = [level for level, _ in points]
    outputs = [level + offset for level, offset in points]
    mean_in = sum(inputs) / len(inputs)
    mean_out = sum(outputs) / len(outputs)
    spread = sum((level - mean_in) ** 2 for level in inputs)
    if spread == 0:
        raise BenchError("buffer run: one input level only")
    gain = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    offset = mean_out + gain * (VRST - mean_in) - VRST
    return offset, gain


def parameters(blocks, step_levels):
    """The model's parameters at one supply, from its block runs there."""
    table = blocks["ota_offset"]
    offset, gain = buffer_fit(blocks["buffer"])
    integrator = [VRST + (level - VRST - offset) / gain for level in step_levels]
    s5_step = integrator[0] - VRST - interpolate(table, VRST)

    # each transfer: x' - x = g (VREF_eff + V(x')) + V(x') - V(x)
    estimates = []
    for before, after in zip(integrator, integrator[1:]):
        moved = interpolate(table, after) - interpolate(table, before)
        estimates.append((after - before - moved) / CS_OVER_CF - interpolate(table, after))
    return {
        "vrst": VRST,
        "cs_over_cf": CS_OVER_CF,
        "vref_effective": sum(estimates) / len(estimates),
        "s5_step": s5_step,
        "buffer_offset": offset,
        "buffer_gain": gain,
    }


def write_parameters(path, supply, corner, values, blocks):
    with open(path, "w") as handle:
        handle.write(f"# written by tb/model_bench.py from the block runs at {corner}, VDDA {supply} V\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")
        for level, offset in blocks["ota_offset"]:
            handle.write(f"ota_offset {level:.9g} {offset:.9g}\n")
        for code, offset in blocks["trim_offset"]:
            handle.write(f"trim_offset {int(code)} {offset:.9g}\n")


# model

def compile_model(root, folder):
    image = os.path.join(folder, "model.vvp")
    sources = [os.path.join(root, path) for path in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    return image


def run_model(image, parameter_file):
    """The model's OUT at codes 0 to 127."""
    result = subprocess.run(["vvp", "-n", image, f"+params={parameter_file}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model run: vvp exit {result.returncode}: {result.stdout.strip()[-300:]}")
    found = {}
    for index, level in re.findall(rf"^level (\d+) ({NUMBER})\s*$", result.stdout, flags=re.M):
        found[int(index)] = float(level)
    if sorted(found) != list(range(TOP_CODE + 1)):
        raise BenchError(f"model run: {len(found)} levels, expected {TOP_CODE + 1}")
    return [found[index] for index in range(TOP_CODE + 1)]


def endpoint_inl(levels):
    """Largest |INL| against the line through codes 0 and 127, in that line's LSB."""
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise BenchError("model run: OUT does not rise")
    return max(abs(level - levels[0] - code * step) for code, level in enumerate(levels)) / step


def agreement(model, transistors):
    if len(model) != len(transistors):
        raise BenchError("model and transistor ramps differ in length")
    return max(abs(a - b) for a, b in zip(model, transistors)) / LSB


def write_levels(path, columns):
    """OUT against code, one column a source, for the plot."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write("code " + " ".join(names) + "\n")
        for code in range(TOP_CODE + 1):
            handle.write(f"{code} " + " ".join(f"{columns[name][code]:.9f}" for name in names) + "\n")


# bench

def main():
    root = os.getcwd()
    try:
        folder = measure.environment("SIGNOFF_DIR")
        corner = measure.environment("SIGNOFF_CORNER")
        vdd = round(float(measure.environment("SIGNOFF_VDD")), 3)
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            measure.environment(name)
        supplies = sorted(set(SUPPLIES) | {vdd})
        supply_list = "foreach supply " + " ".join(f"{supply:.2f}" for supply in supplies)

        # transistor runs: the step run at every supply, and at typ the ramp beside it
        steps = start(write_deck(root, "tb/model_step.sp", os.path.join(folder, "step"),
                                 [(STEP_SUPPLIES, supply_list)]))
        ramp = None
        if corner == "typ":
            ramp = start(write_deck(root, "tb/model_step.sp", os.path.join(folder, "ramp"),
                                    [(STEP_SUPPLIES, f"foreach supply {vdd:.2f}"), (STEP_PHASES, RAMP_PHASES)]))
        blocks = {}
        for supply in supplies:
            run = start(write_deck(root, "tb/model_blocks.sp", os.path.join(folder, f"blocks_{supply:.2f}"),
                                   [(".param vsupply = {vdd}", f".param vsupply = {supply}")]))
            blocks[supply] = parse_blocks(finish(run, f"block run at {supply} V"))
        step_levels = parse_levels(finish(steps, "step run"), supplies, 8)

        # the model at each supply
        image = compile_model(root, folder)
        model = {}
        values = {}
        for supply in supplies:
            values[supply] = parameters(blocks[supply], step_levels[supply])
            path = os.path.join(folder, f"params_{supply:.2f}.txt")
            write_parameters(path, supply, corner, values[supply], blocks[supply])
            model[supply] = run_model(image, path)

        here = model[vdd]
        table = blocks[vdd]["ota_offset"]
        figures = {}
        columns = {"model": here}
        if ramp:
            transistors = parse_levels(finish(ramp, "transistor ramp"), [vdd], TOP_CODE)[vdd]
            columns["transistors"] = transistors
            figures["agreement_lsb"] = agreement(here, transistors)
            figures["transistor_inl_lsb"] = endpoint_inl(transistors)
        write_levels(os.path.join(folder, "levels.txt"), columns)
        figures["inl_lsb"] = endpoint_inl(here)
        figures["zero_error_mv"] = (here[0] - VRST) * 1000
        figures["top_error_mv"] = (here[TOP_CODE] - VRST - TOP_CODE * LSB) * 1000
        figures["step_mv"] = (here[STEP_BENCH_TRANSFERS] - here[0]) / STEP_BENCH_TRANSFERS * 1000
        figures["ota_offset_uv"] = interpolate(table, VRST) * 1e6
        figures["ota_offset_span_uv"] = (table[-1][1] - table[0][1]) * 1e6
        figures["trim_step_mv"] = (blocks[vdd]["trim_offset"][15][1] - blocks[vdd]["trim_offset"][0][1]) / 15 * 1000
        figures["s5_step_mv"] = values[vdd]["s5_step"] * 1000
        figures["vref_effective_mv"] = values[vdd]["vref_effective"] * 1000
        figures["buffer_offset_uv"] = values[vdd]["buffer_offset"] * 1e6
        figures["buffer_gain"] = values[vdd]["buffer_gain"]

        # from 3.0 to 3.6 V: the step run's own change, and the model's two predictions
        low, high = step_levels[SUPPLIES[0]], step_levels[SUPPLIES[1]]
        count = len(low) - 1
        figures["step_run_change_lsb"] = abs((high[-1] - high[0]) - (low[-1] - low[0])) / count * TOP_CODE / LSB
        low, high = model[SUPPLIES[0]], model[SUPPLIES[1]]
        step_change = ((high[STEP_BENCH_TRANSFERS] - high[0]) - (low[STEP_BENCH_TRANSFERS] - low[0]))
        figures["predicted_step_change_lsb"] = abs(step_change) / STEP_BENCH_TRANSFERS * TOP_CODE / LSB
        figures["predicted_shift_lsb"] = abs(high[TOP_CODE] - low[TOP_CODE]) / LSB
    except (BenchError, measure.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
