"""Single transient runs of a cell: a metastable skew run, a clock-to-output run and a pin charge run."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from importlib import resources
from pathlib import Path

from pamet import kit, netlists, sim
from pamet.stimulus import EDGE_POINTS, UNIT, Edge, TimeBase, densify, edge_length, sample, units, waveform

DECISION_FRACTION = 0.8
RESOLVED_FRACTION = 0.5
WINDOW_TAUS = 60
EDGE_TAIL = 3.0


@dataclass(frozen=True)
class Tolerance:
    """One rung of the solver tolerance ladder: reltol, vntol (V), abstol (A) and chgtol (C)."""

    name: str
    reltol: float
    vntol: float
    abstol: float
    chgtol: float

    def options(self) -> dict[str, float]:
        return {"reltol": self.reltol, "vntol": self.vntol, "abstol": self.abstol, "chgtol": self.chgtol}


# The first rung is ngspice's own default. Each rung above tightens reltol by a decade, and the first of them also
# brings vntol and abstol down to suit the loop's nanoampere currents at our lowest supplies. Each rung carries its
# chgtol, and every rung keeps ngspice's default of 1e-14 C, by measurement on the time base (doc/method.rst, "The
# tolerance ladder"). At tt_025C_1v80 on the default rung, chgtol alone at 1e-16 C and 1e-18 C moved τ by at most
# 0.026% and Tw by 0.16%. With 1e-16 C on the fine rung and 1e-17 C on the finer one, the fine rung missed its
# proof there (Tw 1.07% and 1.28%) where with 1e-14 C it had held (0.015% and 0.093%). The likely cause is that a
# charge bound below the nodes' own 1e-15 C puts the step under truncation-error control, so it follows each run's
# waveform and no longer stays the same from one skew to the next. The last rung is run only to prove the one below.
LADDER = (
    Tolerance("default", 1e-4, 1e-6, 1e-12, 1e-14),
    Tolerance("fine", 1e-5, 1e-9, 1e-15, 1e-14),
    Tolerance("finer", 1e-6, 1e-9, 1e-15, 1e-14),
    Tolerance("proof", 1e-7, 1e-10, 1e-16, 1e-14),
)
DEFAULT = LADDER[0]

# How the clock and data inputs of a metastable or constraint run are driven: an ideal voltage source, or a Norton
# source, a PWL current source across NORTON_OHM to ground, which has no branch of its own for the solver to fail on.
# With a 1.8 fF pin the Norton source's time constant is about 18 fs.
DRIVES = ("voltage", "norton")
NORTON_OHM = 10.0


def drive_resistance(drive: str) -> float:
    """The source resistance of a drive (ohm): none for a voltage source."""
    if drive not in DRIVES:
        raise MeasureError(f"a {drive!r} drive is not one of {', '.join(DRIVES)}")
    return NORTON_OHM if drive == "norton" else 0.0


def driven(points: list[tuple[float, float]], drive: str) -> list[tuple[float, float]]:
    """An input's PWL points as its source writes them: volts for a voltage source, amperes for a Norton source."""
    resistance = drive_resistance(drive)
    return points if resistance == 0 else [(time, level / resistance) for time, level in points]


class MeasureError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def cell_table() -> dict:
    return tomllib.loads(resources.files("pamet").joinpath("cells.toml").read_text())


def cell_info(cell: str) -> dict:
    cells = cell_table()
    if cell not in cells:
        raise MeasureError(f"{cell} is not described in pamet/cells.toml")
    return cells[cell]


@dataclass(frozen=True)
class Bench:
    """A cell at a corner, with everything a deck needs."""

    cell: str
    corner: object
    conventions: object
    netlist: str
    connections: str
    models: tuple[str, ...]

    @classmethod
    def make(cls, cell: str, corner, netlist: Path | None = None, models: tuple[str, ...] | None = None) -> Bench:
        """Our own netlist and model header, or the ones given (signoff's, in its benches)."""
        cell_info(cell)
        netlist = Path(netlist) if netlist is not None else netlists.netlist_path(cell)
        models = models if models is not None else tuple(kit.model_header(corner.process))
        return cls(cell, corner, kit.conventions(corner), str(netlist.resolve()), netlists.connections(cell, netlist),
                   models)

    @property
    def info(self) -> dict:
        return cell_info(self.cell)

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def deck_values(self, **values) -> dict:
        info = self.info
        side = [(pin.lower(), self.vdd if high else 0.0) for pin, high in sorted(info["side_inputs"].items())]
        base = dict(cell=self.cell, corner=self.corner.name, models=self.models, temp=self.corner.temp, vdd=self.vdd,
                    **DEFAULT.options(), netlist=self.netlist, ports=self.connections, clock_net=info["clock"].lower(),
                    data_net=info["data"].lower(), output_net=info["output"].lower(), side_inputs=side)
        base.update(values)
        return base


def decide(vd_end: float, vdd: float) -> str:
    """new above +0.8 VDD, old below -0.8 VDD, unresolved between."""
    if not math.isfinite(vd_end):
        raise MeasureError(f"loop voltage {vd_end!r} is not a number")
    if vd_end > DECISION_FRACTION * vdd:
        return "new"
    if vd_end < -DECISION_FRACTION * vdd:
        return "old"
    return "unresolved"


# Metastable runs

@dataclass(frozen=True)
class Timing:
    """The fixed numerical settings and timeline of the metastable runs of one cell at one corner."""

    tau_loop: float
    clock_slew_ns: float
    data_slew_ns: float
    load_pf: float
    step_fraction: float
    tolerance: Tolerance = DEFAULT
    edge_points: int = EDGE_POINTS
    drive: str = "voltage"

    def __post_init__(self):
        if self.drive not in DRIVES:
            raise MeasureError(f"a {self.drive!r} drive is not one of {', '.join(DRIVES)}")

    @property
    def rung(self) -> int:
        return LADDER.index(self.tolerance)

    @property
    def max_step(self) -> float:
        return self.tau_loop * self.step_fraction

    @property
    def window(self) -> float:
        return WINDOW_TAUS * self.tau_loop

    def edge_step(self, conventions, slew_ns: float) -> float:
        """The step while an input edge moves: the same fraction of the edge's length as max_step is of τ_loop."""
        return self.step_fraction * edge_length(conventions, slew_ns)

    def bounded(self, conventions, points: list[tuple[float, float]], slew_ns: float) -> list[tuple[float, float]]:
        """PWL points of an input, with breakpoints through each edge wherever max_step alone is coarser than its bound."""
        spacing = self.edge_step(conventions, slew_ns)
        if spacing >= self.max_step:
            return points
        return densify(points, spacing, EDGE_TAIL * edge_length(conventions, slew_ns))


@dataclass(frozen=True)
class SkewRun:
    skew: float
    decision: str
    vd_end: float
    t_res: float | None
    t_cq: float | None
    q_excursion: float | None = None


def timeline(bench: Bench, timing: Timing, lead: float | None):
    conventions = bench.conventions
    clock_edge = edge_length(conventions, timing.clock_slew_ns)
    data_edge = edge_length(conventions, timing.data_slew_ns)
    settle = 15 * timing.tau_loop
    preset = 0.1e-9 + clock_edge
    reopen = preset + clock_edge + settle
    lead = lead if lead is not None else clock_edge + data_edge + settle

    # the closing edge lies on a whole number of time units, so a time base's points about it are exact
    return preset, reopen, units(reopen + lead) * UNIT, clock_edge, data_edge


def skew_deck(bench: Bench, timing: Timing, capture: str, data: list[tuple[float, bool]], lead: float | None = None,
              window: float | None = None, purpose: str = "metastable", base: TimeBase | None = None,
              reads: tuple[float, ...] = ()) -> tuple[str, float]:
    """An earlier edge stores the old value, then data makes its edges (offsets from the closing edge, s) and the
    loop captures the value named by capture ("rise" for new data high).

    With a time base both inputs are sampled on it; without one they keep their own points, with breakpoints
    through each edge where the step alone is coarser (the plain deck of a search's first stage).
    """
    info = bench.info
    closing_rise = info["closing_edge"] == "rise"
    rising = capture == "rise"
    preset, reopen, closing, clock_edge, data_edge = timeline(bench, timing, lead)
    first = closing + data[0][0]
    if first - data_edge < preset + clock_edge / 2 + 10 * timing.tau_loop:
        raise MeasureError(f"data at {data[0][0]!r} s from the edge runs into the preset edge; give a longer lead")

    conventions = bench.conventions
    clock_edges = [Edge(preset, closing_rise, timing.clock_slew_ns),
                   Edge(reopen, not closing_rise, timing.clock_slew_ns),
                   Edge(closing, closing_rise, timing.clock_slew_ns)]
    loop = info["loop"]
    clock = waveform(conventions, bench.vdd, not closing_rise, clock_edges)
    data_wave = waveform(conventions, bench.vdd, not data[0][1],
                         [Edge(closing + offset, up, timing.data_slew_ns) for offset, up in data])
    if base is None:
        clock = timing.bounded(conventions, clock, timing.clock_slew_ns)
        data_wave = timing.bounded(conventions, data_wave, timing.data_slew_ns)
    else:
        clock = sample(clock, base.clock, closing, base.fine)
        about_closing = waveform(conventions, bench.vdd, not data[0][1],
                                 [Edge(offset, up, timing.data_slew_ns) for offset, up in data],
                                 data[0][0] - 2 * data_edge)
        data_wave = sample(data_wave, base.data, closing, base.fine, about_closing)

    key = "output_threshold_pct_rise" if rising else "output_threshold_pct_fall"
    true_node, complement_node = (loop["true"], loop["complement"]) if rising else (loop["complement"], loop["true"])
    window_end = closing + (window if window is not None else timing.window)
    deck = sim.render("skew.sp", **bench.deck_values(
        edge=capture, purpose=purpose, clock_pwl=sim.pwl(driven(clock, timing.drive)),
        data_pwl=sim.pwl(driven(data_wave, timing.drive)), drive=timing.drive,
        drive_resistance=drive_resistance(timing.drive),
        load=timing.load_pf * 1e-12, max_step=timing.max_step, stop=window_end + 2 * timing.max_step,
        window_end=window_end, true_node=true_node, complement_node=complement_node,
        half=RESOLVED_FRACTION * bench.vdd, output_level=bench.conventions.thresholds[key] / 100 * bench.vdd,
        output_direction="RISE" if rising else "FALL", edge_time=closing,
        reads=[(f"vd_read{index}", closing + time) for index, time in enumerate(reads)],
        **timing.tolerance.options()))
    return deck, closing


def transient(bench: Bench, timing: Timing, capture: str, data: list[tuple[float, bool]], skew: float,
              lead: float | None = None, window: float | None = None, purpose: str = "metastable",
              base: TimeBase | None = None, check_deck=None) -> SkewRun:
    deck, _ = skew_deck(bench, timing, capture, data, lead, window, purpose, base)
    if check_deck is not None:
        check_deck(deck)
    result = sim.run(deck, needs=("vd_end", "q_high", "q_low"))
    vd_end = result.value("vd_end")
    decision = decide(vd_end, bench.vdd)

    # The loop may pass 0.5 VDD on its way into balance while a slow clock edge is still rising,
    # so resolution is the last crossing, after which the loop stays decided.
    crossing = {"new": result.get("vd_up"), "old": result.get("vd_down")}.get(decision)
    t_res = crossing if crossing is not None and crossing > 0 else None
    q_cross = result.get("q_cross")
    t_cq = q_cross if q_cross is not None and decision == "new" else None

    # on the kept side the output should stay at its rail; a drift towards the other one is a hazard
    excursion = None
    if decision == "old":
        excursion = result.value("q_high") if capture == "rise" else bench.vdd - result.value("q_low")
    return SkewRun(skew, decision, vd_end, t_res, t_cq, excursion)


@dataclass(frozen=True)
class ReadRun:
    """Vd of the loop at set times after the closing edge, from a run that stops at the last of them."""

    skew: float
    times: tuple[float, ...]
    values: tuple[float, ...]


def read_run(bench: Bench, timing: Timing, edge: str, skew: float, reads: tuple[float, ...],
             lead: float | None = None, base: TimeBase | None = None, check_deck=None) -> ReadRun:
    """Data moves skew before the closing edge as in skew_run, and Vd is read at each time after the edge."""
    if not reads or any(later <= earlier for earlier, later in zip(reads, reads[1:])) or reads[0] <= 0:
        raise MeasureError(f"reads at {reads!r} s must be later than the edge and rising")
    deck, _ = skew_deck(bench, timing, edge, [(-skew, edge == "rise")], lead, reads[-1], "short window", base, reads)
    if check_deck is not None:
        check_deck(deck)
    names = tuple(f"vd_read{index}" for index in range(len(reads)))
    result = sim.run(deck, needs=names)
    return ReadRun(skew, tuple(reads), tuple(result.value(name) for name in names))


def skew_run(bench: Bench, timing: Timing, edge: str, skew: float, lead: float | None = None,
             window: float | None = None, purpose: str = "metastable", base: TimeBase | None = None,
             check_deck=None) -> SkewRun:
    """Data moves from the old to the new value (edge "rise" is new data high) skew before the closing edge."""
    return transient(bench, timing, edge, [(-skew, edge == "rise")], skew, lead, window, purpose, base, check_deck)


def release_run(bench: Bench, timing: Timing, edge: str, imbalance: float, trip: float, complement: float) -> SkewRun:
    """The slave loop let go from its trip point, moved by imbalance (V) towards the new value, with CLK held at
    the level that keeps the slave closed and D at the new value ("rise" for new data high).

    The SkewRun's skew is the imbalance.
    """
    info = bench.info
    loop = info["slave"]
    rising = edge == "rise"
    true_node, complement_node = (loop["true"], loop["complement"]) if rising else (loop["complement"], loop["true"])
    true_trip, complement_trip = (trip, complement) if rising else (complement, trip)
    slave_closed_high = info["closing_edge"] == "fall"
    deck = sim.render("release.sp", **bench.deck_values(
        edge=edge, imbalance=imbalance, clock_level=bench.vdd if slave_closed_high else 0.0,
        data_level=bench.vdd if rising else 0.0, load=timing.load_pf * 1e-12,
        true_node=true_node, complement_node=complement_node,
        true_level=true_trip + imbalance, complement_level=complement_trip - imbalance,
        max_step=timing.max_step, stop=timing.window + 2 * timing.max_step, window_end=timing.window,
        half=RESOLVED_FRACTION * bench.vdd, **timing.tolerance.options()))
    result = sim.run(deck, needs=("vd_end",))
    vd_end = result.value("vd_end")
    decision = decide(vd_end, bench.vdd)
    crossing = {"new": result.get("vd_up"), "old": result.get("vd_down")}.get(decision)
    t_res = crossing if crossing is not None and crossing > 0 else None
    return SkewRun(imbalance, decision, vd_end, t_res, None)


def hold_run(bench: Bench, timing: Timing, edge: str, hold: float, clean: float, lead: float | None = None,
             window: float | None = None, base: TimeBase | None = None, check_deck=None) -> SkewRun:
    """Data settles at the value to keep clean before the edge, then makes the constrained edge hold after it.

    The preset stores the opposite of the kept value, so keeping it still gives an output edge.
    """
    rising = edge == "rise"
    kept = "fall" if rising else "rise"
    return transient(bench, timing, kept, [(-clean, not rising), (hold, rising)], -hold, lead, window, "hold", base,
                     check_deck)


# Clock-to-output runs

@dataclass(frozen=True)
class OutputEdge:
    delay: float
    transition: float


def nldm_deck(bench: Bench, clock_slew_ns: float, load_pf: float, data_slew_ns: float, segment: float,
              max_step: float) -> tuple[str, list[float]]:
    """Store 0, then capture 1 (output rises), then capture 0 (output falls)."""
    info = bench.info
    closing_rise = info["closing_edge"] == "rise"
    conventions = bench.conventions
    clock_edge = edge_length(conventions, clock_slew_ns)
    first = 0.1e-9 + clock_edge
    captures = [first + segment, first + 2 * segment]
    edges = []
    for time in [first] + captures:
        edges += [Edge(time, closing_rise, clock_slew_ns), Edge(time + segment / 2, not closing_rise, clock_slew_ns)]
    clock = waveform(conventions, bench.vdd, not closing_rise, edges)
    data = waveform(conventions, bench.vdd, False, [
        Edge(first + 0.75 * segment, True, data_slew_ns), Edge(first + 1.75 * segment, False, data_slew_ns)])

    thresholds = conventions.thresholds
    crossings = []
    for capture, rising in zip(captures, (True, False)):
        sense = "rise" if rising else "fall"
        direction = "RISE" if rising else "FALL"
        for name, pct in (("mid", thresholds[f"output_threshold_pct_{sense}"]),
                          ("lower", thresholds[f"slew_lower_threshold_pct_{sense}"]),
                          ("upper", thresholds[f"slew_upper_threshold_pct_{sense}"])):
            level = pct / 100 if rising else 1 - pct / 100
            crossings.append((f"{sense}_{name}", level * bench.vdd, direction, capture))
    deck = sim.render("nldm.sp", **bench.deck_values(
        clock_slew_ns=clock_slew_ns, load_pf=load_pf, clock_pwl=sim.pwl(clock), data_pwl=sim.pwl(data),
        load=load_pf * 1e-12, max_step=max_step, stop=first + 3 * segment, crossings=crossings))
    return deck, captures


def nldm_run(bench: Bench, clock_slew_ns: float, load_pf: float, data_slew_ns: float, segment: float,
             max_step: float) -> dict[str, OutputEdge]:
    deck, captures = nldm_deck(bench, clock_slew_ns, load_pf, data_slew_ns, segment, max_step)
    names = [f"{sense}_{name}" for sense in ("rise", "fall") for name in ("mid", "lower", "upper")]
    result = sim.run(deck, needs=tuple(names))
    derate = bench.conventions.slew_derate_from_library
    edges = {}
    for capture, sense in zip(captures, ("rise", "fall")):
        mid, lower, upper = (result.value(f"{sense}_{name}") for name in ("mid", "lower", "upper"))
        if not capture < mid < capture + 0.5 * (captures[1] - captures[0]):
            raise MeasureError(f"{bench.cell} output {sense} at {mid!r} s is outside its capture segment")
        edges[sense] = OutputEdge(mid - capture, abs(upper - lower) / derate)
    return edges


# Pin charge runs

def pincap_run(bench: Bench, pin: str, rising: bool, slew_ns: float, held: dict[str, bool], settle: float,
               max_step: float) -> float:
    """Charge over swing (F) of one input edge, with the other inputs held."""
    conventions = bench.conventions
    start = 0.1e-9
    edge = edge_length(conventions, slew_ns)
    signal = waveform(conventions, bench.vdd, not rising, [Edge(start + edge / 2, rising, slew_ns)])
    begin = signal[1][0]
    deck = sim.render("pincap.sp", **bench.deck_values(
        pin=pin, direction="rising" if rising else "falling", pin_net=pin.lower(), pin_pwl=sim.pwl(signal),
        held=[(name.lower(), bench.vdd if high else 0.0) for name, high in sorted(held.items())],
        max_step=max_step, start=begin, stop=begin + edge + settle))
    charge = sim.run(deck, needs=("charge",)).value("charge")
    # Vpin's current is positive into its + node, so a rising pin draws negative charge
    capacitance = (-charge if rising else charge) / bench.vdd
    if capacitance <= 0:
        raise MeasureError(f"{bench.cell} pin {pin}: charge {charge!r} C has the wrong sign for a {('rising' if rising else 'falling')} edge")
    return capacitance
