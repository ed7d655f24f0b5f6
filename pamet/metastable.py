"""Balance point, nominal delay, skew sweep and fit for one data edge of one cell at one corner."""

from __future__ import annotations

from dataclasses import dataclass

from pamet import fit
from pamet.bisect import Balance, Unresolved, balance
from pamet.measure import Bench, MeasureError, SkewRun, Timing, release_run, skew_run
from pamet.stimulus import edge_length

# half-decade offsets from the balance point, 10 ps down to 0.32 as
SWEEP_EXPONENTS = tuple(k / 2 for k in range(22, 38))

# The slave is let go from an imbalance (V) about its trip point. Its sweep takes the decades 1 mV to 0.1 nV,
# and the balance search closes to a thousandth of the deepest of them.
IMBALANCE_REACH = 0.05
SLAVE_EXPONENTS = tuple(range(3, 11))
SLAVE_BRACKET = 1e-13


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


def lead_if_needed(bench: Bench, timing: Timing, skew: float) -> float | None:
    """A longer lead only where the standard one would move data into the preset edge (very slow data edges)."""
    clock_edge = edge_length(bench.conventions, timing.clock_slew_ns)
    data_edge = edge_length(bench.conventions, timing.data_slew_ns)
    settle = 15 * timing.tau_loop
    # the standard timeline keeps data clear of the preset (skew_deck) up to this skew
    if skew <= 1.5 * clock_edge + 2 * settle - 10 * timing.tau_loop:
        return None
    return skew + data_edge + settle


def characterise_edge(bench: Bench, timing: Timing, edge: str) -> EdgeResult:
    s_old, s_new = bracket(bench, timing)
    def run(skew: float) -> SkewRun:
        return skew_run(bench, timing, edge, skew, lead=lead_if_needed(bench, timing, skew))

    found = balance(run, s_old, s_new, tau=timing.tau_loop)
    t_nom, nominal_runs = nominal(bench, timing, edge, found.s0)

    sweep, new, old, unresolved, floors = _sweep(run, found,
                                         [10 ** -exponent for exponent in SWEEP_EXPONENTS], f"{bench.cell} {edge}")
    if any(run.t_cq is None for run in new):
        raise MeasureError(f"{bench.cell} {edge}: a decided sweep run has no resolution time")
    result = fit.fit_edge([run.skew - found.s0 for run in new], [run.t_cq for run in new], [run.t_res for run in new],
                          [found.s0 - run.skew for run in old], [run.t_res for run in old], t_nom)

    deepest = deepest_old(old, found.s0)
    return EdgeResult(edge, timing, found, tuple(nominal_runs), t_nom, tuple(sweep), result, tuple(unresolved),
                      deepest.q_excursion, found.s0 - deepest.skew, floors)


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
    sweep, new, old, unresolved, floors = _sweep(run, found, [10.0 ** -exponent for exponent in SLAVE_EXPONENTS],
                                                 where)
    try:
        fitted = fit.loop_fit([item.skew - found.s0 for item in new], [item.t_res for item in new],
                              [found.s0 - item.skew for item in old], [item.t_res for item in old])
    except fit.FitError as error:
        raise MeasureError(f"{where}: {error}") from None
    return SlaveResult(edge, timing, found, tuple(sweep), fitted, tuple(unresolved), floors)
