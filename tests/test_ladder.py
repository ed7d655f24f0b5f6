"""The tolerance ladder: proofs at the next tighter setting, the climb, and the floors written with each sweep."""

import math
from types import SimpleNamespace

import pytest

from pamet import characterise, metastable
from pamet.measure import LADDER, SkewRun, Timing
from pamet.metastable import Proof, ProofPoint
from pamet.stimulus import TimeBase, Window

PS = 1e-12
TAU = 12e-9


def proof(tau_change=0.0, tw_changes=(0.0, 0.0, 0.0), point_change=0.0, failure=None):
    """A proof whose tighter setting moves τ, the three windows and one t_res by the given shares."""
    tw = (20e-12, 12e-12, 8e-12)
    tight = tuple(value / (1 + change) for value, change in zip(tw, tw_changes))
    points = (ProofPoint("new", 1e-13, 50e-9, 50e-9), ProofPoint("old", 1e-14, 70e-9, 70e-9 - point_change * TAU))
    return Proof("rise", "default", "fine", 1e-10, 1e-10, TAU * (1 + tau_change), TAU, tw, tight, points, failure)


@pytest.mark.parametrize("change,holds", [(0.00149, True), (0.00151, False), (-0.00149, True), (-0.00151, False)])
def test_tau_just_inside_and_past_its_bound(change, holds):
    assert proof(tau_change=change).holds is holds


@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("change,holds", [(0.0099, True), (0.0101, False)])
def test_each_window_just_inside_and_past_its_bound(which, change, holds):
    changes = [0.002, 0.002, 0.002]
    changes[which] = change
    assert proof(tw_changes=tuple(changes)).holds is holds


def test_the_worst_window_is_taken_in_either_order():
    assert proof(tw_changes=(0.004, 0.0, 0.009)).tw_change == pytest.approx(0.009, rel=1e-6)
    assert proof(tw_changes=(0.009, 0.0, 0.004)).tw_change == pytest.approx(0.009, rel=1e-6)


@pytest.mark.parametrize("change", [0.04, -0.04])
def test_one_resolution_time_off_is_reported_and_does_not_fail_a_proof_whose_tau_and_tw_hold(change):
    # one glitch of 0.04·τ among points that agree, as fine against finer at tt_025C_1v80 with falling data
    glitched = proof(point_change=change)
    assert glitched.holds and glitched.point_change == pytest.approx(abs(change))


def test_the_worst_point_is_taken_in_either_order():
    first = Proof("rise", "default", "fine", 0, 0, TAU, TAU, None, None,
                  (ProofPoint("new", 1e-13, 1e-8, 1e-8 + 0.004 * TAU), ProofPoint("old", 1e-13, 1e-8, 1e-8 - 0.008 * TAU)))
    second = Proof("rise", "default", "fine", 0, 0, TAU, TAU, None, None, tuple(reversed(first.points)))
    assert first.point_change == pytest.approx(0.008) and second.point_change == pytest.approx(0.008)


def test_a_proof_whose_tighter_runs_decided_otherwise_does_not_hold():
    failed = proof(failure="the run 1e-15 s on the old side decided new at the fine tolerance")
    assert not failed.holds


def test_a_slave_proof_has_no_window_and_holds_on_tau_and_points():
    slave = Proof("fall", "fine", "finer", 1e-4, 1e-4, TAU, TAU, None, None, proof().points)
    assert slave.tw_change is None and slave.holds


def test_the_top_rung_has_nothing_above_it():
    timing = Timing(TAU, 0.5, 0.5, 0.0005, 1 / 40, LADDER[-1])
    with pytest.raises(metastable.MeasureError, match="no tighter setting"):
        metastable.tighter(timing)
    assert metastable.tighter(Timing(TAU, 0.5, 0.5, 0.0005, 1 / 40)).tolerance == LADDER[1]


def test_each_rung_is_at_least_as_tight_as_the_one_below():
    for lower, upper in zip(LADDER, LADDER[1:]):
        assert all(getattr(upper, name) <= getattr(lower, name) for name in ("reltol", "vntol", "abstol", "chgtol"))
        assert upper.reltol < lower.reltol


# Floors

LEVELS = (1e-12, 1e-13, 1e-14, 1e-15)


def run(skew, decision, t_res=1e-9):
    return SkewRun(skew, decision, 0.0, t_res, t_res)


def test_a_floor_is_the_offset_just_below_the_fit_where_a_run_was_cut():
    sweep = [run(1e-10 + delta, "new") for delta in LEVELS] + [run(1e-10 - delta, "old") for delta in LEVELS[:3]]
    rows = metastable.side_floors(sweep, 1e-10, {"new": (1e-12, 1e-13, 1e-14), "old": (1e-12, 1e-13, 1e-14)},
                                  {"old": 1e-15}, LEVELS)
    assert rows["new"]["floor"] == 1e-15
    assert rows["old"]["floor"] == 1e-15
    assert rows["new"]["fit_from"] == 1e-12 and rows["new"]["fit_to"] == 1e-14


def test_a_sweep_clean_to_its_deepest_offset_has_no_floor():
    sweep = [run(1e-10 + delta, "new") for delta in LEVELS]
    rows = metastable.side_floors(sweep, 1e-10, {"new": LEVELS}, {}, LEVELS)
    assert rows["new"]["floor"] is None


# The climb

class Script:
    """Made-up jobs: which settings fail, and what each proof, step and spacing check gives."""

    def __init__(self, failing=(), proofs_failing=(), steps_failing=(), proofs_unmade=(), spacings_failing=()):
        self.failing, self.proofs_failing, self.steps_failing = set(failing), set(proofs_failing), set(steps_failing)
        self.proofs_unmade, self.spacings_failing = set(proofs_unmade), set(spacings_failing)
        self.jobs = []

    def __call__(self, context, job, payload=None):
        self.jobs.append(job)
        kind, edge, fraction, rung, *points = job
        if kind.endswith("-proof"):
            if (kind, rung) in self.proofs_unmade:
                return characterise.Failed("SimError: timestep too small", ran=False)
            failure = "made up" if (kind, rung) in self.proofs_failing else None
            return Proof(edge, LADDER[rung].name, LADDER[rung + 1].name, 0.0, 0.0, TAU, TAU, None, None,
                         (ProofPoint("new", 1e-13, 1e-8, 1e-8),), failure)
        if kind == "edge-step":
            return self.made("edge", edge, fraction / 2, rung, points[0])
        if kind == "edge-spacing":
            return self.made("edge", edge, fraction, rung, 2 * points[0])
        return self.made(kind, edge, fraction, rung, points[0] if points else None)

    def made(self, kind, edge, fraction, rung, points):
        if (kind, rung) in self.failing or (kind, rung, fraction) in self.failing:
            return characterise.Failed("FitError: only 3 clean points")
        # a step that does not hold moves τ by its own share of τ_loop, and a spacing by 1% for every 160 points
        moved = 1 + fraction if (kind, rung, fraction) in self.steps_failing else 1.0
        moved *= 1 + 0.01 * points / 160 if (kind, rung, points) in self.spacings_failing else 1.0
        return Made(edge, fraction, TAU * moved, points)


class Made:
    """Just what the step and spacing checks read of a result."""

    def __init__(self, edge, fraction, tau, points=None):
        self.edge = edge
        self.timing = Timing(TAU, 0.5, 0.5, 0.0005, fraction)
        self.fit = type("Fit", (), {"tau": tau, "tw": 10e-12, "new": None, "old": None})()
        self.balance = type("Balance", (), {"s0": 1e-10})()
        spacing = SimpleNamespace(seconds=833e-12 / points if points else 0.0)
        self.base = SimpleNamespace(clock=spacing, data=spacing)


def settle(monkeypatch, script, proofs=True, starts=None):
    monkeypatch.setattr(characterise, "_run_job", script)
    monkeypatch.setattr(characterise.sim, "pmap", lambda function, items, jobs=None, progress=None:
                        [function(item) for item in items])
    context = SimpleNamespace(bench=SimpleNamespace(cell="nokit_cell", corner=SimpleNamespace(name="nokit_corner")))
    return characterise.settle(context, proofs, 1, [], "test", starts).ladders


def test_a_proven_default_is_kept(monkeypatch):
    ladders = settle(monkeypatch, Script())
    assert all(ladder.done and ladder.rung == 0 for ladder in ladders.values())
    assert ladders["edge"].history[-1]["outcome"].startswith("proven")


def test_a_failed_setting_climbs_to_the_next_tolerance(monkeypatch):
    ladders = settle(monkeypatch, Script(failing={("edge", 0)}))
    assert ladders["edge"].rung == 1 and ladders["edge"].done
    assert ladders["slave"].rung == 0
    assert "only 3 clean points" in ladders["edge"].history[0]["outcome"]


def test_a_proof_that_does_not_hold_climbs(monkeypatch):
    ladders = settle(monkeypatch, Script(proofs_failing={("edge-proof", 0), ("edge-proof", 1)}))
    assert ladders["edge"].rung == 2 and ladders["edge"].done


def test_a_step_that_does_not_hold_is_halved_before_the_tolerance_climbs(monkeypatch):
    # the run at τ_loop/40 lies 2.5% from the one at half its step, and τ_loop/80 holds against τ_loop/160
    ladders = settle(monkeypatch, Script(steps_failing={("edge", 0, 1 / 40)}))
    assert ladders["edge"].rung == 0 and ladders["edge"].fraction == pytest.approx(1 / 80)


def test_a_step_that_does_not_hold_after_two_halvings_climbs_from_the_first_step(monkeypatch):
    # halving did not bring τ to hold, so the step was not what moved it
    steps = {("edge", 0, fraction) for fraction in (1 / 40, 1 / 80, 1 / 160)}
    ladders = settle(monkeypatch, Script(steps_failing=steps))
    assert ladders["edge"].rung == 1 and ladders["edge"].fraction == pytest.approx(1 / 40)
    assert [entry["step_fraction"] for entry in ladders["edge"].history[:3]] == [1 / 40, 1 / 80, 1 / 160]


def test_a_proof_that_does_not_hold_climbs_at_the_step_that_held(monkeypatch):
    script = Script(steps_failing={("edge", 0, 1 / 40)}, proofs_failing={("edge-proof", 0)})
    ladders = settle(monkeypatch, script)
    assert ladders["edge"].rung == 1 and ladders["edge"].fraction == pytest.approx(1 / 80)


def test_a_halved_step_takes_the_proofs_runs_as_its_own(monkeypatch):
    # the run at half the step was made on the setting's own time base, so it is never run again from scratch
    script = Script(steps_failing={("edge", 0, 1 / 40)})
    settle(monkeypatch, script)
    assert not any(job[0] == "edge" and job[2] == pytest.approx(1 / 80) for job in script.jobs)
    assert ("edge-step", "rise", 1 / 80, 0, 160) in script.jobs


def test_a_spacing_that_does_not_hold_is_halved_at_the_same_step(monkeypatch):
    ladders = settle(monkeypatch, Script(spacings_failing={("edge", 0, 160)}))
    assert ladders["edge"].done and ladders["edge"].rung == 0
    assert ladders["edge"].points == 320 and ladders["edge"].fraction == pytest.approx(1 / 40)
    assert "spacing does not hold" in ladders["edge"].history[0]["outcome"]


def test_a_halved_spacing_takes_the_proofs_runs_as_its_own(monkeypatch):
    script = Script(spacings_failing={("edge", 0, 160)})
    settle(monkeypatch, script)
    assert not any(job[0] == "edge" and job[4] == 320 for job in script.jobs)
    assert ("edge-spacing", "rise", 1 / 40, 0, 320) in script.jobs


def test_a_spacing_that_does_not_hold_after_two_halvings_climbs_from_the_first_spacing(monkeypatch):
    spacings = {("edge", 0, points) for points in (160, 320, 640)}
    ladders = settle(monkeypatch, Script(spacings_failing=spacings))
    assert ladders["edge"].rung == 1 and ladders["edge"].points == 160 and ladders["edge"].done
    assert [entry["edge_points"] for entry in ladders["edge"].history[:3]] == [160, 320, 640]


def test_the_step_is_judged_before_the_spacing(monkeypatch):
    # both fail at the first setting: the step gives way first, and the spacing is judged at the halved step
    script = Script(steps_failing={("edge", 0, 1 / 40)}, spacings_failing={("edge", 0, 160)})
    ladders = settle(monkeypatch, script)
    outcomes = [entry["outcome"] for entry in ladders["edge"].history]
    assert "step does not hold" in outcomes[0] and "spacing does not hold" in outcomes[1]
    assert ladders["edge"].fraction == pytest.approx(1 / 80) and ladders["edge"].points == 320


def test_a_tolerance_proof_runs_only_at_a_spacing_that_holds(monkeypatch):
    script = Script(spacings_failing={("edge", 0, 160)})
    settle(monkeypatch, script)
    assert not any(job[0] == "edge-proof" and job[4] == 160 for job in script.jobs)


def test_the_slave_has_no_spacing_proof(monkeypatch):
    script = Script()
    settle(monkeypatch, script)
    assert not any(job[0] in ("slave-step", "slave-spacing") for job in script.jobs)
    assert all(len(job) == 4 for job in script.jobs if job[0].startswith("slave"))


def test_a_failed_run_climbs_from_the_first_step(monkeypatch):
    # the step is halved once, and the run at that step then fails
    script = Script(steps_failing={("edge", 0, 1 / 40)}, failing={("edge", 0, 1 / 80)})
    ladders = settle(monkeypatch, script)
    assert [entry["step_fraction"] for entry in ladders["edge"].history[:2]] == [1 / 40, 1 / 80]
    assert ladders["edge"].rung == 1 and ladders["edge"].fraction == pytest.approx(1 / 40)


def test_the_tolerance_proof_runs_only_at_a_step_that_holds(monkeypatch):
    script = Script(steps_failing={("edge", 0, 1 / 40)})
    settle(monkeypatch, script)
    proofs = [job for job in script.jobs if job[0] == "edge-proof"]
    assert proofs and all(job[2] == pytest.approx(1 / 80) for job in proofs)


def test_a_proof_whose_next_rung_can_not_run_is_not_made_and_the_loop_stops(monkeypatch):
    ladders = settle(monkeypatch, Script(proofs_unmade={("slave-proof", 0)}))
    assert ladders["slave"].failure is not None and "was not made" in ladders["slave"].failure
    assert ladders["slave"].rung == 0 and ladders["edge"].done


def test_past_the_top_rung_in_use_the_loop_fails_with_every_reason(monkeypatch):
    failing = {("slave", rung) for rung in range(len(LADDER) - 1)}
    ladders = settle(monkeypatch, Script(failing=failing))
    assert ladders["slave"].failure is not None and not ladders["slave"].done
    assert ladders["slave"].failure.count("only 3 clean points") == 2 * (len(LADDER) - 1)


def test_the_proof_rung_is_never_a_setting_in_use(monkeypatch):
    script = Script(failing={("edge", rung) for rung in range(len(LADDER) - 1)})
    settle(monkeypatch, script)
    used = {job[3] for job in script.jobs if not job[0].endswith("-proof")}
    assert len(LADDER) - 1 not in used


def test_without_proofs_the_first_setting_that_runs_is_taken(monkeypatch):
    script = Script(failing={("edge", 0)}, proofs_failing={("edge-proof", 1)})
    ladders = settle(monkeypatch, script, proofs=False)
    assert ladders["edge"].rung == 1
    assert not any(job[0].endswith("-proof") or job[2] != 1 / 40 for job in script.jobs)


# The proof's own runs, on a made-up loop

S0, T_NOM, LOW_TAU = 500e-12, 1.7e-9, 12e-9


class Loop:
    """t_res = T_NOM + τ·ln(10 ps/Δ) either side of s0, clock-to-output 0.3·τ later, with the tighter
    tolerance moving s0 by 0.3 ps and every time by shift."""

    def __init__(self, shift=0.0):
        self.shift = shift
        self.asked = []

    def __call__(self, bench, timing, edge, skew, lead=None, window=None, purpose="metastable", base=None,
                 check_deck=None):
        tight = timing.rung > 0
        s0 = S0 + (0.3e-12 if tight else 0.0)
        delta = skew - s0
        if tight:
            self.asked.append(delta)
        side = "new" if delta > 0 else "old"
        later = self.shift if tight else 0.0
        t_res = T_NOM + LOW_TAU * math.log(10e-12 / abs(delta)) + later
        if abs(delta) > 1e-10:
            t_res = T_NOM + later
        return SkewRun(skew, side, 1.0 if side == "new" else -1.0, t_res,
                       t_res + 0.3 * LOW_TAU if side == "new" else None, 0.0)


def loose_and_proof(monkeypatch, shift):
    loop = Loop(shift)
    monkeypatch.setattr(metastable, "skew_run", loop)
    monkeypatch.setattr(metastable, "bracket", lambda bench, timing: (S0 - 1e-9, S0 + 1e-9))
    monkeypatch.setattr(metastable, "lead_if_needed", lambda *args: None)
    monkeypatch.setattr(metastable, "lead_for", lambda *args: None)
    monkeypatch.setattr(metastable, "grid_for", lambda bench, timing, low, high: TimeBase(
        160, Window(1000, -10 ** 6, 10 ** 6), Window(1000, -10 ** 6, 10 ** 6), (low - 1e-10, high + 1e-10)))
    bench = SimpleNamespace(cell="nokit_cell")
    loose = metastable.characterise_edge(bench, Timing(LOW_TAU, 0.5, 0.5, 0.0005, 1 / 40), "rise")
    return loose, metastable.prove_edge(bench, loose), loop


def test_the_proof_runs_the_fit_offsets_and_the_tie_about_its_own_balance(monkeypatch):
    loose, proven, loop = loose_and_proof(monkeypatch, 0.0)
    assert proven.tight == "fine" and proven.s0_tight - proven.s0 == pytest.approx(0.3e-12, abs=1e-18)
    fitted = {metastable.nominal_offset(delta, tuple(10 ** -e for e in metastable.SWEEP_EXPONENTS))
              for delta in loose.fit.new.deltas + loose.fit.tie_pair}
    asked = {round(math.log10(abs(delta)), 3) for delta in loop.asked if abs(delta) < 1e-10}
    assert {round(math.log10(offset), 3) for offset in fitted} <= asked
    assert proven.holds and proven.tau_change < 1e-4
    assert proven.point_change == pytest.approx(expected_change(proven, 0.0), rel=1e-6, abs=1e-9)


def expected_change(proven, shift):
    """The largest move of one t_res that the two found balance points give on the made-up loop: each lies within
    half its 1e-21 s bracket of the loop's own, which is up to 0.16% of the deepest offset, 3.2e-19 s."""
    moves = []
    for point in proven.points:
        sign = 1 if point.side == "new" else -1
        loose = proven.s0 + sign * point.offset - S0
        tight = proven.s0_tight + sign * point.offset - (S0 + 0.3e-12)
        moves.append(abs(math.log(abs(loose) / abs(tight)) * LOW_TAU + shift) / proven.tau_tight)
    return max(moves)


def test_times_moved_alike_with_t_nom_hold_tau_and_tw_and_show_in_the_points(monkeypatch):
    # every time moves alike, t_nom too, so τ and Tw hold and only the times themselves show the move
    _, proven, _ = loose_and_proof(monkeypatch, 0.03 * LOW_TAU)
    assert proven.tau_change < 1e-4 and proven.tw_change < 5e-4
    assert proven.point_change == pytest.approx(expected_change(proven, 0.03 * LOW_TAU), rel=1e-6)
    assert proven.holds


def test_a_corner_starts_where_its_settings_say_and_elsewhere_at_the_default():
    table = {"tt_025C_1v80": {"master": "fine", "slave": "finer"}, "ss_n40C_1v76": {"master": "fine"}}
    assert characterise.starting_rungs("tt_025C_1v80", table) == {"edge": 1, "slave": 2}
    assert characterise.starting_rungs("ss_n40C_1v76", table) == {"edge": 1, "slave": 0}
    assert characterise.starting_rungs("ff_n40C_1v95", table) == {"edge": 0, "slave": 0}


@pytest.mark.parametrize("name", ["proof", "nokit_rung", ""])
def test_a_start_off_the_rungs_in_use_fails(name):
    with pytest.raises(characterise.CharacteriseError, match="not a rung in use"):
        characterise.starting_rungs("tt_025C_1v80", {"tt_025C_1v80": {"slave": name}})


def test_the_committed_settings_name_rungs_in_use():
    from pamet.corners import corner_table

    for entry in corner_table():
        characterise.starting_rungs(entry.name)


def test_a_loop_started_above_the_default_is_still_proven(monkeypatch):
    script = Script()
    ladders = settle(monkeypatch, script, starts={"edge": 1})
    assert ladders["edge"].rung == 1 and ladders["slave"].rung == 0
    assert ("edge-proof", "rise", 1 / 40, 1, 160) in script.jobs
    assert not any(job[0] == "edge" and job[3] == 0 for job in script.jobs)


def test_a_run_ngspice_could_not_finish_is_a_setting_that_can_not_run():
    from pamet.fit import FitError
    from pamet.ngspice import SimError

    assert not characterise.Failed.of(SimError("timestep too small")).ran
    assert characterise.Failed.of(FitError("only 3 clean points")).ran
    assert characterise.Failed.of(SimError("x")).reason == "SimError: x"


def test_an_unresolved_run_just_below_the_fit_is_the_floor():
    sweep = [run(1e-10 + delta, "new") for delta in LEVELS[:3]] + [run(1e-10 + 1e-15, "unresolved", None)]
    rows = metastable.side_floors(sweep, 1e-10, {"new": (1e-12, 1e-13, 1e-14)}, {}, LEVELS)
    assert rows["new"]["floor"] == 1e-15


def test_a_sweep_that_can_not_be_fitted_says_where_each_side_stopped():
    new = [run(1e-10 + delta, "new") for delta in (1e-12, 1e-13)]
    old = [run(1e-10 - 1e-12, "old")]
    words = metastable.sweep_words(new, old, {"new": 1e-14}, 1e-10, "s")
    assert words == "new side decided down to 1e-13 s, floor at 1e-14 s; old side decided down to 1e-12 s"
    assert metastable.sweep_words([], old, {}, 1e-10, "V").startswith("new side decided down to no offset")


def written(master="fine", slave="default", drive="voltage"):
    return {"settings": {"tolerance": master, "max_step_ps": 0.8925, "tau_loop_ps": 71.4, "edge_points": 320,
                         "drive": drive},
            "slave": {"tolerance": slave, "max_step_ps": 1.742, "tau_loop_ps": 69.68}}


def test_runs_that_measure_a_sidecar_again_start_at_its_settings():
    starts = characterise.written_starts(written())
    assert starts["edge"] == characterise.Start(1, pytest.approx(1 / 80), 320)
    assert starts["slave"].rung == 0 and starts["slave"].fraction == pytest.approx(1 / 40)


@pytest.mark.parametrize("master,slave", [("proof", "default"), ("default", "nokit_rung")])
def test_a_sidecar_naming_a_rung_out_of_use_is_refused(master, slave):
    with pytest.raises(characterise.CharacteriseError, match="not a rung in use"):
        characterise.written_starts(written(master, slave))


def test_a_sidecar_naming_another_drive_is_refused():
    with pytest.raises(characterise.CharacteriseError, match="drive"):
        characterise.written_starts(written(drive="norton"))


def test_a_loop_starts_at_the_step_and_spacing_it_is_given(monkeypatch):
    script = Script()
    starts = {"edge": characterise.Start(1, 1 / 80, 320), "slave": characterise.Start(0, 1 / 40)}
    ladders = settle(monkeypatch, script, proofs=False, starts=starts)
    assert ("edge", "rise", 1 / 80, 1, 320) in script.jobs and ladders["edge"].done
