"""Setup and hold of the sample checked against their own definition with fresh runs at the grid centre."""

import pytest
from conftest import BUILT, CELL, PS

from pamet import constraints, liberty, measure
from pamet.metastable import lead_for
from pamet.tau_bench import timing_of

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def setting(data, bench):
    return liberty.read(BUILT / f"{CELL}.lib"), bench, timing_of(data, constraints.STEP_FRACTION)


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
    else:
        def run(hold):
            return measure.hold_run(bench, timing, edge, hold, clean, lead=lead_for(bench, timing, clean))
    at_value, short, reference = run(value), run(value - 1 * PS), run(clean)

    assert reference.decision == "new" and at_value.decision == "new"
    pushout = at_value.t_cq / reference.t_cq - 1
    assert 0.098 <= pushout <= 0.1005
    assert short.decision != "new" or short.t_cq / reference.t_cq - 1 > 0.1
