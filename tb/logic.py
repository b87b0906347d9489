#!/usr/bin/env python3
"""Logic bench: the RTL benches of ramp_ctrl and stim_ctrl, and the reset test on their mapped netlists."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("ramp_ctrl", "stim_ctrl")
BENCHES = {
    "logic_bench": ["tb/logic_bench.sv", "model/gadwall_ramp.sv", "rtl/ramp_ctrl.sv"],
    "stim_bench": ["tb/stim_bench.sv", "rtl/stim_ctrl.sv"],
}
SHOWN = 20
TIME_LIMIT = 300


class BenchError(Exception):
    pass


def script_path(block):
    return f"scripts/synth_{block}.ys"


def netlist_path(block):
    return f"build/logic/{block}.v"


def synth_script(text, block, netlist):
    """A block's synthesis script with its one write_verilog sent to netlist instead of build/."""
    built = netlist_path(block)
    pattern = re.compile(rf"^([ \t]*write_verilog\b.*\s){re.escape(built)}[ \t]*$", flags=re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"{script_path(block)}: expected one 'write_verilog ... {built}' line")
    return pattern.sub(lambda match: match.group(1) + netlist, text)


def figure(text, name):
    """The one line 'name = integer' of a run's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled line {lines[0][:80]!r}")
    return int(found.group(1))


def parse_bench(text):
    """(checks, failures, failure lines) of the RTL bench's output."""
    checks = figure(text, "checks")
    failures = figure(text, "failures")
    listed = [line.strip() for line in text.splitlines() if line.startswith("FAIL ")]
    if failures > checks:
        raise BenchError(f"{failures} failures out of {checks} checks")
    if len(listed) != failures:
        raise BenchError(f"the bench counted {failures} failures but listed {len(listed)}")
    return checks, failures, listed


def combine(results):
    """(checks, failures, failure lines) over several benches' parse_bench results."""
    checks = sum(result[0] for result in results)
    failures = sum(result[1] for result in results)
    listed = [line for result in results for line in result[2]]
    return checks, failures, listed


def parse_reset(text):
    """(unknowns, unknown output lines) of the reset test's output."""
    unknowns = figure(text, "unknowns")
    listed = [line.strip() for line in text.splitlines() if line.startswith("unknown output ")]
    if len(listed) != unknowns:
        raise BenchError(f"the reset test counted {unknowns} unknown outputs but listed {len(listed)}")
    return unknowns, listed


def run(command, log, cwd):
    """Run a tool with its output in log. Returns its standard output."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]}: not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIME_LIMIT} s, see {log}") from None
    with open(log, "w") as handle:
        handle.write(done.stdout)
        handle.write(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def cell_models():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for path in paths:
        if not os.path.exists(path):
            raise BenchError(f"{path}: missing")
    return paths


def run_bench(root, folder, bench):
    """Compile and run one RTL bench. Returns its output."""
    sources = BENCHES[bench]
    for path in sources:
        if not os.path.exists(os.path.join(root, path)):
            raise BenchError(f"{path}: missing")
    image = os.path.join(folder, f"{bench}.vvp")
    run(["iverilog", "-g2012", "-s", bench, "-o", image, *sources],
        os.path.join(folder, f"{bench}_iverilog.log"), root)
    return run(["vvp", "-n", image], os.path.join(folder, f"{bench}.log"), root)


def map_block(root, folder, block):
    """Map this copy's RTL of one block into folder. Returns the netlist's path."""
    script = os.path.join(root, script_path(block))
    if not os.path.exists(script):
        raise BenchError(f"{script_path(block)}: missing")
    netlist = os.path.join(folder, f"{block}.v")
    copy = os.path.join(folder, f"synth_{block}.ys")
    with open(copy, "w") as handle:
        handle.write(synth_script(open(script).read(), block, netlist))
    run(["yosys", "-q", "-s", copy, "-l", os.path.join(folder, f"{block}_synth.log")],
        os.path.join(folder, f"{block}_yosys.log"), root)
    if not os.path.exists(netlist):
        raise BenchError(f"yosys wrote no {netlist}")
    return netlist


def run_reset(root, folder):
    """Map this copy's RTL into folder and run the reset test on it. Returns its output."""
    netlists = [map_block(root, folder, block) for block in BLOCKS]

    # Yosys writes no timescale, so one goes in front of the netlist. The cells' specify
    # blocks give Icarus 'sorry' notes, which are expected.
    timescale = os.path.join(folder, "timescale.v")
    with open(timescale, "w") as handle:
        handle.write("`timescale 1ns/1ps\n")
    image = os.path.join(folder, "reset_test.vvp")
    run(["iverilog", "-g2012", "-s", "reset_test", "-o", image, "tb/reset_test.sv", timescale, *netlists, *cell_models()],
        os.path.join(folder, "reset_test_iverilog.log"), root)
    return run(["vvp", "-n", image], os.path.join(folder, "reset_test.log"), root)


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench"))
    os.makedirs(folder, exist_ok=True)
    try:
        checks, failures, misses = combine([parse_bench(run_bench(ROOT, folder, bench)) for bench in BENCHES])
        unknowns, unknown_lines = parse_reset(run_reset(ROOT, folder))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in misses[:SHOWN]:
        print(line)
    if len(misses) > SHOWN:
        print(f"... and {len(misses) - SHOWN} more failed checks in the bench logs in {folder}")
    for line in unknown_lines:
        print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
