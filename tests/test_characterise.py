import math
from types import SimpleNamespace

import pytest

from pamet import characterise, constraints, fit, metastable, sidecar
from pamet.bisect import Balance
from pamet.loop import LoopPoint
from pamet.measure import MeasureError, SkewRun, Timing
from pamet.metastable import EdgeResult, SlaveResult

PS = 1e-12
TAU_LOOP = 71.33 * PS
SLAVE_TAU_LOOP = 69.67 * PS


def side(tau):
    return fit.SideFit(tau, 9 * PS, 14, 1 * PS, (1e-12, 1e-15, 3.16e-19))


def edge_result(edge, tau):
    fitted = fit.EdgeFit(tau, 18 * PS, 400 * PS, 137 * PS, 1e-12, side(tau), side(tau), side(0.96 * tau))
    timing = Timing(TAU_LOOP, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)
    return EdgeResult(edge, timing, Balance(76 * PS, 76 * PS, 76 * PS, 50), (), 400 * PS, (), fitted, (),
                      0.02, 3.16e-19)


def slave_result(edge, tau, fraction=characterise.STEP_FRACTION):
    deltas = (1e-4, 1e-7, 1e-10)
    fitted = fit.LoopFit(tau, 1e-4, fit.SideFit(tau, 1 * PS, 7, 1 * PS, deltas),
                         fit.SideFit(tau, 1 * PS, 7, 1 * PS, deltas))
    timing = Timing(SLAVE_TAU_LOOP, 0.5, 0.5, 0.0005, fraction)
    return SlaveResult(edge, timing, Balance(-1.59e-4, -1.59e-4, -1.59e-4, 15), (), fitted, ())


def written(tau_rise, tau_fall, slave_rise=SLAVE_TAU_LOOP, slave_fall=SLAVE_TAU_LOOP):
    bench = SimpleNamespace(cell="sky130_fd_sc_hd__dfxtp_1", corner=SimpleNamespace(name="tt_025C_1v80"),
                            info={"clock": "CLK", "closing_edge": "rise"},
                            conventions=SimpleNamespace(time_scale=1e-9, cap_scale=1e-12))
    master = LoopPoint("master", 0.78, 0.79, 2.2e9, ((0, 0), (0, 0)), ((0, 0), (0, 0)), TAU_LOOP, 69.3 * PS, 3)
    slave = LoopPoint("slave", 0.80, 0.78, 2.3e9, ((0, 0), (0, 0)), ((0, 0), (0, 0)), SLAVE_TAU_LOOP, 66.8 * PS, 4)
    edges = {"rise": edge_result("rise", tau_rise), "fall": edge_result("fall", tau_fall)}
    agreement = {edge: characterise.tau_loop_error(result.fit.tau, TAU_LOOP) for edge, result in edges.items()}
    data = characterise._sidecar(bench, edges["rise"].timing, master, edges, agreement, "test")
    slaves = {"rise": slave_result("rise", slave_rise), "fall": slave_result("fall", slave_fall)}
    slave_agreement = {edge: characterise.tau_loop_error(result.fit.tau, SLAVE_TAU_LOOP)
                       for edge, result in slaves.items()}
    data["slave"] = characterise._slave_sidecar(bench, slave, slaves, slave_agreement)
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
                                        "fall": 0.0}, {"rise": 0.0, "fall": 0.0})
    assert notes[0].endswith("data edges rise and fall." if kept else "data edges fall.")
    if not kept:
        assert data["left_out"]["rise"]["tau_loop_error"] == pytest.approx(factor - 1, rel=1e-3)
        assert notes[1] == f"Metastability sidecar: master loop, data edge rise left out, its tau is " \
                           f"{100 * (factor - 1):+.2f}% from the loop's tau_loop."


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


@pytest.mark.parametrize("factor,kept", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_a_slave_edge_whose_tau_misses_its_own_tau_loop_is_left_out(factor, kept):
    data = written(TAU_LOOP, TAU_LOOP, slave_fall=SLAVE_TAU_LOOP * factor)
    assert ("fall" in data["slave"]["edges"]) == kept
    assert ("fall" in data["slave"]["left_out"]) != kept
    assert list(data["edges"]) == ["rise", "fall"] and "rise" in data["slave"]["edges"]
    notes = characterise.sidecar_notes({"rise": 0.0, "fall": 0.0},
                                       {"rise": 0.0, "fall": characterise.tau_loop_error(SLAVE_TAU_LOOP * factor,
                                                                                        SLAVE_TAU_LOOP)})
    assert notes[-1].endswith("data edges rise and fall." if kept else "left out, its tau is "
                              f"{100 * (factor - 1):+.2f}% from the loop's tau_loop.")


def test_the_slave_is_judged_against_its_own_tau_loop_not_the_masters():
    # 72.9 ps lies within 5% of the master's 71.33 ps and 4.6% past the slave's 69.67 ps
    data = written(TAU_LOOP, TAU_LOOP, slave_rise=72.9 * PS)
    assert "rise" in data["slave"]["edges"]
    data = written(TAU_LOOP, TAU_LOOP, slave_rise=73.2 * PS)
    assert "rise" in data["slave"]["left_out"]


@pytest.mark.parametrize("full,half,holds", [(70.38, 70.38 * 1.0015 - 0.0001, True),
                                             (70.38, 70.38 * 1.0015 + 0.001, False),
                                             (70.38 * 1.0015 + 0.001, 70.38, False),
                                             (70.38 * 1.0015 - 0.001, 70.38, True)])
def test_slave_step_holds_within_the_masters_agreement(full, half, holds):
    rows = characterise.slave_steps_hold({"rise": slave_result("rise", full * PS), "fall": slave_result("fall", 70.5 * PS)},
                                         {"rise": slave_result("rise", half * PS, characterise.STEP_FRACTION / 2),
                                          "fall": slave_result("fall", 70.5 * PS, characterise.STEP_FRACTION / 2)})
    assert rows[0]["holds"] == holds and rows[1]["holds"]


def test_the_slave_runs_take_the_slaves_own_tau_loop_for_step_and_window():
    timing = Timing(TAU_LOOP, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)
    slave = LoopPoint("slave", 0.80, 0.78, 2.3e9, ((0, 0), (0, 0)), ((0, 0), (0, 0)), SLAVE_TAU_LOOP, 66.8 * PS, 4)
    chosen = characterise.slave_timing(timing, slave, characterise.STEP_FRACTION / 2)
    assert chosen.max_step == pytest.approx(SLAVE_TAU_LOOP / 80)
    assert chosen.window == pytest.approx(60 * SLAVE_TAU_LOOP) and chosen.load_pf == 0.0005


def test_a_slave_whose_bracket_does_not_hold_names_cell_corner_and_loop(monkeypatch):
    # both ends of the imbalance bracket keep the old value, as a slave that never leaves its state would
    from types import SimpleNamespace

    from pamet.bisect import Unresolved

    bench = SimpleNamespace(cell="sky130_fd_sc_hd__dfxtp_1", corner=SimpleNamespace(name="ff_100C_1v95"))
    monkeypatch.setattr(metastable, "release_run", lambda *args: SkewRun(args[3], "old", -1.9, 4e-10, None))
    timing = Timing(33.95 * PS, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)
    with pytest.raises(Unresolved, match=r"sky130_fd_sc_hd__dfxtp_1 at ff_100C_1v95, slave loop, data rise: "
                                         r"bracket end 0.05 V gave old, not new"):
        metastable.characterise_slave(bench, timing, "rise", 0.83, 0.89)


@pytest.mark.parametrize("corner_name,clock,data,tau", [("ss_100C_1v40", 0.01, 10.0, 543.6 * PS),
                                                         ("tt_025C_1v80", 0.5, 0.5, 71.38 * PS)])
def test_a_longer_lead_is_given_just_where_the_standard_one_fails(corner_name, clock, data, tau):
    # the grid's 10 ns data edge at ss_100C_1v40 reaches back past the preset with the standard lead
    from pamet import corners, measure
    from pamet.stimulus import edge_length

    bench = measure.Bench.make("sky130_fd_sc_hd__dfxtp_1", corners.corner(corner_name))
    timing = Timing(tau, clock, data, 0.0005, characterise.STEP_FRACTION)
    limit = 1.5 * edge_length(bench.conventions, clock) + 20 * tau
    inside, past = limit - 1e-15, limit + 1e-15
    assert metastable.lead_if_needed(bench, timing, inside) is None
    measure.skew_deck(bench, timing, "rise", [(-inside, True)])
    with pytest.raises(MeasureError, match="runs into the preset edge"):
        measure.skew_deck(bench, timing, "rise", [(-past, True)])
    measure.skew_deck(bench, timing, "rise", [(-past, True)], lead=metastable.lead_if_needed(bench, timing, past))


def sweep_runs(s0, wrong):
    """Runs on both sides of s0, each deciding its own side, except those at the offsets in wrong."""
    def run(skew):
        side = "new" if skew > s0 else "old"
        if abs(abs(skew - s0) / wrong - 1) < 1e-3:
            side = "old" if side == "new" else "new"
        return SkewRun(skew, side, 1.7, 500 * PS + 70 * PS * math.log(1e-12 / abs(skew - s0)), 600 * PS)
    return run


def test_a_wrong_side_run_below_the_first_offset_marks_the_noise_floor():
    s0, offsets = 76 * PS, [10.0 ** -k for k in range(11, 19)]
    sweep, new, old, _, floors = metastable._sweep(sweep_runs(s0, 1e-16), Balance(s0, s0, s0, 20), offsets, "test")
    assert floors == {"new": 1e-16, "old": 1e-16}
    assert max(run.skew - s0 for run in new) == pytest.approx(1e-11) and len(new) == len(old) == 5


def test_a_wrong_side_run_at_the_first_offset_is_an_error():
    from pamet.bisect import Unresolved

    s0, offsets = 76 * PS, [10.0 ** -k for k in range(11, 19)]
    with pytest.raises(Unresolved, match="on the new side of s0"):
        metastable._sweep(sweep_runs(s0, 1e-11), Balance(s0, s0, s0, 20), offsets, "test")
