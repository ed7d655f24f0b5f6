import json
import math
import subprocess
import sys

import pytest
from test_sidecar import sample

from pamet import sidecar, tau_bench
from pamet.bisect import Balance
from pamet.measure import SkewRun

PS = 1e-12


@pytest.mark.parametrize("written,past", [(105.01, True), (94.99, True), (104.99, False), (95.01, False)])
def test_error_just_past_five_percent_either_way(written, past):
    error = tau_bench.error_pct(100.0, written)
    assert (error > 5) == past
    assert error == pytest.approx(abs(written - 100.0), rel=1e-9)


@pytest.mark.parametrize("measured,written", [(0.0, 72.0), (-70.0, 72.0), (70.0, float("nan")), (float("inf"), 72.0)])
def test_error_of_garbage_fails(measured, written):
    with pytest.raises(tau_bench.BenchError):
        tau_bench.error_pct(measured, written)


def test_fresh_offsets_lie_between_the_sweeps_half_decades_inside_the_range():
    offsets = tau_bench.between_offsets(1e-12, 3.162e-19)
    assert offsets == pytest.approx([10 ** -(12.25 + k) for k in range(7)], rel=1e-12)
    sweep = {10 ** -(k / 2) for k in range(22, 38)}
    assert not any(math.isclose(delta, point, rel_tol=1e-3) for delta in offsets for point in sweep)


def test_a_range_too_short_for_four_fresh_offsets_fails():
    with pytest.raises(tau_bench.BenchError, match="3 fresh offsets"):
        tau_bench.between_offsets(1e-12, 1e-15)


def test_window_that_its_tau_loop_does_not_give_fails():
    data = sample()
    data["settings"]["window_ps"] *= 1.01
    with pytest.raises(tau_bench.BenchError, match="window"):
        tau_bench.timing_of(data)


@pytest.mark.parametrize("name", ["default", "finer"])
def test_the_bench_runs_at_the_tolerance_the_sidecar_names(name):
    from pamet.measure import LADDER

    rung = next(rung for rung in LADDER if rung.name == name)
    data = sample()
    data["settings"]["window_ps"] = 60 * data["settings"]["tau_loop_ps"]
    data["settings"].update(tolerance=name, reltol=rung.reltol, vntol_v=rung.vntol, abstol_a=rung.abstol,
                            chgtol_c=rung.chgtol)
    data["slave"].update(tolerance=name, reltol=rung.reltol, vntol_v=rung.vntol, abstol_a=rung.abstol,
                         chgtol_c=rung.chgtol)
    assert tau_bench.timing_of(data).tolerance == rung
    assert tau_bench.slave_timing_of(data).tolerance == rung


@pytest.mark.parametrize("change, message", [
    (dict(tolerance="nokit_rung"), "does not have"),
    (dict(reltol=1e-5), "is not the ladder's"),
    (dict(abstol_a=1e-15), "is not the ladder's"),
])
def test_a_tolerance_off_the_ladder_fails(change, message):
    data = sample()
    data["settings"]["window_ps"] = 60 * data["settings"]["tau_loop_ps"]
    data["settings"].update(change)
    with pytest.raises(tau_bench.BenchError, match=message):
        tau_bench.timing_of(data)


@pytest.mark.parametrize("drive,resistance,message", [
    ("norton", 10.0, None), ("voltage", 0.0, None),
    ("norton", 9.99, "not the 10.0 ohm"), ("norton", 10.01, "not the 10.0 ohm"), ("nokit", 0.0, "does not build"),
])
def test_the_bench_builds_the_drive_the_sidecar_names_at_the_runs_own_resistance(drive, resistance, message):
    data = sample()
    data["settings"]["window_ps"] = 60 * data["settings"]["tau_loop_ps"]
    data["settings"].update(drive=drive, drive_resistance_ohm=resistance)
    if message is None:
        assert tau_bench.timing_of(data).drive == drive
        return
    with pytest.raises(tau_bench.BenchError, match=message):
        tau_bench.timing_of(data)


def plan_and_found(record, s0=None, below="old", above="new"):
    s0 = record["s0_ps"] * PS if s0 is None else s0
    found = tau_bench.Found(below, above, Balance(s0, s0 - 5e-22, s0 + 5e-22, 30), 32)
    return tau_bench.plan("rise", record, s0), found


def synthetic_runs(edge_plan, tau_new, tau_old, tw_new, tw_old, t_nom, offset):
    """Runs on two exact lines t_res = t_nom - offset + τ·ln(Tw/Δ), with clock-to-output offset later."""
    runs = {}
    s0 = edge_plan.s0
    for delta in edge_plan.new + (edge_plan.offset_delta,):
        t_res = t_nom - offset + tau_new * math.log(tw_new / delta)
        runs[(edge_plan.edge, s0 + delta)] = SkewRun(s0 + delta, "new", 1.7, t_res, t_res + offset)
    for delta in edge_plan.old:
        t_res = t_nom - offset + tau_old * math.log(tw_old / delta)
        runs[(edge_plan.edge, s0 - delta)] = SkewRun(s0 - delta, "old", -1.7, t_res, None, 0.01)
    return runs


@pytest.mark.parametrize("tau_new,tau_old", [(23.1 * PS, 22.4 * PS), (22.4 * PS, 23.1 * PS)])
def test_figures_recover_tau_and_tw_of_exact_lines(tau_new, tau_old):
    record = sample()["edges"]["rise"]
    edge_plan, found = plan_and_found(record)
    tw_new, tw_old, t_nom = 0.0031 * PS, 0.0027 * PS, 312.4 * PS
    runs = synthetic_runs(edge_plan, tau_new, tau_old, tw_new, tw_old, t_nom, 106.4 * PS)
    printed = tau_bench.figures(edge_plan, record, found, runs, t_nom)
    assert printed["rise_tau_ps"] == pytest.approx((tau_new + tau_old) / 2 / PS, rel=1e-6)
    assert printed["rise_tw_ps"] == pytest.approx((tw_new + tw_old) / PS, rel=1e-6)
    assert printed["rise_old_below_s0"] == 1.0 and printed["rise_new_above_s0"] == 1.0
    assert printed["rise_s0_shift_ps"] == 0.0
    assert printed["rise_tau_error_pct"] == pytest.approx(100 * abs(record["tau_ps"] * PS / ((tau_new + tau_old) / 2) - 1))


def test_tw_of_the_bench_against_a_hand_calculation():
    # both sides on t_res = 500 ps + 70 ps·ln(1e-13 s/Δ), clock-to-output 100 ps after t_res, t_nom 400 ps:
    # each side's Tw = 1e-13 s · exp((500 + 100 - 400)/70) = 1.74117e-12 s
    record = sample()["edges"]["rise"]
    edge_plan, found = plan_and_found(record)
    s0 = edge_plan.s0
    runs = {}
    for delta in edge_plan.new + (edge_plan.offset_delta,):
        t_res = 500 * PS + 70 * PS * math.log(1e-13 / delta)
        runs[("rise", s0 + delta)] = SkewRun(s0 + delta, "new", 1.7, t_res, t_res + 100 * PS)
    for delta in edge_plan.old:
        runs[("rise", s0 - delta)] = SkewRun(s0 - delta, "old", -1.7, 500 * PS + 70 * PS * math.log(1e-13 / delta), None)
    printed = tau_bench.figures(edge_plan, record, found, runs, 400 * PS)
    assert printed["rise_tau_ps"] == pytest.approx(70, rel=1e-6)
    assert printed["rise_tw_ps"] == pytest.approx(2 * 1.74117, rel=1e-5)


@pytest.mark.parametrize("below,above,printed", [("new", "new", (0.0, 1.0)), ("old", "old", (1.0, 0.0))])
def test_a_written_s0_off_the_balance_prints_a_failed_decision(below, above, printed):
    # the fit runs sit around the balance point that the bench found, 3 ps from the written one
    record = sample()["edges"]["rise"]
    edge_plan, found = plan_and_found(record, record["s0_ps"] * PS + 3 * PS, below, above)
    runs = synthetic_runs(edge_plan, 23 * PS, 23 * PS, 0.003 * PS, 0.003 * PS, 312.4 * PS, 106.4 * PS)
    figures = tau_bench.figures(edge_plan, record, found, runs, 312.4 * PS)
    assert (figures["rise_old_below_s0"], figures["rise_new_above_s0"]) == printed
    assert figures["rise_s0_shift_ps"] == pytest.approx(3, rel=1e-6)


def test_an_undecided_fit_run_fails():
    record = sample()["edges"]["rise"]
    edge_plan, found = plan_and_found(record)
    runs = synthetic_runs(edge_plan, 23 * PS, 23 * PS, 0.003 * PS, 0.003 * PS, 312.4 * PS, 106.4 * PS)
    key = (edge_plan.edge, edge_plan.s0 - edge_plan.old[2])
    runs[key] = SkewRun(key[1], "unresolved", 0.1, None, None)
    with pytest.raises(tau_bench.BenchError, match="decided unresolved"):
        tau_bench.figures(edge_plan, record, found, runs, 312.4 * PS)


def decider(s0):
    made = []

    def decide(skew):
        made.append(skew)
        return "new" if skew > s0 else "old"
    return decide, made


@pytest.mark.parametrize("shift", [0.2 * PS, -0.2 * PS, 3.1 * PS, -3.1 * PS])
def test_balance_found_on_either_side_of_the_written_s0(shift):
    written = 76e-12
    decide, made = decider(written + shift)
    found = tau_bench.find_balance(decide, written)
    assert found.balance.s0 == pytest.approx(written + shift, abs=1e-21)
    assert (found.below, found.above) == (("old", "new") if abs(shift) < 0.5 * PS else
                                          ("new", "new") if shift < 0 else ("old", "old"))
    assert found.runs == len(made) == len(set(made))


@pytest.mark.parametrize("sign", [1, -1])
def test_balance_just_inside_the_widest_bracket_is_found_and_just_past_fails(sign):
    widest = 2 ** tau_bench.MAX_WIDENINGS * tau_bench.DECISION_OFFSET
    decide, _ = decider(76e-12 + sign * 0.99 * widest)
    assert tau_bench.find_balance(decide, 76e-12).balance.s0 == pytest.approx(76e-12 + sign * 0.99 * widest, abs=1e-21)
    decide, _ = decider(76e-12 + sign * 1.01 * widest)
    with pytest.raises(tau_bench.BenchError, match="no bracket"):
        tau_bench.find_balance(decide, 76e-12)


def test_an_unresolved_bracket_run_fails():
    with pytest.raises(tau_bench.BenchError, match="unresolved"):
        tau_bench.find_balance(lambda skew: "unresolved", 76e-12)


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    values = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
              "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return tmp_path


CELL = "sky130_fd_sc_hd__dfxtp_1"


def test_missing_environment_fails(signoff_environment, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(tau_bench.BenchError, match="SIGNOFF_NETLIST"):
        tau_bench.run_from_signoff(CELL, signoff_environment / "nothing.json")


def test_other_supply_than_the_corners_fails(signoff_environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    with pytest.raises(tau_bench.BenchError, match="not those of tt_025C_1v80"):
        tau_bench.run_from_signoff(CELL, signoff_environment / "nothing.json")


def test_missing_sidecar_fails(signoff_environment):
    with pytest.raises(sidecar.SidecarError):
        tau_bench.run_from_signoff(CELL, signoff_environment / "nothing.json")


def test_garbled_sidecar_fails(signoff_environment):
    path = signoff_environment / "garbled.json"
    path.write_text(json.dumps(sample())[:-30])
    with pytest.raises(sidecar.SidecarError, match="not JSON"):
        tau_bench.run_from_signoff(CELL, path)


def test_sidecar_of_another_corner_fails(signoff_environment):
    path = signoff_environment / "other.json"
    data = sample()
    data["corner"] = "ss_n40C_1v28"
    path.write_text(json.dumps(data))
    with pytest.raises(tau_bench.BenchError, match="not sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80"):
        tau_bench.run_from_signoff(CELL, path)


def test_command_exits_non_zero_on_a_missing_sidecar(signoff_environment):
    process = subprocess.run([sys.executable, "-m", "pamet.cli", "tau-bench", CELL, "--sidecar",
                              str(signoff_environment / "nothing.json")], capture_output=True, text=True)
    assert process.returncode != 0
    assert "SidecarError" in process.stderr and "=" not in process.stdout


def slave_sample():
    data = sample()
    data["settings"]["window_ps"] = 60 * data["settings"]["tau_loop_ps"]
    return data


def slave_runs(data, edge, s0, tau_new, tau_old):
    """Exact slave lines t_res = τ·ln(0.4 V/ΔV) at the bench's fresh imbalances."""
    record = data["slave"]["edges"][edge]
    runs = {}
    for side, sign, tau in (("new", 1, tau_new), ("old", -1, tau_old)):
        for delta in tau_bench.slave_offsets(record, side):
            runs[(edge, s0 + sign * delta)] = SkewRun(s0 + sign * delta, side, 1.7, tau * math.log(0.4 / delta), None)
    return runs


def test_slave_fresh_offsets_lie_between_the_sweeps_decades_inside_the_range():
    record = slave_sample()["slave"]["edges"]["rise"]
    offsets = tau_bench.slave_offsets(record, "new")
    assert offsets == pytest.approx([10 ** -(k + 0.5) for k in range(4, 10)], rel=1e-12)
    assert tau_bench.slave_offsets(record, "old") == pytest.approx([10 ** -(k + 0.5) for k in range(4, 9)], rel=1e-12)


@pytest.mark.parametrize("tau_new,tau_old", [(22.7e-12, 23.5e-12), (23.5e-12, 22.7e-12)])
def test_slave_figures_recover_tau_of_exact_lines(tau_new, tau_old):
    data = slave_sample()
    record = data["slave"]["edges"]["rise"]
    s0 = record["balance_v"] + 2e-12
    runs = slave_runs(data, "rise", s0, tau_new, tau_old)
    found = tau_bench.Found("old", "new", Balance(s0, s0 - 5e-14, s0 + 5e-14, 20), 22)
    printed = tau_bench.slave_figures("rise", record, found, s0, runs)
    assert printed["slave_rise_tau_ps"] == pytest.approx((tau_new + tau_old) / 2 / PS, rel=1e-9)
    assert printed["slave_rise_tau_error_pct"] == pytest.approx(
        100 * abs(record["tau_ps"] / ((tau_new + tau_old) / 2 / PS) - 1), rel=1e-9)
    assert printed["slave_rise_balance_shift_v"] == pytest.approx(2e-12, rel=1e-3)
    assert printed["slave_rise_old_below_s0"] == 1.0 and printed["slave_rise_new_above_s0"] == 1.0


def test_slave_timing_takes_the_slaves_own_step_and_window():
    data = slave_sample()
    timing = tau_bench.slave_timing_of(data)
    assert timing.tau_loop == pytest.approx(22.8e-12) and timing.max_step == pytest.approx(0.57e-12)
    data["slave"]["window_ps"] *= 1.01
    with pytest.raises(tau_bench.BenchError, match="slave's window"):
        tau_bench.slave_timing_of(data)


def test_an_undecided_slave_run_fails():
    data = slave_sample()
    record = data["slave"]["edges"]["fall"]
    s0 = record["balance_v"]
    runs = slave_runs(data, "fall", s0, 23e-12, 23e-12)
    key = next(key for key in runs if key[1] < s0)
    runs[key] = SkewRun(key[1], "new", 1.7, 300e-12, None)
    found = tau_bench.Found("old", "new", Balance(s0, s0, s0, 20), 22)
    with pytest.raises(tau_bench.BenchError, match="slave fall"):
        tau_bench.slave_figures("fall", record, found, s0, runs)


def test_a_sidecar_with_no_slave_edge_has_nothing_to_bench():
    data = slave_sample()
    for edge in ("rise", "fall"):
        record = data["slave"]["edges"].pop(edge)
        data["slave"]["left_out"][edge] = {"tau_ps": record["tau_ps"], "tau_loop_error": 0.08, "reason": "test"}
    with pytest.raises(tau_bench.BenchError, match="no slave edge"):
        tau_bench.measure_slave(None, data)
