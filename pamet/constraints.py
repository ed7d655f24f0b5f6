"""Setup and hold of a flip-flop: the skew at which clock-to-output is pushed out by violation_delay_degrade_pct."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from pamet.bisect import Unresolved, root_bracket
from pamet.measure import Bench, MeasureError, SkewRun, Timing, hold_run, skew_run
from pamet.metastable import GRID_BRACKET, GRID_MARGIN, DeckCheck, bracket, lead_for, settled_delay
from pamet.stimulus import StimulusError, TimeBase, edge_length, time_base

RESOLUTION = 0.05e-12
STEP_FRACTION = 0.1
WINDOW_TARGETS = 4
MAX_WIDENINGS = 8

# the specification's bound on setup and hold against direct runs, between grid points as at them
BOUND_FRACTION = 0.05
BOUND_FLOOR = 2e-12


@dataclass(frozen=True)
class Constraint:
    kind: str
    edge: str
    clock_slew_ns: float
    data_slew_ns: float
    value: float
    t_nom: float
    runs: int
    max_step: float
    base: TimeBase | None = None
    first_runs: int = 0


def search(bench: Bench, timing: Timing, kind: str, edge: str, clock_slew_ns: float, data_slew_ns: float,
           degrade_pct: float, step_fraction: float = STEP_FRACTION, base: TimeBase | None = None,
           around: float | None = None) -> Constraint:
    """The constraint of one grid point, in two stages as the balance search: a root search on plain inputs down to
    GRID_BRACKET, then on a time base laid over that bracket, where t_nom is taken again and the search closes to
    RESOLUTION. With base (a step proof on the full step's time base) the second stage starts about around."""
    timing, what, (s_old, s_new), clean, run = _prepared(bench, timing, kind, edge, clock_slew_ns, data_slew_ns,
                                                         step_fraction)
    data_edge = edge_length(bench.conventions, data_slew_ns)

    # the searched offset is the skew for setup and the time after the edge for hold
    def skew_of(offset: float) -> float:
        return offset if kind == "setup" else -offset

    runs = [0]

    def judge(on: TimeBase | None, passing: float | None, target: float, check=None):
        made: dict[float, float | None] = {}

        def evaluate(offset: float) -> float | None:
            if offset in made:
                return made[offset]
            if on is not None and not on.covers(skew_of(offset)):
                raise MeasureError(f"{what}: offset {offset!r} s lies outside the time base")
            # a run still undecided when this shorter window ends is slower than the target, so it fails
            result = run(offset, None if offset == passing else WINDOW_TARGETS * target, on, check)
            runs[0] += 1
            made[offset] = None if result.decision != "new" or result.t_cq is None else result.t_cq - target
            return made[offset]
        return evaluate

    first_runs = 0
    if base is None:
        t_nom, passing, clean_runs = settled_delay(lambda offset: run(offset, None), s_new, what)
        runs[0] += len(clean_runs)
        ends = root_bracket(judge(None, passing, t_nom * (1 + degrade_pct / 100)), passing, s_old, GRID_BRACKET)
        first_runs = runs[0]
        low, high = sorted(skew_of(end) for end in ends)
        margin = max(GRID_MARGIN, data_edge / 8)
        try:
            lead = lead_for(bench, timing, high + margin) if kind == "setup" else lead_for(bench, timing, clean)
            base = time_base(bench.conventions, clock_slew_ns, data_slew_ns, (low - margin, high + margin),
                             timing.edge_points, lead)
        except StimulusError as error:
            raise MeasureError(f"{what}: {error}") from None
    elif around is None:
        raise MeasureError(f"{what}: a search on a given time base needs its start")
    else:
        # the passing end lies towards s_new for both kinds
        ends = (around + GRID_BRACKET, around - GRID_BRACKET)

    # the clean capture again with the clock on the time base, then the bracket's ends on it
    t_nom, passing, clean_runs = settled_delay(lambda offset: run(offset, None, base), s_new, what)
    runs[0] += len(clean_runs)
    evaluate = judge(base, None, t_nom * (1 + degrade_pct / 100), DeckCheck(what))
    start_pass, start_fail = _onto(evaluate, *ends, what)
    value = root_bracket(evaluate, start_pass, start_fail, RESOLUTION)[0]
    return Constraint(kind, edge, clock_slew_ns, data_slew_ns, value, t_nom, runs[0], timing.max_step, base,
                      first_runs)


def _prepared(bench: Bench, timing: Timing, kind: str, edge: str, clock_slew_ns: float, data_slew_ns: float,
              step_fraction: float):
    """A constraint's settings at one slew pair, its words, the balance bracket, the clean hold time (a whole bracket
    and a data edge after the clock edge) and its run at an offset, on plain inputs or on a time base."""
    if kind not in ("setup", "hold"):
        raise MeasureError(f"unknown constraint {kind}")
    timing = replace(timing, clock_slew_ns=clock_slew_ns, data_slew_ns=data_slew_ns, step_fraction=step_fraction)
    what = f"{bench.cell} {kind} {edge} at {clock_slew_ns}/{data_slew_ns} ns"
    ends = bracket(bench, timing)
    clean = 2 * ends[1] + edge_length(bench.conventions, data_slew_ns)

    def run(offset: float, window: float | None, on: TimeBase | None = None, check=None) -> SkewRun:
        if kind == "setup":
            lead = lead_for(bench, timing, offset) if on is None or not on.covers(offset) else on.lead
            return skew_run(bench, timing, edge, offset, lead=lead, window=window, purpose="setup", base=on,
                            check_deck=check)
        return hold_run(bench, timing, edge, offset, clean, lead=lead_for(bench, timing, clean), window=window,
                        base=on, check_deck=check)
    return timing, what, ends, clean, run


def _onto(evaluate, s_pass: float, s_fail: float, what: str) -> tuple[float, float]:
    """The first stage's ends run again on the time base, each moved out by doublings of the bracket while it
    gives the other verdict."""
    gap = max(abs(s_pass - s_fail), GRID_BRACKET)
    away = 1.0 if s_pass > s_fail else -1.0
    ends = []
    for end, sign, passes in ((s_pass, away, True), (s_fail, -away, False)):
        for doubling in range(MAX_WIDENINGS + 1):
            at = end + sign * gap * (2 ** doubling - 1)
            value = evaluate(at)
            if (value is not None and value <= 0) == passes:
                ends.append(at)
                break
        else:
            raise Unresolved(f"{what}: the first stage's {'passing' if passes else 'failing'} end does not hold on "
                             f"the time base within {MAX_WIDENINGS} doublings", [])
    return ends[0], ends[1]


def bound(direct: float) -> float:
    """The larger of 5% of the direct value and 2 ps, in seconds."""
    return max(BOUND_FLOOR, BOUND_FRACTION * abs(direct))


def bound_interval(table: float) -> tuple[float, float]:
    """The direct values that a table value holds against: those within 2 ps of it, and those of which it lies
    within 5%."""
    shares = sorted((table / (1 + BOUND_FRACTION), table / (1 - BOUND_FRACTION)))
    return min(table - BOUND_FLOOR, shares[0]), max(table + BOUND_FLOOR, shares[1])


def within_bound(bench: Bench, timing: Timing, kind: str, edge: str, clock_slew_ns: float, data_slew_ns: float,
                 degrade_pct: float, table: float) -> tuple[bool, str]:
    """Whether the direct constraint at one slew pair lies in the bound_interval of a table value, from a clean
    capture and one run at either end of the interval on plain inputs. The upper end must meet the pushed-out delay
    and the lower end must not, so the constraint lies between them. Gives the verdict and the runs in words."""
    timing, what, (_, s_new), _, run = _prepared(bench, timing, kind, edge, clock_slew_ns, data_slew_ns,
                                                 STEP_FRACTION)
    t_nom, _, _ = settled_delay(lambda offset: run(offset, None), s_new, what)
    target = t_nom * (1 + degrade_pct / 100)

    def meets(offset: float) -> bool:
        result = run(offset, WINDOW_TARGETS * target)
        return result.decision == "new" and result.t_cq is not None and result.t_cq <= target

    low, high = bound_interval(table)
    upper, lower = meets(high), meets(low)
    words = (f"{what}: table {table / 1e-12:.2f} ps; the run at {high / 1e-12:.2f} ps "
             f"{'meets' if upper else 'misses'} the pushed-out delay of {target / 1e-12:.1f} ps and the run at "
             f"{low / 1e-12:.2f} ps {'meets' if lower else 'misses'} it")
    return upper and not lower, words


@dataclass(frozen=True)
class Between:
    """A table's bilinear lookup at one slew pair against a direct search there, both in seconds."""

    kind: str
    edge: str
    clock_slew_ns: float
    data_slew_ns: float
    table: float
    direct: float

    @property
    def error(self) -> float:
        return self.table - self.direct

    @property
    def holds(self) -> bool:
        return abs(self.error) <= bound(self.direct)

    def row(self) -> dict:
        return {"kind": self.kind, "edge": self.edge, "clock_slew_ns": self.clock_slew_ns,
                "data_slew_ns": self.data_slew_ns, "table_ps": self.table / 1e-12, "direct_ps": self.direct / 1e-12,
                "error_ps": self.error / 1e-12, "bound_ps": bound(self.direct) / 1e-12, "holds": self.holds}


# Grid refinement

# slews are placed to the picosecond, and an axis stops growing at this many points
SLEW_QUANTUM_NS = 0.001
MAX_INDEX_POINTS = 12


class GridError(ValueError):
    pass


def _placed(low: float, high: float, mean) -> float:
    """A mean of two slews in ns, put on the picosecond; refused where none lies inside the interval."""
    if not 0 < low < high:
        raise GridError(f"no slew lies between {low!r} and {high!r} ns")
    placed = float(f"{round(mean(low, high) / SLEW_QUANTUM_NS) * SLEW_QUANTUM_NS:.6g}")
    if not low < placed < high:
        raise GridError(f"the interval from {low:g} to {high:g} ns has no whole picosecond of slew inside it")
    return placed


def midpoint(low: float, high: float) -> float:
    """The geometric mean of two slews in ns, to the picosecond."""
    return _placed(low, high, lambda a, b: math.sqrt(a * b))


def linear_midpoint(low: float, high: float) -> float:
    """The arithmetic mean of two slews in ns, to the picosecond."""
    return _placed(low, high, lambda a, b: (a + b) / 2)


def middles(low: float, high: float) -> tuple[float, ...]:
    """Where an interval of a slew axis is checked: a bilinear table's error from a bend that is smooth in the log
    of the slew peaks near the geometric middle, and from one that is smooth in the slew near the linear middle."""
    return tuple(sorted({midpoint(low, high), linear_midpoint(low, high)}))


def check_points(index_1: tuple[float, ...], index_2: tuple[float, ...]) -> list[tuple[float, float]]:
    """Where a grid is checked between its points: both middles of every interval of each axis at every point of
    the other, and every pair of the two axes' middles inside each cell."""
    middles_1 = [m for a, b in zip(index_1, index_1[1:]) for m in middles(a, b)]
    middles_2 = [m for a, b in zip(index_2, index_2[1:]) for m in middles(a, b)]
    points = [(c, d) for c in middles_1 for d in index_2]
    points += [(c, d) for c in index_1 for d in middles_2]
    points += [(c, d) for c in middles_1 for d in middles_2]
    return sorted(points)


def _splits(axis: tuple[float, ...], slew: float, added: set[float]) -> bool:
    """Whether a slew already added to an axis lies in the same interval as a check's slew."""
    upper = next(x for x in axis if x > slew)
    lower = max(x for x in axis if x < slew)
    return any(lower < x < upper for x in added)


def refined(index_1: tuple[float, ...], index_2: tuple[float, ...],
            misses: list[tuple[float, float]]) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Both axes grown by the checks that miss. A miss in an interval at a point of the other axis adds its slew to
    its axis. A miss inside a cell adds both its slews, unless a slew that another miss adds already splits the cell
    on either axis, since the next round checks the cell's new parts; the cells' misses are taken in order of their
    slews, so the grid does not hang on the order in which they come."""
    for c, d in misses:
        if not (index_1[0] <= c <= index_1[-1] and index_2[0] <= d <= index_2[-1]):
            raise GridError(f"the miss at CLK {c:g} ns, D {d:g} ns lies outside the grid")
        if c in index_1 and d in index_2:
            raise GridError(f"the miss at CLK {c:g} ns, D {d:g} ns lies on a grid point")
    added_1 = {c for c, d in misses if c not in index_1 and d in index_2}
    added_2 = {d for c, d in misses if c in index_1 and d not in index_2}
    for c, d in sorted(misses):
        if c not in index_1 and d not in index_2 and not _splits(index_1, c, added_1) \
                and not _splits(index_2, d, added_2):
            added_1.add(c)
            added_2.add(d)
    grown_1 = sorted(set(index_1) | added_1)
    grown_2 = sorted(set(index_2) | added_2)
    for name, grown in (("related_pin_transition", grown_1), ("constrained_pin_transition", grown_2)):
        if len(grown) > MAX_INDEX_POINTS:
            raise GridError(f"the {name} axis would need {len(grown)} points, more than {MAX_INDEX_POINTS}: "
                            f"{', '.join(f'{x:g}' for x in grown)}")
    return tuple(grown_1), tuple(grown_2)
