"""What a characterisation yields for one cell at one corner, ready for the writers."""

from __future__ import annotations

from dataclasses import dataclass, field

from pamet.tables import Table


@dataclass
class Pin:
    name: str
    direction: str
    clock: bool = False
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    tables: dict[str, Table]
    timing_sense: str | None = None


@dataclass
class CellModel:
    cell: str
    corner: str
    area: float
    pins: list[Pin]
    ff: dict[str, object]
    arcs: list[Arc]
    notes: list[str] = field(default_factory=list)
