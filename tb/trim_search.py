#!/usr/bin/env python3
"""Trim bench: binary search of TRIM in RESET at 27 C and 3.3 V, then the code-0 level
after S5 opens, at the corner's temperature and supply, trimmed and untrimmed.

The whole search runs in one ngspice process, driven through its pipe mode, so every
run of it sees the same mismatch sample.
"""

import argparse
import os
import re
import subprocess
import sys

VRST = 0.400
LSB = 0.010
CS_OVER_CF = 250e-15 / 8e-12
TOP_CODE = 127
MID_CODE = 8
SEARCH_STOP = "48u"
ZERO_STOP = "80u"
ZERO_AT = "78u"
MARK = "@@done@@"
MAX_STEPS = ("0.5u", "0.2u", "1u", "0.1u")


class SimulationError(Exception):
    pass


def binary_search(out_at, bits=4):
    """Trim code whose RESET level lies closest to VRST.

    out_at(code) returns OUT in RESET at that code; raising the code raises OUT. Each
    code is simulated once: a level the search has already taken is reused.
    """
    levels = {}

    def level_at(code):
        if code not in levels:
            levels[code] = out_at(code)
        return levels[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if level_at(trial) < VRST:
            code = trial
    below = level_at(code)
    if code + 1 < (1 << bits):
        above = level_at(code + 1)
        if abs(above - VRST) < abs(below - VRST):
            return code + 1, above
    return code, below


def gain_error(reset_int):
    """Code 127's move, in LSB, from the OTA offset that int shows in RESET: the offset
    enters each of the 127 steps as (Cs / Cf) x Vos."""
    return abs(reset_int - VRST) * CS_OVER_CF * TOP_CODE / LSB


def pick_balanced(readings):
    """The code whose larger error, zero level or code 127's move, is least.

    READINGS maps a code to (zero error, code-127 move), both in LSB."""
    return min(sorted(readings), key=lambda code: max(readings[code]))


def parse_value(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.M)
    if not match:
        raise SimulationError(f"no value for {name} in ngspice's answer")
    return float(match.group(1))


class Ngspice:
    def __init__(self, deck, folder):
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.log = open(os.path.join(folder, "trim.log"), "w")
        self.command("set num_threads=1")

    def command(self, *lines):
        for line in lines + (f"echo {MARK}",):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        answer = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            answer.append(line)
        else:
            raise SimulationError("ngspice ended early")
        text = "".join(answer)
        for line in answer:
            if re.search(r"timestep too small|simulation\(s\) aborted|error", line, flags=re.I):
                raise SimulationError(line.strip())
        return text

    def level(self, stop, at):
        return self.levels(stop, {"level": ("out", at)})["level"]

    def levels(self, stop, probes):
        """Node voltages of one run, each probe a name: (node, time)."""
        # ngspice at times stopped on the kit's PSP models with 'timestep too small' during
        # the power-up ramp that the runs once began with. A stopped run is repeated with
        # another maximum step, on the same mismatch sample, up to four tries; a fourth
        # stop fails the bench.
        measures = [f"meas tran {name} find v({node}) at={at}" for name, (node, at) in probes.items()]
        for attempt, step in enumerate(MAX_STEPS):
            try:
                text = self.command(f"tran 20n {stop} 0 {step}", *measures, "print " + " ".join(probes))
                return {name: parse_value(text, name) for name in probes}
            except SimulationError:
                if attempt == len(MAX_STEPS) - 1:
                    raise
            finally:
                self.command("destroy all")

    def set_code(self, code, vddd):
        self.command(*(f"alter vt{bit} dc = {vddd * ((code >> bit) & 1)}" for bit in range(4)))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait(timeout=60)
        self.log.close()


def write_deck(folder, root):
    fixture = open(os.path.join(root, "tb", "core_fixture.inc")).read().replace("$ROOT", root)
    start = open(os.path.join(root, "tb", "core_start.inc")).read()
    phases = open(os.path.join(root, "tb", "trim_phases.inc")).read()
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write("gadwall-ramp trim search\n")
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(f".param trim = {MID_CODE}\n")
        handle.write(phases)
        handle.write(fixture)
        handle.write(start)
        handle.write(".options method=gear reltol=1e-4\n.end\n")
    return deck


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--neighbours", action="store_true",
                        help="also read the codes either side of the one found, and keep the "
                             "one whose larger error, zero or code 127's move, is least")
    args = parser.parse_args(argv)
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_search: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    spice = Ngspice(write_deck(folder, root), folder)
    try:
        # Each run starts with the rails and references up and the core asleep (the
        # fixture's starting state, whose include sets VDDD and the references), not from
        # a power-up ramp. The search runs in RESET at 27 C and 3.3 V.
        spice.command("option temp=27", "alter @vvdda[pwl] = [ 0 3.3 1 3.3 ]")

        def out_at(code):
            spice.set_code(code, vddd)
            return spice.level(SEARCH_STOP, SEARCH_STOP)

        code, reset_level = binary_search(out_at)

        # Code 0 after S5 opens, at the corner. int in RESET, where the OTA is in unity
        # gain, gives the OTA's own offset, which also enters every step.
        spice.command(f"option temp={temp}", f"alter @vvdda[pwl] = [ 0 {vdd} 1 {vdd} ]")
        probes = {"level": ("out", ZERO_AT), "offset": ("int", SEARCH_STOP)}
        spice.set_code(code, vddd)
        trimmed = spice.levels(ZERO_STOP, probes)
        if code == MID_CODE:
            untrimmed = trimmed
        else:
            spice.set_code(MID_CODE, vddd)
            untrimmed = spice.levels(ZERO_STOP, probes)

        # the codes either side, read at the corner as the one found
        readings = {code: trimmed}
        if args.neighbours:
            for neighbour in (code - 1, code + 1):
                if 0 <= neighbour < 1 << 4:
                    spice.set_code(neighbour, vddd)
                    readings[neighbour] = spice.levels(ZERO_STOP, probes)
    except SimulationError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    finally:
        spice.close()

    print(f"zero_trimmed_lsb = {abs(trimmed['level'] - VRST) / LSB:.6g}")
    print(f"zero_untrimmed_lsb = {abs(untrimmed['level'] - VRST) / LSB:.6g}")
    print(f"trim_code = {code}")
    print(f"reset_level_v = {reset_level:.6g}")
    print(f"ota_offset_trimmed_mv = {(trimmed['offset'] - VRST) * 1000:.6g}")
    print(f"ota_offset_untrimmed_mv = {(untrimmed['offset'] - VRST) * 1000:.6g}")
    print(f"gain_error_trimmed_lsb = {gain_error(trimmed['offset']):.6g}")
    print(f"gain_error_untrimmed_lsb = {gain_error(untrimmed['offset']):.6g}")
    if args.neighbours:
        errors = {c: (abs(r["level"] - VRST) / LSB, gain_error(r["offset"])) for c, r in readings.items()}
        balanced = pick_balanced(errors)
        print(f"balanced_code = {balanced}")
        print(f"zero_balanced_lsb = {errors[balanced][0]:.6g}")
        print(f"gain_error_balanced_lsb = {errors[balanced][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
