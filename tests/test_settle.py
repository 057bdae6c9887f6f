import math

import numpy as np
import pytest

from model import settle
from model.waveform import WaveformError


def exponential(amplitude, tau, event=2e-6, end=40e-6, final=0.25):
    time = np.linspace(0, end, 4001)
    value = np.where(time < event, final + amplitude, final + amplitude * np.exp(-(time - event) / tau))
    return time, value


@pytest.mark.parametrize("amplitude", [0.158, -0.158])
def test_exponential_settles_at_tau_log_of_its_step(amplitude):
    time, value = exponential(amplitude, 1.8e-6)
    expected = 1.8e-6 * math.log(abs(amplitude) / 1e-3)
    assert settle.settling_time(time, value, 2e-6) == pytest.approx(expected, rel=0.01)


def test_twice_the_time_constant_gives_twice_the_time():
    short = settle.settling_time(*exponential(0.1, 1e-6), 2e-6)
    long = settle.settling_time(*exponential(0.1, 2e-6, end=80e-6), 2e-6)
    assert long == pytest.approx(2 * short, rel=0.02)


def test_a_record_inside_the_band_settles_at_once():
    time = np.linspace(0, 10e-6, 200)
    assert settle.settling_time(time, 0.3 + 0.5e-4 * np.sin(time * 1e6), 1e-6) == 0.0


def test_a_late_excursion_counts_after_an_early_one():
    time, value = exponential(0.05, 0.5e-6)
    value = value + np.where((time > 20e-6) & (time < 21e-6), 3e-3, 0.0)
    assert settle.settling_time(time, value, 2e-6) == pytest.approx(19e-6, abs=0.05e-6)


def test_a_record_still_moving_fails():
    time, value = exponential(0.158, 20e-6)
    with pytest.raises(WaveformError):
        settle.settling_time(time, value, 2e-6)


def test_garbled_records_fail(tmp_path):
    time, value = exponential(0.1, 1e-6)
    with pytest.raises(WaveformError):
        settle.settling_time(time[::-1], value, 2e-6)
    with pytest.raises(WaveformError):
        settle.settling_time(time, value, 50e-6)
    bad = value.copy()
    bad[10] = float("nan")
    with pytest.raises(WaveformError):
        settle.settling_time(time, bad, 2e-6)
    table = tmp_path / "ramp_1.txt"
    table.write_text("0 0.1\n1e-6 x\n")
    assert settle.main([f"{table}=1e-6"]) == 1
    assert settle.main([str(table)]) == 1
    assert settle.main([f"{tmp_path / 'none.txt'}=1e-6"]) == 1


def test_main_prints_microseconds(tmp_path, capsys):
    time, value = exponential(0.158, 1.8e-6)
    table = tmp_path / "step_1.txt"
    np.savetxt(table, np.column_stack([time, value]))
    assert settle.main([f"{table}=2e-6"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "step_1_us" and float(value) == pytest.approx(1.8 * math.log(158), rel=0.01)
