import numpy as np
import pytest

from pamet.loop import LoopError, memo_time_constant, time_constant


@pytest.mark.parametrize("c1,c2", [(5e-15, 4e-15), (4e-15, 5e-15)])
def test_time_constant_against_a_hand_calculation(c1, c2):
    # two inverters, gains g1 and g2 into nodes of c1 and c2, output conductance g0 on each
    g0, g1, g2 = 5e-6, 1.2e-4, 7e-5
    conductance = np.array([[g0, g1], [g2, g0]])
    capacitance = np.diag([c1, c2])
    # λ² + g0(1/c1 + 1/c2)λ + (g0² - g1 g2)/(c1 c2) = 0
    b = g0 * (1 / c1 + 1 / c2)
    c = (g0 ** 2 - g1 * g2) / (c1 * c2)
    expected = 2 / (-b + np.sqrt(b * b - 4 * c))
    assert time_constant(conductance, capacitance) == pytest.approx(expected, rel=1e-12)


def test_a_loop_with_no_gain_is_refused():
    with pytest.raises(LoopError):
        time_constant(np.diag([1e-5, 1e-5]), np.diag([1e-15, 1e-15]))


def test_two_growing_modes_are_refused():
    with pytest.raises(LoopError):
        time_constant(np.diag([-1e-5, -2e-5]), np.diag([1e-15, 1e-15]))


def test_a_singular_capacitance_fails():
    with pytest.raises(np.linalg.LinAlgError):
        time_constant(np.array([[0, 1e-4], [1e-4, 0]]), np.zeros((2, 2)))


def test_memo_time_constant_of_a_symmetric_loop_is_the_eigen_solution():
    # two equal inverters with no coupling: λ = (gm - g0)/C, which is the memo's C_tot/(g_d(A0 - 1))
    g0, gm, c = 5e-6, 1e-4, 5e-15
    conductance = np.array([[g0, gm], [gm, g0]])
    capacitance = np.diag([c, c])
    assert memo_time_constant(conductance, capacitance) == pytest.approx(c / (gm - g0), rel=1e-12)
    assert memo_time_constant(conductance, capacitance) == pytest.approx(time_constant(conductance, capacitance),
                                                                       rel=1e-12)


@pytest.mark.parametrize("first,second", [(1.2e-4, 7e-5), (7e-5, 1.2e-4)])
def test_memo_time_constant_counts_the_coupling_twice_on_unequal_nodes(first, second):
    g0, coupling = 5e-6, 1e-15
    conductance = np.array([[g0, first], [second, g0]])
    capacitance = np.array([[5e-15, -coupling], [-coupling, 4e-15]])
    expected = np.sqrt((6e-15 / (first - g0)) * (5e-15 / (second - g0)))
    assert memo_time_constant(conductance, capacitance) == pytest.approx(expected, rel=1e-12)


def test_memo_time_constant_refuses_a_node_without_gain():
    with pytest.raises(LoopError):
        memo_time_constant(np.array([[1e-4, 5e-5], [1e-4, 1e-6]]), np.diag([1e-15, 1e-15]))
