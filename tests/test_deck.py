import pytest

from model import deck
from model.spice import Corner, SpiceError

CODES = ".param bank_code=3 tap0_code=-2 tap1_code=63 tap2_code=-37 tap1_200_code=53\n"


@pytest.fixture
def corner(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt delay_line a b\n.ends\n.subckt TIA a b\n.ends\n")
    (tmp_path / "ff_cold.spice").write_text(CODES)
    return Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", "ff_cold", tmp_path)


@pytest.fixture
def root(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "delay_line.spice").write_text(".subckt delay_line a b\n.ends\n")
    (tmp_path / "cells" / "coife.spice").write_text(".subckt coife a\n.ends\n.subckt coife_core a\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.spice").write_text("* fixture\n")
    return tmp_path


def test_listed_cells_are_dropped_and_the_corner_codes_come_first(corner, root):
    text = deck.compose("noise: title\n.include cells/delay_line.spice\n.include cells/coife.spice\n"
                        ".include benches/fixture.spice\n.control\necho x\n.endc\n.end\n", corner, root)
    lines = text.splitlines()
    assert lines[0] == "noise: title"
    assert lines[1:4] == corner.includes()
    assert lines[3].endswith("ff_cold.spice")
    assert "delay_line.spice" not in text
    assert f".include {root / 'cells' / 'coife.spice'}" in lines
    assert f".include {root / 'benches' / 'fixture.spice'}" in lines


def test_a_cell_file_not_in_the_netlist_stays(corner, root):
    (root / "cells" / "apc.spice").write_text(".subckt apc a\n.ends\n")
    text = deck.compose("title\n.include cells/apc.spice\n", corner, root)
    assert f".include {root / 'cells' / 'apc.spice'}" in text


def test_deck_without_title_or_with_a_missing_include_fails(corner, root):
    with pytest.raises(SpiceError):
        deck.compose(".include cells/coife.spice\n", corner, root)
    with pytest.raises(SpiceError):
        deck.compose("title\n.include cells/none.spice\n", corner, root)


def test_log_figures_are_kept_and_errors_fail():
    log = "Circuit: noise\nNo. of Data Rows : 5\ninoise_na = 167.0\n  zt800_db = 66.0 \nnot a figure\n# rng 1\n"
    assert deck.check_log(log) == ["inoise_na = 167.0", "zt800_db = 66.0", "# rng 1"]
    with pytest.raises(SpiceError):
        deck.check_log("# rng 1, no figure\n")
    with pytest.raises(SpiceError):
        deck.check_log(log + "Error: measure current tran : failed\n")
    with pytest.raises(SpiceError):
        deck.check_log("Circuit: noise\n")
    with pytest.raises(SpiceError, match="transient"):
        deck.check_log("Warning: source stepping failed\nNote: Transient op started\n"
                       "Note: Transient op finished successfully\n" + log)
    assert deck.check_log("Circuit: settling\n", need_figures=False) == []
    with pytest.raises(SpiceError):
        deck.check_log("Error: no such vector out\n", need_figures=False)
    with pytest.raises(SpiceError):
        deck.check_log("inoise_na = 1.0e-7x\n")


def test_overrides_follow_the_deck_so_that_they_win(tmp_path, root):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    (tmp_path / "tt.spice").write_text(CODES)
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", "tt", tmp_path,
                    ["cpd=300f"])
    lines = deck.compose("title\n.include benches/fixture.spice\n.end\n", corner, root).splitlines()
    assert lines[-2:] == [".param cpd=300f", ".end"]
    assert lines.count(".end") == 1
    with pytest.raises(SpiceError):
        Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", "tt", tmp_path, ["cpd 300f"])
