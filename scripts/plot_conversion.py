#!/usr/bin/env python3
"""Plot a whole-circuit conversion: OUT, DONE, and the switch gates at one transfer."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402

GATES = (("g1e", "S3"), ("g1", "S1"), ("g2e", "S4"), ("g2", "S2"))


def window(wave, start, stop):
    keep = [i for i, t in enumerate(wave["time"]) if start <= t <= stop]
    if len(keep) < 2:
        raise measure.MeasureError("no points in the zoom window")
    return keep


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_conversion.py WAVE.txt OUT.png")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = measure.load(argv[1])
    time = wave["time"]
    vddd = max(measure.signal(wave, "v(clk)"))
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), dpi=90,
                                                 gridspec_kw={"height_ratios": [3, 1, 2]})

    # OUT over the conversion
    top.plot([t * 1e3 for t in time], measure.signal(wave, "v(out)"), linewidth=0.8)
    top.set_ylabel("OUT (V)")
    top.set_xlabel("time (ms)")
    top.grid(True, linewidth=0.3)

    # DONE and the reset line
    middle.plot([t * 1e3 for t in time], measure.signal(wave, "v(done)"), linewidth=0.8, label="DONE")
    middle.plot([t * 1e3 for t in time], measure.signal(wave, "v(xdut.rst)"), linewidth=0.8, label="rst")
    middle.set_ylabel("V")
    middle.set_xlabel("time (ms)")
    middle.legend(loc="center right", fontsize=7)
    middle.grid(True, linewidth=0.3)

    # gates at the third transfer's falling CLK edge and the rising edge after it
    start = measure.first_reset_edge(wave, vddd / 2)
    falling = start + (measure.RESET_CLOCKS + 2) * 10e-6 + 5e-6
    for offset, style in ((0.0, "-"), (5e-6, "--")):
        keep = window(wave, falling + offset - 5e-9, falling + offset + 40e-9)
        for node, label in GATES:
            values = measure.signal(wave, f"v(xdut.xcore.xsw_{node})")
            bottom.plot([(time[i] - falling - offset) * 1e9 for i in keep], [values[i] for i in keep],
                        style, linewidth=0.8, label=label if offset == 0.0 else None)
    bottom.set_xlabel("ns after the CLK edge (solid: falling, dashed: rising)")
    bottom.set_ylabel("switch gate (V)")
    bottom.legend(loc="center right", fontsize=7)
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
