"""Input waveforms built from the corner's normalised driver waveform."""

from __future__ import annotations

import math
from dataclasses import dataclass


class StimulusError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One input edge, placed by the time (s) at which it crosses the library's input threshold."""

    time: float
    rising: bool
    slew_ns: float


def edge_shape(conventions, slew_ns: float, rising: bool) -> tuple[list[tuple[float, float]], float]:
    """Points (s from the start, normalised level) of one edge, and the time at which it crosses the threshold."""
    points = [(t * conventions.time_scale, level) for t, level in conventions.driver_edge(slew_ns)]
    if points[0][1] != 0.0 or points[-1][1] != 1.0 or any(b[0] < a[0] for a, b in zip(points, points[1:])):
        raise StimulusError(f"driver waveform at {slew_ns} ns does not run from 0 to 1 in time")
    key = "input_threshold_pct_rise" if rising else "input_threshold_pct_fall"
    threshold = conventions.thresholds[key] / 100
    level = threshold if rising else 1 - threshold
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 <= level <= v1 and v1 > v0:
            crossing = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            break
    else:
        raise StimulusError(f"driver waveform at {slew_ns} ns never reaches {level}")
    if not rising:
        points = [(t, 1 - v) for t, v in points]
    return points, crossing


def edge_length(conventions, slew_ns: float) -> float:
    """Full swing time of one edge (s)."""
    return conventions.driver_edge(slew_ns)[-1][0] * conventions.time_scale


def waveform(conventions, vdd: float, start_high: bool, edges: list[Edge]) -> list[tuple[float, float]]:
    """PWL points (s, V) of a signal that starts at a rail and makes the given edges in turn."""
    level = start_high
    points = [(0.0, vdd if level else 0.0)]
    for edge in edges:
        if edge.rising == level:
            raise StimulusError(f"edge at {edge.time!r} s repeats the level the signal already has")
        shape, crossing = edge_shape(conventions, edge.slew_ns, edge.rising)
        start = edge.time - crossing
        if start <= points[-1][0]:
            raise StimulusError(f"edge at {edge.time!r} s starts before the previous one has ended")
        points += [(start + t, v * vdd) for t, v in shape]
        level = edge.rising
    return points


def densify(points: list[tuple[float, float]], spacing: float, tail: float = 0.0) -> list[tuple[float, float]]:
    """The same waveform with extra points on every moving segment and for tail after it, none more than spacing apart.

    ngspice breaks its time step at each PWL point, so this bounds the step while an edge moves and while the
    cell answers it, and leaves it free on the rest of the flat stretches between edges.
    """
    if not spacing > 0:
        raise StimulusError(f"a point spacing of {spacing!r} s can't bound a step")
    dense = [points[0]]
    moved = False
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 != v0:
            end = t1
        else:
            end = min(t1, t0 + tail) if moved else t0
        if end - t0 > spacing:
            pieces = math.ceil((end - t0) / spacing)
            dense += [(t0 + (end - t0) * k / pieces, v0 + (v1 - v0) * (end - t0) / (t1 - t0) * k / pieces)
                      for k in range(1, pieces)]
            if end < t1:
                dense.append((end, v0 + (v1 - v0) * (end - t0) / (t1 - t0)))
        dense.append((t1, v1))
        moved = v1 != v0

    # a waveform that ends on an edge holds its level past the last point, so its tail is added here
    if moved and tail > spacing:
        t_last, level = dense[-1]
        pieces = math.ceil(tail / spacing)
        dense += [(t_last + tail * k / pieces, level) for k in range(1, pieces + 1)]
    return dense
