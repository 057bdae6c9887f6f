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


CODES = ".param bank_code=3 tap0_code=-2 tap1_code=63 tap2_code=-37 tap1_200_code=53\n"


def test_corner_needs_its_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.62\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n")
    (tmp_path / "ss_hot.spice").write_text(CODES)
    corner = spice.Corner(header, netlist, tmp_path / "run", "ss_hot", tmp_path)
    assert corner.vdd == 1.62
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert corner.includes()[-1] == f".include {tmp_path / 'ss_hot.spice'}"
    with pytest.raises(SpiceError):
        spice.Corner(tmp_path / "none.spice", netlist, tmp_path / "run", "ss_hot", tmp_path)
    header.write_text("* no supply\n")
    with pytest.raises(SpiceError):
        corner.vdd


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SpiceError):
        spice.Corner.from_environment()


def test_corner_never_borrows_another_corners_codes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    (tmp_path / "tt.spice").write_text(CODES)
    with pytest.raises(SpiceError, match="ss_hot.spice"):
        spice.Corner(header, header, tmp_path / "run", "ss_hot", tmp_path)
    (tmp_path / "ss_hot.spice").write_text(CODES.replace("tap1_200_code=53", ""))
    with pytest.raises(SpiceError, match="tap1_200_code"):
        spice.Corner(header, header, tmp_path / "run", "ss_hot", tmp_path)


def test_collect_waits_for_every_name_and_fails_on_errors():
    read = spice.collect(["a", "b"])
    assert read("ngspice 3 -> echo \"a = $&x\"\n") is None
    assert read("a = 1.5\n") is None
    assert read("c = 2\n") is None
    assert read("b = -2e-3\n") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(SpiceError):
        spice.collect(["a"])("a = 1.5x\n")
    with pytest.raises(SpiceError):
        spice.collect(["a"])("Error: no such vector x0p\n")


def test_pipe_answers_and_fails_when_ngspice_ends(tmp_path):
    pipe = spice.Pipe(tmp_path, "probe", "probe\nv1 a 0 1\nr1 a 0 1k\n.end\n", timeout=60)
    try:
        found = pipe.ask(["op", "let i = -i(v1) * 1e3", 'echo "i_ma = $&i"'], spice.collect(["i_ma"]))
        assert found["i_ma"] == pytest.approx(1.0)
        with pytest.raises(SpiceError):
            pipe.ask(["quit"], spice.collect(["never"]))
    finally:
        pipe.close()
    assert (tmp_path / "probe.log").read_text()
