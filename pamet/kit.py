"""Conventions, table grids, cell areas and device models read from the installed kit."""

from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import TYPE_CHECKING

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from pamet.tables import Table, TableError

if TYPE_CHECKING:
    from pamet.corners import Corner

LIBRARY = "sky130_fd_sc_hd"
WAVEFORM_VARIABLES = ("input_net_transition", "normalized_voltage")
UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLDS = tuple(
    f"{kind}_pct_{edge}"
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")
    for edge in ("rise", "fall")
)

_TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
_CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)
_BRACE_TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)


class KitError(Exception):
    pass


# Kit locations

def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value).absolute()
    if not root.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return root


def liberty_dir() -> Path:
    folder = pdk_root() / "sky130A" / "libs.ref" / LIBRARY / "lib"
    if not folder.is_dir():
        raise KitError(f"the kit has no Liberty folder {folder}")
    return folder


def shipped_liberty(corner_name: str) -> Path:
    path = liberty_dir() / f"{LIBRARY}__{corner_name}.lib"
    if not path.is_file():
        raise KitError(f"no shipped Liberty for corner {corner_name}: {path} is missing")
    return path


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error


# Device models

def model_header(process: str) -> list[str]:
    """SPICE lines that load the device models of one process section of the combined library."""
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return _section_cards(path, process, ())


def _include(folder: Path, name: str, where: str) -> Path:
    path = Path(os.path.normpath(folder / name.strip().strip("\"'")))
    if not path.is_file():
        raise KitError(f"{where}: {path} is missing")
    return path


def _section_cards(path: Path, section: str, open_sections: tuple[tuple[Path, str], ...]) -> list[str]:
    if (path, section) in open_sections:
        raise KitError(f"{path.name}: section {section} includes itself")
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    lines = _read(path).splitlines()
    starts = [number for number, words in enumerate(line.split() for line in lines)
              if words[:1] and words[0].lower() == ".lib" and words[1:] == [section]]
    if len(starts) != 1:
        raise KitError(f"{path.name}: expected one section .lib {section}, found {len(starts)}")
    start = starts[0]

    cards: list[str] = []
    continues = False
    for number in range(start + 1, len(lines)):
        line = lines[number].rstrip()
        words = line.split()
        where = f"{path.name} line {number + 1}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        if keyword == ".endl":
            return cards
        if keyword in (".include", ".inc"):
            name = line.strip()[len(words[0]):]
            cards.append(f'.include "{_include(path.parent, name, where)}"')
            continues = False
        elif keyword == ".lib":
            if len(words) != 3:
                raise KitError(f"{where}: nested section without a file: {line.strip()}")
            nested = _include(path.parent, words[1], where)
            cards.extend(_section_cards(nested, words[2], open_sections + ((path, section),)))
            continues = False
        elif keyword.startswith("."):
            cards.append(line)
            continues = True
        elif keyword.startswith("+") and continues:
            cards.append(line)
        else:
            raise KitError(f"{where}: unexpected line in section {section}: {line.strip()}")
    raise KitError(f"{path.name}: section {section} has no .endl")


# Liberty text, cut to the header and one cell

def _group_end(text: str, start: int, where: str) -> int:
    depth = 0
    for token in _BRACE_TOKENS.finditer(text, start):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return token.end()
            if depth < 0:
                break
    raise KitError(f"{where}: braces do not close")


def _depth(text: str) -> int:
    depth = 0
    for token in _BRACE_TOKENS.finditer(text):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
    return depth


def _cell_starts(text: str, cell: str, start: int) -> list[int]:
    # A plain find is far faster than a multiline regex over the 12 MB file
    key = f'"{cell}"'
    starts = []
    at = text.find(key, start)
    while at >= 0:
        line_start = text.rfind("\n", 0, at) + 1
        if re.fullmatch(r"[ \t]*cell[ \t]*\([ \t]*", text[line_start:at]):
            starts.append(line_start)
        at = text.find(key, at + len(key))
    return starts


@functools.lru_cache(maxsize=None)
def _parse(path: Path, cell: str | None) -> Group:
    # Parsing the whole file takes about 14 s, so parse the header and at most one cell.
    text = _read(path)
    first = _CELL_START.search(text)
    if first is None:
        raise KitError(f"{path.name} has no cell group")
    header = text[:first.start()]
    if _depth(header) != 1:
        raise KitError(f"{path.name}: the library header is cut or garbled, its braces do not balance")

    body = ""
    if cell is not None:
        starts = _cell_starts(text, cell, first.start())
        if len(starts) != 1:
            raise KitError(f"{path.name} has {len(starts)} cell groups named {cell}, expected one")
        body = text[starts[0]:_group_end(text, starts[0], f"{path.name} cell {cell}")]

    try:
        library = parse_liberty(header + body + "\n}\n")
    except Exception as error:
        raise KitError(f"{path.name}: cannot parse: {error}") from error
    if library.group_name != "library":
        raise KitError(f"{path.name} does not start with a library group")
    return library


# Attribute access

def _text(value: object, where: str) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    # The parser returns a bare word for an unquoted value, and ";" for an empty one
    if isinstance(value, str) and re.fullmatch(r"[\w.+-]+", value):
        return value
    raise KitError(f"{where}: {value!r} is not a string")


def _one(group: Group, name: str, where: str) -> object:
    values = group.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{where}: expected one {name}, found {len(values)}")
    return values[0]


def _number(group: Group, name: str, where: str) -> float:
    value = _one(group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where}: {name} is not a number: {value!r}")
    return float(value)


def _string(group: Group, name: str, where: str) -> str:
    return _text(_one(group, name, where), f"{where} {name}")


def _row(value: object, where: str) -> tuple[float, ...]:
    try:
        return tuple(float(item) for item in _text(value, where).split(","))
    except ValueError as error:
        raise KitError(f"{where}: {error}") from error


def _index(group: Group, name: str, where: str) -> tuple[float, ...]:
    value = _one(group, name, where)
    if not isinstance(value, list) or len(value) != 1:
        raise KitError(f"{where}: {name} is not one list of numbers")
    return _row(value[0], f"{where} {name}")


def _one_group(parent: Group, kind: str, name: str, where: str) -> Group:
    groups = parent.get_groups(kind, name)
    if len(groups) != 1:
        raise KitError(f"{where}: expected one {kind} ({name}), found {len(groups)}")
    return groups[0]


def _templates(library: Group, where: str) -> dict[str, tuple[str, ...]]:
    templates: dict[str, tuple[str, ...]] = {}
    for group in library.get_groups("lu_table_template"):
        if len(group.args) != 1:
            raise KitError(f"{where}: lu_table_template with arguments {group.args}")
        name = _text(group.args[0], where)
        if name in templates:
            raise KitError(f"{where}: template {name} is defined twice")
        variables = []
        for number in (1, 2, 3):
            if f"variable_{number}" in group:
                variables.append(_string(group, f"variable_{number}", f"{where} template {name}"))
            elif any(f"variable_{later}" in group for later in range(number + 1, 4)):
                raise KitError(f"{where}: template {name} skips variable_{number}")
        if not variables:
            raise KitError(f"{where}: template {name} has no variables")
        templates[name] = tuple(variables)
    return templates


# Library conventions

@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class Conventions:
    source: str
    library_units: dict[str, str]
    capacitive_load_unit: tuple[float, str]
    time_scale: float
    cap_scale: float
    thresholds: dict[str, float]
    slew_derate_from_library: float
    operating_conditions: OperatingConditions
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    voltage_map: dict[str, float]
    default_max_transition: float
    driver_waveform: Table
    driver_waveform_name: str
    templates: dict[str, tuple[str, ...]]

    def driver_edge(self, slew: float) -> list[tuple[float, float]]:
        """(time from the start of the edge, normalised voltage) of one input edge, in library time units."""
        if slew <= 0:
            raise KitError(f"slew {slew} is not positive")
        return [(self.driver_waveform.lookup(slew, level), level) for level in self.driver_waveform.index_2]


def _time_scale(unit: str, where: str) -> float:
    match = re.fullmatch(r"(1|10|100)([a-z]+)", unit)
    if match is None or match.group(2) not in _TIME_UNITS:
        raise KitError(f"{where}: time_unit {unit!r} is not a Liberty time unit")
    return float(match.group(1)) * _TIME_UNITS[match.group(2)]


def _capacitive_load_unit(library: Group, where: str) -> tuple[tuple[float, str], float]:
    value = _one(library, "capacitive_load_unit", where)
    if not isinstance(value, list) or len(value) != 2 or not isinstance(value[0], (int, float)):
        raise KitError(f"{where}: capacitive_load_unit {value!r} is not (number, unit)")
    scale, unit = float(value[0]), _text(value[1], where).lower()
    if unit not in _CAP_UNITS or scale <= 0:
        raise KitError(f"{where}: capacitive_load_unit {value!r} is not in ff or pf")
    return (scale, unit), scale * _CAP_UNITS[unit]


def _driver_waveform(library: Group, templates: dict[str, tuple[str, ...]], where: str) -> tuple[Table, str]:
    groups = library.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise KitError(f"{where}: expected one normalized_driver_waveform, found {len(groups)}")
    group = groups[0]
    if len(group.args) != 1:
        raise KitError(f"{where}: normalized_driver_waveform names no template")
    template = _text(group.args[0], where)
    if templates.get(template) != WAVEFORM_VARIABLES:
        raise KitError(f"{where}: driver waveform template {template} does not have variables {WAVEFORM_VARIABLES}")
    values = _one(group, "values", where)
    if not isinstance(values, list):
        raise KitError(f"{where}: driver waveform values are not rows of numbers")
    try:
        table = Table(template, WAVEFORM_VARIABLES, _index(group, "index_1", where),
                      tuple(_row(row, f"{where} driver waveform") for row in values),
                      _index(group, "index_2", where))
    except TableError as error:
        raise KitError(f"{where}: driver waveform: {error}") from error
    return table, _string(group, "driver_waveform_name", where)


@functools.lru_cache(maxsize=None)
def _shipped_conventions(path: Path, source: str) -> Conventions:
    library = _parse(path, None)
    where = path.name

    if library.args != [f"{LIBRARY}__{source}"]:
        raise KitError(f"{where}: library is named {library.args}")
    units = {attribute.name: _text(attribute.value, f"{where} {attribute.name}")
             for attribute in library.attributes if attribute.name.endswith("_unit")
             and not isinstance(attribute.value, list)}
    for name in UNIT_ATTRIBUTES:
        if name not in units:
            raise KitError(f"{where}: no {name}")
    load_unit, cap_scale = _capacitive_load_unit(library, where)

    default = _string(library, "default_operating_conditions", where)
    if default != source:
        raise KitError(f"{where}: default operating conditions are {default}, not {source}")
    group = _one_group(library, "operating_conditions", default, where)
    conditions = OperatingConditions(
        default,
        _number(group, "process", where),
        _number(group, "voltage", where),
        _number(group, "temperature", where),
        _string(group, "tree_type", where),
    )

    voltage_map: dict[str, float] = {}
    for value in library.get_attributes("voltage_map"):
        if not isinstance(value, list) or len(value) != 2 or not isinstance(value[1], (int, float)):
            raise KitError(f"{where}: voltage_map {value!r} is not (name, volts)")
        voltage_map[_text(value[0], where)] = float(value[1])
    if not voltage_map:
        raise KitError(f"{where}: no voltage_map")

    templates = _templates(library, where)
    waveform, waveform_name = _driver_waveform(library, templates, where)
    conventions = Conventions(
        source=source,
        library_units=units,
        capacitive_load_unit=load_unit,
        time_scale=_time_scale(units["time_unit"], where),
        cap_scale=cap_scale,
        thresholds={name: _number(library, name, where) for name in THRESHOLDS},
        slew_derate_from_library=_number(library, "slew_derate_from_library", where),
        operating_conditions=conditions,
        nom_process=_number(library, "nom_process", where),
        nom_voltage=_number(library, "nom_voltage", where),
        nom_temperature=_number(library, "nom_temperature", where),
        voltage_map=voltage_map,
        default_max_transition=_number(library, "default_max_transition", where),
        driver_waveform=waveform,
        driver_waveform_name=waveform_name,
        templates=templates,
    )
    if conventions.nom_voltage != conditions.voltage or conventions.nom_temperature != conditions.temperature:
        raise KitError(f"{where}: nominal voltage and temperature differ from operating conditions {default}")
    return conventions


def conventions(corner: Corner) -> Conventions:
    shipped = _shipped_conventions(shipped_liberty(corner.conventions_from), corner.conventions_from)
    conditions = shipped.operating_conditions
    copied = {
        "library_units": dict(shipped.library_units),
        "thresholds": dict(shipped.thresholds),
        "templates": dict(shipped.templates),
        "voltage_map": dict(shipped.voltage_map),
    }

    if corner.origin == "kit":
        if corner.conventions_from != corner.name:
            raise KitError(f"kit corner {corner.name} takes conventions from {corner.conventions_from}")
        if abs(conditions.voltage - corner.vdd) > 1e-9 or abs(conditions.temperature - corner.temp) > 1e-9:
            raise KitError(f"{corner.name}: the shipped header gives {conditions.voltage} V, {conditions.temperature} C")
        return replace(shipped, **copied)

    if corner.origin != "ours":
        raise KitError(f"corner {corner.name} has unknown origin {corner.origin!r}")

    # Only supply entries move to our voltage, ground entries stay at zero
    copied["voltage_map"] = {name: corner.vdd if volts == conditions.voltage else volts
                             for name, volts in shipped.voltage_map.items()}
    renamed = OperatingConditions(corner.name, conditions.process, corner.vdd, corner.temp, conditions.tree_type)
    return replace(shipped, **copied, operating_conditions=renamed, nom_voltage=corner.vdd, nom_temperature=corner.temp)


# Cell grids

@dataclass(frozen=True)
class ShippedTable:
    pin: str
    related_pin: str
    timing_type: str
    table: str
    template: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] = ()


def _cell(corner: Corner, cell: str) -> tuple[Group, Group, str]:
    path = shipped_liberty(corner.conventions_from)
    library = _parse(path, cell)
    group = _one_group(library, "cell", cell, path.name)
    for kind in ("bus", "bundle"):
        if group.get_groups(kind):
            raise KitError(f"{path.name} cell {cell}: {kind} pins are not read")
    return library, group, f"{path.name} cell {cell}"


def pin_names(corner: Corner, cell: str) -> list[str]:
    _, group, where = _cell(corner, cell)
    return [_text(pin.args[0], where) for pin in group.get_groups("pin")]


def shipped_grids(corner: Corner, cell: str) -> list[ShippedTable]:
    """Template and index values of every timing table of a shipped cell; the values are not read."""
    library, group, where = _cell(corner, cell)
    templates = _templates(library, where)
    grids = []
    for pin in group.get_groups("pin"):
        pin_name = _text(pin.args[0], where)
        for timing in pin.get_groups("timing"):
            place = f"{where} pin {pin_name} timing"
            related_pin = _string(timing, "related_pin", place)
            timing_type = _string(timing, "timing_type", place)
            for table in timing.groups:
                name = table.group_name
                template = _text(table.args[0], place) if len(table.args) == 1 else None
                if template not in templates:
                    raise KitError(f"{place} {name}: template {template} is not defined")
                indices = (_index(table, "index_1", f"{place} {name}"),)
                if len(templates[template]) == 2:
                    indices += (_index(table, "index_2", f"{place} {name}"),)
                elif len(templates[template]) != 1:
                    raise KitError(f"{place} {name}: template {template} has {len(templates[template])} variables")
                grids.append(ShippedTable(pin_name, related_pin, timing_type, name, template, *indices))
    if not grids:
        raise KitError(f"{where} has no timing tables")
    return grids


def degrade_pct(corner: Corner, cell: str) -> float:
    _, group, where = _cell(corner, cell)
    found = set()
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for value in timing.get_attributes("violation_delay_degrade_pct"):
                try:
                    found.add(float(value.value if isinstance(value, EscapedString) else value))
                except (TypeError, ValueError) as error:
                    raise KitError(f"{where}: violation_delay_degrade_pct {value!r}") from error
    if len(found) != 1:
        raise KitError(f"{where}: violation_delay_degrade_pct values {sorted(found)}, expected exactly one")
    return found.pop()


# Cell area

@functools.lru_cache(maxsize=None)
def _macro_sizes(path: Path) -> dict[str, tuple[float, float]]:
    sizes: dict[str, tuple[float, float]] = {}
    macro = None
    for number, line in enumerate(_read(path).splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif macro and words[:1] == ["END"] and words[1:] == [macro]:
            macro = None
        elif macro and words[:1] == ["SIZE"]:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";" or macro in sizes:
                raise KitError(f"{path.name} line {number}: cannot read SIZE of {macro}: {line.strip()}")
            try:
                sizes[macro] = (float(words[1]), float(words[3]))
            except ValueError as error:
                raise KitError(f"{path.name} line {number}: {error}") from error
    return sizes


def cell_area(cell: str) -> float:
    """Cell area in square micrometres from the SIZE of its MACRO in the kit LEF."""
    path = pdk_root() / "sky130A" / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise KitError(f"kit LEF {path} is missing")
    sizes = _macro_sizes(path)
    if cell not in sizes:
        raise KitError(f"{path.name} has no MACRO {cell} with a SIZE")
    width, height = sizes[cell]
    return width * height
