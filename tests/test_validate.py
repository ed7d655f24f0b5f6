import shutil
from pathlib import Path

import pytest
from test_surrogate import tau_points, window_points

from pamet import surrogate, validate
from pamet.corners import CornerError

HOLDOUT = Path("tests/cases/holdout.toml")


def write(tmp_path, text):
    path = tmp_path / "holdout.toml"
    path.write_text(text)
    return path


def test_the_committed_list_reads_and_holds_an_off_diagonal_pair():
    cell, points = validate.read_holdout(HOLDOUT)
    assert cell == "sky130_fd_sc_hd__dfxtp_1"
    pairs = [(point.clock_slew_ns, point.data_slew_ns) for point in points if point.clock_slew_ns is not None]
    assert any(max(pair) / min(pair) >= 10 for pair in pairs)
    assert {point.corner[:2] for point in points if point.clock_slew_ns is None} == {"tt", "ff", "ss"}


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(validate.ValidateError, match="missing"):
        validate.read_holdout(tmp_path / "nothing.toml")


@pytest.mark.parametrize("text,message", [
    ("cell = \"x\"\n[[point]\ncorner = 1\n", "not TOML"),
    ("cell = \"x\"\n", "at least one"),
    ("cell = \"x\"\n[[point]]\nclock_slew_ns = 0.5\n", "must give corner"),
    ("cell = \"x\"\n[[point]]\ncorner = \"tt_025C_1v80\"\nclock_slew_ns = 0.5\n", "one slew without the other"),
    ("cell = \"x\"\n[[point]]\ncorner = \"tt_025C_1v80\"\nclock_slew_ns = -0.5\ndata_slew_ns = 0.5\n", "positive"),
    ("cell = \"x\"\n[[point]]\ncorner = \"tt_025C_1v80\"\n[[point]]\ncorner = \"tt_025C_1v80\"\n", "twice"),
])
def test_a_garbled_list_fails(tmp_path, text, message):
    with pytest.raises(validate.ValidateError, match=message):
        validate.read_holdout(write(tmp_path, text))


def test_a_list_naming_nokit_fails(tmp_path):
    with pytest.raises(CornerError, match="nokit_025C_1v80"):
        validate.read_holdout(write(tmp_path, "cell = \"x\"\n[[point]]\ncorner = \"nokit_025C_1v80\"\n"))


def test_deleting_the_list_changes_no_fitted_coefficient(tmp_path, monkeypatch):
    shutil.copytree("tests/cases", tmp_path / "tests" / "cases")
    monkeypatch.chdir(tmp_path)
    points = tau_points() + window_points()
    before = surrogate.fit_all(points)
    (tmp_path / HOLDOUT).unlink()
    after = surrogate.fit_all(points)
    assert before == after and set(before) == {"tau:master:rise", "tw:rise"}


def error(name, value, corner="tt_025C_1v80"):
    return validate.Error(name, corner, 0.5, 0.5, 1.0, 1.0 + value, value)


@pytest.mark.parametrize("order", [1, -1])
def test_judge_reports_the_worst_of_unequal_errors_in_either_order(order):
    rows = [error("tau:master:rise", 0.012, "tt_100C_1v80"), error("tau:master:rise", -0.031, "ff_100C_1v65"),
            error("tau:master:rise", 0.02, "ss_n40C_1v60")][::order]
    passed, lines = validate.judge(rows, {"tau:master:rise"})
    assert passed and lines[0].startswith("tau:master:rise: worst -3.10% at ff_100C_1v65")


@pytest.mark.parametrize("value,passed", [(0.0499, True), (0.0501, False), (-0.0501, False)])
def test_an_error_just_past_five_percent_fails_and_just_under_passes(value, passed):
    assert validate.judge([error("tw:fall", value)], {"tw:fall"})[0] == passed


def test_a_class_that_is_not_predicted_is_shown_and_not_judged():
    passed, lines = validate.judge([error("tw:fall", 0.2), error("tau:slave:rise", 0.01)], {"tau:slave:rise"})
    assert passed and any(line.startswith("tw:fall") and "not predicted, not judged" in line for line in lines)


def test_validate_that_tested_no_predicted_class_fails():
    passed, lines = validate.judge([error("tw:fall", 0.01)], {"tau:master:rise"})
    assert not passed and lines[-1] == "no predicted class was tested at any held-out point"


def result_file(tmp_path, errors):
    import json

    path = tmp_path / "validate-dfxtp_1-holdout.json"
    path.write_text(json.dumps({"cell": "sky130_fd_sc_hd__dfxtp_1", "command": "test", "commit": "0000000",
                                "anchors": ["tt_025C_1v80"], "holdout": "tests/cases/holdout.toml",
                                "predicted": ["tau:master:rise"], "passed": True, "unmeasured": [],
                                "cross_validation": {name: {"predicted": name == "tau:master:rise", "reason": "",
                                                            "errors": [["tt_025C_1v80", 0.5, 0.5, 0.01]]}
                                                     for name in ("tau:master:rise", "tau:master:fall",
                                                                  "tau:slave:rise", "tau:slave:fall", "tw:rise",
                                                                  "tw:fall")},
                                "errors": errors}))
    return path


def test_histograms_write_every_signed_error_per_quantity(tmp_path):
    rows = [{"name": "tau:master:rise", "corner": "tt_100C_1v80", "clock_slew_ns": 0.5, "data_slew_ns": 0.5,
             "measured": 5.3e-11, "predicted": 5.4e-11, "error": 0.0189},
            {"name": "tw:fall", "corner": "ff_100C_1v65", "clock_slew_ns": 0.5, "data_slew_ns": 0.5,
             "measured": 1e-11, "predicted": 0.7e-11, "error": -0.3}]
    written = validate.histograms(result_file(tmp_path, rows), tmp_path / "reports")
    names = sorted(path.name for path in written)
    assert names == ["validate-dfxtp_1-holdout-errors-tau.csv", "validate-dfxtp_1-holdout-errors-tau.png",
                     "validate-dfxtp_1-holdout-errors-tw.csv", "validate-dfxtp_1-holdout-errors-tw.png"]
    tau = (tmp_path / "reports" / "validate-dfxtp_1-holdout-errors-tau.csv").read_text().splitlines()
    assert tau[1] == "tau:master:rise,tt_100C_1v80,0.5,0.5,5.3e-11,5.4e-11,1.8900"
    assert "worst held-out error" in validate.summary(result_file(tmp_path, rows))


def test_histograms_of_a_result_with_no_error_fail(tmp_path):
    with pytest.raises(validate.ValidateError):
        validate.histograms(result_file(tmp_path, []), tmp_path / "reports")


def reference_record(holds=True, corner="tt_100C_1v80"):
    return {"cell": "nokit_cell", "corner": corner, "step_proof": True,
            "loop": {"tau_loop": 80e-12, "trip": 0.78}, "slave": {"tau_loop": 76e-12, "trip": 0.80},
            "timing": {"clock_slew_ns": 0.5, "data_slew_ns": 0.5},
            "convergence": [{"edge": "rise", "tau_ps": 81.2, "tw_ps": 20.5}, {"edge": "fall", "tau_ps": 80.9,
                                                                              "tw_ps": 11.0}],
            "slave_sides": {"rise": {"tau_ps": 77.1}, "fall": {"tau_ps": 77.3}},
            "tolerance_proofs": {"master": {"rise": {"holds": holds}, "fall": {"holds": True}},
                                 "slave": {"rise": {"holds": True}, "fall": {"holds": True}}}}


def test_a_held_out_corner_is_taken_from_its_proven_reference_record(tmp_path):
    import json

    folder = tmp_path / "tt_100C_1v80"
    folder.mkdir()
    (folder / "nokit_cell.json").write_text(json.dumps(reference_record()))
    found = validate.recorded("nokit_cell", validate.HeldOut("tt_100C_1v80"), tmp_path)
    values = {point.name: point.value for point in found}
    assert values["tau:master:fall"] == pytest.approx(80.9e-12) and values["tau:slave:rise"] == pytest.approx(77.1e-12)
    assert values["tw:rise"] == pytest.approx(20.5e-12) and len(found) == 6


def test_an_unproven_failed_missing_or_misfiled_reference_is_no_measurement(tmp_path):
    import json

    point = validate.HeldOut("tt_100C_1v80")
    folder = tmp_path / "tt_100C_1v80"
    folder.mkdir()
    [missing] = validate.recorded("nokit_cell", point, tmp_path)
    assert "is missing" in missing.reason
    (folder / "nokit_cell.failed").write_text("CharacteriseError: no setting of the ladder serves\n")
    [failed] = validate.recorded("nokit_cell", point, tmp_path)
    assert "no setting of the ladder serves" in failed.reason
    (folder / "nokit_cell.json").write_text(json.dumps(reference_record(holds=False)))
    [unproven] = validate.recorded("nokit_cell", point, tmp_path)
    assert "not proven" in unproven.reason
    (folder / "nokit_cell.json").write_text(json.dumps(reference_record(corner="tt_025C_1v80")))
    with pytest.raises(validate.ValidateError, match="holds nokit_cell at tt_025C_1v80"):
        validate.recorded("nokit_cell", point, tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_scores_the_other_measured_corners_apart_from_the_gate(tmp_path, order):
    import json

    others = [{"name": "tau:slave:fall", "corner": corner, "clock_slew_ns": 0.5, "data_slew_ns": 0.5,
               "measured": 1e-10, "predicted": 1e-10 * (1 + error), "error": error}
              for corner, error in (("ss_n40C_1v28", -0.0429), ("ff_n40C_1v56", 0.031))][::order]
    path = result_file(tmp_path, [])
    data = json.loads(path.read_text()) | {"other_errors": others, "k": {"family": "constant", "anchors": 5},
                                           "unscored": ["ss_n40C_1v20", "ss_n40C_1v35"]}
    path.write_text(json.dumps(data))
    text = validate.summary(path)
    assert "| tau:slave:fall | -4.29% | ss_n40C_1v28 | 2 |" in text
    assert "k of τ is constant on these 5 anchors." in text
    assert "never a part of it" in text
    assert "Other corners not scored, because their reference was not measured: ss_n40C_1v20, ss_n40C_1v35." in text
