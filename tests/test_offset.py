import subprocess

import pytest

from model import offset
from model.trim import TrimError


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_MBPS", "800")
    return tmp_path


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_negative_residual_prints_as_a_magnitude(run_folder, monkeypatch, capsys):
    values = [2.5e-3 * (code - 20.3) for code in range(32)]
    monkeypatch.setattr(offset, "simulate", lambda folder, header, netlist, mbps, code: values[code])
    assert offset.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == 20
    assert printed["trimmed_mv"] == pytest.approx(0.75, abs=1e-3)
    assert printed["untrimmed_mv"] == pytest.approx(-10.75, abs=1e-3)


def test_range_miss_keeps_its_large_residual(run_folder, monkeypatch, capsys):
    values = [1e-3 * (code + 20) for code in range(32)]
    monkeypatch.setattr(offset, "simulate", lambda folder, header, netlist, mbps, code: values[code])
    assert offset.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == 0 and printed["trimmed_mv"] == pytest.approx(20.0)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert offset.main() == 2


def test_garbled_simulator_output_fails(run_folder, monkeypatch):
    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="offset_v = nonsense\n", stderr="")

    monkeypatch.setattr(offset.subprocess, "run", fake_run)
    with pytest.raises(TrimError):
        offset.simulate(run_folder, "h", "n", 800, 16)

    def no_line(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="", stderr="")

    monkeypatch.setattr(offset.subprocess, "run", no_line)
    with pytest.raises(TrimError):
        offset.simulate(run_folder, "h", "n", 800, 16)
    assert offset.main() == 1


def test_deck_sets_range_dark_input_and_code():
    text = offset.deck("h.spice", "n.spice", 200, 7)
    assert "alterparam rng=0" in text and "alterparam idc=0" in text and "alterparam trim_code=7" in text
    assert "alterparam rng=1" in offset.deck("h", "n", 800, 7)
