#!/usr/bin/env python3
"""Wiring strays onto Cs in ramp_core's capacitance extraction, and the errors they make in LSB."""

import argparse
import collections
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "build", "extracted", "ramp_core.spice")

# design constants
LSB = 0.010
CF = 8e-12
CS = 250e-15
VREF = 0.320
STEP = CS / CF * VREF
VDDA_TYP = 3.3
VDDA_LOW = 3.0
VDDA_HIGH = 3.6
CODE_MID = 85
CODE_FULL = 127
# S3 and S4 couple only the part of their gate swing below turn-on (VRST plus a
# threshold), so this does not scale with VDDA.
OFF_SWING = 1.15

# gates that swing by the full VDDA while the top plate floats, with the sign of the swing.
# The dummies' gates move at the two edges of the float and are counted as full swings.
FLOAT_SWINGS = {"g1": -1, "g1b": +1, "g2": +1, "g1eb": +1, "g2eb": -1}
SWITCH_GATES = ("g1e", "g2e")
GATE_ORDER = ("g1", "g1b", "g2", "g1eb", "g2eb", "g1e", "g2e")
PREFIX = "XSW_"

TOP = "cs_top"
BOTTOM = "cs_bot"
VG = "vg"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")


class StraysError(Exception):
    pass


def spice_number(text, number):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise StraysError(f"line {number}: '{text}' is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# netlist reading
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StraysError(f"line {number}: continuation with no line before it")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))
    return lines


def device_nodes(fields):
    letter = fields[0][0].lower()
    positional = [field for field in fields[1:] if "=" not in field]
    if letter == "m":
        return positional[:4]
    if letter in "rld":
        return positional[:2]
    return positional[:-1]


def pick_subcircuit(path, text):
    subcircuits = []
    current = None
    for number, fields in logical_lines(text):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StraysError(f"line {number}: .subckt inside .subckt {current[0]}")
            if len(fields) < 2:
                raise StraysError(f"line {number}: .subckt without a name")
            current = (fields[1], fields[2:], [])
        elif keyword.startswith(".ends"):
            if current is None:
                raise StraysError(f"line {number}: .ends without .subckt")
            subcircuits.append(current)
            current = None
        elif current is not None:
            current[2].append((number, fields))
    if current is not None:
        raise StraysError(f"{path}: .subckt {current[0]} has no .ends")
    if not subcircuits:
        raise StraysError(f"{path}: no .subckt")

    named = [subckt for subckt in subcircuits if subckt[0].lower() == "ramp_core"]
    if named:
        return named[0]
    if len(subcircuits) == 1:
        return subcircuits[0]
    raise StraysError(f"{path}: {len(subcircuits)} subcircuits and none is ramp_core")


def read_extraction(path):
    """Nets (lower case) and the summed C lines, in F, keyed by their pair of nets."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise StraysError(f"cannot read {path}: {error}")

    _, ports, body = pick_subcircuit(path, text)
    nets = {port.lower() for port in ports}
    strays = collections.defaultdict(float)
    for number, fields in body:
        if fields[0].startswith("."):
            continue
        if fields[0][0].lower() == "c":
            if len(fields) != 4:
                raise StraysError(f"line {number}: C line with {len(fields)} fields, not 4")
            first, second = fields[1].lower(), fields[2].lower()
            strays[frozenset((first, second))] += spice_number(fields[3], number)
            nets.update((first, second))
        else:
            nets.update(node.lower() for node in device_nodes(fields))
    return nets, strays


# figures
def measure(nets, strays):
    if TOP not in nets:
        raise StraysError(f"no net {TOP} in the netlist")
    for gate in GATE_ORDER:
        if (PREFIX + gate).lower() not in nets:
            raise StraysError(f"no net {PREFIX}{gate} in the netlist, so it is not ramp_core")

    def to_top(net):
        return strays.get(frozenset((TOP, net.lower())), 0.0)

    gates = {gate: to_top(PREFIX + gate) for gate in GATE_ORDER}
    swing = sum(sign * gates[gate] for gate, sign in FLOAT_SWINGS.items())
    imbalance = gates["g1e"] - gates["g2e"]
    plate = to_top(BOTTOM)

    figures = {
        "swing_fF": swing * 1e15,
        "swing_lsb_code85": swing * VDDA_TYP / CF * CODE_MID / LSB,
        "swing_lsb_supply": swing * (VDDA_HIGH - VDDA_LOW) / CF * CODE_FULL / LSB,
        "gate_imbalance_fF": imbalance * 1e15,
        "gate_imbalance_lsb_code85": imbalance * OFF_SWING / CF * CODE_MID / LSB,
        "plate_fF": plate * 1e15,
        "plate_lsb_code85": plate / CS * CODE_MID * STEP / LSB,
    }
    for gate in GATE_ORDER:
        figures[f"{TOP}_to_{PREFIX}{gate}_fF"] = gates[gate] * 1e15
    figures[f"{TOP}_to_{VG}_fF"] = to_top(VG) * 1e15
    return figures


def figure(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def main(argv):
    parser = argparse.ArgumentParser(description="Strays onto Cs in ramp_core's extraction.")
    parser.add_argument("extracted", nargs="?", default=DEFAULT)
    args = parser.parse_args(argv[1:])
    try:
        figures = measure(*read_extraction(args.extracted))
    except StraysError as error:
        sys.exit(f"strays: {error}")
    for name, value in figures.items():
        print(f"{name} = {figure(value)}")


if __name__ == "__main__":
    main(sys.argv)
