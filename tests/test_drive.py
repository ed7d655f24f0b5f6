"""The Norton drive against voltage sources, on made-up sweeps of one data edge."""

import pytest
import sweeps

from pamet import drive
from pamet.metastable import SWEEP_LEVELS


def test_one_edge_alike_on_both_drives_holds():
    row = drive.compare(sweeps.edge_result(), sweeps.edge_result())
    assert row["holds"] and row["tau_change"] < 1e-9 and row["tw_change"] < 1e-6 and row["t_nom_change"] == 0.0
    assert row["points"] == [14, 14]


@pytest.mark.parametrize("change,holds", [(0.00149, True), (0.00151, False), (-0.00149, True), (-0.00151, False)])
def test_tau_just_inside_and_past_its_bound(change, holds):
    row = drive.compare(sweeps.edge_result(), sweeps.edge_result(tau=sweeps.TAU * (1 + change)))
    assert row["holds"] is holds and row["tau_change"] == pytest.approx(abs(change), rel=1e-5)


@pytest.mark.parametrize("change,holds", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_tw_just_inside_and_past_its_bound(change, holds):
    row = drive.compare(sweeps.edge_result(), sweeps.edge_result(tw=sweeps.TW * (1 + change)))
    assert row["holds"] is holds and row["tw_change"] == pytest.approx(abs(change), rel=1e-5)


@pytest.mark.parametrize("change,holds", [(0.00099, True), (0.00101, False), (-0.00099, True), (-0.00101, False)])
def test_t_nom_just_inside_and_past_its_bound(change, holds):
    row = drive.compare(sweeps.edge_result(), sweeps.edge_result(t_nom=sweeps.T_NOM * (1 + change)))
    assert row["holds"] is holds and row["t_nom_change"] == pytest.approx(abs(change), rel=1e-9)
    assert row["tw_change"] < 1e-6


def test_the_norton_runs_are_fitted_over_the_voltage_runs_offsets():
    # a late shallow run moves the voltage fit's start a point down, and the Norton fit follows it there
    voltage = sweeps.edge_result(moved={("new", SWEEP_LEVELS[2]): 0.5 * sweeps.TAU})
    norton = sweeps.edge_result()
    assert len(voltage.fit.new.deltas) < len(norton.fit.new.deltas)
    row = drive.compare(voltage, norton)
    assert row["points"] == [len(voltage.fit.new.deltas), len(voltage.fit.old.deltas)] and row["holds"]


@pytest.mark.parametrize("side", ["new", "old"])
def test_a_norton_sweep_missing_a_fitted_offset_fails(side):
    norton = sweeps.edge_result(missing={(side, SWEEP_LEVELS[-1])})
    with pytest.raises(drive.DriveError, match=f"no decided run at .* on the {side} side"):
        drive.compare(sweeps.edge_result(), norton)
