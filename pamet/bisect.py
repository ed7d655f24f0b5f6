"""Balance-point bisection on the skew, and the root searches behind setup and hold."""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

MAX_HALVINGS = 60
MIN_BRACKET = 1e-21


class Unresolved(RuntimeError):
    """A search that can't give a value: it is reported with its skews and never used as a number."""

    def __init__(self, message: str, skews: list[float]):
        super().__init__(message)
        self.skews = skews


@dataclass
class Balance:
    s0: float
    s_old: float
    s_new: float
    halvings: int
    runs: list[tuple[float, str]] = field(default_factory=list)


def balance(decide: Callable[[float], str], s_old: float, s_new: float, max_halvings: int = MAX_HALVINGS,
            min_bracket: float = MIN_BRACKET) -> Balance:
    """Halve the bracket between the last old and the first new decision until it is below min_bracket."""
    runs = []

    def judged(skew: float) -> str:
        decision = decide(skew)
        runs.append((skew, decision))
        return decision

    for skew, expected in ((s_old, "old"), (s_new, "new")):
        decision = judged(skew)
        if decision != expected:
            raise Unresolved(f"bracket end {skew!r} s gave {decision}, not {expected}", [s for s, d in runs if d == "unresolved"])

    halvings = 0
    while abs(s_new - s_old) >= min_bracket:
        if halvings == max_halvings:
            raise Unresolved(f"bracket still {abs(s_new - s_old)!r} s wide after {max_halvings} halvings", [])
        middle = 0.5 * (s_old + s_new)
        if middle in (s_old, s_new):
            raise Unresolved(f"bracket [{s_old!r}, {s_new!r}] s can't be halved in double precision", [])
        decision = judged(middle)
        halvings += 1
        if decision == "old":
            s_old = middle
        elif decision == "new":
            s_new = middle
        else:
            raise Unresolved(f"skew {middle!r} s stayed unresolved, so it can't close the bracket", [middle])
    return Balance(0.5 * (s_old + s_new), s_old, s_new, halvings, runs)


def root_search(evaluate: Callable[[float], float | None], s_pass: float, s_fail: float, tolerance: float,
                max_runs: int = 40) -> float:
    """The passing end of a bracket around the root of a monotonic figure, to within tolerance.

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
    return s_pass
