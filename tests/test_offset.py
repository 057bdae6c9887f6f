import pytest

from model import offset
from model.spice import Corner
from model.trim import TrimError


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_MBPS", "800")
    return tmp_path


def table_session(values):
    class Table:
        restarts = 0

        def __init__(self, *args, **kwargs):
            self.solved = []

        def offset(self, code):
            self.solved.append(code)
            return values[code]

        def close(self):
            pass

    return Table


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_negative_residual_prints_as_a_magnitude(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(offset, "Session", table_session([2.5e-3 * (code - 20.3) for code in range(32)]))
    assert offset.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == 20
    assert printed["trimmed_mv"] == pytest.approx(0.75, abs=1e-3)
    assert printed["untrimmed_mv"] == pytest.approx(-10.75, abs=1e-3)


def test_range_miss_keeps_its_large_residual(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(offset, "Session", table_session([1e-3 * (code + 20) for code in range(32)]))
    assert offset.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == 0 and printed["trimmed_mv"] == pytest.approx(20.0)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert offset.main() == 2


def test_failed_simulation_fails_the_command(run_folder, monkeypatch):
    monkeypatch.setattr(offset, "Session", table_session([float("nan")] * 32))
    assert offset.main() == 1


def test_output_lines_are_read_strictly():
    assert offset.parse("offset_v = -1.25e-03\n", 16) == pytest.approx(-1.25e-3)
    assert offset.parse("ngspice 7 -> echo \"offset_v = $&offset\"\n", 16) is None
    with pytest.raises(TrimError):
        offset.parse("offset_v = nonsense\n", 16)
    with pytest.raises(TrimError):
        offset.parse("Error: no such vector outp\n", 16)
    with pytest.raises(offset.ConvergenceError, match="transient"):
        offset.parse("Note: Transient op started\n", 16)


def test_deck_includes_the_corner_and_the_receiver(run_folder):
    corner = Corner(run_folder / "header.spice", run_folder / "cells.spice", run_folder, "ss_hot")
    text = offset.deck(corner, 200)
    assert f".include {run_folder / 'header.spice'}" in text and f".include {run_folder / 'cells.spice'}" in text
    assert text.count("ss_hot.spice") == 1 and "tt.spice" not in text
    assert text.count("coife.spice") == 1 and text.rstrip().endswith(".end")
    assert ".param rng=0" in text and ".param idc=0" in text
    assert ".param tap1_200_code=50" in offset.deck(corner, 200, {"tap1_200_code": 50})


def test_corner_without_its_codes_fails(run_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    assert offset.main() == 2


def test_end_offsets_print_with_their_signs(run_folder, monkeypatch, capsys):
    monkeypatch.setenv(offset.ENDS, "1")
    monkeypatch.setattr(offset, "Session", table_session([2.5e-3 * (code - 20.3) for code in range(32)]))
    assert offset.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["offset_trim0_mv"] == pytest.approx(-50.75, abs=1e-3)
    assert printed["offset_trim31_mv"] == pytest.approx(26.75, abs=1e-3)


def test_end_offsets_follow_a_falling_trim(run_folder, monkeypatch, capsys):
    monkeypatch.setenv(offset.ENDS, "1")
    monkeypatch.setattr(offset, "Session", table_session([-1.5e-3 * (code - 12) for code in range(32)]))
    assert offset.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["offset_trim0_mv"] == pytest.approx(18.0, abs=1e-3)
    assert printed["offset_trim31_mv"] == pytest.approx(-28.5, abs=1e-3)
    assert printed["untrimmed_mv"] == pytest.approx(-6.0, abs=1e-3)


def test_trim_measures_each_code_once():
    calls = []

    class Counting:
        def offset(self, code):
            calls.append(code)
            return 1e-3 * (code - 16.4)

    code, trimmed, ends = offset.trim(Counting(), ends=True)
    assert code == 16 and sorted(ends) == [0, offset.MID, offset.TOP]
    assert ends[0] == pytest.approx(-16.4e-3) and ends[offset.TOP] == pytest.approx(14.6e-3)
    assert len(calls) == len(set(calls))

    calls.clear()
    code, trimmed, mid = offset.trim(Counting())
    assert code == 16 and list(mid) == [offset.MID] and mid[offset.MID] == pytest.approx(-0.4e-3)
    assert 0 not in calls and offset.TOP not in calls and len(calls) == len(set(calls)) <= 3


def test_sign_off_run_leaves_the_end_offsets_out(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(offset, "Session", table_session([2.5e-3 * (code - 20.3) for code in range(32)]))
    assert offset.main() == 0
    printed = figures(capsys.readouterr().out)
    assert "offset_trim0_mv" not in printed and "offset_trim31_mv" not in printed
    assert printed["trim_code"] == 20 and printed["operating_points"] <= 4


def test_garbled_end_setting_fails(run_folder, monkeypatch):
    monkeypatch.setenv(offset.ENDS, "yes")
    monkeypatch.setattr(offset, "Session", table_session([2.5e-3 * (code - 20.3) for code in range(32)]))
    assert offset.main() == 2


class FlakyPipe:
    """A pipe whose operating point fails to converge the first `failures` times it is asked."""

    failures = 1

    def __init__(self, *args, **kwargs):
        self.starts = 1
        self.asked = 0

    def ask(self, commands, read):
        self.asked += 1
        if self.asked <= self.failures:
            read("Note: Transient op started\n")
        return read("offset_v = 1.5e-03\n")

    def restart(self):
        self.starts += 1

    def close(self):
        pass


def test_an_operating_point_that_fails_is_solved_again_in_a_fresh_process(run_folder, monkeypatch):
    monkeypatch.setattr(offset, "Pipe", FlakyPipe)
    corner = Corner(run_folder / "header.spice", run_folder / "cells.spice", run_folder, "tt")
    session = offset.Session(corner, 800)
    assert session.offset(16) == pytest.approx(1.5e-3)
    assert session.restarts == 1
    assert session.offset(17) == pytest.approx(1.5e-3) and session.restarts == 1


def test_a_point_that_converges_only_in_the_last_fresh_process_is_kept(run_folder, monkeypatch):
    monkeypatch.setattr(FlakyPipe, "failures", 2)
    monkeypatch.setattr(offset, "Pipe", FlakyPipe)
    corner = Corner(run_folder / "header.spice", run_folder / "cells.spice", run_folder, "tt")
    session = offset.Session(corner, 800)
    assert session.offset(16) == pytest.approx(1.5e-3) and session.restarts == 2


def test_an_operating_point_that_fails_in_every_process_fails_the_run(run_folder, monkeypatch):
    monkeypatch.setattr(FlakyPipe, "failures", 3)
    monkeypatch.setattr(offset, "Pipe", FlakyPipe)
    corner = Corner(run_folder / "header.spice", run_folder / "cells.spice", run_folder, "tt")
    with pytest.raises(TrimError, match="transient"):
        offset.Session(corner, 800).offset(16)
