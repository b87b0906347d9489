"""Netlist lint for the hand-written blocks: ngspice folds case, so two spellings of one
name inside a subcircuit are one net."""

import collections
import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def case_collisions(text):
    text = re.sub(r"\n\+", " ", text)
    found = []
    names = collections.defaultdict(set)
    subckt = None
    for line in text.split("\n"):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subckt, names = fields[1], collections.defaultdict(set)
            for port in fields[2:]:
                names[port.lower()].add(port)
        elif keyword.startswith(".ends"):
            found += [(subckt, sorted(v)) for v in names.values() if len(v) > 1]
            subckt = None
        elif subckt and fields[0][0].upper() in "XMRC":
            nodes = [f for f in fields[1:] if "=" not in f]
            nodes = nodes[:-1] if fields[0][0].upper() in "XM" else nodes[:2]
            for node in nodes:
                names[node.lower()].add(node)
    return found


@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(ROOT, "ip", "*.sp"))))
def test_no_net_differs_only_in_case(path):
    assert case_collisions(open(path).read()) == []


def test_lint_finds_a_case_collision():
    text = ".subckt core T0 OUT\nXA T0 t0 OUT shifter\nXB t0 OUT ota\n.ends core\n"
    assert case_collisions(text) == [("core", ["T0", "t0"])]


def test_lint_passes_distinct_names():
    text = ".subckt core T0 OUT\nXA T0 tr0 OUT shifter\n.ends core\n"
    assert case_collisions(text) == []
