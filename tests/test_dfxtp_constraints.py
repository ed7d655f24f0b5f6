"""Setup and hold of the sample checked against their own definition with fresh runs, at the grid centre and
between grid points."""

from pathlib import Path

import pytest
from conftest import BUILT, CELL, CORNER, PS

from pamet import constraints, kit, liberty, measure, sim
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


# slew pairs off the grid in both axes; (0.1, 1.0) lies in the last interval of D slews and (1.2, 1.2) in the last
# interval of both axes
OFF_GRID = [(0.1, 0.1), (0.25, 0.25), (0.1, 1.0), (1.0, 0.1), (1.2, 1.2)]
ARCS = [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
COMMITTED = Path("models") / CORNER / f"{CELL}.lib"


def _direct(item):
    bench, timing, degrade, (kind, edge, clock_slew, data_slew) = item
    return constraints.search(bench, timing, kind, edge, clock_slew, data_slew, degrade).value


@pytest.fixture(scope="module")
def direct(setting):
    """Every arc at every pair of OFF_GRID, searched directly on the sample's settings."""
    _, bench, timing = setting
    degrade = kit.degrade_pct(bench.corner, CELL)
    jobs = [(kind, edge, clock, data) for clock, data in OFF_GRID for kind, edge in ARCS]
    return dict(zip(jobs, sim.pmap(_direct, [(bench, timing, degrade, job) for job in jobs])))


# the committed tables, and the ones just built, which signoff's rebuilt check holds equal to them
@pytest.mark.parametrize("source", [COMMITTED, BUILT / f"{CELL}.lib"], ids=["committed", "built"])
@pytest.mark.parametrize("clock_slew, data_slew", OFF_GRID)
@pytest.mark.parametrize("kind, edge", ARCS)
def test_table_holds_between_grid_points(direct, source, kind, edge, clock_slew, data_slew):
    arc = next(arc for arc in liberty.read(source).arcs if arc.timing_type == f"{kind}_rising")
    table = arc.tables[f"{edge}_constraint"].lookup(clock_slew, data_slew) * 1e-9
    check = constraints.Between(kind, edge, clock_slew, data_slew, table, direct[(kind, edge, clock_slew, data_slew)])
    assert check.holds, (f"{kind} {edge}_constraint at CLK {clock_slew} ns, D {data_slew} ns: table "
                         f"{check.table / PS:.2f} ps, direct {check.direct / PS:.2f} ps, bound "
                         f"{constraints.bound(check.direct) / PS:.2f} ps")
