import math

import pytest

from pamet import bisect
from pamet.bisect import MAX_MISSES, MAX_STEPS, MIN_BRACKET, Unresolved, balance, estimate, root_search


def threshold(s0):
    return lambda skew: "new" if skew > s0 else "old"


def test_balance_closes_on_the_threshold():
    found = balance(threshold(76.0625e-12), -300e-12, 300e-12)
    assert abs(found.s_new - found.s_old) < MIN_BRACKET
    assert found.s_old <= 76.0625e-12 <= found.s_new
    assert found.steps <= MAX_STEPS


def test_balance_with_the_bracket_given_the_other_way_round():
    found = balance(lambda skew: "new" if skew < -5e-12 else "old", 1e-9, -1e-9)
    assert abs(found.s0 + 5e-12) < MIN_BRACKET


def test_bracket_that_never_closes_is_unresolved():
    # 1 s halved 60 times is still 8.7e-19 s wide
    with pytest.raises(Unresolved, match="60 steps"):
        balance(threshold(1e-30), -0.5, 0.5)


def test_bracket_one_halving_short_is_unresolved_and_one_more_closes():
    width = MIN_BRACKET * 2 ** 10 * 1.5
    with pytest.raises(Unresolved):
        balance(threshold(0.1 * width), -width / 2, width / 2, max_steps=10)
    found = balance(threshold(0.1 * width), -width / 2, width / 2, max_steps=11)
    assert found.steps == 11


def test_unresolved_bracket_end_is_reported_not_used():
    with pytest.raises(Unresolved) as raised:
        balance(lambda skew: "unresolved" if skew < 0 else "new", -1e-10, 1e-10)
    assert raised.value.skews == [-1e-10]


def test_wrong_bracket_end_fails():
    with pytest.raises(Unresolved, match="not old"):
        balance(lambda skew: "new", -1e-10, 1e-10)


def test_unresolved_midpoint_stops_the_bisection():
    def decide(skew):
        if abs(skew) < 1e-13:
            return "unresolved"
        return "new" if skew > 0 else "old"

    with pytest.raises(Unresolved) as raised:
        balance(decide, -1e-10, 1e-10)
    assert raised.value.skews and abs(raised.value.skews[0]) < 1e-13


def rising(limit):
    # a delay that grows without bound as the skew nears 10 ps from above, and no capture below it
    def evaluate(skew):
        if skew <= 10e-12:
            return None
        return 1e-12 * 5e-12 / (skew - 10e-12) - limit
    return evaluate


@pytest.mark.parametrize("limit", [0.5e-12, 2e-12])
def test_root_search_returns_the_passing_end(limit):
    root = 10e-12 + 5e-12 * 1e-12 / limit
    found = root_search(rising(limit), 200e-12, -100e-12, 0.01e-12)
    assert found >= root and found - root <= 0.01e-12


def test_root_search_with_pass_below_fail():
    def evaluate(hold):
        return None if hold >= 30e-12 else (hold - 20e-12)
    found = root_search(evaluate, -200e-12, 100e-12, 0.01e-12)
    assert 19.99e-12 <= found <= 20e-12


def test_root_search_start_that_fails_is_refused():
    with pytest.raises(Unresolved, match="does not pass"):
        root_search(rising(1e-12), 11e-12, -100e-12, 0.01e-12)


def test_root_search_end_that_passes_is_refused():
    with pytest.raises(Unresolved, match="does not fail"):
        root_search(lambda skew: -1.0, 1e-10, 0.0, 1e-14)


def test_root_search_run_count_is_a_limit():
    with pytest.raises(Unresolved, match="runs"):
        root_search(rising(1e-12), 200e-12, -100e-12, 1e-30, max_runs=12)


class Run:
    def __init__(self, decision, t_res):
        self.decision, self.t_res = decision, t_res


def loop_runs(s0, tau, c_new=415e-12, c_old=465e-12):
    """t_res = c - τ·ln(|skew - s0| / 1 ps) on each side, flattened far out as a clean capture is."""
    def run(skew):
        distance = skew - s0
        side = "new" if distance > 0 else "old"
        t_res = (c_new if distance > 0 else c_old) - tau * math.log(abs(distance) / 1e-12)
        if distance == 0:
            return Run("unresolved", None)
        if distance > 300e-12:
            return Run(side, None)
        return Run(side, max(t_res, 80e-12))
    return run


@pytest.mark.parametrize("c_new,c_old", [(415e-12, 465e-12), (415e-12, 700e-12), (415e-12, 1.5e-9)])
@pytest.mark.parametrize("tau_true", [70e-12, 71.33e-12, 72.5e-12])
def test_jumping_balance_closes_on_s0_in_fewer_steps(c_new, c_old, tau_true):
    s0 = 182.5597e-12
    found = balance(loop_runs(s0, tau_true, c_new, c_old), -1.1383e-9, 1.1383e-9, tau=71.33e-12)
    halved = balance(lambda skew: loop_runs(s0, tau_true, c_new, c_old)(skew).decision, -1.1383e-9, 1.1383e-9)
    assert found.s_old <= s0 <= found.s_new and found.s_new - found.s_old < MIN_BRACKET
    assert found.steps < halved.steps == 42


def test_jump_estimate_by_hand():
    # two new runs a decade apart in distance, τ·ln 10 apart in t_res, put s0 where the line says
    s0, tau = 76e-12, 70e-12
    runs = [(s0 + 1e-15, 500e-12), (s0 + 1e-16, 500e-12 + tau * math.log(10))]
    assert estimate(runs, tau) == pytest.approx(s0, abs=1e-24)
    assert estimate([(s0 + 1e-15, 500e-12), (s0 + 2e-15, 500e-12)], tau) is None


def test_runs_without_resolution_time_fall_back_to_halving():
    found = balance(lambda skew: Run("new" if skew > 5e-12 else "old", None), -1e-10, 1e-10, tau=70e-12)
    halved = balance(threshold(5e-12), -1e-10, 1e-10)
    assert found.steps == halved.steps and found.s0 == halved.s0


def test_an_unresolved_jump_stops_the_search():
    def run(skew):
        if abs(skew - 76e-12) < 1e-18:
            return Run("unresolved", None)
        return loop_runs(76e-12, 70e-12)(skew)
    with pytest.raises(Unresolved, match="stayed unresolved"):
        balance(run, -1e-9, 1e-9, tau=70e-12)


@pytest.mark.parametrize("c_new,c_old", [(415e-12, 465e-12), (465e-12, 415e-12)])
@pytest.mark.parametrize("ratio", [0.5, 0.8, 1.2, 1.5, 2.0])
def test_a_tau_far_off_the_loops_own_falls_back_to_halving(ratio, c_new, c_old):
    # a jump that does not halve the bracket is followed by a halving, and jumps are given up after four
    # such misses, so the search takes at most four steps more than the 42 halvings
    s0 = 182.5597e-12
    found = balance(loop_runs(s0, 71.33e-12 * ratio, c_new, c_old), -1.1383e-9, 1.1383e-9, tau=71.33e-12)
    assert found.s_old <= s0 <= found.s_new and found.s_new - found.s_old < MIN_BRACKET
    assert found.steps <= 42 + MAX_MISSES


def balance_at(s0):
    return lambda skew: "new" if skew > s0 else "old"


@pytest.mark.parametrize("s0", [0.15, -0.15])
def test_widen_moves_the_bracket_out_to_a_balance_on_either_side(s0):
    # a slave balance 0.15 V from its trip point, as at ss_n40C_1v10 with D high, lies past the first ±0.05 V
    s_old, s_new = bisect.widen(balance_at(s0), 0.0, 0.05, 0.5, "V")
    assert s_old < s0 < s_new
    assert abs(s_new - s_old) <= 0.2 + 1e-12


def test_widen_keeps_a_bracket_that_already_holds():
    assert bisect.widen(balance_at(0.01), 0.0, 0.05, 0.5, "V") == (-0.05, 0.05)


@pytest.mark.parametrize("limit,found", [(0.4, True), (0.39, False)])
def test_widen_stops_at_its_limit(limit, found):
    # a balance at 0.35 needs the bracket widened to 0.4, which a limit just below forbids
    decide = balance_at(0.35)
    if found:
        assert bisect.widen(decide, 0.0, 0.05, limit)[1] == pytest.approx(0.4)
    else:
        with pytest.raises(bisect.Unresolved, match="no bracket within"):
            bisect.widen(decide, 0.0, 0.05, limit)


def test_widen_stops_at_an_unresolved_run():
    with pytest.raises(bisect.Unresolved, match="unresolved"):
        bisect.widen(lambda skew: "unresolved" if skew > 0 else "old", 0.0, 0.05, 0.5)
