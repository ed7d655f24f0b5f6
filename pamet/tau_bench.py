"""The τ and Tw bench that signoff runs on its own netlist and header, against the sidecar we wrote."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

from pamet import fit, sidecar, sim
from pamet.bisect import MIN_BRACKET, Balance, Unresolved, balance, widen
from pamet.characterise import closing_edge, written_step
from pamet.corners import corner as corner_named
from pamet.measure import DRIVES, LADDER, Bench, SkewRun, Timing, Tolerance, drive_resistance, release_run
from pamet.metastable import SLAVE_BRACKET, SLAVE_EXPONENTS, SWEEP_EXPONENTS, GridRuns, nominal
from pamet.stimulus import TimeBase, units

PS = 1e-12
DECISION_OFFSET = 0.5e-12
MAX_WIDENINGS = 16
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(RuntimeError):
    pass


def between_offsets(shallow: float, deep: float, levels: tuple[float, ...] = SWEEP_EXPONENTS,
                    between: float = 0.25) -> list[float]:
    """Offsets between the sweep's levels (a quarter decade off its half decades), one per decade, inside
    [deep, shallow]."""
    quarters = [10 ** -(exponent + between) for exponent in levels[:-1]]
    inside = [delta for delta in quarters if deep < delta < shallow]
    picked = inside[::2] if levels == SWEEP_EXPONENTS else inside
    if len(picked) < fit.MIN_POINTS:
        raise BenchError(f"the fitted range {shallow!r} to {deep!r} s leaves {len(picked)} fresh offsets, "
                         f"{fit.MIN_POINTS} are needed")
    return picked


def error_pct(measured: float, written: float) -> float:
    """How far the written figure lies from the fresh measurement, in percent of the measurement."""
    if not (math.isfinite(measured) and math.isfinite(written) and measured > 0):
        raise BenchError(f"can't compare {written!r} against a measurement of {measured!r}")
    return 100 * abs(written / measured - 1)


def tolerance_of(section: dict) -> Tolerance:
    """The rung of the tolerance ladder that a sidecar's part names, with the options it records."""
    found = [rung for rung in LADDER if rung.name == section["tolerance"]]
    if not found:
        raise BenchError(f"the sidecar names a tolerance {section['tolerance']!r} that the ladder does not have")
    rung = found[0]
    written = (section["reltol"], section["vntol_v"], section["abstol_a"], section["chgtol_c"])
    if written != (rung.reltol, rung.vntol, rung.abstol, rung.chgtol):
        raise BenchError(f"the sidecar's {rung.name} tolerance {written} is not the ladder's {rung.options()}")
    return rung


def timing_of(data: dict, step_fraction: float | None = None) -> Timing:
    """The metastable runs' settings as the sidecar records them, or with another step."""
    settings = data["settings"]
    if step_fraction is None:
        step_fraction = written_step(settings["max_step_ps"], settings["tau_loop_ps"])
    if settings["drive"] not in DRIVES:
        raise BenchError(f"the sidecar names a {settings['drive']!r} drive, which the bench does not build")
    if settings["drive_resistance_ohm"] != drive_resistance(settings["drive"]):
        raise BenchError(f"the sidecar's {settings['drive']} drive has {settings['drive_resistance_ohm']!r} ohm, not "
                         f"the {drive_resistance(settings['drive'])!r} ohm that the runs build")
    timing = Timing(settings["tau_loop_ps"] * PS, settings["clock_slew_ps"] / 1000, settings["data_slew_ps"] / 1000,
                    settings["load_ff"] / 1000, step_fraction, tolerance_of(settings), settings["edge_points"],
                    settings["drive"])
    if not math.isclose(timing.window, settings["window_ps"] * PS, rel_tol=1e-5):
        raise BenchError(f"the sidecar's window of {settings['window_ps']} ps is not the one its τ_loop gives")
    return timing


def base_of(data: dict, edge: str, bench: Bench | None = None) -> TimeBase:
    """The time base of one data edge's search as the sidecar records it, point for point. With a bench, the
    timeline that the sidecar's settings give must put the closing edge on the written one's time unit."""
    written = data["edges"][edge]["time_base"]
    where = f"the sidecar's {edge} time base"
    try:
        base = sidecar.time_base(written, data["settings"]["edge_points"], where)
    except sidecar.SidecarError as error:
        raise BenchError(str(error)) from None
    if bench is not None:
        closing = closing_edge(bench, timing_of(data), base.lead)
        if units(closing) != units(written["closing_ps"] * PS):
            raise BenchError(f"{where}: the settings put the closing edge at {closing / PS!r} ps, not at the written "
                             f"{written['closing_ps']!r} ps")
    return base


@dataclass(frozen=True)
class Found:
    """The decisions 0.5 ps either side of the written s0, and the balance point found from them."""

    below: str
    above: str
    balance: Balance
    runs: int


def find_balance(decide, written: float, tau: float | None = None, offset: float = DECISION_OFFSET,
                 min_bracket: float = MIN_BRACKET, unit: str = "s", reach: float | None = None) -> Found:
    """Decide at the written s0 ± offset (0.5 ps), widen that bracket by doublings until it holds s0, then close it.

    decide gives a decision, or with tau a run whose t_res lets the search jump (bisect.balance). The bracket
    widens up to reach from the written s0 where that is nearer than the last doubling (the time base's edge).
    """
    seen: dict[float, object] = {}

    def judged(skew: float):
        if skew not in seen:
            seen[skew] = decide(skew)
            if _decision(seen[skew]) == "unresolved":
                raise BenchError(f"the run {skew - written!r} {unit} from the written balance stayed unresolved")
        return seen[skew]

    below, above = _decision(judged(written - offset)), _decision(judged(written + offset))
    limit = offset * 2 ** MAX_WIDENINGS if reach is None else min(reach, offset * 2 ** MAX_WIDENINGS)
    try:
        s_old, s_new = widen(judged, written, offset, limit, unit)
    except Unresolved:
        raise BenchError(f"no bracket within {limit!r} {unit} of the written balance") from None
    found = balance(judged, s_old, s_new, min_bracket=min_bracket, tau=tau, unit=unit)
    return Found(below, above, found, len(seen))


def _decision(result) -> str:
    return result if isinstance(result, str) else result.decision


@dataclass(frozen=True)
class Plan:
    """The fresh runs of one data edge, at offsets from the balance point that the bench found."""

    edge: str
    s0: float
    offset_delta: float
    new: tuple[float, ...]
    old: tuple[float, ...]

    def skews(self) -> list[float]:
        skews = [self.s0 + self.offset_delta]
        skews += [self.s0 + delta for delta in self.new]
        skews += [self.s0 - delta for delta in self.old]
        return skews


def plan(edge: str, record: dict, s0: float) -> Plan:
    new, old = record["new"], record["old"]
    return Plan(edge, s0, record["offset_delta_ps"] * PS,
                tuple(between_offsets(new["shallow_ps"] * PS, new["deep_ps"] * PS)),
                tuple(between_offsets(old["shallow_ps"] * PS, old["deep_ps"] * PS)))


def figures(edge_plan: Plan, record: dict, found: Found, runs: dict, t_nom: float) -> dict[str, float]:
    """The printed figures of one edge from its fresh runs, keyed by (edge, skew)."""
    edge, s0 = edge_plan.edge, edge_plan.s0

    def decided(skew: float, side: str) -> SkewRun:
        result = runs[(edge, skew)]
        if result.decision != side or result.t_res is None or (side == "new" and result.t_cq is None):
            raise BenchError(f"{edge}: the run {abs(skew - s0)!r} s from s0 decided {result.decision} with no "
                             f"resolution time on the {side} side")
        return result

    shallow = decided(s0 + edge_plan.offset_delta, "new")
    offset = shallow.t_cq - shallow.t_res
    sides = {}
    for side, deltas, sign in (("new", edge_plan.new, 1), ("old", edge_plan.old, -1)):
        times = [decided(s0 + sign * delta, side).t_res for delta in deltas]
        guess = (times[-1] - times[0]) / math.log(deltas[0] / deltas[-1])
        sides[side] = fit.side_fit(deltas, times, offset, t_nom, guess)
    tau = 0.5 * (sides["new"].tau + sides["old"].tau)
    tw = sides["new"].tw + sides["old"].tw
    return {
        f"{edge}_old_below_s0": float(found.below == "old"),
        f"{edge}_new_above_s0": float(found.above == "new"),
        f"{edge}_s0_shift_ps": (s0 - record["s0_ps"] * PS) / PS,
        f"{edge}_tau_ps": tau / PS,
        f"{edge}_tw_ps": tw / PS,
        f"{edge}_tau_error_pct": error_pct(tau, record["tau_ps"] * PS),
        f"{edge}_tw_error_pct": error_pct(tw, record["tw_ps"] * PS),
    }


def _job(item):
    bench, timing, base, job = item
    kind, edge, skew = job
    run = GridRuns(bench, timing, edge, base)
    if kind == "balance":
        return find_balance(run, skew, timing.tau_loop, reach=run.reach(skew))
    if kind == "nominal":
        return nominal(bench, timing, edge, skew, base)
    return run(skew)


def measure(bench: Bench, data: dict, jobs: int | None = None) -> tuple[dict[str, float], int]:
    """Every figure of the edges that the sidecar writes, and the number of runs made."""
    timing = timing_of(data)
    edges = sorted(data["edges"])
    bases = {edge: base_of(data, edge, bench) for edge in edges}

    # balance points and nominal delays first, then the fit runs around the balance points found
    first = [(kind, edge, data["edges"][edge]["s0_ps"] * PS) for edge in edges for kind in ("balance", "nominal")]
    results = dict(zip(first, sim.pmap(_job, [(bench, timing, bases[job[1]], job) for job in first], jobs)))
    found = {edge: results[("balance", edge, data["edges"][edge]["s0_ps"] * PS)] for edge in edges}
    t_noms = {edge: results[("nominal", edge, data["edges"][edge]["s0_ps"] * PS)] for edge in edges}
    plans = [plan(edge, data["edges"][edge], found[edge].balance.s0) for edge in edges]
    second = [("run", edge_plan.edge, skew) for edge_plan in plans for skew in edge_plan.skews()]
    runs = {(edge, skew): run for (_, edge, skew), run in
            zip(second, sim.pmap(_job, [(bench, timing, bases[job[1]], job) for job in second], jobs))}

    printed = {}
    for edge_plan in plans:
        t_nom, _ = t_noms[edge_plan.edge]
        printed.update(figures(edge_plan, data["edges"][edge_plan.edge], found[edge_plan.edge], runs, t_nom))
    count = len(second) + sum(item.runs for item in found.values()) + sum(len(made) for _, made in t_noms.values())
    return printed, count


# The slave loop

SLAVE_DECISION_OFFSET = 1e-4


def slave_timing_of(data: dict) -> Timing:
    """The slave's runs as the sidecar records them: its own τ_loop, step and window, the master's load."""
    timing = timing_of(data)
    slave = data["slave"]
    result = Timing(slave["tau_loop_ps"] * PS, timing.clock_slew_ns, timing.data_slew_ns, timing.load_pf,
                    written_step(slave["max_step_ps"], slave["tau_loop_ps"]), tolerance_of(slave))
    if not math.isclose(result.window, slave["window_ps"] * PS, rel_tol=1e-5):
        raise BenchError(f"the slave's window of {slave['window_ps']} ps is not the one its τ_loop gives")
    return result


def slave_offsets(record: dict, side: str) -> list[float]:
    """Fresh imbalances half a decade off the slave sweep's decades, inside the written range."""
    return between_offsets(record[side]["shallow_v"], record[side]["deep_v"], SLAVE_EXPONENTS, 0.5)


def _slave_job(item):
    bench, timing, slave, job = item
    kind, edge, imbalance = job

    def run(at: float) -> SkewRun:
        return release_run(bench, timing, edge, at, slave["trip_v"], slave["complement_v"])

    if kind == "balance":
        return find_balance(run, imbalance, timing.tau_loop, SLAVE_DECISION_OFFSET, SLAVE_BRACKET, "V")
    return run(imbalance)


def slave_figures(edge: str, record: dict, found: Found, s0: float, runs: dict) -> dict[str, float]:
    """The slave's printed figures of one edge: its decisions either side of the written balance, and τ from fresh runs."""
    sides = {}
    for side, sign in (("new", 1), ("old", -1)):
        deltas = slave_offsets(record, side)
        times = []
        for delta in deltas:
            result = runs[(edge, s0 + sign * delta)]
            if result.decision != side or result.t_res is None:
                raise BenchError(f"slave {edge}: the run {delta!r} V from the balance decided {result.decision} with "
                                 f"no resolution time on the {side} side")
            times.append(result.t_res)
        guess = (times[-1] - times[0]) / math.log(deltas[0] / deltas[-1])
        sides[side] = fit.side_fit(deltas, times, 0.0, 0.0, guess)
    tau = 0.5 * (sides["new"].tau + sides["old"].tau)
    return {
        f"slave_{edge}_old_below_s0": float(found.below == "old"),
        f"slave_{edge}_new_above_s0": float(found.above == "new"),
        f"slave_{edge}_balance_shift_v": s0 - record["balance_v"],
        f"slave_{edge}_tau_ps": tau / PS,
        f"slave_{edge}_tau_error_pct": error_pct(tau, record["tau_ps"] * PS),
    }


def measure_slave(bench: Bench, data: dict, jobs: int | None = None) -> tuple[dict[str, float], int]:
    """τ of the slave loop for every data edge that the sidecar writes, and the number of runs made."""
    timing = slave_timing_of(data)
    slave = data["slave"]
    records = slave["edges"]
    edges = sorted(records)
    if not edges:
        raise BenchError("the sidecar writes no slave edge to measure")

    first = [("balance", edge, records[edge]["balance_v"]) for edge in edges]
    found = dict(zip(edges, sim.pmap(_slave_job, [(bench, timing, slave, job) for job in first], jobs)))
    s0 = {edge: found[edge].balance.s0 for edge in edges}
    second = [("run", edge, s0[edge] + sign * delta) for edge in edges for side, sign in (("new", 1), ("old", -1))
              for delta in slave_offsets(records[edge], side)]
    runs = {(edge, imbalance): result for (_, edge, imbalance), result in
            zip(second, sim.pmap(_slave_job, [(bench, timing, slave, job) for job in second], jobs))}

    printed = {}
    for edge in edges:
        printed.update(slave_figures(edge, records[edge], found[edge], s0[edge], runs))
    return printed, len(second) + sum(item.runs for item in found.values())


def environment() -> dict[str, str]:
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"signoff did not set {', '.join(missing)}")
    return {name: os.environ[name] for name in ENVIRONMENT}


def decisions(bench: Bench, data: dict, jobs: int | None = None) -> tuple[dict[str, float], int]:
    """One run 0.5 ps either side of each written s0 of the master, and 0.1 mV either side of each written
    balance of the slave, and nothing else."""
    timing = timing_of(data)
    slave = slave_timing_of(data)
    work = [("master", edge, data["edges"][edge]["s0_ps"] * PS + sign * DECISION_OFFSET, side)
            for edge in sorted(data["edges"]) for sign, side in ((-1, "old"), (1, "new"))]
    work += [("slave", edge, data["slave"]["edges"][edge]["balance_v"] + sign * SLAVE_DECISION_OFFSET, side)
             for edge in sorted(data["slave"]["edges"]) for sign, side in ((-1, "old"), (1, "new"))]
    bases = {edge: base_of(data, edge, bench) for edge in data["edges"]}
    done = sim.pmap(_decision_job, [(bench, timing, slave, data["slave"], bases.get(job[1]), job) for job in work], jobs)
    printed = {}
    for (loop_name, edge, _, side), decided in zip(work, done):
        prefix = "" if loop_name == "master" else "slave_"
        name = f"{prefix}{edge}_old_below_s0" if side == "old" else f"{prefix}{edge}_new_above_s0"
        printed[name] = float(decided == side)
    return printed, len(work)


def _decision_job(item):
    bench, timing, slave, written, base, (loop_name, edge, at, _) = item
    if loop_name == "master":
        return GridRuns(bench, timing, edge, base)(at).decision
    return release_run(bench, slave, edge, at, written["trip_v"], written["complement_v"]).decision


MEASURES = {"master": measure, "slave": measure_slave, "decisions": decisions}


def run_from_signoff(cell: str, sidecar_path: Path | None = None, jobs: int | None = None,
                     loop: str = "master") -> list[str]:
    """The bench as signoff starts it, with corner, header and netlist from the environment.

    Its runs go through the project's own cache, which is keyed by content: a deck that includes signoff's
    netlist is keyed by that netlist's digest, so nothing made on our netlist or on an older one answers it.
    """
    given = environment()
    corner = corner_named(given["SIGNOFF_CORNER"])
    if not (math.isclose(float(given["SIGNOFF_VDD"]), corner.vdd) and math.isclose(float(given["SIGNOFF_TEMP"]), corner.temp)):
        raise BenchError(f"signoff's {given['SIGNOFF_VDD']} V and {given['SIGNOFF_TEMP']} °C are not those of {corner.name}")
    path = sidecar_path or sidecar.path_for(sim.build_dir() / "lib" / corner.name, cell)
    data = sidecar.read(path)
    if (data["cell"], data["corner"]) != (cell, corner.name):
        raise BenchError(f"{path} holds {data['cell']} at {data['corner']}, not {cell} at {corner.name}")

    bench = Bench.make(cell, corner, Path(given["SIGNOFF_NETLIST"]), (f'.include "{given["SIGNOFF_HEADER"]}"',))
    if loop not in MEASURES:
        raise BenchError(f"no bench for {loop}")
    printed, count = MEASURES[loop](bench, data, jobs)
    lines = [f"{name} = {value!r}" for name, value in printed.items()]
    lines.append(f"runs = {count}")
    return lines
