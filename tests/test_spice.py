import pytest

from model import spice
from model.spice import SpiceError


def test_figures_read_named_numbers():
    log = "Circuit: x\ngm1_p3 = 1.5e-3\n  delay01_code2_ns = 0.91  \nnot a figure\n"
    assert spice.figures(log) == {"gm1_p3": 1.5e-3, "delay01_code2_ns": 0.91}


def test_garbled_figure_fails():
    with pytest.raises(SpiceError):
        spice.figures("gm1_p3 = 1.5e-3x\n")


def test_missing_figure_fails():
    with pytest.raises(SpiceError):
        spice.require({"a": 1.0}, ["a", "b"], "table")
    assert spice.require({"a": 1.0, "b": 2.0}, ["b", "a"], "table") == [2.0, 1.0]


def test_corner_needs_its_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.62\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n")
    corner = spice.Corner(header, netlist, tmp_path / "run")
    assert corner.vdd == 1.62
    assert (tmp_path / "run" / ".spiceinit").is_file()
    with pytest.raises(SpiceError):
        spice.Corner(tmp_path / "none.spice", netlist, tmp_path / "run")
    header.write_text("* no supply\n")
    with pytest.raises(SpiceError):
        corner.vdd


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SpiceError):
        spice.Corner.from_environment()
