"""The metastability sidecar written beside each Liberty file."""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

from pamet.files import write_atomic
from pamet.stimulus import UNIT, StimulusError, TimeBase, Window

SCHEMA = "pamet-metastability"
VERSION = 5
SUFFIX = ".metastability.json"

TAU_LOOP_AGREEMENT = 0.05
SOURCES = ("measured", "predicted")
TW_REFERENCES = ("t_nom", "closing_edge")
TIES = ("t_nom + 5 tau", "deepest clean run")
EDGES = ("rise", "fall")

_OTHER_TIME_UNIT = re.compile(r"_(s|ms|us|ns|fs|sec|seconds?)$")
_CLOSING_EDGE = re.compile(r"\S+ (rise|fall)")


class SidecarError(ValueError):
    pass


def agrees(tau_loop_error: float) -> bool:
    """Whether a fitted τ lies close enough to τ_loop for its edge to be written."""
    return abs(tau_loop_error) <= TAU_LOOP_AGREEMENT


def path_for(directory: Path, cell: str) -> Path:
    return Path(directory) / f"{cell}{SUFFIX}"


# Field checks

def _text(value, where: str) -> None:
    if not isinstance(value, str) or not value:
        raise SidecarError(f"{where} must be a non-empty string, found {value!r}")


def _number(value, where: str) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SidecarError(f"{where} must be a number, found {value!r}")
    if not math.isfinite(value):
        raise SidecarError(f"{where} must be finite, found {value!r}")


def _not_negative(value, where: str) -> None:
    _number(value, where)
    if value < 0:
        raise SidecarError(f"{where} must not be negative, found {value!r}")


def _positive(value, where: str) -> None:
    _number(value, where)
    if value <= 0:
        raise SidecarError(f"{where} must be positive, found {value!r}")


def _optional(check):
    """A field that may be null where the run had nothing to give, such as a floor below the whole sweep."""
    def optional(value, where: str) -> None:
        if value is not None:
            check(value, where)
    return optional


def _maybe(fields: dict):
    """An object, or null where its part was not run."""
    def check(value, where: str) -> None:
        if value is not None:
            _object(value, fields, where)
    return check


def _fraction(value, where: str) -> None:
    _number(value, where)
    if not 0 < value < 1:
        raise SidecarError(f"{where} must lie between 0 and 1, found {value!r}")


def _count(value, where: str) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SidecarError(f"{where} must be a whole number of points, found {value!r}")


def _points(value, where: str) -> None:
    _count(value, where)
    if value == 0:
        raise SidecarError(f"{where} must be at least one point, found 0")


def _closing_edge(value, where: str) -> None:
    _text(value, where)
    if not _CLOSING_EDGE.fullmatch(value):
        raise SidecarError(f"{where} must be a pin and rise or fall (\"CLK rise\"), found {value!r}")


def _choice(*allowed: str):
    def check(value, where: str) -> None:
        if value not in allowed:
            raise SidecarError(f"{where} must be one of {', '.join(allowed)}, found {value!r}")
    return check


def _records(fields: dict):
    def check(value, where: str) -> None:
        if not isinstance(value, list):
            raise SidecarError(f"{where} must be a list, found {value!r}")
        for number, item in enumerate(value):
            _object(item, fields, f"{where}[{number}]")
    return check


def _some(fields: dict):
    """An object keyed by data edge, holding any of them."""
    def check(value, where: str) -> None:
        if not isinstance(value, dict):
            raise SidecarError(f"{where} must be an object, found {value!r}")
        for edge, item in value.items():
            if edge not in EDGES:
                raise SidecarError(f"{where}: {edge!r} is not a data edge")
            _object(item, fields, f"{where}.{edge}")
    return check


# Layout

_SIDE = {
    "tau_ps": _not_negative,
    "tw_ps": _not_negative,
    "points": _count,
    "residual_ps": _not_negative,
    "shallow_ps": _positive,
    "deep_ps": _positive,
}

_FIT_SIDE = dict(_SIDE, floor_ps=_optional(_positive))

_STEP_PROOF = {
    "half_step_ps": _positive,
    "tau_change": _not_negative,
    "tw_change": _optional(_not_negative),
}

_SPACING_PROOF = {
    "half_clock_spacing_ps": _positive,
    "half_data_spacing_ps": _positive,
    "tau_change": _not_negative,
    "tw_change": _not_negative,
}

_TOLERANCE_PROOF = {
    "against": _text,
    "tau_change": _not_negative,
    "tw_change": _optional(_not_negative),
    "t_res_change_tau": _not_negative,
}

_PROOF = {
    "step": _maybe(_STEP_PROOF),
    "spacing": _maybe(_SPACING_PROOF),
    "tolerance": _maybe(_TOLERANCE_PROOF),
}


def _skew_range(value, where: str) -> None:
    if not isinstance(value, list) or len(value) != 2:
        raise SidecarError(f"{where} must be a list of two skews, found {value!r}")
    for number, item in enumerate(value):
        _number(item, f"{where}[{number}]")
    if not value[0] < value[1]:
        raise SidecarError(f"{where} must run from the smaller skew to the larger, found {value!r}")


_WINDOW = {
    "spacing_ps": _positive,
    "start_ps": _number,
    "end_ps": _number,
}

_TIME_BASE = {
    "clock": _WINDOW,
    "data": _WINDOW,
    "skews_ps": _skew_range,
    "lead_ps": _optional(_positive),
    "closing_ps": _positive,
}

_EDGE = {
    "s0_ps": _number,
    "t_nom_ps": _number,
    "tau_ps": _not_negative,
    "tau_difference_ps": _number,
    "tw_ps": _not_negative,
    "tau_loop_error": _number,
    "tw_reference": _choice(*TW_REFERENCES),
    "offset_ps": _number,
    "offset_delta_ps": _positive,
    "tie": _choice(*TIES),
    "source": _choice(*SOURCES),
    "new": _FIT_SIDE,
    "old": _FIT_SIDE,
    "clock_to_q": _SIDE,
    "q_excursion_v": _not_negative,
    "q_excursion_delta_ps": _positive,
    "unresolved": _records({"skew_ps": _number}),
    "time_base": _TIME_BASE,
    "proof": _PROOF,
}

_LEFT_OUT = {
    "tau_ps": _not_negative,
    "tau_loop_error": _number,
    "reason": _text,
}

_TOLERANCES = {
    "tolerance": _text,
    "reltol": _positive,
    "vntol_v": _positive,
    "abstol_a": _positive,
    "chgtol_c": _positive,
}

# an ideal voltage source, or a Norton source (a PWL current source across a resistance to ground)
DRIVES = ("voltage", "norton")

_SETTINGS = {
    **_TOLERANCES,
    "drive": _choice(*DRIVES),
    "drive_resistance_ohm": _not_negative,
    "edge_points": _points,
    "max_step_ps": _positive,
    "window_ps": _positive,
    "tau_loop_ps": _not_negative,
    "tau_r_ps": _positive,
    "decision_fraction": _fraction,
    "clock_slew_ps": _positive,
    "data_slew_ps": _positive,
    "load_ff": _not_negative,
}

_SLAVE_SIDE = {
    "tau_ps": _not_negative,
    "points": _count,
    "residual_ps": _not_negative,
    "shallow_v": _positive,
    "deep_v": _positive,
    "floor_v": _optional(_positive),
}

_SLAVE_EDGE = {
    "balance_v": _number,
    "tau_ps": _not_negative,
    "tau_difference_ps": _number,
    "tau_loop_error": _number,
    "source": _choice(*SOURCES),
    "new": _SLAVE_SIDE,
    "old": _SLAVE_SIDE,
    "unresolved": _records({"imbalance_v": _number}),
    "proof": _PROOF,
}

_SLAVE = {
    "loop": _text,
    "closing_edge": _closing_edge,
    "tau_loop_ps": _positive,
    "tau_r_ps": _positive,
    "trip_v": _positive,
    "complement_v": _positive,
    **_TOLERANCES,
    "max_step_ps": _positive,
    "window_ps": _positive,
    "edges": _some(_SLAVE_EDGE),
    "left_out": _some(_LEFT_OUT),
}

_TOP = {
    "schema": _text,
    "version": _count,
    "generator": _text,
    "cell": _text,
    "corner": _text,
    "loop": _text,
    "closing_edge": _closing_edge,
    "settings": _SETTINGS,
    "edges": _some(_EDGE),
    "left_out": _some(_LEFT_OUT),
    "slave": _SLAVE,
}


def _object(value, fields: dict, where: str) -> None:
    if not isinstance(value, dict):
        raise SidecarError(f"{where} must be an object, found {value!r}")
    for key in value:
        if key in fields:
            continue
        if _OTHER_TIME_UNIT.search(str(key)):
            raise SidecarError(f"{where}.{key}: time values must be in picoseconds, with keys ending in _ps")
        raise SidecarError(f"{where}: unknown key {key!r}")
    for key, check in fields.items():
        if key not in value:
            raise SidecarError(f"{where}: required field {key} is missing")
        if isinstance(check, dict):
            _object(value[key], check, f"{where}.{key}")
        else:
            check(value[key], f"{where}.{key}")


def _ladder(section: dict, where: str) -> None:
    """A setting in use names a rung below the top, which is run only for proofs, and each proof the rung above."""
    from pamet.measure import LADDER
    from pamet.metastable import PROOF_TAU, PROOF_TW

    names = [rung.name for rung in LADDER]
    name = section["tolerance"]
    if name not in names[:-1]:
        raise SidecarError(f"{where}.tolerance {name!r} is not a rung in use ({', '.join(names[:-1])})")
    above = names[names.index(name) + 1]
    for edge, record in section["edges"].items():
        proof = record["proof"]["tolerance"]
        if proof is not None and proof["against"] != above:
            raise SidecarError(f"{where}.edges.{edge}: the {name} tolerance is proven against {proof['against']!r}, "
                               f"not the rung above it ({above})")

        # a written edge's proofs must have held
        for part in ("step", "spacing", "tolerance"):
            figures = record["proof"][part]
            if figures is None:
                continue
            tw = figures["tw_change"]
            if figures["tau_change"] > PROOF_TAU or (tw is not None and tw > PROOF_TW):
                raise SidecarError(f"{where}.edges.{edge}: its {part} proof moved τ by {figures['tau_change']!r} and "
                                   f"Tw by {tw!r}, past {PROOF_TAU} and {PROOF_TW}")


def time_units(value_ps: float, where: str) -> int:
    """A time of a time base in whole time units (2^-60 s), as the writer put it with every digit."""
    exact = value_ps * 1e-12 / UNIT
    whole = round(exact)
    if abs(exact - whole) > 1e-3:
        raise SidecarError(f"{where} of {value_ps!r} ps is not a whole number of time units")
    return whole


def time_base(section: dict, edge_points: int, where: str) -> TimeBase:
    """A data edge's time base as the sidecar writes it, held to every rule a time base is laid by."""
    try:
        windows = [Window(*(time_units(section[name][key], f"{where}.{name}.{key}")
                            for key in ("spacing_ps", "start_ps", "end_ps"))) for name in ("clock", "data")]
        return TimeBase(edge_points, *windows, tuple(skew * 1e-12 for skew in section["skews_ps"]),
                        None if section["lead_ps"] is None else section["lead_ps"] * 1e-12)
    except StimulusError as error:
        raise SidecarError(f"{where}: {error}") from None


def check(data) -> None:
    if not isinstance(data, dict):
        raise SidecarError(f"the sidecar must be a JSON object, found {type(data).__name__}")
    if data.get("schema") != SCHEMA:
        raise SidecarError(f"schema is {data.get('schema')!r}, expected {SCHEMA!r}")
    version = data.get("version")
    if isinstance(version, bool) or version != VERSION:
        raise SidecarError(f"{SCHEMA} version {version!r} is not supported, expected {VERSION}")

    _object(data, _TOP, "sidecar")

    _loop_edges(data, "sidecar", ("new", "old", "clock_to_q"), "ps", with_window=True)
    _loop_edges(data["slave"], "sidecar.slave", ("new", "old"), "v", with_window=False)
    _ladder({**data["settings"], "edges": data["edges"]}, "sidecar.settings")
    for edge, record in data["edges"].items():
        time_base(record["time_base"], data["settings"]["edge_points"], f"sidecar.edges.{edge}.time_base")
    settings = data["settings"]
    if settings["drive"] == "voltage" and settings["drive_resistance_ohm"] != 0:
        raise SidecarError(f"sidecar.settings: an ideal voltage drive has no resistance, found "
                           f"{settings['drive_resistance_ohm']!r} ohm")
    if settings["drive"] == "norton" and not settings["drive_resistance_ohm"] > 0:
        raise SidecarError(f"sidecar.settings: a Norton drive needs a resistance, found "
                           f"{settings['drive_resistance_ohm']!r} ohm")
    _ladder(data["slave"], "sidecar.slave")


def _loop_edges(section: dict, where: str, sides: tuple[str, ...], unit: str, with_window: bool) -> None:
    """One loop's data edges: each written or left out by the 5% rule, and each written one equal to its sides."""
    edges, left_out = section["edges"], section["left_out"]
    if set(edges) & set(left_out):
        raise SidecarError(f"{where}: edges {', '.join(sorted(set(edges) & set(left_out)))} are both written and left out")
    if set(edges) | set(left_out) != set(EDGES):
        raise SidecarError(f"{where}: edges must be rise and fall, written or left out, found "
                           f"{', '.join(edges) or 'none'} written and {', '.join(left_out) or 'none'} left out")

    # an edge is written only while its τ lies within 5% of τ_loop
    for edge, record in edges.items():
        if not agrees(record["tau_loop_error"]):
            raise SidecarError(f"{where}.edges.{edge}: τ is {100 * record['tau_loop_error']:+.2f}% from τ_loop, "
                               f"so the edge must be left out")
    for edge, record in left_out.items():
        if agrees(record["tau_loop_error"]):
            raise SidecarError(f"{where}.left_out.{edge}: τ is {100 * record['tau_loop_error']:+.2f}% from τ_loop, "
                               f"so the edge must be written")

    for edge, record in edges.items():
        new, old = record["new"], record["old"]
        for name in sides:
            if record[name][f"shallow_{unit}"] < record[name][f"deep_{unit}"]:
                raise SidecarError(f"{where}.edges.{edge}.{name}: the shallow end lies below the deep one")
            floor = record[name].get(f"floor_{unit}")
            if floor is not None and floor >= record[name][f"deep_{unit}"]:
                raise SidecarError(f"{where}.edges.{edge}.{name}: the floor lies at or above the fit's deep end")
        expected = [("tau_difference_ps", new["tau_ps"] - old["tau_ps"]), ("tau_ps", (new["tau_ps"] + old["tau_ps"]) / 2)]
        if with_window:
            expected.append(("tw_ps", new["tw_ps"] + old["tw_ps"]))
        for key, value in expected:
            if not math.isclose(record[key], value, rel_tol=1e-9, abs_tol=1e-12):
                raise SidecarError(f"{where}.edges.{edge}.{key} is {record[key]!r}, but its sides give {value!r}")


# Files

def write(path: Path, data: dict) -> None:
    check(data)
    write_atomic(path, json.dumps(data, sort_keys=True, indent=2, allow_nan=False) + "\n")


def read(path: Path) -> dict:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SidecarError(f"{path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SidecarError(f"{path} is not JSON: {error}") from None
    try:
        check(data)
    except SidecarError as error:
        raise SidecarError(f"{path}: {error}") from None
    return data
