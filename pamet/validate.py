"""pamet validate: the surrogate against the reference at held-out corners and slew pairs."""

from __future__ import annotations

import json
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from pamet import characterise, kit, loop, report, sidecar, sim, surrogate
from pamet.corners import corner as corner_named
from pamet.files import write_atomic
from pamet.measure import Bench, Timing

class ValidateError(RuntimeError):
    pass


@dataclass(frozen=True)
class HeldOut:
    corner: str
    clock_slew_ns: float | None = None
    data_slew_ns: float | None = None


def read_holdout(path: Path) -> tuple[str, list[HeldOut]]:
    """The held-out list: its cell, and each point as a corner with or without a slew pair."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValidateError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ValidateError(f"{path} is not TOML: {error}") from None
    if set(table) != {"cell", "point"} or not isinstance(table["point"], list) or not table["point"]:
        raise ValidateError(f"{path} must give cell and at least one [[point]], and nothing else")
    found = []
    for number, entry in enumerate(table["point"], 1):
        if not isinstance(entry, dict) or "corner" not in entry or set(entry) - {"corner", "clock_slew_ns",
                                                                                "data_slew_ns"}:
            raise ValidateError(f"{path}: point {number} must give corner, and may give clock_slew_ns and data_slew_ns")
        slews = (entry.get("clock_slew_ns"), entry.get("data_slew_ns"))
        if (slews[0] is None) != (slews[1] is None):
            raise ValidateError(f"{path}: point {number} gives one slew without the other")
        if slews[0] is not None and not all(isinstance(value, (int, float)) and value > 0 for value in slews):
            raise ValidateError(f"{path}: point {number} has a slew that is not a positive number")
        found.append(HeldOut(corner_named(entry["corner"]).name, *(None if value is None else float(value)
                                                                     for value in slews)))
    if len(set(found)) != len(found):
        raise ValidateError(f"{path} names a point twice")
    return table["cell"], found


def reference(cell: str, point: HeldOut, jobs: int | None = None) -> list:
    """The reference method at one held-out point: the master at its slews, and the slave at the nominal ones."""
    entry = corner_named(point.corner)
    bench = Bench.make(cell, entry)
    grids = kit.shipped_grids(entry, cell)
    setup = characterise._grid(grids, "setup_rising", "rise_constraint")
    delay = characterise._grid(grids, "rising_edge", "cell_rise")
    master = loop.analyse(bench, "loop")
    slave = loop.analyse(bench, "slave")
    timing = Timing(master.tau_loop, characterise._middle(setup.index_1), characterise._middle(setup.index_2),
                    delay.index_2[0], characterise.STEP_FRACTION)
    nominal = point.clock_slew_ns is None
    clock, data = (timing.clock_slew_ns, timing.data_slew_ns) if nominal else (point.clock_slew_ns, point.data_slew_ns)
    context = characterise.Context(bench, timing, None, 0.0, slave)

    # Both loops on the tolerance ladder, with no proof, as the anchors' sidecar-only runs at the step alone. A corner
    # with a written sidecar starts at the rung, step, spacing and drive it records, and one without it at the rung
    # that pamet/settings.toml gives.
    label = f"{cell} at {entry.name}"
    written = sidecar.path_for(sim.build_dir() / "lib" / entry.name, cell)
    starts = (characterise.written_starts(sidecar.read(written)) if written.is_file()
              else characterise.starting_rungs(entry.name))
    settled = characterise.settle(context, False, jobs, [], label, starts)
    failing = [f"{characterise.LOOP_NAMES[kind]} loop: {ladder.failure}"
               for kind, ladder in settled.ladders.items() if ladder.failure]
    if failing:
        return [Unmeasured("; ".join(failing))]
    master_ladder, slave_ladder = settled.ladders["edge"], settled.ladders["slave"]
    if nominal:
        work = [("edge", edge, master_ladder.fraction, master_ladder.rung, master_ladder.points, master_ladder.drive)
                for edge in characterise.EDGES]
        work += [("slave", edge, slave_ladder.fraction, slave_ladder.rung) for edge in characterise.EDGES]
        done = [(settled.results[job], 0, 0.0) for job in work]
    else:
        work = [("pair", edge, clock, data, master_ladder.fraction, master_ladder.rung, master_ladder.points,
                 master_ladder.drive)
                for edge in characterise.EDGES]
        done = sim.pmap(characterise._job, [(context, job) for job in work], jobs, f"{label}, held-out pair")
    found = []
    for job, (result, _, _) in zip(work, done):
        edge = job[1]
        if isinstance(result, str):
            # a pair that can't be measured comes back as its reason; the other edge stands
            found.append(Unmeasured(f"data {edge}: {result}"))
            continue
        if job[0] == "slave":
            found.append(surrogate.Point(f"tau:slave:{edge}", entry.name, entry.vdd, entry.temp, slave.tau_loop,
                                         clock, data, result.fit.tau))
            continue
        found.append(surrogate.Point(f"tau:master:{edge}", entry.name, entry.vdd, entry.temp, master.tau_loop,
                                     clock, data, result.fit.tau))
        found.append(surrogate.Point(f"tw:{edge}", entry.name, entry.vdd, entry.temp, master.tau_loop, clock, data,
                                     result.fit.tw))
    return found


@dataclass(frozen=True)
class Unmeasured:
    reason: str


@dataclass(frozen=True)
class Error:
    name: str
    corner: str
    clock_slew_ns: float
    data_slew_ns: float
    measured: float
    predicted: float
    error: float


def compare(models: dict, measured: list[surrogate.Point]) -> list[Error]:
    rows = []
    for point in measured:
        if point.name not in models:
            continue
        predicted = models[point.name].predict(point.vdd, point.temp, point.tau_loop, point.clock_slew_ns,
                                               point.data_slew_ns)
        rows.append(Error(point.name, point.corner, point.clock_slew_ns, point.data_slew_ns, point.value, predicted,
                          surrogate.relative_error(predicted, point.value)))
    return rows


def judge(errors: list[Error], predicted: set[str]) -> tuple[bool, list[str]]:
    """Worst error per class with its point; fails where a predicted class misses 5% or no predicted class was tested."""
    lines, passed = [], True
    for name in surrogate.CLASSES:
        mine = [row for row in errors if row.name == name]
        if not mine:
            continue
        worst = max(mine, key=lambda row: abs(row.error))
        verdict = "predicted" if name in predicted else "not predicted, not judged"
        if name in predicted and abs(worst.error) > surrogate.BOUND:
            passed = False
            verdict = f"predicted, MISSES {100 * surrogate.BOUND:g}%"
        lines.append(f"{name}: worst {100 * worst.error:+.2f}% at {worst.corner}, CLK {worst.clock_slew_ns:g} ns, "
                     f"D {worst.data_slew_ns:g} ns ({len(mine)} points; {verdict})")
    tested = {row.name for row in errors} & predicted
    if not tested:
        passed = False
        lines.append("no predicted class was tested at any held-out point")
    return passed, lines


def recorded(cell: str, point: HeldOut, folder: Path) -> list:
    """A whole held-out corner from the proven reference that make reference recorded there, or why there is none."""
    from pamet.reference import proven

    path = Path(folder) / point.corner / f"{cell}.json"
    failed = path.with_suffix(".failed")
    if not path.is_file():
        reason = failed.read_text().strip() if failed.is_file() else f"{path} is missing"
        return [Unmeasured(f"the reference was not measured: {reason}")]
    record = json.loads(path.read_text())
    if (record.get("cell"), record.get("corner")) != (cell, point.corner):
        raise ValidateError(f"{path} holds {record.get('cell')} at {record.get('corner')}")
    if not proven(record):
        return [Unmeasured(f"the reference in {path} is not proven")]
    return surrogate.points([record])


def run(cell_records: Path, anchors: list[str], holdout: Path, out: Path, jobs: int | None = None,
        command: str = "pamet validate", reference_records: Path | None = None) -> tuple[bool, list[str]]:
    cell, held = read_holdout(holdout)
    anchored = {corner_named(name).name for name in anchors}
    inside = sorted({point.corner for point in held if point.clock_slew_ns is None} & anchored)
    if inside:
        raise ValidateError(f"held-out corners {', '.join(inside)} are also anchors")
    records = surrogate.load_records(cell_records, cell, anchors)
    points = surrogate.points(records)
    verdicts = {name: surrogate.cross_validate(name, points) for name in surrogate.CLASSES}
    predicted = {name for name, verdict in verdicts.items() if verdict.predicted}
    models = surrogate.fit_all(points)

    # a held-out point whose reference can't be measured is named, and validate fails on it
    measured, unmeasured = [], []
    for point in held:
        try:
            found = (recorded(cell, point, reference_records)
                     if reference_records is not None and point.clock_slew_ns is None else reference(cell, point, jobs))
        except Exception as error:
            unmeasured.append((point, f"{type(error).__name__}: {error}"))
            continue
        measured += [item for item in found if not isinstance(item, Unmeasured)]
        unmeasured += [(point, item.reason) for item in found if isinstance(item, Unmeasured)]
    errors = compare(models, measured)
    passed, lines = judge(errors, predicted)

    # every other corner that make reference measured, as a score beside the gate: the held-out list stays fixed
    others, unscored = [], []
    if reference_records is not None:
        from pamet.corners import corner_table

        named = anchored | {point.corner for point in held}
        for entry in corner_table():
            if entry.name not in named:
                found = recorded(cell, HeldOut(entry.name), reference_records)
                others += compare(models, [item for item in found if not isinstance(item, Unmeasured)])
                if any(isinstance(item, Unmeasured) for item in found):
                    unscored.append(entry.name)
        for name in surrogate.CLASSES:
            mine = [row for row in others if row.name == name]
            if mine:
                worst = max(mine, key=lambda row: abs(row.error))
                lines.append(f"{name} at the other measured corners, not a gate: worst {100 * worst.error:+.2f}% at "
                             f"{worst.corner} ({len(mine)} corners)")
        if unscored:
            lines.append("not scored, because their reference was not measured: " + ", ".join(unscored))
    for point, reason in unmeasured:
        passed = False
        lines.append(f"held-out point {point.corner}" + ("" if point.clock_slew_ns is None else
                     f", CLK {point.clock_slew_ns:g} ns, D {point.data_slew_ns:g} ns") + f" not measured: {reason}")
    cross = [f"cross-validation {name}: " + ("predicted" if verdict.predicted else f"not predicted ({verdict.reason})")
             + ("" if not verdict.errors else f", worst {100 * verdict.worst_error:+.2f}% at {verdict.worst_corner}")
             for name, verdict in verdicts.items()]
    out.mkdir(parents=True, exist_ok=True)
    write_atomic(out / f"validate-{cell.split('__')[-1]}-{Path(holdout).stem}.json", json.dumps(
        {"cell": cell, "command": command, "commit": report.commit(), "anchors": anchors, "holdout": str(holdout),
         "reference": None if reference_records is None else str(reference_records),
         "predicted": sorted(predicted),
         "cross_validation": {name: {"predicted": verdict.predicted, "reason": verdict.reason,
                                     "errors": verdict.errors} for name, verdict in verdicts.items()},
         "errors": [asdict(row) for row in errors], "other_errors": [asdict(row) for row in others],
         "unscored": unscored,
         "k": {"family": surrogate.own_family(len(anchors)), "anchors": len(anchors)},
         "unmeasured": [{"point": asdict(point), "reason": reason} for point, reason in unmeasured],
         "passed": passed}, indent=1, default=float) + "\n")
    return passed, cross + lines


def histograms(result: Path, out: Path) -> list[Path]:
    """The signed error of every held-out point per quantity, as CSV and PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = json.loads(Path(result).read_text())
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for quantity in ("tau", "tw"):
        rows = [row for row in data["errors"] if row["name"].startswith(quantity + ":")]
        if not rows:
            continue
        csv = out / f"{Path(result).stem}-errors-{quantity}.csv"
        lines = ["class,corner,clock_slew_ns,data_slew_ns,measured,predicted,error_pct"]
        lines += [f"{row['name']},{row['corner']},{row['clock_slew_ns']:g},{row['data_slew_ns']:g},"
                  f"{row['measured']:.6g},{row['predicted']:.6g},{100 * row['error']:.4f}" for row in rows]
        write_atomic(csv, "\n".join(lines) + "\n")
        figure, axes = pyplot.subplots(figsize=(5.5, 3.5))
        axes.hist([100 * row["error"] for row in rows], bins=max(5, len(rows)), color="grey", edgecolor="black")
        axes.axvline(-100 * surrogate.BOUND, color="red")
        axes.axvline(100 * surrogate.BOUND, color="red")
        axes.set_xlabel(f"signed error of {'τ' if quantity == 'tau' else 'Tw'} at held-out points (%)")
        axes.set_ylabel("points")
        figure.tight_layout()
        png = out / f"{Path(result).stem}-errors-{quantity}.png"
        figure.savefig(png, dpi=110, metadata={"Software": None})
        pyplot.close(figure)
        written += [csv, png]
    if not written:
        raise ValidateError(f"{result} holds no held-out error")
    return written



def summary(result: Path) -> str:
    """A short Markdown summary of one validate run: its anchors, the cross-validation and the worst held-out errors."""
    data = json.loads(Path(result).read_text())
    lines = [f"# Surrogate validation of {data['cell']}", "",
             f"Generated by `pamet report` from the result that `{data.get('command', 'pamet validate')}` wrote at "
             f"commit {data.get('commit', 'unknown')}. Anchors: {', '.join(data['anchors'])}. Held-out list: "
             f"`{data['holdout']}`. "
             + ("Whole held-out corners are judged against the proven reference that `make reference` recorded in "
                f"`{data['reference']}`, and slew pairs against runs on the corner's settled setting without proofs. "
                if data.get("reference") else "Held-out points are judged against runs on each corner's settled "
                "setting without proofs. ")
             + f"Verdict: {'PASS' if data['passed'] else 'FAIL'}.", "",
             "| class | cross-validation | worst left-out error | worst held-out error | at |", "|---|---|---|---|---|"]
    for name in surrogate.CLASSES:
        cross = data["cross_validation"][name]
        left = max(cross["errors"], key=lambda item: abs(item[3]), default=None)
        rows = [row for row in data["errors"] if row["name"] == name]
        held = max(rows, key=lambda row: abs(row["error"]), default=None)
        lines.append(f"| {name} | {'predicted' if cross['predicted'] else 'not predicted'} | "
                     + (f"{100 * left[3]:+.2f}% ({left[0]})" if left else "none") + " | "
                     + (f"{100 * held['error']:+.2f}%" if held else "none") + " | "
                     + (f"{held['corner']}, CLK {held['clock_slew_ns']:g} ns, D {held['data_slew_ns']:g} ns" if held
                        else "") + " |")
    if "k" in data:
        lines += ["", f"k of τ is {data['k']['family']} on these {data['k']['anchors']} anchors."]
    others = data.get("other_errors", [])
    if others:
        lines += ["", "Every other corner that `make reference` measured, neither an anchor nor held out, is a score "
                  "beside the gate and never a part of it:", "",
                  "| class | worst error | at | corners |", "|---|---|---|---|"]
        for name in surrogate.CLASSES:
            rows = [row for row in others if row["name"] == name]
            if rows:
                worst = max(rows, key=lambda row: abs(row["error"]))
                lines.append(f"| {name} | {100 * worst['error']:+.2f}% | {worst['corner']} | {len(rows)} |")
    if data.get("unscored"):
        lines += ["", "Other corners not scored, because their reference was not measured: "
                  + ", ".join(data["unscored"]) + "."]
    for item in data.get("unmeasured", []):
        point = item["point"]
        lines.append("")
        lines.append(f"Held-out point {point['corner']}"
                     + ("" if point["clock_slew_ns"] is None else
                        f" (CLK {point['clock_slew_ns']:g} ns, D {point['data_slew_ns']:g} ns)")
                     + f" was not measured: {item['reason']}")
    return "\n".join(lines) + "\n"
