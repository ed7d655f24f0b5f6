"""The ladder: its proofs, the climb, the drive, where a fit ends, and the floors written with each sweep."""

import dataclasses
import math
from functools import cache
from types import SimpleNamespace

import pytest
import sweeps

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

# A step, spacing or tolerance proof that does not hold moves a master's Tw by 2%, past the 1% bound, while every
# t_res still agrees within FIT_AGREEMENT·τ; the slave has no window, so its τ moves by 0.2%.
TW_MOVE, SLAVE_TAU_MOVE = 1.02, 1.002


class Script:
    """Made-up jobs: which settings fail or can't run (on one data edge alone where the key names it), which step,
    spacing and tolerance proofs don't hold, and which runs of a job lie off its line (moved, keyed by the job's
    kind, edge, step, rung and points)."""

    def __init__(self, failing=(), proofs_failing=(), steps_failing=(), proofs_unmade=(), spacings_failing=(),
                 unmade=(), moved=None):
        self.failing, self.proofs_failing, self.steps_failing = set(failing), set(proofs_failing), set(steps_failing)
        self.proofs_unmade, self.spacings_failing, self.unmade = set(proofs_unmade), set(spacings_failing), set(unmade)
        self.moved = moved or {}
        self.jobs = []

    def __call__(self, context, job, payload=None):
        self.jobs.append(job)
        kind, edge, fraction, rung, *setting = job
        points, drive = setting or (None, None)
        moved = self.moved.get(job[:5], {})
        if kind.endswith("-proof"):
            loop = kind.removesuffix("-proof")
            if (kind, rung) in self.proofs_unmade or (kind, rung, drive) in self.proofs_unmade:
                return characterise.Failed("SimError: timestep too small", ran=False)
            tight = self.made(loop, edge, fraction, rung, points, drive, moved, (kind, rung) in self.proofs_failing)
            levels = metastable.SWEEP_LEVELS if loop == "edge" else metastable.SLAVE_LEVELS
            return metastable.Tight(edge, LADDER[rung].name, LADDER[rung + 1].name, tight.balance.s0,
                                    metastable.runs_of(tight, levels))
        if kind == "edge-step":
            return self.made("edge", edge, fraction / 2, rung, points, drive, moved)
        if kind == "edge-spacing":
            return self.made("edge", edge, fraction, rung, 2 * points, drive, moved)
        return self.made(kind, edge, fraction, rung, points, drive, moved)

    def made(self, kind, edge, fraction, rung, points, drive, moved, off=False):
        if (kind, rung, drive) in self.unmade or (kind, rung, drive, edge) in self.unmade:
            return characterise.Failed("SimError: timestep too small", ran=False)
        if {(kind, rung), (kind, rung, fraction), (kind, rung, edge)} & self.failing:
            return characterise.Failed("FitError: only 3 clean points")
        # one move for each step above this one, and each spacing coarser than this one, that does not hold
        moves = int(off) + sum(step[:2] == (kind, rung) and step[2] > fraction for step in self.steps_failing)
        moves += sum(points is not None and spacing[:2] == (kind, rung) and spacing[2] < points
                     for spacing in self.spacings_failing)
        timing = Timing(TAU, 0.5, 0.5, 0.0005, fraction, LADDER[rung], points or 160, drive or "voltage")
        return made(kind, edge, timing, moves, tuple(sorted(moved.items())))


@cache
def made(kind, edge, timing, moves, moved):
    if kind == "slave":
        return sweeps.slave_result(edge, sweeps.TAU * SLAVE_TAU_MOVE ** moves, timing, dict(moved))
    return sweeps.edge_result(edge, tw=sweeps.TW * TW_MOVE ** moves, timing=timing, moved=dict(moved))


def settled(monkeypatch, script, proofs=True, starts=None):
    monkeypatch.setattr(characterise, "_run_job", script)
    monkeypatch.setattr(characterise.sim, "pmap", lambda function, items, jobs=None, progress=None:
                        [function(item) for item in items])
    context = SimpleNamespace(bench=SimpleNamespace(cell="nokit_cell", corner=SimpleNamespace(name="nokit_corner")))
    return characterise.settle(context, proofs, 1, [], "test", starts)


def settle(monkeypatch, script, proofs=True, starts=None):
    return settled(monkeypatch, script, proofs, starts).ladders


def test_a_proven_default_is_kept(monkeypatch):
    ladders = settle(monkeypatch, Script())
    assert all(ladder.done and ladder.rung == 0 for ladder in ladders.values())
    assert ladders["edge"].history[-1]["outcome"].startswith("proven")
    assert ladders["edge"].drive == "voltage" and ladders["slave"].drive is None


def test_a_failed_setting_climbs_to_the_next_tolerance(monkeypatch):
    ladders = settle(monkeypatch, Script(failing={("edge", 0)}))
    assert ladders["edge"].rung == 1 and ladders["edge"].done
    assert ladders["slave"].rung == 0
    assert "only 3 clean points" in ladders["edge"].history[0]["outcome"]


@pytest.mark.parametrize("kind", ["edge", "slave"])
def test_a_proof_that_does_not_hold_climbs(monkeypatch, kind):
    ladders = settle(monkeypatch, Script(proofs_failing={(f"{kind}-proof", 0), (f"{kind}-proof", 1)}))
    assert ladders[kind].rung == 2 and ladders[kind].done
    assert "tolerance proof does not hold" in ladders[kind].history[0]["outcome"]


def test_a_step_that_does_not_hold_is_halved_before_the_tolerance_climbs(monkeypatch):
    # the run at τ_loop/40 lies 2% in Tw from the one at half its step, and τ_loop/80 holds against τ_loop/160
    ladders = settle(monkeypatch, Script(steps_failing={("edge", 0, 1 / 40)}))
    assert ladders["edge"].rung == 0 and ladders["edge"].fraction == pytest.approx(1 / 80)


def test_a_slave_step_that_does_not_hold_is_halved(monkeypatch):
    ladders = settle(monkeypatch, Script(steps_failing={("slave", 0, 1 / 40)}))
    assert ladders["slave"].rung == 0 and ladders["slave"].fraction == pytest.approx(1 / 80) and ladders["slave"].done
    assert "step does not hold" in ladders["slave"].history[0]["outcome"]


def test_a_step_that_does_not_hold_after_two_halvings_climbs_from_the_first_step(monkeypatch):
    # halving did not bring Tw to hold, so the step was not what moved it
    steps = {("edge", 0, fraction) for fraction in (1 / 40, 1 / 80, 1 / 160)}
    ladders = settle(monkeypatch, Script(steps_failing=steps))
    assert ladders["edge"].rung == 1 and ladders["edge"].fraction == pytest.approx(1 / 40)
    assert [entry["step_fraction"] for entry in ladders["edge"].history[:3]] == [1 / 40, 1 / 80, 1 / 160]


def test_a_proof_that_does_not_hold_climbs_at_the_step_that_held(monkeypatch):
    # both fail at τ_loop/40: the step is the senior of the two, so it gives way first
    script = Script(steps_failing={("edge", 0, 1 / 40)}, proofs_failing={("edge-proof", 0)})
    ladders = settle(monkeypatch, script)
    assert ladders["edge"].rung == 1 and ladders["edge"].fraction == pytest.approx(1 / 80)
    assert "step does not hold" in ladders["edge"].history[0]["outcome"]
    assert "tolerance proof does not hold" in ladders["edge"].history[1]["outcome"]


def test_a_halved_step_takes_the_proofs_runs_as_its_own(monkeypatch):
    # the run at half the step was made on the setting's own time base, so it is never run again from scratch
    script = Script(steps_failing={("edge", 0, 1 / 40)})
    settle(monkeypatch, script)
    assert not any(job[0] == "edge" and job[2] == pytest.approx(1 / 80) for job in script.jobs)
    assert ("edge-step", "rise", 1 / 80, 0, 160, "voltage") in script.jobs


def test_a_spacing_that_does_not_hold_is_halved_at_the_same_step(monkeypatch):
    ladders = settle(monkeypatch, Script(spacings_failing={("edge", 0, 160)}))
    assert ladders["edge"].done and ladders["edge"].rung == 0
    assert ladders["edge"].points == 320 and ladders["edge"].fraction == pytest.approx(1 / 40)
    assert "spacing does not hold" in ladders["edge"].history[0]["outcome"]


def test_a_halved_spacing_takes_the_proofs_runs_as_its_own(monkeypatch):
    script = Script(spacings_failing={("edge", 0, 160)})
    settle(monkeypatch, script)
    assert not any(job[0] == "edge" and job[4] == 320 for job in script.jobs)
    assert ("edge-spacing", "rise", 1 / 40, 0, 320, "voltage") in script.jobs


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


def test_every_proof_of_a_setting_runs_in_one_batch(monkeypatch):
    # the tolerance proof runs beside the step and spacing proofs even where the step does not hold
    script = Script(steps_failing={("edge", 0, 1 / 40)})
    ladders = settle(monkeypatch, script)
    first = [job[:3] for job in script.jobs if job[0].startswith("edge-") and job[2] == 1 / 40]
    assert first == [(kind, edge, 1 / 40) for edge in characterise.EDGES
                     for kind in ("edge-step", "edge-spacing", "edge-proof")]
    assert ladders["edge"].rung == 0 and ladders["edge"].fraction == pytest.approx(1 / 80)


def test_the_slave_has_no_spacing_proof(monkeypatch):
    script = Script()
    settle(monkeypatch, script)
    assert not any(job[0] in ("slave-step", "slave-spacing") for job in script.jobs)
    assert all(len(job) == 4 for job in script.jobs if job[0].startswith("slave"))
    assert ("slave", "rise", 1 / 80, 0) in script.jobs


def test_a_fit_that_fails_at_the_last_halving_gives_way_and_then_climbs_from_the_first_step(monkeypatch):
    # the step is halved once for the step proof, the fits at τ_loop/80 and τ_loop/160 then fail on either drive
    script = Script(steps_failing={("edge", 0, 1 / 40)}, failing={("edge", 0, 1 / 80), ("edge", 0, 1 / 160)})
    master = settle(monkeypatch, script)["edge"]
    assert [(entry["step_fraction"], entry["drive"]) for entry in master.history[:4]] == [
        (1 / 40, "voltage"), (1 / 80, "voltage"), (1 / 160, "voltage"), (1 / 160, "norton")]
    assert master.done and master.rung == 1 and master.fraction == pytest.approx(1 / 40) and master.drive == "norton"


def test_a_proof_whose_next_rung_can_not_run_is_not_made_and_the_loop_stops(monkeypatch):
    ladders = settle(monkeypatch, Script(proofs_unmade={("slave-proof", 0)}))
    assert ladders["slave"].failure is not None and "was not made" in ladders["slave"].failure
    assert ladders["slave"].rung == 0 and ladders["edge"].done


def test_past_the_top_rung_in_use_the_loop_fails_with_every_reason(monkeypatch):
    # each rung's fits fail at every step, so each rung is tried at three steps before the next
    failing = {("slave", rung) for rung in range(len(LADDER) - 1)}
    slave = settle(monkeypatch, Script(failing=failing))["slave"]
    assert slave.failure is not None and not slave.done
    steps = characterise.MAX_STEP_HALVINGS + 1
    assert slave.failure.count("only 3 clean points") == 2 * steps * (len(LADDER) - 1)
    assert [(entry["tolerance"], entry["step_fraction"]) for entry in slave.history] == [
        (rung.name, 1 / 40 / 2 ** halvings) for rung in LADDER[:-1] for halvings in range(steps)]


def test_the_proof_rung_is_never_a_setting_in_use(monkeypatch):
    script = Script(failing={("edge", rung) for rung in range(len(LADDER) - 1)})
    settle(monkeypatch, script)
    used = {job[3] for job in script.jobs if not job[0].endswith("-proof")}
    assert len(LADDER) - 1 not in used


def test_without_proofs_the_first_setting_that_runs_is_taken(monkeypatch):
    # the default rung fails at every step on both drives, and the fine rung is taken at its first step unproven
    script = Script(failing={("edge", 0)}, proofs_failing={("edge-proof", 1)})
    master = settle(monkeypatch, script, proofs=False)["edge"]
    assert master.done and master.rung == 1 and master.fraction == 1 / 40 and master.drive == "norton"
    assert [job[2:] for job in script.jobs if job[0] == "edge" and job[1] == "rise"] == [
        (1 / 40, 0, 160, "voltage"), (1 / 80, 0, 160, "voltage"), (1 / 160, 0, 160, "voltage"),
        (1 / 160, 0, 160, "norton"), (1 / 40, 1, 160, "norton")]
    assert not any(job[0] not in ("edge", "slave") for job in script.jobs)


# The drive

def test_a_run_that_could_not_be_made_on_voltage_sources_goes_on_norton_at_the_same_setting(monkeypatch):
    script = Script(unmade={("edge", 1, "voltage")})
    ladders = settle(monkeypatch, script, starts={"edge": characterise.Start(1, 1 / 80, 320)})
    master = ladders["edge"]
    assert master.done and master.drive == "norton"
    assert (master.rung, master.fraction, master.points) == (1, 1 / 80, 320)
    assert "timestep too small" in master.history[0]["outcome"] and master.history[0]["drive"] == "voltage"
    later = script.jobs[script.jobs.index(("edge", "rise", 1 / 80, 1, 320, "norton")):]
    assert all(job[-1] == "norton" for job in later if job[0].startswith("edge"))


def test_on_norton_a_run_that_could_not_be_made_climbs(monkeypatch):
    # a run that could not be made is no step's doing, so the step is not halved first
    script = Script(unmade={("edge", 0, "norton")})
    ladders = settle(monkeypatch, script, starts={"edge": characterise.Start(drive="norton")})
    assert ladders["edge"].done and ladders["edge"].rung == 1 and ladders["edge"].drive == "norton"
    assert [entry["step_fraction"] for entry in ladders["edge"].history] == [1 / 40, 1 / 40]
    assert not any(job[0] == "edge" and job[2] != 1 / 40 for job in script.jobs)


def test_the_slave_never_goes_to_norton(monkeypatch):
    script = Script(unmade={("slave", 0, None)})
    ladders = settle(monkeypatch, script)
    assert ladders["slave"].done and ladders["slave"].rung == 1 and ladders["slave"].drive is None
    assert all(len(job) == 4 for job in script.jobs if job[0].startswith("slave"))


def test_a_tolerance_proof_that_could_not_be_made_on_voltage_goes_on_norton(monkeypatch):
    ladders = settle(monkeypatch, Script(proofs_unmade={("edge-proof", 0, "voltage")}))
    assert ladders["edge"].done and ladders["edge"].rung == 0 and ladders["edge"].drive == "norton"


def test_a_tolerance_proof_that_could_not_be_made_on_norton_either_stops_the_loop(monkeypatch):
    ladders = settle(monkeypatch, Script(proofs_unmade={("edge-proof", 0)}))
    assert ladders["edge"].drive == "norton" and "was not made" in ladders["edge"].failure


# Giving way

HALVINGS, REFINEMENTS = characterise.MAX_STEP_HALVINGS, characterise.MAX_SPACING_HALVINGS


def test_on_voltage_a_setting_that_gives_way_goes_on_norton_at_the_same_setting():
    master = characterise.Ladder(fraction=1 / 80, halvings=1, points=320, refinements=1)
    master.give_way("nokit reason", keep_step=True)
    assert (master.drive, master.rung, master.fraction, master.points) == ("norton", 0, 1 / 80, 320)
    assert master.history == [{"step_fraction": 1 / 80, "tolerance": "default", "outcome": "nokit reason",
                               "edge_points": 320, "drive": "voltage"}]


@pytest.mark.parametrize("keep_step,fraction,points", [(True, 1 / 80, 320), (False, 1 / 40, 160)])
def test_on_norton_a_setting_that_gives_way_climbs(keep_step, fraction, points):
    master = characterise.Ladder(fraction=1 / 80, halvings=1, points=320, refinements=1, drive="norton")
    master.give_way("nokit reason", keep_step)
    assert (master.drive, master.rung, master.fraction, master.points) == ("norton", 1, fraction, points)


def test_the_slave_gives_way_by_climbing():
    slave = characterise.Ladder(points=None, drive=None)
    slave.give_way("nokit reason")
    assert slave.rung == 1 and slave.drive is None and "drive" not in slave.history[0]


@pytest.mark.parametrize("drive", ["voltage", "norton"])
def test_a_step_one_halving_short_of_its_limit_is_halved_on_its_own_drive(drive):
    master = characterise.Ladder(fraction=1 / 80, halvings=HALVINGS - 1, drive=drive)
    master.halve("nokit reason")
    assert (master.drive, master.rung, master.halvings, master.fraction) == (drive, 0, HALVINGS, 1 / 160)


@pytest.mark.parametrize("drive,after", [("voltage", ("norton", 0, 1 / 160)), ("norton", ("norton", 1, 1 / 40))])
def test_a_step_halved_as_far_as_it_goes_gives_way(drive, after):
    master = characterise.Ladder(fraction=1 / 160, halvings=HALVINGS, drive=drive)
    master.halve("nokit reason")
    assert (master.drive, master.rung, master.fraction) == after


@pytest.mark.parametrize("drive", ["voltage", "norton"])
def test_a_spacing_one_halving_short_of_its_limit_is_halved_on_its_own_drive(drive):
    master = characterise.Ladder(points=320, refinements=REFINEMENTS - 1, drive=drive)
    master.refine("nokit reason")
    assert (master.drive, master.rung, master.refinements, master.points) == (drive, 0, REFINEMENTS, 640)


@pytest.mark.parametrize("drive,after", [("voltage", ("norton", 0, 640)), ("norton", ("norton", 1, 160))])
def test_a_spacing_halved_as_far_as_it_goes_gives_way(drive, after):
    master = characterise.Ladder(points=640, refinements=REFINEMENTS, drive=drive)
    master.refine("nokit reason")
    assert (master.drive, master.rung, master.points) == after


def test_at_the_top_rung_the_step_is_halved_then_the_spacing_and_then_the_loop_fails():
    master = characterise.Ladder(rung=characterise.TOP_RUNG, drive="norton")
    settings = []
    for number in range(HALVINGS + REFINEMENTS + 1):
        master.climb(f"nokit reason {number}", keep_step=True)
        settings.append((master.rung, master.fraction, master.points, master.failure is None))
    top = characterise.TOP_RUNG
    assert settings == [(top, 1 / 80, 160, True), (top, 1 / 160, 160, True), (top, 1 / 160, 320, True),
                        (top, 1 / 160, 640, True), (top, 1 / 160, 640, False)]
    assert [entry["outcome"] for entry in master.history] == [
        "nokit reason 0; at the top rung the step is halved instead",
        "nokit reason 1; at the top rung the step is halved instead",
        "nokit reason 2; at the top rung the spacing is halved instead",
        "nokit reason 3; at the top rung the spacing is halved instead",
        "nokit reason 4"]
    assert all(f"nokit reason {number}" in master.failure for number in range(len(settings)))


def test_the_slave_at_the_top_rung_fails_once_its_step_is_halved_as_far_as_it_goes():
    slave = characterise.Ladder(rung=characterise.TOP_RUNG, fraction=1 / 160, halvings=HALVINGS, points=None,
                                drive=None)
    slave.climb("nokit reason")
    assert slave.failure is not None and slave.fraction == 1 / 160 and slave.points is None


def test_below_the_top_rung_a_climb_halves_nothing():
    master = characterise.Ladder(rung=characterise.TOP_RUNG - 1, drive="norton")
    master.climb("nokit reason", keep_step=True)
    assert (master.rung, master.fraction, master.points) == (characterise.TOP_RUNG, 1 / 40, 160)
    assert master.history[0]["outcome"] == "nokit reason"


def test_a_failed_fit_halves_the_step_before_it_gives_way(monkeypatch):
    master = settle(monkeypatch, Script(failing={("edge", 0, 1 / 40)}))["edge"]
    assert master.done and (master.rung, master.fraction, master.drive) == (0, 1 / 80, "voltage")
    assert "only 3 clean points" in master.history[0]["outcome"]


@pytest.mark.parametrize("unmade,unfitted", [("rise", "fall"), ("fall", "rise")])
def test_a_run_that_could_not_be_made_gives_way_unhalved_beside_a_failed_fit(monkeypatch, unmade, unfitted):
    script = Script(unmade={("edge", 0, "voltage", unmade)}, failing={("edge", 0, unfitted)})
    master = settle(monkeypatch, script)["edge"]
    assert [(entry["step_fraction"], entry["drive"]) for entry in master.history[:2]] == [
        (1 / 40, "voltage"), (1 / 40, "norton")]
    first = master.history[0]["outcome"]
    assert f"data {unmade}: SimError: timestep too small" in first and f"data {unfitted}: FitError" in first


# a uniform shift of every t_res by τ·ln 1.02 moves Tw by 2% and leaves every run within the agreement
TW_SHIFT = {(side, level): sweeps.TAU * math.log(TW_MOVE) for side in ("new", "old")
            for level in metastable.SWEEP_LEVELS}


@pytest.mark.parametrize("stepped,tolerance", [("rise", "fall"), ("fall", "rise")])
def test_the_reason_keeps_every_edges_words_when_their_actions_differ(monkeypatch, stepped, tolerance):
    moved = {("edge", stepped, 1 / 40, 0, 160): TW_SHIFT, ("edge-proof", tolerance, 1 / 40, 0, 160): TW_SHIFT}
    master = settle(monkeypatch, Script(moved=moved))["edge"]
    first = master.history[0]["outcome"]
    assert f"data {stepped}: the step does not hold" in first
    assert f"data {tolerance}: the tolerance proof does not hold" in first
    # the step is the senior of the two, so it is halved on voltage sources
    assert master.done and (master.rung, master.fraction, master.drive) == (0, 1 / 80, "voltage")


def test_a_slave_fit_its_proof_leaves_short_names_its_end_in_volts(monkeypatch):
    deep = {("old", level): 0.05 * sweeps.TAU for level in metastable.SLAVE_LEVELS if level <= 1e-8}
    slave = settle(monkeypatch, Script(moved={("slave-proof", "rise", 1 / 40, 0): deep}))["slave"]
    first = slave.history[0]["outcome"]
    assert "old side ends above 1e-08 V, where the run at next rung lies 0.05·τ off, 3 points left" in first
    assert slave.done and slave.rung == 1


def test_a_proofs_runs_are_fitted_before_they_are_taken_as_a_settings_own():
    ladder = characterise.Ladder(fraction=1 / 80, rung=1, points=320, drive="norton")
    fitted = sweeps.edge_result()
    unfitted = dataclasses.replace(fitted, fit=None)
    # five offsets a side leave the fit one point short
    short = dataclasses.replace(fitted, fit=None, sweep=fitted.sweep[:10])
    found = {"rise": unfitted, "fall": short, "nokit_edge": characterise.Failed("FitError: only 3 clean points")}
    results = {}
    characterise._seed(results, found, "edge", 1 / 160, ladder)
    assert list(results) == [("edge", "rise", 1 / 160, 1, 320, "norton")]
    taken = results[("edge", "rise", 1 / 160, 1, 320, "norton")]
    assert taken.fit.tau == pytest.approx(fitted.fit.tau, rel=1e-9) and taken.sweep == fitted.sweep


# The fit's end

DEEP = [level for level in metastable.SWEEP_LEVELS if level <= 1e-18]


def test_a_proven_setting_is_fitted_down_to_where_its_proofs_agree(monkeypatch):
    # the next rung's two deepest old runs lie 0.05·τ late, so the fit ends above them on that side alone
    moved = {("edge-proof", "rise", 1 / 40, 0, 160): {("old", level): 0.05 * sweeps.TAU for level in DEEP}}
    found = settled(monkeypatch, Script(moved=moved))
    cut = found.ladders["edge"].cuts["rise"]
    assert found.ladders["edge"].done
    assert min(cut.kept["old"]) == pytest.approx(3.16e-18, rel=1e-2) and min(cut.kept["new"]) < 1e-18
    assert cut.dropped["old"]["by"] == "next rung" and cut.dropped["old"]["change_tau"] == pytest.approx(0.05)
    main = found.results[("edge", "rise", 1 / 40, 0, 160, "voltage")]
    assert min(main.fit.old.deltas) == pytest.approx(3.16e-18, rel=1e-2)
    assert characterise.cut_row(cut)["old"]["kept"] == len(cut.kept["old"])


def test_a_fit_its_proofs_leave_short_gives_way_as_the_proof_that_ended_it(monkeypatch):
    # the run at half the spacing parts from 1e-13 s down on the new side, which leaves two points to fit
    parted = {("new", level): 0.05 * sweeps.TAU for level in metastable.SWEEP_LEVELS if level <= 1e-13}
    ladders = settle(monkeypatch, Script(moved={("edge-spacing", "rise", 1 / 40, 0, 160): parted}))
    assert ladders["edge"].done and ladders["edge"].points == 320 and ladders["edge"].rung == 0
    assert "the fit's end" in ladders["edge"].history[0]["outcome"]
    assert "half the spacing" in ladders["edge"].history[0]["outcome"]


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
    return loose, metastable.judge_edge(loose, metastable.prove_edge(bench, loose)), loop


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
    Start = characterise.Start
    table = {"tt_025C_1v80": {"master": "fine", "slave": "finer"}, "ss_n40C_1v76": {"master": "fine"}}
    assert characterise.starting_rungs("tt_025C_1v80", table) == {"edge": Start(1), "slave": Start(2)}
    assert characterise.starting_rungs("ss_n40C_1v76", table) == {"edge": Start(1), "slave": Start(0)}
    assert characterise.starting_rungs("ff_n40C_1v95", table) == {"edge": Start(), "slave": Start()}


def test_a_corner_starts_at_its_step_spacing_and_drive():
    table = {"ss_n40C_1v10": {"master": "finer", "master_step": 80, "master_points": 320, "master_drive": "norton",
                              "slave_step": 160}}
    starts = characterise.starting_rungs("ss_n40C_1v10", table)
    assert starts["edge"] == characterise.Start(2, 1 / 80, 320, "norton")
    assert starts["slave"] == characterise.Start(0, 1 / 160)


STEP, POINTS, DRIVE, UNKNOWN = "halved a whole number", "doubled a whole number", "drive is not one of", "does not know"


@pytest.mark.parametrize("key,value,message", [
    ("master_step", 80, None), ("master_step", 40, None), ("slave_step", 160, None),
    ("master_step", 60, STEP), ("master_step", 120, STEP), ("master_step", 20, STEP), ("slave_step", 0, STEP),
    ("master_step", True, STEP), ("master_step", 80.0, STEP), ("slave_step", "80", STEP),
    ("master_points", 320, None), ("master_points", 200, POINTS), ("master_points", 80, POINTS),
    ("master_points", True, POINTS),
    ("master_drive", "norton", None), ("master_drive", "voltage", None), ("master_drive", "nokit", DRIVE),
    ("slave_drive", "norton", UNKNOWN), ("slave_points", 320, UNKNOWN), ("master_tolerance", "fine", UNKNOWN),
])
def test_a_start_off_the_ladder_or_under_an_unknown_key_fails(key, value, message):
    table = {"ss_n40C_1v10": {key: value}}
    if message is None:
        characterise.starting_rungs("ss_n40C_1v10", table)
        return
    with pytest.raises(characterise.CharacteriseError, match=f"ss_n40C_1v10.*{message}"):
        characterise.starting_rungs("ss_n40C_1v10", table)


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
    assert ("edge-proof", "rise", 1 / 40, 1, 160, "voltage") in script.jobs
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


@pytest.mark.parametrize("drive", ["voltage", "norton"])
def test_runs_that_measure_a_sidecar_again_start_at_its_settings(drive):
    starts = characterise.written_starts(written(drive=drive))
    assert starts["edge"] == characterise.Start(1, pytest.approx(1 / 80), 320, drive)
    assert starts["slave"].rung == 0 and starts["slave"].fraction == pytest.approx(1 / 40)


@pytest.mark.parametrize("master,slave", [("proof", "default"), ("default", "nokit_rung")])
def test_a_sidecar_naming_a_rung_out_of_use_is_refused(master, slave):
    with pytest.raises(characterise.CharacteriseError, match="not a rung in use"):
        characterise.written_starts(written(master, slave))


@pytest.mark.parametrize("drive", ["nokit", ""])
def test_a_sidecar_naming_another_drive_is_refused(drive):
    with pytest.raises(characterise.CharacteriseError, match="drive"):
        characterise.written_starts(written(drive=drive))


def test_a_loop_starts_at_the_step_and_spacing_it_is_given(monkeypatch):
    script = Script()
    starts = {"edge": characterise.Start(1, 1 / 80, 320), "slave": characterise.Start(0, 1 / 40)}
    ladders = settle(monkeypatch, script, proofs=False, starts=starts)
    assert ("edge", "rise", 1 / 80, 1, 320, "voltage") in script.jobs and ladders["edge"].done


def test_a_loop_started_on_norton_runs_every_master_job_on_it(monkeypatch):
    script = Script()
    ladders = settle(monkeypatch, script, starts={"edge": characterise.Start(drive="norton")})
    assert ladders["edge"].done and ladders["edge"].drive == "norton"
    assert all(job[-1] == "norton" for job in script.jobs if job[0].startswith("edge"))


# Agreement of a fit's runs with its proofs'

FITTED = metastable.SWEEP_LEVELS[2:]
AGREE = metastable.FIT_AGREEMENT


def line(moved=None, missing=()):
    """Decided runs at every fitted offset of both sides, each (side, offset) of moved later by its own time."""
    moved = moved or {}
    return metastable.Runs(S0, T_NOM, {(side, level): SkewRun(S0, side, 0.0, TAU * math.log(1e-11 / level)
                                                              + moved.get((side, level), 0.0), None)
                                       for side in ("new", "old") for level in FITTED if (side, level) not in missing})


def agreed(proofs):
    return metastable.agreement(line(), {"new": list(FITTED), "old": list(FITTED)}, proofs, TAU)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_deep_run_just_past_the_agreement_ends_its_side_above_it(sign):
    cut = agreed({"next rung": line({("old", FITTED[9]): sign * (AGREE + 1e-4) * TAU})})
    assert cut.kept["old"] == list(FITTED[:9]) and cut.kept["new"] == list(FITTED)
    assert cut.dropped["old"] == {"offset": FITTED[9], "by": "next rung", "change_tau": pytest.approx(AGREE + 1e-4)}
    assert cut.dropped["new"] is None and cut.cut


@pytest.mark.parametrize("sign", [1, -1])
def test_a_deep_run_just_inside_the_agreement_stays(sign):
    cut = agreed({"next rung": line({("old", FITTED[9]): sign * (AGREE - 1e-4) * TAU})})
    assert cut.kept == {"new": list(FITTED), "old": list(FITTED)} and not cut.cut
    assert cut.first_by() is None


def test_a_proof_with_no_run_at_an_offset_ends_the_side_there():
    cut = agreed({"half the step": line(missing={("new", FITTED[5])})})
    assert cut.kept["new"] == list(FITTED[:5])
    assert cut.dropped["new"] == {"offset": FITTED[5], "by": "half the step", "change_tau": None}


@pytest.mark.parametrize("order", [1, -1])
def test_of_two_proofs_that_part_the_shallower_ends_the_side(order):
    proofs = {"half the step": line({("new", FITTED[6]): 0.05 * TAU}),
              "next rung": line({("new", FITTED[4]): 0.05 * TAU})}
    cut = agreed(dict(list(proofs.items())[::order]))
    assert cut.kept["new"] == list(FITTED[:4]) and cut.dropped["new"]["by"] == "next rung"


@pytest.mark.parametrize("order", [1, -1])
def test_the_proof_that_ended_the_shorter_side_is_named(order):
    proofs = {"half the step": line({("new", FITTED[4]): 0.05 * TAU}),
              "next rung": line({("old", FITTED[6]): 0.05 * TAU})}
    assert agreed(dict(list(proofs.items())[::order])).first_by() == "half the step"
    proofs = {"half the step": line({("new", FITTED[6]): 0.05 * TAU}),
              "next rung": line({("old", FITTED[4]): 0.05 * TAU})}
    assert agreed(dict(list(proofs.items())[::order])).first_by() == "next rung"


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_kept_change_is_taken_over_proofs_and_offsets_in_either_order(order):
    proofs = {"half the step": line({("new", FITTED[3]): 0.01 * TAU, ("new", FITTED[8]): -0.02 * TAU}),
              "next rung": line({("new", FITTED[5]): 0.015 * TAU, ("old", FITTED[2]): 0.05 * TAU})}
    cut = agreed(dict(list(proofs.items())[::order]))
    assert cut.worst["new"] == pytest.approx(0.02) and cut.worst["old"] == 0.0
    assert characterise.cut_row(cut)["new"]["worst_kept_tau"] == pytest.approx(0.02)


def test_where_both_sides_are_cut_as_far_the_new_sides_proof_is_named():
    proofs = {"next rung": line({("new", FITTED[4]): 0.05 * TAU}),
              "half the step": line({("old", FITTED[4]): 0.05 * TAU})}
    assert agreed(proofs).first_by() == "next rung"


def test_an_edge_is_fitted_again_over_exactly_the_offsets_kept():
    result = sweeps.edge_result()
    kept = {"new": list(metastable.SWEEP_LEVELS[3:10]), "old": list(metastable.SWEEP_LEVELS[2:8])}
    again = metastable.edge_over(result, kept)
    assert metastable.fitted_levels(again.fit, metastable.SWEEP_LEVELS) == kept
    assert again.fit.tau == pytest.approx(sweeps.TAU, rel=1e-6) and again.sweep == result.sweep


def test_an_edge_with_no_decided_run_at_an_offset_kept_can_not_be_fitted_over_it():
    result = sweeps.edge_result(missing={("old", metastable.SWEEP_LEVELS[-1])})
    kept = {"new": list(metastable.SWEEP_LEVELS[2:]), "old": list(metastable.SWEEP_LEVELS[2:])}
    with pytest.raises(metastable.fit.FitError, match="no decided run"):
        metastable.edge_over(result, kept)


# The agreement's reference

REFERENCE = metastable.AGREEMENT_REFERENCE


@pytest.mark.parametrize("late", [0.04, -0.04])
def test_a_proof_moved_alike_at_every_offset_keeps_every_point(late):
    everywhere = {(side, level): late * TAU for side in ("new", "old") for level in FITTED}
    cut = agreed({"next rung": line(everywhere)})
    assert cut.kept == {"new": list(FITTED), "old": list(FITTED)} and not cut.cut
    assert cut.worst["new"] == pytest.approx(0.0, abs=1e-9) and cut.worst["old"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("side", ["new", "old"])
@pytest.mark.parametrize("late,kept", [(AGREE + 1e-4, REFERENCE), (AGREE - 1e-4, len(FITTED))])
def test_runs_below_the_reference_that_moved_against_it_end_the_side(side, late, kept):
    deep = {(side, level): late * TAU for level in FITTED[REFERENCE:]}
    cut = agreed({"half the step": line(deep)})
    assert cut.kept[side] == list(FITTED[:kept])
    if kept == REFERENCE:
        assert cut.dropped[side] == {"offset": FITTED[REFERENCE], "by": "half the step",
                                     "change_tau": pytest.approx(late)}
    else:
        assert cut.dropped[side] is None and cut.worst[side] == pytest.approx(late)


@pytest.mark.parametrize("glitch", range(REFERENCE))
def test_one_glitch_among_the_shallow_runs_does_not_set_the_reference(glitch):
    # the proof lies 0.04·τ late throughout, and one shallow run a further 0.05·τ
    late = {("new", level): 0.04 * TAU for level in FITTED}
    late[("new", FITTED[glitch])] += 0.05 * TAU
    cut = agreed({"next rung": line(late)})
    assert cut.kept["new"] == list(FITTED[:glitch]) and cut.kept["old"] == list(FITTED)
    assert cut.dropped["new"]["change_tau"] == pytest.approx(0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_each_proof_is_taken_against_its_own_reference(order):
    # one proof late throughout, the other on time above FITTED[5] and just past the agreement from there
    proofs = {"half the step": line({("new", level): 0.04 * TAU for level in FITTED}),
              "next rung": line({("new", level): (AGREE + 1e-4) * TAU for level in FITTED[5:]})}
    cut = agreed(dict(list(proofs.items())[::order]))
    assert cut.kept["new"] == list(FITTED[:5]) and cut.dropped["new"]["by"] == "next rung"


# A tolerance proof's tie

def tight_for(loose, offsets, pair):
    """The tighter runs of judge_edge, made at exactly the given offsets and the new side's tie pair."""
    runs = metastable.runs_of(loose, metastable.SWEEP_LEVELS)
    wanted = {(side, offset) for side in ("new", "old") for offset in offsets[side]}
    wanted |= {("new", metastable.nominal_offset(delta, metastable.SWEEP_LEVELS)) for delta in pair}
    made = metastable.Runs(runs.s0, runs.t_nom, {key: run for key, run in runs.runs.items() if key in wanted})
    return metastable.Tight(loose.edge, "default", "fine", runs.s0, made)


def test_the_proof_takes_its_tie_from_the_fit_its_runs_were_made_for():
    uncut = sweeps.edge_result()
    kept = {side: list(metastable.SWEEP_LEVELS[2:12]) for side in ("new", "old")}
    cut = metastable.edge_over(uncut, kept)
    # the cut fit's own tie moved to offsets the tighter runs were never made at
    shallow = (metastable.SWEEP_LEVELS[0], metastable.SWEEP_LEVELS[1])
    moved = dataclasses.replace(cut, fit=dataclasses.replace(cut.fit, tie_pair=shallow,
                                                             offset_delta=math.sqrt(shallow[0] * shallow[1])))
    tight = tight_for(uncut, metastable.fitted_levels(uncut.fit, metastable.SWEEP_LEVELS), uncut.fit.tie_pair)
    assert "did not decide for it" in metastable.judge_edge(moved, tight).failure
    proven = metastable.judge_edge(moved, tight, uncut.fit)
    assert proven.failure is None and proven.holds
    assert proven.tau_change == pytest.approx(0.0, abs=1e-9) and proven.tw_change == pytest.approx(0.0, abs=1e-9)
    # and the other way about: a tie taken from a fit whose pair was never run can't be proven
    failed = metastable.judge_edge(cut, tight, moved.fit)
    assert not failed.holds and f"{shallow[0]!r} s on the new side did not decide" in failed.failure


def judged(tight_pair):
    """A setting's verdict where its fit's tie was taken at the two shallowest offsets, whose proofs agree with it
    and whose tighter runs were made at its fit offsets and at tight_pair."""
    main = sweeps.edge_result()
    shallow = metastable.SWEEP_LEVELS[:2]
    made_for = dataclasses.replace(main, fit=dataclasses.replace(main.fit, tie_pair=shallow,
                                                                 offset_delta=math.sqrt(shallow[0] * shallow[1])))
    keys = {"half the step": ("edge-step", "rise"), "half the spacing": ("edge-spacing", "rise"),
            "next rung": ("edge-proof", "rise")}
    results = {keys["half the step"]: sweeps.edge_result(timing=Timing(sweeps.TAU, 0.5, 0.5, 0.0005, 1 / 80)),
               keys["half the spacing"]: sweeps.edge_result(timing=Timing(sweeps.TAU, 0.5, 0.5, 0.0005, 1 / 40,
                                                                          edge_points=320)),
               keys["next rung"]: tight_for(main, metastable.fitted_levels(main.fit, metastable.SWEEP_LEVELS),
                                            tight_pair)}
    return characterise._judge("edge", "rise", characterise.Ladder(), results, keys, made_for)


def test_a_setting_is_proven_at_the_tie_its_tighter_runs_were_made_for():
    # the fit over the kept offsets takes its own tie among them, and the proof still looks for the one it was made for
    action, settled = judged(metastable.SWEEP_LEVELS[:2])
    assert action is None and settled[1][("edge-proof", "rise")].holds
    action, words = judged(())
    assert action == "climb" and "did not decide for it" in words


# A proof's runs left unfitted

def test_with_fit_fits_an_unfitted_result_or_gives_none():
    fitted = sweeps.edge_result()
    assert metastable.with_fit(fitted) is fitted
    again = metastable.with_fit(dataclasses.replace(fitted, fit=None))
    assert again.fit == fitted.fit and again.sweep == fitted.sweep
    # the fit starts at 1e-12 s, so five offsets a side leave it one point short and six give it four
    assert metastable.with_fit(dataclasses.replace(fitted, fit=None, sweep=fitted.sweep[:10])) is None
    assert metastable.with_fit(dataclasses.replace(fitted, fit=None, sweep=fitted.sweep[:12])).fit.new.points == 4


@pytest.mark.parametrize("proof", ["step_proof", "spacing_proof"])
def test_a_step_or_spacing_proof_runs_its_sweep_and_leaves_it_unfitted(monkeypatch, proof):
    loose, _, _ = loose_and_proof(monkeypatch, 0.0)
    made = getattr(metastable, proof)(SimpleNamespace(cell="nokit_cell"), loose)
    assert made.fit is None and len(made.sweep) == len(loose.sweep)
    assert made.balance.s0 == pytest.approx(loose.balance.s0, abs=1e-18)
    assert metastable.with_fit(made).fit.tau == pytest.approx(loose.fit.tau, rel=1e-6)
