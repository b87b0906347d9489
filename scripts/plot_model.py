#!/usr/bin/env python3
"""Plot the model bench's levels at typ: model and transistors against code.

    plot_model.py [RUN_FOLDER] [PNG] [CAPTION]

RUN_FOLDER is the model bench's folder at typ (default
build/signoff/gadwall_ramp/spec/model/typ), which holds levels.txt; the PNG (default
doc/model.png) is generated, and CAPTION names the run in its title.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VRST = 0.400
LSB = 0.010


def read_levels(path):
    with open(path) as handle:
        names = handle.readline().split()[1:]
        columns = {name: [] for name in names}
        for line in handle:
            fields = line.split()
            if len(fields) != len(names) + 1:
                sys.exit(f"{path}: garbled line {line.strip()!r}")
            for name, value in zip(names, fields[1:]):
                columns[name].append(float(value))
    if "model" not in columns or "transistors" not in columns:
        sys.exit(f"{path}: needs a model and a transistors column (the typ run)")
    return columns


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/gadwall_ramp/spec/model/typ"
    output = argv[2] if len(argv) > 2 else "doc/model.png"
    caption = argv[3] if len(argv) > 3 else "model bench at typ"
    columns = read_levels(os.path.join(folder, "levels.txt"))
    codes = range(len(columns["model"]))

    figure, (levels, difference) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=80)
    for name, style in (("transistors", "-"), ("model", "--")):
        error = [(level - VRST - code * LSB) * 1000 for code, level in zip(codes, columns[name])]
        levels.plot(codes, error, style, label=name)
    levels.set_ylabel("OUT - (0.4 V + code x 10 mV), mV")
    levels.legend()
    levels.grid(True, alpha=0.3)
    levels.set_title(f"Model against transistors, {caption}", fontsize=10)

    gap = [(model - transistor) / LSB for model, transistor in zip(columns["model"], columns["transistors"])]
    difference.plot(codes, gap)
    difference.axhline(0.25, color="grey", linestyle=":")
    difference.axhline(-0.25, color="grey", linestyle=":")
    difference.set_ylabel("model - transistors, LSB")
    difference.set_xlabel("code")
    difference.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
