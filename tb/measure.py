#!/usr/bin/env python3
"""Figures of the whole-circuit benches, from the waveforms their decks write. The supply
bench's two runs are measured by tb/supply_pair.py with supply_figures, the power bench's
two by tb/power_pair.py with power_figures."""

import bisect
import math
import os
import sys

LSB = 0.010
VRST = 0.400
RESET_CLOCKS = 3


class MeasureError(Exception):
    pass


# waveform file

def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no header line")
        columns = [[] for _ in header]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan or inf")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time goes back")
    # Steps below the printed precision (0.1 ps at 1 ms) repeat a time; keep the last row.
    keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
    if len(keep) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return {name: [column[index] for index in keep] for name, column in zip(header, columns)}


def signal(wave, name):
    if name not in wave:
        raise MeasureError(f"signal {name} not in the waveform file")
    return wave[name]


# primitives

def value_at(time, values, at):
    """Linear interpolation of values at time at."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:g} outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def clipped(time, values, start, stop):
    """The (time, value) points from start to stop, with both ends interpolated."""
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return points


def average(time, values, start, stop):
    """Time average of values between start and stop, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    points = clipped(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# conversion

def clock_edges(wave, threshold):
    edges = crossings(signal(wave, "time"), signal(wave, "v(clk)"), threshold)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    return edges


def first_reset_edge(wave, threshold, after=0.0):
    """Clock edge that started RESET: the last clock edge before the reset line rose."""
    time = signal(wave, "time")
    rises = [t for t in crossings(time, signal(wave, "v(xdut.rst)"), threshold) if t > after]
    if not rises:
        raise MeasureError("the reset line never rose")
    edges = [edge for edge in clock_edges(wave, threshold) if edge <= rises[0]]
    if not edges:
        raise MeasureError("no clock edge before the reset line rose")
    return edges[-1]


def levels(wave, code, threshold, after=0.0, settle=50e-9):
    """OUT just before each clock edge from the end of RESET, one level for codes 0 to code."""
    start = first_reset_edge(wave, threshold, after)
    edges = [edge for edge in clock_edges(wave, threshold) if edge >= start - 1e-9]
    needed = RESET_CLOCKS + code + 1
    if len(edges) < needed:
        raise MeasureError(f"run ends after {len(edges)} clock edges of the {needed} needed")
    time, out = signal(wave, "time"), signal(wave, "v(out)")
    return start, [value_at(time, out, edges[RESET_CLOCKS + k] - settle) for k in range(code + 1)]


def dnl(levels_by_code):
    """Largest |DNL| in LSB, against the end-point step."""
    if len(levels_by_code) < 3:
        raise MeasureError("DNL needs at least two steps")
    steps = [b - a for a, b in zip(levels_by_code, levels_by_code[1:])]
    mean = (levels_by_code[-1] - levels_by_code[0]) / len(steps)
    if mean <= 0:
        raise MeasureError("the ramp does not rise")
    return max(abs(step / mean - 1) for step in steps), mean


def settle_time(time, values, start, final, tolerance):
    """First time after start from which values stay within tolerance of final."""
    if start >= time[-1]:
        raise MeasureError("settling starts after the run")
    if abs(values[-1] - final) > tolerance:
        raise MeasureError("the run ends outside the settling band")
    settled = None
    for t, v in zip(time, values):
        if t < start:
            continue
        if abs(v - final) > tolerance:
            settled = None
        elif settled is None:
            settled = t
    return settled


def count_steps(levels_by_code):
    """Rises of more than half an LSB between successive clock samples."""
    return sum(1 for a, b in zip(levels_by_code, levels_by_code[1:]) if b - a > LSB / 2)


def smallest_gap(time, first, second, threshold):
    """Smallest time from one gate falling through threshold to the other rising through it.

    Both orders are taken. An overlap, where one gate rises before the other has fallen,
    gives a gap of zero.
    """
    gaps = []
    for falling, rising in ((first, second), (second, first)):
        falls = crossings(time, falling, threshold, rising=False)
        for rise in crossings(time, rising, threshold):
            earlier = [fall for fall in falls if fall <= rise]
            if value_at(time, falling, rise) > threshold:
                gaps.append(0.0)
            elif earlier:
                gaps.append(rise - earlier[-1])
    if not gaps:
        raise MeasureError("no phase edges to compare")
    return min(gaps)


def resets(wave, threshold, after=0.0, before=None):
    """Each RESET whose line rose between after and before, as (start, release, end): the
    clock edge that started it, the next clock edge, at which the buffer's preset is
    released, and the fall of the reset line (the run's end if it has not fallen)."""
    time, reset = signal(wave, "time"), signal(wave, "v(xdut.rst)")
    end_of_window = time[-1] if before is None else before
    rises = [t for t in crossings(time, reset, threshold) if after <= t < end_of_window]
    if not rises:
        raise MeasureError("no RESET in the window")
    falls = crossings(time, reset, threshold, rising=False)
    edges = clock_edges(wave, threshold)
    found = []
    for rise in rises:
        started = [edge for edge in edges if edge <= rise]
        if not started:
            raise MeasureError("no clock edge before the reset line rose")
        later = [edge for edge in edges if edge > started[-1] + 1e-9]
        if not later:
            raise MeasureError("the run ends in the preset clock")
        ended = [fall for fall in falls if fall > rise]
        found.append((started[-1], later[0], ended[0] if ended else time[-1]))
    return found


def wake_departure(wave, threshold, after=0.0, before=None):
    """Largest departure of OUT from where it should be in RESET, in volts, over every
    RESET between after and before. In the preset clock the buffer holds OUT at VSS, so an
    excursion either way counts; from the release to the end of RESET OUT climbs to VRST,
    so only a rise above VRST counts."""
    time, out = signal(wave, "time"), signal(wave, "v(out)")
    departures = []
    for start, release, end in resets(wave, threshold, after, before):
        preset = [abs(v) for t, v in zip(time, out) if start <= t <= release]
        if not preset:
            raise MeasureError("no sample of OUT in the preset clock")
        released = [v - VRST for t, v in zip(time, out) if release < t <= end]
        departures.append(max(preset + released))
    return max(departures)


def wake_departure_lsb(wave, threshold, after=0.0, before=None):
    return wake_departure(wave, threshold, after, before) / LSB


def window_peak(time, values, start, stop, window):
    """Largest average of values over any window of the given length inside start..stop,
    with the window starting or ending at each time point."""
    if stop - start < window:
        raise MeasureError("the span is shorter than the averaging window")
    points = clipped(time, values, start, stop)
    area = [0.0]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area.append(area[-1] + (t1 - t0) * (v0 + v1) / 2)
    times = [t for t, _ in points]

    def area_at(at):
        index = max(0, min(len(times) - 2, bisect.bisect_right(times, at) - 1))
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        share = at - t0
        slope = (v1 - v0) / (t1 - t0) if t1 > t0 else 0.0
        return area[index] + share * (v0 + share * slope / 2)

    averages = []
    for t in times:
        if t + window <= stop:
            averages.append((area_at(t + window) - area_at(t)) / window)
        if t - window >= start:
            averages.append((area_at(t) - area_at(t - window)) / window)
    return max(averages)


def wake_current(wave, threshold, after=0.0, before=None, span=1e-6, window=100e-9):
    """VDDA's current in the first span of every RESET between after and before, drawn
    current positive: the peak of its average over window, the peak of its samples, and
    the charge drawn; each the worst over the RESETs."""
    time, drawn = signal(wave, "time"), [-value for value in signal(wave, "i(vvdda)")]
    wakes = []
    for start, _, _ in resets(wave, threshold, after, before):
        stop = start + span
        if stop > time[-1]:
            raise MeasureError("the run ends within the wake's span")
        wakes.append((window_peak(time, drawn, start, stop, window),
                      max(v for _, v in clipped(time, drawn, start, stop)),
                      average(time, drawn, start, stop) * span))
    return tuple(max(column) for column in zip(*wakes))


def wake_set(wave, threshold, after=0.0, before=None, prefix="wake"):
    """The wake's departure in LSB, and its VDDA current in uA and charge in pC."""
    averaged, peak, charge = wake_current(wave, threshold, after, before)
    return {
        f"{prefix}_departure_lsb": wake_departure_lsb(wave, threshold, after, before),
        f"{prefix}_ivdda_ua": averaged * 1e6,
        f"{prefix}_ivdda_edge_ua": peak * 1e6,
        f"{prefix}_charge_pc": charge * 1e12,
    }


# benches

def ramp_figures(wave, code, vddd):
    threshold = vddd / 2
    start, samples = levels(wave, code, threshold)
    worst, mean = dnl(samples)
    time, out = signal(wave, "time"), signal(wave, "v(out)")
    final = out[-1]
    settled = settle_time(time, out, start, final, LSB / 4)
    return {
        "dnl_lsb": worst,
        "ramp_ms": (settled - start) * 1e3,
        "mean_step_mv": mean * 1e3,
        "level_127_v": final,
        "gap_ns": phase_gap(wave) * 1e9,
        "wake_departure_lsb": wake_departure_lsb(wave, threshold),
    }


def conversion_figures(wave, code, vddd, target, extra):
    """Transfers counted from reset through extra clocks of hold, the held level and its
    error, and the smallest gap between overlapping phase gates where there are any."""
    threshold = vddd / 2
    _, samples = levels(wave, code + extra, threshold)
    held = samples[-1]
    figures = {
        "steps": count_steps(samples),
        "error_lsb": abs(held - target) / LSB,
        "level_v": held,
        "wake_departure_lsb": wake_departure_lsb(wave, threshold),
    }
    # code 0 makes no transfer, so no phase gate overlaps another
    if code > 0:
        figures["gap_ns"] = phase_gap(wave) * 1e9
    return figures


def phase_gap(wave, gate=0.5):
    """Smallest gap at the switch gates, over S1 against S2 and S3 against S4."""
    time = signal(wave, "time")
    return min(
        smallest_gap(time, signal(wave, "v(xdut.xcore.xsw_g1)"), signal(wave, "v(xdut.xcore.xsw_g2)"), gate),
        smallest_gap(time, signal(wave, "v(xdut.xcore.xsw_g1e)"), signal(wave, "v(xdut.xcore.xsw_g2e)"), gate),
    )


def supply_figures(low, high, code, vddd, sag_at):
    """Code-127 levels of two conversions from sleep, at VDDA 3.0 V (low) and 3.6 V
    (high), the level after a sag to 3.0 V in the second one's hold, and the worst wake of
    the two."""
    threshold = vddd / 2
    _, low_levels = levels(low, code, threshold)
    _, high_levels = levels(high, code, threshold)
    time, out = signal(high, "time"), signal(high, "v(out)")
    if sag_at >= time[-1]:
        raise MeasureError("the run ends before the sag")
    before_sag, after_sag = value_at(time, out, sag_at), out[-1]
    shifts = (abs(high_levels[-1] - low_levels[-1]), abs(after_sag - before_sag))
    figures = {
        "shift_lsb": max(shifts) / LSB,
        "conversion_shift_lsb": shifts[0] / LSB,
        "sag_shift_lsb": shifts[1] / LSB,
        "level_3v0_v": low_levels[-1],
        "level_3v6_v": high_levels[-1],
        "step_3v0_mv": (low_levels[-1] - low_levels[0]) / code * 1e3,
        "step_3v6_mv": (high_levels[-1] - high_levels[0]) / code * 1e3,
    }
    wakes = (wake_set(low, threshold), wake_set(high, threshold))
    figures.update({name: max(wake[name] for wake in wakes) for name in wakes[0]})
    return figures


def wake_figures(wave, code, vddd, extra):
    """Held levels before and after EN's low pulse, and the wake that follows it."""
    threshold = vddd / 2
    time = signal(wave, "time")
    rises = crossings(time, signal(wave, "v(en)"), threshold)
    if len(rises) < 2:
        raise MeasureError("EN does not rise twice")
    _, before = levels(wave, code + extra, threshold)
    _, after = levels(wave, code + extra, threshold, after=rises[1])
    figures = wake_set(wave, threshold, after=rises[1])
    figures.update(wake_set(wave, threshold, before=rises[1], prefix="first_wake"))
    figures.update({
        "level_before_v": before[-1],
        "level_after_v": after[-1],
        "level_change_lsb": abs(after[-1] - before[-1]) / LSB,
        "steps_after": count_steps(after),
    })
    return figures


def power_figures(wave, code, vdd, vddd, sleep_window, stop_at, stop_wave=None):
    """Both rails' power over the transfers of a conversion, and in sleep after it. With
    stop_wave, VDDA's current after the clock's stop is read from that second run, and
    each wake figure is the worse of the two runs'."""
    threshold = vddd / 2
    time = signal(wave, "time")
    analog, logic = signal(wave, "i(vvdda)"), signal(wave, "i(vvddd)")
    start = first_reset_edge(wave, threshold)
    edges = [edge for edge in clock_edges(wave, threshold) if edge >= start - 1e-9]
    if len(edges) < RESET_CLOCKS + code + 1:
        raise MeasureError("the conversion did not finish in the run")
    first, last = edges[RESET_CLOCKS], edges[RESET_CLOCKS + code]

    def watts(begin, end):
        return -(vdd * average(time, analog, begin, end) + vddd * average(time, logic, begin, end))

    stopped = wave if stop_wave is None else stop_wave
    figures = {
        "conversion_uw": watts(first, last) * 1e6,
        "sleep_nw": watts(*sleep_window) * 1e9,
        "ivdda_stopped_na": -value_at(signal(stopped, "time"), signal(stopped, "i(vvdda)"), stop_at) * 1e9,
    }
    held = conversion_figures(wave, code, vddd, VRST + code * LSB, 2)
    del held["wake_departure_lsb"]
    figures.update({f"first_{name}": value for name, value in held.items()})
    # taken over every RESET of the run (or both runs), so it covers every wake
    wakes = [wake_set(run, threshold) for run in ([wave] if stop_wave is None else [wave, stop_wave])]
    figures.update({name: max(one[name] for one in wakes) for name in wakes[0]})
    return figures


def print_figures(figures):
    """Each figure as 'name = value', as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def environment(name):
    """A number or folder that signoff sets for the run; a missing one fails."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: measure.py ramp|match|power|wake|codes")
    try:
        folder = environment("SIGNOFF_DIR")
        vddd = float(environment("SIGNOFF_VDDD"))
        wave = load(os.path.join(folder, "wave.txt"))
        if argv[1] == "ramp":
            figures = ramp_figures(wave, 127, vddd)
        elif argv[1] == "match":
            figures = conversion_figures(wave, 85, vddd, 1.250, 5)
        elif argv[1] == "power":
            vdd = float(environment("SIGNOFF_VDD"))
            figures = power_figures(wave, 20, vdd, vddd, (400e-6, 600e-6), 1.0575e-3)
        elif argv[1] == "wake":
            figures = wake_figures(wave, 127, vddd, 2)
        elif argv[1] == "codes":
            code = int(round(float(environment("SIGNOFF_CODE"))))
            figures = conversion_figures(wave, code, vddd, VRST + code * LSB, 5)
        else:
            raise MeasureError(f"unknown bench {argv[1]}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
