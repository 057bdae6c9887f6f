"""Ideal three-tap FIR from the chosen codes, on the transistors' signal at x0, against their output."""

import numpy as np

from model.waveform import WaveformError

SPACING = 0.94e-9
LATENCY_STEP = 5e-12
# the fitted latency can lie a little below zero, because the line's real spacings differ
# from the nominal one that the ideal FIR uses
LATENCY_FIRST = -0.5e-9
LATENCY_SPAN = 3e-9


def ideal(time, front, coefficients, spacing=SPACING):
    """sum_k c_k x0(t - k*spacing), zero before the record starts."""
    output = np.zeros_like(np.asarray(time, dtype=float))
    for tap, coefficient in coefficients.items():
        output += coefficient * np.interp(time - tap * spacing, time, front, left=0.0)
    return output


def error(time, front, output, coefficients, main_cursor, first, last, spacing=SPACING):
    """Rms of output less the aligned FIR, in percent of the main cursor.

    The FIR's common gain, an output offset and the latency of the tap and output stages are
    fitted, so that only the shape counts. Returns (percent, latency, gain).
    """
    time = np.asarray(time, dtype=float)
    front = np.asarray(front, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != front.shape or time.shape != output.shape or time.size < 2:
        raise WaveformError("time, x0 and output must be equal-length vectors")
    if not (np.all(np.isfinite(front)) and np.all(np.isfinite(output))):
        raise WaveformError("a waveform is not finite")
    if main_cursor <= 0:
        raise WaveformError(f"main cursor {main_cursor} is not positive")
    if first - LATENCY_SPAN - 2 * spacing < time[0] or last - LATENCY_FIRST > time[-1] or last <= first:
        raise WaveformError("the window leaves no room for the taps' delays")

    grid = np.arange(first, last, LATENCY_STEP)
    measured = np.interp(grid, time, output)
    model = ideal(time, front, coefficients, spacing)
    best = None
    for latency in np.arange(LATENCY_FIRST, LATENCY_SPAN, LATENCY_STEP):
        shifted = np.interp(grid - latency, time, model)
        basis = np.column_stack([shifted, np.ones_like(shifted)])
        (gain, offset), *_ = np.linalg.lstsq(basis, measured, rcond=None)
        residual = measured - gain * shifted - offset
        rms = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or rms < best[0]:
            best = (rms, float(latency), float(gain))
    rms, latency, gain = best
    return 100.0 * rms / main_cursor, latency, gain
