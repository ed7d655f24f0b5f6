from types import SimpleNamespace

import pytest

from pamet import characterise, constraints, fit, metastable, sidecar
from pamet.bisect import Balance
from pamet.loop import LoopPoint
from pamet.measure import MeasureError, SkewRun, Timing
from pamet.metastable import EdgeResult

PS = 1e-12
TAU_LOOP = 71.33 * PS


def side(tau):
    return fit.SideFit(tau, 9 * PS, 14, 1 * PS, (1e-12, 1e-15, 3.16e-19))


def edge_result(edge, tau):
    fitted = fit.EdgeFit(tau, 18 * PS, 400 * PS, 137 * PS, 1e-12, side(tau), side(tau), side(0.96 * tau))
    timing = Timing(TAU_LOOP, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)
    return EdgeResult(edge, timing, Balance(76 * PS, 76 * PS, 76 * PS, 50), (), 400 * PS, (), fitted, (),
                      0.02, 3.16e-19)


def written(tau_rise, tau_fall):
    bench = SimpleNamespace(cell="sky130_fd_sc_hd__dfxtp_1", corner=SimpleNamespace(name="tt_025C_1v80"),
                            info={"clock": "CLK", "closing_edge": "rise"},
                            conventions=SimpleNamespace(time_scale=1e-9, cap_scale=1e-12))
    master = LoopPoint("master", 0.78, 0.79, 2.2e9, ((0, 0), (0, 0)), ((0, 0), (0, 0)), TAU_LOOP, 69.3 * PS, 3)
    edges = {"rise": edge_result("rise", tau_rise), "fall": edge_result("fall", tau_fall)}
    agreement = {edge: characterise.tau_loop_error(result.fit.tau, TAU_LOOP) for edge, result in edges.items()}
    data = characterise._sidecar(bench, edges["rise"].timing, master, edges, agreement, "test")
    sidecar.check(data)
    return data


@pytest.mark.parametrize("factor,kept", [(1.049, True), (1.051, False), (0.951, True), (0.949, False),
                                         (1.0500004, True), (0.9499995, True), (1.0500051, False)])
def test_an_edge_whose_tau_misses_tau_loop_is_left_out_of_sidecar_and_liberty_alike(factor, kept):
    data = written(TAU_LOOP * factor, TAU_LOOP)
    assert ("rise" in data["edges"]) == kept
    assert ("rise" in data["left_out"]) != kept
    assert "fall" in data["edges"]
    notes = characterise.sidecar_notes({"rise": characterise.tau_loop_error(TAU_LOOP * factor, TAU_LOOP),
                                        "fall": 0.0})
    assert notes[0].endswith("data edges rise and fall." if kept else "data edges fall.")
    if not kept:
        assert data["left_out"]["rise"]["tau_loop_error"] == pytest.approx(factor - 1, rel=1e-3)
        assert notes[1] == f"Metastability sidecar: data edge rise left out, its tau is {100 * (factor - 1):+.2f}% " \
                           "from the loop's tau_loop."


def test_each_edge_is_judged_on_its_own():
    data = written(TAU_LOOP, TAU_LOOP * 1.06)
    assert list(data["edges"]) == ["rise"] and list(data["left_out"]) == ["fall"]
    data = written(TAU_LOOP * 1.06, TAU_LOOP)
    assert list(data["edges"]) == ["fall"] and list(data["left_out"]) == ["rise"]


def test_tau_loop_error_of_nothing_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.tau_loop_error(70 * PS, 0.0)


def constraint(value, fraction):
    return constraints.Constraint("setup", "rise", 0.5, 0.5, value, 400 * PS, 18, fraction * TAU_LOOP)


@pytest.mark.parametrize("full,half,holds", [(98.33, 98.53 - 0.001, True), (98.33, 98.53 + 0.001, False),
                                             (98.53 + 0.001, 98.33, False), (98.53 - 0.001, 98.33, True)])
def test_constraint_step_holds_within_a_fifth_of_a_picosecond(full, half, holds):
    rows = characterise.constraint_steps_hold({("setup", "rise"): (constraint(full * PS, 0.1), constraint(half * PS, 0.05))})
    assert rows[0]["holds"] == holds
    assert rows[0]["change_ps"] == pytest.approx(abs(full - half), rel=1e-9)


def test_one_constraint_that_moves_fails_the_step():
    pairs = {("setup", "rise"): (constraint(98.33 * PS, 0.1), constraint(98.34 * PS, 0.05)),
             ("hold", "fall"): (constraint(-141.04 * PS, 0.1), constraint(-140.5 * PS, 0.05))}
    assert [row["holds"] for row in characterise.constraint_steps_hold(pairs)] == [True, False]


def old_run(offset, excursion):
    return SkewRun(76 * PS - offset, "old", -1.7, 900 * PS, None, excursion)


@pytest.mark.parametrize("order", [1, -1])
def test_excursion_is_taken_from_the_old_run_closest_to_s0(order):
    runs = [old_run(1e-12, 0.001), old_run(3.16e-19, 0.038), old_run(1e-15, 0.01)][::order]
    assert metastable.deepest_old(runs, 76 * PS).q_excursion == 0.038


def test_excursion_with_no_old_run_fails():
    with pytest.raises(MeasureError, match="kept the old value"):
        metastable.deepest_old([SkewRun(76 * PS + 1e-15, "new", 1.7, 900 * PS, 1000 * PS)], 76 * PS)
