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
SLOPE_CORNERS = 5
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
    process: str = ""
    trip_ratio: float = math.nan


def points(records: list[dict]) -> list[Point]:
    """Every measured point of every class in the anchor records: τ and Tw at the nominal slews and the slew pairs."""
    found = []
    for record in records:
        entry = corner_named(record["corner"])
        taus = {"master": record["loop"]["tau_loop"], "slave": record["slave"]["tau_loop"]}
        trips = {"master": record["loop"]["trip"] / entry.vdd, "slave": record["slave"]["trip"] / entry.vdd}
        nominal = (record["timing"]["clock_slew_ns"], record["timing"]["data_slew_ns"])
        for row in record["convergence"]:
            edge = row["edge"]
            found.append(Point(f"tau:master:{edge}", entry.name, entry.vdd, entry.temp, taus["master"], *nominal,
                               row["tau_ps"] * PS, entry.process, trips["master"]))
            found.append(Point(f"tw:{edge}", entry.name, entry.vdd, entry.temp, taus["master"], *nominal,
                               row["tw_ps"] * PS, entry.process, trips["master"]))
        for edge, side in record["slave_sides"].items():
            found.append(Point(f"tau:slave:{edge}", entry.name, entry.vdd, entry.temp, taus["slave"], *nominal,
                               side["tau_ps"] * PS, entry.process, trips["slave"]))
        for pair in record.get("slew_pairs", []):
            if "failed" in pair:
                continue
            found.append(Point(f"tw:{pair['edge']}", entry.name, entry.vdd, entry.temp, taus["master"],
                               pair["clock_slew_ns"], pair["data_slew_ns"], pair["tw_ps"] * PS, entry.process,
                               trips["master"]))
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


def slopes_for(anchor_corners: int) -> bool:
    """Whether k gets supply and temperature terms: only where every fold of the cross-validation, one anchor
    short, still has five corners. The folds and the written fit then always share one model."""
    return anchor_corners - 1 >= SLOPE_CORNERS


def fit_tau(training: list[Point], slopes: bool | None = None) -> TauModel:
    """k(V, T) by least squares, with its slopes as slopes_for decides for the anchors given, or as told.

    With three or four corners, three coefficients would be fixed exactly and the slopes would carry every small
    difference of k out to the corner left out, so k is then a constant. We chose this rule after the CI's first
    cross-validation, in which 0.028 of k over 0.19 V became +7.9% at 1.2 V.
    """
    corners = {point.corner for point in training}
    if len(corners) < 3:
        raise SurrogateError(f"k(V, T) needs three corners, and {len(corners)} were given")
    vdd = np.array([point.vdd for point in training])
    temp = np.array([point.temp for point in training])
    ratio = np.array([point.value / point.tau_loop for point in training])

    def residual(parameters):
        values = parameters.valuesdict()
        return values["k0"] + values["kv"] * (vdd - SUPPLY) + values["kt"] * (temp - TEMPERATURE) / 100 - ratio

    if slopes is None:
        slopes = slopes_for(len(corners))
    parameters = lmfit.Parameters()
    parameters.add("k0", 1.0)
    parameters.add("kv", 0.0, vary=slopes)
    parameters.add("kt", 0.0, vary=slopes)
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


def fit_class(name: str, training: list[Point], anchor_corners: int | None = None):
    """One class's model; anchor_corners (all of them, in a cross-validation fold too) sets k's family."""
    if name.startswith("tau:"):
        corners = anchor_corners if anchor_corners is not None else len({point.corner for point in training})
        return fit_tau(training, slopes_for(corners))
    return fit_window(training)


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
            model = fit_class(name, training, len(corners))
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


# Candidates for k

# Each candidate adds terms to a constant k, all linear and centred on tt_025C_1v80's supply and temperature. The
# process enters as a level (ss −1, tt 0, ff +1) and the trip voltage as its fraction of the supply less one half.
K_CANDIDATES = {
    "constant": (),
    "supply": ("supply",),
    "temperature": ("temperature",),
    "process": ("process",),
    "trip over supply": ("trip",),
    "supply and temperature": ("supply", "temperature"),
    "supply, temperature and process": ("supply", "temperature", "process"),
    "supply, temperature and trip over supply": ("supply", "temperature", "trip"),
}
PROCESS_LEVELS = {"ss": -1.0, "tt": 0.0, "ff": 1.0}

# A candidate is judged only where every fold keeps two corners more than k has coefficients, the rule by which
# slopes_for gives the surrogate's own k its slopes. A fold fitted exactly would judge the interpolation, not the
# terms.
SPARE_CORNERS = 2


def k_row(point: Point, terms: tuple[str, ...]) -> list[float]:
    values = {"supply": lambda: point.vdd - SUPPLY, "temperature": lambda: (point.temp - TEMPERATURE) / 100,
              "process": lambda: PROCESS_LEVELS[point.process], "trip": lambda: point.trip_ratio - 0.5}
    row = [1.0]
    for term in terms:
        try:
            value = values[term]()
        except KeyError:
            raise SurrogateError(f"{point.corner} has no {term} term for k ({point.process!r})") from None
        if not math.isfinite(value):
            raise SurrogateError(f"{point.corner} has no {term} term for k")
        row.append(value)
    return row


def judged(terms: tuple[str, ...], fold_corners: int) -> bool:
    return fold_corners - (len(terms) + 1) >= SPARE_CORNERS


def fit_k(training: list[Point], terms: tuple[str, ...]) -> np.ndarray:
    """k's coefficients by least squares over the training corners; a model needs a corner for each of them."""
    corners = {point.corner for point in training}
    if len(corners) < len(terms) + 1:
        raise SurrogateError(f"k with {len(terms) + 1} coefficients needs as many corners, and {len(corners)} were given")
    rows = np.array([k_row(point, terms) for point in training])
    ratios = np.array([point.value / point.tau_loop for point in training])
    coefficients, _, rank, _ = np.linalg.lstsq(rows, ratios, rcond=None)
    if rank < rows.shape[1]:
        raise SurrogateError(f"k's terms ({', '.join(terms)}) do not vary independently over "
                             + ", ".join(sorted(corners)))
    return coefficients


def k_gain(training: list[Point], point: Point, terms: tuple[str, ...]) -> float:
    """How much an independent scatter of k at the training corners grows in the prediction at point: the root sum
    of squares of the least-squares weights."""
    rows = np.array([k_row(item, terms) for item in training])
    weights = np.array(k_row(point, terms)) @ np.linalg.pinv(rows)
    return float(np.sqrt(np.sum(weights ** 2)))


def study_k(all_points: list[Point], names: tuple[str, ...] = CLASSES[:4]) -> list[dict]:
    """Each τ class under each candidate, judged by leaving one anchor corner out: every error, the worst and the
    largest gain of a fold."""
    rows = []
    for name in names:
        mine = [point for point in all_points if point.name == name]
        corners = sorted({point.corner for point in mine})
        for candidate, terms in K_CANDIDATES.items():
            errors, gains, reason = [], [], ""
            if not judged(terms, len(corners) - 1):
                reason = (f"a fold of {len(corners) - 1} corners leaves {len(corners) - 2 - len(terms)} beside "
                          f"{len(terms) + 1} coefficients, and {SPARE_CORNERS} are needed")
            for left in corners if not reason else []:
                training = [point for point in mine if point.corner != left]
                try:
                    coefficients = fit_k(training, terms)
                except SurrogateError as error:
                    reason = f"without {left}: {error}"
                    break
                for point in mine:
                    if point.corner == left:
                        predicted = float(np.dot(k_row(point, terms), coefficients)) * point.tau_loop
                        errors.append((left, point.clock_slew_ns, point.data_slew_ns,
                                       relative_error(predicted, point.value)))
                        gains.append(k_gain(training, point, terms))
            worst_row = worst(errors) if errors and not reason else None
            rows.append({"class": name, "candidate": candidate, "corners": len(corners), "reason": reason,
                         "errors": errors, "worst_corner": worst_row[0] if worst_row else "",
                         "worst_error": worst_row[3] if worst_row else math.nan,
                         "gain": max(gains) if gains and not reason else math.nan})
    return rows


def choose_k(rows: list[dict]) -> tuple[str, float]:
    """The candidate judged for every class whose worst left-out error over the classes is least, the one with
    fewer terms where two are equal, and that error."""
    scores = {}
    for candidate in K_CANDIDATES:
        mine = [row for row in rows if row["candidate"] == candidate]
        if mine and not any(row["reason"] for row in mine):
            scores[candidate] = max(abs(row["worst_error"]) for row in mine)
    if not scores:
        raise SurrogateError("no candidate for k could be judged")
    best = min(scores, key=lambda candidate: (scores[candidate], len(K_CANDIDATES[candidate])))
    return best, scores[best]


def own_family(anchor_corners: int) -> str:
    """The candidate that the surrogate's own k is."""
    return "supply and temperature" if slopes_for(anchor_corners) else "constant"


# The anchor set

# A corner lies on the line through two others when its distance from that line, in supply and temperature each
# scaled by the corner table's own span, is zero to within rounding. The plan gives no wider margin, and the least
# distance of a set is reported beside it (ff_125C_1v20, ss_100C_1v40 and tt_025C_1v80 lie 0.038 of the span from
# one line).
LINE_LIMIT = 1e-9

# A fold's fit of k in supply and temperature may grow an independent scatter of k at its corners by at most this
# much at the corner left out, so that a scatter of 0.5% (about three times the step proof's bound on τ) stays
# within the 5% gate. Corners near one line fail this well before they lie on it.
GAIN_LIMIT = 10.0


def corner_spans() -> tuple[float, float]:
    """The corner table's span in supply (V) and temperature (°C)."""
    from pamet.corners import corner_table

    table = corner_table()
    vdds, temps = [entry.vdd for entry in table], [entry.temp for entry in table]
    return max(vdds) - min(vdds), max(temps) - min(temps)


def line_distance(first: tuple[float, float], second: tuple[float, float], third: tuple[float, float],
                  spans: tuple[float, float]) -> float:
    """The triangle's least height in the scaled plane: the distance of one corner from the line through the other
    two, taken at the vertex where it is smallest."""
    points = [np.array([vdd / spans[0], temp / spans[1]]) for vdd, temp in (first, second, third)]
    one, two = points[1] - points[0], points[2] - points[0]
    area = abs(float(one[0] * two[1] - one[1] * two[0])) / 2
    longest = max(float(np.linalg.norm(points[i] - points[j])) for i, j in ((0, 1), (1, 2), (0, 2)))
    return 0.0 if longest == 0.0 else 2 * area / longest


def least_line_distance(names: list[str]) -> tuple[float, tuple[str, str, str]]:
    """The three corners of a set that lie nearest to one line, and how near."""
    from itertools import combinations

    spans = corner_spans()
    corners = [corner_named(name) for name in names]
    if len(corners) < 3:
        raise SurrogateError(f"{len(corners)} corners have no three to judge")
    return min((line_distance(*((entry.vdd, entry.temp) for entry in trio), spans),
                tuple(entry.name for entry in trio)) for trio in combinations(corners, 3))


def _plain_point(entry) -> Point:
    return Point("", entry.name, entry.vdd, entry.temp, 1.0, 0.0, 0.0, 1.0, entry.process)


def check_anchors(names: list[str]) -> None:
    """Every subset that leaves one anchor out must keep three corners or more with no three on one line in supply
    and temperature, and its fit of k in both may not grow a scatter past GAIN_LIMIT at the corner left out, so
    that each fold of the cross-validation still determines k(V, T)."""
    from itertools import combinations

    corners = [corner_named(name) for name in names]
    if len({entry.name for entry in corners}) != len(corners):
        raise SurrogateError("the anchors name a corner twice: " + " ".join(names))
    if len(corners) < 4:
        raise SurrogateError(f"{len(corners)} anchors leave {len(corners) - 1} corners in a fold, and three are needed")
    spans = corner_spans()
    for left in corners:
        rest = [entry for entry in corners if entry is not left]
        for trio in combinations(rest, 3):
            distance = line_distance(*((entry.vdd, entry.temp) for entry in trio), spans)
            if distance < LINE_LIMIT:
                raise SurrogateError(
                    f"leaving {left.name} out, {', '.join(entry.name for entry in trio[:2])} and {trio[2].name} lie on "
                    f"one line in supply and temperature ({distance:.3g} of the corner table's span from it, limit "
                    f"{LINE_LIMIT:g})")
        gain = k_gain([_plain_point(entry) for entry in rest], _plain_point(left), ("supply", "temperature"))
        if gain > GAIN_LIMIT:
            raise SurrogateError(f"leaving {left.name} out, k in supply and temperature grows a scatter at the other "
                                 f"anchors {gain:.3g} times at {left.name}, past {GAIN_LIMIT:g}")


# Records

def load_records(folder: Path, cell: str, corner_names: list[str]) -> list[dict]:
    check_anchors(corner_names)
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


# The sidecar at every corner

SCHEMA = "pamet-surrogate"
VERSION = 1


def template(corner_name: str, cell: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The corner's constraint template: CLK slews by D slews (ns), from the shipped library of its conventions."""
    from pamet import kit

    entry = corner_named(corner_name)
    found = [grid for grid in kit.shipped_grids(entry, cell)
             if grid.timing_type == "setup_rising" and grid.table == "rise_constraint"]
    if len(found) != 1:
        raise SurrogateError(f"{cell} at {corner_name} has {len(found)} setup templates, not one")
    return tuple(found[0].index_1), tuple(found[0].index_2)


def corner_sidecar(cell: str, corner_name: str, loops_row: dict, models: dict, predicted: set[str],
                   anchors: dict[str, list[Point]], generator: str) -> dict:
    """τ per loop and data edge, and Tw per data edge over the corner's template, each predicted or measured."""
    entry = corner_named(corner_name)
    index_1, index_2 = template(corner_name, cell)
    taus = {"master": loops_row["master"]["tau_loop"], "slave": loops_row["slave"]["tau_loop"]}
    measured = {point.name: point for point in anchors.get(corner_name, [])
                if point.name.startswith("tau:")}
    tau, tw, left_out = {}, {}, {}
    for loop_name in LOOPS:
        for edge in EDGES:
            name = f"tau:{loop_name}:{edge}"
            if name in measured:
                value, source = measured[name].value, "measured"
            elif name in predicted:
                value, source = models[name].predict(entry.vdd, entry.temp, taus[loop_name]), "predicted"
            else:
                left_out[name] = "the class failed cross-validation and was not measured here"
                continue
            tau.setdefault(loop_name, {})[edge] = {"tau_ps": float(f"{value / PS:.6g}"), "source": source}
    for edge in EDGES:
        name = f"tw:{edge}"
        if name not in predicted:
            left_out[name] = "the class failed cross-validation, and a table can't be measured at every slew pair"
            continue
        rows = [[float(f"{models[name].predict(entry.vdd, entry.temp, taus['master'], clock, data) / PS:.6g}")
                 for data in index_2] for clock in index_1]
        tw[edge] = {"index_1": list(index_1), "index_2": list(index_2), "values_ps": rows, "source": "predicted"}
    return {"schema": SCHEMA, "version": VERSION, "generator": generator, "cell": cell, "corner": corner_name,
            "tau_loop_ps": {loop_name: float(f"{value / PS:.6g}") for loop_name, value in taus.items()},
            "tau": tau, "tw": tw, "left_out": left_out}


def check_sidecar(data: dict) -> None:
    """The surrogate's sidecar, with each Tw table on its corner's own template."""
    if not isinstance(data, dict) or data.get("schema") != SCHEMA or data.get("version") != VERSION:
        raise SurrogateError(f"not a {SCHEMA} version {VERSION} sidecar")
    for key in ("cell", "corner", "tau", "tw", "left_out", "tau_loop_ps", "generator"):
        if key not in data:
            raise SurrogateError(f"the sidecar has no {key}")
    index_1, index_2 = template(data["corner"], data["cell"])
    named = set(data["left_out"])
    for loop_name in LOOPS:
        for edge in EDGES:
            name = f"tau:{loop_name}:{edge}"
            entry = data["tau"].get(loop_name, {}).get(edge)
            if (entry is None) == (name not in named):
                raise SurrogateError(f"{name} must be written or left out, and not both")
            if entry is not None and (entry.get("source") not in ("predicted", "measured")
                                      or not isinstance(entry.get("tau_ps"), (int, float)) or entry["tau_ps"] <= 0):
                raise SurrogateError(f"{name} is garbled: {entry!r}")
    for edge in EDGES:
        name = f"tw:{edge}"
        table = data["tw"].get(edge)
        if (table is None) == (name not in named):
            raise SurrogateError(f"{name} must be written or left out, and not both")
        if table is None:
            continue
        if (tuple(table.get("index_1", ())), tuple(table.get("index_2", ()))) != (index_1, index_2):
            raise SurrogateError(f"{name} is indexed {table.get('index_1')} by {table.get('index_2')}, not by the "
                                 f"template of {data['corner']}, {list(index_1)} by {list(index_2)}")
        values = table.get("values_ps")
        if (not isinstance(values, list) or len(values) != len(index_1)
                or any(not isinstance(row, list) or len(row) != len(index_2) for row in values)
                or any(not isinstance(value, (int, float)) or not value > 0 for row in values for value in row)):
            raise SurrogateError(f"{name} has a garbled table")


def lookup(table: dict, clock_slew_ns: float, data_slew_ns: float) -> float:
    """Tw (ps) at a slew pair: ln Tw bilinear in the logarithms of the slews, as the model is, inside the table only."""
    index_1, index_2, values = table["index_1"], table["index_2"], table["values_ps"]
    if not (index_1[0] <= clock_slew_ns <= index_1[-1] and index_2[0] <= data_slew_ns <= index_2[-1]):
        raise SurrogateError(f"slews {clock_slew_ns} and {data_slew_ns} ns lie outside the table")

    def position(index, value):
        for k in range(len(index) - 1):
            if index[k] <= value <= index[k + 1]:
                return k, (math.log(value) - math.log(index[k])) / (math.log(index[k + 1]) - math.log(index[k]))
        raise SurrogateError(f"{value} is not inside {index}")

    i, u = position(index_1, clock_slew_ns)
    j, v = position(index_2, data_slew_ns)
    logs = [[math.log(values[a][b]) for b in (j, j + 1)] for a in (i, i + 1)]
    return math.exp((1 - u) * (1 - v) * logs[0][0] + u * (1 - v) * logs[1][0] + (1 - u) * v * logs[0][1]
                    + u * v * logs[1][1])


def write_sidecars(cell: str, records_dir: Path, anchors: list[str], loops_rows: dict[str, dict], out: Path,
                   generator: str) -> tuple[list[Path], dict[str, Verdict]]:
    from pamet.files import write_atomic

    records = load_records(records_dir, cell, anchors)
    all_points = points(records)
    verdicts = {name: cross_validate(name, all_points) for name in CLASSES}
    predicted = {name for name, verdict in verdicts.items() if verdict.predicted}
    models = fit_all(all_points)
    by_corner: dict[str, list[Point]] = {}
    for point in all_points:
        by_corner.setdefault(point.corner, []).append(point)
    written = []
    for corner_name, row in loops_rows.items():
        data = corner_sidecar(cell, corner_name, row, models, predicted, by_corner, generator)
        check_sidecar(data)
        target = Path(out) / corner_name / f"{cell}.surrogate.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(target, json.dumps(data, indent=1, sort_keys=True) + "\n")
        written.append(target)
    return written, verdicts
