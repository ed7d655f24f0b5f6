import math

import numpy as np
import pytest

from pamet import fit

T_NOM = 400e-12


def side(tau, tw, deltas):
    return [T_NOM + tau * math.log(tw / delta) for delta in deltas]


DELTAS = [10 ** -(k / 2) for k in range(22, 38)]


@pytest.mark.parametrize("tau_new,tau_old", [(70e-12, 73e-12), (73e-12, 70e-12)])
def test_both_sides_recovered(tau_new, tau_old):
    tw_new, tw_old = 8e-12, 11e-12
    new = side(tau_new, tw_new, DELTAS)
    offset = 106e-12
    tres_new = [t - offset for t in new]
    tres_old = [t - offset for t in side(tau_old, tw_old, DELTAS)]
    result = fit.fit_edge(DELTAS, new, tres_new, DELTAS, tres_old, T_NOM)
    assert result.new.tau == pytest.approx(tau_new, rel=1e-3)
    assert result.old.tau == pytest.approx(tau_old, rel=1e-3)
    assert result.new.tw == pytest.approx(tw_new, rel=1e-3)
    assert result.old.tw == pytest.approx(tw_old, rel=1e-3)
    assert result.tau == pytest.approx((tau_new + tau_old) / 2, rel=1e-3)
    assert result.tw == pytest.approx(tw_new + tw_old, rel=1e-3)
    assert result.tau_difference == pytest.approx(tau_new - tau_old, rel=1e-2)
    assert result.offset == pytest.approx(offset, rel=1e-9)


def test_points_below_two_tau_are_left_out():
    tau, tw = 70e-12, 8e-12
    times = side(tau, tw, DELTAS)
    # a delay that bends towards t_nom for large offsets, as a real sweep does
    bent = [min(t, T_NOM + 0.5 * (t - T_NOM)) if t < T_NOM + 2 * tau else t for t in times]
    result = fit.fit_side(DELTAS, bent, T_NOM)
    assert all(T_NOM + tau * math.log(tw / d) >= T_NOM + 2 * tau for d in result.deltas)
    assert result.tau == pytest.approx(tau, rel=1e-3)


def test_noise_floor_is_cut():
    tau, tw = 70e-12, 8e-12
    times = side(tau, tw, DELTAS)
    # below 1e-17 s the delay stops growing
    floor = T_NOM + tau * math.log(tw / 1e-17)
    noisy = [min(t, floor + 3e-12 * (k % 2)) for k, t in enumerate(times)]
    result = fit.fit_side(DELTAS, noisy, T_NOM)
    assert min(result.deltas) >= 1e-17
    assert result.tau == pytest.approx(tau, rel=1e-3)
    assert result.tw == pytest.approx(tw, rel=1e-3)


def test_a_slope_just_inside_the_spread_is_kept_and_just_past_is_cut():
    deltas = np.array(DELTAS[:10])
    steps = -np.diff(np.log(deltas))
    for factor, kept in ((1 + fit.SLOPE_SPREAD * 0.9, 10), (1 + fit.SLOPE_SPREAD * 1.1, 8)):
        slopes = [70e-12] * 9
        slopes[7] *= factor
        times = np.concatenate([[T_NOM + 3e-10], T_NOM + 3e-10 + np.cumsum(np.array(slopes) * steps)])
        assert fit._noise_cut(deltas, times) == kept


def test_too_few_points_fail():
    with pytest.raises(fit.FitError, match="clean points"):
        fit.fit_side(DELTAS[:3], side(70e-12, 8e-12, DELTAS[:3]), T_NOM)


@pytest.mark.parametrize("deltas,times", [
    ([1e-12, 1e-13], [5e-10]),
    ([1e-12, float("nan")], [5e-10, 6e-10]),
    ([1e-12, -1e-13], [5e-10, 6e-10]),
    ([1e-12, 1e-12], [5e-10, 6e-10]),
])
def test_garbled_sweeps_fail(deltas, times):
    with pytest.raises(fit.FitError):
        fit.fit_side(deltas, times, T_NOM)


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


def test_nominal_refuses_garbage():
    with pytest.raises(fit.FitError):
        fit.nominal([400e-12, float("nan"), 400e-12])
