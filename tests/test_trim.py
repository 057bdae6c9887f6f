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


def test_linear_table_takes_at_most_four_points_and_five_against_the_assumed_sense():
    for zero in (3.3, 9.7, 15.4, 16.2, 24.8, 29.9):
        for step, most in ((3.3e-3, 4), (6.0e-3, 4), (-4.2e-3, 5), (-5.9e-3, 5)):
            measure, calls = table(linear(step, zero))
            code, _, _ = search(measure)
            assert code == round(zero)
            assert len(calls) == len(set(calls)) <= most, (zero, step, calls)


def test_first_step_follows_the_assumed_slope():
    measure, calls = table(linear(4.5e-3, 21.0))
    assert search(measure)[0] == 21
    assert calls[:2] == [16, 21]


def test_guess_two_codes_off_still_walks_to_the_best():
    # a bowed table: the straight line from code 16 puts the guess two codes low
    values = [2e-3 * (code - 20.4) + 4e-3 * math.sin(math.pi * (code - 16) / 15) for code in range(32)]
    code, offset, _ = search(table(values)[0])
    assert code == min(range(32), key=lambda c: abs(values[c]))
    assert abs(offset) == pytest.approx(min(abs(v) for v in values))


def test_random_monotonic_tables_find_their_best_code():
    generator = __import__("random").Random(7)
    for _ in range(200):
        steps = [generator.uniform(2e-3, 8e-3) for _ in range(31)]
        start = -generator.uniform(0.0, sum(steps))
        values = [start + sum(steps[:code]) for code in range(32)]
        if generator.random() < 0.5:
            values = [-value for value in values]
        code, _, seen = search(table(values)[0])
        assert abs(values[code]) == min(abs(value) for value in values)
        assert len(seen) <= 9
