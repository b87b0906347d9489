import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDD = 1.2
PERIOD = 10e-6


def conversion(code, step=0.010, big_step_at=None, big_step=0.0, hold=6, reset_at=3):
    """A clean staircase: clock, reset line and OUT, transfers in each clock's low half."""
    time, out, clk, rst, ph1, ph2 = [], [], [], [], [], []
    edges = reset_at + 3 + code + hold
    level = 0.400
    for cycle in range(edges):
        start = cycle * PERIOD
        in_reset = reset_at <= cycle < reset_at + 3
        transfer = reset_at + 3 <= cycle < reset_at + 3 + code
        for share, clock in ((0.0, 0.0), (0.001, VDDD), (0.499, VDDD), (0.5, 0.0), (0.6, 0.0), (0.9, 0.0)):
            t = start + share * PERIOD
            if transfer and share == 0.9:
                index = cycle - reset_at - 3 + 1
                level += step + (big_step if index == big_step_at else 0.0)
            time.append(t)
            clk.append(clock)
            rst.append(VDDD if in_reset and (share > 0.0 or cycle > reset_at) else 0.0)
            # the buffer holds OUT at VSS in sleep and through the preset clock
            asleep = cycle <= reset_at or cycle == reset_at + 1 and share == 0.0
            out.append(0.0 if asleep else level)
            ph1.append(3.0 if clock > 0 or not transfer and share > 0.0 else 0.0)
            ph2.append(3.0 if transfer and share >= 0.6 else 0.0)
    # the early gates switch with their late ones in this staircase
    return {"time": time, "v(out)": out, "v(clk)": clk, "v(xdut.rst)": rst,
            "v(xdut.xcore.xsw_g1)": ph1, "v(xdut.xcore.xsw_g1e)": ph1,
            "v(xdut.xcore.xsw_g2)": ph2, "v(xdut.xcore.xsw_g2e)": ph2}


def test_levels_recover_the_staircase():
    wave = conversion(5)
    start, samples = measure.levels(wave, 5, VDDD / 2)
    assert start == pytest.approx(3 * PERIOD + 0.0005 * PERIOD, rel=1e-3)
    assert samples == pytest.approx([0.40, 0.41, 0.42, 0.43, 0.44, 0.45], abs=1e-9)


def test_dnl_of_a_wide_step():
    levels = [0.4 + 0.01 * k for k in range(9)]
    levels = levels[:5] + [v + 0.005 for v in levels[5:]]
    worst, mean = measure.dnl(levels)
    assert mean == pytest.approx(0.085 / 8)
    assert worst == pytest.approx(0.015 / mean - 1)
    assert worst == pytest.approx(0.4118, abs=1e-3)


def test_dnl_catches_a_doubled_step_in_a_ramp():
    wave = conversion(20, big_step_at=7, big_step=0.010)
    _, samples = measure.levels(wave, 20, VDDD / 2)
    worst, mean = measure.dnl(samples)
    assert mean == pytest.approx(0.210 / 20)
    assert worst == pytest.approx(0.020 / mean - 1, rel=1e-6)


def test_dnl_refuses_a_falling_ramp():
    with pytest.raises(measure.MeasureError):
        measure.dnl([0.5, 0.49, 0.48])


def test_count_steps_counts_only_rises():
    assert measure.count_steps([0.40, 0.41, 0.42, 0.42, 0.4205, 0.43]) == 3
    assert measure.count_steps([0.43, 0.42, 0.41]) == 0


def test_match_counts_and_error():
    wave = conversion(85)
    figures = measure.conversion_figures(wave, 85, VDDD, 1.250, 5)
    assert figures["steps"] == 85
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    short = conversion(84)
    figures = measure.conversion_figures(short, 84, VDDD, 1.250, 5)
    assert figures["steps"] == 84
    assert figures["error_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_settle_time_waits_for_the_last_excursion():
    time = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 0.9, 1.0, 1.2, 1.0, 1.001, 1.0]
    assert measure.settle_time(time, values, 0, 1.0, 0.01) == 4


def test_settle_time_fails_outside_the_band():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [0, 0.5, 0.8], 0, 1.0, 0.01)


def gate(time, rises, falls):
    values = []
    for t in time:
        high = any(r <= t < f for r, f in zip(rises, falls))
        values.append(3.0 if high else 0.0)
    return values


def test_smallest_gap_in_both_orders():
    time = [k * 1e-9 for k in range(0, 400)]
    first = gate(time, [0, 200e-9], [100e-9, 300e-9])
    second = gate(time, [130e-9], [190e-9])
    gap = measure.smallest_gap(time, first, second, 0.5)
    assert gap == pytest.approx(10e-9, abs=1.5e-9)
    gap_swapped = measure.smallest_gap(time, second, first, 0.5)
    assert gap_swapped == pytest.approx(gap, abs=1e-12)


def test_smallest_gap_flags_an_overlap():
    time = [k * 1e-9 for k in range(0, 300)]
    first = gate(time, [0], [150e-9])
    second = gate(time, [100e-9], [250e-9])
    assert measure.smallest_gap(time, first, second, 0.5) == 0
    assert measure.smallest_gap(time, second, first, 0.5) == 0


def test_average_of_a_ramp():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert measure.average(time, values, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.average(time, [2.0, 0.0, 0.0], 0.0, 2.0) == pytest.approx(0.5)


def test_power_sign_and_windows():
    wave = conversion(4, hold=80)
    time = wave["time"]
    wave["i(vvdda)"] = [-10e-6 if t < 0.5e-3 else -20e-9 for t in time]
    wave["i(vvddd)"] = [-1e-6 if t < 0.5e-3 else -5e-9 for t in time]
    figures = measure.power_figures(wave, 4, 3.3, VDDD, (0.6e-3, 0.7e-3), 0.65e-3)
    assert figures["conversion_uw"] == pytest.approx(3.3 * 10 + 1.2 * 1, rel=1e-6)
    assert figures["sleep_nw"] == pytest.approx(3.3 * 20 + 1.2 * 5, rel=1e-6)
    assert figures["ivdda_stopped_na"] == pytest.approx(20, rel=1e-6)
    assert figures["first_steps"] == 4
    assert figures["first_level_v"] == pytest.approx(0.440, abs=1e-9)
    assert figures["first_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_power_takes_the_stop_from_the_second_run_and_the_worse_wake():
    wave = conversion(4, hold=80)
    time = wave["time"]
    wave["i(vvdda)"] = [-10e-6 if t < 0.5e-3 else -20e-9 for t in time]
    wave["i(vvddd)"] = [-1e-6 if t < 0.5e-3 else -5e-9 for t in time]
    stop = conversion(4, hold=80)
    stop["i(vvdda)"] = [-30e-6 if t < 0.5e-3 else -7e-9 for t in stop["time"]]
    stop["i(vvddd)"] = [0.0 for _ in stop["time"]]
    alone = measure.power_figures(wave, 4, 3.3, VDDD, (0.6e-3, 0.7e-3), 0.65e-3)
    both = measure.power_figures(wave, 4, 3.3, VDDD, (0.6e-3, 0.7e-3), 0.65e-3, stop_wave=stop)
    assert both["ivdda_stopped_na"] == pytest.approx(7, rel=1e-6)
    assert both["conversion_uw"] == alone["conversion_uw"]
    assert both["sleep_nw"] == alone["sleep_nw"]
    assert both["wake_ivdda_ua"] == pytest.approx(30, rel=1e-3)
    assert both["wake_ivdda_ua"] > alone["wake_ivdda_ua"]


def test_conversion_gap_of_the_staircase():
    wave = conversion(6)
    figures = measure.conversion_figures(wave, 6, VDDD, 0.460, 2)
    # g1 falls through 0.5 V five sixths of the way from 0.499 to 0.5 of a period, and
    # g2 rises through it a sixth of the way from 0.5 to 0.6
    expected = (0.5 - 0.499) * PERIOD / 6 + (0.6 - 0.5) * PERIOD / 6
    assert figures["gap_ns"] == pytest.approx(expected * 1e9, rel=1e-6)
    assert figures["steps"] == 6


def test_code_zero_has_no_transfer_and_no_gap():
    wave = conversion(0)
    figures = measure.conversion_figures(wave, 0, VDDD, 0.400, 5)
    assert figures["steps"] == 0
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert "gap_ns" not in figures


def test_codes_cli_takes_the_code_from_the_run(tmp_path, monkeypatch):
    wave = conversion(3)
    names = list(wave)
    with open(tmp_path / "wave.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    monkeypatch.setenv("SIGNOFF_CODE", "3")
    assert measure.main(["measure.py", "codes"]) == 0
    monkeypatch.setenv("SIGNOFF_CODE", "40")
    assert measure.main(["measure.py", "codes"]) == 1


def test_levels_fail_when_the_run_is_short():
    wave = conversion(5, hold=0)
    with pytest.raises(measure.MeasureError):
        measure.levels(wave, 10, VDDD / 2)


def test_missing_reset_fails():
    wave = conversion(5)
    wave["v(xdut.rst)"] = [0.0] * len(wave["time"])
    with pytest.raises(measure.MeasureError):
        measure.levels(wave, 5, VDDD / 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_row_wave.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.load(os.path.join(CASES, name))


def write_wave(path, rows):
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")


def test_repeated_time_keeps_the_last_row(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, [(0.0, 0.1), (1e-3, 0.2), (1e-3, 0.3), (2e-3, 0.4)])
    wave = measure.load(str(path))
    assert wave["time"] == [0.0, 1e-3, 2e-3]
    assert wave["v(out)"] == [0.1, 0.3, 0.4]


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, [(0.0, 0.1), (2e-3, 0.2), (1e-3, 0.3)])
    with pytest.raises(measure.MeasureError):
        measure.load(str(path))


def test_missing_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.signal({"time": [0, 1]}, "v(out)")


def test_cli_fails_without_a_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert measure.main(["measure.py", "ramp"]) == 1


def test_cli_fails_without_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert measure.main(["measure.py", "ramp"]) == 1


# wake

def with_glitch(wave, at_cycle, height):
    """OUT raised by height over one clock, starting at the given clock."""
    glitched = dict(wave)
    glitched["v(out)"] = [
        v + height if at_cycle * PERIOD <= t < (at_cycle + 1) * PERIOD else v
        for t, v in zip(wave["time"], wave["v(out)"])
    ]
    return glitched


def test_wake_departure_of_a_clean_reset_is_zero():
    wave = conversion(5)
    assert measure.wake_departure(wave, VDDD / 2) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("height", [0.03, -0.03])
def test_wake_departure_counts_either_way_in_the_preset_clock(height):
    # the preset clock is cycle 3, the first of RESET
    wave = with_glitch(conversion(5), 3, height)
    assert measure.wake_departure_lsb(wave, VDDD / 2) == pytest.approx(3.0, abs=1e-9)


def test_wake_departure_after_the_release_counts_only_a_rise_above_vrst():
    # the last clock of RESET, after the release
    above = with_glitch(conversion(5), 5, 0.015)
    assert measure.wake_departure_lsb(above, VDDD / 2) == pytest.approx(1.5, abs=1e-9)
    below = with_glitch(conversion(5), 5, -0.2)
    assert measure.wake_departure_lsb(below, VDDD / 2) == pytest.approx(0.0, abs=1e-9)


def test_wake_departure_ignores_the_ramp_after_reset():
    # 20 steps take OUT to 0.60 V, far above VRST, after RESET has ended
    wave = conversion(20)
    assert measure.wake_departure(wave, VDDD / 2) == pytest.approx(0.0, abs=1e-12)


def test_wake_departure_without_reset_fails():
    wave = conversion(5)
    wave["v(xdut.rst)"] = [0.0] * len(wave["time"])
    with pytest.raises(measure.MeasureError):
        measure.wake_departure(wave, VDDD / 2)


def test_wake_departure_fails_when_the_run_ends_in_the_preset_clock():
    wave = conversion(5)
    keep = [k for k, t in enumerate(wave["time"]) if t < 3.5 * PERIOD]
    short = {name: [values[k] for k in keep] for name, values in wave.items()}
    with pytest.raises(measure.MeasureError):
        measure.wake_departure(short, VDDD / 2)


def two_conversions(code, first_glitch=0.0, second_glitch=0.0, cycle=5):
    """A conversion, EN low, and a second conversion, each RESET with a glitch of its own."""
    first = with_glitch(conversion(code), cycle, first_glitch)
    second = with_glitch(conversion(code), cycle, second_glitch)
    offset = first["time"][-1] + PERIOD
    wave = {name: list(values) for name, values in first.items()}
    wave["time"] += [t + offset for t in second["time"]]
    for name in first:
        if name != "time":
            wave[name] += second[name]
    # EN rises a clock before each conversion's RESET
    rises = (2 * PERIOD + 0.3 * PERIOD, offset + 2 * PERIOD + 0.3 * PERIOD)
    wave["v(en)"] = [VDDD if rises[0] <= t < offset or t >= rises[1] else 0.0 for t in wave["time"]]
    return wave


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_wake_departure_takes_the_worst_reset_in_either_order(first, second):
    wave = two_conversions(5, first, second)
    assert measure.wake_departure_lsb(wave, VDDD / 2) == pytest.approx(2.0, abs=1e-9)


def with_current(wave, pulses, baseline=10e-6, step=1e-9, span=1.2e-6):
    """VDDA's current: baseline drawn throughout, plus (delay, length, height) pulses
    after each RESET's first clock edge, on a 1 ns grid over the first span of RESET."""
    threshold = VDDD / 2
    starts = [start for start, _, _ in measure.resets(wave, threshold)]
    dense = {round(start + k * step, 15) for start in starts for k in range(int(span / step) + 1)}
    time = sorted(set(wave["time"]) | dense)
    richer = {name: [measure.value_at(wave["time"], values, t) for t in time]
              for name, values in wave.items() if name != "time"}
    richer["time"] = time
    drawn = []
    for t in time:
        extra = sum(height for start, pulse in zip(starts, pulses) for delay, length, height in pulse
                    if start + delay - 1e-15 <= t <= start + delay + length + 1e-15)
        drawn.append(-(baseline + extra))
    richer["i(vvdda)"] = drawn
    return richer


def test_wake_current_of_a_known_pulse():
    wave = with_current(conversion(2), [[(100e-9, 30e-9, 500e-6)]])
    averaged, peak, charge = measure.wake_current(wave, VDDD / 2)
    # 30 ns flat and two 1 ns edges: 31 ns of 500 uA on 10 uA
    assert peak == pytest.approx(510e-6, rel=1e-9)
    assert averaged == pytest.approx(10e-6 + 500e-6 * 31e-9 / 100e-9, rel=1e-3)
    assert charge == pytest.approx(10e-6 * 1e-6 + 500e-6 * 31e-9, rel=1e-3)


def test_wake_current_averages_a_short_edge_down():
    wave = with_current(conversion(2), [[(100e-9, 2e-9, 400e-6)]])
    averaged, peak, _ = measure.wake_current(wave, VDDD / 2)
    assert peak == pytest.approx(410e-6, rel=1e-9)
    assert averaged == pytest.approx(10e-6 + 400e-6 * 3e-9 / 100e-9, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_wake_current_takes_the_worst_reset_in_either_order(order):
    pulses = [[(100e-9, 30e-9, 500e-6)], [(100e-9, 30e-9, 100e-6)]]
    if order:
        pulses.reverse()
    wave = with_current(two_conversions(2), pulses)
    averaged, peak, charge = measure.wake_current(wave, VDDD / 2)
    assert peak == pytest.approx(510e-6, rel=1e-9)
    assert averaged == pytest.approx(10e-6 + 500e-6 * 31e-9 / 100e-9, rel=1e-3)
    assert charge == pytest.approx(10e-6 * 1e-6 + 500e-6 * 31e-9, rel=1e-3)


def test_wake_current_without_the_supply_current_fails():
    with pytest.raises(measure.MeasureError):
        measure.wake_current(conversion(2), VDDD / 2)


def test_window_peak_of_a_constant_and_of_a_step():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.window_peak(time, [2.0] * 5, 0.0, 4.0, 1.0) == pytest.approx(2.0)
    # 0 up to t = 2, then 4: a window of 2 at its best holds 4 over its whole length,
    # less the edge from 2 to 3 where the values climb linearly
    assert measure.window_peak(time, [0.0, 0.0, 0.0, 4.0, 4.0], 0.0, 4.0, 1.0) == pytest.approx(4.0)
    assert measure.window_peak(time, [0.0, 0.0, 0.0, 4.0, 4.0], 0.0, 4.0, 2.0) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.window_peak(time, [0.0] * 5, 0.0, 0.5, 1.0)


def test_wake_figures_take_the_second_reset_alone():
    wave = with_current(two_conversions(5, 0.0, 0.025), [[(100e-9, 30e-9, 50e-6)], [(100e-9, 30e-9, 500e-6)]])
    figures = measure.wake_figures(wave, 5, VDDD, 2)
    assert figures["wake_departure_lsb"] == pytest.approx(2.5, abs=1e-6)
    assert figures["first_wake_departure_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["wake_ivdda_edge_ua"] == pytest.approx(510, rel=1e-6)
    assert figures["first_wake_ivdda_edge_ua"] == pytest.approx(60, rel=1e-6)
    assert figures["level_before_v"] == pytest.approx(0.450, abs=1e-9)
    assert figures["level_after_v"] == pytest.approx(0.450, abs=1e-9)
    assert figures["steps_after"] == 5


def test_supply_figures_of_two_runs():
    low = with_current(conversion(5, step=0.010, hold=12), [[(100e-9, 30e-9, 50e-6)]])
    high = with_current(conversion(5, step=0.0102, hold=12), [[(100e-9, 30e-9, 80e-6)]])
    # a 1 mV sag in the high run's hold, after the sample at 150 us
    high["v(out)"] = [v - (0.001 if t > 15.5 * PERIOD else 0.0) for t, v in zip(high["time"], high["v(out)"])]
    figures = measure.supply_figures(low, high, 5, VDDD, 15e-5)
    assert figures["conversion_shift_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert figures["sag_shift_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert figures["shift_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert figures["step_3v6_mv"] == pytest.approx(10.2, abs=1e-6)
    assert figures["wake_ivdda_edge_ua"] == pytest.approx(90, rel=1e-6)
    assert figures["wake_departure_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_supply_figures_fail_when_the_high_run_ends_before_the_sag():
    wave = with_current(conversion(5, hold=12), [[(100e-9, 30e-9, 50e-6)]])
    with pytest.raises(measure.MeasureError):
        measure.supply_figures(wave, wave, 5, VDDD, 1.0)
