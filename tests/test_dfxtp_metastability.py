"""Second looks at the sample's metastability figures, each from runs apart from the fit that made them."""

import json
import math
from pathlib import Path

import pytest
from conftest import CELL, CORNER, PS, timing_of

from pamet import characterise, measure

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def record():
    return json.loads((Path("build/records") / CORNER / f"{CELL}.json").read_text())


def timing(data):
    return timing_of(data, characterise.STEP_FRACTION)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_balance_point_is_bracketed_by_its_own_edge(bench, data, edge):
    # s0 of the two edges lies 135 ps apart, so a swapped edge would decide alike on both sides
    s0 = data["edges"][edge]["s0_ps"] * PS
    assert measure.skew_run(bench, timing(data), edge, s0 - 0.5 * PS).decision == "old"
    assert measure.skew_run(bench, timing(data), edge, s0 + 0.5 * PS).decision == "new"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_run_stopped_early_at_the_balance_point_is_unresolved(bench, data, edge):
    s0 = data["edges"][edge]["s0_ps"] * PS
    tau = data["settings"]["tau_loop_ps"] * PS
    assert measure.skew_run(bench, timing(data), edge, s0, window=5 * tau).decision == "unresolved"
    for offset, side in ((-1 * PS, "old"), (1 * PS, "new")):
        assert measure.skew_run(bench, timing(data), edge, s0 + offset).decision == side


@pytest.mark.parametrize("edge", [
    "rise",
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the falling edge's clock-to-Q is not log-linear deep in the sweep (design review B2), "
        "so Tw_new from the run at 1e-17 s is 11.45 ps against 13.68 ps from the fit, 16% off a 15% bound"))),
])
def test_tau_and_tw_against_a_hand_calculation_from_two_runs(bench, data, edge):
    record = data["edges"][edge]
    s0 = record["s0_ps"] * PS
    t_nom = record["t_nom_ps"] * PS
    shallow, deep = (measure.skew_run(bench, timing(data), edge, s0 + delta) for delta in (1e-14, 1e-17))
    tau = (deep.t_cq - shallow.t_cq) / math.log(1e-14 / 1e-17)
    tw = 1e-17 * math.exp((deep.t_cq - t_nom) / tau)
    assert tau == pytest.approx(record["new"]["tau_ps"] * PS, rel=0.05)
    assert tw == pytest.approx(record["new"]["tw_ps"] * PS, rel=0.15)


@pytest.mark.parametrize("edge", [
    "rise",
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: with falling data the output stage drifts while the master hovers, so Q crosses 50% "
        "up to 71 ps before the loop resolves and the clock-to-Q slope is 12% below the loop's own"))),
])
def test_clock_to_q_tau_agrees_with_the_loop_resolution_tau(data, record, edge):
    loop_tau = record["runs"][edge]["new_tres_fit_tau_ps"]
    assert loop_tau == pytest.approx(data["edges"][edge]["new"]["tau_ps"], rel=0.05)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_step_holds_tau_and_tw_against_half_of_it(record, data, edge):
    row = next(row for row in record["convergence"] if row["edge"] == edge)
    assert row["tau_change"] <= 0.0015 and row["tw_change"] <= 0.01
    assert row["tau_ps"] == pytest.approx(data["edges"][edge]["tau_ps"], rel=1e-5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_loop_time_constant_agrees_with_the_fitted_tau(data, record, edge):
    # the small-signal loop and the transient sweep are two separate simulations of one regeneration
    assert data["settings"]["tau_loop_ps"] == pytest.approx(record["runs"][edge]["new_tres_fit_tau_ps"], rel=0.05)
