import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import cost  # noqa: E402
from model import cost as note  # noqa: E402


def write(root, *parts, text):
    path = Path(root, *parts, "command.log")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_note_is_read_back():
    text = note.note()
    assert text.startswith("# cpu_seconds = ")
    assert cost.NOTE.findall(text + "\n") and float(text.split("=")[1]) > 0


def test_testbenches_and_faults_add_up(tmp_path, capsys):
    root = tmp_path / "coife"
    write(root, "spec", "offset", "tt_mbps_800_sample_1", text="trimmed_mv = 1\n# cpu_seconds = 30.0\n")
    write(root, "spec", "offset", "tt_mbps_800_sample_2", text="# cpu_seconds = 90.0\n")
    write(root, "spec", "taps", "tt", text="# cpu_seconds = 600\n")
    write(root, "faults", "circuit_range_switch", "spec", "tia_ac", "tt", text="# cpu_seconds = 12\n")
    found = cost.table(root)
    assert found[("testbench", "offset")] == (2, pytest.approx(2.0))
    assert found[("testbench", "taps")] == (1, pytest.approx(10.0))
    assert found[("fault", "circuit_range_switch")] == (1, pytest.approx(0.2))
    assert cost.main([str(root)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:3] == ["coife", "testbench", "taps"]
    assert lines[-1].split()[-2:] == ["4", "12.2"]


def test_a_log_without_its_note_fails(tmp_path, capsys):
    write(tmp_path, "spec", "loops", "tt", text="tia_pm_deg = 88\n")
    assert cost.main([str(tmp_path)]) == 1
    assert "0 cpu_seconds notes" in capsys.readouterr().err
    write(tmp_path, "spec", "loops", "tt", text="# cpu_seconds = soon\n")
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
