import shutil
import subprocess

import numpy as np
import pytest

from model.loopgain import loop_gain, main, phase_margin, read_probe
from model.waveform import WaveformError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def probe_runs(gain, z_out, z_in):
    """Probe readings of a loop whose last stage is -gain*v(i) behind z_out, loaded by z_in."""
    ratio = z_out / z_in
    v_i1 = 1.0 / (1.0 + gain + ratio)
    v_o1 = v_i1 - 1.0
    v_2 = 1.0 / (1.0 / z_in + (1.0 + gain) / z_out)
    i_p2 = (1.0 + gain) * v_2 / z_out
    return v_o1, v_i1, i_p2


def test_loaded_loop_gain_is_recovered():
    freq = np.logspace(3, 10, 141)
    s = 2j * np.pi * freq
    gain = 300.0 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 5e8)))
    z_out = 200.0 + 0 * s
    z_in = 1.0 / (s * 50e-15) + 2e3
    expected = gain * z_in / (z_in + z_out)
    assert np.allclose(loop_gain(*probe_runs(gain, z_out, z_in)), expected, rtol=1e-9)


def test_two_poles_at_the_crossing_give_52_degrees():
    freq = np.logspace(2, 9, 3001)
    s = 2j * np.pi * freq
    gbw = 1e6
    gain = 1e4 / (1 + s / (2 * np.pi * gbw / 1e4)) / (1 + s / (2 * np.pi * gbw))
    margin, crossing = phase_margin(freq, gain)
    assert margin == pytest.approx(51.83, abs=0.3)
    assert crossing == pytest.approx(0.786 * gbw, rel=0.01)


def test_one_pole_gives_90_degrees_and_three_poles_less():
    freq = np.logspace(2, 10, 2001)
    s = 2j * np.pi * freq
    single = 1e3 / (1 + s / (2 * np.pi * 1e3))
    assert phase_margin(freq, single)[0] == pytest.approx(90.0, abs=0.5)
    triple = single / (1 + s / (2 * np.pi * 2e5)) ** 2
    assert phase_margin(freq, triple)[0] < 0


def test_loop_that_rises_through_one_is_judged_at_its_falling_crossing():
    freq = np.logspace(3, 11, 4001)
    s = 2j * np.pi * freq
    zero, pole = 2 * np.pi * 1e6, 2 * np.pi * 1e8
    band = 10 * (s / zero) / (1 + s / zero) / (1 + s / pole)
    margin, crossing = phase_margin(freq, band)
    exact = 10 * (2j * np.pi * crossing / zero) / (1 + 2j * np.pi * crossing / zero) / (1 + 2j * np.pi * crossing / pole)
    assert abs(exact) == pytest.approx(1.0, rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact)), abs=0.3)
    assert 90 < margin < 100


def test_worst_of_two_falling_crossings_is_kept():
    freq = np.logspace(3, 12, 6001)
    s = 2j * np.pi * freq
    loop = (1e3 / (1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 5e7)) ** 2
            / (1 + s / (2 * np.pi * 2e9)) ** 2 / (1 + s / (2 * np.pi * 5e9)))
    low = freq < 1e8
    first, first_at = phase_margin(freq[low], loop[low])
    worst, worst_at = phase_margin(freq, loop)
    assert first > 100 and first_at < 2e7
    assert worst < 70 and worst_at > 1e9


def test_gain_below_one_and_never_crossing_fail():
    freq = np.logspace(2, 6, 50)
    with pytest.raises(WaveformError):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(WaveformError):
        phase_margin(freq, 100 + 0 * freq)


def spice_margin(tmp_path, gain, c2):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    table = tmp_path / "probe.txt"
    deck = (CASES / "loop_probe.sp").read_text().replace("{table}", str(table))
    deck = deck.replace(".param gain=1000 c2=1.5915p", f".param gain={gain} c2={c2}")
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    freq, loop = read_probe(table)
    return abs(loop[0]), phase_margin(freq, loop)[0]


def test_spice_probe_reads_a_dominant_pole_loop(tmp_path):
    dc_gain, margin = spice_margin(tmp_path, 1000, "1.5915p")
    assert dc_gain == pytest.approx(990, rel=0.01)
    assert margin == pytest.approx(90, abs=1.0)


def test_spice_probe_sees_the_second_pole(tmp_path):
    _, margin = spice_margin(tmp_path, 1000, "1.5915n")
    assert 45 < margin < 60


def test_spice_probe_flags_positive_feedback(tmp_path):
    dc_gain, margin = spice_margin(tmp_path, -1000, "1.5915p")
    assert dc_gain == pytest.approx(990, rel=0.01)
    assert margin < 0


def test_command_fails_on_missing_and_garbled_tables(tmp_path, capsys):
    assert main([f"x={tmp_path / 'none.txt'}"]) == 1
    garbled = tmp_path / "probe.txt"
    garbled.write_text("1 2 3\n")
    assert main([f"x={garbled}"]) == 1
    assert main(["no_table"]) == 2
