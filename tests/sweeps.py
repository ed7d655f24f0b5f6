"""Made-up sweeps on straight lines, fitted as the product fits them."""

import math
from types import SimpleNamespace

from pamet import fit
from pamet.bisect import Balance
from pamet.measure import SkewRun, Timing
from pamet.metastable import SLAVE_LEVELS, SWEEP_LEVELS, EdgeResult, SlaveResult

TAU = 70e-12
S0, T_NOM, TW = 500e-12, 400e-12, 10e-12
SLAVE_S0, SLAVE_PIVOT = -1.59e-4, 1e-7


def base(points=160):
    """Just the spacings that a spacing row reads of a time base."""
    spacing = SimpleNamespace(seconds=833e-12 / points)
    return SimpleNamespace(clock=spacing, data=spacing, edge_points=points)


def edge_result(edge="rise", tau=TAU, tw=TW, t_nom=T_NOM, timing=None, moved=None, missing=(), s0=S0):
    """t_res = t_nom + τ·ln(tw/Δ) at every sweep offset either side of s0, clock-to-output 0.3·τ later, and each
    (side, offset) of moved later by its own time; the runs in missing are not decided."""
    moved = moved or {}
    sweep = []
    for level in SWEEP_LEVELS:
        for side, sign in (("new", 1), ("old", -1)):
            t_res = t_nom + tau * math.log(tw / level) + moved.get((side, level), 0.0)
            decision = "unresolved" if (side, level) in missing else side
            sweep.append(SkewRun(s0 + sign * level, decision, 0.0, t_res, t_res + 0.3 * tau if side == "new" else None))
    new = [run for run in sweep if run.skew > s0 and run.decision == "new"]
    old = [run for run in sweep if run.skew < s0 and run.decision == "old"]
    fitted = fit.fit_edge([run.skew - s0 for run in new], [run.t_cq for run in new], [run.t_res for run in new],
                          [s0 - run.skew for run in old], [run.t_res for run in old], t_nom)
    timing = timing or Timing(TAU, 0.5, 0.5, 0.0005, 1 / 40)
    return EdgeResult(edge, timing, Balance(s0, s0 - 1e-21, s0 + 1e-21, 40), (), t_nom, tuple(sweep), fitted, (),
                      0.02, 3.16e-19, None, base(timing.edge_points), 12)


def slave_result(edge="rise", tau=TAU, timing=None, moved=None, missing=()):
    """t_res = 12·TAU + τ·ln(SLAVE_PIVOT/Δ) at every imbalance either side of the slave's s0. The line pivots inside
    the sweep, so a change of τ by 0.2% moves no run by more than 0.02·τ."""
    moved = moved or {}
    sweep = []
    for level in SLAVE_LEVELS:
        for side, sign in (("new", 1), ("old", -1)):
            t_res = 12 * TAU + tau * math.log(SLAVE_PIVOT / level) + moved.get((side, level), 0.0)
            decision = "unresolved" if (side, level) in missing else side
            sweep.append(SkewRun(SLAVE_S0 + sign * level, decision, 0.0, t_res, None))
    new = [run for run in sweep if run.skew > SLAVE_S0 and run.decision == "new"]
    old = [run for run in sweep if run.skew < SLAVE_S0 and run.decision == "old"]
    fitted = fit.loop_fit([run.skew - SLAVE_S0 for run in new], [run.t_res for run in new],
                          [SLAVE_S0 - run.skew for run in old], [run.t_res for run in old])
    timing = timing or Timing(TAU, 0.5, 0.5, 0.0005, 1 / 40)
    return SlaveResult(edge, timing, Balance(SLAVE_S0, SLAVE_S0 - 1e-13, SLAVE_S0 + 1e-13, 15), tuple(sweep), fitted,
                       ())
