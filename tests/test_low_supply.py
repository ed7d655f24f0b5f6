"""The step rule at our lowest tt supply, where τ_loop is 30 times the clock-to-Q of the sample's corner."""

import pytest
from conftest import CELL

from pamet import characterise, corners, loop, measure

pytestmark = pytest.mark.spice

CORNER = "tt_025C_1v10"


@pytest.fixture(scope="module")
def low():
    bench = measure.Bench.make(CELL, corners.corner(CORNER))
    master = loop.analyse(bench, "loop")
    return bench, measure.Timing(master.tau_loop, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)


@pytest.mark.parametrize("skew_ps", [786, 790, 796])
def test_falling_data_after_the_balance_keeps_the_old_value(low, skew_ps):
    # With τ_loop/40 alone (about 290 ps against 500 ps edges) these three decided new, old and new. A tenth of
    # that step keeps the old value at every skew from 770 to 806 ps, below s0 of the falling edge.
    bench, timing = low
    assert measure.skew_run(bench, timing, "fall", skew_ps * 1e-12).decision == "old"
