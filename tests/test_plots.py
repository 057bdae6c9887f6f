import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402
import runs  # noqa: E402
from runs import RunError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def folder(root, bench, name):
    path = root / bench / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_curve(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def tap_value(tap, code):
    return (2e-3 if tap == 1 else 1e-3) * code / 63 + tap * 1e-6


def write_taps(root, corner="tt", skip=None):
    lines = ["# written by model.taps from tap_sweep.txt"]
    for tap in runs.TAPS:
        for code in runs.TAP_CODES:
            name = f"gm{tap}_{'m' if code < 0 else 'p'}{abs(code)}"
            if name != skip:
                lines.append(f"{name} = {tap_value(tap, code):.6e}")
    (folder(root, "taps", corner) / "tap_table.txt").write_text("\n".join(lines) + "\n")


def write_offset(root, corner, mbps, sample, untrimmed, trimmed, code):
    path = folder(root, "offset", f"{corner}_mbps_{mbps}_sample_{sample}") / "command.log"
    path.write_text(f"trimmed_mv = {trimmed}\nuntrimmed_mv = {untrimmed}\ntrim_code = {code}\n")


def write_eye(root, corner, opening_mv, amplitude=0.1, rows=None):
    path = folder(root, "eye", corner)
    (path / "command.log").write_text(f"eye_mv = {opening_mv}\nmodel_eye_mv = 1.0\n")
    time = np.arange(0, 210e-9, 25e-12)
    output = amplitude * np.sin(2 * np.pi * time / 2.5e-9)
    front = -0.5 * output
    table = np.column_stack([time, output, front])
    write_curve(path / "eye_800.txt", *(table[:rows] if rows else table).T)


def whole_run(root):
    frequency = np.logspace(6, 10, 41)
    for position, corner in enumerate(runs.CORNERS):
        tia = folder(root, "tia_ac", corner)
        write_curve(tia / "zt800.txt", frequency, 66.0 - 0.1 * position - (frequency / 1e9) ** 2)
        write_curve(tia / "zt200.txt", frequency, 78.0 - 0.1 * position - (frequency / 2e8) ** 2)
        shutil.copy(CASES / "delay_ac_run.log", folder(root, "delay_ac", corner) / "command.log")
        for mbps in runs.RANGES:
            for sample in range(1, runs.SAMPLES + 1):
                write_offset(root, corner, mbps, sample, 3.0 * sample - 15, 0.1 * sample, 16)
        write_eye(root, corner, 150 - 10 * position)
        psrr = folder(root, "psrr", corner)
        for bit in (1, 0):
            write_curve(psrr / f"psrr_{bit}.txt", frequency[:31], -30 + 20 * np.log10(1 + frequency[:31] / 1e8))
            write_curve(psrr / f"psrr_quiet_{bit}.txt", frequency[:31], -20 + 20 * np.log10(1 + frequency[:31] / 1e7))
    noise = folder(root, "noise", "ss_hot")
    write_curve(noise / "inoise_density.txt", frequency[:20], np.full(20, 5e-12))
    write_taps(root)


# log figures

def test_figures_read_named_lines_among_others(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nNo. of Data Rows : 1\nzt800_db = 66.0082\nbw800_mhz = 838.93\nnote = text\n")
    assert runs.figures(log, ["bw800_mhz", "zt800_db"]) == {"zt800_db": 66.0082, "bw800_mhz": 838.93}


def test_figures_fail_on_missing_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("zt800_db = 66.0\n")
    with pytest.raises(RunError, match="zt200_db"):
        runs.figures(log, ["zt800_db", "zt200_db"])


@pytest.mark.parametrize("word", ["abc", "nan", "inf", "1.2.3"])
def test_figures_fail_on_garbled_value(tmp_path, word):
    log = tmp_path / "run.log"
    log.write_text(f"trimmed_mv = {word}\n")
    with pytest.raises(RunError, match="trimmed_mv"):
        runs.figures(log, ["trimmed_mv"])


def test_figures_fail_on_a_name_printed_twice(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_code = 12\ntrim_code = 13\n")
    with pytest.raises(RunError, match="more than once"):
        runs.figures(log, ["trim_code"])


def test_missing_log_is_named(tmp_path):
    with pytest.raises(RunError, match="run.log"):
        runs.figures(tmp_path / "run.log", ["x"])


def test_missing_run_folder_is_named(tmp_path):
    with pytest.raises(RunError, match="ss_hot_mbps_200_sample_4"):
        runs.run_folder(tmp_path, "offset", "ss_hot", 200, 4)


# transimpedance and noise

def test_transimpedance_keeps_the_ranges_apart(tmp_path):
    tia = folder(tmp_path, "tia_ac", "ff_hot")
    write_curve(tia / "zt800.txt", [1e6, 1e7, 1e8], [66.0, 65.9, 64.0])
    write_curve(tia / "zt200.txt", [1e6, 1e7, 1e8], [78.0, 77.9, 75.0])
    curves = runs.transimpedance(tmp_path, "ff_hot")
    assert curves[800][0][1] == pytest.approx(1e7)
    assert curves[800][1][1] == pytest.approx(65.9)
    assert curves[200][1][1] == pytest.approx(77.9)


def test_transimpedance_fails_without_its_200_curve(tmp_path):
    write_curve(folder(tmp_path, "tia_ac", "tt") / "zt800.txt", [1e6, 1e7], [66.0, 65.9])
    with pytest.raises(RunError, match="zt200.txt"):
        runs.transimpedance(tmp_path, "tt")


def test_transimpedance_fails_on_a_garbled_curve(tmp_path):
    tia = folder(tmp_path, "tia_ac", "tt")
    write_curve(tia / "zt800.txt", [1e6, 1e7], [66.0, 65.9])
    (tia / "zt200.txt").write_text("1e6 78.0\n1e7 7x.9\n")
    with pytest.raises(RunError, match="zt200.txt"):
        runs.transimpedance(tmp_path, "tt")


def test_curve_fails_when_frequency_runs_backwards(tmp_path):
    path = tmp_path / "zt800.txt"
    write_curve(path, [1e7, 1e6], [66.0, 66.0])
    with pytest.raises(RunError, match="not increasing"):
        runs.curve(path)


def test_noise_density_in_amperes(tmp_path):
    noise = folder(tmp_path, "noise", "ss_hot")
    write_curve(noise / "inoise_density.txt", [1e6, 1e7, 6e8], [2.3e-11, 8e-12, 8.3e-12])
    frequency, density = runs.noise_density(tmp_path)
    assert density[0] == pytest.approx(2.3e-11)
    assert frequency[-1] == pytest.approx(6e8)


def test_noise_density_fails_without_its_file(tmp_path):
    folder(tmp_path, "noise", "ss_hot")
    with pytest.raises(RunError, match="inoise_density.txt"):
        runs.noise_density(tmp_path)


def test_noise_density_fails_on_a_nonpositive_value(tmp_path):
    noise = folder(tmp_path, "noise", "ss_hot")
    write_curve(noise / "inoise_density.txt", [1e6, 1e7], [2.3e-11, -8e-12])
    with pytest.raises(RunError, match="not positive"):
        runs.noise_density(tmp_path)


# delay table

def test_delay_table_from_a_testbench_log(tmp_path):
    shutil.copy(CASES / "delay_ac_run.log", folder(tmp_path, "delay_ac", "ss_cold") / "command.log")
    first, second = runs.delay_table(tmp_path, "ss_cold")
    assert first.shape == second.shape == (8,)
    assert first[0] == pytest.approx(0.853728, abs=1e-6)
    assert second[0] == pytest.approx(0.857985, abs=1e-6)
    assert second[7] == pytest.approx(1.2934, abs=1e-6)
    assert np.all(np.diff(first) > 0)


def test_delay_table_fails_without_one_code(tmp_path):
    text = (CASES / "delay_ac_run.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("delay12_code5_ns"))
    (folder(tmp_path, "delay_ac", "tt") / "command.log").write_text(text)
    with pytest.raises(RunError, match="delay12_code5_ns"):
        runs.delay_table(tmp_path, "tt")


# supply rejection

def test_supply_rejection_keeps_ranges_and_cases_apart(tmp_path):
    psrr = folder(tmp_path, "psrr", "ff_hot")
    frequency = np.logspace(6, 9, 4)
    write_curve(psrr / "psrr_1.txt", frequency, [-40, -30, -20, -13])
    write_curve(psrr / "psrr_0.txt", frequency, [-41, -31, -21, -14])
    write_curve(psrr / "psrr_quiet_1.txt", frequency, [-30, -20, -5, 10])
    write_curve(psrr / "psrr_quiet_0.txt", frequency, [-31, -21, -6, 9])
    found = runs.supply_rejection(tmp_path, "ff_hot")
    assert found[(800, "following")][1][-1] == -13 and found[(200, "following")][1][-1] == -14
    assert found[(800, "quiet")][1][0] == -30 and found[(200, "quiet")][1][0] == -31
    (psrr / "psrr_quiet_0.txt").unlink()
    with pytest.raises(RunError, match="psrr_quiet_0"):
        runs.supply_rejection(tmp_path, "ff_hot")


# tap transconductance

def test_tap_table_is_signed_and_ordered(tmp_path):
    write_taps(tmp_path)
    codes, table = runs.tap_table(tmp_path)
    assert codes[0] == -63 and codes[-1] == 63 and codes.size == 127
    assert table[1][0] == pytest.approx(-2e-3 + 1e-6)
    assert table[1][list(codes).index(21)] == pytest.approx(2e-3 / 3 + 1e-6)
    assert table[0][-1] == pytest.approx(1e-3)
    assert table[2][list(codes).index(-32)] == pytest.approx(-1e-3 * 32 / 63 + 2e-6)


def test_tap_table_fails_without_one_code(tmp_path):
    write_taps(tmp_path, skip="gm2_m17")
    with pytest.raises(RunError, match="gm2_m17"):
        runs.tap_table(tmp_path)


def test_tap_table_reads_the_committed_form(tmp_path):
    path = folder(tmp_path, "taps", "tt") / "tap_table.txt"
    path.write_text("# written by model.taps\ngm0_m63 = -2.117080e-03\ngm1_m63 = -4.213100e-03\ngm1_p0 = 6.660990e-14\n")
    with pytest.raises(RunError, match="lacks"):
        runs.tap_table(tmp_path)
    assert runs.figures(path, ["gm1_m63", "gm1_p0"]) == {"gm1_m63": -4.2131e-3, "gm1_p0": 6.66099e-14}


# offsets

def test_offsets_in_sample_order(tmp_path):
    for sample in range(1, 11):
        write_offset(tmp_path, "ff_cold", 200, sample, -2.0 * sample, 0.1 * sample, 10 + sample)
    untrimmed, trimmed, codes = runs.offsets(tmp_path, "ff_cold", 200)
    assert list(untrimmed) == pytest.approx([-2.0 * sample for sample in range(1, 11)])
    assert list(trimmed) == pytest.approx([0.1 * sample for sample in range(1, 11)])
    assert list(codes) == list(range(11, 21))


def test_offsets_fail_without_a_sample(tmp_path):
    for sample in (1, 2, 3, 5):
        write_offset(tmp_path, "tt", 800, sample, 1.0, 0.5, 16)
    with pytest.raises(RunError, match="tt_mbps_800_sample_4"):
        runs.offsets(tmp_path, "tt", 800, samples=5)


def test_offsets_fail_on_a_signed_residual(tmp_path):
    write_offset(tmp_path, "tt", 800, 1, 1.0, -0.5, 16)
    with pytest.raises(RunError, match="magnitude"):
        runs.offsets(tmp_path, "tt", 800, samples=1)


@pytest.mark.parametrize("code", ["32", "15.5", "-1"])
def test_offsets_fail_on_a_code_outside_five_bits(tmp_path, code):
    write_offset(tmp_path, "tt", 800, 1, 1.0, 0.5, code)
    with pytest.raises(RunError, match="trim_code"):
        runs.offsets(tmp_path, "tt", 800, samples=1)


# eye

def test_smallest_eye_either_order():
    assert runs.smallest({"tt": 258.9, "ff_hot": 124.4}) == "ff_hot"
    assert runs.smallest({"ff_hot": 124.4, "tt": 258.9}) == "ff_hot"


def test_closed_eye_is_the_smallest():
    assert runs.smallest({"ss_hot": 3.0, "ff_cold": -20.0, "tt": 50.0}) == "ff_cold"
    assert runs.smallest({"tt": 50.0, "ff_cold": -20.0, "ss_hot": 3.0}) == "ff_cold"


def test_smallest_of_nothing_fails():
    with pytest.raises(RunError):
        runs.smallest({})


def test_eye_openings_name_the_corner_without_one(tmp_path):
    write_eye(tmp_path, "tt", 250.0)
    with pytest.raises(RunError, match="ss_cold"):
        runs.eye_openings(tmp_path)


def test_eye_trace_keeps_its_columns(tmp_path):
    write_eye(tmp_path, "tt", 250.0)
    time, output, front = runs.eye_trace(tmp_path, "tt")
    quarter = np.searchsorted(time, 0.625e-9)
    assert output[quarter] == pytest.approx(0.1, rel=1e-6)
    assert front[quarter] == pytest.approx(-0.05, rel=1e-6)


def test_eye_trace_fails_short_of_the_window(tmp_path):
    write_eye(tmp_path, "tt", 250.0, rows=4000)
    with pytest.raises(RunError, match="short of the window"):
        runs.eye_trace(tmp_path, "tt")


def test_eye_trace_fails_on_two_columns(tmp_path):
    path = folder(tmp_path, "eye", "tt") / "eye_800.txt"
    write_curve(path, [0.0, 1e-9], [0.1, 0.2])
    with pytest.raises(RunError, match="columns"):
        runs.eye_trace(tmp_path, "tt")


def test_fold_places_each_piece_on_two_bit_periods():
    time = np.arange(0, 210e-9, 1e-11)
    pieces = runs.fold(time, time, 5e-9, 38e-9, 198e-9, 2.5e-9)
    # 33 to 193 ns after the start: pieces 13 (from 0.5 ns) to 77 (to 0.5 ns)
    assert len(pieces) == 65
    first_time, first_value = pieces[0]
    assert first_time[0] == pytest.approx(0.5e-9)
    assert first_value[0] == pytest.approx(38e-9)
    middle_time, middle_value = pieces[10]
    assert middle_time[0] == pytest.approx(0.0, abs=1e-18)
    assert middle_time[-1] == pytest.approx(2.5e-9)
    assert middle_value[0] == pytest.approx(5e-9 + 23 * 2.5e-9)
    assert np.allclose(middle_value - middle_time, 5e-9 + 23 * 2.5e-9)


def test_fold_of_a_pattern_two_bits_long_stacks():
    time = np.arange(0, 210e-9, 5e-12)
    value = np.sign(np.sin(np.pi * (time - 5e-9) / 1.25e-9))
    pieces = runs.fold(time, value, 5e-9, 38e-9, 198e-9, 2.5e-9)
    for piece_time, piece_value in pieces[1:-1]:
        probe = np.interp([0.6e-9, 1.9e-9], piece_time, piece_value)
        assert list(probe) == [1.0, -1.0]


def test_fold_fails_outside_the_trace():
    time = np.arange(0, 100e-9, 1e-11)
    with pytest.raises(RunError):
        runs.fold(time, time, 5e-9, 38e-9, 198e-9, 2.5e-9)


# script

def test_every_plot_drawn_at_its_size(tmp_path):
    whole_run(tmp_path / "spec")
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(tmp_path / "spec"), "--out", str(out)]) == 0
    import matplotlib.image
    for name in plots.PLOTS:
        path = out / f"{name}.png"
        height, width = matplotlib.image.imread(path).shape[:2]
        assert (width, height) == (640, 400)
        assert path.stat().st_size < 100_000


def test_eye_plot_takes_the_smallest_corner(tmp_path):
    whole_run(tmp_path)
    data = plots.read_eye(tmp_path)
    assert list(data) == ["tt", "ff_hot"]
    assert data["ff_hot"][0] == pytest.approx(110.0)


def test_missing_run_draws_nothing(tmp_path, capsys):
    whole_run(tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "offset" / "ss_hot_mbps_200_sample_10")
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(tmp_path / "spec"), "--out", str(out)]) == 1
    assert "ss_hot_mbps_200_sample_10" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_one_plot_at_a_time(tmp_path):
    whole_run(tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "eye")
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(tmp_path / "spec"), "taps", "--out", str(out)]) == 0
    assert [path.name for path in out.iterdir()] == ["taps.png"]
    assert plots.main([str(tmp_path / "spec"), "eye", "--out", str(out)]) == 1


def test_plot_over_the_size_limit_fails(tmp_path, monkeypatch, capsys):
    whole_run(tmp_path / "spec")
    out = tmp_path / "doc"
    out.mkdir()
    monkeypatch.setattr(plots, "LARGEST", 5_000)
    assert plots.main([str(tmp_path / "spec"), "--out", str(out)]) == 1
    assert "more than 5000" in capsys.readouterr().err
    assert list(out.iterdir()) == []
