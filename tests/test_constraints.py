"""The bound between grid points and the check of a table against a direct search."""

import pytest

from pamet import constraints

PS = 1e-12


@pytest.mark.parametrize("direct, expected", [(40, 2.0), (-40, 2.0), (39, 2.0), (41, 2.05), (-60, 3.0), (0, 2.0)])
def test_bound_is_the_larger_of_five_percent_and_two_picoseconds(direct, expected):
    assert constraints.bound(direct * PS) == pytest.approx(expected * PS)


@pytest.mark.parametrize("table, direct, holds", [
    (102.0, 100.0, True), (104.99, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
    (11.99, 10.0, True), (12.01, 10.0, False), (7.99, 10.0, False),
    (-52.7, -45.56, False), (-47.7, -45.56, True)])
def test_a_table_holds_within_the_bound_of_the_direct_value(table, direct, holds):
    check = constraints.Between("setup", "rise", 0.1, 0.1, table * PS, direct * PS)
    assert check.holds is holds
    assert check.row()["error_ps"] == pytest.approx(table - direct)


def test_the_bound_follows_the_direct_value_not_the_table():
    # 5.1 ps is past 5% of a direct 100 ps and within 5% of a direct 105.1 ps
    assert not constraints.Between("hold", "fall", 1.0, 0.1, 105.1 * PS, 100 * PS).holds
    assert constraints.Between("hold", "fall", 1.0, 0.1, 100 * PS, 105.1 * PS).holds
