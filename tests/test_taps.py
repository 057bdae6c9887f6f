from pathlib import Path

import numpy as np
import pytest

from model import taps
from model.taps import CODES, TableError

PARAMETERS = (4.2e-3, 0.67, 0.88, 0.996)


def clean():
    return taps.tap_gm(CODES, *PARAMETERS)


def with_step(values, code, error_lsb):
    """Shift every code from `code` up by error_lsb of the local step."""
    index = list(CODES).index(code)
    lsb = values[index] - values[index - 1]
    shifted = values.copy()
    shifted[index:] += error_lsb * lsb
    return shifted


def test_bits_are_sign_and_magnitude():
    assert taps.bits(-5) == [1, 0, 0, 0, 1, 0, 1]
    assert taps.bits(63) == [0, 1, 1, 1, 1, 1, 1]
    assert taps.bits(0) == [0, 0, 0, 0, 0, 0, 0]
    with pytest.raises(TableError):
        taps.bits(64)


def test_fit_returns_the_pairs_that_made_the_table():
    found = taps.fit(CODES, clean())
    assert found[0] == pytest.approx(PARAMETERS[0], rel=0.01)
    assert found[2] == pytest.approx(PARAMETERS[2], rel=0.02)
    assert np.max(np.abs(taps.dnl(CODES, clean()))) < 0.01


def test_compression_alone_is_not_nonlinearity():
    values = clean()
    steps = np.diff(values)
    assert steps[-1] / steps[len(steps) // 2] > 1.2
    assert np.max(np.abs(taps.dnl(CODES, values))) < 0.01


def test_one_short_step_reads_its_size_and_place():
    tap, code, value = taps.worst({1: with_step(clean(), 8, -0.6)})
    assert (tap, code) == (1, 8)
    assert value == pytest.approx(-0.6, abs=0.05)


def test_long_step_reads_positive():
    tap, code, value = taps.worst({0: with_step(clean(), -24, 0.4)})
    assert (tap, code) == (0, -24)
    assert value == pytest.approx(0.4, abs=0.05)


def test_worst_tap_in_both_orders():
    good = clean()
    bad = with_step(clean(), 32, -0.7)
    assert taps.worst({0: good, 1: bad})[0] == 1
    assert taps.worst({0: bad, 1: good})[0] == 0


def test_negative_table_is_fitted_too():
    tap, code, value = taps.worst({2: -with_step(clean(), 16, 0.5)})
    assert (tap, code) == (2, 16)
    assert abs(value) == pytest.approx(0.5, abs=0.05)


def test_code_for_inverts_the_table():
    values = CODES * 1e-4
    assert taps.code_for(1.0, CODES, values) == 63
    assert taps.code_for(0.2, CODES, values) == 13
    assert taps.code_for(-0.49, CODES, values) == -31
    assert taps.code_for(-2.0, CODES, values) == -63
    compressed = clean()
    ratio = taps.relative(CODES, compressed)
    assert taps.code_for(ratio[list(CODES).index(-40)], CODES, compressed) == -40


def test_bad_tables_fail():
    values = clean()
    values[10] = np.nan
    with pytest.raises(TableError):
        taps.dnl(CODES, values)
    with pytest.raises(TableError):
        taps.dnl(CODES, clean()[:-1])
    with pytest.raises(TableError):
        taps.relative(CODES[:-1], clean()[:-1])
    with pytest.raises(TableError):
        taps.fit(CODES, np.zeros(CODES.size))
    with pytest.raises(TableError):
        taps.code_for(float("nan"), CODES, clean())


class FlakyPipe:
    """A pipe on the table's circuit whose operating point fails the first `failures` times."""

    failures = 1

    def __init__(self, *args, **kwargs):
        self.starts = 1
        self.asked = []

    def ask(self, commands, read):
        self.asked.append(commands)
        if len(self.asked) <= self.failures:
            read("Note: Transient op started\n")
        code = int(next(line for line in commands if line.startswith("alter vcode")).split("=")[1])
        for tap in taps.TAPS:
            value = read(f"gm{tap} = {(tap + 1) * 1e-4 * code:.6e}\n")
        return value

    def restart(self):
        self.starts += 1

    def close(self):
        pass


class FakeCorner:
    workdir = Path(".")

    def deck(self, title, levels, body):
        return "\n".join([title, *levels, *body])


def test_search_steps_the_code_and_reads_all_three_taps(monkeypatch):
    monkeypatch.setattr(FlakyPipe, "failures", 0)
    monkeypatch.setattr(taps, "Pipe", FlakyPipe)
    search = taps.Search(FakeCorner())
    assert search.gain(-5, 1) == pytest.approx(-1e-3)
    assert search.gain(-5, 2) == pytest.approx(-1.5e-3)
    assert len(search.pipe.asked) == 1 and "alter vcode dc=-5" in search.pipe.asked[0]
    assert "ac lin 1 1e+07 1e+07" in search.pipe.asked[0]
    with pytest.raises(TableError):
        search.gain(64, 0)


def test_search_solves_a_failed_point_again_in_fresh_processes(monkeypatch):
    monkeypatch.setattr(FlakyPipe, "failures", 2)
    monkeypatch.setattr(taps, "Pipe", FlakyPipe)
    search = taps.Search(FakeCorner())
    assert search.gain(7, 0) == pytest.approx(7e-4) and search.restarts == 2
    assert search.pipe.asked[2][0] == "option itl2=200"
    monkeypatch.setattr(FlakyPipe, "failures", 3)
    with pytest.raises(taps.SpiceError, match="transient"):
        taps.Search(FakeCorner()).gain(7, 0)


def test_value_at_a_code():
    values = CODES * 1e-4
    assert taps.at(values, -7) == pytest.approx(-7e-4)
    assert taps.at(values, 63) == pytest.approx(63e-4)
    with pytest.raises(TableError):
        taps.at(values, 64)


def with_dip(values, code, size_lsb):
    """Lower the value at one code by size_lsb of the local step, so the step into it goes back."""
    index = list(CODES).index(code)
    lsb = values[index] - values[index - 1]
    dipped = values.copy()
    dipped[index] -= size_lsb * lsb
    return dipped


def test_clean_table_has_no_negative_steps():
    assert taps.negative_steps(CODES, clean()) == 0
    assert taps.negative_steps(CODES, -clean()) == 0


def test_negative_steps_on_both_signs_are_counted():
    values = with_dip(with_dip(clean(), 40, 1.5), -12, 1.2)
    assert taps.negative_steps(CODES, values) == 2


def test_negative_steps_of_a_falling_table():
    values = -with_dip(clean(), -30, 1.4)
    assert taps.negative_steps(CODES, values) == 1


def test_flat_step_is_not_negative():
    values = clean()
    index = list(CODES).index(20)
    values[index] = values[index - 1]
    assert taps.negative_steps(CODES, values) == 0


def test_negative_steps_of_unequal_tables_in_both_orders():
    good = clean()
    bad = with_dip(with_dip(with_dip(clean(), 5, 1.3), 33, 2.0), -50, 1.1)
    assert [taps.negative_steps(CODES, table) for table in (good, bad)] == [0, 3]
    assert [taps.negative_steps(CODES, table) for table in (bad, good)] == [3, 0]


def test_garbled_tables_have_no_negative_step_count():
    values = clean()
    values[70] = np.inf
    with pytest.raises(TableError):
        taps.negative_steps(CODES, values)
    with pytest.raises(TableError):
        taps.negative_steps(CODES, clean()[1:])
    with pytest.raises(TableError):
        taps.negative_steps(CODES, np.full(CODES.size, 1e-3))
    with pytest.raises(TableError):
        taps.negative_steps(CODES[::-1], clean())


def test_fit_returns_on_a_sampled_table():
    # tap0 of a mismatch sample on which a fit of at most 400 evaluations from a fixed start gave up
    table = np.loadtxt(Path(__file__).parent / "cases" / "tap0_table_mismatch.txt")
    codes, values = table[:, 0].astype(int), table[:, 1]
    assert codes.tolist() == CODES.tolist()
    offset = taps.fit(codes, values)[-1]
    assert abs(offset) < 0.02 * values[-1]
    smooth = taps.smooth(codes, values)
    assert np.all(np.diff(smooth) > 0)
    assert np.max(np.abs(smooth - values)) < 0.02 * values[-1]
    tap, code, value = taps.worst({0: values})
    assert code == -15
    assert abs(value) == pytest.approx(0.344, abs=0.01)


def counted(values):
    asked = []

    def gain(code):
        asked.append(code)
        return float(values[list(CODES).index(code)])

    return gain, asked


def test_choose_matches_code_for_over_the_whole_table():
    values = clean()
    for weight in np.linspace(-1.1, 1.1, 89):
        gain, asked = counted(values)
        assert taps.choose(gain, weight) == taps.code_for(weight, CODES, values)
        assert len(set(asked)) <= 10


def test_choose_takes_the_nearer_of_two_unequal_neighbours_in_both_orders():
    values = CODES * 1e-4
    # weight 0.25 + a little lies nearer code 16, 0.25 + 0.5 LSB + a little nearer code 17
    assert taps.choose(counted(values)[0], 16 / 63 + 0.1 / 63) == 16
    assert taps.choose(counted(values)[0], 16 / 63 + 0.6 / 63) == 17
    assert taps.choose(counted(values)[0], -16 / 63 - 0.1 / 63) == -16
    assert taps.choose(counted(values)[0], -16 / 63 - 0.6 / 63) == -17
    # a tie takes the smaller magnitude
    assert taps.choose(counted(values)[0], 16.5 / 63) == 16
    assert taps.choose(counted(values)[0], -16.5 / 63) == -16


def test_choose_fails_on_a_falling_table_or_a_bad_weight():
    with pytest.raises(TableError):
        taps.choose(counted(-CODES * 1e-4)[0], 0.3)
    with pytest.raises(TableError):
        taps.choose(counted(CODES * 1e-4)[0], float("nan"))


def test_search_lines_are_read_strictly():
    found = {}
    assert taps.read_gain("gm0 = 2.1e-03\n", found, 5) is None
    assert taps.read_gain('ngspice 7 -> echo "gm1 = $&g"\n', found, 5) is None
    assert taps.read_gain("gm1 = 4.2e-03\n", found, 5) is None
    assert taps.read_gain("gm2 = 2.0e-03\n", found, 5) == {0: 2.1e-3, 1: 4.2e-3, 2: 2.0e-3}
    with pytest.raises(taps.SpiceError):
        taps.read_gain("gm0 = nonsense\n", {}, 5)
    with pytest.raises(taps.SpiceError):
        taps.read_gain("Error: no such vector vm0p#branch\n", {}, 5)
    with pytest.raises(TableError):
        taps.read_gain("gm0 = nan\n", {}, 5)
