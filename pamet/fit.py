"""τ, Tw and t_nom from a skew sweep around the balance point."""

from __future__ import annotations

import math
from dataclasses import dataclass

import lmfit
import numpy as np

NOMINAL_CHANGE = 1e-3
MAX_DOUBLINGS = 8
SLOPE_SPREAD = 0.2
SETTLED_SLOPE = 0.03
SETTLED_SLOPES = 3
MIN_POINTS = 4
TIE_TAUS = 5
PS = 1e-12

TIE_LEVEL = "t_nom + 5 tau"
TIE_DEEPEST = "deepest clean run"
TIE_FIRST = "first fit point"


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


def _settled(slopes: np.ndarray) -> bool:
    """Whether the first SETTLED_SLOPES slopes (all but the last, in a shorter range) each lie within SETTLED_SLOPE
    of the median of the slopes below them.

    On the inputs' time base clean slopes scatter by 1% to 2% between neighbouring offsets, down to 3.2e-19 s. The
    large-signal regime leaves a hump on the way in, a run of slopes that fall slowly towards the settled one: at
    ss_n40C_1v44 with falling data the old side's slopes fall from 1.28 to 1.065·τ_loop between 3.2e-14 and
    3.2e-16 s before they settle at 1.00 to 1.04. One slope within 10% of the ones below let the tail of that hump in,
    so the first three must each lie within 3%.
    """
    if len(slopes) < 2:
        return False
    first = min(SETTLED_SLOPES, len(slopes) - 1)
    deeper = float(np.median(slopes[first:]))
    return all(abs(slope - deeper) <= SETTLED_SLOPE * deeper for slope in slopes[:first])


def _floor(deltas: np.ndarray, times: np.ndarray, first: int) -> int:
    """How many points, from the largest offset, come before the floor below first: the first point whose slope
    from the one above is not positive, or falls more than 20% below both the slope just above it and the median of
    the slopes above it, from two before first on.

    A hump on the way in can fall by more than 20% between two neighbouring slopes (1.44 to 1.12·τ_loop at
    ss_n40C_1v60 with CLK at 10 ps and D at 5 ns, where the 2τ start falls on the hump's peak) and still lie near
    the settled slope, and a settled slope can lie 20% below the median of a hump (0.944 after 1.247, 1.278 and
    1.033 at the nominal slews there), so neither test alone marks the floor. The two slopes before the start are
    the large-signal ones rising towards the hump."""
    slopes = _slopes(deltas, times)
    for k in range(first, len(slopes)):
        if slopes[k] <= 0:
            return k + 1
        above = slopes[max(0, first - 2):k]
        if k > first and slopes[k] < (1 - SLOPE_SPREAD) * min(slopes[k - 1], float(np.median(above))):
            return k + 1
    return len(deltas)


def _fit_range(deltas: np.ndarray, times: np.ndarray, start: float) -> np.ndarray:
    """The points from the first at or below start whose slope has settled, down to the first noisy one.

    The start may move down only above the floor, because the runs below it can look settled among themselves.
    """
    first = int(np.searchsorted(-deltas, -start))
    limit = _floor(deltas, times, first)
    best = 0
    for begin in range(first, limit):
        end = begin + _noise_cut(deltas[begin:limit], times[begin:limit])
        best = max(best, end - begin)
        if end - begin < MIN_POINTS:
            continue
        if _settled(_slopes(deltas[begin:end], times[begin:end])):
            mask = np.zeros(len(deltas), dtype=bool)
            mask[begin:end] = True
            return mask
    if best < MIN_POINTS:
        raise FitError(f"only {best} clean points from an offset of {float(start):.2g} down; "
                       f"{MIN_POINTS} are needed")
    raise FitError(f"the slope does not settle within {100 * SETTLED_SLOPE:g}% over {MIN_POINTS} clean points "
                   f"from an offset of {float(start):.2g} down")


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
    tie: str = TIE_LEVEL
    tie_pair: tuple[float, float] = (0.0, 0.0)

    @property
    def tau_difference(self) -> float:
        return self.new.tau - self.old.tau


def _both_sides(new_deltas, new_tres, old_deltas, old_tres, marks, floor: float, what: str, ranged=None):
    """Fit both sides from the largest offset whose mark lies 2τ above floor and whose slope has settled (or as
    ranged picks each side's points from there), iterating τ until the points settle.

    Gives τ, the first offset's index and the two masks. τ does not depend on the windows, so they are left to
    the caller.
    """
    ranged = ranged or _fit_range
    slopes = _slopes(new_deltas, new_tres)
    if len(slopes) == 0:
        raise FitError("a fit needs more than one point")
    tau = float(np.median(slopes[len(slopes) // 2:]))

    # Where τ and the start swing between two or more places, the deepest of them is taken and the fit is ended
    # there, because a deeper start lies further from the large-signal regime.
    seen: list[int] = []
    forced = None
    for _ in range(10):
        above = np.flatnonzero(marks >= floor + 2 * tau)
        if len(above) == 0:
            raise FitError(f"no {what}")
        first = int(above[0]) if forced is None else forced
        masks = (ranged(new_deltas, new_tres, new_deltas[first]), ranged(old_deltas, old_tres, new_deltas[first]))
        if seen and first == seen[-1]:
            return tau, first, masks
        if first in seen:
            forced = max(seen[seen.index(first):])
            if forced != first:
                seen.append(first)
                continue
        seen.append(first)
        new = side_fit(new_deltas[masks[0]], new_tres[masks[0]], 0.0, 0.0, tau)
        old = side_fit(old_deltas[masks[1]], old_tres[masks[1]], 0.0, 0.0, tau)
        tau = 0.5 * (new.tau + old.tau)
    raise FitError("point selection did not settle")


def tie(deltas: np.ndarray, clock_to_q: np.ndarray, tres: np.ndarray, end: int,
        level: float) -> tuple[float, float, str, tuple[float, float]]:
    """Clock-to-output less t_res where clock-to-output crosses level, interpolated in ln offset between the two
    runs around it, or at the deepest of the first end runs where none of them reaches it.

    Gives the offset, the sweep offset it is taken at, which of the two it is, and the two runs' offsets.
    """
    if clock_to_q[0] >= level:
        raise FitError(f"clock-to-output is {clock_to_q[0]!r} s at the shallowest run, already past the tie level "
                       f"{level!r} s")
    for k in range(end - 1):
        if clock_to_q[k] < level <= clock_to_q[k + 1]:
            part = (level - clock_to_q[k]) / (clock_to_q[k + 1] - clock_to_q[k])
            at = math.exp(math.log(deltas[k]) + part * (math.log(deltas[k + 1]) - math.log(deltas[k])))
            lead = clock_to_q[k] - tres[k] + part * ((clock_to_q[k + 1] - tres[k + 1]) - (clock_to_q[k] - tres[k]))
            return float(lead), at, TIE_LEVEL, (float(deltas[k]), float(deltas[k + 1]))
    deepest = float(deltas[end - 1])
    return float(clock_to_q[end - 1] - tres[end - 1]), deepest, TIE_DEEPEST, (deepest, deepest)


def tie_share(pair: tuple[float, float], at: float) -> float:
    """Where a tie at offset at lies between its two runs, as a share of their ln interval (0 where the two are one
    run)."""
    if pair[0] == pair[1]:
        if at != pair[0]:
            raise FitError(f"a tie at {at!r} s can't be taken from the one run at {pair[0]!r} s")
        return 0.0
    part = math.log(at / pair[0]) / math.log(pair[1] / pair[0])
    if not 0 <= part <= 1:
        raise FitError(f"the tie at {at!r} s lies outside the runs at {pair[0]!r} and {pair[1]!r} s")
    return part


@dataclass(frozen=True)
class FixedFit:
    """τ and Tw of one data edge over given offsets, with the tie at a given offset: the fit a proof compares."""

    tau: float
    tw: float
    new: SideFit
    old: SideFit


def fixed_fit(new_deltas, new_tres, old_deltas, old_tres, lead: float, t_nom: float, tau_guess: float) -> FixedFit:
    """Each side's line over exactly the offsets given, shifted by lead and written against t_nom."""
    new_deltas, new_tres = _ordered(new_deltas, new_tres)
    old_deltas, old_tres = _ordered(old_deltas, old_tres)
    if min(len(new_deltas), len(old_deltas)) < 2:
        raise FitError("a fit needs more than one point")
    new = side_fit(new_deltas, new_tres, lead, t_nom, tau_guess)
    old = side_fit(old_deltas, old_tres, lead, t_nom, tau_guess)
    return FixedFit(0.5 * (new.tau + old.tau), new.tw + old.tw, new, old)


def fit_edge(new_deltas, new_cq, new_tres, old_deltas, old_tres, t_nom: float) -> EdgeFit:
    """τ and Tw of one data edge from the loop's resolution times on both sides of s0.

    The fit starts at the largest offset whose clock-to-output lies 2τ above t_nom and from which the slope
    between neighbouring offsets has settled, and runs on each side down to the first noisy point. Clock-to-output
    less t_res where clock-to-output crosses t_nom + 5τ ties both sides to t_nom, and the clock-to-output line
    over the new side's points is kept as a second look at τ.
    """
    new_deltas, new_cq, new_tres = _ordered(new_deltas, new_cq, new_tres)
    old_deltas, old_tres = _ordered(old_deltas, old_tres)
    tau, first, masks = _both_sides(new_deltas, new_tres, old_deltas, old_tres, new_cq, t_nom,
                                    "clock-to-output lies 2τ above t_nom")
    end = int(np.flatnonzero(masks[0])[-1]) + 1
    offset, at, where, pair = tie(new_deltas, new_cq, new_tres, end, t_nom + TIE_TAUS * tau)
    return _edge(new_deltas, new_cq, new_tres, old_deltas, old_tres, masks, offset, t_nom, tau, at, where, pair)


def _edge(new_deltas, new_cq, new_tres, old_deltas, old_tres, masks, offset, t_nom, tau, at, where, pair) -> EdgeFit:
    new = side_fit(new_deltas[masks[0]], new_tres[masks[0]], offset, t_nom, tau)
    old = side_fit(old_deltas[masks[1]], old_tres[masks[1]], offset, t_nom, tau)
    clock_to_q = side_fit(new_deltas[masks[0]], new_cq[masks[0]], 0.0, t_nom, tau)
    return EdgeFit(0.5 * (new.tau + old.tau), new.tw + old.tw, t_nom, offset, at, new, old, clock_to_q, where, pair)


def fit_edge_from_first_point(new_deltas, new_cq, new_tres, old_deltas, old_tres, t_nom: float) -> EdgeFit:
    """The rule before the low-supply runs, kept for the comparison in their report: the fit starts 2τ above
    t_nom whether or not the slope has settled, and the tie is taken at its first point."""
    new_deltas, new_cq, new_tres = _ordered(new_deltas, new_cq, new_tres)
    old_deltas, old_tres = _ordered(old_deltas, old_tres)
    tau, first, masks = _both_sides(new_deltas, new_tres, old_deltas, old_tres, new_cq, t_nom,
                                    "clock-to-output lies 2τ above t_nom", _first_point_range)
    shallow = float(new_deltas[first])
    return _edge(new_deltas, new_cq, new_tres, old_deltas, old_tres, masks, float(new_cq[first] - new_tres[first]),
                 t_nom, tau, shallow, TIE_FIRST, (shallow, shallow))


def _first_point_range(deltas: np.ndarray, times: np.ndarray, start: float) -> np.ndarray:
    first = int(np.searchsorted(-deltas, -start))
    last = first + _noise_cut(deltas[first:], times[first:])
    mask = np.zeros(len(deltas), dtype=bool)
    mask[first:last] = True
    if mask.sum() < MIN_POINTS:
        raise FitError(f"only {int(mask.sum())} clean points from an offset of {float(start):.2g} down; "
                       f"{MIN_POINTS} are needed")
    return mask


@dataclass(frozen=True)
class LoopFit:
    tau: float
    start: float
    new: SideFit
    old: SideFit


def loop_fit(new_deltas, new_tres, old_deltas, old_tres) -> LoopFit:
    """τ of a loop from its own resolution times on both sides of s0, where no output edge marks a clean capture.

    The fit starts at the largest offset whose t_res on the new side lies 2τ above that of the shallowest run and
    from which the slope has settled, and runs on each side down to the first noisy point.
    """
    new_deltas, new_tres = _ordered(new_deltas, new_tres)
    old_deltas, old_tres = _ordered(old_deltas, old_tres)
    if len(new_deltas) < 2:
        raise FitError("a fit needs more than one point")
    tau, first, masks = _both_sides(new_deltas, new_tres, old_deltas, old_tres, new_tres, float(new_tres[0]),
                                    "resolution time lies 2τ above that of the shallowest run")
    new = side_fit(new_deltas[masks[0]], new_tres[masks[0]], 0.0, 0.0, tau)
    old = side_fit(old_deltas[masks[1]], old_tres[masks[1]], 0.0, 0.0, tau)
    return LoopFit(0.5 * (new.tau + old.tau), float(new_deltas[first]), new, old)


def _kept(deltas: np.ndarray, keep) -> np.ndarray:
    """A mask of the offsets in keep, each of which must be one of deltas."""
    keep = np.asarray(sorted(keep, reverse=True), dtype=float)
    mask = np.isin(deltas, keep)
    if mask.sum() != len(keep):
        raise FitError("an offset to fit over has no run")
    if mask.sum() < MIN_POINTS:
        raise FitError(f"only {int(mask.sum())} points to fit over; {MIN_POINTS} are needed")
    return mask


def fit_edge_over(new_deltas, new_cq, new_tres, old_deltas, old_tres, t_nom: float, new_keep, old_keep) -> EdgeFit:
    """τ and Tw of one data edge over the given offsets of each side, with no choice of range: the fit that a proof's
    runs and the setting's own runs are both put through once the fit's range is fixed. The tie is taken as fit_edge
    takes it, over the new side's runs down to the deepest offset fitted."""
    new_deltas, new_cq, new_tres = _ordered(new_deltas, new_cq, new_tres)
    old_deltas, old_tres = _ordered(old_deltas, old_tres)
    masks = (_kept(new_deltas, new_keep), _kept(old_deltas, old_keep))
    guess = float(np.median(_slopes(new_deltas[masks[0]], new_tres[masks[0]])))
    tau = 0.5 * (side_fit(new_deltas[masks[0]], new_tres[masks[0]], 0.0, 0.0, guess).tau
                 + side_fit(old_deltas[masks[1]], old_tres[masks[1]], 0.0, 0.0, guess).tau)
    end = int(np.flatnonzero(masks[0])[-1]) + 1
    offset, at, where, pair = tie(new_deltas, new_cq, new_tres, end, t_nom + TIE_TAUS * tau)
    return _edge(new_deltas, new_cq, new_tres, old_deltas, old_tres, masks, offset, t_nom, tau, at, where, pair)


def loop_fit_over(new_deltas, new_tres, old_deltas, old_tres, new_keep, old_keep) -> LoopFit:
    """τ of a loop over the given offsets of each side, with no choice of range."""
    new_deltas, new_tres = _ordered(new_deltas, new_tres)
    old_deltas, old_tres = _ordered(old_deltas, old_tres)
    masks = (_kept(new_deltas, new_keep), _kept(old_deltas, old_keep))
    guess = float(np.median(_slopes(new_deltas[masks[0]], new_tres[masks[0]])))
    new = side_fit(new_deltas[masks[0]], new_tres[masks[0]], 0.0, 0.0, guess)
    old = side_fit(old_deltas[masks[1]], old_tres[masks[1]], 0.0, 0.0, guess)
    return LoopFit(0.5 * (new.tau + old.tau), float(new_deltas[masks[0]][0]), new, old)
