import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import trim_search  # noqa: E402


def linear(offset_mv, step_mv=2.0):
    """RESET level of an OTA with a given offset at mid code, rising with the code."""
    return lambda code: 0.400 + (offset_mv + (code - 8) * step_mv) * 1e-3


@pytest.mark.parametrize("offset_mv, expected", [
    (0.0, 8), (-10.0, 13), (10.0, 3), (-0.9, 8), (-1.1, 9), (14.0, 1), (-13.0, 14),
])
def test_search_finds_the_closest_code(offset_mv, expected):
    code, level = trim_search.binary_search(linear(offset_mv))
    assert code == expected
    assert level == pytest.approx(linear(offset_mv)(expected))


def test_search_stops_at_the_ends():
    assert trim_search.binary_search(linear(-40.0))[0] == 15
    assert trim_search.binary_search(linear(40.0))[0] == 0


def test_search_asks_each_code_it_uses():
    asked = []

    def out_at(code):
        asked.append(code)
        return linear(-5.0)(code)

    trim_search.binary_search(out_at)
    assert asked[:4] == [8, 12, 10, 11]
    assert len(asked) <= 6


@pytest.mark.parametrize("offset_mv", [-13.0, -5.0, -1.1, 0.0, 3.0, 14.0, 40.0, -40.0])
def test_search_asks_no_code_twice(offset_mv):
    asked = []

    def out_at(code):
        asked.append(code)
        return linear(offset_mv)(code)

    code, level = trim_search.binary_search(out_at)
    assert len(asked) == len(set(asked))
    assert len(asked) <= 5
    assert level == pytest.approx(linear(offset_mv)(code))


def test_parse_value():
    text = "junk\nlevel               =  3.957857e-01\n"
    assert trim_search.parse_value(text, "level") == pytest.approx(0.3957857)


def test_parse_value_fails_without_the_line():
    with pytest.raises(trim_search.SimulationError):
        trim_search.parse_value("level = failed\n", "level")


@pytest.mark.parametrize("offset_mv", [2.52, -2.52])
def test_gain_error_of_an_ota_offset(offset_mv):
    # 127 steps of (Cs / Cf) x 2.52 mV make 10.0 mV, one LSB, whatever the sign
    reset_int = trim_search.VRST + offset_mv / 1000
    assert trim_search.gain_error(reset_int) == pytest.approx(127 * 2.52 / 32 / 10, rel=1e-9)


def test_gain_error_of_no_offset():
    assert trim_search.gain_error(trim_search.VRST) == 0


def test_balanced_pick_takes_the_least_larger_error():
    # code 7 has the least zero error, code 6 the least larger error
    readings = {6: (0.30, 0.40), 7: (0.05, 0.95), 8: (0.40, 1.90)}
    assert trim_search.pick_balanced(readings) == 6
    assert trim_search.pick_balanced(dict(reversed(list(readings.items())))) == 6


def test_balanced_pick_weighs_the_zero_error_too():
    readings = {6: (1.20, 0.10), 7: (0.05, 0.95)}
    assert trim_search.pick_balanced(readings) == 7
    assert trim_search.pick_balanced({7: (0.05, 0.95), 6: (1.20, 0.10)}) == 7
