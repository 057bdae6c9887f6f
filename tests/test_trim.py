import math

import pytest

from model.trim import TrimError, search


def table(values):
    calls = []

    def measure(code):
        calls.append(code)
        return values[code]

    return measure, calls


def linear(step, zero):
    return [step * (code - zero) for code in range(32)]


def test_crossing_at_15_16_rising_keeps_16_when_nearer():
    values = linear(3.1e-3, 15.984)
    code, offset, _ = search(table(values)[0])
    assert values[15] == pytest.approx(-3.05e-3, abs=1e-4)
    assert code == 16 and abs(offset) < 1e-4


def test_crossing_at_15_16_rising_keeps_15_when_nearer():
    values = linear(3.1e-3, 15.1)
    assert search(table(values)[0])[0] == 15


def test_crossing_at_15_16_falling_both_ways():
    assert search(table(linear(-3.1e-3, 15.984))[0])[0] == 16
    assert search(table(linear(-3.1e-3, 15.1))[0])[0] == 15


def test_nonlinear_table_finds_its_best_code():
    values = [math.tanh((code - 21.4) / 6.0) * 0.05 for code in range(32)]
    code, offset, seen = search(table(values)[0])
    assert code == min(range(32), key=lambda c: abs(values[c]))
    assert len(seen) <= 9


def test_out_of_range_ends_at_the_rail():
    assert search(table(linear(1e-3, -5))[0])[0] == 0
    assert search(table(linear(1e-3, 40))[0])[0] == 31


def test_flat_or_missing_measurements_fail():
    with pytest.raises(TrimError):
        search(lambda code: 0.01)
    with pytest.raises(TrimError):
        search(lambda code: float("nan"))
    with pytest.raises(TrimError):
        search(lambda code: None)
