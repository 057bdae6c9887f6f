import numpy as np
import pytest

from model import fit
from model.fit import FitError

UNIT = [0.0] * 11


def cursor(n, value=1.0):
    vector = list(UNIT)
    vector[fit.PRE + n] = value
    return vector


def test_weights_cancel_known_pre_and_post_cursors():
    main = cursor(0)
    main[fit.PRE - 1] = 0.3
    main[fit.PRE + 1] = 0.4
    samples = {0: cursor(-1), 1: main, 2: cursor(1)}
    found = fit.weights(samples)
    assert found[1] == 1.0
    assert found[0] == pytest.approx(-0.3, abs=1e-9)
    assert found[2] == pytest.approx(-0.4, abs=1e-9)


def test_weights_are_least_squares_when_not_exact():
    main = cursor(0)
    main[fit.PRE + 1] = 0.5
    main[fit.PRE + 2] = 0.3
    post = cursor(1)
    post[fit.PRE + 2] = 0.5
    found = fit.weights({1: main, 2: post})
    # minimises (0.5 + w)^2 + (0.3 + 0.5 w)^2
    assert found[2] == pytest.approx(-0.52, abs=1e-9)


def test_cursors_sample_a_periodic_response():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.sin(2 * np.pi * time / 10e-9)
    samples = fit.cursors(time, value, 1.25e-9, center=2.5e-9, pre=2, post=2)
    expected = np.sin(2 * np.pi * (2.5e-9 + np.arange(-2, 3) * 1.25e-9) / 10e-9)
    assert samples == pytest.approx(expected, abs=1e-4)


def test_main_time_is_the_peak():
    time = np.arange(0, 5e-9, 10e-12)
    value = np.exp(-((time - 2e-9) / 0.3e-9) ** 2) - 0.5 * np.exp(-((time - 3e-9) / 0.3e-9) ** 2)
    assert fit.main_time(time, value) == pytest.approx(2e-9, abs=1e-11)
    with pytest.raises(FitError):
        fit.main_time(time, -np.abs(value))


def test_bad_inputs_fail():
    with pytest.raises(FitError):
        fit.weights({0: cursor(-1), 2: cursor(1)})
    with pytest.raises(FitError):
        fit.weights({0: cursor(-1), 1: cursor(0), 2: cursor(-1)})
    with pytest.raises(FitError):
        fit.weights({0: cursor(-1)[:-1], 1: cursor(0)})
    with pytest.raises(FitError):
        fit.cursors([0.0, 1.0], [0.0, float("nan")], 0.1, 0.5)


def test_main_peak():
    assert fit.main_peak([0.0, 0.2, 0.5, 0.1]) == 0.5
    with pytest.raises(FitError):
        fit.main_peak([-0.1, -0.2])
    with pytest.raises(FitError):
        fit.main_peak([])
