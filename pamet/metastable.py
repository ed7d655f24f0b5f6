"""Balance point, nominal delay, skew sweep and fit for one data edge of one cell at one corner."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from functools import cache

import numpy as np

from pamet import fit
from pamet.bisect import Balance, Unresolved, balance, widen
from pamet.measure import LADDER, Bench, MeasureError, SkewRun, Timing, release_run, skew_run
from pamet.stimulus import StimulusError, TimeBase, edge_length, same_time_base, time_base

# half-decade offsets from the balance point, 10 ps down to 0.32 as
SWEEP_EXPONENTS = tuple(k / 2 for k in range(22, 38))
SWEEP_LEVELS = tuple(10 ** -exponent for exponent in SWEEP_EXPONENTS)

# The slave is let go from an imbalance (V) about its trip point. Its sweep takes the decades 1 mV to 0.1 nV,
# and the balance search closes to a thousandth of the deepest of them.
IMBALANCE_REACH = 0.05
SLAVE_EXPONENTS = tuple(range(3, 11))
SLAVE_LEVELS = tuple(10.0 ** -exponent for exponent in SLAVE_EXPONENTS)
SLAVE_BRACKET = 1e-13

# A proof at the next tighter tolerance searches its own balance from the looser one's, ± this, widened by doublings.
PROOF_BRACKET = 1e-12
PROOF_IMBALANCE = 1e-6
# A setting holds against half its step, or against the next tighter tolerance on the same offsets, when τ moves
# 0.15% at most and each Tw 1%; in a tolerance proof each t_res is compared too, and the worst change reported.
PROOF_TAU = 0.0015
PROOF_TW = 0.01
# The fit ends at the deepest offset down to which each of its t_res agrees with the same offset's run in every proof
# (half the step, half the spacing, the next rung) within this fraction of τ. At the clean corners the worst change
# of one t_res between a setting and its proofs was 0.0003 to 0.021·τ at tt_025C_1v80, and the falling-data runs
# that scattered by 1 to 100 steps of τ_loop/80 at ss_n40C_1v10 and ss_n40C_1v20 moved by 0.0125 to 1.25·τ.
FIT_AGREEMENT = 0.03
AGREEMENT_REFERENCE = 3

# A search halves on plain inputs down to this bracket, then lays its time base over the bracket, both ramps and a
# margin of the larger of GRID_MARGIN and an eighth of the data edge on either side.
GRID_BRACKET = 1e-12
GRID_MARGIN = 2e-11


@dataclass(frozen=True)
class EdgeResult:
    edge: str
    timing: Timing
    balance: Balance
    nominal: tuple[SkewRun, ...]
    t_nom: float
    sweep: tuple[SkewRun, ...]
    fit: fit.EdgeFit
    unresolved: tuple[float, ...]
    q_excursion: float
    q_excursion_delta: float
    floors: dict | None = None
    base: TimeBase | None = None
    first_runs: int = 0


def bracket(bench: Bench, timing: Timing) -> tuple[float, float]:
    """Skews well clear of the balance point: data after the edge keeps the old value, data before takes the new."""
    reach = (edge_length(bench.conventions, timing.clock_slew_ns) + edge_length(bench.conventions, timing.data_slew_ns)) / 2
    reach += 10 * timing.tau_loop
    return -reach, reach


def grid_for(bench: Bench, timing: Timing, low: float, high: float) -> TimeBase:
    """The time base of a search whose first stage left the balance between the skews low and high."""
    margin = max(GRID_MARGIN, edge_length(bench.conventions, timing.data_slew_ns) / 8)
    try:
        return time_base(bench.conventions, timing.clock_slew_ns, timing.data_slew_ns, (low - margin, high + margin),
                         timing.edge_points, lead_if_needed(bench, timing, high + margin))
    except StimulusError as error:
        raise MeasureError(f"{bench.cell} at {bench.corner.name}: {error}") from None


class DeckCheck:
    """Every deck of one search must put its input points at the times of the first one."""

    def __init__(self, where: str):
        self.where = where
        self.first: str | None = None

    def __call__(self, deck: str) -> None:
        if self.first is None:
            self.first = deck
            return
        try:
            same_time_base(self.first, deck)
        except StimulusError as error:
            raise MeasureError(f"{self.where}: {error}") from None


class GridRuns:
    """The runs of one search on its time base: each skew run once, each inside the skews the base covers, and each
    deck with its input points at the times of the first."""

    def __init__(self, bench: Bench, timing: Timing, edge: str, base: TimeBase):
        self.bench, self.timing, self.edge, self.base = bench, timing, edge, base
        self.check = DeckCheck(f"{bench.cell} {edge}")
        self.made: dict[float, SkewRun] = {}

    def __call__(self, skew: float) -> SkewRun:
        if skew not in self.made:
            if not self.base.covers(skew):
                raise MeasureError(f"{self.bench.cell} {self.edge}: skew {skew!r} s lies outside the time base's "
                                   f"{self.base.skews[0]!r} to {self.base.skews[1]!r} s")
            self.made[skew] = skew_run(self.bench, self.timing, self.edge, skew, lead=self.base.lead, base=self.base,
                                       check_deck=self.check)
        return self.made[skew]

    def reach(self, centre: float) -> float:
        """How far a bracket about centre may widen and stay on the time base."""
        return min(centre - self.base.skews[0], self.base.skews[1] - centre)


def settled_delay(delay_at, start: float, what: str, tau: float = 0.0) -> tuple[float, float, list[SkewRun]]:
    """Clock-to-output of a clean capture: the first of the offsets start·2^k that a further doubling moves by
    under 0.1% of itself, or of τ where that is longer (fit.nominal).

    Gives the delay, its offset and the runs made.
    """
    runs = []
    for k in range(fit.MAX_DOUBLINGS + 1):
        run = delay_at(start * 2 ** k)
        if run.decision != "new" or run.t_cq is None:
            raise MeasureError(f"{what}: a clean capture at offset {start * 2 ** k!r} s gave {run.decision}")
        runs.append(run)
        if len(runs) >= 2:
            try:
                index, value = fit.nominal([run.t_cq for run in runs], tau)
            except fit.FitError:
                continue
            return value, start * 2 ** index, runs
    raise MeasureError(f"{what}: clock-to-output did not settle within {fit.MAX_DOUBLINGS} doublings")


def nominal(bench: Bench, timing: Timing, edge: str, s0: float, base: TimeBase | None = None
            ) -> tuple[float, list[SkewRun]]:
    """t_nom, taken at the skews s0 + 10·τ_loop·2^k, with the clock on the search's time base where it has one."""
    def delay_at(offset: float) -> SkewRun:
        return skew_run(bench, timing, edge, s0 + offset, lead=lead_for(bench, timing, s0 + offset), base=base)

    value, _, runs = settled_delay(delay_at, 10 * timing.tau_loop, f"{bench.cell} {edge}", timing.tau_loop)
    return value, runs


def lead_for(bench: Bench, timing: Timing, skew: float) -> float | None:
    """A longer lead for skews that would otherwise move data into the preset edge."""
    clock_edge = edge_length(bench.conventions, timing.clock_slew_ns)
    data_edge = edge_length(bench.conventions, timing.data_slew_ns)
    standard = clock_edge + data_edge + 15 * timing.tau_loop
    needed = skew + data_edge + 15 * timing.tau_loop
    return None if needed <= standard else needed


def lead_if_needed(bench: Bench, timing: Timing, skew: float) -> float | None:
    """A longer lead only where the standard one would move data into the preset edge (very slow data edges)."""
    clock_edge = edge_length(bench.conventions, timing.clock_slew_ns)
    data_edge = edge_length(bench.conventions, timing.data_slew_ns)
    settle = 15 * timing.tau_loop
    # the standard timeline keeps data clear of the preset (skew_deck) up to this skew
    if skew <= 1.5 * clock_edge + 2 * settle - 10 * timing.tau_loop:
        return None
    return skew + data_edge + settle


def characterise_edge(bench: Bench, timing: Timing, edge: str, base: TimeBase | None = None,
                      centre: float | None = None, fitted: bool = True) -> EdgeResult:
    """Balance point, t_nom, sweep and fit of one data edge.

    Without a time base the search first halves on plain inputs down to GRID_BRACKET and lays its time base over
    that bracket. With one (a step or spacing proof on its setting's time base) it starts from centre ± PROOF_BRACKET.
    Without fitted the sweep is left unfitted (fit None): a proof's runs are judged over its setting's offsets.
    """
    first_runs = 0
    half = PROOF_BRACKET
    if base is None:
        def plain(skew: float) -> SkewRun:
            return skew_run(bench, timing, edge, skew, lead=lead_if_needed(bench, timing, skew))

        first = balance(plain, *bracket(bench, timing), min_bracket=GRID_BRACKET, tau=timing.tau_loop)
        low, high = sorted((first.s_old, first.s_new))
        base = grid_for(bench, timing, low, high)
        centre, half, first_runs = first.s0, (high - low) / 2, len(first.runs)
    elif centre is None:
        raise MeasureError(f"{bench.cell} {edge}: a search on a given time base needs its centre")

    run = GridRuns(bench, timing, edge, base)
    s_old, s_new = widen(run, centre, half, run.reach(centre))
    found = balance(run, s_old, s_new, tau=timing.tau_loop)
    t_nom, nominal_runs = nominal(bench, timing, edge, found.s0, base)

    sweep, new, old, unresolved, floors = _sweep(run, found,
                                         list(SWEEP_LEVELS), f"{bench.cell} {edge}")
    if any(run.t_cq is None for run in new):
        raise MeasureError(f"{bench.cell} {edge}: a decided sweep run has no resolution time")
    deepest = deepest_old(old, found.s0)
    if not fitted:
        return EdgeResult(edge, timing, found, tuple(nominal_runs), t_nom, tuple(sweep), None, tuple(unresolved),
                          deepest.q_excursion, found.s0 - deepest.skew, floors, base, first_runs)
    try:
        result = _fit_sweep(new, old, found.s0, t_nom)
    except fit.FitError as error:
        raise fit.FitError(f"{error} ({sweep_words(new, old, floors, found.s0, 's')})") from None

    return EdgeResult(edge, timing, found, tuple(nominal_runs), t_nom, tuple(sweep), result, tuple(unresolved),
                      deepest.q_excursion, found.s0 - deepest.skew, floors, base, first_runs)


def _fit_sweep(new: list[SkewRun], old: list[SkewRun], s0: float, t_nom: float) -> fit.EdgeFit:
    """The edge's fit from the runs that decided for each side of s0."""
    return fit.fit_edge([run.skew - s0 for run in new], [run.t_cq for run in new], [run.t_res for run in new],
                        [s0 - run.skew for run in old], [run.t_res for run in old], t_nom)


def step_proof(bench: Bench, loose: EdgeResult) -> EdgeResult:
    """The edge again at half its step, on its own time base."""
    timing = replace(loose.timing, step_fraction=loose.timing.step_fraction / 2)
    return characterise_edge(bench, timing, loose.edge, loose.base, loose.balance.s0, fitted=False)


def spacing_proof(bench: Bench, loose: EdgeResult) -> EdgeResult:
    """The edge again at half the spacing of both inputs, over the same windows and at the same step."""
    try:
        base = loose.base.refined()
    except StimulusError as error:
        raise MeasureError(f"{bench.cell} {loose.edge}: {error}") from None
    timing = replace(loose.timing, edge_points=base.edge_points)
    return characterise_edge(bench, timing, loose.edge, base, loose.balance.s0, fitted=False)


def _sweep(run, found: Balance, offsets: list[float], where: str):
    """Runs at each offset either side of s0, from the largest: gives them all, the new and the old side's, the
    unresolved skews and the offset on each side where numerical noise took over.

    A run deeper than the first that decides for the other side marks that side's noise floor, and the side
    goes no deeper. At the first offset the same decision means s0 itself is wrong, which is an error.
    """
    sweep = []
    unresolved = [skew for skew, decision in found.runs if decision == "unresolved"]
    floors: dict[str, float] = {}
    for number, delta in enumerate(offsets):
        for skew, side in ((found.s0 + delta, "new"), (found.s0 - delta, "old")):
            if side in floors:
                continue
            result = run(skew)
            if result.decision == "unresolved":
                unresolved.append(skew)
            elif result.decision != side:
                if number == 0:
                    raise Unresolved(f"{where}: {skew!r} gave {result.decision} on the {side} side of s0", [skew])
                floors[side] = delta
                continue
            sweep.append(result)
    new = [item for item in sweep if item.skew > found.s0 and item.decision == "new"]
    old = [item for item in sweep if item.skew < found.s0 and item.decision == "old"]
    if any(item.t_res is None for item in new + old):
        raise MeasureError(f"{where}: a decided sweep run has no resolution time")
    return sweep, new, old, unresolved, floors


def deepest_old(old: list[SkewRun], s0: float) -> SkewRun:
    """The run that kept the old value closest to s0, where the output drifts furthest while the loop hovers."""
    kept = [run for run in old if run.decision == "old" and run.skew < s0 and run.q_excursion is not None]
    if not kept:
        raise MeasureError("no sweep run kept the old value")
    return max(kept, key=lambda run: run.skew)


@dataclass(frozen=True)
class SlaveResult:
    edge: str
    timing: Timing
    balance: Balance
    sweep: tuple[SkewRun, ...]
    fit: fit.LoopFit
    unresolved: tuple[float, ...]
    floors: dict | None = None


def characterise_slave(bench: Bench, timing: Timing, edge: str, trip: float, complement: float,
                       reach: float = IMBALANCE_REACH) -> SlaveResult:
    """Balance point and sweep of the slave loop let go from an imbalance about its trip point.

    timing carries the slave's own τ_loop. The balance is searched between imbalances of ±reach (V), and the
    sweep takes the decades 1 mV to 0.1 nV either side of it.
    """
    where = f"{bench.cell} at {bench.corner.name}, slave loop, data {edge}"

    def run(imbalance: float) -> SkewRun:
        return release_run(bench, timing, edge, imbalance, trip, complement)

    try:
        found = balance(run, -reach, reach, min_bracket=SLAVE_BRACKET, tau=timing.tau_loop, unit="V")
    except Unresolved as error:
        raise Unresolved(f"{where}: {error}", error.skews) from None
    sweep, new, old, unresolved, floors = _sweep(run, found, list(SLAVE_LEVELS),
                                                 where)
    try:
        fitted = fit.loop_fit([item.skew - found.s0 for item in new], [item.t_res for item in new],
                              [found.s0 - item.skew for item in old], [item.t_res for item in old])
    except fit.FitError as error:
        raise MeasureError(f"{where}: {error} ({sweep_words(new, old, floors, found.s0, 'V')})") from None
    return SlaveResult(edge, timing, found, tuple(sweep), fitted, tuple(unresolved), floors)


def sweep_words(new, old, floors: dict, s0: float, unit: str) -> str:
    """Where a sweep that could not be fitted stopped: each side's deepest decided run and its floor."""
    words = []
    for side, runs in (("new", new), ("old", old)):
        deepest = min((abs(run.skew - s0) for run in runs), default=None)
        text = f"{side} side decided down to " + ("no offset" if deepest is None else f"{deepest:.2g} {unit}")
        if side in floors:
            text += f", floor at {floors[side]:.2g} {unit}"
        words.append(text)
    return "; ".join(words)


# Tolerance proofs

def nominal_offset(delta: float, levels: tuple[float, ...]) -> float:
    """The sweep's own offset that a fitted offset (a skew less s0, rounded in double precision) stands for."""
    return min(levels, key=lambda level: abs(math.log(level / delta)))


@dataclass(frozen=True)
class ProofPoint:
    side: str
    offset: float
    t_res: float
    t_res_tight: float


@dataclass(frozen=True)
class Proof:
    """One data edge's fit at its setting against the same offsets run at the next tighter tolerance."""

    edge: str
    tolerance: str
    tight: str
    s0: float
    s0_tight: float
    tau: float
    tau_tight: float
    tw: tuple[float, float, float] | None
    tw_tight: tuple[float, float, float] | None
    points: tuple[ProofPoint, ...]
    failure: str | None = None

    @property
    def tau_change(self) -> float:
        return abs(self.tau - self.tau_tight) / self.tau_tight

    @property
    def tw_change(self) -> float | None:
        """The largest change of Tw, Tw_new and Tw_old."""
        if self.tw is None:
            return None
        return max(abs(a - b) / b for a, b in zip(self.tw, self.tw_tight))

    @property
    def point_change(self) -> float:
        """The largest change of one t_res, in units of τ."""
        if not self.points:
            return math.nan
        return max(abs(point.t_res - point.t_res_tight) for point in self.points) / self.tau_tight

    @property
    def holds(self) -> bool:
        if self.failure is not None:
            return False
        tw = self.tw_change
        return self.tau_change <= PROOF_TAU and (tw is None or tw <= PROOF_TW)


def tighter(timing: Timing) -> Timing:
    rung = timing.rung + 1
    if rung >= len(LADDER):
        raise MeasureError(f"the {timing.tolerance.name} tolerance has no tighter setting to be proven against")
    return replace(timing, tolerance=LADDER[rung])


def _by_offset(runs, s0: float, levels: tuple[float, ...]) -> dict[tuple[str, float], SkewRun]:
    """Decided runs keyed by side and the sweep offset they were made at."""
    keyed = {}
    for run in runs:
        side = "new" if run.skew > s0 else "old"
        if run.decision == side and run.t_res is not None:
            keyed[(side, nominal_offset(abs(run.skew - s0), levels))] = run
    return keyed


def _fixed(runs: dict, s0: float, t_nom: float, fitted: fit.EdgeFit, new, old, pair) -> fit.FixedFit:
    """The fit over the given offsets, with the tie at the same share of its two runs' ln interval."""
    lead = [runs[("new", offset)].t_cq - runs[("new", offset)].t_res for offset in pair]
    part = fit.tie_share(fitted.tie_pair, fitted.offset_delta)
    shift = lead[0] + part * (lead[1] - lead[0])
    return fit.fixed_fit([abs(runs[("new", d)].skew - s0) for d in new], [runs[("new", d)].t_res for d in new],
                         [abs(runs[("old", d)].skew - s0) for d in old], [runs[("old", d)].t_res for d in old],
                         shift, t_nom, fitted.tau)


def _fitted_offsets(loose, levels: tuple[float, ...], where: str, unit: str, extra=()) -> tuple[dict, list, list]:
    """A looser setting's decided runs by side and sweep offset, and the offsets of its fit on each side (the new
    side's with extra ones added), each checked to have a decided run of its own."""
    before = _by_offset(loose.sweep, loose.balance.s0, levels)
    new = sorted({nominal_offset(delta, levels) for delta in (*loose.fit.new.deltas, *extra)}, reverse=True)
    old = sorted({nominal_offset(delta, levels) for delta in loose.fit.old.deltas}, reverse=True)
    for key in [("new", offset) for offset in new] + [("old", offset) for offset in old]:
        if key not in before:
            raise MeasureError(f"{where}: the fitted offset {key[1]!r} {unit} on the {key[0]} side has no decided run")
    return before, new, old


def _again(run, s0: float, new: list, old: list, clock_to_q: bool) -> dict:
    """Each offset run again about s0, from the largest; a side stops at its first run that decides otherwise (or
    gives no time), which the caller finds missing, and the other side still runs."""
    after = {}
    for side, offsets in (("new", new), ("old", old)):
        for offset in offsets:
            result = run(s0 + (offset if side == "new" else -offset))
            if result.decision != side or result.t_res is None or (clock_to_q and side == "new" and result.t_cq is None):
                break
            after[(side, offset)] = result
    return after


def _points(before: dict, after: dict, new: list, old: list) -> tuple[ProofPoint, ...]:
    return tuple(ProofPoint(side, offset, before[(side, offset)].t_res, after[(side, offset)].t_res)
                 for side, offsets in (("new", new), ("old", old)) for offset in offsets)


@dataclass(frozen=True)
class Runs:
    """Decided runs about a balance point, keyed by side and the sweep's own offset: a setting's, or a proof's."""

    s0: float
    t_nom: float
    runs: dict

    def has(self, side: str, offset: float) -> bool:
        return (side, offset) in self.runs

    def t_res(self, side: str, offset: float) -> float:
        return self.runs[(side, offset)].t_res


@dataclass(frozen=True)
class Tight:
    """A looser setting's fit offsets run again at the next tighter tolerance, about that setting's own balance."""

    edge: str
    tolerance: str
    tight: str
    s0: float
    runs: Runs


def runs_of(result, levels: tuple[float, ...]) -> Runs:
    """An edge's or the slave's decided sweep runs (t_nom is 0 for the slave, which has no output edge)."""
    return Runs(result.balance.s0, getattr(result, "t_nom", 0.0), _by_offset(result.sweep, result.balance.s0, levels))


def fitted_levels(fitted, levels: tuple[float, ...]) -> dict[str, list[float]]:
    """The sweep offsets of a fit on each side, from the largest."""
    return {side: sorted({nominal_offset(delta, levels) for delta in getattr(fitted, side).deltas}, reverse=True)
            for side in ("new", "old")}


@dataclass(frozen=True)
class Cut:
    """Where the fit ends on each side: the offsets kept, and the first offset of each side that a proof's run did
    not agree with, with that proof's name and how far its t_res lay off (in units of τ; None where its run did not
    decide for that side)."""

    kept: dict
    dropped: dict
    worst: dict | None = None

    @property
    def cut(self) -> bool:
        return any(self.dropped.values())

    def first_by(self) -> str | None:
        """The proof that ended the shorter side, or the new side's where both are cut as far."""
        ends = [(len(self.kept[side]), order, self.dropped[side]["by"])
                for order, side in enumerate(("new", "old")) if self.dropped[side]]
        return min(ends)[2] if ends else None


def agreement(own: Runs, fitted: dict[str, list[float]], proofs: dict[str, Runs], tau: float) -> Cut:
    """Each side's fit offsets, from the largest, down to the last one whose t_res agrees with every proof's run at
    that offset within FIT_AGREEMENT·τ; a proof with no decided run there disagrees.

    Each proof's t_res are taken less their difference from the setting's at the side's first three offsets (the
    median of the three, so one glitch there does not set it). A shift common to every offset moves Tw and not τ,
    and the proof's Tw bound judges it, so it does not end the fit; what ends it is a deeper run that moved against
    the shallow ones, where the runs are furthest from the floor."""
    kept, dropped, worst = {}, {}, {}
    for side, offsets in fitted.items():
        kept[side], dropped[side], worst[side] = [], None, 0.0
        common = {}
        for name, proof in proofs.items():
            shallow = [proof.t_res(side, offset) - own.t_res(side, offset) for offset in offsets
                       if proof.has(side, offset)][:AGREEMENT_REFERENCE]
            common[name] = float(np.median(shallow)) if shallow else 0.0
        for offset in offsets:
            changes = []
            for name, proof in proofs.items():
                if not proof.has(side, offset):
                    dropped[side] = {"offset": offset, "by": name, "change_tau": None}
                    break
                change = abs(proof.t_res(side, offset) - own.t_res(side, offset) - common[name]) / tau
                if not change <= FIT_AGREEMENT:
                    dropped[side] = {"offset": offset, "by": name, "change_tau": change}
                    break
                changes.append(change)
            if dropped[side]:
                break
            kept[side].append(offset)
            worst[side] = max([worst[side], *changes])
    return Cut(kept, dropped, worst)


def _deltas(runs: Runs, side: str, offsets) -> list[float]:
    return [abs(runs.runs[(side, offset)].skew - runs.s0) for offset in offsets]


def edge_over(result: EdgeResult, kept: dict[str, list[float]]) -> EdgeResult:
    """The edge fitted again over the given sweep offsets of each side, from its own runs."""
    runs = runs_of(result, SWEEP_LEVELS)
    new = sorted((run for (side, _), run in runs.runs.items() if side == "new"), key=lambda run: run.skew)
    old = sorted((run for (side, _), run in runs.runs.items() if side == "old"), key=lambda run: run.skew)
    missing = [(side, offset) for side in ("new", "old") for offset in kept[side] if not runs.has(side, offset)]
    if missing:
        raise fit.FitError(f"{result.edge}: no decided run at {missing[0][1]!r} s on the {missing[0][0]} side")
    fitted = fit.fit_edge_over([run.skew - runs.s0 for run in new], [run.t_cq for run in new],
                               [run.t_res for run in new], [runs.s0 - run.skew for run in old],
                               [run.t_res for run in old], result.t_nom, _deltas(runs, "new", kept["new"]),
                               _deltas(runs, "old", kept["old"]))
    return replace(result, fit=fitted)


def slave_over(result: SlaveResult, kept: dict[str, list[float]]) -> SlaveResult:
    """The slave fitted again over the given imbalances of each side, from its own runs."""
    runs = runs_of(result, SLAVE_LEVELS)
    new = [run for (side, _), run in runs.runs.items() if side == "new"]
    old = [run for (side, _), run in runs.runs.items() if side == "old"]
    missing = [(side, offset) for side in ("new", "old") for offset in kept[side] if not runs.has(side, offset)]
    if missing:
        raise fit.FitError(f"slave {result.edge}: no decided run at {missing[0][1]!r} V on the {missing[0][0]} side")
    fitted = fit.loop_fit_over([run.skew - runs.s0 for run in new], [run.t_res for run in new],
                               [runs.s0 - run.skew for run in old], [run.t_res for run in old],
                               _deltas(runs, "new", kept["new"]), _deltas(runs, "old", kept["old"]))
    return replace(result, fit=fitted)


def prove_edge(bench: Bench, loose: EdgeResult) -> Tight:
    """The edge's fit offsets, and the two runs of its tie, run again at the next tighter tolerance on the same time
    base about that setting's own balance point."""
    timing = tighter(loose.timing)
    fitted = loose.fit
    run = GridRuns(bench, timing, loose.edge, loose.base)
    where = f"{bench.cell} {loose.edge}"
    _, new, old = _fitted_offsets(loose, SWEEP_LEVELS, where, "s", fitted.tie_pair)

    s_old, s_new = widen(run, loose.balance.s0, PROOF_BRACKET, run.reach(loose.balance.s0))
    found = balance(run, s_old, s_new, tau=timing.tau_loop)
    t_nom, _ = nominal(bench, timing, loose.edge, found.s0, loose.base)
    after = _again(run, found.s0, new, old, True)
    return Tight(loose.edge, loose.timing.tolerance.name, timing.tolerance.name, loose.balance.s0,
                 Runs(found.s0, t_nom, after))


def judge_edge(loose: EdgeResult, tight: Tight, tie_from: fit.EdgeFit | None = None) -> Proof:
    """The tolerance proof over the offsets of the loose setting's fit as it stands (after its end is set): both fits
    over the same offsets, with the tie at the same share of its two runs' ln interval. tie_from gives the fit whose
    tie the proof's runs were made for (the fit before its end was set), where that differs."""
    fitted = loose.fit if tie_from is None else replace(loose.fit, tie_pair=tie_from.tie_pair,
                                                        offset_delta=tie_from.offset_delta)
    names = (tight.edge, tight.tolerance, tight.tight, loose.balance.s0)
    before = runs_of(loose, SWEEP_LEVELS)
    offsets = fitted_levels(fitted, SWEEP_LEVELS)
    pair = tuple(nominal_offset(delta, SWEEP_LEVELS) for delta in fitted.tie_pair)
    missing = [(side, offset) for side in ("new", "old") for offset in offsets[side] if not tight.runs.has(side, offset)]
    missing += [("new", offset) for offset in pair if not tight.runs.has("new", offset)]
    if missing:
        return Proof(*names, tight.runs.s0, fitted.tau, math.nan, None, None, (),
                     f"{tight.edge}: the run {missing[0][1]!r} s on the {missing[0][0]} side did not decide for it at "
                     f"the {tight.tight} tolerance")
    first = _fixed(before.runs, loose.balance.s0, loose.t_nom, fitted, offsets["new"], offsets["old"], pair)
    second = _fixed(tight.runs.runs, tight.runs.s0, tight.runs.t_nom, fitted, offsets["new"], offsets["old"], pair)
    return Proof(*names, tight.runs.s0, first.tau, second.tau, (first.tw, first.new.tw, first.old.tw),
                 (second.tw, second.new.tw, second.old.tw),
                 _points(before.runs, tight.runs.runs, offsets["new"], offsets["old"]))


def prove_slave(bench: Bench, loose: SlaveResult, trip: float, complement: float) -> Tight:
    """The slave's fit imbalances run again at the next tighter tolerance about that setting's own balance."""
    timing = tighter(loose.timing)

    @cache
    def run(imbalance: float) -> SkewRun:
        return release_run(bench, timing, loose.edge, imbalance, trip, complement)

    where = f"{bench.cell} slave {loose.edge}"
    _, new, old = _fitted_offsets(loose, SLAVE_LEVELS, where, "V")
    limit = min(trip, complement, bench.vdd - trip, bench.vdd - complement)
    s_old, s_new = widen(run, loose.balance.s0, PROOF_IMBALANCE, limit, "V")
    found = balance(run, s_old, s_new, min_bracket=SLAVE_BRACKET, tau=timing.tau_loop, unit="V")
    after = _again(run, found.s0, new, old, False)
    return Tight(loose.edge, loose.timing.tolerance.name, timing.tolerance.name, loose.balance.s0,
                 Runs(found.s0, 0.0, after))


def judge_slave(loose: SlaveResult, tight: Tight) -> Proof:
    """The slave's tolerance proof over the imbalances of its fit as it stands."""
    names = (tight.edge, tight.tolerance, tight.tight, loose.balance.s0)
    before = runs_of(loose, SLAVE_LEVELS)
    offsets = fitted_levels(loose.fit, SLAVE_LEVELS)
    missing = [(side, offset) for side in ("new", "old") for offset in offsets[side] if not tight.runs.has(side, offset)]
    if missing:
        return Proof(*names, tight.runs.s0, loose.fit.tau, math.nan, None, None, (),
                     f"slave {tight.edge}: the run {missing[0][1]!r} V on the {missing[0][0]} side did not decide for "
                     f"it at the {tight.tight} tolerance")

    def tau_of(runs: Runs) -> float:
        return fit.fixed_fit(_deltas(runs, "new", offsets["new"]), [runs.t_res("new", d) for d in offsets["new"]],
                             _deltas(runs, "old", offsets["old"]), [runs.t_res("old", d) for d in offsets["old"]],
                             0.0, 0.0, loose.fit.tau).tau

    return Proof(*names, tight.runs.s0, tau_of(before), tau_of(tight.runs), None, None,
                 _points(before.runs, tight.runs.runs, offsets["new"], offsets["old"]))


def side_floors(sweep, s0: float, fitted: dict[str, tuple[float, ...]], wrong_side: dict | None,
                levels: tuple[float, ...]) -> dict[str, dict]:
    """Each side's fit range and floor: the sweep offset just below the fit where its runs stop being clean (a
    run cut as noisy, one that stayed unresolved, or one that decided for the other side), or None where the
    sweep is clean to its end."""
    made = {("new" if run.skew > s0 else "old", nominal_offset(abs(run.skew - s0), levels))
            for run in sweep if run.skew != s0}
    rows = {}
    for side, deltas in fitted.items():
        deepest = nominal_offset(min(deltas), levels)
        below = [level for level in levels if level < deepest]
        floor = None
        if below and ((side, below[0]) in made or side in (wrong_side or {})):
            floor = below[0]
        rows[side] = {"fit_from": nominal_offset(max(deltas), levels), "fit_to": deepest, "floor": floor}
    return rows


def edge_floors(result: EdgeResult) -> dict[str, dict]:
    levels = SWEEP_LEVELS
    return side_floors(result.sweep, result.balance.s0, {"new": result.fit.new.deltas, "old": result.fit.old.deltas},
                       result.floors, levels)


def slave_floors(result: SlaveResult) -> dict[str, dict]:
    levels = SLAVE_LEVELS
    return side_floors(result.sweep, result.balance.s0, {"new": result.fit.new.deltas, "old": result.fit.old.deltas},
                       result.floors, levels)


def with_fit(result: EdgeResult) -> EdgeResult | None:
    """A proof's unfitted runs fitted as a setting's own, or None where they can't be."""
    if result.fit is not None:
        return result
    s0 = result.balance.s0
    new = [run for run in result.sweep if run.skew > s0 and run.decision == "new"]
    old = [run for run in result.sweep if run.skew < s0 and run.decision == "old"]
    try:
        fitted = _fit_sweep(new, old, s0, result.t_nom)
    except fit.FitError:
        return None
    return replace(result, fit=fitted)
