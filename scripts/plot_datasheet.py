#!/usr/bin/env python3
"""Datasheet plots, trim tables and power rail shares from a sign-off run folder.

The PNGs it writes (doc/datasheet_*.png) are generated, so rerun it rather than edit them.
"""

import argparse
import csv
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
VRST = measure.VRST
LSB = measure.LSB
MID_CODE = 8
SEARCH_AT = "48u"
ZERO_AT = "78u"
SLEEP_WINDOW = (400e-6, 600e-6)


class PlotError(Exception):
    pass


# run folder

def corner_of(deck):
    """Corner text, VDDA and VDDD of a run, from the header that signoff writes."""
    if not os.path.exists(deck):
        raise PlotError(f"{deck}: missing")
    text = open(deck).read()
    title = re.search(r"^\* run at (.+)$", text, flags=re.M)
    vdd = re.search(r"^\.param vdd=([0-9.]+)\s*$", text, flags=re.M)
    vddd = re.search(r"^\.param vddd=([0-9.]+)\s*$", text, flags=re.M)
    if not (title and vdd and vddd):
        raise PlotError(f"{deck}: no corner header")
    return title.group(1), float(vdd.group(1)), float(vddd.group(1))


def figures_of(path):
    """The 'name = number' lines that a bench or its script printed."""
    if not os.path.exists(path):
        raise PlotError(f"{path}: missing")
    found = {}
    for line in open(path):
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no {name}")
    return figures[name]


def values_csv(run):
    path = os.path.join(run, "values.csv")
    if not os.path.exists(path):
        raise PlotError(f"{path}: missing")
    rows = {}
    for row in csv.DictReader(open(path)):
        rows[(row["row"], row["where"])] = float(row["value"])
    return rows


def save(plt, fig, path, caption):
    fig.text(0.01, 0.005, caption, fontsize=6.5, color="0.35", ha="left", va="bottom")
    fig.savefig(path, dpi=90, metadata={"Software": "scripts/plot_datasheet.py (generated)",
                                       "Description": caption})
    plt.close(fig)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


# ramp bench

def ramp_levels(run, corner):
    folder = os.path.join(run, "ramp", corner)
    _, _, vddd = corner_of(os.path.join(folder, "run.sp"))
    wave = measure.load(os.path.join(folder, "wave.txt"))
    start, levels = measure.levels(wave, 127, vddd / 2)
    worst, mean = measure.dnl(levels)
    printed = figure(figures_of(os.path.join(folder, "post.log")), "dnl_lsb", folder)
    if abs(worst - printed) > 1e-5:
        raise PlotError(f"{folder}: DNL {worst:.6g} against the bench's {printed:.6g}")
    return wave, start, levels, mean


def plot_conversion(plt, run, out, label):
    wave, start, levels, mean = ramp_levels(run, "typ")
    time = measure.signal(wave, "time")
    output = measure.signal(wave, "v(out)")
    fig, (whole, zoom) = plt.subplots(1, 2, figsize=(7.5, 3.2), gridspec_kw={"width_ratios": [2, 1]})

    whole.plot([(t - start) * 1e3 for t in time], output, linewidth=0.8)
    whole.set_xlabel("time from the first RESET edge (ms)")
    whole.set_ylabel("OUT (V)")
    whole.set_title("Code 127 at typ", fontsize=9)
    whole.grid(True, linewidth=0.3)

    # three steps near mid-scale
    first = start + (measure.RESET_CLOCKS + 62) * 10e-6
    keep = [i for i, t in enumerate(time) if first <= t <= first + 30e-6]
    zoom.plot([(time[i] - start) * 1e6 for i in keep], [output[i] * 1e3 for i in keep], linewidth=0.8)
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("OUT (mV)")
    zoom.set_title(f"Steps 63 to 65, mean step {mean * 1e3:.3f} mV", fontsize=9)
    zoom.grid(True, linewidth=0.3)

    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, fig, os.path.join(out, "datasheet_conversion.png"),
         f"Ramp bench, {label}, extracted core, logic co-simulated.")


def plot_dnl(plt, run, out, label):
    fig, axis = plt.subplots(figsize=(7.5, 3.0))
    for corner in CORNERS:
        _, _, levels, mean = ramp_levels(run, corner)
        steps = [b - a for a, b in zip(levels, levels[1:])]
        dnl = [step / mean - 1 for step in steps]
        worst = max(abs(value) for value in dnl)
        print(f"dnl {corner}: worst {worst:.4f} LSB, mean step {mean * 1e3:.4f} mV")
        axis.plot(range(1, 128), dnl, linewidth=0.8, color=COLOURS[corner],
                  label=f"{corner} (worst {worst:.3f} LSB)")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_xlim(0, 128)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(True, linewidth=0.3)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, fig, os.path.join(out, "datasheet_dnl.png"),
         f"Ramp bench, {label}, extracted core; each step against the end-point mean step. Limit 0.5 LSB.")


# supply bench

def plot_supply(plt, run, out, label):
    fig, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        folder = os.path.join(run, "supply", corner)
        found = figures_of(os.path.join(folder, "command.log"))
        low = figure(found, "level_3v0_v", folder)
        high = figure(found, "level_3v6_v", folder)
        shift = figure(found, "shift_lsb", folder)
        print(f"supply {corner}: code 127 at 3.0 V {low:.5f} V, at 3.6 V {high:.5f} V, shift {shift:.3f} LSB")
        axis.plot([3.0, 3.6], [low * 1e3, high * 1e3], "o--", color=COLOURS[corner], linewidth=0.8,
                  label=f"{corner} ({shift:.3f} LSB)")
    axis.set_xlabel("VDDA during the conversion (V)")
    axis.set_ylabel("code-127 level (mV)")
    axis.set_xticks([3.0, 3.3, 3.6])
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    save(plt, fig, os.path.join(out, "datasheet_supply.png"),
         f"Supply bench, {label}, extracted core: two conversions a corner,\n"
         "at 3.0 and 3.6 V, with nothing simulated between them. Limit 1 LSB.")


# trim bench

def trim_runs(log):
    """(trim code, reading time, OUT) for every run of the trim search, in order."""
    if not os.path.exists(log):
        raise PlotError(f"{log}: missing")
    bits = [None] * 4
    runs = []
    at = None
    for line in open(log):
        alter = re.search(r"-> alter vt(\d) dc = ([-0-9.eE]+)", line)
        if alter:
            bits[int(alter.group(1))] = float(alter.group(2)) > 0
            continue
        meas = re.search(r"-> meas tran level find v\(out\) at=(\S+)", line)
        if meas:
            at = meas.group(1)
            continue
        level = re.match(r"^level = ([-+0-9.eE]+)\s*$", line)
        if level:
            if None in bits or at is None:
                raise PlotError(f"{log}: a level before its trim code")
            code = sum(1 << bit for bit, high in enumerate(bits) if high)
            runs.append((code, at, float(level.group(1))))
    return runs


def trim_sample(run, corner, sample):
    folder = os.path.join(run, "trim", f"{corner}_sample_{sample}")
    found = figures_of(os.path.join(folder, "command.log"))
    code = int(figure(found, "trim_code", folder))
    runs = trim_runs(os.path.join(folder, "trim.log"))
    search = {c: level for c, at, level in runs if at == SEARCH_AT}
    zero = [(c, level) for c, at, level in runs if at == ZERO_AT]
    if MID_CODE not in search or code not in search:
        raise PlotError(f"{folder}: the search has no level at code {MID_CODE} or {code}")
    if not zero or zero[0][0] != code:
        raise PlotError(f"{folder}: no code-0 level at the trimmed code")
    trimmed = zero[0][1]
    untrimmed = trimmed if code == MID_CODE else dict(zero).get(MID_CODE)
    if untrimmed is None:
        raise PlotError(f"{folder}: no untrimmed code-0 level")

    # the magnitudes the bench printed, checked against the levels read here
    for name, level in (("zero_trimmed_lsb", trimmed), ("zero_untrimmed_lsb", untrimmed)):
        if abs(abs(level - VRST) / LSB - figure(found, name, folder)) > 1e-3:
            raise PlotError(f"{folder}: {name} does not match the log")

    return {
        "code": code,
        "untrimmed_lsb": (untrimmed - VRST) / LSB,
        "trimmed_lsb": (trimmed - VRST) / LSB,
        "reset_residual_mv": (search[code] - VRST) * 1e3,
    }


def trim_tables(run, values, samples=10):
    table = {}
    print("| Corner | Sample | Code | Untrimmed (LSB) | Trimmed (LSB) | RESET residual (mV) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        table[corner] = []
        for sample in range(1, samples + 1):
            where = f"{corner} sample {sample}"
            for row in ("zero_untrimmed", "zero_trimmed"):
                if (row, where) not in values:
                    raise PlotError(f"values.csv: no {row} for {where}")
            found = trim_sample(run, corner, sample)
            for row, key in (("zero_untrimmed", "untrimmed_lsb"), ("zero_trimmed", "trimmed_lsb")):
                if abs(abs(found[key]) - values[(row, where)]) > 1e-3:
                    raise PlotError(f"values.csv: {row} for {where} does not match the trim log")
            table[corner].append(found)
            print(f"| {corner} | {sample} | {found['code']} | {found['untrimmed_lsb']:+.3f} | "
                  f"{found['trimmed_lsb']:+.3f} | {found['reset_residual_mv']:+.2f} |")

    print()
    print("| Corner | zero_untrimmed, least to worst (LSB) | zero_trimmed, least to worst (LSB) | "
          "codes | RESET residual at 27 C, largest (mV) |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        rows = table[corner]
        untrimmed = [values[("zero_untrimmed", f"{corner} sample {n}")] for n in range(1, samples + 1)]
        trimmed = [values[("zero_trimmed", f"{corner} sample {n}")] for n in range(1, samples + 1)]
        codes = sorted(row["code"] for row in rows)
        residual = max(abs(row["reset_residual_mv"]) for row in rows)
        print(f"| {corner} | {min(untrimmed):.3f} to {max(untrimmed):.3f} | "
              f"{min(trimmed):.3f} to {max(trimmed):.3f} | {codes[0]} to {codes[-1]} | {residual:.2f} |")
    print()
    return table


def plot_trim(plt, table, out, label):
    fig, axes = plt.subplots(1, 3, figsize=(7.5, 3.0), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        rows = table[corner]
        samples = range(1, len(rows) + 1)
        axis.plot(samples, [row["untrimmed_lsb"] for row in rows], "o", markerfacecolor="none",
                  color="0.4", markersize=4, label="TRIM 1000")
        axis.plot(samples, [row["trimmed_lsb"] for row in rows], "o", color=COLOURS[corner],
                  markersize=4, label="trimmed")
        for limit in (-1, 1):
            axis.axhline(limit, color="0.6", linewidth=0.6, linestyle="--")
        axis.axhline(0, color="0.8", linewidth=0.5)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("mismatch sample")
        axis.set_xticks(list(samples))
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("code-0 level - 0.400 V (LSB)")
    axes[0].set_ylim(-1.2, 1.2)
    axes[0].legend(fontsize=7, loc="lower left")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(plt, fig, os.path.join(out, "datasheet_trim.png"),
         f"Trim bench, {label}, extracted core: code found at 27 C and 3.3 V, zero level\n"
         "read at the corner's temperature and supply. Limit 1 LSB (dashed).")


# power bench

def power_rails(folder):
    """Each rail's power over the conversion's transfers and in sleep, and the totals that
    tb/measure.py gives for the same windows."""
    title, vdd, vddd = corner_of(os.path.join(folder, "run.sp"))
    wave = measure.load(os.path.join(folder, "wave.txt"))
    time = measure.signal(wave, "time")
    analog, logic = measure.signal(wave, "i(vvdda)"), measure.signal(wave, "i(vvddd)")
    start = measure.first_reset_edge(wave, vddd / 2)
    edges = [edge for edge in measure.clock_edges(wave, vddd / 2) if edge >= start - 1e-9]
    code = 20
    if len(edges) < measure.RESET_CLOCKS + code + 1:
        raise PlotError(f"{folder}: the conversion did not finish in the run")
    windows = {"conversion": (edges[measure.RESET_CLOCKS], edges[measure.RESET_CLOCKS + code]),
               "sleep": SLEEP_WINDOW}
    rails = {}
    for name, (begin, end) in windows.items():
        rails[name] = (-measure.average(time, analog, begin, end),
                       -measure.average(time, logic, begin, end))
    total = measure.power_figures(wave, code, vdd, vddd, SLEEP_WINDOW, 1.0575e-3)
    return title, vdd, vddd, rails, total


def print_power(folders):
    print("| Run | Corner | Conversion VDDA, VDDD, total (uW) | Sleep VDDA, VDDD, total (nW) | "
          "Sleep current VDDA, VDDD (nA) |")
    print("|---|---|---|---|---|")
    for folder in folders:
        title, vdd, vddd, rails, total = power_rails(folder)
        (conv_a, conv_d), (sleep_a, sleep_d) = rails["conversion"], rails["sleep"]
        conversion = (vdd * conv_a + vddd * conv_d) * 1e6
        sleep = (vdd * sleep_a + vddd * sleep_d) * 1e9
        if abs(conversion - total["conversion_uw"]) > 1e-3 or abs(sleep - total["sleep_nw"]) > 1e-3:
            raise PlotError(f"{folder}: the rails do not add up to measure.py's totals")
        print(f"| {folder} | {title} | {vdd * conv_a * 1e6:.2f}, {vddd * conv_d * 1e6:.2f}, "
              f"{conversion:.2f} | {vdd * sleep_a * 1e9:.2f}, {vddd * sleep_d * 1e9:.2f}, {sleep:.2f} | "
              f"{sleep_a * 1e9:.3f}, {sleep_d * 1e9:.3f} |")
    print()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/gadwall_ramp/spec",
                        help="sign-off run folder (spec/ of a signoff run or sim)")
    parser.add_argument("--label", default=None, help="the run's name for the captions")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--power", nargs="*", default=[],
                        help="more power bench runs (folders with run.sp and wave.txt)")
    args = parser.parse_args(argv[1:])
    label = args.label or f"run folder {args.run}"

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        values = values_csv(args.run)
        os.makedirs(args.out, exist_ok=True)
        plot_conversion(plt, args.run, args.out, label)
        plot_dnl(plt, args.run, args.out, label)
        plot_supply(plt, args.run, args.out, label)
        plot_trim(plt, trim_tables(args.run, values), args.out, label)
        print_power(sorted(glob.glob(os.path.join(args.run, "power", "*"))) + args.power)
    except (PlotError, measure.MeasureError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
