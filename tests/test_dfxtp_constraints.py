"""Setup and hold of the sample checked against their own definition with fresh runs, at the grid centre and
between grid points."""

from pathlib import Path

import pytest
from conftest import BUILT, CELL, CORNER, PS

from pamet import constraint_grid, constraints, kit, liberty, measure, sim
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


COMMITTED = Path("models") / CORNER / f"{CELL}.lib"
ARCS = constraint_grid.ARCS
# setup with falling data where it bends against the D slew between the D points 0.01 and 0.5 ns
BENT = [(1.5, 0.2), (1.0, 0.2), (0.866, 0.2), (1.5, 0.3)]
CHECKS = [(*arc, clock, data) for clock, data in constraint_grid.OFF_GRID for arc in ARCS] + \
    [("setup", "fall", clock, data) for clock, data in BENT]


def _within(item):
    bench, timing, degrade, (kind, edge, clock_slew, data_slew), table = item
    return constraints.within_bound(bench, timing, kind, edge, clock_slew, data_slew, degrade, table)


# the committed tables, and the ones just built, which signoff's rebuilt check holds equal to them
@pytest.fixture(scope="module")
def between(setting):
    """Every table of both files at every pair of OFF_GRID, and setup with falling data at the pairs of BENT, against
    direct runs on the sample's settings at either end of the table value's bound."""
    _, bench, timing = setting
    degrade = kit.degrade_pct(bench.corner, CELL)
    jobs = []
    for source, path in (("committed", COMMITTED), ("built", BUILT / f"{CELL}.lib")):
        model = liberty.read(path)
        for kind, edge, clock, data in CHECKS:
            arc = next(arc for arc in model.arcs if arc.timing_type == f"{kind}_rising")
            table = arc.tables[f"{edge}_constraint"].lookup(clock, data) * 1e-9
            jobs.append((source, (kind, edge, clock, data), table))
    found = sim.pmap(_within, [(bench, timing, degrade, job, table) for _, job, table in jobs])
    return {(source, *job): verdict for (source, job, _), verdict in zip(jobs, found)}


@pytest.mark.parametrize("source", ["committed", "built"])
@pytest.mark.parametrize("kind, edge, clock_slew, data_slew", CHECKS)
def test_table_holds_between_grid_points(between, source, kind, edge, clock_slew, data_slew):
    holds, words = between[(source, kind, edge, clock_slew, data_slew)]
    assert holds, words


@pytest.mark.parametrize("kind, edge, clock_slew, data_slew, tables", [
    # the direct value is about 3 ps, so the bound is 2 ps either side
    ("setup", "fall", 1.0, 0.1, [(1.9 * PS, 1, True), (2.1 * PS, 1, False), (-1.9 * PS, 1, True),
                                 (-2.1 * PS, 1, False)]),
    # about 67 ps, so the bound is 5% of it either side
    ("hold", "fall", 1.0, 0.1, [(0, 1.045, True), (0, 1.055, False), (0, 0.955, True), (0, 0.945, False)])])
def test_the_runs_at_the_bounds_ends_agree_with_the_full_search(setting, kind, edge, clock_slew, data_slew, tables):
    _, bench, timing = setting
    degrade = kit.degrade_pct(bench.corner, CELL)
    direct = constraints.search(bench, timing, kind, edge, clock_slew, data_slew, degrade).value
    for shift, scale, holds in tables:
        table = direct * scale + shift
        verdict, words = constraints.within_bound(bench, timing, kind, edge, clock_slew, data_slew, degrade, table)
        assert verdict is holds, words
