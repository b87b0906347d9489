#!/usr/bin/env python3
"""Supply bench: code 127 from sleep at VDDA 3.0 V (tb/supply_low.sp) and at 3.6 V followed
by a sag to 3.0 V in hold (tb/supply_high.sp), run as two ngspice processes side by side.

Each deck is typed out in a folder of its own under $SIGNOFF_DIR, after the corner's
header and the cells' netlist that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), with
its project includes written in and the kit's cell library for the logic's boundary cells.
The figures are those of tb/measure.py's supply_figures, over both waveforms.
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CODE = 127
SAG_AT = 1.39e-3
RUNS = ("low", "high")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", flags=re.M)
LOGIC = ("ramp_ctrl.vvp",)


class BenchError(Exception):
    pass


def expand(root, path, seen=()):
    """The text of a project file with its '.include $ROOT/...' lines written in."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    full = os.path.join(root, path)
    if not os.path.exists(full):
        raise BenchError(f"{path}: missing")
    text = open(full).read()
    return INCLUDE.sub(lambda match: expand(root, match.group(1), seen + (path,)), text)


def cell_library():
    """The kit's standard-cell netlist, for the buffers at the logic's boundary."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    return path


CORE_SUPPLIES = "XCORE VDDA VDDD VSS "


def with_straps(text, vdda_ohm, vss_ohm):
    """TEXT with ramp_core's VDDA and VSS reached through resistors of the drawn straps."""
    if text.count(CORE_SUPPLIES) != 1 or text.count(".ends gadwall_dac") != 1:
        raise BenchError("the DAC macro's ramp_core instance or its end was not found once")
    text = text.replace(CORE_SUPPLIES, "XCORE core_vdda VDDD core_vss ")
    straps = f"RSTRAPA VDDA core_vdda {vdda_ohm:g}\nRSTRAPS VSS core_vss {vss_ohm:g}\n"
    return text.replace(".ends gadwall_dac", straps + ".ends gadwall_dac")


def write_deck(root, run, folder, straps=None, deck=None, images=LOGIC):
    """DECK (tb/supply_RUN.sp by default) with the corner's header and the cells in front of
    its body; IMAGES are the logic's Icarus images that it co-simulates."""
    deck = deck or f"tb/supply_{run}.sp"
    text = expand(root, deck)
    if straps:
        text = with_straps(text, *straps)
    title, body = text.split("\n", 1)
    # d_cosim reads the logic's images from the run folder, as signoff's own decks do
    os.makedirs(folder, exist_ok=True)
    for image in images:
        logic = os.path.join(root, "build", "logic", image)
        if not os.path.exists(logic):
            raise BenchError(f"{logic}: missing, run 'make logic'")
        body = body.replace("$ROOT/build/logic/" + image, "./" + image)
        link = os.path.join(folder, image)
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(logic, link)
    if "$ROOT" in body:
        raise BenchError(f"{deck}: a $ROOT outside an include line")
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(title + "\n")
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(f".include {cell_library()}\n")
        handle.write(body)
    return path


def failed(log):
    """The reason a run's log shows it failed, or None."""
    text = open(log).read()
    for pattern in (r"timestep too small", r"simulation\(s\) aborted", r"^\s*error", r"time reversal"):
        found = re.search(pattern, text, flags=re.I | re.M)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
            return line.strip()
    return None


def run_side_by_side(decks):
    """Run each {name: deck} as an ngspice process in the deck's folder, all at once; raise
    BenchError with every run that failed."""
    runs = {}
    for run, deck in decks.items():
        where = os.path.dirname(deck)
        log = open(os.path.join(where, "run.log"), "w")
        runs[run] = (where, log, subprocess.Popen(["ngspice", "-b", deck], cwd=where, stdout=log,
                                                  stderr=subprocess.STDOUT))
    problems = []
    for run, (where, log, process) in runs.items():
        code = process.wait()
        log.close()
        reason = failed(os.path.join(where, "run.log"))
        if code != 0 or reason:
            problems.append(f"{run}: ngspice exit {code}" + (f", {reason}" if reason else ""))
    if problems:
        raise BenchError("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--straps", nargs=2, type=float, metavar=("VDDA_OHM", "VSS_OHM"),
                        help="reach ramp_core's VDDA and VSS pins through these resistances")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder = measure.environment("SIGNOFF_DIR")
        vddd = float(measure.environment("SIGNOFF_VDDD"))
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            measure.environment(name)
        decks = {run: write_deck(root, run, os.path.join(folder, run), args.straps) for run in RUNS}
        run_side_by_side(decks)
        waves = {run: measure.load(os.path.join(folder, run, "wave.txt")) for run in RUNS}
        figures = measure.supply_figures(waves["low"], waves["high"], CODE, vddd, SAG_AT)
    except (BenchError, measure.MeasureError) as error:
        print(f"supply_pair: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
