"""Second looks at the sample's metastability figures, each from runs apart from the fit that made them."""

import json
import math
from pathlib import Path

import pytest
from conftest import CELL, CORNER, PS

from pamet import characterise, measure, sim
from pamet.tau_bench import base_of, slave_timing_of, timing_of

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def record():
    return json.loads((Path("build/records") / CORNER / f"{CELL}.json").read_text())


def timing(data):
    return timing_of(data, characterise.STEP_FRACTION)


def run(bench, data, edge, skew, window=None):
    """One run on the time base that the sidecar records for the edge, as every deck that re-measures it is."""
    base = base_of(data, edge, bench)
    return measure.skew_run(bench, timing(data), edge, skew, lead=base.lead, window=window, base=base)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_balance_point_is_bracketed_by_its_own_edge(bench, data, edge):
    # s0 of the two edges lies 135 ps apart, so a swapped edge would decide alike on both sides
    s0 = data["edges"][edge]["s0_ps"] * PS
    assert run(bench, data, edge, s0 - 0.5 * PS).decision == "old"
    assert run(bench, data, edge, s0 + 0.5 * PS).decision == "new"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_run_stopped_early_at_the_balance_point_is_unresolved(bench, data, edge):
    s0 = data["edges"][edge]["s0_ps"] * PS
    tau = data["settings"]["tau_loop_ps"] * PS
    assert run(bench, data, edge, s0, window=5 * tau).decision == "unresolved"
    for offset, side in ((-1 * PS, "old"), (1 * PS, "new")):
        assert run(bench, data, edge, s0 + offset).decision == side


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tau_and_tw_against_a_hand_calculation_from_two_runs(bench, data, edge):
    # each side's τ is the slope of t_res between 1e-14 and 1e-17 s, and its window follows from the deeper
    # run, shifted by the written offset onto t_nom
    record = data["edges"][edge]
    s0, t_nom, offset = (record[key] * PS for key in ("s0_ps", "t_nom_ps", "offset_ps"))
    for side, sign in (("new", 1), ("old", -1)):
        shallow, deep = (run(bench, data, edge, s0 + sign * delta) for delta in (1e-14, 1e-17))
        assert shallow.decision == deep.decision == side
        tau = (deep.t_res - shallow.t_res) / math.log(1e-14 / 1e-17)
        tw = 1e-17 * math.exp((deep.t_res + offset - t_nom) / tau)
        assert tau == pytest.approx(record[side]["tau_ps"] * PS, rel=0.05)
        assert tw == pytest.approx(record[side]["tw_ps"] * PS, rel=0.15)


@pytest.mark.parametrize("edge", [
    "rise",
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: with falling data the output stage drifts while the master hovers, so Q crosses 50% "
        "up to 71 ps before the loop resolves and the clock-to-Q slope is 12% below τ from t_res"))),
])
def test_clock_to_q_slope_agrees_with_tau(data, edge):
    record = data["edges"][edge]
    assert record["clock_to_q"]["tau_ps"] == pytest.approx(record["tau_ps"], rel=0.05)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kept_output_excursion_against_crossings_of_a_second_run(bench, data, edge):
    # the deepest old run again, with Q's crossings of 0.9 and 1.1 times the written excursion
    record = data["edges"][edge]
    excursion = record["q_excursion_v"]
    skew = (record["s0_ps"] - record["q_excursion_delta_ps"]) * PS
    base = base_of(data, edge, bench)
    deck, closing = measure.skew_deck(bench, timing(data), edge, [(-skew, edge == "rise")], lead=base.lead, base=base)
    kept_low = edge == "rise"
    output = bench.info["output"].lower()
    lines = []
    for name, factor in (("inside", 0.9), ("past", 1.1)):
        level = factor * excursion if kept_low else bench.vdd - factor * excursion
        lines.append(f".meas tran {name} WHEN v({output})={level!r} {'RISE' if kept_low else 'FALL'}=1 TD={closing!r}")
    result = sim.run(deck.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n"), needs=("inside",))
    assert measure.decide(result.value("vd_end"), bench.vdd) == "old"
    assert result.get("inside") is not None and result.get("past") is None


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_step_holds_tau_and_tw_against_half_of_it(record, data, edge):
    row = next(row for row in record["convergence"] if row["edge"] == edge)
    assert row["tau_change"] <= 0.0015 and row["tw_change"] <= 0.01
    assert row["tau_ps"] == pytest.approx(data["edges"][edge]["tau_ps"], rel=1e-5)


def test_constraint_step_holds_setup_and_hold_against_half_of_it(record):
    rows = record["constraint_convergence"]
    assert sorted((row["kind"], row["edge"]) for row in rows) == [("hold", "fall"), ("hold", "rise"),
                                                                   ("setup", "fall"), ("setup", "rise")]
    assert all(row["change_ps"] <= 0.2 and row["holds"] for row in rows)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_loop_time_constant_agrees_with_the_fitted_tau(record, edge):
    # the small-signal loop and the transient sweep are two separate simulations of one regeneration, and an
    # edge that misses is left out of the sidecar, so this reads the record of every edge
    assert record["loop"]["tau_loop"] / PS == pytest.approx(record["sides"][edge]["new_tau_ps"] / 2
                                                           + record["sides"][edge]["old_tau_ps"] / 2, rel=0.05)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slave_tau_against_a_hand_calculation_from_two_runs(bench, data, edge):
    # each side's τ is the slope of the slave's t_res over three decades of imbalance inside the written range;
    # the runs are timed on the slave's own nodes, let go at 0 with CLK low, so no master run enters them
    timing = slave_timing_of(data)
    slave = data["slave"]
    record = slave["edges"][edge]
    for side, sign in (("new", 1), ("old", -1)):
        shallow = record[side]["shallow_v"] / 10 ** 0.5
        runs = [measure.release_run(bench, timing, edge, record["balance_v"] + sign * delta, slave["trip_v"],
                                    slave["complement_v"]) for delta in (shallow, shallow / 1e3)]
        assert [run.decision for run in runs] == [side, side]
        tau = (runs[1].t_res - runs[0].t_res) / math.log(1e3)
        assert tau == pytest.approx(record[side]["tau_ps"] * PS, rel=0.03)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slave_step_holds_tau_against_half_of_it(record, data, edge):
    row = next(row for row in record["slave_convergence"] if row["edge"] == edge)
    assert row["tau_change"] <= 0.0015 and row["holds"]
    assert row["tau_ps"] == pytest.approx(data["slave"]["edges"][edge]["tau_ps"], rel=1e-5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slave_loop_time_constant_agrees_with_its_fitted_tau(record, edge):
    assert record["slave"]["tau_loop"] / PS == pytest.approx(record["slave_sides"][edge]["tau_ps"], rel=0.05)


def test_the_sample_is_proven_at_the_rung_its_settings_give(data, record):
    # make characterise proves both loops' tolerance at this corner, and every other run starts from that rung
    from pamet.measure import LADDER

    starts = characterise.starting_rungs(CORNER)
    for section, kind in ((data["settings"], "edge"), (data["slave"], "slave")):
        assert section["tolerance"] == LADDER[starts[kind].rung].name
    assert data["settings"]["drive"] == starts["edge"].drive
    for loop_name, edges in (("master", data["edges"]), ("slave", data["slave"]["edges"])):
        assert set(edges) == {"rise", "fall"}
        for edge, written in edges.items():
            proof = written["proof"]
            assert proof["step"] is not None and proof["tolerance"] is not None
            assert proof["tolerance"]["tau_change"] <= 0.0015
            assert record["tolerance_proofs"][loop_name][edge]["holds"]
        assert record["ladder"][loop_name][-1]["outcome"].startswith("proven")
