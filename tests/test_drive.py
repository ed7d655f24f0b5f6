"""The rungs above the default drive CLK and D through Norton sources; at the sample's corner they give what
voltage sources give at the same tolerances."""

import dataclasses

import pytest
from conftest import PS

from pamet import measure

pytestmark = pytest.mark.spice

TAU_LOOP = 71.38 * PS


def timings():
    norton = measure.LADDER[1]
    assert norton.drive == "norton" and measure.LADDER[0].drive == "voltage"
    voltage = dataclasses.replace(norton, drive="voltage")
    return [measure.Timing(TAU_LOOP, 0.5, 0.5, 0.0005, 1 / 40, tolerance) for tolerance in (norton, voltage)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_q_of_a_clean_capture_against_voltage_sources(bench, data, edge):
    # data 1 ns ahead of the balance point, where t_nom has settled
    skew = data["edges"][edge]["s0_ps"] * PS + 1e-9
    norton, voltage = (measure.skew_run(bench, timing, edge, skew).t_cq for timing in timings())
    assert norton == pytest.approx(voltage, rel=1e-4)
    assert 300 * PS < norton < 500 * PS


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side,sign", [("new", 1), ("old", -1)])
def test_resolution_near_the_balance_against_voltage_sources(bench, data, edge, side, sign):
    # 1 ps from the written s0 on each side; a drive that moved s0 by 1e-15 s would move t_res by about 0.001·τ,
    # and one that moved the loop's escape would show in full
    skew = data["edges"][edge]["s0_ps"] * PS + sign * 1e-12
    norton, voltage = (measure.skew_run(bench, timing, edge, skew) for timing in timings())
    assert norton.decision == voltage.decision == side
    assert abs(norton.t_res - voltage.t_res) < 0.005 * TAU_LOOP
