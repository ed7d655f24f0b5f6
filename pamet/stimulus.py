"""Input waveforms built from the corner's normalised driver waveform."""

from __future__ import annotations

import math
import re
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


def waveform(conventions, vdd: float, start_high: bool, edges: list[Edge], start: float = 0.0) -> list[tuple[float, float]]:
    """PWL points (s, V) of a signal that starts at a rail at time start and makes the given edges in turn."""
    level = start_high
    points = [(start, vdd if level else 0.0)]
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


# One time base for both inputs of a skew search

UNIT = 2.0 ** -60
SPACING_QUANTUM = 256
EDGE_POINTS = 160
MAX_POINTS = 10000
TIME_BASE_TAIL = 3.0


def spacing_units(edge: float, edge_points: int) -> int:
    """A spacing of edge/edge_points in whole time units (2^-60 s), so that every multiple of it is exact, cut to
    a multiple of 256 units (0.22 fs) so that it can be halved eight times."""
    if isinstance(edge_points, bool) or not (isinstance(edge_points, int) and edge_points > 0) or not (
            math.isfinite(edge) and edge > 0):
        raise StimulusError(f"can't space {edge_points!r} points over an edge of {edge!r} s")
    units = math.floor(edge / edge_points / UNIT / SPACING_QUANTUM) * SPACING_QUANTUM
    if units < 1:
        raise StimulusError(f"an edge of {edge!r} s can't take {edge_points} points")
    return units


@dataclass(frozen=True)
class Window:
    """An input sampled every spacing from start to end, the ends given from the closing edge, all in time units."""

    spacing: int
    start: int
    end: int

    def __post_init__(self):
        if not all(isinstance(value, int) and not isinstance(value, bool) for value in (self.spacing, self.start,
                                                                                          self.end)):
            raise StimulusError(f"a window of {self.spacing!r}, {self.start!r} and {self.end!r} time units is not "
                                "whole numbers")
        if self.spacing <= 0:
            raise StimulusError(f"a spacing of {self.spacing!r} time units is not positive")
        if self.start >= self.end:
            raise StimulusError(f"a window from {self.start!r} to {self.end!r} time units is empty")

    @property
    def seconds(self) -> float:
        return self.spacing * UNIT

    @property
    def most(self) -> int:
        """The most points the window can take, wherever the closing edge lies."""
        return (self.end - self.start) // self.spacing + 3

    def indices(self, closing: int) -> range:
        """The multiples of the spacing, in absolute time, that the window takes about a closing edge (time units)."""
        return range((closing + self.start) // self.spacing, -((-(closing + self.end)) // self.spacing) + 1)


def units(seconds: float) -> int:
    """A time in whole time units, nearest."""
    if not math.isfinite(seconds):
        raise StimulusError(f"{seconds!r} s is not a time")
    return round(seconds / UNIT)


@dataclass(frozen=True)
class TimeBase:
    """Where CLK and D of one search are sampled: each input on multiples of its own spacing in absolute time, the
    coarser spacing a whole multiple of the finer, over windows set about the closing edge.

    skews is the range of data-to-clock skews whose data edge lies wholly inside the data window, and lead the
    timeline's lead that every run of the search keeps.
    """

    edge_points: int
    clock: Window
    data: Window
    skews: tuple[float, float]
    lead: float | None = None

    def __post_init__(self):
        fine, coarse = sorted((self.clock.spacing, self.data.spacing))
        if coarse % fine:
            raise StimulusError(f"the spacings of CLK and D, {self.clock.spacing} and {self.data.spacing} time units, "
                                "are not whole multiples of one another")
        if not self.skews[0] < self.skews[1]:
            raise StimulusError(f"the skew range {self.skews!r} is empty")
        for name, window in (("CLK", self.clock), ("D", self.data)):
            if window.most > MAX_POINTS:
                raise StimulusError(f"{name} could take {window.most} points on the time base, past the limit of "
                                    f"{MAX_POINTS}")

    @property
    def fine(self) -> int:
        return min(self.clock.spacing, self.data.spacing)

    def covers(self, skew: float) -> bool:
        return self.skews[0] <= skew <= self.skews[1]

    def refined(self) -> TimeBase:
        """The same windows at half of both spacings."""
        if self.clock.spacing % 2 or self.data.spacing % 2:
            raise StimulusError("a spacing of an odd number of time units can't be halved")
        return TimeBase(2 * self.edge_points, Window(self.clock.spacing // 2, self.clock.start, self.clock.end),
                        Window(self.data.spacing // 2, self.data.start, self.data.end), self.skews, self.lead)


def time_base(conventions, clock_slew_ns: float, data_slew_ns: float, skews: tuple[float, float],
              edge_points: int = EDGE_POINTS, lead: float | None = None) -> TimeBase:
    """The time base of a search whose data edges cross the threshold between skews[1] and skews[0] before the
    closing edge: the clock's window over its closing edge, the data's over every one of its edges, each carried
    three edge lengths past the edge's end."""
    clock_edge = edge_length(conventions, clock_slew_ns)
    data_edge = edge_length(conventions, data_slew_ns)
    clock_units = spacing_units(clock_edge, edge_points)
    data_units = spacing_units(data_edge, edge_points)

    # the coarser spacing is cut to a whole multiple of the finer
    if clock_units <= data_units:
        data_units -= data_units % clock_units
    else:
        clock_units -= clock_units % data_units
    _, clock_crossing = edge_shape(conventions, clock_slew_ns, True)
    _, data_rise = edge_shape(conventions, data_slew_ns, True)
    _, data_fall = edge_shape(conventions, data_slew_ns, False)
    data_crossing = max(data_rise, data_fall)
    low, high = skews
    clock = Window(clock_units, units(-clock_crossing) - 1,
                   units(clock_edge - clock_crossing + TIME_BASE_TAIL * clock_edge) + 1)
    data = Window(data_units, units(-high - data_crossing) - 1,
                  units(-low + data_edge - min(data_rise, data_fall) + TIME_BASE_TAIL * data_edge) + 1)
    return TimeBase(edge_points, clock, data, (low, high), lead)


def _value(points: list[tuple[float, float]], time: float) -> float:
    """The PWL level at time, held flat before the first point and after the last."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def sample(points: list[tuple[float, float]], window: Window, closing: float, fine: int,
           levels: list[tuple[float, float]] | None = None) -> list[tuple[float, float]]:
    """An input on the time base: inside its window the level at every multiple of its spacing, and outside it its
    own points, each moved to the nearest multiple of the finer spacing, so no two inputs' points lie closer than
    that. closing must be a whole number of time units.

    levels, where given, is the same input with its times taken from the closing edge, and the levels inside the
    window are read from it at each point's exact time from that edge. A closing edge 60 µs into a run has a
    double-precision step of 1.4e-20 s, so data placed by absolute time would lose a few percent of an offset of
    3e-19 s."""
    edge = units(closing)
    if edge * UNIT != closing:
        raise StimulusError(f"a closing edge at {closing!r} s is not a whole number of time units")
    indices = window.indices(edge)
    first, last = indices[0] * window.spacing, indices[-1] * window.spacing
    if levels is None:
        inside = [(index * window.spacing * UNIT, _value(points, index * window.spacing * UNIT)) for index in indices]
    else:
        inside = [(index * window.spacing * UNIT, _value(levels, (index * window.spacing - edge) * UNIT))
                  for index in indices]
    before, after = [], []
    for time, level in points:
        moved = round(time / (fine * UNIT)) * fine
        if moved < first:
            before.append((moved * UNIT, level))
        elif moved > last:
            after.append((moved * UNIT, level))
    placed = before + inside + after
    if any(b[0] <= a[0] for a, b in zip(placed, placed[1:])):
        raise StimulusError("two points of an input fall on one time of the time base")
    if placed[0][0] < 0:
        raise StimulusError(f"an input point lies before the start of the run at {placed[0][0]!r} s")
    return placed


_SOURCE = re.compile(r"^([VI]\w+)\s+\S+\s+\S+\s+PWL\((.*)\)\s*$", re.MULTILINE)


def source_times(deck: str) -> dict[str, tuple[str, ...]]:
    """The PWL time points of every source of a deck, as written."""
    found = {}
    for name, body in _SOURCE.findall(deck):
        words = body.split()
        if len(words) % 2:
            raise StimulusError(f"source {name} has an odd number of PWL words")
        found[name] = tuple(words[0::2])
    if not found:
        raise StimulusError("the deck has no PWL source")
    return found


def same_time_base(first: str, second: str) -> None:
    """Two decks of one search must put every input point at the very same time; only levels may differ."""
    a, b = source_times(first), source_times(second)
    if set(a) != set(b):
        raise StimulusError(f"the decks drive {sorted(a)} and {sorted(b)}")
    for name in a:
        if a[name] != b[name]:
            moved = next((pair for pair in zip(a[name], b[name]) if pair[0] != pair[1]), None)
            raise StimulusError(f"source {name} has its points at other times"
                                + ("" if moved is None else f" ({moved[0]} against {moved[1]} s)"))


def smallest_gap(deck: str) -> float:
    """The shortest time between two distinct points of all the deck's PWL sources together."""
    times = sorted({float(time) for points in source_times(deck).values() for time in points})
    if len(times) < 2:
        raise StimulusError("the deck's sources have fewer than two distinct points")
    return min(b - a for a, b in zip(times, times[1:]))
