"""Full direct characterisation of one cell at one corner: metastability, clock-to-output, setup, hold, pin capacitance."""

from __future__ import annotations

import json
import math
import re
import sys
import tomllib
from dataclasses import asdict, dataclass, field, replace
from importlib import resources
from pathlib import Path

from pamet import constraints, fit, kit, liberty, loop, measure, nldm, report, sidecar, sim
from pamet.bisect import Unresolved
from pamet.cellmodel import Arc, CellModel, Pin
from pamet.corners import corner as corner_named
from pamet.files import write_atomic
from pamet.measure import DECISION_FRACTION, DRIVES, LADDER, Bench, MeasureError, Timing, drive_resistance
from pamet.metastable import (PROOF_TAU, PROOF_TW, SLAVE_LEVELS, SWEEP_LEVELS, Cut, EdgeResult, Proof, SlaveResult,
                              Tight, agreement, characterise_edge, characterise_slave, edge_floors, edge_over,
                              fitted_levels, judge_edge, judge_slave, prove_edge, prove_slave, runs_of, slave_floors,
                              slave_over, spacing_proof, step_proof, with_fit)
from pamet.ngspice import SimError
from pamet.stimulus import EDGE_POINTS, UNIT
from pamet.tables import Table

STEP_FRACTION = 1 / 40
MAX_STEP_HALVINGS = 2
MAX_SPACING_HALVINGS = 2
CONSTRAINT_AGREEMENT = 0.2e-12
# Where a corner's rung is above the default, its setup and hold at the grid centre are searched again at the next
# rung and must agree within this.
CONSTRAINT_RUNG_AGREEMENT = 0.5e-12
EDGES = ("rise", "fall")
PS = 1e-12


class CharacteriseError(RuntimeError):
    def __init__(self, message: str, cost: list | None = None):
        super().__init__(message)
        self.cost = cost or []


@dataclass(frozen=True)
class Context:
    bench: Bench
    timing: Timing
    layout: nldm.Plan
    degrade_pct: float
    slave: loop.LoopPoint | None = None


def slave_timing(timing: Timing, slave: loop.LoopPoint, fraction: float) -> Timing:
    """The slave's runs: its own τ_loop sets the step and the window, with the master's load on Q."""
    return Timing(slave.tau_loop, timing.clock_slew_ns, timing.data_slew_ns, timing.load_pf, fraction, timing.tolerance,
                  timing.edge_points)


def describe(job: tuple) -> str:
    """A job in the words of an error message."""
    kind = job[0]
    if kind in ("edge", "slave"):
        words = (f"{'master' if kind == 'edge' else 'slave'} loop, data {job[1]}, step τ_loop·{job[2]:g}, "
                 f"{LADDER[job[3]].name} tolerance")
        return words + (f", {job[4]} points an edge, {job[5]} drive" if kind == "edge" else "")
    if kind in ("edge-step", "edge-spacing"):
        against = "half the step" if kind == "edge-step" else "half the spacing"
        return (f"master loop, data {job[1]}, step τ_loop·{job[2]:g}, {LADDER[job[3]].name} tolerance, {job[4]} "
                f"points an edge, {job[5]} drive, against {against}")
    if kind in ("edge-proof", "slave-proof"):
        words = (f"{'master' if kind == 'edge-proof' else 'slave'} loop, data {job[1]}, step τ_loop·{job[2]:g}, "
                 f"{LADDER[job[3]].name} tolerance proven at {LADDER[job[3] + 1].name}")
        return words + (f", {job[4]} points an edge, {job[5]} drive" if kind == "edge-proof" else "")
    if kind in ("pair", "pair-spacing"):
        return (f"master loop, data {job[1]}, CLK slew {job[2]:g} ns, D slew {job[3]:g} ns, step τ_loop·{job[4]:g}, "
                f"{LADDER[job[5]].name} tolerance, {job[6]} points an edge, {job[7]} drive"
                + (", against half the spacing" if kind == "pair-spacing" else ""))
    if kind in ("setup", "hold"):
        return (f"{kind}, data {job[1]}, CLK slew {job[2]:g} ns, D slew {job[3]:g} ns, step τ_loop·{job[4]:g}, "
                f"{job[5]} points an edge, {LADDER[job[6]].name} tolerance, {job[7]} drive")
    if kind == "nldm":
        return f"clock-to-Q, CLK slew {job[1]:g} ns, load {job[2]:g} pF"
    if kind == "pincap":
        return f"capacitance of pin {job[1]}, {'rising' if job[2] else 'falling'}"
    return f"job {job!r}"


@dataclass(frozen=True)
class Failed:
    """A metastable job whose runs or fit failed at its setting, kept so that the ladder can climb."""

    reason: str
    ran: bool = True

    @classmethod
    def of(cls, error: Exception) -> "Failed":
        # a run that ngspice could not finish is a setting that can't run; the others ran and decided
        return cls(f"{type(error).__name__}: {error}", not isinstance(error, SimError))


def _job(item):
    """One job in a pool worker. Whatever fails comes back as an error that pickles and names the cell, corner and job."""
    context, job, payload = item if len(item) == 3 else (*item, None)
    where = f"{context.bench.cell} at {context.bench.corner.name}, {describe(job)}"
    runs, seconds = sim.spent()
    try:
        value = _run_job(context, job, payload)
        after = sim.spent()
        return value, after[0] - runs, after[1] - seconds
    except Unresolved as error:
        raise Unresolved(f"{where}: {error}", error.skews) from None
    except Exception as error:
        raise CharacteriseError(f"{where}: {type(error).__name__}: {error}") from None


def run_jobs(context: Context, work: list, payloads: dict, jobs: int | None, label: str, results: dict,
             cost: list) -> None:
    """The jobs not yet in results, run in the pool, with each one's runs and simulator seconds put into cost under
    its words and its key."""
    fresh = [job for job in work if job not in results]
    done = sim.pmap(_job, [(context, job, payloads.get(job)) for job in fresh], jobs, label)
    results.update({job: value for job, (value, _, _) in zip(fresh, done)})
    cost.extend({"job": describe(job), "key": list(job), "runs": runs, "seconds": seconds}
                for job, (_, runs, seconds) in zip(fresh, done))


def _timing(base: Timing, fraction: float, rung: int, points: int | None = None, drive: str | None = None) -> Timing:
    return Timing(base.tau_loop, base.clock_slew_ns, base.data_slew_ns, base.load_pf, fraction, LADDER[rung],
                  base.edge_points if points is None else points, base.drive if drive is None else drive)


# a run that fails, a search that can't close or a fit short of points is a failed setting, never a value
SETTING_FAILURES = (Unresolved, MeasureError, fit.FitError, SimError)


def _run_job(context: Context, job: tuple, payload=None):
    kind = job[0]
    if kind in ("edge", "slave"):
        _, edge, fraction, rung, *setting = job
        timing = _timing(context.timing, fraction, rung, *setting)
        try:
            if kind == "edge":
                return characterise_edge(context.bench, timing, edge)
            return characterise_slave(context.bench, slave_timing(timing, context.slave, fraction), edge,
                                      context.slave.trip, context.slave.complement)
        except SETTING_FAILURES as error:
            return Failed.of(error)
    if kind in ("edge-step", "edge-spacing", "pair-spacing", "edge-proof", "slave-proof"):
        try:
            if kind == "edge-step":
                return step_proof(context.bench, payload)
            if kind in ("edge-spacing", "pair-spacing"):
                return spacing_proof(context.bench, payload)
            if kind == "edge-proof":
                return prove_edge(context.bench, payload)
            return prove_slave(context.bench, payload, context.slave.trip, context.slave.complement)
        except SETTING_FAILURES as error:
            return Failed.of(error)
    if kind == "pair":
        # a slew pair that can't be measured is kept with its reason, and the corner's other figures still stand
        _, edge, clock_slew, data_slew, fraction, rung, points, drive = job
        base = context.timing
        try:
            return characterise_edge(context.bench, Timing(base.tau_loop, clock_slew, data_slew, base.load_pf,
                                                           fraction, LADDER[rung], points, drive), edge)
        except SETTING_FAILURES as error:
            return f"{type(error).__name__}: {error}"
    if kind in ("setup", "hold"):
        _, edge, clock_slew, data_slew, fraction, points, rung, drive = job
        timing = _timing(context.timing, context.timing.step_fraction, rung, points, drive)
        # a search that can't be made comes back as its reason; the tables then stop, a centre row names it
        try:
            if payload is not None:
                return constraints.search(context.bench, timing, kind, edge, clock_slew, data_slew,
                                          context.degrade_pct, fraction, payload.base, payload.value)
            return constraints.search(context.bench, timing, kind, edge, clock_slew, data_slew, context.degrade_pct,
                                      fraction)
        except SETTING_FAILURES as error:
            return Failed.of(error)
    if kind == "nldm":
        _, clock_slew, load = job
        return nldm.grid_point(context.bench, context.layout, clock_slew, load)
    if kind == "pincap":
        _, pin, rising = job
        return nldm.pin_capacitance(context.bench, pin, rising, context.timing.clock_slew_ns, context.timing.tau_loop)
    raise CharacteriseError(f"unknown job {job}")


def _grid(grids, timing_type: str, table: str):
    found = [grid for grid in grids if grid.timing_type == timing_type and grid.table == table]
    if len(found) != 1:
        raise CharacteriseError(f"the shipped cell has {len(found)} {timing_type} {table} tables, not one")
    return found[0]


def _middle(values: tuple[float, ...]) -> float:
    return values[len(values) // 2]


@dataclass
class Outcome:
    model: CellModel | None
    sidecar: dict
    record: dict | None


def constraint_jobs(pairs: dict[tuple[str, str], list[tuple[float, float]]], fraction: float, points: int,
                    rung: int = 0, drive: str = "voltage") -> list[tuple]:
    """Each constraint arc at each of its slew pairs, at the given step, spacing, rung and drive."""
    return [(kind, edge, c, d, fraction, points, rung, drive) for (kind, edge), arc_pairs in pairs.items()
            for c, d in arc_pairs]


def grid_pairs(grid: tuple[tuple[float, ...], tuple[float, ...]]) -> list[tuple[float, float]]:
    return [(c, d) for c in grid[0] for d in grid[1]]


CONSTRAINT_GRIDS = "constraint_grids.toml"
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")
CONSTRAINT_ARCS = [(kind, edge) for kind in ("setup", "hold") for edge in EDGES]


def arc_names(arc: tuple[str, str]) -> tuple[str, str]:
    """A constraint arc's timing_type and table, as Liberty names them."""
    kind, edge = arc
    return f"{kind}_rising", f"{edge}_constraint"


def checked_grids(cell: str, corner_name: str, shipped, table: dict | None = None) -> dict[tuple[str, str], tuple]:
    """The grid of each constraint arc that make constraint-grid checked between its points for a cell and corner:
    the shipped template's points and those it added."""
    if table is None:
        table = tomllib.loads(resources.files("pamet").joinpath(CONSTRAINT_GRIDS).read_text())
    where = f"pamet/{CONSTRAINT_GRIDS}: {cell} at {corner_name}"
    entry = table.get(cell, {}).get(corner_name)
    if entry is None:
        raise CharacteriseError(f"{where}: no constraint grid has been checked between its points; run make "
                                "constraint-grid for it")
    types = {arc_names(arc)[0] for arc in CONSTRAINT_ARCS}
    if not isinstance(entry, dict) or set(entry) != types:
        raise CharacteriseError(f"{where} has arcs {_names(entry)}, not {', '.join(sorted(types))}")
    grids = {}
    for arc in CONSTRAINT_ARCS:
        timing_type, name = arc_names(arc)
        tables = entry[timing_type]
        if not isinstance(tables, dict) or set(tables) != {f"{edge}_constraint" for edge in EDGES}:
            raise CharacteriseError(f"{where} {timing_type} has tables {_names(tables)}, not rise_constraint and "
                                    "fall_constraint")
        grids[arc] = _checked_axes(tables[name], shipped, f"{where} {timing_type} {name}")
    return grids


def _names(entry) -> str:
    """The keys of a table in the grid file, or what stands there instead of a table."""
    return ", ".join(sorted(entry)) if isinstance(entry, dict) else f"none (it is {entry!r})"


def _checked_axes(entry, shipped, where: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    if not isinstance(entry, dict) or set(entry) != set(CONSTRAINT_AXES):
        raise CharacteriseError(f"{where} has keys {_names(entry)}, not {', '.join(CONSTRAINT_AXES)}")
    axes = []
    for name, shipped_axis in zip(CONSTRAINT_AXES, (shipped.index_1, shipped.index_2)):
        axis = entry[name]
        if not isinstance(axis, list) or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                                                 for x in axis):
            raise CharacteriseError(f"{where}: {name} is not a list of slews")
        axis = tuple(float(x) for x in axis)
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise CharacteriseError(f"{where}: {name} is not strictly increasing")
        if not set(shipped_axis) <= set(axis) or (axis[0], axis[-1]) != (shipped_axis[0], shipped_axis[-1]):
            raise CharacteriseError(f"{where}: {name} does not keep the shipped points "
                                    f"{', '.join(f'{x:g}' for x in shipped_axis)} and their span")
        axes.append(axis)
    return axes[0], axes[1]


def template_name(shipped: str, grid: tuple[tuple[float, ...], tuple[float, ...]], shipped_grid: tuple) -> str:
    """The shipped template's name, or for a grown grid the same name with the new sizes, as the kit names its
    templates (vio_3_3_1 is 3 by 3)."""
    if grid == shipped_grid:
        return shipped
    sizes = re.fullmatch(r"(.*)_(\d+)_(\d+)_(\d+)", shipped)
    if sizes is None:
        return f"{shipped}_{len(grid[0])}_{len(grid[1])}"
    return f"{sizes.group(1)}_{len(grid[0])}_{len(grid[1])}_{sizes.group(4)}"


def off_diagonal(clock_slews: tuple[float, ...], data_slews: tuple[float, ...]) -> list[tuple[float, float]]:
    """The two slew pairs off the diagonal: each input at its smallest slew with the other at its largest."""
    return slew_pairs(clock_slews, data_slews)[2:]


def slew_pairs(clock_slews: tuple[float, ...], data_slews: tuple[float, ...]) -> list[tuple[float, float]]:
    """The grid's corners: smallest and largest on both inputs, and both pairs off the diagonal."""
    low_clock, high_clock = min(clock_slews), max(clock_slews)
    low_data, high_data = min(data_slews), max(data_slews)
    return [(low_clock, low_data), (high_clock, high_data), (low_clock, high_data), (high_clock, low_data)]


LOOP_NAMES = {"edge": "master", "slave": "slave"}
TOP_RUNG = len(LADDER) - 2
SETTLED_BY = ("half the step", "half the spacing", "next rung")


@dataclass
class Ladder:
    """Where one loop stands on the step and tolerance ladder, with its drive, and how it got there."""

    fraction: float = STEP_FRACTION
    rung: int = 0
    halvings: int = 0
    done: bool = False
    failure: str | None = None
    history: list = field(default_factory=list)
    label: str = ""
    points: int | None = EDGE_POINTS
    refinements: int = 0
    drive: str | None = "voltage"
    cuts: dict = field(default_factory=dict)

    def note(self, outcome: str) -> None:
        entry = {"step_fraction": self.fraction, "tolerance": LADDER[self.rung].name, "outcome": outcome}
        if self.points is not None:
            entry["edge_points"] = self.points
        if self.drive is not None:
            entry["drive"] = self.drive
        self.history.append(entry)
        if self.label:
            spacing = "" if self.points is None else f", {self.points} points an edge"
            drive = "" if self.drive is None else f", {self.drive} drive"
            print(f"{self.label}: {LADDER[self.rung].name} tolerance at τ_loop/{1 / self.fraction:.0f}{spacing}{drive}: "
                  f"{outcome}", file=sys.stderr, flush=True)

    def climb(self, reason: str, keep_step: bool = False) -> None:
        """The next tighter tolerance, from τ_loop/40 and the first spacing again unless the step held at this
        rung. At the top rung in use the step is halved and then the spacing, each as far as they go, before the
        loop has failed."""
        if self.rung == TOP_RUNG:
            if self.halvings < MAX_STEP_HALVINGS:
                self.note(reason + "; at the top rung the step is halved instead")
                self.fraction /= 2
                self.halvings += 1
            elif self.points is not None and self.refinements < MAX_SPACING_HALVINGS:
                self.note(reason + "; at the top rung the spacing is halved instead")
                self.points *= 2
                self.refinements += 1
            else:
                self.fail(reason)
            return
        self.note(reason)
        self.rung += 1
        if not keep_step:
            self.fraction = STEP_FRACTION
            self.halvings = 0
            self.points = None if self.points is None else EDGE_POINTS
            self.refinements = 0

    def halve(self, reason: str) -> None:
        """Half the step, up to twice; after that the step was not what moved τ, and the loop gives way for its
        tolerance instead."""
        if self.halvings == MAX_STEP_HALVINGS:
            self.give_way(reason)
            return
        self.note(reason)
        self.fraction /= 2
        self.halvings += 1

    def refine(self, reason: str) -> None:
        """Half the spacing of the inputs' time base, up to twice; after that the loop gives way for its tolerance
        instead."""
        if self.refinements == MAX_SPACING_HALVINGS:
            self.give_way(reason)
            return
        self.note(reason)
        self.points *= 2
        self.refinements += 1

    def give_way(self, reason: str, keep_step: bool = False) -> None:
        """What a setting that fails for its tolerance asks: the Norton drive first on voltage sources, then the next
        rung."""
        if self.drive == "voltage":
            self.norton(reason)
        else:
            self.climb(reason, keep_step)

    def norton(self, reason: str) -> None:
        """A setting that gave way on voltage sources: the loop goes on at the same rung, step and spacing with a
        Norton drive, and every run it makes from here (its proofs too) is on that drive. On a Norton drive already,
        or on the slave, which has no input edge, the loop climbs instead."""
        if self.drive != "voltage":
            self.climb(reason)
            return
        self.note(reason)
        self.drive = "norton"

    def fail(self, reason: str | None = None) -> None:
        if reason is not None:
            self.note(reason)
        self.failure = " / ".join(f"{entry['tolerance']} at τ_loop·{entry['step_fraction']:g}"
                                  + (f", {entry['edge_points']} points an edge" if "edge_points" in entry else "")
                                  + (f", {entry['drive']} drive" if "drive" in entry else "")
                                  + f": {entry['outcome']}" for entry in self.history)


@dataclass
class Settled:
    results: dict
    cost: list
    ladders: dict[str, Ladder]


SETTINGS = "settings.toml"


@dataclass(frozen=True)
class Start:
    """Where a loop's ladder starts: its rung, step (a fraction of τ_loop) and, for the master, points an edge and
    drive."""

    rung: int = 0
    fraction: float = STEP_FRACTION
    points: int = EDGE_POINTS
    drive: str = "voltage"


def _step_of(divisor, where: str) -> float:
    """A step written as the divisor of τ_loop: 40 halved a whole number of times."""
    if isinstance(divisor, bool) or not isinstance(divisor, int) or divisor < 40 or divisor % 40 \
            or (divisor // 40) & (divisor // 40 - 1):
        raise CharacteriseError(f"{where}: a step of τ_loop/{divisor!r} is not τ_loop/40 halved a whole number of times")
    return 1 / divisor


def starting_rungs(corner_name: str, table: dict | None = None) -> dict[str, Start]:
    """Where each loop's ladder starts at a corner: the rung, step, spacing and drive the last flow run settled on,
    or the defaults."""
    if table is None:
        table = tomllib.loads(resources.files("pamet").joinpath(SETTINGS).read_text())
    names = [rung.name for rung in LADDER[:TOP_RUNG + 1]]
    entry = table.get(corner_name, {})
    where = f"pamet/{SETTINGS}: {corner_name}"
    known = {f"{loop_name}{suffix}" for loop_name in LOOP_NAMES.values() for suffix in ("", "_step")}
    known |= {"master_points", "master_drive"}
    unknown = sorted(set(entry) - known)
    if unknown:
        raise CharacteriseError(f"{where} has keys the ladder does not know: {', '.join(unknown)}")
    starts = {}
    for kind, loop_name in LOOP_NAMES.items():
        name = entry.get(loop_name, LADDER[0].name)
        if name not in names:
            raise CharacteriseError(f"{where} {loop_name} starts at {name!r}, which is not a rung in use "
                                    f"({', '.join(names)})")
        fraction = _step_of(entry[f"{loop_name}_step"], where) if f"{loop_name}_step" in entry else STEP_FRACTION
        start = Start(names.index(name), fraction)
        if kind == "edge":
            points = entry.get("master_points", EDGE_POINTS)
            if isinstance(points, bool) or not isinstance(points, int) or points < EDGE_POINTS \
                    or points % EDGE_POINTS or (points // EDGE_POINTS) & (points // EDGE_POINTS - 1):
                raise CharacteriseError(f"{where}: {points!r} points an edge is not {EDGE_POINTS} doubled a whole "
                                        "number of times")
            drive = entry.get("master_drive", "voltage")
            if drive not in DRIVES:
                raise CharacteriseError(f"{where}: a {drive!r} drive is not one of {', '.join(DRIVES)}")
            start = replace(start, points=points, drive=drive)
        starts[kind] = start
    return starts


def written_step(max_step_ps: float, tau_loop_ps: float) -> float:
    """The step fraction that a sidecar's six-digit step and τ_loop stand for: τ_loop/40 halved a whole number of
    times, so that a run made again renders the very same step."""
    ratio = max_step_ps / tau_loop_ps
    if not (math.isfinite(ratio) and ratio > 0):
        raise CharacteriseError(f"a step of {max_step_ps!r} ps against τ_loop of {tau_loop_ps!r} ps is not a step")
    halvings = round(math.log2(STEP_FRACTION / ratio))
    fraction = STEP_FRACTION / 2 ** halvings
    if halvings < 0 or abs(ratio / fraction - 1) > 1e-4:
        raise CharacteriseError(f"a step of τ_loop·{ratio:.6g} is not τ_loop/40 halved a whole number of times")
    return fraction


def written_starts(data: dict) -> dict[str, Start]:
    """Each loop's start at the settings that a sidecar records, for runs that measure its corner again."""
    names = [rung.name for rung in LADDER[:TOP_RUNG + 1]]
    settings, slave = data["settings"], data["slave"]
    for where, name in (("settings", settings["tolerance"]), ("slave", slave["tolerance"])):
        if name not in names:
            raise CharacteriseError(f"the sidecar's {where} name the {name!r} tolerance, which is not a rung in use")
    if settings["drive"] not in DRIVES:
        raise CharacteriseError(f"the sidecar names a {settings['drive']!r} drive, which the runs do not build")
    return {"edge": Start(names.index(settings["tolerance"]),
                          written_step(settings["max_step_ps"], settings["tau_loop_ps"]), settings["edge_points"],
                          settings["drive"]),
            "slave": Start(names.index(slave["tolerance"]), written_step(slave["max_step_ps"], slave["tau_loop_ps"]))}


# What each proof's failure asks of the ladder, in the order they are taken: a run that ngspice could not finish on
# voltage sources, then the step, the spacing, a tolerance proof that could not be made, and the tolerance.
ACTIONS = ("norton", "halve", "refine", "fail", "climb")
ACTION_OF = {"half the step": "halve", "half the spacing": "refine", "next rung": "climb"}


def settle(context: Context, proofs: bool, jobs: int | None, tables: list, progress: str,
           starts: dict[str, int | Start] | None = None) -> Settled:
    """Both loops' metastable runs on the ladder of steps, spacings, tolerances and drives, with the tables run beside
    the first round.

    Each loop starts at its rung of starts, or at a Start's rung, step, spacing and drive (the defaults where none is
    given). A round runs both data edges at the setting, then, side by side, each edge's proofs: on its own time base
    at half the step and at half the spacing (the master only: the slave has no input edge), and its fit offsets at
    the next tighter tolerance. The fit then ends at the deepest offset down to which its t_res agree with every
    proof's run at that offset (metastable.agreement), and the setting and every proof are fitted again over those
    offsets, so that a proof compares settings and not ranges.

    On voltage sources, a master run that ngspice could not finish, and anything that would send the loop up the
    ladder (a tolerance proof that can't be made or does not hold, a fit the next rung cut short), first moves it to
    a Norton drive at the same setting: at ss_n40C_1v28 the finer rung on voltage sources stopped growing t_res at
    1e-14 s where on the Norton drive it was clean to 3.2e-19 s. A setting whose search or fit fails is tried at half
    the step first. A step that does not hold against half of it is halved, up to twice, and a spacing the same way;
    past that the loop gives way for its tolerance (the Norton drive, then the next rung from τ_loop/40 and the first
    spacing). At the top rung a loop that would climb halves its step and then its spacing before it fails. A halved
    setting takes the proof's runs as its own, so it keeps its time base. A tolerance proof that does not hold gives
    way to the next rung at the same step and spacing, and one whose runs can't be made stops the loop. A fit that
    the proofs leave short of points gives way as the proof that ended it would. Without proofs the setting is the
    first whose runs and fits succeed.
    """
    starts = {kind: start if isinstance(start, Start) else Start(start) for kind, start in (starts or {}).items()}
    # the slave is let go with CLK and D held, so it has no time base, no spacing and no drive of its own
    ladders = {kind: Ladder(fraction=starts.get(kind, Start()).fraction, rung=starts.get(kind, Start()).rung,
                            points=starts.get(kind, Start()).points if kind == "edge" else None,
                            drive=starts.get(kind, Start()).drive if kind == "edge" else None,
                            label=f"{progress}, {name} loop")
               for kind, name in LOOP_NAMES.items()}
    results: dict = {}
    cost: list = []

    def run(work: list, payloads: dict, label: str) -> None:
        run_jobs(context, work, payloads, jobs, label, results, cost)

    def key(kind: str, edge: str, ladder: Ladder, fraction: float | None = None) -> tuple:
        job = (kind, edge, ladder.fraction if fraction is None else fraction, ladder.rung)
        return job + (ladder.points, ladder.drive) if kind.startswith("edge") else job

    def proof_keys(kind: str, edge: str, ladder: Ladder) -> dict[str, tuple]:
        if kind == "edge":
            return {"half the step": key("edge-step", edge, ladder), "half the spacing": key("edge-spacing", edge, ladder),
                    "next rung": key("edge-proof", edge, ladder)}
        return {"half the step": key("slave", edge, ladder, ladder.fraction / 2),
                "next rung": key("slave-proof", edge, ladder)}

    rounds = 0
    extra = list(tables)
    while pending := [kind for kind, ladder in ladders.items() if not ladder.done and ladder.failure is None]:
        rounds += 1
        run([key(kind, edge, ladders[kind]) for kind in pending for edge in EDGES] + extra, {},
            f"{progress}, round {rounds}")
        extra = []

        proof_work, payloads, proving = [], {}, []
        for kind in pending:
            ladder = ladders[kind]
            main = {edge: results[key(kind, edge, ladder)] for edge in EDGES}
            failed = [f"data {edge}: {result.reason}" for edge, result in main.items() if isinstance(result, Failed)]
            if failed:
                # a search or fit that fails may be the step's doing (an exit stepped over), so the step is halved
                # first; a run that could not be made is the drive's or the tolerance's
                unmade = any(not result.ran for result in main.values() if isinstance(result, Failed))
                if unmade:
                    ladder.give_way("; ".join(failed))
                else:
                    ladder.halve("; ".join(failed))
                continue
            if not proofs:
                ladder.note("runs and fits succeed; not proven")
                ladder.done = True
                continue
            proving.append(kind)
            for edge in EDGES:
                for name, job in proof_keys(kind, edge, ladder).items():
                    proof_work.append(job)
                    # the slave's half step is a run of its own; every other proof works from the setting's result
                    if not (kind == "slave" and name == "half the step"):
                        payloads[job] = main[edge]
        if proof_work:
            run(proof_work, payloads, f"{progress}, round {rounds}, proofs")

        for kind in proving:
            ladder = ladders[kind]
            verdicts = {edge: _judge(kind, edge, ladder, results, proof_keys(kind, edge, ladder),
                                     results[key(kind, edge, ladder)]) for edge in EDGES}
            worst = min((ACTIONS.index(action), action) for action, _ in verdicts.values() if action is not None) \
                if any(action is not None for action, _ in verdicts.values()) else None
            if worst is None:
                for edge, (_, settled) in verdicts.items():
                    main_cut, proven_runs, cut = settled
                    results[key(kind, edge, ladder)] = main_cut
                    results.update(proven_runs)
                    ladder.cuts[edge] = cut
                ladder.note("proven: " + "; ".join(
                    f"data {edge}: {_proof_words(results[proof_keys(kind, edge, ladder)['next rung']])}"
                    for edge in EDGES))
                ladder.done = True
                continue
            action = worst[1]
            reason = "; ".join(f"data {edge}: {words}" for edge, (edge_action, words) in verdicts.items()
                               if edge_action is not None)
            # what would send a loop on voltage sources up the ladder first sends it to the Norton drive
            if action in ("fail", "climb") and ladder.drive == "voltage":
                action = "norton"
            if action == "norton":
                ladder.norton(reason)
            elif action == "halve":
                if kind == "edge":
                    _seed(results, {edge: results[proof_keys(kind, edge, ladder)["half the step"]] for edge in EDGES},
                          "edge", ladder.fraction / 2, ladder)
                ladder.halve(reason)
            elif action == "refine":
                _seed(results, {edge: results[proof_keys(kind, edge, ladder)["half the spacing"]] for edge in EDGES},
                      "edge", ladder.fraction, ladder, 2 * ladder.points)
                ladder.refine(reason)
            elif action == "fail":
                ladder.fail(reason)
            else:
                ladder.climb(reason, keep_step=True)
    return Settled(results, cost, ladders)


def _judge(kind: str, edge: str, ladder: Ladder, results: dict, keys: dict[str, tuple], main):
    """One data edge's proofs at a setting: (None, (the setting's result fitted over its final offsets, the proofs'
    results over the same offsets by their keys, the cut)) where every proof holds, or (the action the ladder takes,
    the reason) where one does not."""
    found = {name: results[job] for name, job in keys.items()}
    unmade = [f"{name}: {result.reason}" for name, result in found.items()
              if isinstance(result, Failed) and not result.ran]
    if unmade and ladder.drive == "voltage":
        return "norton", "a run could not be made: " + "; ".join(unmade)
    for name in SETTLED_BY:
        result = found.get(name)
        if not isinstance(result, Failed):
            continue
        if name == "next rung":
            if not result.ran:
                return "fail", f"the proof at {LADDER[ladder.rung + 1].name} was not made: {result.reason}"
            return "climb", f"the tolerance proof does not hold: {result.reason}"
        return ACTION_OF[name], f"the run at {name} failed: {result.reason}"

    levels = SWEEP_LEVELS if kind == "edge" else SLAVE_LEVELS
    proof_runs = {name: result.runs if isinstance(result, Tight) else runs_of(result, levels)
                  for name, result in found.items()}
    cut = agreement(runs_of(main, levels), fitted_levels(main.fit, levels), proof_runs, main.fit.tau)
    over = edge_over if kind == "edge" else slave_over
    try:
        main_cut = over(main, cut.kept)
        others = {name: over(result, cut.kept) for name, result in found.items() if name != "next rung"}
    except fit.FitError as error:
        by = cut.first_by()
        return ACTION_OF.get(by, "climb"), f"the fit's end: {_cut_words(cut, 's' if kind == 'edge' else 'V')} ({error})"
    proof = judge_edge(main_cut, found["next rung"], main.fit) if kind == "edge" else \
        judge_slave(main_cut, found["next rung"])

    half = others["half the step"]
    if kind == "edge":
        row = _convergence({edge: main_cut}, {edge: half}, (edge,))[0]
    else:
        row = slave_steps_hold({edge: main_cut}, {edge: half}, (edge,))[0]
    if not row["holds"]:
        return "halve", f"the step does not hold against half of it: {_step_words([row])}"
    if kind == "edge":
        spaced = others["half the spacing"]
        row = spacing_row(edge, main_cut, spaced)
        if not row["holds"]:
            return "refine", f"the spacing does not hold against half of it: {_step_words([row])}"
    if not proof.holds:
        return "climb", f"the tolerance proof does not hold: {_proof_words(proof)}"
    proven = {keys["next rung"]: proof, keys["half the step"]: half}
    if kind == "edge":
        proven[keys["half the spacing"]] = others["half the spacing"]
    return None, (main_cut, proven, cut)


def _cut_words(cut: Cut, unit: str = "s") -> str:
    words = []
    for side in ("new", "old"):
        dropped = cut.dropped[side]
        if dropped is None:
            continue
        how = ("did not decide for it" if dropped["change_tau"] is None
               else f"lies {dropped['change_tau']:.3g}·τ off")
        words.append(f"{side} side ends above {dropped['offset']:.2g} {unit}, where the run at {dropped['by']} {how}, "
                     f"{len(cut.kept[side])} points left")
    return "; ".join(words)


def cut_row(cut: Cut | None) -> dict | None:
    """Where a fit ended by the proofs' agreement, as the record keeps it."""
    if cut is None:
        return None
    return {side: {"kept": len(cut.kept[side]), "deepest": min(cut.kept[side]) if cut.kept[side] else None,
                   "worst_kept_tau": None if cut.worst is None else cut.worst[side], "dropped": cut.dropped[side]}
            for side in ("new", "old")}


def _seed(results: dict, found: dict, kind: str, fraction: float, ladder: Ladder, points: int | None = None) -> None:
    """A proof's runs taken as the next setting's own, where they succeeded, so that it keeps its time base."""
    for edge, result in found.items():
        if isinstance(result, Failed):
            continue
        result = with_fit(result)
        if result is not None:
            results.setdefault((kind, edge, fraction, ladder.rung, points or ladder.points, ladder.drive), result)


def _proof_words(proof) -> str:
    if isinstance(proof, Failed):
        return proof.reason
    if proof.failure:
        return proof.failure
    words = f"τ {100 * proof.tau_change:.3g}%, worst t_res {proof.point_change:.3g}·τ"
    if proof.tw_change is not None:
        words += f", Tw {100 * proof.tw_change:.3g}%"
    return words


def _step_words(rows: list[dict]) -> str:
    words = []
    for row in rows:
        text = f"data {row['edge']}: τ {100 * row['tau_change']:.3g}%"
        if row.get("tw_change") is not None:
            text += f", Tw {100 * row['tw_change']:.3g}%"
        words.append(text)
    return "; ".join(words)


def characterise(cell: str, corner_name: str, generator: str, jobs: int | None = None,
                 sidecar_only: bool = False, pairs: bool = False, step_proof: bool = True,
                 centre_constraints: bool = False, nominal_slews: bool = False,
                 constraint_grids: dict | None = None, between: dict | None = None) -> Outcome:
    """Every table and the sidecar, or with sidecar_only the loop analysis and the metastable runs alone.

    With pairs both data edges are also characterised at the four corners of the constraint grid's slews. Without
    step_proof (a sidecar-only run at a corner whose process and supply have had it) nothing runs at half the step.
    With centre_constraints a sidecar-only run also searches setup and hold at the grid centre on the settled
    setting, with their proofs, into the record. With nominal_slews (a sidecar-only run, the reference at the nominal
    slews) the spacing is proven at the nominal slews alone and not again at the slew pairs off the diagonal, and the
    record says so.

    Each constraint table stands on its grid of constraint_grids, keyed by kind and data edge, or else on the one
    that pamet/constraint_grids.toml keeps for the cell and corner. Each arc is also searched at its slew pairs of
    between and set against its table's lookup there, into the record.
    """
    if not step_proof and not sidecar_only:
        raise CharacteriseError("tables are written only with their step proven")
    if nominal_slews and (not sidecar_only or pairs or not step_proof):
        raise CharacteriseError("the reference at the nominal slews alone is a sidecar-only run with its proofs and "
                                "without slew pairs")
    corner = corner_named(corner_name)
    bench = Bench.make(cell, corner)
    info = bench.info
    if info["kind"] != "flip-flop":
        raise CharacteriseError(f"{cell} is a {info['kind']}; only flip-flops are characterised yet")
    grids = kit.shipped_grids(corner, cell)
    delay = _grid(grids, "rising_edge", "cell_rise")
    for table in ("cell_fall", "rise_transition", "fall_transition"):
        other = _grid(grids, "rising_edge", table)
        if (other.index_1, other.index_2) != (delay.index_1, delay.index_2):
            raise CharacteriseError(f"{table} and cell_rise of the shipped cell have different grids")
    setup = _grid(grids, "setup_rising", "rise_constraint")
    degrade = kit.degrade_pct(corner, cell)
    between = {arc: list(dict.fromkeys(pairs)) for arc, pairs in (between or {}).items() if pairs}
    if sidecar_only and (constraint_grids is not None or between):
        raise CharacteriseError("a sidecar-only run writes no constraint tables to check")
    if not sidecar_only and constraint_grids is None:
        constraint_grids = checked_grids(cell, corner_name, setup)
    if not sidecar_only and (set(constraint_grids) != set(CONSTRAINT_ARCS) or not set(between) <= set(CONSTRAINT_ARCS)):
        raise CharacteriseError(f"constraint grids for {sorted(constraint_grids)} and checks for {sorted(between)}, "
                                f"not for the arcs {CONSTRAINT_ARCS}")
    on_grid = {} if sidecar_only else {arc: grid_pairs(grid) for arc, grid in constraint_grids.items()}
    searched = {arc: on_grid.get(arc, []) + between.get(arc, []) for arc in CONSTRAINT_ARCS}

    # loop and nominal conditions
    master = loop.analyse(bench, "loop")
    slave = loop.analyse(bench, "slave")
    timing = Timing(master.tau_loop, _middle(setup.index_1), _middle(setup.index_2), delay.index_2[0], STEP_FRACTION)
    layout = None if sidecar_only else nldm.plan(bench, master.tau_loop, delay.index_1, delay.index_2,
                                                 timing.data_slew_ns)
    context = Context(bench, timing, layout, degrade, slave)

    # setup and hold run beside the first round on the master's starting rung, spacing and drive; the step is proven
    # at the grid centre only
    centre = (timing.clock_slew_ns, timing.data_slew_ns)
    constraint_steps = (constraints.STEP_FRACTION, constraints.STEP_FRACTION / 2)
    starts = starting_rungs(corner_name)
    first = starts["edge"]
    tables = []
    if not sidecar_only:
        tables += constraint_jobs(searched, constraint_steps[0], first.points, first.rung, first.drive)
        tables += [("nldm", c, load) for c in delay.index_1 for load in delay.index_2]
        tables += [("pincap", pin, rising) for pin in (info["clock"], info["data"]) for rising in (True, False)]
    progress = f"{cell} at {corner_name}"
    results: dict = {}
    cost: list = []

    def more(work: list, payloads: dict, label: str) -> None:
        run_jobs(context, work, payloads, jobs, f"{progress}, {label}", results, cost)

    # The spacing rule is proven again where each input has the template's smallest slew, at both pairs off the
    # diagonal, and the slew pairs of an anchor run beside them. Where it does not hold there, the master settles
    # again from its setting at half the spacing, up to twice.
    earlier: list = []
    for attempt in range(MAX_SPACING_HALVINGS + 1):
        settled = settle(context, step_proof, jobs, tables, progress, starts)
        results.update(settled.results)
        cost += settled.cost
        ladders = settled.ladders
        ladders["edge"].history[:0] = earlier
        failing = [f"{LOOP_NAMES[kind]} loop: {ladder.failure}" for kind, ladder in ladders.items() if ladder.failure]
        if failing:
            raise CharacteriseError(f"{cell} at {corner_name}: no setting of the ladder serves: " + "; ".join(failing),
                                    cost)

        master_ladder, slave_ladder = ladders["edge"], ladders["slave"]
        points, drive = master_ladder.points, master_ladder.drive
        setting = (master_ladder.fraction, master_ladder.rung, points, drive)
        proof_pairs = off_diagonal(setup.index_1, setup.index_2) if step_proof and not nominal_slews else []
        wanted = list(dict.fromkeys((slew_pairs(setup.index_1, setup.index_2) if pairs else []) + proof_pairs))
        if wanted:
            more([("pair", edge, c, d, *setting) for c, d in wanted for edge in EDGES], {}, "slew pairs")
        if proof_pairs:
            mains = {("pair-spacing", edge, c, d, *setting): results[("pair", edge, c, d, *setting)]
                     for c, d in proof_pairs for edge in EDGES}
            more([job for job, main in mains.items() if isinstance(main, EdgeResult)], mains,
                 "spacing at the slew pairs")
        pair_spacing = [pair_spacing_row(results, edge, c, d, setting) for c, d in proof_pairs for edge in EDGES]
        unproven = "; ".join(row["reason"] for row in pair_spacing if not row["holds"])
        if not unproven:
            break
        if attempt == MAX_SPACING_HALVINGS:
            master_ladder.fail(f"the spacing does not hold at the slew pairs off the diagonal: {unproven}")
            raise CharacteriseError(f"{cell} at {corner_name}: the spacing of {points} points an edge is not proven "
                                    f"at the template's smallest slews: {unproven}; no setting of the ladder serves: "
                                    f"master loop: {master_ladder.failure}", cost)
        master_ladder.note(f"the spacing does not hold at the slew pairs off the diagonal: {unproven}")
        earlier = master_ladder.history
        starts = {"edge": Start(master_ladder.rung, master_ladder.fraction, 2 * points, drive),
                  "slave": Start(slave_ladder.rung, slave_ladder.fraction)}
        tables = []

    edges = {edge: results[("edge", edge, *setting)] for edge in EDGES}
    slaves = {edge: results[("slave", edge, slave_ladder.fraction, slave_ladder.rung)] for edge in EDGES}
    convergence = _convergence(edges, {edge: results.get(("edge-step", edge, *setting)) for edge in EDGES})
    spacing = (spacing_rows(edges, {edge: results[("edge-spacing", edge, *setting)] for edge in EDGES})
               if step_proof else [])
    slave_convergence = slave_steps_hold(slaves, {edge: results.get(("slave", edge, slave_ladder.fraction / 2,
                                                                     slave_ladder.rung)) for edge in EDGES})
    proofs = {"edge": {edge: results.get(("edge-proof", edge, *setting)) for edge in EDGES},
              "slave": {edge: results.get(("slave-proof", edge, slave_ladder.fraction, slave_ladder.rung))
                        for edge in EDGES}}
    timing = _timing(timing, master_ladder.fraction, master_ladder.rung, points, drive)
    work = list(results)

    # Setup and hold on the master's settled rung, spacing and drive: the whole grid for the tables, or the grid
    # centre alone for a sidecar-only run that asks for it; the step proven at the centre against half of it and,
    # where the rung is above the default, the rung against the next one.
    constraint_convergence, constraint_rungs, centre_rows = [], [], []
    if step_proof and (not sidecar_only or centre_constraints):
        rung = master_ladder.rung
        constrained = (points, rung, drive)
        if sidecar_only:
            more([(kind, edge, *centre, constraint_steps[0], *constrained) for kind in ("setup", "hold")
                  for edge in EDGES], {}, "setup and hold at the grid centre")
        elif constrained != (first.points, first.rung, first.drive):
            more(constraint_jobs(searched, constraint_steps[0], *constrained), {}, "setup and hold on the settled setting")

        def at(kind: str, edge: str, step: float, on_rung: int) -> tuple:
            return (kind, edge, *centre, step, points, on_rung, drive)

        unmade = [f"{describe(job)}: {results[job].reason}" for job in results
                  if job[0] in ("setup", "hold") and isinstance(results[job], Failed)]
        if unmade and not sidecar_only:
            raise CharacteriseError(f"{cell} at {corner_name}: setup and hold could not be searched: "
                                    + "; ".join(unmade))
        found = {(kind, edge): at(kind, edge, constraint_steps[0], rung) for kind in ("setup", "hold") for edge in EDGES}
        made = {pair: job for pair, job in found.items() if not isinstance(results[job], Failed)}
        halves = {at(*pair, constraint_steps[1], rung): results[job] for pair, job in made.items()}
        more(list(halves), halves, "setup and hold at half the step")
        constraint_convergence = constraint_steps_hold(
            {pair: (results[job], results[at(*pair, constraint_steps[1], rung)]) for pair, job in made.items()})
        if rung > 0:
            tighter = {at(*pair, constraint_steps[0], rung + 1): results[job] for pair, job in made.items()}
            more(list(tighter), tighter, f"setup and hold at the {LADDER[rung + 1].name} tolerance")
            constraint_rungs = constraint_rungs_hold(
                {pair: (results[job], results[at(*pair, constraint_steps[0], rung + 1)]) for pair, job in made.items()},
                LADDER[rung].name, LADDER[rung + 1].name)
        centre_rows = [constraint_row(results[job]) | {"kind": job[0], "edge": job[1]} for job in found.values()]
        unproven = [row for row in constraint_convergence + constraint_rungs if not row["holds"]]
        if unproven and not sidecar_only:
            raise CharacteriseError(f"{cell} at {corner_name}: setup and hold at the grid centre are not proven: "
                                    + "; ".join(constraint_words(row) for row in unproven))
        work = list(results)

    agreement = {edge: tau_loop_error(result.fit.tau, master.tau_loop) for edge, result in edges.items()}
    slave_agreement = {edge: tau_loop_error(result.fit.tau, slave.tau_loop) for edge, result in slaves.items()}
    constraint_setting = (constraints.STEP_FRACTION, points, master_ladder.rung, drive)
    model = None if sidecar_only else _model(bench, context, delay, setup, constraint_grids, results, agreement,
                                             slave_agreement, constraint_setting)
    between_rows = [] if sidecar_only else between_checks(model, results, between, constraint_setting,
                                                            bench.conventions.time_scale)
    data = _sidecar(bench, timing, master, edges, agreement, generator, convergence, proofs["edge"], spacing)
    data["slave"] = _slave_sidecar(bench, slave, slaves, slave_agreement, slave_convergence, proofs["slave"])
    record = {"cell": cell, "corner": corner_name, "command": generator, "commit": report.commit(),
              "tables": not sidecar_only, "step_proof": step_proof,
              "loop": asdict(master), "slave": asdict(slave) if slave else None,
              "timing": asdict(timing), "convergence": convergence, "slave_convergence": slave_convergence,
              "constraint_convergence": constraint_convergence, "constraint_rungs": constraint_rungs,
              "centre_constraints": centre_rows if sidecar_only else [],
              "fit_ends": {LOOP_NAMES[kind]: {edge: cut_row(ladder.cuts.get(edge)) for edge in EDGES}
                           for kind, ladder in ladders.items()},
              "drive": {"name": drive, "resistance_ohm": drive_resistance(drive)},
              "spacing_convergence": spacing, "pair_spacing": pair_spacing,
              "pair_spacing_proof": ("not run: no proofs" if not step_proof else
                                     "not run: the reference at the nominal slews" if nominal_slews else "run"),
              "constraints": [constraint_row(results[job]) for job in work
                              if job[0] in ("setup", "hold") and job[4] == constraint_steps[0]
                              and job[5:] == (points, master_ladder.rung, drive)
                              and job[2:4] not in between.get(job[:2], [])],
              "constraint_grids": None if sidecar_only else grids_row(constraint_grids),
              "between": between_rows,
              "runs": {edge: {"balance_runs": len(result.balance.runs), "balance_steps": result.balance.steps,
                              "first_stage_runs": result.first_runs,
                              "sweep": [asdict(run) for run in result.sweep]}
                       for edge, result in edges.items()},
              "time_base": {edge: time_base_row(result.base) for edge, result in edges.items()},
              "sides": {edge: {"t_nom_ps": result.t_nom / PS, "offset_ps": result.fit.offset / PS,
                               "offset_delta_ps": result.fit.offset_delta / PS,
                               "new_tau_ps": result.fit.new.tau / PS, "old_tau_ps": result.fit.old.tau / PS,
                               "new_tw_ps": result.fit.new.tw / PS, "old_tw_ps": result.fit.old.tw / PS,
                               "clock_to_q_tau_ps": result.fit.clock_to_q.tau / PS,
                               "tau_loop_error": agreement[edge],
                               "q_excursion_v": result.q_excursion,
                               "q_excursion_delta_ps": result.q_excursion_delta / PS,
                               "noise_floor_s": result.floors, "tie": result.fit.tie}
                        for edge, result in edges.items()},
              "slave_runs": {edge: {"balance_v": result.balance.s0,
                                    "balance_runs": len(result.balance.runs), "balance_steps": result.balance.steps,
                                    "sweep": [asdict(run) for run in result.sweep]}
                             for edge, result in slaves.items()},
              "slave_sides": _slave_sides(slaves, slave),
              "ladder": {LOOP_NAMES[kind]: ladder.history for kind, ladder in ladders.items()},
              "tolerances": {LOOP_NAMES[kind]: asdict(LADDER[ladder.rung]) for kind, ladder in ladders.items()},
              "tolerance_proofs": {LOOP_NAMES[kind]: {edge: proof_row(proof) for edge, proof in rows.items()}
                                   for kind, rows in proofs.items()},
              "floors": {edge: edge_floors(result) for edge, result in edges.items()},
              "slave_floors": {edge: slave_floors(result) for edge, result in slaves.items()},
              "first_point_rule": {edge: first_point_rule(result) for edge, result in edges.items()},
              "slew_pairs": [_pair_row(job, results[job], master.tau_loop) for job in work if job[0] == "pair"],
              "cost": cost}
    return Outcome(model, data, record)


def time_base_row(base) -> dict:
    """A search's time base as the record keeps it: the sidecar's fields, with the points an edge and each input's
    point count."""
    row = {"edge_points": base.edge_points, **_time_base_fields(base)}
    for name, window in (("clock", base.clock), ("data", base.data)):
        row[name]["points"] = len(window.indices(0))
    return row


def constraint_row(found) -> dict:
    """A constraint search as the record keeps it, or why it could not be made."""
    if isinstance(found, Failed):
        return {"failure": found.reason}
    row = asdict(found)
    row["base"] = None if found.base is None else time_base_row(found.base)
    return row


def pair_spacing_row(results: dict, edge: str, clock_slew: float, data_slew: float, setting: tuple) -> dict:
    """The spacing proof at one slew pair off the diagonal, or why it could not be made."""
    main = results[("pair", edge, clock_slew, data_slew, *setting)]
    half = results.get(("pair-spacing", edge, clock_slew, data_slew, *setting))
    row = {"edge": edge, "clock_slew_ns": clock_slew, "data_slew_ns": data_slew}
    where = f"data {edge} at CLK {clock_slew:g} ns, D {data_slew:g} ns"
    if isinstance(main, str):
        return dict(row, holds=False, reason=f"{where}: the run at the spacing failed: {main}")
    if isinstance(half, Failed):
        return dict(row, holds=False, reason=f"{where}: the run at half the spacing failed: {half.reason}")
    if half is None:
        return dict(row, holds=False, reason=f"{where}: the run at half the spacing was not made")
    # both fitted over the offsets down to where they still agree, as at the nominal slews
    cut = agreement(runs_of(main, SWEEP_LEVELS), fitted_levels(main.fit, SWEEP_LEVELS),
                    {"half the spacing": runs_of(half, SWEEP_LEVELS)}, main.fit.tau)
    try:
        main, half = edge_over(main, cut.kept), edge_over(half, cut.kept)
    except fit.FitError as error:
        return dict(row, holds=False, reason=f"{where}: the fit's end: {_cut_words(cut)} ({error})")
    found = spacing_row(edge, main, half)
    return dict(row, **found, reason=None if found["holds"] else
                f"{where}: τ {100 * found['tau_change']:.3g}%, Tw {100 * found['tw_change']:.3g}% against half the "
                "spacing")


def proof_row(proof: Proof | Failed | None) -> dict | None:
    """A tolerance proof as the record keeps it."""
    if proof is None:
        return None
    if isinstance(proof, Failed):
        return {"failure": proof.reason, "holds": False}
    row = {"tolerance": proof.tolerance, "against": proof.tight, "s0": proof.s0, "s0_tight": proof.s0_tight,
           "tau_ps": proof.tau / PS, "tau_tight_ps": proof.tau_tight / PS, "failure": proof.failure,
           "holds": proof.holds}
    if proof.failure is None:
        row.update(tau_change=proof.tau_change, tw_change=proof.tw_change, point_change_tau=proof.point_change,
                   tw_ps=None if proof.tw is None else [value / PS for value in proof.tw],
                   tw_tight_ps=None if proof.tw_tight is None else [value / PS for value in proof.tw_tight],
                   points=[asdict(point) for point in proof.points])
    return row


def first_point_rule(result: EdgeResult) -> dict:
    """The edge fitted by the rule before the low-supply runs, for the report's comparison."""
    s0 = result.balance.s0
    new = [run for run in result.sweep if run.skew > s0 and run.decision == "new"]
    old = [run for run in result.sweep if run.skew < s0 and run.decision == "old"]
    try:
        fitted = fit.fit_edge_from_first_point([run.skew - s0 for run in new], [run.t_cq for run in new],
                                               [run.t_res for run in new], [s0 - run.skew for run in old],
                                               [run.t_res for run in old], result.t_nom)
    except fit.FitError as error:
        return {"failure": str(error)}
    return {"tau_ps": fitted.tau / PS, "tw_ps": fitted.tw / PS, "new_tw_ps": fitted.new.tw / PS,
            "old_tw_ps": fitted.old.tw / PS, "offset_delta_ps": fitted.offset_delta / PS,
            "new_from_s": max(fitted.new.deltas), "old_from_s": max(fitted.old.deltas)}


def _slave_sides(results: dict[str, SlaveResult], slave: loop.LoopPoint) -> dict:
    """The record's figures of the slave's fit for each data edge."""
    return {edge: {"tau_ps": result.fit.tau / PS, "new_tau_ps": result.fit.new.tau / PS,
                   "old_tau_ps": result.fit.old.tau / PS, "start_v": result.fit.start, "noise_floor_v": result.floors,
                   "tau_loop_error": tau_loop_error(result.fit.tau, slave.tau_loop)}
            for edge, result in results.items()}


def _pair_row(job: tuple, result, tau_loop: float) -> dict:
    row = {"edge": job[1], "clock_slew_ns": job[2], "data_slew_ns": job[3]}
    if isinstance(result, str):
        return dict(row, failed=result)
    return dict(row, s0_ps=result.balance.s0 / PS, t_nom_ps=result.t_nom / PS, tau_ps=result.fit.tau / PS,
                tw_ps=result.fit.tw / PS, tau_loop_error=tau_loop_error(result.fit.tau, tau_loop))


def tau_loop_error(tau: float, tau_loop: float) -> float:
    """Relative error of a fitted τ against the loop's small-signal τ_loop, to the four digits the sidecar keeps."""
    if not (tau > 0 and tau_loop > 0):
        raise CharacteriseError(f"τ of {tau!r} s and τ_loop of {tau_loop!r} s can't be compared")
    return float(f"{tau / tau_loop - 1:.4g}")


def constraint_rungs_hold(pairs: dict, rung: str, tight: str) -> list[dict]:
    """Each constraint at the corner's rung and at the next one must agree within 0.5 ps."""
    rows = []
    for (kind, edge), (loose, proof) in pairs.items():
        if isinstance(proof, Failed):
            rows.append({"kind": kind, "edge": edge, "tolerance": rung, "against": tight, "value_ps": loose.value / PS,
                         "tight_value_ps": None, "change_ps": None, "failure": proof.reason, "holds": False})
            continue
        change = abs(loose.value - proof.value)
        rows.append({"kind": kind, "edge": edge, "tolerance": rung, "against": tight, "value_ps": loose.value / PS,
                     "tight_value_ps": proof.value / PS, "change_ps": change / PS,
                     "holds": bool(change <= CONSTRAINT_RUNG_AGREEMENT)})
    return rows


def constraint_words(row: dict) -> str:
    """A constraint proof's row in the words of an error message."""
    if row.get("failure"):
        return f"{row['kind']} {row['edge']}: the search could not be made: {row['failure']}"
    if "against" in row:
        return (f"{row['kind']} {row['edge']}: {row['value_ps']:.4g} ps at {row['tolerance']} against "
                f"{row['tight_value_ps']:.4g} ps at {row['against']} ({row['change_ps']:.3g} ps, bound "
                f"{CONSTRAINT_RUNG_AGREEMENT / PS:g} ps)")
    return (f"{row['kind']} {row['edge']}: {row['value_ps']:.4g} ps against {row['half_value_ps']:.4g} ps at half the "
            f"step ({row['change_ps']:.3g} ps, bound {CONSTRAINT_AGREEMENT / PS:g} ps)")


def constraint_steps_hold(pairs: dict) -> list[dict]:
    """Each constraint at the step and at half of it must agree within 0.2 ps."""
    rows = []
    for (kind, edge), (full, half) in pairs.items():
        if isinstance(half, Failed):
            rows.append({"kind": kind, "edge": edge, "max_step_ps": full.max_step / PS, "half_step_ps": None,
                         "value_ps": full.value / PS, "half_value_ps": None, "change_ps": None,
                         "failure": half.reason, "holds": False})
            continue
        change = abs(full.value - half.value)
        rows.append({"kind": kind, "edge": edge, "max_step_ps": full.max_step / PS, "half_step_ps": half.max_step / PS,
                     "value_ps": full.value / PS, "half_value_ps": half.value / PS, "change_ps": change / PS,
                     "holds": bool(change <= CONSTRAINT_AGREEMENT)})
    return rows


def slave_steps_hold(full: dict[str, SlaveResult], half: dict[str, SlaveResult],
                     edges: tuple[str, ...] = EDGES) -> list[dict]:
    """The slave's τ at the step and at half of it must agree as the master's do."""
    rows = []
    for edge in edges:
        row = {"edge": edge, "max_step_ps": full[edge].timing.max_step / PS, "tau_ps": full[edge].fit.tau / PS,
               "balance_v": full[edge].balance.s0, "tau_half_ps": None, "tau_change": None, "balance_half_v": None,
               "holds": None}
        if half.get(edge) is not None:
            change = abs(full[edge].fit.tau - half[edge].fit.tau) / half[edge].fit.tau
            row.update(tau_half_ps=half[edge].fit.tau / PS, tau_change=change, balance_half_v=half[edge].balance.s0,
                       holds=bool(change <= PROOF_TAU))
        rows.append(row)
    return rows


def _convergence(edges: dict[str, EdgeResult], halves: dict[str, EdgeResult | None],
                 names: tuple[str, ...] = EDGES) -> list[dict]:
    """τ and Tw at the step against half of it; the half-step figures are None where no step proof was run."""
    rows = []
    for edge in names:
        full, half = edges[edge].fit, halves.get(edge)
        row = {"edge": edge, "max_step_ps": edges[edge].timing.max_step / PS, "tau_ps": full.tau / PS,
               "tw_ps": full.tw / PS, "s0_ps": edges[edge].balance.s0 / PS, "tau_half_ps": None, "tau_change": None,
               "tw_half_ps": None, "tw_change": None, "s0_half_ps": None, "holds": None}
        if half is not None:
            tau_change = abs(full.tau - half.fit.tau) / half.fit.tau
            tw_change = abs(full.tw - half.fit.tw) / half.fit.tw
            row.update(tau_half_ps=half.fit.tau / PS, tau_change=tau_change, tw_half_ps=half.fit.tw / PS,
                       tw_change=tw_change, s0_half_ps=half.balance.s0 / PS,
                       holds=tau_change <= PROOF_TAU and tw_change <= PROOF_TW)
        rows.append(row)
    return rows


def spacing_row(edge: str, main: EdgeResult, half: EdgeResult) -> dict:
    """τ and Tw on one edge's time base against the same windows at half of both spacings; the bounds are the step's."""
    tau_change = abs(main.fit.tau - half.fit.tau) / half.fit.tau
    tw_change = abs(main.fit.tw - half.fit.tw) / half.fit.tw
    return {"edge": edge, "clock_spacing_ps": main.base.clock.seconds / PS,
            "data_spacing_ps": main.base.data.seconds / PS, "clock_spacing_half_ps": half.base.clock.seconds / PS,
            "data_spacing_half_ps": half.base.data.seconds / PS, "tau_ps": main.fit.tau / PS,
            "tw_ps": main.fit.tw / PS, "s0_ps": main.balance.s0 / PS, "tau_half_ps": half.fit.tau / PS,
            "tau_change": tau_change, "tw_half_ps": half.fit.tw / PS, "tw_change": tw_change,
            "s0_half_ps": half.balance.s0 / PS, "holds": tau_change <= PROOF_TAU and tw_change <= PROOF_TW}


def spacing_rows(edges: dict[str, EdgeResult], halves: dict[str, EdgeResult]) -> list[dict]:
    return [spacing_row(edge, edges[edge], halves[edge]) for edge in EDGES]


def grids_row(grids: dict) -> dict:
    """Each constraint arc's grid as the record and the grid file keep it."""
    row: dict = {}
    for arc, grid in grids.items():
        timing_type, name = arc_names(arc)
        row.setdefault(timing_type, {})[name] = {axis: list(values) for axis, values in zip(CONSTRAINT_AXES, grid)}
    return row


def between_checks(model: CellModel, results: dict, between: dict, setting: tuple, scale: float) -> list[dict]:
    """Each constraint table's lookup at its arc's slew pairs of between against the direct search there."""
    rows = []
    for (kind, edge), pairs in between.items():
        timing_type, name = arc_names((kind, edge))
        table = next(arc for arc in model.arcs if arc.timing_type == timing_type).tables[name]
        for c, d in pairs:
            found = results[(kind, edge, c, d, *setting)]
            if isinstance(found, Failed):
                raise CharacteriseError(f"{kind}, data {edge}, at CLK {c:g} ns, D {d:g} ns: {found.reason}")
            rows.append(constraints.Between(kind, edge, c, d, table.lookup(c, d) * scale, found.value).row())
    return rows


def _model(bench: Bench, context: Context, delay, setup, grids: dict, results, agreement: dict[str, float],
           slave_agreement: dict[str, float], setting: tuple) -> CellModel:
    """The cell's model from the tables' runs; setting is the constraints' step, points an edge, rung and drive."""
    info = bench.info
    scale = bench.conventions.time_scale
    clock, data, output = info["clock"], info["data"], info["output"]

    def table(template, variables, index_1, index_2, value):
        rows = tuple(tuple(value(a, b) for b in index_2) for a in index_1)
        return Table(template, variables, tuple(index_1), rows, tuple(index_2))

    delay_variables = ("input_net_transition", "total_output_net_capacitance")
    tables = {}
    for name, sense, field in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                               ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition")):
        tables[name] = table(delay.template, delay_variables, delay.index_1, delay.index_2,
                             lambda c, load, sense=sense, field=field:
                             getattr(results[("nldm", c, load)][sense], field) / scale)
    arcs = []
    constraint_variables = ("related_pin_transition", "constrained_pin_transition")
    for kind in ("setup", "hold"):
        groups = {}
        for edge in EDGES:
            grid = grids[(kind, edge)]
            groups[f"{edge}_constraint"] = table(template_name(setup.template, grid, (setup.index_1, setup.index_2)),
                                                 constraint_variables, grid[0], grid[1],
                                                 lambda c, d, kind=kind, edge=edge:
                                                 results[(kind, edge, c, d, *setting)].value / scale)
        arcs.append(Arc(data, clock, f"{kind}_rising", groups))
    arcs.append(Arc(output, clock, "rising_edge", tables, "non_unate"))

    # limits are the ends of the grids we measured
    pins = [Pin(clock, "input", clock=True, rise_capacitance=results[("pincap", clock, True)],
                fall_capacitance=results[("pincap", clock, False)], max_transition=delay.index_1[-1]),
            Pin(data, "input", rise_capacitance=results[("pincap", data, True)],
                fall_capacitance=results[("pincap", data, False)], max_transition=setup.index_2[-1]),
            Pin(output, "output", function=info["function"], max_capacitance=delay.index_2[-1])]
    notes = ["Every value is measured directly with ngspice on the netlist that signoff extract writes.",
             f"Setup and hold: skew at which clock-to-output is pushed out by {context.degrade_pct:g}% over a clean capture.",
             "Classes: clock-to-output measured, setup measured, hold measured."]
    notes += sidecar_notes(agreement, slave_agreement)
    return CellModel(bench.cell, bench.corner.name, kit.cell_area(bench.cell), pins, dict(info["ff"]), arcs, notes)


def sidecar_notes(agreement: dict[str, float], slave_agreement: dict[str, float]) -> list[str]:
    """The Liberty comment on the sidecar: which data edges it writes for each loop, and why any is left out."""
    notes = []
    for loop_name, errors, what in (("master", agreement, "tau and Tw"), ("slave", slave_agreement, "tau")):
        written = [edge for edge in EDGES if sidecar.agrees(errors[edge])]
        notes.append(f"Metastability sidecar: measured {what} of the {loop_name} loop for data edges "
                     + (" and ".join(written) or "none") + ".")
        for edge in EDGES:
            if edge not in written:
                notes.append(f"Metastability sidecar: {loop_name} loop, data edge {edge} left out, its tau is "
                             f"{100 * errors[edge]:+.2f}% from the loop's tau_loop.")
    return notes


def _figure(value: float | None) -> float | None:
    return None if value is None else float(f"{value:.4g}")


def _tolerance(timing: Timing) -> dict:
    tolerance = timing.tolerance
    return {"tolerance": tolerance.name, "reltol": tolerance.reltol, "vntol_v": tolerance.vntol,
            "abstol_a": tolerance.abstol, "chgtol_c": tolerance.chgtol}


def _proofs(step: dict | None, proof: Proof | None, unit: float, spacing: dict | None = None) -> dict:
    """The step, spacing and tolerance proofs of one data edge as the sidecar keeps them; None where none was run."""
    step_part = None
    if step is not None and step["holds"] is not None:
        step_part = {"half_step_ps": float(f"{step['max_step_ps'] / 2:.6g}"), "tau_change": _figure(step["tau_change"]),
                     "tw_change": _figure(step.get("tw_change"))}
    spacing_part = None
    if spacing is not None:
        spacing_part = {"half_clock_spacing_ps": float(f"{spacing['clock_spacing_half_ps']:.6g}"),
                        "half_data_spacing_ps": float(f"{spacing['data_spacing_half_ps']:.6g}"),
                        "tau_change": _figure(spacing["tau_change"]), "tw_change": _figure(spacing["tw_change"])}
    tolerance_part = None
    if proof is not None:
        tolerance_part = {"against": proof.tight, "tau_change": _figure(proof.tau_change),
                          "tw_change": _figure(proof.tw_change), "t_res_change_tau": _figure(proof.point_change)}
    return {"step": step_part, "spacing": spacing_part, "tolerance": tolerance_part}


def _time_base_fields(base) -> dict:
    row = {"skews_ps": [float(skew) / PS for skew in base.skews], "lead_ps": None if base.lead is None else base.lead / PS}
    for name, window in (("clock", base.clock), ("data", base.data)):
        row[name] = {"spacing_ps": window.spacing * UNIT / PS, "start_ps": window.start * UNIT / PS,
                     "end_ps": window.end * UNIT / PS}
    return row


def sidecar_time_base(base, closing: float) -> dict:
    """A time base as the sidecar keeps it: each input's spacing and window in ps from the closing edge, and the
    closing edge itself, with every digit, so that a bench lays the very same points."""
    return {**_time_base_fields(base), "closing_ps": closing / PS}


def closing_edge(bench: Bench, timing: Timing, lead: float | None) -> float:
    """Where the metastable runs' closing edge lies, from the start of the run (s)."""
    return measure.timeline(bench, timing, lead)[2]


def _sidecar(bench: Bench, timing: Timing, master: loop.LoopPoint, edges: dict[str, EdgeResult],
             agreement: dict[str, float], generator: str, convergence: list[dict] | None = None,
             proofs: dict | None = None, spacing: list[dict] | None = None) -> dict:
    info = bench.info
    steps = {row["edge"]: row for row in convergence or []}
    spacings = {row["edge"]: row for row in spacing or []}
    proofs = proofs or {}

    # Fitted figures keep six digits, which is well past their accuracy and keeps the file equal between
    # rebuilds on machines whose last floating-point digits differ. s0 keeps every digit, because the sweep
    # around it reaches 1e-19 s, and so does τ_loop, which places the closing edge on the time base.
    def ps(value: float) -> float:
        return float(f"{value / PS:.6g}")

    def side(fitted: fit.SideFit, floor: dict | None = None) -> dict:
        row = {"tau_ps": ps(fitted.tau), "tw_ps": ps(fitted.tw), "points": fitted.points,
               "residual_ps": ps(fitted.residual), "shallow_ps": ps(max(fitted.deltas)),
               "deep_ps": ps(min(fitted.deltas))}
        if floor is not None:
            row["floor_ps"] = None if floor["floor"] is None else ps(floor["floor"])
        return row

    record, left_out = {}, {}
    for edge, result in edges.items():
        fitted = result.fit
        error = agreement[edge]
        if not sidecar.agrees(error):
            left_out[edge] = {"tau_ps": ps(fitted.tau), "tau_loop_error": error,
                              "reason": f"tau is {100 * error:+.2f}% from tau_loop, past "
                                        f"{100 * sidecar.TAU_LOOP_AGREEMENT:g}%"}
            continue
        floors = edge_floors(result)
        new, old = side(fitted.new, floors["new"]), side(fitted.old, floors["old"])
        record[edge] = {
            "s0_ps": result.balance.s0 / PS,
            "t_nom_ps": result.t_nom / PS,
            "tau_ps": (new["tau_ps"] + old["tau_ps"]) / 2,
            "tau_difference_ps": new["tau_ps"] - old["tau_ps"],
            "tau_loop_error": error,
            "tw_ps": new["tw_ps"] + old["tw_ps"],
            "tw_reference": "t_nom",
            "offset_ps": ps(fitted.offset),
            "offset_delta_ps": ps(fitted.offset_delta),
            "tie": fitted.tie,
            "source": "measured",
            "new": new,
            "old": old,
            "clock_to_q": side(fitted.clock_to_q),
            "q_excursion_v": float(f"{result.q_excursion:.4g}"),
            "q_excursion_delta_ps": ps(result.q_excursion_delta),
            "unresolved": [{"skew_ps": ps(skew)} for skew in result.unresolved],
            "time_base": sidecar_time_base(result.base, closing_edge(bench, timing, result.base.lead)),
            "proof": _proofs(steps.get(edge), proofs.get(edge), PS, spacings.get(edge)),
        }
    return {
        "schema": sidecar.SCHEMA,
        "version": sidecar.VERSION,
        "generator": generator,
        "cell": bench.cell,
        "corner": bench.corner.name,
        "loop": master.loop,
        "closing_edge": f"{info['clock']} {info['closing_edge']}",
        "settings": {**_tolerance(timing), "drive": timing.drive, "drive_resistance_ohm": drive_resistance(timing.drive),
                     "edge_points": timing.edge_points, "max_step_ps": ps(timing.max_step), "window_ps": ps(timing.window),
                     "tau_loop_ps": master.tau_loop / PS, "tau_r_ps": ps(master.tau_r),
                     "decision_fraction": DECISION_FRACTION,
                     "clock_slew_ps": ps(timing.clock_slew_ns * bench.conventions.time_scale),
                     "data_slew_ps": ps(timing.data_slew_ns * bench.conventions.time_scale),
                     "load_ff": float(f"{timing.load_pf * bench.conventions.cap_scale / 1e-15:.6g}")},
        "edges": record,
        "left_out": left_out,
    }


def _slave_sidecar(bench: Bench, slave: loop.LoopPoint, results: dict[str, SlaveResult],
                   agreement: dict[str, float], convergence: list[dict] | None = None,
                   proofs: dict | None = None) -> dict:
    info = bench.info
    steps = {row["edge"]: row for row in convergence or []}
    proofs = proofs or {}

    def ps(value: float) -> float:
        return float(f"{value / PS:.6g}")

    def side(fitted: fit.SideFit, floor: dict) -> dict:
        return {"tau_ps": ps(fitted.tau), "points": fitted.points, "residual_ps": ps(fitted.residual),
                "shallow_v": float(f"{max(fitted.deltas):.6g}"), "deep_v": float(f"{min(fitted.deltas):.6g}"),
                "floor_v": None if floor["floor"] is None else float(f"{floor['floor']:.6g}")}

    record, left_out = {}, {}
    for edge, result in results.items():
        error = agreement[edge]
        if not sidecar.agrees(error):
            left_out[edge] = {"tau_ps": ps(result.fit.tau), "tau_loop_error": error,
                              "reason": f"tau is {100 * error:+.2f}% from the slave's tau_loop, past "
                                        f"{100 * sidecar.TAU_LOOP_AGREEMENT:g}%"}
            continue
        floors = slave_floors(result)
        new, old = side(result.fit.new, floors["new"]), side(result.fit.old, floors["old"])
        record[edge] = {"balance_v": result.balance.s0,
                        "tau_ps": (new["tau_ps"] + old["tau_ps"]) / 2,
                        "tau_difference_ps": new["tau_ps"] - old["tau_ps"],
                        "tau_loop_error": error,
                        "source": "measured",
                        "new": new,
                        "old": old,
                        "unresolved": [{"imbalance_v": imbalance} for imbalance in result.unresolved],
                        "proof": _proofs(steps.get(edge), proofs.get(edge), PS)}

    # the runs start from the trip point, so it keeps every digit as the balance does
    any_result = next(iter(results.values()))
    closing = "fall" if info["closing_edge"] == "rise" else "rise"
    return {"loop": slave.loop,
            "closing_edge": f"{info['clock']} {closing}",
            "tau_loop_ps": slave.tau_loop / PS,
            "tau_r_ps": ps(slave.tau_r),
            "trip_v": slave.trip,
            "complement_v": slave.complement,
            **_tolerance(any_result.timing),
            "max_step_ps": ps(any_result.timing.max_step),
            "window_ps": ps(any_result.timing.window),
            "edges": record,
            "left_out": left_out}


def write(outcome: Outcome, folder: Path, records: Path, generator: str) -> list[Path]:
    """The Liberty file (unless only the sidecar was made), the sidecar and the record of the runs."""
    folder.mkdir(parents=True, exist_ok=True)
    records.mkdir(parents=True, exist_ok=True)
    cell = outcome.sidecar["cell"]
    written = []
    if outcome.model is not None:
        conventions = kit.conventions(corner_named(outcome.model.corner))
        lib = folder / f"{cell}.lib"
        liberty.write(outcome.model, conventions, lib, generator)
        written.append(lib)
    side = sidecar.path_for(folder, cell)
    sidecar.write(side, outcome.sidecar)
    written.append(side)
    if outcome.record is not None:
        record = records / f"{cell}.json"
        write_atomic(record, json.dumps(outcome.record, indent=1, default=float) + "\n")
        written.append(record)
    return written


def slave_anchor(cell: str, corner_name: str, generator: str, jobs: int | None = None) -> dict:
    """A record of the slave loop alone at one corner, at the step alone and the corner's starting rung, with no
    proof: the CI's cheap anchors for the slave's τ."""
    corner = corner_named(corner_name)
    bench = Bench.make(cell, corner)
    master = loop.analyse(bench, "loop")
    slave = loop.analyse(bench, "slave")
    timing = Timing(master.tau_loop, 0.5, 0.5, 0.0005, STEP_FRACTION)
    context = Context(bench, timing, None, 0.0, slave)
    rung = starting_rungs(corner_name)["slave"].rung
    work = [("slave", edge, STEP_FRACTION, rung) for edge in EDGES]
    done = sim.pmap(_job, [(context, job) for job in work], jobs, f"{cell} at {corner_name}, slave anchor")
    results = {job[1]: value for job, (value, _, _) in zip(work, done)}
    failed = [f"data {edge}: {result.reason}" for edge, result in results.items() if isinstance(result, Failed)]
    if failed:
        raise CharacteriseError(f"{cell} at {corner_name}, slave loop at the {LADDER[rung].name} tolerance: "
                                + "; ".join(failed))
    return {"cell": cell, "corner": corner_name, "command": generator, "commit": report.commit(), "tables": False,
            "step_proof": False, "loop": asdict(master), "slave": asdict(slave), "timing": asdict(timing),
            "convergence": [], "sides": {}, "slave_sides": _slave_sides(results, slave),
            "cost": [{"job": describe(job), "runs": runs, "seconds": seconds} for job, (_, runs, seconds) in zip(work, done)]}
