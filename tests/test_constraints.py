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


@pytest.mark.parametrize("middle, values", [
    (constraints.midpoint, [(0.01, 0.5, 0.071), (0.5, 1.5, 0.866), (0.01, 0.012, 0.011)]),
    (constraints.linear_midpoint, [(0.01, 0.5, 0.255), (0.5, 1.5, 1.0), (0.01, 0.012, 0.011)])])
def test_the_middles_of_an_interval_are_its_geometric_and_arithmetic_means_to_the_picosecond(middle, values):
    for low, high, expected in values:
        assert middle(low, high) == expected


@pytest.mark.parametrize("middle", [constraints.midpoint, constraints.linear_midpoint])
@pytest.mark.parametrize("low, high", [(0.5, 0.5), (0.5, 0.01), (0.0, 0.5), (0.01, 0.0109), (0.5, 0.501)])
def test_an_interval_with_no_picosecond_inside_or_out_of_order_is_refused(middle, low, high):
    with pytest.raises(constraints.GridError):
        middle(low, high)


def test_an_interval_is_checked_at_both_middles_and_once_where_they_fall_on_the_same_picosecond():
    assert constraints.middles(0.01, 0.5) == (0.071, 0.255)
    assert constraints.middles(0.866, 1.14) == (0.994, 1.003)
    # 0.01095 and 0.011 both round to 0.011
    assert constraints.middles(0.01, 0.012) == (0.011,)


def test_a_grid_is_checked_at_the_middles_of_every_interval_and_inside_every_cell():
    points = constraints.check_points((0.01, 0.5, 1.5), (0.01, 0.5))
    # CLK has two intervals, two middles each, at two D slews; D has one interval, two middles, at three CLK slews;
    # the two cells take every pair of their middles, four each
    assert len(points) == 4 * 2 + 3 * 2 + 4 * 2
    assert (0.071, 0.01) in points and (0.255, 0.01) in points and (0.866, 0.5) in points and (1.0, 0.5) in points
    assert (1.5, 0.071) in points and (1.5, 0.255) in points
    assert {(0.866, 0.071), (0.866, 0.255), (1.0, 0.071), (1.0, 0.255)} <= set(points)
    assert not any(c in (0.01, 0.5, 1.5) and d in (0.01, 0.5) for c, d in points)
    assert len(set(points)) == len(points)


def test_a_miss_adds_its_own_slews_to_both_axes_where_they_are_new():
    grown = constraints.refined((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), [(0.071, 0.5), (0.866, 0.071)])
    assert grown == ((0.01, 0.071, 0.5, 0.866, 1.5), (0.01, 0.071, 0.5, 1.5))
    # the same misses in the other order give the same grid
    assert constraints.refined((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), [(0.866, 0.071), (0.071, 0.5)]) == grown
    assert constraints.refined((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), []) == ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))


def test_a_cell_that_another_miss_splits_adds_nothing_more():
    # the middle of CLK 0.071 to 0.5 misses at D 0.01, so its line through the cell is checked next round
    misses = [(0.188, 0.027), (0.188, 0.01)]
    grown = ((0.01, 0.071, 0.188, 0.5), (0.01, 0.071, 0.5))
    assert constraints.refined((0.01, 0.071, 0.5), (0.01, 0.071, 0.5), misses) == grown
    assert constraints.refined((0.01, 0.071, 0.5), (0.01, 0.071, 0.5), misses[::-1]) == grown
    # the other middle of the same interval splits the cell as well
    assert constraints.refined((0.01, 0.071, 0.5), (0.01, 0.071, 0.5), [(0.286, 0.01), (0.188, 0.027)]) == (
        (0.01, 0.071, 0.286, 0.5), (0.01, 0.071, 0.5))
    # the same miss in the cell on its own adds both of its slews
    assert constraints.refined((0.01, 0.071, 0.5), (0.01, 0.071, 0.5), misses[:1]) == (
        (0.01, 0.071, 0.188, 0.5), (0.01, 0.027, 0.071, 0.5))


@pytest.mark.parametrize("order", [1, -1])
def test_two_misses_in_one_cell_add_the_slews_of_the_first_by_slew_in_either_order(order):
    misses = [(0.286, 0.041), (0.188, 0.027)][::order]
    assert constraints.refined((0.01, 0.071, 0.5), (0.01, 0.071, 0.5), misses) == (
        (0.01, 0.071, 0.188, 0.5), (0.01, 0.027, 0.071, 0.5))
    # misses in two different cells each add their own
    assert constraints.refined((0.01, 0.071, 0.5), (0.01, 0.071, 0.5), [(0.286, 0.041), (0.027, 0.188)]) == (
        (0.01, 0.027, 0.071, 0.286, 0.5), (0.01, 0.041, 0.071, 0.188, 0.5))


@pytest.mark.parametrize("miss", [(0.009, 0.2), (0.2, 0.6), (0.071, 0.5), (0.5, 0.01)])
def test_a_miss_outside_the_grid_or_on_a_grid_point_is_refused(miss):
    with pytest.raises(constraints.GridError, match="lies"):
        constraints.refined((0.01, 0.071, 0.5), (0.01, 0.071, 0.5), [miss])


def test_an_axis_past_its_limit_of_points_is_refused():
    axis = tuple(0.01 * 1.5 ** n for n in range(constraints.MAX_INDEX_POINTS))
    assert constraints.refined(axis, (0.01, 1.5), [])[0] == axis
    with pytest.raises(constraints.GridError, match="more than"):
        constraints.refined(axis, (0.01, 1.5), [(0.02, 1.5)])
    with pytest.raises(constraints.GridError, match="more than"):
        constraints.refined((0.01, 1.5), axis, [(0.01, 0.02)])
    with pytest.raises(constraints.GridError, match="more than"):
        constraints.refined(axis, (0.01, 1.5), [(0.02, 0.1)])


@pytest.mark.parametrize("table", [100.0, 30.0, 40.0, 2.0, 0.0, -30.0, -100.0, -500.0])
def test_the_bound_interval_holds_exactly_the_direct_values_that_the_check_passes(table):
    low, high = (end / PS for end in constraints.bound_interval(table * PS))
    assert low < table < high
    for direct, holds in ((low + 0.001, True), (high - 0.001, True), (low - 0.001, False), (high + 0.001, False)):
        assert constraints.Between("setup", "rise", 0.1, 0.1, table * PS, direct * PS).holds is holds, direct


def test_the_bound_interval_takes_the_wider_of_the_floor_and_the_share():
    # 2 ps either side below 40 ps; past it 5% of the direct value, which reaches further above than below
    assert [end / PS for end in constraints.bound_interval(30 * PS)] == pytest.approx([28.0, 32.0])
    assert [end / PS for end in constraints.bound_interval(100 * PS)] == pytest.approx([100 / 1.05, 100 / 0.95])
    assert [end / PS for end in constraints.bound_interval(-100 * PS)] == pytest.approx([-100 / 0.95, -100 / 1.05])
