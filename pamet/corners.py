"""The corner table: the kit's shipped corners and our own low-supply corners."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pamet import kit

_NAME = re.compile(r"(tt|ss|ff)_(n?)(\d{2,3})C_(\d)v(\d{2})")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    origin: str
    conventions_from: str


def parse_name(name: str) -> tuple[str, float, float]:
    """Process, supply (V) and temperature (°C) of a corner name such as ss_n40C_1v28."""
    match = _NAME.fullmatch(name)
    if match is None:
        raise CornerError(f"corner name {name!r} is not of the form tt_025C_1v80")
    process, negative, degrees, volts, hundredths = match.groups()
    temp = -float(degrees) if negative else float(degrees)
    return process, float(f"{volts}.{hundredths}"), temp


def _shipped() -> list[Corner]:
    folder = kit.liberty_dir()
    prefix = f"{kit.LIBRARY}__"
    names = sorted(path.stem.removeprefix(prefix) for path in folder.glob(f"{prefix}*.lib"))
    if not names:
        raise CornerError(f"no {kit.LIBRARY} Liberty files in {folder}")

    # The _ccsnoise files repeat a corner with noise data added
    plain = [name for name in names if not name.endswith("_ccsnoise")]
    for name in names:
        if name.endswith("_ccsnoise") and name.removesuffix("_ccsnoise") not in plain:
            raise CornerError(f"{prefix}{name}.lib repeats no shipped corner")

    corners = []
    for name in plain:
        process, vdd, temp = parse_name(name)
        corners.append(Corner(name, process, vdd, temp, "kit", name))
    return corners


def _nearest(shipped: list[Corner], process: str, vdd: float, temp: float) -> str:
    candidates = [c for c in shipped if c.process == process]
    if not candidates:
        raise CornerError(f"no shipped corner of process {process}")
    best = min(candidates, key=lambda c: (round(abs(c.vdd - vdd), 6), round(abs(c.temp - temp), 6)))
    return best.name


def _ours(shipped: list[Corner]) -> list[Corner]:
    path = Path(__file__).with_name("corners.toml")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read {path.name}: {error}") from error

    kit_names = {c.name for c in shipped}
    corners = []
    for name, entry in table.items():
        if not isinstance(entry, dict) or set(entry) != {"process", "vdd", "temp"}:
            raise CornerError(f"{path.name}: [{name}] must give exactly process, vdd and temp")
        if name in kit_names:
            raise CornerError(f"{path.name}: {name} is a shipped corner")
        process, vdd, temp = entry["process"], float(entry["vdd"]), float(entry["temp"])
        named = parse_name(name)
        if named[0] != process or abs(named[1] - vdd) > 1e-9 or abs(named[2] - temp) > 1e-9:
            raise CornerError(f"{path.name}: [{name}] gives {process}, {vdd} V, {temp} C against its name")
        corners.append(Corner(name, process, vdd, temp, "ours", _nearest(shipped, process, vdd, temp)))
    return corners


def corner_table(library: str = kit.LIBRARY) -> list[Corner]:
    if library != kit.LIBRARY:
        raise CornerError(f"library {library!r} is not on this machine, which has {kit.LIBRARY} only")
    shipped = _shipped()
    return shipped + _ours(shipped)


def corner(name: str) -> Corner:
    table = corner_table()
    for entry in table:
        if entry.name == name:
            return entry
    known = ", ".join(entry.name for entry in table)
    raise CornerError(f"unknown corner {name!r}; {kit.LIBRARY} on this machine has: {known}")
