"""The short-window search: s0 and the sampling gain a of one data edge from Vd read soon after the closing edge."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

from pamet import sim
from pamet.bisect import MIN_BRACKET
from pamet.corners import corner as corner_named
from pamet.measure import Bench, MeasureError, ReadRun, Timing, read_run
from pamet.metastable import GRID_BRACKET, DeckCheck, bracket, grid_for, lead_if_needed
from pamet.stimulus import TimeBase, edge_length

# the half-difference of the pair at the later read (V)
READ_LEVEL = 0.01
# a run whose last read lies past this fraction of the supply has decided
SATURATED = 0.25
# a run is linear at a read where Vd lies within this of the other linear run's (V)
LINEAR = 0.05
# reads run on to this many τ_loop past the end of the clock edge; later reads narrow the linear zone about s0
# by e a τ_loop, and at tt_025C_1v10 with falling data 20 τ_loop left it inside the runs' own noise
SETTLE_TAUS = 10
# the growth over the τ_loop before the first read agrees with the growth between the reads
GROWTH_AGREEMENT = 0.01
# the secant stops once its step is below this fraction of the pair's offset
SECANT_TOLERANCE = 1e-3
# a difference of two runs below this is taken as noise (V)
NOISE = 1e-4
MAX_STEPS = 60
MAX_WIDENINGS = 16
# each scan moves its pair by e^3, so that the reads it can judge (about four) overlap the last scan's
SCAN_STEP = 3
MAX_SCANS = 20
PS = 1e-12


class WindowError(MeasureError):
    pass


def read_times(bench: Bench, timing: Timing) -> tuple[float, ...]:
    """Every τ_loop after the clock edge's crossing, up to SETTLE_TAUS τ_loop past the end of the edge."""
    last = edge_length(bench.conventions, timing.clock_slew_ns) / 2 + SETTLE_TAUS * timing.tau_loop
    return tuple(step * timing.tau_loop for step in range(1, int(last / timing.tau_loop) + 1))


class ShortRuns:
    """Read runs of one search, each skew once; on a time base every deck keeps the input points of the first."""

    def __init__(self, bench: Bench, timing: Timing, edge: str, reads: tuple[float, ...],
                 base: TimeBase | None = None):
        self.bench, self.timing, self.edge, self.reads, self.base = bench, timing, edge, reads, base
        self.check = DeckCheck(f"{bench.cell} {edge} short window") if base is not None else None
        self.made: dict[float, ReadRun] = {}

    def __call__(self, skew: float) -> ReadRun:
        if skew not in self.made:
            if self.base is not None and not self.base.covers(skew):
                raise WindowError(f"{self.bench.cell} {self.edge}: skew {skew!r} s lies outside the time base")
            lead = self.base.lead if self.base is not None else lead_if_needed(self.bench, self.timing, skew)
            self.made[skew] = read_run(self.bench, self.timing, self.edge, skew, self.reads, lead, self.base,
                                       self.check)
        return self.made[skew]


def side(run: ReadRun, vdd: float) -> str:
    """new or old where the last read has decided, linear where it has not."""
    last = run.values[-1]
    if abs(last) >= SATURATED * vdd:
        return "new" if last > 0 else "old"
    return "linear"


def shared_read(first: ReadRun, second: ReadRun) -> int:
    """The latest read at which both runs still lie within LINEAR of each other, so both are linear there."""
    inside = [index for index in range(2, len(first.times))
              if abs(first.values[index] - second.values[index]) <= LINEAR]
    if not inside:
        raise WindowError(f"runs at {first.skew!r} and {second.skew!r} s share no linear read")
    return inside[-1]


def growth(run: ReadRun, index: int) -> float:
    """Vd's second difference over the two τ_loop before read index. It is linear in the skew about s0 and free of
    the loop's own level Vd_m, also where that level still drifts at a steady rate: at tt_025C_1v80 with falling
    data the first difference put s0 7% of the pair's offset away from the full bisection's."""
    return run.values[index] - 2 * run.values[index - 1] + run.values[index - 2]


@dataclass(frozen=True)
class ShortBalance:
    s0: float
    first_runs: int
    runs: int
    steps: int
    base: TimeBase
    # the first pair of linear runs either side of s0, whose reads set where the pair for a goes
    lower: ReadRun
    upper: ReadRun


def _halve(run, low: float, high: float, vdd: float, floor: float, limit: int) -> tuple[float, float]:
    """Halve [low, high] (old at low, new at high) on the decided side of each run, down to floor or to a run that
    has not decided at its last read."""
    for _ in range(limit):
        if high - low <= floor:
            break
        middle = (low + high) / 2
        decided = side(run(middle), vdd)
        if decided == "linear":
            break
        low, high = (middle, high) if decided == "old" else (low, middle)
    return low, high


def short_balance(bench: Bench, timing: Timing, edge: str, reads: tuple[float, ...] | None = None) -> ShortBalance:
    """s0 of one data edge from read runs: halving on plain inputs to GRID_BRACKET, then on a time base over that
    bracket until both ends are linear, then the secant on the growth before the latest shared linear read."""
    reads = reads or read_times(bench, timing)
    vdd = bench.vdd
    plain = ShortRuns(bench, timing, edge, reads)
    low, high = bracket(bench, timing)
    if side(plain(low), vdd) != "old" or side(plain(high), vdd) != "new":
        raise WindowError(f"{bench.cell} at {bench.corner.name} {edge}: the bracket ends {low!r} and {high!r} s do "
                          "not decide old and new")
    low, high = _halve(plain, low, high, vdd, GRID_BRACKET, MAX_STEPS)
    first_runs = len(plain.made)

    base = grid_for(bench, timing, low, high)
    run = ShortRuns(bench, timing, edge, reads, base)
    centre, half = (low + high) / 2, (high - low) / 2
    for _ in range(MAX_WIDENINGS):
        low, high = centre - half, centre + half
        if side(run(low), vdd) in ("old", "linear") and side(run(high), vdd) in ("new", "linear"):
            break
        half *= 2
    else:
        raise WindowError(f"{bench.cell} at {bench.corner.name} {edge}: the bracket about {centre!r} s did not hold "
                          "on the time base")

    s0, steps, lower, upper = close_in(run, low, high, vdd, f"{bench.cell} at {bench.corner.name} {edge}")
    return ShortBalance(s0, first_runs, len(plain.made) + len(run.made), steps, base, lower, upper)


def close_in(run, low: float, high: float, vdd: float, where: str) -> tuple[float, int, ReadRun, ReadRun]:
    """From a bracket whose ends decide old (low) and new (high) or are linear: halve until both ends are linear,
    keeping a linear middle on the side its growth points to, then run the secant on the growth before the latest
    read that the two ends share linearly until its step is below SECANT_TOLERANCE of the pair's offset.

    Gives s0, the steps, and the first two linear ends, whose reads place the pair for a."""
    steps = 0
    while side(run(low), vdd) != "linear" or side(run(high), vdd) != "linear":
        if steps >= MAX_STEPS or high - low < MIN_BRACKET:
            raise WindowError(f"{where}: no linear bracket after {steps} steps, down to {high - low!r} s")
        middle = (low + high) / 2
        decided = side(run(middle), vdd)
        if decided == "linear":
            decided = "new" if growth(run(middle), len(run(middle).times) - 1) > 0 else "old"
        low, high = (middle, high) if decided == "old" else (low, middle)
        steps += 1

    lower, upper = run(low), run(high)
    bracketed = (lower, upper)
    previous = None
    for _ in range(MAX_STEPS):
        index = shared_read(lower, upper)
        first, second = growth(lower, index), growth(upper, index)
        if first == second:
            if previous is not None and lower.skew <= previous <= upper.skew:
                return previous, steps, *bracketed
            raise WindowError(f"{where}: the growth at {lower.skew!r} and {upper.skew!r} s is equal")
        estimate = lower.skew - first * (upper.skew - lower.skew) / (second - first)
        slope = (upper.values[index] - lower.values[index]) / (upper.skew - lower.skew)
        steps += 1
        if previous is not None and abs(estimate - previous) < SECANT_TOLERANCE * READ_LEVEL / abs(slope):
            return estimate, steps, *bracketed
        previous = estimate
        fresh = run(estimate)
        if side(fresh, vdd) != "linear":
            raise WindowError(f"{where}: the secant's skew {estimate!r} s decided at its last read")
        if growth(fresh, index) == 0:
            return estimate, steps, *bracketed
        if growth(fresh, index) < 0:
            lower = fresh
        else:
            upper = fresh
    raise WindowError(f"{where}: the secant did not settle in {MAX_STEPS} steps")


@dataclass(frozen=True)
class Gain:
    """a and τ_s of one data edge: the half-difference of a pair of runs at s0 ± delta, read at first and second
    (seconds after the closing edge's crossing), with a third read a τ_loop before the first to show that the
    loop already grew freely there."""

    s0: float
    delta: float
    first: float
    second: float
    a: float
    tau_s: float
    vd_m: float
    growth_before: float
    growth_between: float
    halves: tuple[float, float, float]
    runs: int

    @property
    def free(self) -> bool:
        return abs(self.growth_before / self.growth_between - 1) <= GROWTH_AGREEMENT


def halves_of(plus: ReadRun, minus: ReadRun) -> list[float]:
    return [(high - low) / 2 for high, low in zip(plus.values, minus.values)]


def growth_flags(halves: list[float], times: tuple[float, ...], after: float = 0.0) -> dict[int, bool]:
    """Whether each usable read grows freely: its growth over the read before agrees with its growth to the next
    within GROWTH_AGREEMENT. A read is usable where the half-difference is above NOISE a read before it and within
    LINEAR a read after it, and where the read before it comes at or after the time after (the end of both input
    ramps)."""
    flags = {}
    for index in range(1, len(halves) - 1):
        if times[index - 1] < after or halves[index - 1] < NOISE or halves[index + 1] > LINEAR:
            continue
        before = math.log(halves[index] / halves[index - 1]) / (times[index] - times[index - 1])
        between = math.log(halves[index + 1] / halves[index]) / (times[index + 1] - times[index])
        flags[index] = abs(before / between - 1) <= GROWTH_AGREEMENT
    return flags


def free_read(flags: dict[int, bool], first: int = 1) -> int | None:
    """The first read from which every usable read grows freely, once the usable reads reach back, with no gap, to
    one that does not or to first, the first read that can be judged; None until then."""
    found = None
    for index in sorted(flags, reverse=True):
        if found is not None and index != found - 1:
            return None
        if not flags[index]:
            return found
        found = index
    return found if found == min(flags, default=None) == first else None


def _flag_words(flags: dict[int, bool]) -> str:
    return ", ".join(f"{index} {'free' if flag else 'pulled'}" for index, flag in sorted(flags.items())) or "none usable"


def ramps_end(bench: Bench, timing: Timing, s0: float) -> float:
    """When both input ramps of a run at s0 have ended, from the closing edge's crossing."""
    return max(edge_length(bench.conventions, timing.clock_slew_ns) / 2,
               edge_length(bench.conventions, timing.data_slew_ns) / 2 - s0)


def sampling_gain(bench: Bench, timing: Timing, edge: str, found: ShortBalance, level: float = READ_LEVEL,
                  delta: float | None = None) -> Gain:
    """a at the first free read and τ_s between it and the next, from a pair at s0 ± delta, delta chosen so that
    the pair's half-difference is level at the second read (or as given)."""
    return gain_from(lambda reads: ShortRuns(bench, timing, edge, reads, found.base), found,
                     f"{bench.cell} at {bench.corner.name} {edge}", level, delta, ramps_end(bench, timing, found.s0))


def gain_from(runs_for, found: ShortBalance, where: str, level: float = READ_LEVEL,
              delta: float | None = None, ramps: float = 0.0) -> Gain:
    """sampling_gain with runs_for(reads) giving a callable that makes read runs at those reads.

    The first free read is found by pairs whose half-difference starts at LINEAR at the latest read that the
    search's linear bracket shares. A pair whose latest usable read is still pulled by the edge moves e^3 closer
    to s0, so that later reads become usable, and any other e^3 wider, so that earlier ones do."""
    reads = found.lower.times
    latest = shared_read(found.lower, found.upper)
    slope = (found.upper.values[latest] - found.lower.values[latest]) / (found.upper.skew - found.lower.skew)
    scan = runs_for(reads)
    wide = LINEAR / slope
    reach = min(found.s0 - found.base.skews[0], found.base.skews[1] - found.s0)
    flags: dict[int, bool] = {}
    slopes: dict[int, float] = {}
    made = 0
    first = next((index for index in range(1, len(reads) - 1) if reads[index - 1] >= ramps), None)
    if first is None:
        raise WindowError(f"{where}: the reads end before the input ramps do")
    for _ in range(MAX_SCANS):
        if wide > reach:
            raise WindowError(f"{where}: no read grows freely before the pairs leave the time base; growth by read: "
                              f"{_flag_words(flags)}")
        halves = halves_of(scan(found.s0 + wide), scan(found.s0 - wide))
        made += 2
        fresh = growth_flags(halves, reads, ramps)
        flags.update({index: flag for index, flag in fresh.items() if index not in flags})
        slopes.update({index + 1: halves[index + 1] / wide for index in fresh if index + 1 not in slopes})
        index = free_read(flags, first)
        if index is not None:
            break
        usable = sorted(fresh)
        later = (not usable and halves[-1] > LINEAR) or (usable and not fresh[usable[-1]])
        if later and (usable and usable[-1] >= len(reads) - 2 or not usable and max(halves) < NOISE):
            raise WindowError(f"{where}: Vd does not grow freely by the last read; growth by read: "
                              f"{_flag_words(flags)}")
        wide = wide / math.exp(SCAN_STEP) if later else wide * math.exp(SCAN_STEP)
    else:
        raise WindowError(f"{where}: no read grows freely from the clock edge on ({MAX_SCANS} pairs)")

    times = reads[index - 1:index + 2]
    delta = delta if delta is not None else level / slopes[index + 1]
    gain = pair_gain(runs_for(times), found.s0, delta, where)
    return replace(gain, runs=made + 2)


def pair_gain(run, s0: float, delta: float, where: str) -> Gain:
    """a, τ_s and Vd_m from the pair at s0 ± delta, on the three reads that run makes."""
    plus, minus = run(s0 + delta), run(s0 - delta)
    times = plus.times
    pair = halves_of(plus, minus)
    if min(pair) <= 0:
        raise WindowError(f"{where}: the pair at s0 ± {delta!r} s does not open up: {pair}")
    before = math.log(pair[1] / pair[0]) / (times[1] - times[0])
    between = math.log(pair[2] / pair[1]) / (times[2] - times[1])
    return Gain(s0, delta, times[1], times[2], pair[1] / delta, 1 / between, (plus.values[2] + minus.values[2]) / 2,
                before, between, tuple(pair), 2)


# One data edge at one corner, against its reference

@dataclass(frozen=True)
class Proof:
    """The search and the pair again at the next tighter tolerance setting, at the same offset and reads."""

    tolerance: str
    s0: float
    a: float
    s0_moved: float
    a_moved: float
    tau_s_moved: float
    runs: int
    seconds: float
    failure: str = ""

    @property
    def holds(self) -> bool:
        return not self.failure and abs(self.s0_moved) <= S0_AGREEMENT and abs(self.a_moved) <= A_AGREEMENT


@dataclass(frozen=True)
class Reading:
    corner: str
    edge: str
    found: ShortBalance
    gain: Gain
    tenth: Gain
    runs: int
    seconds: float
    proof: Proof | None = None
    ramps: float = 0.0


def read_edge(bench: Bench, timing: Timing, edge: str, prove: bool = False) -> Reading:
    """The short search, a from the pair at the level's offset, and a again at a tenth of that offset; with prove,
    the search and a at the next tighter tolerance too, s0 judged in parts of the offset and a against itself."""
    from pamet.metastable import tighter

    where = f"{bench.cell} at {bench.corner.name} {edge}"
    before = sim.spent()
    found = short_balance(bench, timing, edge)
    gain = sampling_gain(bench, timing, edge, found)
    reads = (gain.first - (gain.second - gain.first), gain.first, gain.second)
    tenth = pair_gain(ShortRuns(bench, timing, edge, reads, found.base), found.s0, gain.delta / 10, where)
    after = sim.spent()
    proof = None
    if prove:
        tight = tighter(timing)
        try:
            again = short_balance(bench, tight, edge)
            tight_gain = pair_gain(ShortRuns(bench, tight, edge, reads, again.base), again.s0, gain.delta, where)
            failure = ""
        except MeasureError as error:
            again, tight_gain, failure = None, None, str(error)
        done = sim.spent()
        proof = Proof(tight.tolerance.name, again.s0 if again else math.nan, tight_gain.a if tight_gain else math.nan,
                      (again.s0 - found.s0) / gain.delta if again else math.nan,
                      tight_gain.a / gain.a - 1 if tight_gain else math.nan,
                      tight_gain.tau_s / gain.tau_s - 1 if tight_gain else math.nan,
                      done[0] - after[0], done[1] - after[1], failure)
    return Reading(bench.corner.name, edge, found, gain, tenth, after[0] - before[0], after[1] - before[1], proof,
                   ramps_end(bench, timing, found.s0))


def escape(reading: Reading, vdd: float, t_nom: float, lead: float, tw_side: float) -> float:
    """The escape of one side in units of τ_s: how much later the loop resolves than the exponential from the read
    reaches half the supply, as the reference's Tw of that side gives it.

    With t_res = read + τ_s·ln(VDD/2/(a·Δ)) + escape·τ_s and the reference's Tw_side tied to t_nom by lead
    (clock-to-Q less t_res), ln Tw_side = (read − t_nom + lead)/τ_s + ln(VDD/2/a) + escape."""
    gain = reading.gain
    return math.log(tw_side) - (gain.first - t_nom + lead) / gain.tau_s - math.log(0.5 * vdd / gain.a)


def window_of(gain: Gain, vdd: float, t_nom: float, lead: float, escape_taus: float) -> float:
    """Tw of one side from a, τ_s, the read and the escape: the inverse of escape."""
    return math.exp((gain.first - t_nom + lead) / gain.tau_s + math.log(0.5 * vdd / gain.a) + escape_taus)


# The anchors' readings against their reference, and the Tw model judged by leaving one anchor out

SIDES = ("new", "old")
EDGES = ("rise", "fall")
TW_BOUND = 0.05
S0_AGREEMENT = 0.01
A_AGREEMENT = 0.01
LINEARITY = 0.01


@dataclass(frozen=True)
class Unread:
    corner: str
    edge: str
    reason: str


def _reading_job(item):
    from pamet import tau_bench

    sidecar_data, edge, prove = item
    bench = Bench.make(sidecar_data["cell"], corner_named(sidecar_data["corner"]))
    before = sim.spent()
    try:
        reading = read_edge(bench, tau_bench.timing_of(sidecar_data), edge, prove)
    except MeasureError as error:
        reading = Unread(bench.corner.name, edge, str(error))
    after = sim.spent()
    return reading, after[0] - before[0], after[1] - before[1]


def readings(cell: str, corners: list[str], lib: Path, jobs: int | None = None,
             prove: bool = False) -> list[Reading | Unread]:
    """Every data edge at every corner, on the setting that the reference's sidecar there records, with its proof
    at the next tolerance where asked."""
    from pamet import sidecar

    items = []
    for name in corners:
        path = sidecar.path_for(Path(lib) / name, cell)
        if not path.is_file():
            raise WindowError(f"{path} is missing; the reference at {name} was not measured")
        data = sidecar.read(path)
        items += [(data, edge, prove) for edge in EDGES]
    return [reading for reading, _, _ in sim.pmap(_reading_job, items, jobs, f"{cell} short window")]


def rows_of(found: list[Reading], records: dict[str, dict]) -> list[dict]:
    """Each reading beside its reference record: s0's agreement, τ_s against τ, and each side's escape."""
    rows = []
    for reading in found:
        if isinstance(reading, Unread):
            continue
        record = records[reading.corner]
        side = record["sides"][reading.edge]
        step = next(row for row in record["convergence"] if row["edge"] == reading.edge)
        vdd = corner_named(reading.corner).vdd
        t_nom, lead = side["t_nom_ps"] * PS, side["offset_ps"] * PS
        gain = reading.gain
        row = {"corner": reading.corner, "edge": reading.edge, "vdd": vdd, "t_nom": t_nom, "lead": lead,
               "s0": gain.s0, "s0_reference": step["s0_ps"] * PS, "delta": gain.delta, "first": gain.first,
               "second": gain.second, "a": gain.a, "tau_s": gain.tau_s, "tau": step["tau_ps"] * PS,
               "tau_loop": record["loop"]["tau_loop"], "free": gain.free, "growth_before": gain.growth_before,
               "growth_between": gain.growth_between, "linearity": reading.tenth.a / gain.a - 1,
               "runs": reading.runs, "seconds": reading.seconds, "search_runs": reading.found.runs,
               "proof": None if reading.proof is None else
               {"tolerance": reading.proof.tolerance, "s0_moved": reading.proof.s0_moved,
                "a_moved": reading.proof.a_moved, "tau_s_moved": reading.proof.tau_s_moved,
                "holds": reading.proof.holds, "failure": reading.proof.failure,
                "runs": reading.proof.runs, "seconds": reading.proof.seconds},
               "ramps": reading.ramps, "tau_s_tenth": reading.tenth.tau_s}
        for name in SIDES:
            tw = side[f"{name}_tw_ps"] * PS
            row[f"tw_{name}"] = tw
            row[f"escape_{name}"] = escape(reading, vdd, t_nom, lead, tw)
        rows.append(row)
    return rows


def surrogate_taus(cell: str, rows: list[dict], folder: Path) -> None:
    """Each row's master τ as the surrogate's sidecar at its corner writes it, where there is one."""
    import json

    from pamet.surrogate import check_sidecar

    for row in rows:
        path = Path(folder) / row["corner"] / f"{cell}.surrogate.json"
        if path.is_file():
            data = json.loads(path.read_text())
            check_sidecar(data)
            row["tau_surrogate"] = data["tau"]["master"][row["edge"]]["tau_ps"] * PS


def _predicted(row: dict, escapes: dict[str, float]) -> float:
    gain = Gain(row["s0"], row["delta"], row["first"], row["second"], row["a"], row["tau_s"], 0.0, 0.0, 0.0,
                (0.0, 0.0, 0.0), 0)
    return sum(window_of(gain, row["vdd"], row["t_nom"], row["lead"], escapes[name]) for name in SIDES)


def escape_folds(rows: list[dict]) -> dict[str, list[tuple[str, float]]]:
    """Per data edge, Tw = Tw_new + Tw_old at each anchor predicted with each side's escape the mean of the other
    anchors', as the relative error against the reference's Tw."""
    errors: dict[str, list[tuple[str, float]]] = {}
    for edge in EDGES:
        mine = [row for row in rows if row["edge"] == edge]
        if len(mine) < 3:
            continue
        for left in mine:
            others = [row for row in mine if row is not left]
            escapes = {name: sum(row[f"escape_{name}"] for row in others) / len(others) for name in SIDES}
            measured = left["tw_new"] + left["tw_old"]
            errors.setdefault(edge, []).append((left["corner"], _predicted(left, escapes) / measured - 1))
    return errors


def table(cell: str, rows: list[dict], folds: dict[str, list[tuple[str, float]]], command: str, commit: str,
          unread: list[Unread] = (), anchors: tuple[str, ...] | None = None) -> str:
    lines = [f"# The short-window search of {cell} at the anchors", "",
             f"Generated by `{command}` at commit {commit}, against the reference records of `make reference`. Each "
             "data edge is searched with runs that stop soon after the closing edge and read the master loop's Vd "
             "every τ_loop there, on the setting that the reference proved at that corner. The search halves on "
             "plain inputs to 1 ps, lays the time base over that bracket, halves on the decided runs until both "
             "ends are linear, and closes with the secant on Vd's second difference over two τ_loop. A pair of runs "
             "at s0 ± δ then reads a at the first read after both input ramps have ended from which Vd grows freely "
             f"(its growth over the τ_loop before agrees with its growth to the next read within "
             f"{100 * GROWTH_AGREEMENT:g}%), with δ set so that the "
             f"half-difference is {1000 * READ_LEVEL:g} mV a τ_loop later, and τ_s from the growth between the two "
             "reads. A second pair at δ/10 checks that a is linear in the offset.", "",
             "| corner | data edge | s0 against the reference (of δ) | δ (s) | ramps end, read (τ_loop) | free | "
             "τ_s (ps) | τ_s against τ | τ_s against the surrogate's τ | a at δ/10 | runs | simulator CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        agreement = (row["s0"] - row["s0_reference"]) / row["delta"]
        verdict = "" if abs(agreement) <= S0_AGREEMENT else f", past {100 * S0_AGREEMENT:g}%"
        linear = "" if abs(row["linearity"]) <= LINEARITY else f", past {100 * LINEARITY:g}%"
        lines.append(f"| {row['corner']} | {row['edge']} | {100 * agreement:+.3f}%{verdict} | {row['delta']:.3g} | "
                     f"{row.get('ramps', 0.0) / row['tau_loop']:.1f}, {row['first'] / row['tau_loop']:.0f} | "
                     f"{'yes' if row['free'] else 'no'} | "
                     f"{row['tau_s'] / PS:.5g} | {100 * (row['tau_s'] / row['tau'] - 1):+.2f}% | "
                     + (f"{100 * (row['tau_s'] / row['tau_surrogate'] - 1):+.2f}% | " if row.get("tau_surrogate")
                        else "no surrogate sidecar | ")
                     + f"{100 * row['linearity']:+.3f}%{linear} | {row['runs']} | {row['seconds']:.0f} |")
    proven = [row for row in rows if row.get("proof")]
    if proven:
        lines += ["", "## At the next tolerance", "",
                  "The search and the pair, at the same δ and the same reads, are run again at the next tighter "
                  f"tolerance setting. s0 must hold within {100 * S0_AGREEMENT:g}% of δ and a within "
                  f"{100 * A_AGREEMENT:g}%; τ_s is shown beside them.", "",
                  "| corner | data edge | against | s0 moved (of δ) | a moved | τ_s moved | holds | runs | "
                  "simulator CPU (s) |", "|---|---|---|---|---|---|---|---|---|"]
        for row in proven:
            proof = row["proof"]
            if proof["failure"]:
                lines.append(f"| {row['corner']} | {row['edge']} | {proof['tolerance']} | not made: {proof['failure']} "
                             f"| | | no | {proof['runs']} | {proof['seconds']:.0f} |")
                continue
            lines.append(f"| {row['corner']} | {row['edge']} | {proof['tolerance']} | {100 * proof['s0_moved']:+.3f}% | "
                         f"{100 * proof['a_moved']:+.3f}% | {100 * proof['tau_s_moved']:+.3f}% | "
                         f"{'yes' if proof['holds'] else 'no'} | {proof['runs']} | {proof['seconds']:.0f} |")
    lines += ["", "## The escape and the Tw model", "",
              "The escape of each side is how much later the loop resolves than the exponential from the read "
              "reaches half the supply, in units of τ_s, as the reference's Tw of that side gives it. The Tw model "
              "takes each side's escape as the mean over the other anchors and predicts Tw = Tw_new + Tw_old at the "
              f"one left out (bound {100 * TW_BOUND:g}%).", "",
              "| corner | data edge | Tw new, old (ps) | escape new, old (τ_s) | Tw left out |", "|---|---|---|---|---|"]
    left = {(corner, edge): error for edge, errors in folds.items() for corner, error in errors}
    for row in rows:
        if anchors is not None and row["corner"] not in anchors:
            continue
        error = left.get((row["corner"], row["edge"]))
        verdict = "not judged" if error is None else f"{100 * error:+.1f}%" + (", past the bound" if abs(error) > TW_BOUND
                                                                              else "")
        lines.append(f"| {row['corner']} | {row['edge']} | {row['tw_new'] / PS:.4g}, {row['tw_old'] / PS:.4g} | "
                     f"{row['escape_new']:+.3f}, {row['escape_old']:+.3f} | {verdict} |")
    lines.append("")
    for edge in EDGES:
        if edge not in folds:
            lines.append(f"Tw with data {edge}: not judged, because fewer than three anchors were read.")
            continue
        errors = folds[edge]
        corner, error = max(errors, key=lambda item: abs(item[1]))
        holds = all(abs(value) <= TW_BOUND for _, value in errors)
        lines.append(f"Tw with data {edge}: worst left-out error {100 * error:+.1f}% at {corner}; "
                     + ("every left-out anchor holds the bound." if holds else "the model is not predicted."))
    if unread:
        lines += ["", "## Not read", "", "| corner | data edge | reason |", "|---|---|---|"]
        lines += [f"| {item.corner} | {item.edge} | {item.reason} |" for item in unread]
    return "\n".join(lines) + "\n"
