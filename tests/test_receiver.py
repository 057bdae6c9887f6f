from pathlib import Path

import numpy as np
import pytest

from model import receiver
from model.prbs import prbs7
from model.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
SPAN = receiver.RANGES[800]


def flat(value=1.0, delay=0.0):
    frequency = np.arange(1, SPAN.harmonics + 1) / SPAN.period
    return value * np.exp(-2j * np.pi * frequency * delay)


def mid_bit_levels(time, value, bits, offset=0.6):
    centers = (np.arange(len(bits)) + offset) * SPAN.ui
    return np.interp(centers, time, value)


def test_bit_spectrum_limits():
    assert receiver.bit_spectrum(np.array([0.0]), SPAN.ui)[0] == pytest.approx(SPAN.ui)
    assert abs(receiver.bit_spectrum(np.array([1 / SPAN.ui]), SPAN.ui)[0]) < 1e-15


def test_flat_response_returns_the_bits():
    bits = prbs7()
    time, value = receiver.periodic(flat(), SPAN, bits)
    assert mid_bit_levels(time, value, bits) == pytest.approx(np.array(bits, float), abs=0.03)


def test_gain_of_two_doubles_the_levels():
    bits = prbs7()
    time, value = receiver.periodic(flat(2.0), SPAN, bits)
    assert mid_bit_levels(time, value, bits) == pytest.approx(2 * np.array(bits, float), abs=0.06)


def test_delay_moves_the_bits_later():
    bits = prbs7()
    time, value = receiver.periodic(flat(delay=0.5 * SPAN.ui), SPAN, bits)
    assert mid_bit_levels(time, value, bits, offset=1.1) == pytest.approx(np.array(bits, float), abs=0.03)
    early = mid_bit_levels(time, value, bits, offset=0.3)
    assert np.max(np.abs(early - np.array(bits, float))) > 0.5


def test_pulse_carries_one_bit_of_area():
    time, value = receiver.pulse(flat(), SPAN)
    assert np.sum(value) * (time[1] - time[0]) == pytest.approx(SPAN.ui, rel=0.01)
    assert time[np.argmax(value)] < SPAN.ui


def test_path_is_the_product_of_its_blocks():
    blocks = receiver.read_response(CASES / "response_two_rows.txt", 2)
    assert blocks.front == pytest.approx([1.0, 2.0])
    assert blocks.line(1) == pytest.approx([0.5 - 0.5j, 0.5])
    assert blocks.stage == pytest.approx([-1 / (3 + 1j), 0.5 + 0.5j])
    assert receiver.path(blocks, 1, 0.5) == pytest.approx(0.5 * np.array([-1.0, 2 + 2j]))


def test_bad_response_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        receiver.read_response(CASES / "response_two_rows.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 1 0 1 0\n")
    with pytest.raises(WaveformError):
        receiver.read_response(garbled, 1)
    with pytest.raises(WaveformError):
        receiver.read_response(tmp_path / "missing.txt", 1)


def test_codes_of_each_range():
    assert receiver.tap_codes(receiver.RANGES[200], {0: 5, 1: 40, 2: -3}) == {"tap1_200_code": 40}
    assert receiver.tap_codes(SPAN, {0: 5, 1: 40, 2: -3}) == {"tap0_code": 5, "tap1_code": 40, "tap2_code": -3}
    assert "alterparam amplitude=4e-05" in SPAN.settings({})
    assert not any("amplitude" in line for line in SPAN.settings({}, small_signal=False))


def test_sources_follow_the_range_as_the_fixture_does():
    codes = {"bank_code": 5, "tap0_code": -7, "tap1_code": 63, "tap2_code": -37, "tap1_200_code": 50}
    fast = receiver.sources(receiver.RANGES[800], codes, 1.8)
    assert fast == {"vrng": 1.8, "vtap0code": -7, "vtap1code": 63, "vtap2code": -37,
                    "vbank0": 1.8, "vbank1": 0, "vbank2": 1.8}
    slow = receiver.sources(receiver.RANGES[200], codes, 1.62)
    assert slow["vrng"] == 0 and slow["vtap1code"] == 50 and slow["vtap0code"] == 0 and slow["vtap2code"] == 0
    assert slow["vbank0"] == pytest.approx(1.62) and slow["vbank1"] == 0


def test_response_codes_put_one_tap_at_full_scale():
    codes = receiver.response_codes(receiver.RANGES[800], 3, 2)
    assert codes["tap2_code"] == 63 and codes["tap0_code"] == 0 and codes["tap1_code"] == 0
    assert receiver.sources(receiver.RANGES[800], codes, 1.8)["vtap2code"] == 63
    slow = receiver.response_codes(receiver.RANGES[200], 3, 1)
    assert receiver.sources(receiver.RANGES[200], slow, 1.8)["vtap1code"] == 63
