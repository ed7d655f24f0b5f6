import math

import numpy as np
import pytest

from pamet import fit

T_NOM = 400e-12


def side(tau, tw, deltas):
    return [T_NOM + tau * math.log(tw / delta) for delta in deltas]


DELTAS = [10 ** -(k / 2) for k in range(22, 38)]
OFFSET = 106e-12


def sweep(tau_new, tw_new, tau_old, tw_old, offset=OFFSET):
    """Loop resolution times of both sides, and clock-to-output on the new side, OFFSET after t_res."""
    tres_new = [t - offset for t in side(tau_new, tw_new, DELTAS)]
    tres_old = [t - offset for t in side(tau_old, tw_old, DELTAS)]
    cq = [t + offset for t in tres_new]
    return cq, tres_new, tres_old


@pytest.mark.parametrize("tau_new,tau_old", [(70e-12, 73e-12), (73e-12, 70e-12)])
def test_both_sides_recovered(tau_new, tau_old):
    tw_new, tw_old = 8e-12, 11e-12
    cq, tres_new, tres_old = sweep(tau_new, tw_new, tau_old, tw_old)
    result = fit.fit_edge(DELTAS, cq, tres_new, DELTAS, tres_old, T_NOM)
    assert result.new.tau == pytest.approx(tau_new, rel=1e-6)
    assert result.old.tau == pytest.approx(tau_old, rel=1e-6)
    assert result.new.tw == pytest.approx(tw_new, rel=1e-6)
    assert result.old.tw == pytest.approx(tw_old, rel=1e-6)
    assert result.tau == pytest.approx((tau_new + tau_old) / 2, rel=1e-6)
    assert result.tw == pytest.approx(tw_new + tw_old, rel=1e-6)
    assert result.tau_difference == pytest.approx(tau_new - tau_old, rel=1e-4)
    assert result.offset == pytest.approx(OFFSET, rel=1e-9)
    assert result.clock_to_q.tau == pytest.approx(tau_new, rel=1e-6)


def test_the_fit_starts_where_clock_to_output_is_two_tau_above_t_nom():
    tau, tw = 70e-12, 8e-12
    cq, tres_new, tres_old = sweep(tau, tw, tau, tw)
    first = next(k for k, t in enumerate(cq) if t >= T_NOM + 2 * tau)
    # points above the start bend away from the line and must not move τ
    bent = [t + (30e-12 if k < first else 0.0) for k, t in enumerate(tres_new)]
    result = fit.fit_edge(DELTAS, cq, bent, DELTAS, tres_old, T_NOM)
    assert result.offset_delta == DELTAS[first]
    assert max(result.new.deltas) == max(result.old.deltas) == DELTAS[first]
    assert result.tau == pytest.approx(tau, rel=1e-6)


def test_offset_is_taken_once_at_the_shallow_end():
    # clock-to-output drifts ahead of the loop deeper in the sweep, as the falling edge of dfxtp_1 does
    tau, tw = 70e-12, 8e-12
    cq, tres_new, tres_old = sweep(tau, tw, tau, tw)
    start = next(k for k, t in enumerate(cq) if t >= T_NOM + 2 * tau)
    drifted = [t - 4e-12 * max(0, k - start) for k, t in enumerate(cq)]
    result = fit.fit_edge(DELTAS, drifted, tres_new, DELTAS, tres_old, T_NOM)
    assert result.offset == pytest.approx(OFFSET, rel=1e-9)
    assert result.tau == pytest.approx(tau, rel=1e-6)
    assert result.tw == pytest.approx(2 * tw, rel=1e-6)
    # the second look sees the drift: 4 ps less per half decade
    assert result.clock_to_q.tau == pytest.approx(tau - 4e-12 / math.log(10 ** 0.5), rel=1e-6)


def test_tw_by_hand_from_two_points():
    # t_res of 300 and 461.18 ps at 1e-12 and 1e-13 s, offset 100 ps, t_nom 400 ps
    tau = (461.18e-12 - 300e-12) / math.log(10)
    tw = 1e-12 * math.exp((300e-12 + 100e-12 - 400e-12) / tau)
    assert fit.window(tau, 300e-12, 100e-12, 400e-12) == pytest.approx(tw, rel=1e-12)
    assert fit.window(tau, 300e-12, 100e-12, 400e-12) == pytest.approx(1e-12, rel=1e-12)
    slope, intercept, residual = fit.line([1e-12, 1e-13], [300e-12, 461.18e-12], 70e-12)
    assert slope == pytest.approx(tau, rel=1e-6)
    assert intercept == pytest.approx(300e-12, rel=1e-6)


def test_noise_floor_is_cut():
    tau, tw = 70e-12, 8e-12
    cq, tres_new, tres_old = sweep(tau, tw, tau, tw)
    # below 1e-17 s the resolution time stops growing
    floor = T_NOM - OFFSET + tau * math.log(tw / 1e-17)
    noisy = [min(t, floor + 3e-12 * (k % 2)) for k, t in enumerate(tres_old)]
    result = fit.fit_edge(DELTAS, cq, tres_new, DELTAS, noisy, T_NOM)
    assert min(result.old.deltas) >= 1e-17
    assert min(result.new.deltas) == DELTAS[-1]
    assert result.old.tau == pytest.approx(tau, rel=1e-6)
    assert result.old.tw == pytest.approx(tw, rel=1e-6)


def test_a_slope_just_inside_the_spread_is_kept_and_just_past_is_cut():
    deltas = np.array(DELTAS[:10])
    steps = -np.diff(np.log(deltas))
    for factor, kept in ((1 + fit.SLOPE_SPREAD * 0.9, 10), (1 + fit.SLOPE_SPREAD * 1.1, 8)):
        slopes = [70e-12] * 9
        slopes[7] *= factor
        times = np.concatenate([[T_NOM + 3e-10], T_NOM + 3e-10 + np.cumsum(np.array(slopes) * steps)])
        assert fit._noise_cut(deltas, times) == kept


def test_too_few_points_fail():
    tau, tw = 70e-12, 8e-12
    cq, tres_new, tres_old = sweep(tau, tw, tau, tw)
    # three clean points from the start on the old side, then a resolution time that stops growing
    start = next(k for k, t in enumerate(cq) if t >= T_NOM + 2 * tau)
    stalled = [t if k < start + 3 else tres_old[start + 2] for k, t in enumerate(tres_old)]
    with pytest.raises(fit.FitError, match="only 3 clean points"):
        fit.fit_edge(DELTAS, cq, tres_new, DELTAS, stalled, T_NOM)


def test_no_point_two_tau_above_t_nom_fails():
    cq, tres_new, tres_old = sweep(70e-12, 8e-12, 70e-12, 8e-12)
    with pytest.raises(fit.FitError, match="2τ above t_nom"):
        fit.fit_edge(DELTAS, cq, tres_new, DELTAS, tres_old, T_NOM + 3e-9)


@pytest.mark.parametrize("deltas,times,message", [
    ([1e-12, 1e-13], [5e-10], "differ in length"),
    ([1e-12, float("nan")], [5e-10, 6e-10], "positive"),
    ([1e-12, float("inf")], [5e-10, 6e-10], "positive"),
    ([float("-inf"), 1e-13], [5e-10, 6e-10], "positive"),
    ([1e-12, -1e-13], [5e-10, 6e-10], "positive"),
    ([-1e-12, 1e-13], [5e-10, 6e-10], "positive"),
    ([1e-12, 1e-13], [5e-10, float("inf")], "number"),
    ([1e-12, 1e-12], [5e-10, 6e-10], "share one offset"),
])
def test_garbled_sweeps_fail(deltas, times, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit_edge(deltas, times, times, deltas, times, T_NOM)


def test_nominal_takes_the_first_settled_doubling():
    index, value = fit.nominal([450e-12, 410e-12, 400.3e-12, 400.0e-12, 400.0e-12])
    assert index == 2 and value == 400.3e-12


def test_nominal_change_just_past_the_limit_is_not_settled():
    for sign in (1, -1):
        just_inside = 400e-12 * (1 + sign * 0.999 * fit.NOMINAL_CHANGE)
        just_past = 400e-12 * (1 + sign * 1.001 * fit.NOMINAL_CHANGE)
        assert fit.nominal([400e-12, just_inside]) == (0, 400e-12)
        with pytest.raises(fit.FitError):
            fit.nominal([400e-12, just_past])


@pytest.mark.parametrize("tau,settled", [(2.0e-6, True), (1.9e-9, False)])
def test_a_slow_loop_takes_its_tolerance_from_tau(tau, settled):
    # at ss_n40C_1v10 t_nom still moved by 1.1 ps a doubling at 20 µs of settled data; 0.1% of τ is 2 ns
    delays = [9.408898e-9, 9.397822e-9]
    if settled:
        assert fit.nominal(delays, tau) == (0, 9.408898e-9)
    else:
        with pytest.raises(fit.FitError):
            fit.nominal(delays, tau)


@pytest.mark.parametrize("tau", [11.0e-9, 11.2e-9])
def test_tolerance_from_tau_just_inside_and_past(tau):
    # a change of 11.1 ps settles against 0.1% of 11.2 ns and not of 11.0 ns, nor of the 9.4 ns delay
    delays = [9.4e-9, 9.4e-9 + 11.1e-12]
    if tau > 11.1e-9:
        assert fit.nominal(delays, tau)[0] == 0
    else:
        with pytest.raises(fit.FitError):
            fit.nominal(delays, tau)


def test_nominal_refuses_garbage():
    with pytest.raises(fit.FitError):
        fit.nominal([400e-12, float("nan"), 400e-12])


SLAVE_DELTAS = [10.0 ** -k * math.exp(-3) for k in range(11, 19)]


def slave_side(tau, tw, deltas, bend=0.0, bent=1):
    """t_res of the slave, from its own edge, with the first points pulled short as a large imbalance does."""
    return [tau * math.log(tw / delta) - (bend if k < bent else 0.0) for k, delta in enumerate(deltas)]


@pytest.mark.parametrize("tau_new,tau_old", [(35.6e-12, 36.1e-12), (36.1e-12, 35.6e-12)])
def test_loop_fit_recovers_both_sides(tau_new, tau_old):
    result = fit.loop_fit(SLAVE_DELTAS, slave_side(tau_new, 0.3e-12, SLAVE_DELTAS),
                          SLAVE_DELTAS, slave_side(tau_old, 0.5e-12, SLAVE_DELTAS))
    assert result.new.tau == pytest.approx(tau_new, rel=1e-6)
    assert result.old.tau == pytest.approx(tau_old, rel=1e-6)
    assert result.tau == pytest.approx((tau_new + tau_old) / 2, rel=1e-6)


def test_loop_fit_starts_two_tau_past_the_shallowest_run():
    tau = 70.4e-12
    # the shallowest run resolves early, and a decade is 2.3τ, so the fit starts at the second offset
    times = slave_side(tau, 0.3e-12, SLAVE_DELTAS, bend=60e-12, bent=1)
    result = fit.loop_fit(SLAVE_DELTAS, times, SLAVE_DELTAS, times)
    assert result.start == SLAVE_DELTAS[1]
    assert max(result.new.deltas) == max(result.old.deltas) == SLAVE_DELTAS[1]
    assert result.tau == pytest.approx(tau, rel=1e-6)


def test_loop_fit_start_moves_with_a_shallow_run_that_resolves_late():
    # a shallowest run 30 ps late leaves the second offset 1.87τ past it, short of 2τ
    tau = 70.4e-12
    times = slave_side(tau, 0.3e-12, SLAVE_DELTAS, bend=-30e-12, bent=1)
    result = fit.loop_fit(SLAVE_DELTAS, times, SLAVE_DELTAS, times)
    assert result.start == SLAVE_DELTAS[2]
    assert result.tau == pytest.approx(tau, rel=1e-6)


def test_loop_fit_hand_calculation_of_two_points():
    # τ is the rise of t_res over one decade of offset, divided by ln 10
    times = slave_side(70.4e-12, 0.3e-12, SLAVE_DELTAS)
    by_hand = (times[5] - times[4]) / math.log(10)
    assert fit.loop_fit(SLAVE_DELTAS, times, SLAVE_DELTAS, times).tau == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(70.4e-12, rel=1e-9)


def test_loop_fit_with_too_few_clean_points_fails():
    times = slave_side(70.4e-12, 0.3e-12, SLAVE_DELTAS)
    stalled = times[:4] + [times[3]] * 4
    with pytest.raises(fit.FitError, match="only 3 clean points"):
        fit.loop_fit(SLAVE_DELTAS, times, SLAVE_DELTAS, stalled)


@pytest.mark.parametrize("deltas,times,message", [
    ([1e-13], [5e-10], "more than one point"),
    ([1e-13, 1e-14], [5e-10], "differ in length"),
    ([1e-13, float("nan")], [5e-10, 6e-10], "positive"),
    ([1e-13, 1e-14], [5e-10, float("nan")], "number"),
])
def test_loop_fit_refuses_garbled_sweeps(deltas, times, message):
    with pytest.raises(fit.FitError, match=message):
        fit.loop_fit(deltas, times, deltas, times)
