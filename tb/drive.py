#!/usr/bin/env python3
"""Figures of the driver's benches, from the waveforms their decks write."""

import os
import sys

from measure import MeasureError, average, crossings, environment, load, print_figures, signal, value_at

CODE_CURRENT = 10e-6      # one code at G = 1.000 mS
ZERO_ERROR = 0.17         # the DAC's trimmed zero error, in codes, either way
OVERHEAD_FIXED = 20e-6
OVERHEAD_SHARE = 0.05


def windows(wave, name, threshold, after=0.0):
    """(rise, fall) of each time the line is high after a time; an open end is the run's end."""
    time, line = signal(wave, "time"), signal(wave, name)
    rises = [t for t in crossings(time, line, threshold) if t > after]
    falls = [t for t in crossings(time, line, threshold, rising=False) if t > after]
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        found.append((rise, later[0] if later else time[-1]))
    return found


def integral(time, values, start, stop):
    return average(time, values, start, stop) * (stop - start)


def pulse_phases(wave, threshold, prefix=""):
    """Wake, phase A and phase B of the first pulse, with POL low."""
    time = signal(wave, "time")
    wakes = crossings(time, signal(wave, f"v({prefix}dsleep)"), threshold, rising=False)
    if not wakes:
        raise MeasureError("the driver never woke")
    wake = wakes[0]
    first = windows(wave, f"v({prefix}pha)", threshold, after=wake)
    second = windows(wave, f"v({prefix}phb)", threshold, after=wake)
    if not first or not second:
        raise MeasureError("the pulse has no phase A or no phase B")
    phase_a, phase_b = first[0], second[0]
    if not wake < phase_a[0] < phase_a[1] < phase_b[0] < phase_b[1] < time[-1]:
        raise MeasureError("the phases are out of order or the run ends inside phase B")
    # a clock edge lost between time steps would show as phases of unequal length
    lengths = (phase_a[1] - phase_a[0], phase_b[1] - phase_b[0])
    if abs(lengths[0] - lengths[1]) > 0.1e-6:
        raise MeasureError(f"phase A lasts {lengths[0] * 1e6:.3f} us and phase B {lengths[1] * 1e6:.3f} us")
    return wake, phase_a, phase_b


def edge_time(time, current, start, stop, level):
    """10 to 90% time of the current's move to level within a window."""
    inside = [(t, i) for t, i in zip(time, current) if start <= t <= stop]
    if len(inside) < 2:
        raise MeasureError("an edge window with no points")
    times, values = [p[0] for p in inside], [p[1] for p in inside]
    begin = values[0]
    low, high = begin + 0.1 * (level - begin), begin + 0.9 * (level - begin)
    rising = level > begin
    first = crossings(times, values, low, rising)
    second = crossings(times, values, high, rising)
    if not first or not second or second[0] < first[0]:
        raise MeasureError(f"no 10 to 90% edge between {start:g} and {stop:g}")
    return second[0] - first[0]


def phase_current(time, current, phase):
    """The current 1 us into a phase, at its middle and 0.2 us before its end."""
    start, stop = phase
    return (value_at(time, current, start + min(1e-6, (stop - start) / 4)),
            value_at(time, current, (start + stop) / 2),
            value_at(time, current, stop - 0.2e-6))


def pulse_figures(wave, vdd, vddd, codes):
    """Charge balance, currents, edges and overhead of one pulse at each code."""
    threshold = vddd / 2
    time = signal(wave, "time")
    wake, phase_a, phase_b = pulse_phases(wave, threshold)
    end = min(phase_b[1] + 20e-6, time[-1])
    if wake - 50e-6 < time[0]:
        raise MeasureError("the run starts less than 50 us before the wake")
    figures = {}
    ratios, balances = [], []
    for code in codes:
        current = signal(wave, f"i(vil{code})")
        supply = [-i for i in signal(wave, f"i(vvdda{code})")]
        a_start, a_mid, a_end = phase_current(time, current, phase_a)
        b_start, b_mid, b_end = phase_current(time, current, phase_b)
        charge_a = integral(time, current, phase_a[0] - 1e-6, phase_b[0] - 1e-6)
        net = integral(time, current, wake, end)
        balance = abs(net) / abs(charge_a) * 100
        balances.append(balance)

        # VDDA beyond the load's and beyond the driver asleep, over both phases
        baseline = average(time, supply, wake - 50e-6, wake - 1e-6)
        magnitude = [abs(i) for i in current]
        spans = (phase_a, phase_b)
        drawn = sum(integral(time, supply, *span) for span in spans)
        delivered = sum(integral(time, magnitude, *span) for span in spans)
        duration = sum(stop - start for start, stop in spans)
        overhead = (drawn - delivered) / duration - baseline
        ratio = overhead / (OVERHEAD_FIXED + OVERHEAD_SHARE * abs(a_mid))
        ratios.append(ratio)
        dump = [i - baseline for i in supply]
        dump_charge = integral(time, dump, wake, phase_a[0]) + integral(time, dump, phase_a[1], phase_b[0])

        figures.update({
            f"balance_{code}_pct": balance,
            f"i{code}_a_start_ua": a_start * 1e6,
            f"i{code}_a_end_ua": a_end * 1e6,
            f"i{code}_b_start_ua": -b_start * 1e6,
            f"i{code}_b_end_ua": -b_end * 1e6,
            f"charge_{code}_a_nc": charge_a * 1e9,
            f"net_charge_{code}_pc": net * 1e12,
            f"overhead_{code}_ua": overhead * 1e6,
            f"dump_charge_{code}_nc": dump_charge * 1e9,
        })

    # edges and headroom at the largest code
    code = max(codes)
    current = signal(wave, f"i(vil{code})")
    level_a = figures[f"i{code}_a_start_ua"] * 1e-6
    level_b = -figures[f"i{code}_b_start_ua"] * 1e-6
    short = min(5e-6, (phase_a[1] - phase_a[0]) / 2)
    edges = [
        edge_time(time, current, phase_a[0] - 1e-6, phase_a[0] + short, level_a),
        edge_time(time, current, phase_a[1] - 0.5e-6, phase_a[1] + short, 0.0),
        edge_time(time, current, phase_b[0] - 1e-6, phase_b[0] + short, level_b),
        edge_time(time, current, phase_b[1] - 0.5e-6, phase_b[1] + short, 0.0),
    ]
    at_end = phase_a[1] - 0.2e-6
    figures.update({
        "balance_pct": max(balances),
        "edge_us": max(edges) * 1e6,
        "overhead_ratio": max(ratios),
        "g_ms": figures[f"i{code}_a_start_ua"] * 1e-6 / (code * 0.010) * 1e3,
        "headroom_a_v": vdd - value_at(time, signal(wave, f"v(e1_{code})"), at_end),
        "source_headroom_a_v": vdd - value_at(time, signal(wave, f"v(xs{code}.isrc)"), at_end),
        "cap_end_a_v": value_at(time, signal(wave, f"v(c{code})"), at_end) - value_at(time, signal(wave, f"v(e2_{code})"), at_end),
    })
    return figures


def supply_figures(wave, vddd):
    """Code 127 at VDDA 3.0 against 3.6 V, and full trim into 1 kohm against 100 ohm at 3.0 V."""
    threshold = vddd / 2
    time = signal(wave, "time")
    _, phase_a, phase_b = pulse_phases(wave, threshold)
    low, high = signal(wave, "i(vil30)"), signal(wave, "i(vil36)")
    shifts = []
    for phase in (phase_a, phase_b):
        for one, other in zip(phase_current(time, low, phase), phase_current(time, high, phase)):
            shifts.append(abs(one - other))
    at_end = phase_a[1] - 0.2e-6
    promised = value_at(time, signal(wave, "i(vilf)"), at_end)
    reference = value_at(time, signal(wave, "i(vilr)"), at_end)
    return {
        "supply_shift_code": max(shifts) / CODE_CURRENT,
        "i127_3v0_a_end_ua": value_at(time, low, at_end) * 1e6,
        "i127_3v6_a_end_ua": value_at(time, high, at_end) * 1e6,
        "compliance_code": abs(promised - reference) / CODE_CURRENT,
        "full_trim_a_end_ua": promised * 1e6,
        "full_trim_100ohm_a_end_ua": reference * 1e6,
        "full_trim_e1_a_end_v": value_at(time, signal(wave, "v(e1_f)"), at_end),
        "full_trim_source_headroom_v": 3.0 - value_at(time, signal(wave, "v(xsf.isrc)"), at_end),
    }


def dnl_figures(wave, first=80e-6, step=20e-6, codes=128):
    """Current against code from the staircase, then the two zero cases."""
    time, current = signal(wave, "time"), signal(wave, "i(vil)")
    samples = [value_at(time, current, first + (k + 1) * step - 1e-6) for k in range(codes + 2)]
    levels, zero_high, one_low = samples[:codes], samples[codes], samples[codes + 1]
    lsb = (levels[-1] - levels[1]) / (codes - 2)
    if lsb <= 0:
        raise MeasureError("the current does not rise with the code")
    steps = [b - a for a, b in zip(levels, levels[1:])]
    return {
        "dnl_code": max(abs(s / lsb - 1) for s in steps),
        "zero_code": max(zero_high / lsb, 1 - one_low / lsb),
        "code0_code": levels[0] / lsb,
        "code1_code": levels[1] / lsb,
        "code2_code": levels[2] / lsb,
        "code0_plus_error_code": zero_high / lsb,
        "code1_less_error_code": one_low / lsb,
        "g_ms": lsb / 0.010 * 1e3,
        "i127_ua": levels[-1] * 1e6,
    }


def train_figures(wave, vddd, pulses=11, after_abort=5e-3):
    """The electrode capacitor's voltage at each pulse's start and 5 ms after the abort."""
    threshold = vddd / 2
    time = signal(wave, "time")
    wakes = crossings(time, signal(wave, "v(dsleep)"), threshold, rising=False)
    if len(wakes) != pulses:
        raise MeasureError(f"{len(wakes)} pulses started, expected {pulses}")
    aborts = [t for t in crossings(time, signal(wave, "v(en)"), threshold, rising=False) if t > wakes[-1]]
    if len(aborts) != 1:
        raise MeasureError("EN did not fall once in the last pulse")
    abort = aborts[0]
    if value_at(time, signal(wave, "v(pha)"), abort - 10e-9) < threshold:
        raise MeasureError("EN fell outside phase A")
    if abort + after_abort > time[-1]:
        raise MeasureError("the run ends less than 5 ms after the abort")
    cap, low = signal(wave, "v(c)"), signal(wave, "v(e2)")

    def left(at):
        return value_at(time, cap, at) - value_at(time, low, at)

    starts = [abs(left(t)) for t in wakes[1:]]
    aborted = abs(left(abort + after_abort))
    spacing = min(b - a for a, b in zip(wakes, wakes[1:]))
    return {
        "residual_mv": max(starts + [aborted]) * 1e3,
        "train_residual_mv": max(starts) * 1e3,
        "abort_residual_mv": aborted * 1e3,
        "at_abort_mv": left(abort) * 1e3,
        "pulses": len(wakes),
        "spacing_ms": spacing * 1e3,
    }


def chain_figures(wave, vddd, code=127):
    """The whole chain's pulse: current in each phase, net charge, and OUT while it ran."""
    threshold = vddd / 2
    time = signal(wave, "time")
    wake, phase_a, phase_b = pulse_phases(wave, threshold, prefix="xdut.")
    e1, middle = signal(wave, "v(e1)"), signal(wave, "v(ec)")
    current = [(a - b) / 1e3 for a, b in zip(e1, middle)]
    a_start, a_mid, a_end = phase_current(time, current, phase_a)
    b_start, b_mid, b_end = phase_current(time, current, phase_b)
    charge_a = integral(time, current, phase_a[0] - 1e-6, phase_b[0] - 1e-6)
    net = integral(time, current, wake, min(phase_b[1] + 20e-6, time[-1]))
    out = signal(wave, "v(out)")
    return {
        "out_at_wake_v": value_at(time, out, wake),
        "out_move_mv": (value_at(time, out, phase_b[1]) - value_at(time, out, wake)) * 1e3,
        "a_start_ua": a_start * 1e6,
        "a_end_ua": a_end * 1e6,
        "b_start_ua": -b_start * 1e6,
        "b_end_ua": -b_end * 1e6,
        "g_ms": a_mid / (value_at(time, out, wake) - 0.4) * 1e3,
        "charge_a_nc": charge_a * 1e9,
        "net_charge_pc": net * 1e12,
        "balance_pct": abs(net) / abs(charge_a) * 100,
    }


def abort_figures(wave, vddd, after=5e-3):
    """The current and the electrodes after EN falls inside a phase."""
    threshold = vddd / 2
    time, current = signal(wave, "time"), signal(wave, "i(vil)")
    falls = [t for t in crossings(time, signal(wave, "v(en)"), threshold, rising=False) if t > time[0]]
    if len(falls) != 1:
        raise MeasureError("EN did not fall once")
    abort = falls[0]
    if abort + after > time[-1]:
        raise MeasureError("the run ends less than 5 ms after EN fell")
    inside = [name for name in ("v(pha)", "v(phb)") if value_at(time, signal(wave, name), abort - 10e-9) > threshold]
    if not inside:
        raise MeasureError("EN fell outside both phases")
    dis = [t for t in crossings(time, signal(wave, "v(dis)"), threshold) if t > abort]
    cap, low, high = signal(wave, "v(c)"), signal(wave, "v(e2)"), signal(wave, "v(e1)")
    return {
        "current_before_ua": value_at(time, current, abort - 1e-6) * 1e6,
        "current_after_100ns_ua": value_at(time, current, abort + 100e-9) * 1e6,
        "current_after_1us_ua": value_at(time, current, abort + 1e-6) * 1e6,
        "dis_after_ns": (dis[0] - abort) * 1e9 if dis else float("nan"),
        "cap_at_abort_mv": (value_at(time, cap, abort) - value_at(time, low, abort)) * 1e3,
        "cap_after_5ms_mv": (value_at(time, cap, abort + after) - value_at(time, low, abort + after)) * 1e3,
        "e1_e2_after_5ms_mv": (value_at(time, high, abort + after) - value_at(time, low, abort + after)) * 1e3,
    }


def sag_figures(wave, vddd, sag=200e-6):
    """The code-127 current before and after VDDA sags from 3.6 to 3.0 V in phase A."""
    threshold = vddd / 2
    time, current = signal(wave, "time"), signal(wave, "i(vil)")
    wake, phase_a, _ = pulse_phases(wave, threshold)
    supply = signal(wave, "v(vdda)")
    starts = [t for t in crossings(time, supply, 3.55, rising=False)]
    if not starts or not phase_a[0] < starts[0] < phase_a[1] - 60e-6:
        raise MeasureError("VDDA does not sag inside phase A")
    start = starts[0] - 1e-6
    before = value_at(time, current, start)
    inside = [i for t, i in zip(time, current) if start <= t <= start + 60e-6]
    after = value_at(time, current, start + 60e-6)
    return {
        "before_ua": before * 1e6,
        "after_60us_ua": after * 1e6,
        "change_code": (after - before) / CODE_CURRENT,
        "largest_departure_code": max(abs(i - before) for i in inside) / CODE_CURRENT,
    }


def loads_figures(wave, vddd):
    """Code 127 into an open and a shorted electrode, against the electrode model."""
    threshold = vddd / 2
    time = signal(wave, "time")
    _, phase_a, phase_b = pulse_phases(wave, threshold)
    nominal, opened, shorted = (signal(wave, f"i(vil{name})") for name in ("n", "o", "s"))
    mid = (phase_a[0] + phase_a[1]) / 2
    after_a = [abs(i) for t, i in zip(time, opened) if phase_a[1] <= t <= phase_b[1] + 20e-6]
    return {
        "nominal_mid_a_ua": value_at(time, nominal, mid) * 1e6,
        "shorted_mid_a_ua": value_at(time, shorted, mid) * 1e6,
        "shorted_code": abs(value_at(time, shorted, mid) - value_at(time, nominal, mid)) / CODE_CURRENT,
        "open_mid_a_ua": value_at(time, opened, mid) * 1e6,
        "open_e1_e2_end_a_v": value_at(time, signal(wave, "v(e1_o)"), phase_a[1] - 0.2e-6)
        - value_at(time, signal(wave, "v(e2_o)"), phase_a[1] - 0.2e-6),
        "open_peak_after_a_ua": max(after_a) * 1e6,
        "nominal_peak_ua": max(abs(i) for i in nominal) * 1e6,
    }


def leak_figures(wave):
    """Each pin's DC current in dis, SLEEP and with VDDD absent: the share from the driver's
    supply (SA's or SB's drain, channel and junction), and the pin's whole current from its
    1 kohm source, which at 0.5 V is the discharge through the closed low side."""
    time = signal(wave, "time")
    figures = {}
    worst = 0.0
    for state, start in (("dis", 0.0), ("sleep", 200e-6), ("no_vddd", 400e-6)):
        for forced, offset in (("0v", 100e-6), ("0v5", 200e-6)):
            window = (start + offset - 40e-6, start + offset - 1e-6)
            for pin, switch in (("1", "sa"), ("2", "sb")):
                supplied = average(time, signal(wave, switch), *window)
                into = -average(time, signal(wave, f"i(vf{pin})"), *window)
                figures[f"e{pin}_{state}_{forced}_supplied_na"] = supplied * 1e9
                worst = max(worst, supplied)
                if forced == "0v":
                    figures[f"e{pin}_{state}_0v_na"] = into * 1e9
                    worst = max(worst, abs(into))
                else:
                    figures[f"e{pin}_{state}_0v5_ua"] = into * 1e6
            figures[f"ivdda_{state}_{forced}_na"] = -average(time, signal(wave, "i(vvdda)"), *window) * 1e9
    figures["leak_na"] = worst * 1e9
    return figures


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: drive.py pulse|supply|dnl|train|leak|chain|abort|sag|loads")
    try:
        folder = environment("SIGNOFF_DIR")
        vddd = float(environment("SIGNOFF_VDDD"))
        wave = load(os.path.join(folder, "wave.txt"))
        if argv[1] == "pulse":
            figures = pulse_figures(wave, float(environment("SIGNOFF_VDD")), vddd, (10, 127))
        elif argv[1] == "supply":
            figures = supply_figures(wave, vddd)
        elif argv[1] == "dnl":
            figures = dnl_figures(wave)
        elif argv[1] == "train":
            figures = train_figures(wave, vddd)
        elif argv[1] == "leak":
            figures = leak_figures(wave)
        elif argv[1] == "chain":
            figures = chain_figures(wave, vddd)
        elif argv[1] == "abort":
            figures = abort_figures(wave, vddd)
        elif argv[1] == "sag":
            figures = sag_figures(wave, vddd)
        elif argv[1] == "loads":
            figures = loads_figures(wave, vddd)
        else:
            raise MeasureError(f"unknown bench {argv[1]}")
    except MeasureError as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
