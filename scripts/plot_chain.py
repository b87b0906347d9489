#!/usr/bin/env python3
"""Plot the whole chain: OUT over the conversion, then the pulse's current and E1 - E2."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402

ELECTRODE_OHM = 1e3


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_chain.py WAVE.txt OUT.png")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = measure.load(argv[1])
    time = wave["time"]
    e1, e2, middle = (measure.signal(wave, f"v({name})") for name in ("e1", "e2", "ec"))
    current = [(a - b) / ELECTRODE_OHM for a, b in zip(e1, middle)]
    vddd = max(measure.signal(wave, "v(clk)"))
    wakes = measure.crossings(time, measure.signal(wave, "v(xdut.dsleep)"), vddd / 2, rising=False)
    if not wakes:
        raise measure.MeasureError("the driver never woke")
    start, stop = wakes[0] - 20e-6, time[-1]
    keep = [i for i, t in enumerate(time) if start <= t <= stop]

    figure, (top, middle_axis, bottom) = plt.subplots(3, 1, figsize=(6, 6), dpi=90)

    # the conversion and the hold
    top.plot([t * 1e3 for t in time], measure.signal(wave, "v(out)"), linewidth=0.8)
    top.axvline(wakes[0] * 1e3, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("OUT (V)")
    top.set_xlabel("time (ms), dashed: the driver wakes")
    top.grid(True, linewidth=0.3)

    # the pulse
    offset = [(time[i] - wakes[0]) * 1e6 for i in keep]
    middle_axis.plot(offset, [current[i] * 1e3 for i in keep], linewidth=0.8)
    middle_axis.set_ylabel("electrode current (mA)")
    middle_axis.set_xlabel("us after the driver wakes")
    middle_axis.grid(True, linewidth=0.3)

    bottom.plot(offset, [e1[i] - e2[i] for i in keep], linewidth=0.8, label="E1 - E2")
    bottom.plot(offset, [middle[i] - e2[i] for i in keep], linewidth=0.8, label="on the 1 uF")
    bottom.set_ylabel("V")
    bottom.set_xlabel("us after the driver wakes")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
