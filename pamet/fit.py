"""τ, Tw and t_nom from a skew sweep around the balance point."""

from __future__ import annotations

import math
from dataclasses import dataclass

import lmfit
import numpy as np

NOMINAL_CHANGE = 1e-3
MAX_DOUBLINGS = 8
SLOPE_SPREAD = 0.2
MIN_POINTS = 4
PS = 1e-12


class FitError(RuntimeError):
    pass


def nominal(delays: list[float]) -> tuple[int, float]:
    """The first delay of a doubling sequence that the next doubling moves by less than 0.1%."""
    if any(not math.isfinite(delay) or delay <= 0 for delay in delays):
        raise FitError(f"clock-to-output delays must be positive numbers: {delays}")
    for k, (this, following) in enumerate(zip(delays, delays[1:])):
        if abs(following - this) < NOMINAL_CHANGE * this:
            return k, this
    raise FitError(f"clock-to-output delay did not settle to 0.1% within {len(delays)} doublings: {delays}")


@dataclass(frozen=True)
class SideFit:
    tau: float
    tw: float
    points: int
    residual: float
    deltas: tuple[float, ...]


def _ordered(deltas, times) -> tuple[np.ndarray, np.ndarray]:
    deltas = np.asarray(deltas, dtype=float)
    times = np.asarray(times, dtype=float)
    if deltas.shape != times.shape or deltas.ndim != 1:
        raise FitError("offsets and times differ in length")
    if not (np.all(np.isfinite(deltas)) and np.all(np.isfinite(times)) and np.all(deltas > 0)):
        raise FitError("offsets must be positive and every time a number")
    order = np.argsort(-deltas)
    deltas, times = deltas[order], times[order]
    if np.any(np.diff(deltas) == 0):
        raise FitError("two points share one offset")
    return deltas, times


def _slopes(deltas: np.ndarray, times: np.ndarray) -> np.ndarray:
    return np.diff(times) / -np.diff(np.log(deltas))


def _noise_cut(deltas: np.ndarray, times: np.ndarray) -> int:
    """How many points, from the largest offset, come before the first that shows numerical noise.

    A point is noisy when the delay stops growing or its slope against ln(1/Δ) leaves the slopes
    accepted so far by more than 20%.
    """
    accepted: list[float] = []
    for k, slope in enumerate(_slopes(deltas, times)):
        if slope <= 0:
            return k + 1
        if len(accepted) >= 2:
            typical = float(np.median(accepted))
            if abs(slope - typical) > SLOPE_SPREAD * typical:
                return k + 1
        accepted.append(float(slope))
    return len(deltas)


def _lmfit(deltas: np.ndarray, times: np.ndarray, t_nom: float, tau_guess: float) -> tuple[float, float, float]:
    x = np.log(deltas / PS)
    y = (times - t_nom) / PS

    def model(x, tau, log_tw):
        return tau * (log_tw - x)

    guess_tau = tau_guess / PS
    guess_log_tw = float(np.mean(y / guess_tau + x))
    fitted = lmfit.Model(model).fit(y, x=x, tau=lmfit.Parameter("tau", guess_tau, min=0),
                                    log_tw=lmfit.Parameter("log_tw", guess_log_tw))
    if not fitted.success:
        raise FitError(f"fit did not converge: {fitted.message}")
    tau = fitted.params["tau"].value * PS
    tw = math.exp(fitted.params["log_tw"].value) * PS
    residual = float(np.sqrt(np.mean(fitted.residual ** 2))) * PS
    return tau, tw, residual


def fit_side(deltas, times, t_nom: float) -> SideFit:
    """Fit t = t_nom + τ·ln(Tw/Δ) over the points from 2τ above t_nom down to the first noisy one."""
    deltas, times = _ordered(deltas, times)
    slopes = _slopes(deltas, times)
    if len(slopes) == 0:
        raise FitError("a fit needs more than one point")
    tau = float(np.median(slopes[len(slopes) // 2:]))

    chosen = None
    for _ in range(10):
        above = np.flatnonzero(times >= t_nom + 2 * tau)
        if len(above) == 0:
            raise FitError("no point lies 2τ above t_nom")
        first = above[0]
        last = first + _noise_cut(deltas[first:], times[first:])
        mask = np.zeros(len(deltas), dtype=bool)
        mask[first:last] = True
        if mask.sum() < MIN_POINTS:
            raise FitError(f"only {int(mask.sum())} clean points lie 2τ above t_nom; {MIN_POINTS} are needed")
        if chosen is not None and np.array_equal(mask, chosen):
            break
        chosen = mask
        tau, tw, residual = _lmfit(deltas[mask], times[mask], t_nom, tau)
    else:
        raise FitError("point selection did not settle")
    return SideFit(tau, tw, int(chosen.sum()), residual, tuple(deltas[chosen]))


@dataclass(frozen=True)
class EdgeFit:
    tau: float
    tw: float
    t_nom: float
    offset: float
    new: SideFit
    old: SideFit

    @property
    def tau_difference(self) -> float:
        return self.new.tau - self.old.tau


def fit_edge(new_deltas, new_cq, new_tres, old_deltas, old_tres, t_nom: float) -> EdgeFit:
    """Both sides of one data edge: clock-to-output on the new side, t_res shifted by the new side's offset on the old."""
    new = fit_side(new_deltas, new_cq, t_nom)
    lookup = {d: (cq, tres) for d, cq, tres in zip(new_deltas, new_cq, new_tres)}
    offsets = [lookup[d][0] - lookup[d][1] for d in new.deltas]
    offset = float(np.mean(offsets))
    old = fit_side(old_deltas, np.asarray(old_tres, dtype=float) + offset, t_nom)
    return EdgeFit(0.5 * (new.tau + old.tau), new.tw + old.tw, t_nom, offset, new, old)
