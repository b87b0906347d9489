#!/usr/bin/env python3
"""Power bench: two decks run side by side, as two ngspice processes.

tb/power_sleep.sp holds the conversion to code 20, the sleep with CLK running and the wake
after it; tb/power_stop.sp a conversion to code 20, its hold and the stop of EN and CLK
together. Each deck is typed out in a folder of its own under $SIGNOFF_DIR, after the
corner's header and the cells' netlist that signoff gives, with its project includes
written in and the kit's cell library for the logic's transistors. The figures are those
of tb/measure.py's power_figures over both waveforms.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from supply_pair import BenchError, run_side_by_side, write_deck  # noqa: E402

CODE = 20
RUNS = ("sleep", "stop")
SLEEP_WINDOW = (400e-6, 600e-6)
# 50 us after EN and CLK stop at 427.5 us in tb/power_stop.sp
STOPPED_AT = 477.5e-6


def main():
    root = os.getcwd()
    try:
        folder = measure.environment("SIGNOFF_DIR")
        vdd = float(measure.environment("SIGNOFF_VDD"))
        vddd = float(measure.environment("SIGNOFF_VDDD"))
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            measure.environment(name)
        decks = {run: write_deck(root, run, os.path.join(folder, run), deck=f"tb/power_{run}.sp", images=())
                 for run in RUNS}
        run_side_by_side(decks)
        waves = {run: measure.load(os.path.join(folder, run, "wave.txt")) for run in RUNS}
        figures = measure.power_figures(waves["sleep"], CODE, vdd, vddd, SLEEP_WINDOW, STOPPED_AT,
                                        stop_wave=waves["stop"])
    except (BenchError, measure.MeasureError) as error:
        print(f"power_pair: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
