#!/usr/bin/env python3
"""The logic blocks through the stock OpenROAD flow, each timed on its routed layout at the slow and fast corners.

Usage: run.py [BLOCK ...], every block by default.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
STA_SCRIPT = FLOW / "sta.tcl"

# Each block is a subcircuit of its own in the top, placed by the analog block that it
# drives (ramp_ctrl by ramp_core's level shifters, stim_ctrl by the driver's), so each
# goes through the flow on its own floorplan with its own constraints (flow/BLOCK.sdc).
# The figures are the worst slack and the summed violations over the blocks.
BLOCKS = ("ramp_ctrl", "stim_ctrl")

# The platform's extraction rules are nominal. As signoff does for IHP blocks, the
# timing runs scale the routed capacitance up 12% at slow and down 12% at fast.
CORNERS = {"slow": ("SLOW_LIB_FILES", 1.12), "fast": ("FAST_LIB_FILES", 0.88)}
ORFS_FOLDERS = ("logs", "objects", "reports", "results", "sta")
CORES = 2
FLOW_MINUTES = 25

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
MAX_BORROW = re.compile(r"^max time borrow\s+(-?\d+\.\d+)\s*$", re.M)
ACTUAL_BORROW = re.compile(r"^actual time borrow\s+(-?\d+\.\d+)\s*$", re.M)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def work_folder():
    scratch = os.environ.get("SIGNOFF_DIR")
    return Path(scratch) if scratch else ROOT / "build" / "flow"


def make(work, block, targets, log):
    """Run the flow's Makefile on our configuration for one block in the work folder."""
    command = ["make", "-f", str(Path(environment("FLOW_HOME")) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"DESIGN_NAME={block}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"make {' '.join(targets)} ran past {FLOW_MINUTES} minutes; see {log}") from None
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} exited with {done.returncode}; see {log}")
    return read(log)


def flow_variables(work, block, names):
    """The values the flow gives some of its variables, through its print-NAME targets."""
    text = make(work, block, [f"print-{name}" for name in names], work / "variables.log")
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return {name: values[name].split() for name in names}


def scaled_spef(text, factor):
    """The SPEF with its capacitance unit scaled, which scales every capacitance in it."""
    scaled, count = re.subn(r"^\*C_UNIT 1 PF$", f"*C_UNIT {factor} PF", text, count=1, flags=re.M)
    if count != 1 or "*D_NET" not in text:
        raise FlowError("the routed SPEF has no '*C_UNIT 1 PF' line or no net")
    return scaled


def time_corner(folder, odb, liberty, sdc, spef):
    """One openroad session on the routed layout with one corner loaded. Returns its log."""
    log = folder / f"{spef.stem}.log"
    variables = {"STA_ODB": str(odb), "STA_LIBERTY": " ".join(liberty), "STA_SDC": str(sdc), "STA_SPEF": str(spef)}
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)],
                              cwd=folder, env=os.environ | variables, stdout=out, stderr=subprocess.STDOUT,
                              timeout=600)
    if done.returncode != 0:
        raise FlowError(f"openroad exited with {done.returncode}; see {log}")
    return read(log)


# Reports

def section(text, name):
    """The lines between '== NAME' and the next '== ' marker of a timing log."""
    match = re.search(rf"^== {name}\n(.*?)^== ", text, re.S | re.M)
    if not match:
        raise FlowError(f"the timing log has no complete '{name}' section")
    return match.group(1)


def check_log(text):
    """A timing log that ran to its end, with no warning, error or unconstrained item."""
    if not re.search(r"^== end$", text, re.M):
        raise FlowError("the timing log stops before its end")
    trouble = re.search(r"^(?:.*\[(?:WARNING|ERROR) |Warning:|Error:).*$", text, re.M)
    if trouble:
        raise FlowError(f"the timing log says: {trouble.group(0).strip()}")
    lines = section(text, "check_setup").strip()
    if lines:
        raise FlowError(f"check_setup: {lines.splitlines()[0]}")


def worst_slack(report):
    """The worst slack of a report_checks listing.

    A latch that borrows shows a slack of zero at its D pin, and the path goes on to be
    checked from its Q. What the latch itself has left is the borrow it could still take.
    """
    paths = re.split(r"^Startpoint: ", report, flags=re.M)[1:]
    if not paths:
        raise FlowError("a timing report with no path")
    slacks = []
    for path in paths:
        found = SLACK.findall(path)
        if len(found) != 1:
            raise FlowError(f"a path without exactly one slack: {path.splitlines()[0]}")
        slack = float(found[0])
        most, actual = MAX_BORROW.findall(path), ACTUAL_BORROW.findall(path)
        if most or actual:
            if len(most) != 1 or len(actual) != 1:
                raise FlowError(f"a latch path with incomplete borrowing: {path.splitlines()[0]}")
            if slack >= 0:
                slack = float(most[0]) - float(actual[0])
        slacks.append(slack)
    return min(slacks)


def corner_slacks(text):
    """Worst setup and hold slack of one corner's timing log."""
    check_log(text)
    return worst_slack(section(text, "setup")), worst_slack(section(text, "hold"))


def layout_figures(text):
    """Cells (every instance but fill), die area in um2 and antenna pin violations."""
    lines = section(text, "layout")
    cells = re.search(r"^cells (\d+)$", lines, re.M)
    die = re.search(r"^die (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)$", lines, re.M)
    if not cells or not die:
        raise FlowError("the layout section has no cell count or die size")
    antennas = section(text, "antennas")
    pins, nets = ANTENNA_PINS.findall(antennas), ANTENNA_NETS.findall(antennas)
    if len(pins) != 1 or len(nets) != 1:
        raise FlowError("the antenna check printed no single count")
    return int(cells.group(1)), float(die.group(1)) * float(die.group(2)), int(pins[0])


def route_violations(log, report):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    listed = len(re.findall(r"^violation type:", report, re.M))
    if int(counts[-1]) != listed:
        raise FlowError(f"the detailed router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def run_block(work, block):
    """One block through the flow and the timing runs. Returns its figures."""
    work.mkdir(parents=True, exist_ok=True)
    # Make goes by file dates, so a rerun would keep results from an older configuration
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    variables = flow_variables(work, block, ["SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR",
                                             "REPORTS_DIR", "LOG_DIR"])
    make(work, block, ["finish"], work / "flow.log")
    results, reports, logs = (Path(variables[name][0]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    drc = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    spef = read(results / "6_final.spef")
    folder = work / "sta"
    folder.mkdir()
    figures = {"routing": drc}
    for corner, (libraries, factor) in CORNERS.items():
        path = folder / f"{corner}.spef"
        path.write_text(scaled_spef(spef, factor))
        log = time_corner(folder, results / "6_final.odb", variables[libraries], variables["SDC_FILE"][0], path)
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = corner_slacks(log)
        if corner == "slow":
            figures["cells"], figures["area_um2"], figures["antennas"] = layout_figures(log)
    return figures


def combined(figures):
    """The figures over every block: worst slacks, summed violations, cells and area, then each block's own."""
    blocks = list(figures.values())
    slacks = [name for name in blocks[0] if "slack" in name]
    total = {"slack_ns": min(block[name] for block in blocks for name in slacks),
             "violations": sum(block["routing"] + block["antennas"] for block in blocks)}
    total |= {name: min(block[name] for block in blocks) for name in slacks}
    total |= {name: sum(block[name] for block in blocks) for name in ("cells", "area_um2")}
    for block, values in figures.items():
        total[f"{block}_slack_ns"] = min(values[name] for name in slacks)
        total[f"{block}_violations"] = values["routing"] + values["antennas"]
        total |= {f"{block}_{name}": values[name] for name in (*slacks, "cells", "area_um2")}
    return total


def main(argv):
    started = time.monotonic()
    work = work_folder()
    blocks = argv[1:] or list(BLOCKS)
    unknown = [block for block in blocks if block not in BLOCKS]
    if unknown:
        print(f"flow: no block {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}", file=sys.stderr)
        return 1
    figures = {}
    try:
        environment("PDK_ROOT")
        for block in blocks:
            figures[block] = run_block(work / block, block)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    total = combined(figures)
    for block, values in figures.items():
        print(f"flow: {block}, {values['routing']} routing and {values['antennas']} antenna violations")
    print(f"flow: cells counts every instance but fill (the platform places no tap cells), and area_um2 is "
          f"the die, summed over {', '.join(figures)}. {time.monotonic() - started:.0f} s in {work}")
    for name, value in total.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
