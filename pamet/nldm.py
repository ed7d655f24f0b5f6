"""Clock-to-output delay and transition tables on the corner's own grid, and pin capacitance."""

from __future__ import annotations

from dataclasses import dataclass

from pamet.measure import Bench, MeasureError, OutputEdge, nldm_run, pincap_run
from pamet.stimulus import edge_length

STEP_OF_DELAY = 0.02
PROBE_SEGMENT_TAUS = 400


@dataclass(frozen=True)
class Plan:
    """Timeline and step for the grid runs, sized from two probe runs at the lightest and heaviest load."""

    data_slew_ns: float
    max_step: float
    intrinsic: float
    transition_per_pf: float

    def segment(self, bench: Bench, clock_slew_ns: float, load_pf: float) -> float:
        clock = edge_length(bench.conventions, clock_slew_ns)
        data = edge_length(bench.conventions, self.data_slew_ns)
        return 2 * (clock + data) + 4 * (self.intrinsic + self.transition_per_pf * load_pf)


def plan(bench: Bench, tau_loop: float, clock_slews: tuple[float, ...], loads: tuple[float, ...],
         data_slew_ns: float) -> Plan:
    probe_step = 0.1 * tau_loop
    segment = 2 * (edge_length(bench.conventions, clock_slews[0]) + edge_length(bench.conventions, data_slew_ns))
    segment += PROBE_SEGMENT_TAUS * tau_loop
    light = nldm_run(bench, clock_slews[0], loads[0], data_slew_ns, segment, probe_step)
    heavy = nldm_run(bench, clock_slews[0], loads[-1], data_slew_ns, segment, probe_step)
    intrinsic = max(edge.delay for edge in light.values())
    slowest = max(max(edge.transition, edge.delay) for edge in heavy.values())
    return Plan(data_slew_ns, STEP_OF_DELAY * min(edge.delay for edge in light.values()), intrinsic,
                slowest / loads[-1])


def grid_point(bench: Bench, layout: Plan, clock_slew_ns: float, load_pf: float) -> dict[str, OutputEdge]:
    segment = layout.segment(bench, clock_slew_ns, load_pf)
    return nldm_run(bench, clock_slew_ns, load_pf, layout.data_slew_ns, segment, layout.max_step)


def pin_capacitance(bench: Bench, pin: str, rising: bool, slew_ns: float, tau_loop: float) -> float:
    """Charge over swing, in the library's capacitance unit, with the clock low and data low otherwise."""
    info = bench.info
    held = {info["clock"]: info["closing_edge"] != "rise", info["data"]: False}
    held.pop(pin)
    held.update(info["side_inputs"])
    if pin not in (info["clock"], info["data"]):
        raise MeasureError(f"{bench.cell} has no input {pin} in pamet/cells.toml")
    farads = pincap_run(bench, pin, rising, slew_ns, held, settle=20 * tau_loop, max_step=0.05 * tau_loop)
    return farads / bench.conventions.cap_scale
