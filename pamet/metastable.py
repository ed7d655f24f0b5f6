"""Balance point, nominal delay, skew sweep and fit for one data edge of one cell at one corner."""

from __future__ import annotations

import math
from dataclasses import dataclass

from pamet import fit
from pamet.bisect import MIN_BRACKET, Balance, Unresolved, balance
from pamet.measure import Bench, MeasureError, SkewRun, Timing, skew_run, slave_run
from pamet.stimulus import edge_length

# half-decade offsets from the balance point, 10 ps down to 0.32 as
SWEEP_EXPONENTS = tuple(k / 2 for k in range(22, 38))

# The slave closes a high phase after the master, which has grown the skew's imbalance by exp(H/τ) by then,
# so its offsets are the decades 10 ps to 1 as scaled down by that factor, and none may fall below ten
# bisection brackets.
HIGH_PHASE_TAUS = 3
SLAVE_EXPONENTS = tuple(range(11, 19))
SLAVE_FLOOR = 10 * MIN_BRACKET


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


def bracket(bench: Bench, timing: Timing) -> tuple[float, float]:
    """Skews well clear of the balance point: data after the edge keeps the old value, data before takes the new."""
    reach = (edge_length(bench.conventions, timing.clock_slew_ns) + edge_length(bench.conventions, timing.data_slew_ns)) / 2
    reach += 10 * timing.tau_loop
    return -reach, reach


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


def nominal(bench: Bench, timing: Timing, edge: str, s0: float) -> tuple[float, list[SkewRun]]:
    """t_nom, taken at the skews s0 + 10·τ_loop·2^k."""
    def delay_at(offset: float) -> SkewRun:
        return skew_run(bench, timing, edge, s0 + offset, lead=lead_for(bench, timing, s0 + offset))

    value, _, runs = settled_delay(delay_at, 10 * timing.tau_loop, f"{bench.cell} {edge}", timing.tau_loop)
    return value, runs


def lead_for(bench: Bench, timing: Timing, skew: float) -> float | None:
    """A longer lead for skews that would otherwise move data into the preset edge."""
    clock_edge = edge_length(bench.conventions, timing.clock_slew_ns)
    data_edge = edge_length(bench.conventions, timing.data_slew_ns)
    standard = clock_edge + data_edge + 15 * timing.tau_loop
    needed = skew + data_edge + 15 * timing.tau_loop
    return None if needed <= standard else needed


def characterise_edge(bench: Bench, timing: Timing, edge: str) -> EdgeResult:
    s_old, s_new = bracket(bench, timing)
    found = balance(lambda skew: skew_run(bench, timing, edge, skew), s_old, s_new, tau=timing.tau_loop)
    t_nom, nominal_runs = nominal(bench, timing, edge, found.s0)

    sweep, new, old, unresolved = _sweep(lambda skew: skew_run(bench, timing, edge, skew), found,
                                         [10 ** -exponent for exponent in SWEEP_EXPONENTS], f"{bench.cell} {edge}")
    if any(run.t_cq is None for run in new):
        raise MeasureError(f"{bench.cell} {edge}: a decided sweep run has no resolution time")
    result = fit.fit_edge([run.skew - found.s0 for run in new], [run.t_cq for run in new], [run.t_res for run in new],
                          [found.s0 - run.skew for run in old], [run.t_res for run in old], t_nom)

    deepest = deepest_old(old, found.s0)
    return EdgeResult(edge, timing, found, tuple(nominal_runs), t_nom, tuple(sweep), result, tuple(unresolved),
                      deepest.q_excursion, found.s0 - deepest.skew)


def _sweep(run, found: Balance, offsets: list[float], where: str):
    """Runs at each offset either side of s0: gives them all, the new and the old side's, and the unresolved skews."""
    sweep = []
    unresolved = [skew for skew, decision in found.runs if decision == "unresolved"]
    for delta in offsets:
        for skew, side in ((found.s0 + delta, "new"), (found.s0 - delta, "old")):
            result = run(skew)
            if result.decision == "unresolved":
                unresolved.append(skew)
            elif result.decision != side:
                raise Unresolved(f"{where}: skew {skew!r} s gave {result.decision} on the {side} side of s0", [skew])
            sweep.append(result)
    new = [item for item in sweep if item.skew > found.s0 and item.decision == "new"]
    old = [item for item in sweep if item.skew < found.s0 and item.decision == "old"]
    if any(item.t_res is None for item in new + old):
        raise MeasureError(f"{where}: a decided sweep run has no resolution time")
    return sweep, new, old, unresolved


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
    high_phase: float
    balance: Balance
    sweep: tuple[SkewRun, ...]
    fit: fit.LoopFit
    unresolved: tuple[float, ...]


def slave_offsets(bench: Bench, timing: Timing, high_phase: float) -> list[float]:
    """The slave's sweep offsets; a high phase that pushes the deepest below the floor is refused."""
    scale = math.exp(-high_phase / timing.tau_loop)
    offsets = [10.0 ** -exponent * scale for exponent in SLAVE_EXPONENTS]
    if offsets[-1] < SLAVE_FLOOR:
        raise MeasureError(f"{bench.cell} at {bench.corner.name}, slave loop: a high phase of {high_phase!r} s "
                           f"({high_phase / timing.tau_loop:.3g} master τ_loop) scales the deepest sweep offset to "
                           f"{offsets[-1]!r} s, below the floor of {SLAVE_FLOOR!r} s")
    return offsets


def characterise_slave(bench: Bench, timing: Timing, edge: str, slave_tau_loop: float,
                       high_phase: float | None = None) -> SlaveResult:
    """Balance point and sweep of the slave loop, with the master held metastable for a short high phase."""
    if high_phase is None:
        high_phase = HIGH_PHASE_TAUS * timing.tau_loop
    offsets = slave_offsets(bench, timing, high_phase)
    where = f"{bench.cell} at {bench.corner.name}, slave loop, data {edge}"

    def run(skew: float) -> SkewRun:
        return slave_run(bench, timing, edge, skew, high_phase, lead_for(bench, timing, skew))

    s_old, s_new = bracket(bench, timing)
    try:
        found = balance(run, s_old, s_new, tau=slave_tau_loop)
    except Unresolved as error:
        raise Unresolved(f"{where}: {error}", error.skews) from None

    sweep, new, old, unresolved = _sweep(run, found, offsets, where)
    try:
        fitted = fit.loop_fit([item.skew - found.s0 for item in new], [item.t_res for item in new],
                              [found.s0 - item.skew for item in old], [item.t_res for item in old])
    except fit.FitError as error:
        raise MeasureError(f"{where}: {error}") from None
    return SlaveResult(edge, timing, high_phase, found, tuple(sweep), fitted, tuple(unresolved))
