"""The surrogate for τ and Tw: k(V, T)·τ_loop for τ of each loop, and ln Tw in ln τ_loop and the slews.

Each class (τ of one loop for one data edge, or Tw of one data edge) is fitted on the anchor corners and judged by
leaving one anchor corner out at a time. A class is written as predicted only where every left-out corner
holds 5%.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np
from sklearn.linear_model import LinearRegression

from pamet.corners import corner as corner_named

EDGES = ("rise", "fall")
LOOPS = ("master", "slave")
CLASSES = tuple(f"tau:{loop}:{edge}" for loop in LOOPS for edge in EDGES) + tuple(f"tw:{edge}" for edge in EDGES)
BOUND = 0.05
SUPPLY = 1.8
TEMPERATURE = 25.0
PS = 1e-12


class SurrogateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One measured value of one class at one corner and slew pair."""

    name: str
    corner: str
    vdd: float
    temp: float
    tau_loop: float
    clock_slew_ns: float
    data_slew_ns: float
    value: float


def points(records: list[dict]) -> list[Point]:
    """Every measured point of every class in the anchor records: τ and Tw at the nominal slews and the slew pairs."""
    found = []
    for record in records:
        entry = corner_named(record["corner"])
        taus = {"master": record["loop"]["tau_loop"], "slave": record["slave"]["tau_loop"]}
        nominal = (record["timing"]["clock_slew_ns"], record["timing"]["data_slew_ns"])
        for row in record["convergence"]:
            edge = row["edge"]
            found.append(Point(f"tau:master:{edge}", entry.name, entry.vdd, entry.temp, taus["master"], *nominal,
                               row["tau_ps"] * PS))
            found.append(Point(f"tw:{edge}", entry.name, entry.vdd, entry.temp, taus["master"], *nominal,
                               row["tw_ps"] * PS))
        for edge, side in record["slave_sides"].items():
            found.append(Point(f"tau:slave:{edge}", entry.name, entry.vdd, entry.temp, taus["slave"], *nominal,
                               side["tau_ps"] * PS))
        for pair in record.get("slew_pairs", []):
            found.append(Point(f"tw:{pair['edge']}", entry.name, entry.vdd, entry.temp, taus["master"],
                               pair["clock_slew_ns"], pair["data_slew_ns"], pair["tw_ps"] * PS))
    return found


# Models

@dataclass
class TauModel:
    """τ = k(V, T)·τ_loop, with k linear in supply and temperature."""

    k0: float
    kv: float
    kt: float

    def k(self, vdd: float, temp: float) -> float:
        return self.k0 + self.kv * (vdd - SUPPLY) + self.kt * (temp - TEMPERATURE) / 100

    def predict(self, vdd: float, temp: float, tau_loop: float, clock_slew_ns: float = 0.0,
                data_slew_ns: float = 0.0) -> float:
        return self.k(vdd, temp) * tau_loop


def fit_tau(training: list[Point]) -> TauModel:
    corners = {point.corner for point in training}
    if len(corners) < 3:
        raise SurrogateError(f"k(V, T) needs three corners, and {len(corners)} were given")
    vdd = np.array([point.vdd for point in training])
    temp = np.array([point.temp for point in training])
    ratio = np.array([point.value / point.tau_loop for point in training])

    def residual(parameters):
        values = parameters.valuesdict()
        return values["k0"] + values["kv"] * (vdd - SUPPLY) + values["kt"] * (temp - TEMPERATURE) / 100 - ratio

    parameters = lmfit.Parameters()
    parameters.add("k0", 1.0)
    parameters.add("kv", 0.0)
    parameters.add("kt", 0.0)
    result = lmfit.minimize(residual, parameters, method="leastsq")
    if not result.success:
        raise SurrogateError(f"k(V, T) did not converge: {result.message}")
    values = result.params.valuesdict()
    return TauModel(values["k0"], values["kv"], values["kt"])


@dataclass
class WindowModel:
    """ln Tw = intercept + Σ coefficient·feature, the features ln τ_loop and, where the anchors vary them, the
    logarithms of the CLK and D slews."""

    intercept: float
    coefficients: tuple[float, ...]
    slews: bool

    def predict(self, vdd: float, temp: float, tau_loop: float, clock_slew_ns: float, data_slew_ns: float) -> float:
        features = _features(tau_loop, clock_slew_ns, data_slew_ns, self.slews)
        return math.exp(self.intercept + float(np.dot(self.coefficients, features)))


def _features(tau_loop: float, clock_slew_ns: float, data_slew_ns: float, slews: bool) -> list[float]:
    row = [math.log(tau_loop / PS)]
    if slews:
        row += [math.log(clock_slew_ns), math.log(data_slew_ns)]
    return row


def fit_window(training: list[Point]) -> WindowModel:
    slews = len({(point.clock_slew_ns, point.data_slew_ns) for point in training}) >= 3
    rows = np.array([_features(point.tau_loop, point.clock_slew_ns, point.data_slew_ns, slews) for point in training])
    targets = np.array([math.log(point.value) for point in training])
    if len(training) <= rows.shape[1]:
        raise SurrogateError(f"ln Tw has {rows.shape[1] + 1} coefficients and {len(training)} points")
    regression = LinearRegression().fit(rows, targets)
    return WindowModel(float(regression.intercept_), tuple(float(value) for value in regression.coef_), slews)


def fit_class(name: str, training: list[Point]):
    return fit_tau(training) if name.startswith("tau:") else fit_window(training)


# Cross-validation

@dataclass
class Verdict:
    name: str
    predicted: bool
    worst_error: float
    worst_corner: str
    errors: list[tuple[str, float, float, float]] = field(default_factory=list)
    reason: str = ""


def relative_error(predicted: float, measured: float) -> float:
    if not (math.isfinite(predicted) and math.isfinite(measured) and measured > 0):
        raise SurrogateError(f"can't compare a prediction of {predicted!r} with a measurement of {measured!r}")
    return predicted / measured - 1


def worst(errors: list[tuple[str, float, float, float]]) -> tuple[str, float, float, float]:
    """The error of largest size, the first of them where two are equal in size."""
    if not errors:
        raise SurrogateError("no error to judge")
    return max(errors, key=lambda item: abs(item[3]))


def cross_validate(name: str, all_points: list[Point]) -> Verdict:
    """Leave each anchor corner out, fit the rest, predict its points. Predicted only if every error holds 5%."""
    mine = [point for point in all_points if point.name == name]
    corners = sorted({point.corner for point in mine})
    if len(corners) < 4:
        return Verdict(name, False, math.inf, "", [], f"{len(corners)} anchor corners, and four are needed")
    errors = []
    for left in corners:
        training = [point for point in mine if point.corner != left]
        try:
            model = fit_class(name, training)
        except SurrogateError as error:
            return Verdict(name, False, math.inf, left, errors, f"without {left}: {error}")
        if isinstance(model, WindowModel) and not model.slews and any(
                (point.clock_slew_ns, point.data_slew_ns) != (training[0].clock_slew_ns, training[0].data_slew_ns)
                for point in mine if point.corner == left):
            return Verdict(name, False, math.inf, left, errors, f"without {left} no slew pair is left to fit")
        for point in mine:
            if point.corner == left:
                predicted = model.predict(point.vdd, point.temp, point.tau_loop, point.clock_slew_ns,
                                          point.data_slew_ns)
                errors.append((left, point.clock_slew_ns, point.data_slew_ns, relative_error(predicted, point.value)))
    corner, _, _, error = worst(errors)
    holds = all(abs(item[3]) <= BOUND for item in errors)
    reason = "" if holds else f"{100 * error:+.2f}% at {corner}, past {100 * BOUND:g}%"
    return Verdict(name, holds, error, corner, errors, reason)


# Records

def load_records(folder: Path, cell: str, corner_names: list[str]) -> list[dict]:
    records = []
    for name in corner_names:
        path = Path(folder) / corner_named(name).name / f"{cell}.json"
        if not path.is_file():
            raise SurrogateError(f"{path} is missing; the anchor {name} was not measured")
        record = json.loads(path.read_text())
        if (record.get("cell"), record.get("corner")) != (cell, name):
            raise SurrogateError(f"{path} holds {record.get('cell')} at {record.get('corner')}")
        records.append(record)
    return records


def fit_all(all_points: list[Point]) -> dict[str, object]:
    """Every class fitted on every anchor."""
    return {name: fit_class(name, [point for point in all_points if point.name == name]) for name in CLASSES
            if any(point.name == name for point in all_points)}
