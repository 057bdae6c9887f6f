"""Tap weights from the pulse responses of the three tap paths, by closed-form least squares."""

import numpy as np

PRE = 2
POST = 8


class FitError(ValueError):
    pass


def cursors(time, value, ui, center, pre=PRE, post=POST):
    """Samples of a periodic response at center + n*ui for n = -pre..post."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise FitError("a pulse response needs equal-length time and value vectors")
    if not np.all(np.isfinite(value)):
        raise FitError("pulse response is not finite")
    period = time[-1] + (time[1] - time[0])
    points = (center + np.arange(-pre, post + 1) * ui) % period
    return np.interp(points, time, value, period=period)


def main_time(time, value):
    """Sampling instant of the main cursor: the peak of the main tap's pulse response."""
    value = np.asarray(value, dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise FitError("main pulse response is empty or not finite")
    if value.max() <= 0:
        raise FitError("main pulse response has no positive peak")
    return float(np.asarray(time)[int(np.argmax(value))])


def main_peak(value):
    """Height of the main tap's pulse response."""
    value = np.asarray(value, dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)) or value.max() <= 0:
        raise FitError("main pulse response has no positive peak")
    return float(value.max())


def weights(samples, main=1, pre=PRE):
    """Weights of the other taps, with the main tap at 1, that least-squares zero every cursor but the main.

    samples maps each tap to its cursors at n = -pre..post, taken at the main tap's peak.
    """
    if main not in samples:
        raise FitError(f"no pulse response of the main tap {main}")
    others = [tap for tap in sorted(samples) if tap != main]
    length = len(samples[main])
    if any(len(samples[tap]) != length for tap in others) or length <= pre:
        raise FitError("cursor vectors differ in length")
    keep = np.arange(length) != pre
    target = -np.asarray(samples[main], dtype=float)[keep]
    found = {main: 1.0}
    if not others:
        return found
    matrix = np.column_stack([np.asarray(samples[tap], dtype=float)[keep] for tap in others])
    if np.linalg.matrix_rank(matrix) < len(others):
        raise FitError("the other taps' cursors are not independent")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    found.update({tap: float(w) for tap, w in zip(others, solution)})
    return found
