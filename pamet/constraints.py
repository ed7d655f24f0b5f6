"""Setup and hold of a flip-flop: the skew at which clock-to-output is pushed out by violation_delay_degrade_pct."""

from __future__ import annotations

from dataclasses import dataclass, replace

from pamet.bisect import root_search
from pamet.measure import Bench, MeasureError, SkewRun, Timing, hold_run, skew_run
from pamet.metastable import bracket, lead_for, settled_delay
from pamet.stimulus import edge_length

RESOLUTION = 0.05e-12
STEP_FRACTION = 0.1
WINDOW_TARGETS = 4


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


def search(bench: Bench, timing: Timing, kind: str, edge: str, clock_slew_ns: float, data_slew_ns: float,
           degrade_pct: float, step_fraction: float = STEP_FRACTION) -> Constraint:
    timing = replace(timing, clock_slew_ns=clock_slew_ns, data_slew_ns=data_slew_ns, step_fraction=step_fraction)
    what = f"{bench.cell} {kind} {edge} at {clock_slew_ns}/{data_slew_ns} ns"
    s_old, s_new = bracket(bench, timing)
    data_edge = edge_length(bench.conventions, data_slew_ns)
    clean = 2 * s_new + data_edge

    if kind == "setup":
        def run(skew, window):
            return skew_run(bench, timing, edge, skew, lead=lead_for(bench, timing, skew), window=window,
                            purpose="setup")
    elif kind == "hold":
        def run(hold, window):
            return hold_run(bench, timing, edge, hold, clean, lead=lead_for(bench, timing, clean), window=window)
    else:
        raise MeasureError(f"unknown constraint {kind}")

    t_nom, passing, clean_runs = settled_delay(lambda offset: run(offset, None), s_new, what)
    target = t_nom * (1 + degrade_pct / 100)
    runs = [len(clean_runs)]

    def evaluate(offset: float) -> float | None:
        # a run still undecided when this shorter window ends is slower than the target, so it fails
        result: SkewRun = run(offset, None if offset == passing else WINDOW_TARGETS * target)
        runs[0] += 1
        if result.decision != "new" or result.t_cq is None:
            return None
        return result.t_cq - target

    value = root_search(evaluate, passing, s_old, RESOLUTION)
    return Constraint(kind, edge, clock_slew_ns, data_slew_ns, value, t_nom, runs[0], timing.max_step)
