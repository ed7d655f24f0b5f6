"""Lookup tables and their interpolation."""

from __future__ import annotations

from bisect import bisect_right
from dataclasses import dataclass, field


class TableError(ValueError):
    pass


def _interval(axis: tuple[float, ...], x: float) -> int:
    # Points past either end use the outer interval, as STA tools do.
    if len(axis) < 2:
        raise TableError("an axis needs two points to interpolate")
    return min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)


def _check_axis(name: str, axis: tuple[float, ...]) -> None:
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableError(f"{name} is not strictly increasing: {axis}")


@dataclass(frozen=True)
class Table:
    """A one- or two-dimensional table, indices and values in Liberty units."""

    template: str
    variables: tuple[str, ...]
    index_1: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]
    index_2: tuple[float, ...] = field(default=())

    def __post_init__(self):
        _check_axis("index_1", self.index_1)
        _check_axis("index_2", self.index_2)
        if len(self.variables) != (2 if self.index_2 else 1):
            raise TableError(f"table {self.template}: {len(self.variables)} variables for its indices")
        columns = len(self.index_2) or 1
        if len(self.values) != len(self.index_1) or any(len(row) != columns for row in self.values):
            raise TableError(f"table {self.template}: values are not {len(self.index_1)} x {columns}")

    def lookup(self, x1: float, x2: float | None = None) -> float:
        i = _interval(self.index_1, x1)
        u = (x1 - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i])
        if not self.index_2:
            if x2 is not None:
                raise TableError(f"table {self.template} has one index")
            return (1 - u) * self.values[i][0] + u * self.values[i + 1][0]
        if x2 is None:
            raise TableError(f"table {self.template} has two indices")
        j = _interval(self.index_2, x2)
        v = (x2 - self.index_2[j]) / (self.index_2[j + 1] - self.index_2[j])
        z = self.values
        return ((1 - u) * (1 - v) * z[i][j] + u * (1 - v) * z[i + 1][j]
                + (1 - u) * v * z[i][j + 1] + u * v * z[i + 1][j + 1])
