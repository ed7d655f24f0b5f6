"""Balance-point bisection on the skew, and the root searches behind setup and hold."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

MAX_STEPS = 60
MIN_BRACKET = 1e-21
OVERSHOOT = 0.25
MAX_MISSES = 4


class Unresolved(RuntimeError):
    """A search that can't give a value: it is reported with its skews and never used as a number."""

    def __init__(self, message: str, skews: list[float]):
        super().__init__(message)
        self.skews = skews

    def __reduce__(self):
        # rebuilt whole when it comes back from a pool worker
        return Unresolved, (str(self), self.skews)


@dataclass
class Balance:
    s0: float
    s_old: float
    s_new: float
    steps: int
    runs: list[tuple[float, str]] = field(default_factory=list)


def estimate(runs: list[tuple[float, float]], tau: float) -> float | None:
    """s0 from two decided runs on one side of it, (skew, t_res) each, with t_res = c - τ·ln|skew - s0|."""
    (s1, t1), (s2, t2) = runs
    ratio = math.exp((t1 - t2) / tau)
    if not math.isfinite(ratio) or ratio == 1 or s1 == s2:
        return None
    return (s2 - ratio * s1) / (1 - ratio)


def balance(decide: Callable[[float], object], s_old: float, s_new: float, max_steps: int = MAX_STEPS,
            min_bracket: float = MIN_BRACKET, tau: float | None = None, unit: str = "s") -> Balance:
    """Narrow the bracket between the last old and the first new decision until it is below min_bracket.

    decide gives the decision, or with tau a run with decision and t_res. Without tau every step halves the
    bracket. With tau a step goes past the s0 that the two runs nearest the other end give on one side, by a
    quarter of the distance from the nearer of them, so that it lands on the other side. A step halves wherever
    that point does not lie inside the bracket.
    """
    runs = []
    timed: dict[str, list[tuple[float, float]]] = {"old": [], "new": []}

    def judged(skew: float) -> str:
        result = decide(skew)
        decision = result if isinstance(result, str) else result.decision
        runs.append((skew, decision))
        t_res = None if isinstance(result, str) else result.t_res
        if decision in timed and t_res is not None:
            timed[decision].append((skew, t_res))
        return decision

    for skew, expected in ((s_old, "old"), (s_new, "new")):
        decision = judged(skew)
        if decision != expected:
            raise Unresolved(f"bracket end {skew!r} {unit} gave {decision}, not {expected}",
                             [s for s, d in runs if d == "unresolved"])

    steps = 0
    misses = 0
    last_missed = False
    while abs(s_new - s_old) >= min_bracket:
        if steps == max_steps:
            raise Unresolved(f"bracket still {abs(s_new - s_old)!r} {unit} wide after {max_steps} steps", [])
        middle = 0.5 * (s_old + s_new)
        if middle in (s_old, s_new):
            raise Unresolved(f"bracket [{s_old!r}, {s_new!r}] {unit} can't be halved in double precision", [])

        # A jump that does not halve the bracket (runs still far from s0, or τ_loop off the loop's own τ) is
        # followed by a halving, and after four such misses the search only halves, so it never takes more than
        # four steps beyond halving alone.
        width = abs(s_new - s_old)
        jump = None if tau is None or last_missed or misses >= MAX_MISSES else _jump(timed, s_old, s_new, tau)
        trial = middle if jump is None else jump
        decision = judged(trial)
        steps += 1
        if decision == "old":
            s_old = trial
        elif decision == "new":
            s_new = trial
        else:
            raise Unresolved(f"{trial!r} {unit} stayed unresolved, so it can't close the bracket", [trial])
        last_missed = jump is not None and abs(s_new - s_old) > 0.5 * width
        misses += last_missed
    return Balance(0.5 * (s_old + s_new), s_old, s_new, steps, runs)


def widen(decide: Callable[[float], object], centre: float, half: float, limit: float,
          unit: str = "s") -> tuple[float, float]:
    """A bracket about centre whose ends decide old and new: centre ± half first, then moved outwards by
    doublings on the side that does not hold, while its ends stay within limit of centre.

    decide gives the decision, or a run with one. A run that stays unresolved stops the search.
    """
    def decision(skew: float) -> str:
        result = decide(skew)
        found = result if isinstance(result, str) else result.decision
        if found == "unresolved":
            raise Unresolved(f"{skew!r} {unit} stayed unresolved while the bracket was widened", [skew])
        return found

    s_old, s_new = centre - half, centre + half
    old_end, new_end = decision(s_old), decision(s_new)
    width = half
    while not (old_end == "old" and new_end == "new"):
        width *= 2
        if width > limit:
            raise Unresolved(f"no bracket within {limit!r} {unit} of {centre!r} {unit}", [])
        if old_end == "new":
            s_old, s_new, new_end = centre - width, s_old, old_end
            old_end = decision(s_old)
        else:
            s_old, s_new, old_end = s_new, centre + width, new_end
            new_end = decision(s_new)
    return s_old, s_new


def _jump(timed: dict, s_old: float, s_new: float, tau: float) -> float | None:
    """The next trial, or None where no estimate lies inside the bracket."""
    low, high = min(s_old, s_new), max(s_old, s_new)
    best = None
    for side, other in (("old", s_new), ("new", s_old)):
        if len(timed[side]) < 2:
            continue
        nearest = sorted(timed[side], key=lambda run: abs(run[0] - other))[:2]
        found = estimate(nearest, tau)
        if found is None:
            continue
        near = min((run[0] for run in nearest), key=lambda skew: abs(skew - found))
        if best is None or abs(near - found) < best[0]:
            best = (abs(near - found), found, near)
    if best is None:
        return None
    _, found, near = best
    trial = found + OVERSHOOT * (found - near)
    span = high - low
    return trial if low + 1e-3 * span < trial < high - 1e-3 * span else None


def root_search(evaluate: Callable[[float], float | None], s_pass: float, s_fail: float, tolerance: float,
                max_runs: int = 40) -> float:
    """The passing end of a bracket around the root of a monotonic figure, to within tolerance (root_bracket)."""
    return root_bracket(evaluate, s_pass, s_fail, tolerance, max_runs)[0]


def root_bracket(evaluate: Callable[[float], float | None], s_pass: float, s_fail: float, tolerance: float,
                 max_runs: int = 40) -> tuple[float, float]:
    """Both ends of a bracket around the root of a monotonic figure, closed to within tolerance.

    evaluate gives the figure less its limit (negative passes) or None where there is no figure at all
    (the wrong value was captured); None counts as a failing side with no slope. We step by regula falsi
    (Illinois) where both ends have figures and by halving otherwise.
    """
    f_pass = evaluate(s_pass)
    if f_pass is None or f_pass > 0:
        raise Unresolved(f"search start {s_pass!r} s does not pass", [])
    f_fail = evaluate(s_fail)
    if f_fail is not None and f_fail <= 0:
        raise Unresolved(f"search start {s_fail!r} s does not fail", [])

    runs = 2
    while abs(s_pass - s_fail) > tolerance:
        if runs == max_runs:
            raise Unresolved(f"root search still {abs(s_pass - s_fail)!r} s wide after {max_runs} runs", [])
        middle = 0.5 * (s_pass + s_fail)
        trial = middle
        if f_fail is not None:
            trial = s_pass + (s_fail - s_pass) * (-f_pass) / (f_fail - f_pass)
            span = abs(s_fail - s_pass)
            if not (min(s_pass, s_fail) + 0.01 * span < trial < max(s_pass, s_fail) - 0.01 * span):
                trial = middle
        value = evaluate(trial)
        runs += 1

        # the end that stays has its figure halved, so regula falsi can't stall on one side
        if value is not None and value <= 0:
            s_pass, f_pass = trial, value
            if f_fail is not None:
                f_fail *= 0.5
        else:
            s_fail, f_fail = trial, value
            f_pass *= 0.5
    return s_pass, s_fail
