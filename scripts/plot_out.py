#!/usr/bin/env python3
"""Plot OUT from a whole-circuit bench's waveform file."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_out.py WAVEFORM.txt OUT.png")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = measure.load(argv[1])
    time = [t * 1e3 for t in wave["time"]]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, wave["v(out)"], linewidth=0.8)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("OUT (V)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
