import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import reach  # noqa: E402
import runs  # noqa: E402
from runs import RunError  # noqa: E402


def write_span(root, corner, mbps, sample, middle, low, high, skip=None, trimmed=0.5):
    path = root / "offset" / f"{corner}_mbps_{mbps}_sample_{sample}"
    path.mkdir(parents=True, exist_ok=True)
    lines = {"trimmed_mv": trimmed, "untrimmed_mv": middle, "trim_code": 16,
             "offset_trim0_mv": low, "offset_trim31_mv": high}
    text = "".join(f"{name} = {value}\n" for name, value in lines.items() if name != skip)
    (path / "command.log").write_text(text)


def test_reach_of_a_known_set():
    middle = np.array([-10.0, 0.0, 10.0])
    sigma, side, ratio, lsb_low, lsb_high = runs.reach(middle, middle - 40, middle + 50)
    assert sigma == pytest.approx(10.0)
    assert side == pytest.approx(40.0) and ratio == pytest.approx(4.0)
    assert lsb_low == pytest.approx(90 / 31) and lsb_high == pytest.approx(90 / 31)


def test_reach_takes_the_smaller_side_in_either_direction():
    middle = np.array([-5.0, 5.0])
    low = np.array([-60.0, -20.0])
    high = np.array([30.0, 70.0])
    assert runs.reach(middle, low, high)[1] == pytest.approx(25.0)
    assert runs.reach(middle, high, low)[1] == pytest.approx(25.0)
    assert runs.reach(middle[::-1], low[::-1], high[::-1])[1] == pytest.approx(25.0)


def test_reach_fails_when_a_span_misses_its_untrimmed_offset():
    with pytest.raises(RunError, match="both sides"):
        runs.reach([0.0, 10.0], [-30.0, 12.0], [30.0, 40.0])


def test_reach_fails_on_too_few_or_equal_samples():
    with pytest.raises(RunError):
        runs.reach([1.0], [-20.0], [20.0])
    with pytest.raises(RunError, match="spread"):
        runs.reach([2.0, 2.0], [-20.0, -20.0], [20.0, 20.0])


def test_trim_spans_in_sample_order(tmp_path):
    for sample in range(1, 4):
        write_span(tmp_path, "ss_cold", 800, sample, sample, -40 - sample, 50 + sample)
    middle, low, high = runs.trim_spans(tmp_path, "ss_cold", 800, samples=3)
    assert list(middle) == [1, 2, 3] and list(low) == [-41, -42, -43] and list(high) == [51, 52, 53]


def test_trim_spans_fail_without_an_end_offset(tmp_path):
    write_span(tmp_path, "tt", 200, 1, 1.0, -40, 40)
    write_span(tmp_path, "tt", 200, 2, 2.0, -40, 40, skip="offset_trim31_mv")
    with pytest.raises(RunError, match="offset_trim31_mv"):
        runs.trim_spans(tmp_path, "tt", 200, samples=2)


def test_trim_spans_fail_on_a_garbled_end_offset(tmp_path):
    write_span(tmp_path, "tt", 800, 1, 1.0, "nan", 40)
    with pytest.raises(RunError):
        runs.trim_spans(tmp_path, "tt", 800, samples=1)


def test_command_prints_each_range(tmp_path, capsys):
    for mbps, scale in ((800, 1.0), (200, 2.0)):
        for sample in range(1, runs.SAMPLES + 1):
            middle = scale * (sample - 5.5)
            write_span(tmp_path, "ff_hot", mbps, sample, middle, middle - 30, middle + 45)
    assert reach.main([str(tmp_path), "--corner", "ff_hot"]) == 0
    lines = capsys.readouterr().out.splitlines()[1:]
    sigma = np.std(np.arange(1, 11) - 5.5, ddof=1)
    assert lines[0].split()[:5] == ["ff_hot", "800", f"{sigma:.2f}", "30.00", f"{30 / sigma:.2f}"]
    assert lines[1].split()[:5] == ["ff_hot", "200", f"{2 * sigma:.2f}", "30.00", f"{15 / sigma:.2f}"]


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert reach.main([str(tmp_path), "--corner", "tt"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_record_counts_the_samples_over_the_limit(tmp_path, capsys):
    for mbps in (800, 200):
        for sample in range(1, 31):
            middle = sample - 15.5
            trimmed = {7: 3.4, 22: 16.45}.get(sample, 1.0) if mbps == 200 else 2.9
            write_span(tmp_path, "ss_cold", mbps, sample, middle, middle - 60, middle + 60, trimmed=trimmed)
    assert reach.main([str(tmp_path), "--corner", "ss_cold", "--samples", "30"]) == 0
    fast, slow = (line.split() for line in capsys.readouterr().out.splitlines()[1:])
    assert fast[-2:] == ["2.90", "0"]
    assert slow[-2:] == ["16.45", "2"]


def test_record_fails_on_a_garbled_residual(tmp_path, capsys):
    for sample in range(1, 3):
        write_span(tmp_path, "tt", 800, sample, sample, -40, 40, trimmed="nonsense" if sample == 2 else 1.0)
        write_span(tmp_path, "tt", 200, sample, sample, -40, 40)
    assert reach.main([str(tmp_path), "--corner", "tt", "--samples", "2"]) == 1
    assert "trimmed_mv" in capsys.readouterr().err


def test_folders_of_a_single_range_run_are_read(tmp_path):
    for sample in (1, 2):
        path = tmp_path / "offset" / f"tt_mbps_200.0_sample_{sample}"
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"untrimmed_mv = {sample}\noffset_trim0_mv = -40\noffset_trim31_mv = 40\n")
    middle, low, high = runs.trim_spans(tmp_path, "tt", 200, samples=2)
    assert list(middle) == [1, 2]
