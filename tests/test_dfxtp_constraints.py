"""Setup and hold of the sample checked against their own definition with fresh runs at the grid centre."""

from dataclasses import replace
from pathlib import Path

import pytest

from pamet import constraints, corners, liberty, measure, sidecar
from pamet.metastable import lead_for

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
BUILT = Path("build/lib") / CORNER
PS = 1e-12

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def setting():
    model = liberty.read(BUILT / f"{CELL}.lib")
    data = sidecar.read(sidecar.path_for(BUILT, CELL))
    bench = measure.Bench.make(CELL, corners.corner(CORNER))
    settings = data["settings"]
    timing = measure.Timing(settings["tau_loop_ps"] * PS, settings["clock_slew_ps"] / 1000,
                            settings["data_slew_ps"] / 1000, settings["load_ff"] / 1000, constraints.STEP_FRACTION)
    return model, bench, timing


def centre(model, kind, edge, timing):
    arc = next(arc for arc in model.arcs if arc.timing_type == f"{kind}_rising")
    table = arc.tables[f"{edge}_constraint"]
    return table.lookup(timing.clock_slew_ns, timing.data_slew_ns) * 1e-9


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_table_value_pushes_clock_to_q_out_by_ten_percent(setting, kind, edge):
    model, bench, timing = setting
    value = centre(model, kind, edge, timing)
    clean = 3e-9

    if kind == "setup":
        def run(skew):
            return measure.skew_run(bench, timing, edge, skew, lead=lead_for(bench, timing, skew))
        at_value, short, reference = run(value), run(value - 1 * PS), run(clean)
    else:
        def run(hold):
            return measure.hold_run(bench, timing, edge, hold, clean, lead=lead_for(bench, timing, clean))
        at_value, short, reference = run(value), run(value - 1 * PS), run(clean)

    assert reference.decision == "new" and at_value.decision == "new"
    pushout = at_value.t_cq / reference.t_cq - 1
    assert 0.098 <= pushout <= 0.1005
    assert short.decision != "new" or short.t_cq / reference.t_cq - 1 > 0.1
