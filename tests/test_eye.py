import numpy as np
import pytest

from model.eye import eye_opening, main, main_cursor
from model.prbs import prbs7
from model.waveform import WaveformError

UI = 1.25e-9


def nrz(bits, amplitude, latency, post=0.0, rise=100e-12, repeats=3, start=2e-9):
    """Differential waveform +-amplitude/2 with one post-cursor, sampled every 5 ps."""
    time = np.arange(0, start + latency + (repeats * len(bits) + 2) * UI, 5e-12)
    symbols = np.array([1.0 if b else -1.0 for b in bits] * repeats)
    position = (time - start - latency) / UI
    index = np.floor(position).astype(int)
    valid = (index >= 0) & (index < symbols.size)
    current = np.where(valid, symbols[np.clip(index, 0, symbols.size - 1)], -1.0)
    previous = np.where(index >= 1, symbols[np.clip(index - 1, 0, symbols.size - 1)], -1.0)
    level = current + post * previous
    fraction = np.clip((position - index) * UI / rise, 0.0, 1.0)
    before = np.where(index >= 1, previous + post * np.where(index >= 2, symbols[np.clip(index - 2, 0, symbols.size - 1)], -1.0), -1.0 - post)
    wave = before + (level - before) * fraction
    return time, 0.5 * amplitude * wave, start


def window(start, bits, repeats=3):
    return start + 1.0 * len(bits) * UI, start + (repeats - 0.2) * len(bits) * UI


def test_clean_eye_reads_its_amplitude():
    bits = prbs7()
    time, value, start = nrz(bits, 0.100, latency=2.3 * UI)
    first, last = window(start, bits)
    opening, delay = eye_opening(time, value, bits, UI, start, first, last)
    assert opening == pytest.approx(0.100, abs=0.002)
    assert 2.3 * UI < delay < 3.3 * UI


def test_post_cursor_closes_the_eye_by_twice_its_weight():
    bits = prbs7()
    time, value, start = nrz(bits, 0.100, latency=0.7 * UI, post=0.2)
    first, last = window(start, bits)
    opening, _ = eye_opening(time, value, bits, UI, start, first, last)
    assert opening == pytest.approx(0.080, abs=0.002)


def test_inverted_polarity_gives_negative_opening():
    bits = prbs7()
    time, value, start = nrz(bits, 0.100, latency=1.1 * UI)
    first, last = window(start, bits)
    opening, _ = eye_opening(time, -value, bits, UI, start, first, last)
    assert opening < -0.05


def test_wrong_pattern_does_not_open():
    bits = prbs7()
    time, value, start = nrz(bits, 0.100, latency=1.1 * UI)
    first, last = window(start, bits)
    opening, _ = eye_opening(time, value, prbs7(seed=0x11), UI, start, first, last)
    assert opening < 0


def test_window_outside_waveform_fails():
    bits = prbs7()
    time, value, start = nrz(bits, 0.100, latency=1.1 * UI)
    with pytest.raises(WaveformError):
        eye_opening(time, value, bits, UI, start, start, time[-1] + 1e-9)


def test_short_window_fails():
    bits = prbs7()
    time, value, start = nrz(bits, 0.100, latency=1.1 * UI)
    with pytest.raises(WaveformError):
        eye_opening(time, value, bits, UI, start, 20e-9, 60e-9)


def test_command_prints_millivolts(tmp_path, capsys):
    bits = prbs7()
    time, value, start = nrz(bits, 0.100, latency=2.3 * UI)
    table = tmp_path / "eye.txt"
    np.savetxt(table, np.column_stack([time, value]), header="time v(outp)-v(outn)", comments="")
    first, last = window(start, bits)
    assert main([str(table), "--start-ns", str(start * 1e9), "--first-ns", str(first * 1e9),
                 "--last-ns", str(last * 1e9)]) == 0
    line = [l for l in capsys.readouterr().out.splitlines() if l.startswith("eye_mv")][0]
    assert float(line.split("=")[1]) == pytest.approx(100.0, abs=2.0)


def test_command_fails_on_missing_file(tmp_path):
    assert main([str(tmp_path / "none.txt"), "--start-ns", "2", "--first-ns", "200", "--last-ns", "400"]) == 1


def test_command_fails_on_garbled_file(tmp_path):
    table = tmp_path / "eye.txt"
    table.write_text("time v\n0 0.1\n1e-12 abc\n")
    assert main([str(table), "--start-ns", "0", "--first-ns", "0", "--last-ns", "1"]) == 1


def test_main_cursor_is_the_amplitude_with_isi_averaged_out():
    bits = prbs7()
    time, value, start = nrz(bits, 0.100, latency=1.7 * UI, post=0.3)
    first, last = window(start, bits)
    opening, delay = eye_opening(time, value, bits, UI, start, first, last)
    assert opening == pytest.approx(0.100 * (1 - 0.3), abs=0.003)
    assert main_cursor(time, value, bits, UI, start, first, last, delay) == pytest.approx(0.100, rel=0.03)
    assert main_cursor(time, -value, bits, UI, start, first, last, delay) == pytest.approx(-0.100, rel=0.03)
