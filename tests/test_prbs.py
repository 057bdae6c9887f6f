from model.prbs import PERIOD, prbs7, pwl_points

import pytest


def test_prbs7_is_maximal_length():
    bits = prbs7(length=2 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:]
    assert sum(bits[:PERIOD]) == 64
    runs = max(len(run) for run in "".join(map(str, bits[:PERIOD])).split("0"))
    assert runs == 7


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(seed=0)


def test_pwl_edges_start_at_bit_boundary():
    points = pwl_points([0, 1, 1, 0], ui=1.0, edge=0.1, delay=2.0)
    assert points[0] == (0.0, 0.0)
    assert (3.0, 0.0) in points and (3.1, 1.0) in points
    assert (5.0, 1.0) in points and (5.1, 0.0) in points
    assert points[-1] == (6.0, 0.0)
