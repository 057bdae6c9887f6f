import pytest

from model.bank import choose, worse


def test_picks_the_code_with_the_smaller_worst_error():
    table = {0: (0.80, 0.82), 1: (0.93, 0.99), 2: (0.95, 0.96), 3: (1.05, 1.07)}
    assert choose(table) == 2


def test_second_spacing_decides_when_it_is_worse():
    assert choose({4: (0.94, 1.00), 5: (0.97, 0.97)}) == 5
    assert choose({4: (1.00, 0.94), 5: (0.97, 0.97)}) == 5


def test_worse_spacing_in_both_orders():
    assert worse((0.93, 0.99)) == 0.99
    assert worse((0.99, 0.93)) == 0.99
    assert worse((0.90, 0.96)) == 0.90


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        choose({})
    with pytest.raises(ValueError):
        choose({0: (0.9,)})
    with pytest.raises(ValueError):
        choose({0: (0.9, float("nan"))})
