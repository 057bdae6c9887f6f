import numpy as np
import pytest

from model import fir
from model.prbs import prbs7
from model.waveform import WaveformError

UI = 1.25e-9
STEP = 25e-12


def front_waveform():
    bits = np.array(prbs7() * 2, float)
    time = np.arange(0, len(bits) * UI, STEP)
    square = bits[np.minimum((time / UI).astype(int), len(bits) - 1)] - 0.5
    smooth = np.convolve(square, np.ones(12) / 12, mode="same")
    return time, 0.1 * smooth


COEFFICIENTS = {0: -0.1, 1: 1.0, 2: -0.45}


def test_exact_fir_reads_zero():
    time, front = front_waveform()
    output = 2.5 * np.interp(time - 0.4e-9, time, fir.ideal(time, front, COEFFICIENTS), left=0) + 0.01
    percent, latency, gain = fir.error(time, front, output, COEFFICIENTS, 0.2, 40e-9, 150e-9)
    assert percent < 0.5
    assert latency == pytest.approx(0.4e-9, abs=6e-12)
    assert gain == pytest.approx(2.5, rel=0.01)


def test_output_ahead_of_the_ideal_fir_is_aligned():
    time, front = front_waveform()
    output = np.interp(time + 40e-12, time, fir.ideal(time, front, COEFFICIENTS), left=0)
    percent, latency, _ = fir.error(time, front, output, COEFFICIENTS, 0.1, 40e-9, 150e-9)
    assert percent < 0.5
    assert latency == pytest.approx(-40e-12, abs=6e-12)


def test_wrong_sign_of_a_tap_reads_large():
    time, front = front_waveform()
    output = np.interp(time - 0.4e-9, time, fir.ideal(time, front, COEFFICIENTS), left=0)
    flipped = {**COEFFICIENTS, 2: 0.45}
    percent, _, _ = fir.error(time, front, output, flipped, 0.1, 40e-9, 150e-9)
    assert percent > 10


def test_error_scales_with_the_main_cursor():
    time, front = front_waveform()
    output = np.interp(time - 0.4e-9, time, fir.ideal(time, front, COEFFICIENTS), left=0)
    output = output + 0.002 * np.sin(2 * np.pi * time / 7.3e-9)
    small, _, _ = fir.error(time, front, output, COEFFICIENTS, 0.1, 40e-9, 150e-9)
    large, _, _ = fir.error(time, front, output, COEFFICIENTS, 0.2, 40e-9, 150e-9)
    assert small == pytest.approx(2 * large, rel=1e-6)
    assert small == pytest.approx(100 * 0.002 / np.sqrt(2) / 0.1, rel=0.1)


def test_bad_inputs_fail():
    time, front = front_waveform()
    with pytest.raises(WaveformError):
        fir.error(time, front, front[:-1], COEFFICIENTS, 0.1, 40e-9, 150e-9)
    with pytest.raises(WaveformError):
        fir.error(time, front, front, COEFFICIENTS, 0.0, 40e-9, 150e-9)
    with pytest.raises(WaveformError):
        fir.error(time, front, front, COEFFICIENTS, 0.1, 1e-9, 150e-9)
    bad = front.copy()
    bad[5] = np.nan
    with pytest.raises(WaveformError):
        fir.error(time, bad, front, COEFFICIENTS, 0.1, 40e-9, 150e-9)
