import json
import math
from pathlib import Path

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
    assert max(result.new.deltas) == max(result.old.deltas) == DELTAS[first]
    assert result.tau == pytest.approx(tau, rel=1e-6)


def crossing(level, deltas, cq):
    """ln-interpolated offset where clock-to-output reaches level, and the fraction of its interval."""
    k = next(k for k in range(len(cq) - 1) if cq[k] < level <= cq[k + 1])
    part = (level - cq[k]) / (cq[k + 1] - cq[k])
    return k, part, math.exp(math.log(deltas[k]) + part * math.log(deltas[k + 1] / deltas[k]))


def test_the_tie_is_taken_where_clock_to_output_crosses_five_tau():
    # clock-to-output drifts ahead of the loop deeper in the sweep, as the falling edge of dfxtp_1 does
    tau, tw = 70e-12, 8e-12
    cq, tres_new, tres_old = sweep(tau, tw, tau, tw)
    drifted = [t - 4e-12 * k for k, t in enumerate(cq)]
    result = fit.fit_edge(DELTAS, drifted, tres_new, DELTAS, tres_old, T_NOM)
    k, part, at = crossing(T_NOM + 5 * tau, DELTAS, drifted)
    lead = OFFSET - 4e-12 * (k + part)
    assert result.tie == fit.TIE_LEVEL
    assert result.offset_delta == pytest.approx(at, rel=1e-9)
    assert result.offset == pytest.approx(lead, rel=1e-9)
    assert result.tau == pytest.approx(tau, rel=1e-6)
    assert result.new.tw == pytest.approx(tw * math.exp((lead - OFFSET) / tau), rel=1e-6)
    # the second look sees the drift: 4 ps less per half decade
    assert result.clock_to_q.tau == pytest.approx(tau - 4e-12 / math.log(10 ** 0.5), rel=1e-6)


def ending(clean: int, tau=70e-12):
    """A sweep whose new side stops growing after its first clean runs, with clock-to-output less t_res drifting
    by half a τ per half decade (so five clean points lie past 2τ) and t_nom + 5τ just short of run 12."""
    cq, tres_new, tres_old = sweep(tau, 8e-12, tau, 8e-12)
    drifted = [t - 0.5 * tau * k for k, t in enumerate(cq)]
    t_nom = drifted[12] - 5 * tau - 0.5e-12
    noisy = tres_new[:clean] + [tres_new[clean - 1]] * (len(DELTAS) - clean)
    return fit.fit_edge(DELTAS, drifted, noisy, DELTAS, tres_old, t_nom), drifted, t_nom, tau


def test_the_tie_in_the_last_clean_interval():
    # the new side turns noisy below 1e-17 s, and clock-to-output reaches t_nom + 5τ between its last two runs
    result, drifted, t_nom, tau = ending(13)
    assert min(result.new.deltas) == DELTAS[12]
    k, part, at = crossing(t_nom + 5 * tau, DELTAS, drifted)
    assert k == 11
    assert result.tie == fit.TIE_LEVEL
    assert result.offset_delta == pytest.approx(at, rel=1e-9)
    assert result.offset == pytest.approx(OFFSET - 0.5 * tau * (k + part), rel=1e-9)


def test_a_sweep_that_ends_short_of_five_tau_ties_at_its_deepest_clean_run():
    result, _, _, tau = ending(12)
    assert result.tie == fit.TIE_DEEPEST
    assert result.offset_delta == DELTAS[11]
    assert result.offset == pytest.approx(OFFSET - 0.5 * tau * 11, rel=1e-9)


def test_clock_to_output_past_the_tie_level_at_the_shallowest_run_fails():
    cq, tres_new, tres_old = sweep(70e-12, 8e-12, 70e-12, 8e-12)
    with pytest.raises(fit.FitError):
        fit.tie(np.array(DELTAS), np.array(cq), np.array(tres_new), len(DELTAS), cq[0])


LOW_TAU, LOW_TW, FIRST = 12e-9, 8e-12, 4
STEP = math.log(10 ** 0.5)


def low_supply_sweep(short=0.0):
    """Falling data at a low supply: t_nom far below τ, clock-to-output less t_res drifting by 0.14·τ per half
    decade, and the fit's first 2τ point (index FIRST) raised so that its slope to the next falls short of the
    deep slope by short."""
    tres_new = [LOW_TAU * math.log(LOW_TW / delta) for delta in DELTAS]
    tres_old = [LOW_TAU * math.log(1.5 * LOW_TW / delta) for delta in DELTAS]
    for series in (tres_new, tres_old):
        for k in range(FIRST + 1):
            series[k] += short * LOW_TAU * STEP
    cq = [t + 0.3 * LOW_TAU - 0.14 * LOW_TAU * k for k, t in enumerate(tres_new)]
    t_nom = cq[FIRST] - 2.1 * LOW_TAU
    return cq, tres_new, tres_old, t_nom


@pytest.mark.parametrize("short,moves", [(0.029, False), (0.031, True)])
def test_the_start_waits_for_a_settled_slope(short, moves):
    # a first slope just inside 3% of the deeper ones starts the fit, and one just past moves it a point down
    cq, tres_new, tres_old, t_nom = low_supply_sweep(short)
    result = fit.fit_edge(DELTAS, cq, tres_new, DELTAS, tres_old, t_nom)
    start = DELTAS[FIRST + 1 if moves else FIRST]
    assert max(result.new.deltas) == max(result.old.deltas) == start


@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_any_of_the_first_three_slopes_off_by_more_than_three_percent_is_not_settled(which, sign):
    slopes = [1.0] * 6
    slopes[which] = 1 + sign * 0.031
    assert not fit._settled(np.array(slopes))
    slopes[which] = 1 + sign * 0.029
    assert fit._settled(np.array(slopes))


def test_a_fourth_slope_off_is_left_to_the_median_below():
    assert fit._settled(np.array([1.0, 1.0, 1.0, 1.2, 1.0, 1.0]))


@pytest.mark.parametrize("sign", [1, -1])
def test_in_a_range_of_three_slopes_the_first_two_are_held_to_the_last(sign):
    assert fit._settled(np.array([1 + sign * 0.029, 1.0, 1.0]))
    assert not fit._settled(np.array([1.0, 1 + sign * 0.031, 1.0]))
    assert not fit._settled(np.array([1.0]))


def test_tw_holds_when_the_start_moves_by_one_point():
    # an unsettled first slope moves the start a point down, and the tie at t_nom + 5τ does not follow it
    cq, tres_new, tres_old, t_nom = low_supply_sweep(0.0)
    settled = fit.fit_edge(DELTAS, cq, tres_new, DELTAS, tres_old, t_nom)
    cq, tres_new, tres_old, t_nom = low_supply_sweep(0.2)
    moved = fit.fit_edge(DELTAS, cq, tres_new, DELTAS, tres_old, t_nom)
    assert max(settled.new.deltas) == DELTAS[FIRST] and max(moved.new.deltas) == DELTAS[FIRST + 1]
    assert moved.tau == pytest.approx(settled.tau, rel=1e-9)
    assert moved.tw == pytest.approx(settled.tw, rel=1e-6)


def test_a_missing_first_point_moves_tw_by_the_drift_under_the_first_point_tie_only():
    # without the run at the first 2τ offset, the fit starts a point lower: the tie at the first fit point
    # moves Tw by exp(-0.14) (13%), and the tie at t_nom + 5τ holds it
    cq, tres_new, tres_old, t_nom = low_supply_sweep()
    kept = [k for k in range(len(DELTAS)) if k != FIRST]
    short = [[series[k] for k in kept] for series in (DELTAS, cq, tres_new, tres_old)]
    for rule, change in ((fit.fit_edge, 1.0), (fit.fit_edge_from_first_point, math.exp(-0.14))):
        whole = rule(DELTAS, cq, tres_new, DELTAS, tres_old, t_nom)
        less = rule(short[0], short[1], short[2], short[0], short[3], t_nom)
        assert max(less.new.deltas) == DELTAS[FIRST + 1]
        assert less.tau == pytest.approx(whole.tau, rel=1e-9)
        assert less.tw / whole.tw == pytest.approx(change, rel=1e-6)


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


def test_a_start_never_moves_below_the_floor():
    # falling data at ss_n40C_1v28 (old side, t_res over τ_loop from 1e-14 s down in half decades): the one clean
    # stretch is three points long, and below 1e-15 s the runs saturate with slopes near 0.5 that agree among
    # themselves; a start moved down there would fit the floor
    deltas = np.array([10 ** -(14 + k / 2) for k in range(8)])
    times = np.array([3.102, 4.296, 5.503, 5.983, 6.401, 6.907, 7.491, 6.802]) * 133e-9
    with pytest.raises(fit.FitError, match="only 3 clean points"):
        fit._fit_range(deltas, times, deltas[0])


def test_a_slope_that_comes_down_onto_the_deep_one_is_no_floor():
    # a side whose first slopes overshoot (1.54 and 1.41 of the deep slope) before settling, as the old side with
    # falling data at ss_n40C_1v60 did, still fits from where the slope has settled
    deltas = np.array([10 ** -(12 + k / 2) for k in range(12)])
    slopes = [1.54, 1.41] + [1.18] * 9
    times = np.concatenate([[0.0], np.cumsum(slopes)]) * 3e-9
    mask = fit._fit_range(deltas, times, deltas[0])
    assert deltas[mask][0] == deltas[2] and mask.sum() == 10


def test_a_start_that_swings_between_two_offsets_ends_at_the_deeper():
    # a first slope 2.5% steep (settled at 3%) lifts τ enough to move the 2τ point one offset down, and the fit
    # from there lowers τ enough to move it back; the deeper start is taken
    step = math.log(10 ** 0.5)
    slopes = [0.5, 0.8, 1.025] + [1.0] * 9
    times = np.concatenate([[0.0], np.cumsum(np.array(slopes) * step)]) * 1e-9
    deltas = np.array(DELTAS[:13])
    taus = {start: fit.side_fit(deltas[start:], times[start:], 0.0, 0.0, 1e-9).tau for start in (2, 3)}
    assert taus[2] > taus[3]
    cq = times + 0.2e-9
    t_nom = cq[2] - (taus[2] + taus[3])
    result = fit.fit_edge(deltas, cq, times, deltas, times, t_nom)
    assert max(result.new.deltas) == deltas[3]
    assert result.tau == pytest.approx(taus[3], rel=1e-9)


@pytest.mark.parametrize("at,share", [(1e-13, 0.0), (10 ** -13.25, 0.5), (10 ** -13.5, 1.0)])
def test_the_tie_share_is_its_place_in_ln_offset_between_its_two_runs(at, share):
    assert fit.tie_share((1e-13, 10 ** -13.5), at) == pytest.approx(share, abs=1e-12)


@pytest.mark.parametrize("pair,at", [((1e-13, 10 ** -13.5), 1.001e-13), ((1e-13, 10 ** -13.5), 0.999 * 10 ** -13.5),
                                     ((1e-13, 1e-13), 1.001e-13)])
def test_a_tie_outside_its_runs_fails(pair, at):
    with pytest.raises(fit.FitError):
        fit.tie_share(pair, at)
    assert fit.tie_share((1e-13, 1e-13), 1e-13) == 0.0


# A fit over given offsets

@pytest.mark.parametrize("tau_new,tau_old", [(70e-12, 73e-12), (73e-12, 70e-12)])
def test_a_fit_over_given_offsets_takes_exactly_those(tau_new, tau_old):
    cq, tres_new, tres_old = sweep(tau_new, 8e-12, tau_old, 11e-12)
    # the shallowest offsets, which the chosen range leaves out, lie off the line and must not move τ
    tres_new[:2] = [t - 30e-12 for t in tres_new[:2]]
    new_keep, old_keep = DELTAS[2:9], DELTAS[4:12]
    result = fit.fit_edge_over(DELTAS, cq, tres_new, DELTAS, tres_old, T_NOM, new_keep, old_keep)
    assert result.new.deltas == tuple(new_keep) and result.old.deltas == tuple(old_keep)
    assert result.new.tau == pytest.approx(tau_new, rel=1e-9) and result.old.tau == pytest.approx(tau_old, rel=1e-9)
    assert result.tau == pytest.approx((tau_new + tau_old) / 2, rel=1e-9)
    assert result.new.tw == pytest.approx(8e-12, rel=1e-6) and result.old.tw == pytest.approx(11e-12, rel=1e-6)


@pytest.mark.parametrize("keep,message", [
    (DELTAS[2:8] + [2e-15], "has no run"),
    (DELTAS[2:5], "only 3 points"),
    ([], "only 0 points"),
])
def test_a_fit_over_an_offset_with_no_run_or_too_few_offsets_fails(keep, message):
    cq, tres_new, tres_old = sweep(70e-12, 8e-12, 70e-12, 8e-12)
    with pytest.raises(fit.FitError, match=message):
        fit.fit_edge_over(DELTAS, cq, tres_new, DELTAS, tres_old, T_NOM, DELTAS[2:10], keep)
    with pytest.raises(fit.FitError, match=message):
        fit.loop_fit_over(DELTAS, tres_new, DELTAS, tres_old, keep, DELTAS[2:10])


def test_four_offsets_are_enough():
    cq, tres_new, tres_old = sweep(70e-12, 8e-12, 70e-12, 8e-12)
    result = fit.fit_edge_over(DELTAS, cq, tres_new, DELTAS, tres_old, T_NOM, DELTAS[2:6], DELTAS[9:13])
    assert result.new.points == result.old.points == 4 and result.tau == pytest.approx(70e-12, rel=1e-9)


@pytest.mark.parametrize("tau_new,tau_old", [(35.6e-12, 36.1e-12), (36.1e-12, 35.6e-12)])
def test_a_loop_fit_over_given_offsets_takes_exactly_those(tau_new, tau_old):
    new = slave_side(tau_new, 0.3e-12, SLAVE_DELTAS, bend=60e-12, bent=2)
    old = slave_side(tau_old, 0.5e-12, SLAVE_DELTAS)
    result = fit.loop_fit_over(SLAVE_DELTAS, new, SLAVE_DELTAS, old, SLAVE_DELTAS[2:], SLAVE_DELTAS[1:6])
    assert result.new.deltas == tuple(SLAVE_DELTAS[2:]) and result.old.deltas == tuple(SLAVE_DELTAS[1:6])
    assert result.start == SLAVE_DELTAS[2]
    assert result.new.tau == pytest.approx(tau_new, rel=1e-9) and result.old.tau == pytest.approx(tau_old, rel=1e-9)


# The hump on the way in: falling data at ss_n40C_1v44, where the old side's slopes fall from 1.28 to 1.065·τ_loop
# between 3.2e-14 and 3.2e-16 s before they settle

HUMP = json.loads((Path(__file__).parent / "cases" / "hump-ss_n40C_1v44-fall.json").read_text())


def hump_sides():
    """Each side's decided runs, from the largest offset down."""
    s0 = HUMP["s0"]
    new = sorted((run for run in HUMP["sweep"] if run["skew"] > s0 and run["decision"] == "new"),
                 key=lambda run: -run["skew"])
    old = sorted((run for run in HUMP["sweep"] if run["skew"] < s0 and run["decision"] == "old"),
                 key=lambda run: run["skew"])
    return new, old


def slopes_of(deltas, times):
    """The slope from each offset to the next deeper one, in units of τ_loop."""
    return np.diff(times) / -np.diff(np.log(deltas)) / HUMP["tau_loop"]


def test_the_fit_starts_below_the_hump():
    new, old = hump_sides()
    s0 = HUMP["s0"]
    result = fit.fit_edge([run["skew"] - s0 for run in new], [run["t_cq"] for run in new],
                          [run["t_res"] for run in new], [s0 - run["skew"] for run in old],
                          [run["t_res"] for run in old], HUMP["t_nom"])
    assert max(result.old.deltas) <= 3.2e-16
    times = {s0 - run["skew"]: run["t_res"] for run in old}
    assert max(slopes_of(result.old.deltas, [times[delta] for delta in result.old.deltas])) <= 1.05


def test_one_slope_within_ten_percent_would_have_let_the_hump_in():
    # the earlier rule: the fit starts at the first offset whose slope lies within 10% of the median of those below
    _, old = hump_sides()
    deltas = np.array([HUMP["s0"] - run["skew"] for run in old])
    slopes = slopes_of(deltas, [run["t_res"] for run in old])
    first = next(k for k in range(len(slopes) - 1)
                 if abs(slopes[k] - np.median(slopes[k + 1:])) <= 0.10 * np.median(slopes[k + 1:]))
    assert deltas[first] == pytest.approx(1e-15, rel=1e-6) and slopes[first] > 1.05


# The floor below a fit's start

def on_slopes(slopes):
    """Offsets a half decade apart from 1e-12 s down, with times that rise by the given slopes (s per unit ln)."""
    deltas = np.array([10 ** -(12 + k / 2) for k in range(len(slopes) + 1)])
    times = np.concatenate([[0.0], np.cumsum(slopes) * math.log(10 ** 0.5)])
    return deltas, times


HUMP_SLOPES = [1.0, 1.4, 1.1, 1.0, 1.0, 1.0]


def test_a_hump_that_falls_by_a_fifth_onto_the_slopes_before_it_is_no_floor():
    # 1.1 lies below 80% of the 1.4 just above it, but not below 80% of the median slope so far
    assert 1.1 < (1 - fit.SLOPE_SPREAD) * 1.4
    deltas, times = on_slopes(np.array(HUMP_SLOPES + [1.0] * 4) * 1e-9)
    assert fit._floor(deltas, times, 0) == len(deltas)


@pytest.mark.parametrize("above,share,floor", [(1.0, 0.79, True), (1.0, 0.81, False), (0.9, 0.79, False),
                                               (0.9, 0.71, True)])
def test_a_fall_of_a_fifth_below_the_slope_above_and_the_median_is_the_floor(above, share, floor):
    # the median from first is 1.0, so a fall from 0.9 to 0.79 is a fall of 12% and no floor, and one to 0.71 is
    slopes = [1.0] * 6 + [above]
    deltas, times = on_slopes(np.array(slopes + [share, 1.0, 1.0, 1.0]) * 1e-9)
    assert fit._floor(deltas, times, 0) == (len(slopes) + 1 if floor else len(deltas))


def test_a_settled_slope_below_a_hump_is_no_floor():
    # the old side with falling data at ss_n40C_1v60 (default rung, τ_loop/80): 0.944 lies 24% below the median of
    # the hump above it (1.247, 1.278 and 1.033), but only 9% below the slope just above
    slopes = [1.247, 1.278, 1.033, 0.944, 0.957, 1.003, 1.017, 1.018, 1.017, 1.018, 1.019, 1.019]
    deltas, times = on_slopes(np.array(slopes) * 1e-9)
    assert fit._floor(deltas, times, 0) == len(deltas)


@pytest.mark.parametrize("slope,floor", [(0.0, True), (-0.1, True), (1e-3, False)])
def test_a_slope_that_is_not_positive_is_the_floor_even_first(slope, floor):
    deltas, times = on_slopes(np.array([1.0, 1.0, slope, 1.0]) * 1e-9)
    assert fit._floor(deltas, times, 2) == (3 if floor else len(deltas))
    deltas, times = on_slopes(np.array([slope, 1.0, 1.0]) * 1e-9)
    assert fit._floor(deltas, times, 0) == (1 if floor else len(deltas))


def test_the_floor_is_judged_from_the_first_point_on():
    # slopes above first do not enter the median: 0.85 is within a fifth of 1.0 but not of the 5.0 above first
    deltas, times = on_slopes(np.array([5.0, 5.0, 1.0, 1.0, 0.85]) * 1e-9)
    assert fit._floor(deltas, times, 2) == len(deltas)


def test_a_hump_whose_peak_is_the_first_slope_is_no_floor():
    # the old side with falling data at ss_n40C_1v60, CLK at 10 ps and D at 5 ns (default rung, τ_loop/80): the 2τ
    # start falls on the hump's peak of 1.436, and the fall to 1.122 is judged with the rising slopes before it
    slopes = [0.092, 0.250, 0.746, 1.436, 1.122, 0.989, 0.935, 0.980, 1.012, 1.016, 1.018, 1.018, 1.018, 1.019]
    deltas, times = on_slopes(np.array(slopes) * 1e-9)
    assert fit._floor(deltas, times, 3) == len(deltas)
    assert fit._floor(deltas[3:], times[3:], 0) == 2
