import math
from types import SimpleNamespace

import pytest
import sweeps

from pamet import characterise, constraints, fit, metastable, sidecar
from pamet.bisect import Balance, Unresolved
from pamet.loop import LoopPoint
from pamet.measure import MeasureError, SkewRun, Timing
from pamet.metastable import EdgeResult, SlaveResult
from pamet.ngspice import SimError
from pamet.stimulus import TimeBase, Window

PS = 1e-12
TAU_LOOP = 71.33 * PS
SLAVE_TAU_LOOP = 69.67 * PS


def side(tau):
    return fit.SideFit(tau, 9 * PS, 14, 1 * PS, (1e-12, 1e-15, 3.16e-19))


BASE = TimeBase(160, Window(6004736, -480383965, 3362687704), Window(6004736, -689254911, 3395161659),
                (-28e-12, 181e-12))


def edge_result(edge, tau):
    fitted = fit.EdgeFit(tau, 18 * PS, 400 * PS, 137 * PS, 1e-12, side(tau), side(tau), side(0.96 * tau))
    timing = Timing(TAU_LOOP, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)
    return EdgeResult(edge, timing, Balance(76 * PS, 76 * PS, 76 * PS, 50), (), 400 * PS, (), fitted, (),
                      0.02, 3.16e-19, None, BASE, 12)


def slave_result(edge, tau, fraction=characterise.STEP_FRACTION):
    deltas = (1e-4, 1e-7, 1e-10)
    fitted = fit.LoopFit(tau, 1e-4, fit.SideFit(tau, 1 * PS, 7, 1 * PS, deltas),
                         fit.SideFit(tau, 1 * PS, 7, 1 * PS, deltas))
    timing = Timing(SLAVE_TAU_LOOP, 0.5, 0.5, 0.0005, fraction)
    return SlaveResult(edge, timing, Balance(-1.59e-4, -1.59e-4, -1.59e-4, 15), (), fitted, ())


def written(tau_rise, tau_fall, slave_rise=SLAVE_TAU_LOOP, slave_fall=SLAVE_TAU_LOOP):
    bench = SimpleNamespace(cell="sky130_fd_sc_hd__dfxtp_1", corner=SimpleNamespace(name="tt_025C_1v80"),
                            info={"clock": "CLK", "closing_edge": "rise"},
                            conventions=SimpleNamespace(time_scale=1e-9, cap_scale=1e-12,
                                                        driver_edge=lambda slew: [(0.0, 0.0), (slew / 0.6, 1.0)]))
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


@pytest.mark.parametrize("loose,tight,holds", [(98.33, 98.83 - 0.001, True), (98.33, 98.83 + 0.001, False),
                                              (98.83 + 0.001, 98.33, False), (98.83 - 0.001, 98.33, True)])
def test_a_constraint_holds_against_the_next_rung_within_half_a_picosecond(loose, tight, holds):
    rows = characterise.constraint_rungs_hold({("hold", "fall"): (constraint(loose * PS, 0.1),
                                                                  constraint(tight * PS, 0.1))}, "fine", "finer")
    assert rows[0]["holds"] is holds and rows[0]["change_ps"] == pytest.approx(abs(loose - tight), rel=1e-9)
    assert (rows[0]["tolerance"], rows[0]["against"]) == ("fine", "finer")
    assert "at fine against" in characterise.constraint_words(rows[0])


def test_one_constraint_that_moves_with_the_rung_fails_alone():
    pairs = {("setup", "rise"): (constraint(98.33 * PS, 0.1), constraint(98.73 * PS, 0.1)),
             ("hold", "fall"): (constraint(-141.04 * PS, 0.1), constraint(-140.5 * PS, 0.1))}
    rows = characterise.constraint_rungs_hold(pairs, "fine", "finer")
    assert [row["holds"] for row in rows] == [True, False]


UNMADE = characterise.Failed("Unresolved: the search did not close")


@pytest.mark.parametrize("order", [1, -1])
def test_a_constraint_whose_half_step_search_failed_does_not_hold(order):
    pairs = {("setup", "rise"): (constraint(98.33 * PS, 0.1), constraint(98.34 * PS, 0.05)),
             ("hold", "fall"): (constraint(-141.04 * PS, 0.1), UNMADE)}
    rows = {(row["kind"], row["edge"]): row
            for row in characterise.constraint_steps_hold(dict(list(pairs.items())[::order]))}
    assert rows[("setup", "rise")]["holds"] and "failure" not in rows[("setup", "rise")]
    failed = rows[("hold", "fall")]
    assert failed["holds"] is False and failed["failure"] == UNMADE.reason
    assert failed["half_value_ps"] is None and failed["change_ps"] is None
    assert failed["value_ps"] == pytest.approx(-141.04)
    assert characterise.constraint_words(failed) == f"hold fall: the search could not be made: {UNMADE.reason}"


@pytest.mark.parametrize("order", [1, -1])
def test_a_constraint_whose_next_rung_search_failed_does_not_hold(order):
    pairs = {("setup", "rise"): (constraint(98.33 * PS, 0.1), constraint(98.53 * PS, 0.1)),
             ("hold", "fall"): (constraint(-141.04 * PS, 0.1), UNMADE)}
    rows = {(row["kind"], row["edge"]): row
            for row in characterise.constraint_rungs_hold(dict(list(pairs.items())[::order]), "fine", "finer")}
    assert rows[("setup", "rise")]["holds"] and "failure" not in rows[("setup", "rise")]
    failed = rows[("hold", "fall")]
    assert failed["holds"] is False and failed["failure"] == UNMADE.reason
    assert failed["tight_value_ps"] is None and failed["change_ps"] is None
    assert (failed["tolerance"], failed["against"]) == ("fine", "finer")
    assert "the search could not be made" in characterise.constraint_words(failed)


def test_a_constraint_search_that_failed_is_recorded_by_its_reason():
    assert characterise.constraint_row(UNMADE) == {"failure": UNMADE.reason}
    row = characterise.constraint_row(constraint(98.33 * PS, 0.1))
    assert row["value"] == pytest.approx(98.33 * PS) and row["base"] is None and "failure" not in row


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("error,ran", [(lambda: Unresolved("the bracket does not close", []), True),
                                       (lambda: SimError("timestep too small"), False),
                                       (lambda: MeasureError("no crossing"), True)])
def test_a_constraint_search_that_fails_comes_back_as_its_reason(monkeypatch, kind, error, ran):
    def search(*args, **kwargs):
        raise error()

    monkeypatch.setattr(constraints, "search", search)
    context = SimpleNamespace(bench=None, timing=Timing(TAU_LOOP, 0.5, 0.5, 0.0005, 1 / 40), degrade_pct=10.0)
    found = characterise._run_job(context, (kind, "rise", 0.5, 0.5, 0.1, 160, 1, "norton"))
    assert isinstance(found, characterise.Failed) and found.ran is ran
    assert found.reason == f"{type(error()).__name__}: {error()}"


def test_a_constraint_search_is_run_at_its_jobs_rung_spacing_and_drive(monkeypatch):
    seen = {}

    def search(bench, timing, *args):
        seen.update(timing=timing, args=args)
        return "found"

    monkeypatch.setattr(constraints, "search", search)
    context = SimpleNamespace(bench=None, timing=Timing(TAU_LOOP, 0.5, 0.5, 0.0005, 1 / 40), degrade_pct=10.0)
    assert characterise._run_job(context, ("hold", "fall", 0.5, 0.1, 0.05, 320, 1, "norton")) == "found"
    timing = seen["timing"]
    assert (timing.edge_points, timing.tolerance.name, timing.drive) == (320, "fine", "norton")
    assert seen["args"] == ("hold", "fall", 0.5, 0.1, 10.0, 0.05)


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


def test_the_bench_lays_the_very_time_base_that_the_sidecar_was_written_with():
    from pamet import tau_bench

    data = written(TAU_LOOP, TAU_LOOP)
    assert tau_bench.base_of(data, "rise") == BASE and tau_bench.base_of(data, "fall") == BASE


def test_a_time_base_read_back_one_unit_off_is_another_time_base():
    from pamet import tau_bench
    from pamet.stimulus import UNIT

    data = written(TAU_LOOP, TAU_LOOP)
    data["edges"]["rise"]["time_base"]["data"]["start_ps"] -= UNIT / PS
    assert tau_bench.base_of(data, "rise").data.start == BASE.data.start - 1


def spaced(tau, tw, base=BASE):
    fitted = fit.EdgeFit(tau, tw, 400 * PS, 137 * PS, 1e-12, side(tau), side(tau), side(0.96 * tau))
    timing = Timing(TAU_LOOP, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)
    return EdgeResult("rise", timing, Balance(76 * PS, 76 * PS, 76 * PS, 50), (), 400 * PS, (), fitted, (), 0.02,
                      3.16e-19, None, base, 12)


@pytest.mark.parametrize("change,holds", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_the_spacing_holds_tw_within_one_percent_of_half_of_it(change, holds):
    row = characterise.spacing_row("rise", spaced(TAU_LOOP, 18 * PS * (1 + change)),
                                   spaced(TAU_LOOP, 18 * PS, BASE.refined()))
    assert row["holds"] is holds and row["tw_change"] == pytest.approx(abs(change), rel=1e-9)
    assert row["data_spacing_half_ps"] == pytest.approx(row["data_spacing_ps"] / 2, rel=1e-6)


@pytest.mark.parametrize("change,holds", [(0.00149, True), (0.00151, False)])
def test_the_spacing_holds_tau_within_fifteen_hundredths_of_a_percent(change, holds):
    row = characterise.spacing_row("rise", spaced(TAU_LOOP * (1 + change), 18 * PS),
                                   spaced(TAU_LOOP, 18 * PS, BASE.refined()))
    assert row["holds"] is holds


def test_a_pair_whose_run_failed_has_its_spacing_unproven_with_the_reason():
    setting = (1 / 40, 0, 160, "voltage")
    results = {("pair", "fall", 1.5, 0.01, *setting): "FitError: only 3 clean points"}
    row = characterise.pair_spacing_row(results, "fall", 1.5, 0.01, setting)
    assert not row["holds"] and "only 3 clean points" in row["reason"] and "CLK 1.5 ns, D 0.01 ns" in row["reason"]


def test_a_pair_whose_half_spacing_failed_is_unproven():
    setting = (1 / 40, 0, 160, "voltage")
    results = {("pair", "rise", 0.01, 1.5, *setting): spaced(TAU_LOOP, 18 * PS),
               ("pair-spacing", "rise", 0.01, 1.5, *setting): characterise.Failed("Unresolved: bracket")}
    row = characterise.pair_spacing_row(results, "rise", 0.01, 1.5, setting)
    assert not row["holds"] and "half the spacing failed" in row["reason"]


def pair(tw=sweeps.TW, points=160, moved=None):
    timing = Timing(sweeps.TAU, 0.01, 1.5, 0.0005, 1 / 40, edge_points=points)
    return sweeps.edge_result(tw=tw, timing=timing, moved=moved)


@pytest.mark.parametrize("change,holds", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_a_pair_holds_tw_within_one_percent_of_half_the_spacing(change, holds):
    setting = (1 / 40, 0, 160, "voltage")
    results = {("pair", "rise", 0.01, 1.5, *setting): pair(sweeps.TW * (1 + change)),
               ("pair-spacing", "rise", 0.01, 1.5, *setting): pair(points=320)}
    row = characterise.pair_spacing_row(results, "rise", 0.01, 1.5, setting)
    assert row["holds"] is holds and row["tw_change"] == pytest.approx(abs(change), rel=1e-6)
    assert (row["reason"] is None) is holds and row["data_spacing_half_ps"] == pytest.approx(row["data_spacing_ps"] / 2)


def test_a_pair_is_judged_over_the_offsets_where_its_runs_agree():
    # the run at half the spacing parts by 0.05·τ from 1e-17 s down on the old side, and lies 0.5% off in Tw above
    setting = (1 / 40, 0, 160, "voltage")
    parted = {("old", level): 0.05 * sweeps.TAU for level in metastable.SWEEP_LEVELS if level <= 1e-17}
    results = {("pair", "rise", 0.01, 1.5, *setting): pair(sweeps.TW * 1.005),
               ("pair-spacing", "rise", 0.01, 1.5, *setting): pair(points=320, moved=parted)}
    row = characterise.pair_spacing_row(results, "rise", 0.01, 1.5, setting)
    assert row["holds"] and row["tw_change"] == pytest.approx(0.005, rel=1e-6)


def test_a_pair_whose_runs_part_too_soon_to_fit_is_unproven_with_where():
    setting = (1 / 40, 0, 160, "voltage")
    parted = {("new", level): 0.05 * sweeps.TAU for level in metastable.SWEEP_LEVELS if level <= 1e-13}
    results = {("pair", "rise", 0.01, 1.5, *setting): pair(),
               ("pair-spacing", "rise", 0.01, 1.5, *setting): pair(points=320, moved=parted)}
    row = characterise.pair_spacing_row(results, "rise", 0.01, 1.5, setting)
    assert not row["holds"] and "the fit's end" in row["reason"] and "new side ends above 1e-13 s" in row["reason"]


def test_the_spacing_proof_lays_half_the_spacing_over_the_same_windows(monkeypatch):
    seen = {}

    def made(bench, timing, edge, base=None, centre=None, fitted=True):
        seen.update(timing=timing, base=base, centre=centre, fitted=fitted)
        return "made"

    monkeypatch.setattr(metastable, "characterise_edge", made)
    loose = spaced(TAU_LOOP, 18 * PS)
    assert metastable.spacing_proof(SimpleNamespace(cell="nokit_cell"), loose) == "made"
    assert seen["base"] == BASE.refined() and seen["timing"].edge_points == 320
    assert seen["timing"].step_fraction == loose.timing.step_fraction and seen["centre"] == 76 * PS
    assert seen["fitted"] is False
    seen.clear()
    metastable.step_proof(SimpleNamespace(cell="nokit_cell"), loose)
    assert seen["base"] == BASE and seen["timing"].step_fraction == loose.timing.step_fraction / 2
    assert seen["fitted"] is False


@pytest.mark.parametrize("points,rung,drive", [(160, 0, "voltage"), (320, 1, "norton")])
def test_the_liberty_tables_take_the_constraints_searched_on_the_settled_setting(points, rung, drive):
    from pamet.measure import OutputEdge

    grid = SimpleNamespace(template="nokit_template", index_1=(0.5,), index_2=(0.0005,))
    bench = SimpleNamespace(cell="sky130_fd_sc_hd__dfxtp_1", corner=SimpleNamespace(name="tt_025C_1v80"),
                            info={"clock": "CLK", "data": "D", "output": "Q", "function": "IQ",
                                  "ff": {"state": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"}},
                            conventions=SimpleNamespace(time_scale=1e-9))
    results = {("nldm", 0.5, 0.0005): {sense: OutputEdge(300 * PS, 80 * PS) for sense in ("rise", "fall")}}
    results.update({("pincap", pin, rising): 1.7e-15 for pin in ("CLK", "D") for rising in (True, False)})
    for kind, value in (("setup", 98e-12), ("hold", -64e-12)):
        for edge in ("rise", "fall"):
            found = SimpleNamespace(value=value)
            results[(kind, edge, 0.5, 0.5, constraints.STEP_FRACTION, points, rung, drive)] = found
            # a search on another spacing, rung or drive must not be what the table shows
            for other in ((2 * points, rung, drive), (points, 1 - rung, drive),
                          (points, rung, "voltage" if drive == "norton" else "norton")):
                results[(kind, edge, 0.5, 0.5, constraints.STEP_FRACTION, *other)] = SimpleNamespace(value=1.0)
    context = SimpleNamespace(degrade_pct=10.0)
    grid_setup = SimpleNamespace(template="nokit_constraint", index_1=(0.5,), index_2=(0.5,))
    grids = {arc: ((0.5,), (0.5,)) for arc in characterise.CONSTRAINT_ARCS}
    model = characterise._model(bench, context, grid, grid_setup, grids, results, {"rise": 0.0, "fall": 0.0},
                                {"rise": 0.0, "fall": 0.0}, (constraints.STEP_FRACTION, points, rung, drive))
    setup = next(arc for arc in model.arcs if arc.timing_type == "setup_rising")
    hold = next(arc for arc in model.arcs if arc.timing_type == "hold_rising")
    assert setup.tables["rise_constraint"].values == ((pytest.approx(0.098),),)
    assert hold.tables["fall_constraint"].values == ((pytest.approx(-0.064),),)


@pytest.mark.parametrize("max_step,tau_loop,fraction", [(1.78458, 71.3832, 1 / 40), (0.892289, 71.3832, 1 / 80),
                                                        (1.78458 * 1.00009, 71.3832, 1 / 40),
                                                        (71.3832 / 160, 71.3832, 1 / 160)])
def test_a_written_step_reads_back_as_the_very_step_it_was(max_step, tau_loop, fraction):
    assert characterise.written_step(max_step, tau_loop) == fraction


@pytest.mark.parametrize("max_step", [1.5, 2.0 * 1.78458, 1.78458 * 1.0002, 0.0, -1.78458])
def test_a_written_step_off_the_ladder_is_refused(max_step):
    with pytest.raises(characterise.CharacteriseError):
        characterise.written_step(max_step, 71.3832)


def made_up_constraint(monkeypatch, kind):
    """A flop whose clock-to-Q grows by 1% a ps once data comes within 50 ps of the edge's safe side, so the
    10% push-out lies 10 ps inside it; every run's lead and time base is noted."""
    seen = []

    def delay(offset):
        past = 50e-12 - offset
        if past > 150e-12:
            return SkewRun(offset, "old", -1.0, 1e-9, None)
        return SkewRun(offset, "new", 1.0, 1e-9, 300e-12 * (1 + max(past, 0.0) / 100e-12))

    def skew_run(bench, timing, edge, skew, lead=None, window=None, purpose="metastable", base=None, check_deck=None):
        seen.append((lead, base, skew))
        return delay(skew)

    def hold_run(bench, timing, edge, hold, clean, lead=None, window=None, base=None, check_deck=None):
        seen.append((lead, base, -hold))
        return delay(hold)

    monkeypatch.setattr(constraints, "skew_run", skew_run)
    monkeypatch.setattr(constraints, "hold_run", hold_run)
    conventions = SimpleNamespace(time_scale=1e-9, thresholds={"input_threshold_pct_rise": 50.0,
                                                               "input_threshold_pct_fall": 50.0},
                                  driver_edge=lambda slew: [(0.0, 0.0), (0.5 * slew / 0.6, 0.5), (slew / 0.6, 1.0)])
    bench = SimpleNamespace(cell="nokit_cell", conventions=conventions)
    timing = Timing(TAU_LOOP, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)
    found = constraints.search(bench, timing, kind, "rise", 0.5, 0.5, 10.0)
    return found, seen, bench, timing


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_constraint_closes_on_its_time_base_with_the_lead_its_runs_use(monkeypatch, kind):
    found, seen, bench, timing = made_up_constraint(monkeypatch, kind)
    assert found.value == pytest.approx(40e-12, abs=constraints.RESOLUTION)
    on_base = [lead for lead, base, skew in seen if base is not None and base.covers(skew)]
    assert len(on_base) > 4 and all(lead == found.base.lead for lead in on_base)
    if kind == "hold":
        clean = 2 * metastable.bracket(bench, timing)[1] + 0.5 / 0.6 * 1e-9
        assert found.base.lead == metastable.lead_for(bench, timing, clean) is not None
    assert found.first_runs > 0


def sidecar_on(bench, shift_units=0):
    from pamet import tau_bench
    from pamet.stimulus import UNIT

    data = written(TAU_LOOP, TAU_LOOP)
    timing = tau_bench.timing_of(data)
    closing = characterise.closing_edge(bench, timing, None) + shift_units * UNIT
    for edge in ("rise", "fall"):
        data["edges"][edge]["time_base"] = characterise.sidecar_time_base(BASE, closing)
    return data


def test_a_bench_whose_timeline_lands_on_the_written_closing_edge_takes_the_time_base(stub_bench):
    from pamet import tau_bench

    assert tau_bench.base_of(sidecar_on(stub_bench), "rise", stub_bench) == BASE


@pytest.mark.parametrize("shift", [1, -1, 354])
def test_a_bench_whose_timeline_misses_the_written_closing_edge_is_refused(stub_bench, shift):
    # τ_loop written to six digits put the closing edge 354 units (0.3 fs) from characterisation's
    from pamet import tau_bench

    with pytest.raises(tau_bench.BenchError, match="closing edge"):
        tau_bench.base_of(sidecar_on(stub_bench, shift), "rise", stub_bench)


def test_tau_loop_keeps_every_digit_in_the_sidecar():
    data = written(TAU_LOOP, TAU_LOOP)
    assert data["settings"]["tau_loop_ps"] * PS == pytest.approx(TAU_LOOP, rel=1e-15)
    assert data["slave"]["tau_loop_ps"] * PS == pytest.approx(SLAVE_TAU_LOOP, rel=1e-15)


def test_a_failed_corner_leaves_its_reason_and_its_runs_beside_the_records(tmp_path, monkeypatch):
    import json

    from pamet import cli

    def refuse(*arguments, **options):
        raise characterise.CharacteriseError("nokit_cell at tt_025C_1v80: no setting of the ladder serves",
                                             [{"job": "master loop, data rise", "runs": 12, "seconds": 3.5}])

    monkeypatch.setattr(characterise, "characterise", refuse)
    from pamet import sidecar

    earlier = [tmp_path / "records" / "tt_025C_1v80" / "nokit_cell.json",
               sidecar.path_for(tmp_path / "lib" / "tt_025C_1v80", "nokit_cell"),
               tmp_path / "lib" / "tt_025C_1v80" / "nokit_cell.lib"]
    for path in earlier:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("{}")
    with pytest.raises(characterise.CharacteriseError):
        cli.main(["characterise", "--sidecar-only", "--nominal-slews", "--out", str(tmp_path), "--corner",
                  "tt_025C_1v80", "nokit_cell"])
    folder = tmp_path / "records" / "tt_025C_1v80"
    assert "no setting of the ladder serves" in (folder / "nokit_cell.failed").read_text()
    assert json.loads((folder / "nokit_cell.cost.json").read_text())[0]["runs"] == 12
    assert not any(path.exists() for path in earlier)


def test_the_nominal_slews_alone_are_a_sidecar_only_run_without_slew_pairs():
    for options in ({"sidecar_only": False}, {"sidecar_only": True, "pairs": True},
                    {"sidecar_only": True, "step_proof": False}):
        with pytest.raises(characterise.CharacteriseError, match="nominal slews alone"):
            characterise.characterise("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "test", nominal_slews=True,
                                      **options)
