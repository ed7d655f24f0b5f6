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


def nominal(delays: list[float], tau: float = 0.0) -> tuple[int, float]:
    """The first delay of a doubling sequence that the next doubling moves by less than 0.1% of itself or of τ.

    Tw is referenced to t_nom through exp(t_nom/τ), so 0.1% of τ moves it by 0.1%. That matters at our slowest
    corners, where t_nom still drifts by tenths of a percent over hundreds of microseconds of settled data.
    """
    if any(not math.isfinite(delay) or delay <= 0 for delay in delays):
        raise FitError(f"clock-to-output delays must be positive numbers: {delays}")
    for k, (this, following) in enumerate(zip(delays, delays[1:])):
        if abs(following - this) < NOMINAL_CHANGE * max(this, tau):
            return k, this
    raise FitError(f"clock-to-output delay did not settle to 0.1% within {len(delays)} doublings: {delays}")


@dataclass(frozen=True)
class SideFit:
    """A straight line t = t_nom + τ·ln(Tw/Δ) through one side's points."""

    tau: float
    tw: float
    points: int
    residual: float
    deltas: tuple[float, ...]


def _ordered(deltas, *series) -> tuple[np.ndarray, ...]:
    """Offsets from the largest down, with their times; offsets must be positive, distinct and finite."""
    deltas = np.asarray(deltas, dtype=float)
    series = [np.asarray(times, dtype=float) for times in series]
    if deltas.ndim != 1 or any(times.shape != deltas.shape for times in series):
        raise FitError("offsets and times differ in length")
    if not np.all(np.isfinite(deltas)) or not np.all(deltas > 0):
        raise FitError("offsets must be positive numbers")
    if not all(np.all(np.isfinite(times)) for times in series):
        raise FitError("every time must be a number")
    order = np.argsort(-deltas)
    deltas = deltas[order]
    if np.any(np.diff(deltas) == 0):
        raise FitError("two points share one offset")
    return (deltas, *(times[order] for times in series))


def _slopes(deltas: np.ndarray, times: np.ndarray) -> np.ndarray:
    return np.diff(times) / -np.diff(np.log(deltas))


def _noise_cut(deltas: np.ndarray, times: np.ndarray) -> int:
    """How many points, from the largest offset, come before the first that shows numerical noise.

    A point is noisy when the time stops growing or its slope against ln(1/Δ) leaves the slopes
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


def line(deltas, times, tau_guess: float) -> tuple[float, float, float]:
    """Least squares of t = a + τ·ln(1 ps/Δ): gives τ, a and the rms residual, all in seconds."""
    x = np.log(PS / np.asarray(deltas, dtype=float))
    y = np.asarray(times, dtype=float) / PS

    def model(x, tau, intercept):
        return intercept + tau * x

    guess_tau = tau_guess / PS
    fitted = lmfit.Model(model).fit(y, x=x, tau=lmfit.Parameter("tau", guess_tau, min=0),
                                    intercept=lmfit.Parameter("intercept", float(np.mean(y - guess_tau * x))))
    if not fitted.success:
        raise FitError(f"fit did not converge: {fitted.message}")
    residual = float(np.sqrt(np.mean(fitted.residual ** 2))) * PS
    return fitted.params["tau"].value * PS, fitted.params["intercept"].value * PS, residual


def window(tau: float, intercept: float, shift: float, t_nom: float) -> float:
    """Tw of a line a + τ·ln(1 ps/Δ) shifted by shift and written as t_nom + τ·ln(Tw/Δ)."""
    if tau <= 0:
        raise FitError(f"τ of {tau!r} s gives no window")
    return PS * math.exp((intercept + shift - t_nom) / tau)


def side_fit(deltas, times, shift: float, t_nom: float, tau_guess: float) -> SideFit:
    """A least-squares line through one side's times, shifted by shift and written against t_nom."""
    deltas = np.asarray(deltas, dtype=float)
    tau, intercept, residual = line(deltas, times, tau_guess)
    return SideFit(tau, window(tau, intercept, shift, t_nom), len(deltas), residual, tuple(deltas))


def _fit_range(deltas: np.ndarray, times: np.ndarray, start: float) -> np.ndarray:
    """The points from start down to the first noisy one."""
    first = int(np.searchsorted(-deltas, -start))
    last = first + _noise_cut(deltas[first:], times[first:])
    mask = np.zeros(len(deltas), dtype=bool)
    mask[first:last] = True
    if mask.sum() < MIN_POINTS:
        raise FitError(f"only {int(mask.sum())} clean points from {start!r} s down; {MIN_POINTS} are needed")
    return mask


@dataclass(frozen=True)
class EdgeFit:
    tau: float
    tw: float
    t_nom: float
    offset: float
    offset_delta: float
    new: SideFit
    old: SideFit
    clock_to_q: SideFit

    @property
    def tau_difference(self) -> float:
        return self.new.tau - self.old.tau


def _both_sides(new_deltas, new_tres, old_deltas, old_tres, marks, floor: float, what: str, shift_at, t_nom: float):
    """Fit both sides from the largest offset whose mark lies 2τ above floor, iterating τ until the points settle.

    Gives τ, the first offset's index, the two masks and the two side fits.
    """
    slopes = _slopes(new_deltas, new_tres)
    if len(slopes) == 0:
        raise FitError("a fit needs more than one point")
    tau = float(np.median(slopes[len(slopes) // 2:]))

    chosen = None
    for _ in range(10):
        above = np.flatnonzero(marks >= floor + 2 * tau)
        if len(above) == 0:
            raise FitError(f"no {what}")
        first = int(above[0])
        masks = (_fit_range(new_deltas, new_tres, new_deltas[first]), _fit_range(old_deltas, old_tres, new_deltas[first]))
        if chosen is not None and all(np.array_equal(a, b) for a, b in zip(masks, chosen)):
            return tau, first, masks, new, old
        chosen = masks
        shift = shift_at(first)
        new = side_fit(new_deltas[masks[0]], new_tres[masks[0]], shift, t_nom, tau)
        old = side_fit(old_deltas[masks[1]], old_tres[masks[1]], shift, t_nom, tau)
        tau = 0.5 * (new.tau + old.tau)
    raise FitError("point selection did not settle")


def fit_edge(new_deltas, new_cq, new_tres, old_deltas, old_tres, t_nom: float) -> EdgeFit:
    """τ and Tw of one data edge from the loop's resolution times on both sides of s0.

    The fit starts at the largest offset whose clock-to-output lies 2τ above t_nom and runs on each side down
    to the first noisy point. Clock-to-output less t_res at that first offset ties both sides to t_nom, and the
    clock-to-output line over the new side's points is kept as a second look at τ.
    """
    new_deltas, new_cq, new_tres = _ordered(new_deltas, new_cq, new_tres)
    old_deltas, old_tres = _ordered(old_deltas, old_tres)
    tau, first, masks, new, old = _both_sides(new_deltas, new_tres, old_deltas, old_tres, new_cq, t_nom,
                                              "clock-to-output lies 2τ above t_nom",
                                              lambda k: float(new_cq[k] - new_tres[k]), t_nom)
    offset = float(new_cq[first] - new_tres[first])
    clock_to_q = side_fit(new_deltas[masks[0]], new_cq[masks[0]], 0.0, t_nom, tau)
    return EdgeFit(tau, new.tw + old.tw, t_nom, offset, float(new_deltas[first]), new, old, clock_to_q)


@dataclass(frozen=True)
class LoopFit:
    tau: float
    start: float
    new: SideFit
    old: SideFit


def loop_fit(new_deltas, new_tres, old_deltas, old_tres) -> LoopFit:
    """τ of a loop from its own resolution times on both sides of s0, where no output edge marks a clean capture.

    The fit starts at the largest offset whose t_res on the new side lies 2τ above that of the shallowest run,
    and runs on each side down to the first noisy point.
    """
    new_deltas, new_tres = _ordered(new_deltas, new_tres)
    old_deltas, old_tres = _ordered(old_deltas, old_tres)
    if len(new_deltas) < 2:
        raise FitError("a fit needs more than one point")
    tau, first, _, new, old = _both_sides(new_deltas, new_tres, old_deltas, old_tres, new_tres, float(new_tres[0]),
                                          "resolution time lies 2τ above that of the shallowest run",
                                          lambda k: 0.0, 0.0)
    return LoopFit(tau, float(new_deltas[first]), new, old)
