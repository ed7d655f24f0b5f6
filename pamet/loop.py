"""Trip point, small-signal G and C of a storage loop, and its regeneration time constant τ_loop."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from pamet import netlists, sim
from pamet.measure import Bench, MeasureError

START_FREQUENCY = 1e9
LOWEST_FREQUENCY = 100.0
CONDUCTANCE_DIVISOR = 100
FREQUENCY_SETTLE = 0.01
MAX_ITERATIONS = 20
SWEEP_POINTS = 1000


class LoopError(MeasureError):
    pass


@dataclass(frozen=True)
class LoopPoint:
    loop: str
    trip: float
    complement: float
    frequency: float
    conductance: tuple[tuple[float, float], tuple[float, float]]
    capacitance: tuple[tuple[float, float], tuple[float, float]]
    tau_loop: float
    tau_r: float
    iterations: int


def _values(bench: Bench, loop: dict) -> dict:
    held = [(pin.lower(), bench.vdd if high else 0.0) for pin, high in sorted(loop["held"].items())]
    netlist = netlists.loop_netlist(bench.cell, (loop["true"], loop["complement"]))
    return bench.deck_values(loop=loop["name"], held=held, netlist=str(netlist.resolve()),
                             true_node=loop["true"], complement_node=loop["complement"])


def trip_point(bench: Bench, loop: dict) -> tuple[float, float]:
    """Force the true node across the supply; the loop's own current into it vanishes at the trip point."""
    low, high = 0.05 * bench.vdd, 0.95 * bench.vdd
    deck = sim.render("loop_op.sp", **_values(bench, loop), low=low, high=high, step=(high - low) / SWEEP_POINTS)
    result = sim.run(deck, needs=("trip", "complement"))
    if result.get("trip_second") is not None:
        raise LoopError("more than one trip point between 5% and 95% of the supply")
    return result.value("trip"), result.value("complement")


def admittance(bench: Bench, loop: dict, trip: float, complement: float, frequency: float) -> np.ndarray:
    """Y(jω) of the two loop nodes, both held at the trip point, as current into the cell per volt."""
    y = np.zeros((2, 2), dtype=complex)
    for column, driven in enumerate(("true", "complement")):
        deck = sim.render("loop_ac.sp", **_values(bench, loop), frequency=frequency, driven=driven,
                          true_level=trip, complement_level=complement)
        names = ("true_re", "true_im", "complement_re", "complement_im")
        result = sim.run(deck, needs=names)
        true_re, true_im, comp_re, comp_im = (result.value(name) for name in names)
        y[0, column] = -complex(true_re, true_im)
        y[1, column] = -complex(comp_re, comp_im)
    return y


def time_constant(conductance: np.ndarray, capacitance: np.ndarray) -> float:
    """1/λ for the one positive eigenvalue λ of C·dv/dt = -G·v."""
    eigenvalues = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
    positive = [value.real for value in eigenvalues if value.real > 0 and abs(value.imag) <= 1e-9 * abs(value.real)]
    if len(positive) != 1:
        raise LoopError(f"the loop should have one real positive eigenvalue and has {eigenvalues}")
    return 1.0 / positive[0]


def memo_time_constant(conductance: np.ndarray, capacitance: np.ndarray) -> float:
    """τr = C_tot/(g_d(A0 - 1)) of "Circuit Analysis of Self-Timed Elements for NMOS VLSI Systems", section 5.2.

    The memo takes two equal inverters. Ours differ, so each node gets its own C_tot/(g_d(A0 - 1)) with
    g_d·A0 the transconductance that drives it and C_tot its capacitance to the other node counted twice (the
    two nodes swing in opposite directions), and τr is the geometric mean of the two.
    """
    per_node = []
    for node, other in ((0, 1), (1, 0)):
        drive = abs(conductance[node, other]) - conductance[node, node]
        total = capacitance[node, node] - capacitance[node, other]
        if drive <= 0 or total <= 0:
            raise LoopError(f"node {node} of the loop has no gain over its own conductance, or no capacitance")
        per_node.append(total / drive)
    return math.sqrt(per_node[0] * per_node[1])


def analyse(bench: Bench, which: str = "loop") -> LoopPoint:
    """τ_loop with C at f = 1/(2π·τ_loop) and G at f/100, iterated from 1 GHz until f moves by less than 1%.

    G is taken well below the loop's rate because at the rate itself the real part of Y also holds the loss of
    the RC branch through the slave's transmission gate, which a growing exponential does not see. A fixed
    frequency can't serve every corner, since the rate runs from about 4 GHz to 80 kHz over ours. Where G at
    f/100 still lies above a slow loop's rate, no eigenvalue is positive, and f is divided by 100 and tried
    again, down to 100 Hz.
    """
    loop = bench.info[which]
    where = f"{bench.cell} at {bench.corner.name}, {loop['name']} loop"
    try:
        trip, complement = trip_point(bench, loop)
    except LoopError as error:
        raise LoopError(f"{where}: {error}") from None
    frequency = START_FREQUENCY
    for iteration in range(1, MAX_ITERATIONS + 1):
        conductance = admittance(bench, loop, trip, complement, frequency / CONDUCTANCE_DIVISOR).real
        capacitance = admittance(bench, loop, trip, complement, frequency).imag / (2 * math.pi * frequency)
        try:
            tau = time_constant(conductance, capacitance)
        except LoopError as error:
            if frequency / CONDUCTANCE_DIVISOR >= LOWEST_FREQUENCY:
                frequency /= CONDUCTANCE_DIVISOR
                continue
            raise LoopError(f"{where}, down to {frequency:.4g} Hz: {error}") from None
        following = 1 / (2 * math.pi * tau)
        if abs(following - frequency) < FREQUENCY_SETTLE * frequency:
            return LoopPoint(loop["name"], trip, complement, frequency,
                             tuple(map(tuple, conductance.tolist())), tuple(map(tuple, capacitance.tolist())),
                             tau, memo_time_constant(conductance, capacitance), iteration)
        frequency = following
    raise LoopError(f"{where}: frequency did not settle within {MAX_ITERATIONS} iterations")
