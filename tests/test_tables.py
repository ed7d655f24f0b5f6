import pytest

from pamet.tables import Table, TableError

# z = x1*x2 + 3*x1 + x2**2 on unequal steps, so no two grid values agree and the surface is no plane
INDEX_1 = (0.0, 1.0, 3.0)
INDEX_2 = (0.5, 1.0, 2.5)


def surface(x1, x2):
    return x1 * x2 + 3 * x1 + x2 ** 2


def bilinear(x1, x2, low, high):
    # Between two index_2 points the x2**2 term is replaced by its chord
    return x1 * x2 + 3 * x1 + (low + high) * x2 - low * high


@pytest.fixture
def table():
    values = tuple(tuple(surface(x1, x2) for x2 in INDEX_2) for x1 in INDEX_1)
    return Table("vio_3_3_1", ("related_pin_transition", "constrained_pin_transition"), INDEX_1, values, INDEX_2)


def test_grid_values_all_differ(table):
    flat = [value for row in table.values for value in row]
    assert len(set(flat)) == 9


@pytest.mark.parametrize("x1, x2, low, high", [
    (0.4, 0.7, 0.5, 1.0),     # off the grid in both axes
    (2.0, 2.0, 1.0, 2.5),     # last interval of both axes
    (0.4, 2.0, 1.0, 2.5),     # first interval of index_1, last of index_2
    (4.0, 3.0, 1.0, 2.5),     # past the end of both axes
    (-1.0, 0.25, 0.5, 1.0),   # before the start of both axes
])
def test_bilinear_off_grid(table, x1, x2, low, high):
    assert table.lookup(x1, x2) == pytest.approx(bilinear(x1, x2, low, high), rel=1e-12)


def test_grid_point(table):
    assert table.lookup(1.0, 2.5) == pytest.approx(11.75, rel=1e-12)
    assert table.lookup(3.0, 0.5) == pytest.approx(10.75, rel=1e-12)


def test_one_dimensional():
    squares = Table("constraint_3_0_1", ("related_pin_transition",), (0.0, 2.0, 3.0), ((0.0,), (4.0,), (9.0,)))
    assert squares.lookup(1.0) == pytest.approx(2.0)
    assert squares.lookup(2.5) == pytest.approx(6.5)
    assert squares.lookup(4.0) == pytest.approx(14.0)
    assert squares.lookup(2.0) == pytest.approx(4.0)
    with pytest.raises(TableError):
        squares.lookup(1.0, 1.0)


def test_two_indices_need_two_values(table):
    with pytest.raises(TableError):
        table.lookup(1.0)


@pytest.mark.parametrize("index_1, values, index_2, variables", [
    ((0.0, 1.0, 1.0), ((1.0,), (2.0,), (3.0,)), (), ("a",)),          # index_1 not increasing
    ((0.0, 1.0), ((1.0, 2.0), (3.0, 4.0)), (1.0, 0.5), ("a", "b")),   # index_2 decreasing
    ((0.0, 1.0, 2.0), ((1.0,), (2.0,)), (), ("a",)),                  # a row missing
    ((0.0, 1.0), ((1.0, 2.0), (3.0,)), (0.0, 1.0), ("a", "b")),       # a value missing
    ((0.0, 1.0), ((1.0,), (2.0,)), (), ("a", "b")),                   # two variables, one index
    ((0.0, 1.0), ((1.0, 2.0), (3.0, 4.0)), (0.0, 1.0), ("a",)),       # one variable, two indices
])
def test_refuses_malformed(index_1, values, index_2, variables):
    with pytest.raises(TableError):
        Table("bad", variables, index_1, values, index_2)
