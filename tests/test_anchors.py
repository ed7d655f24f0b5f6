import json

import pytest

from pamet import anchors, characterise, loops
from pamet.corners import CornerError

CELL = "sky130_fd_sc_hd__dfxtp_1"


def point(tau_ps):
    return {"loop": "master", "trip": 0.8, "complement": 0.8, "frequency": 1 / (6.283 * tau_ps * 1e-12),
            "conductance": [[1e-6, 1e-4], [1e-4, 1e-6]], "capacitance": [[5e-15, -1e-15], [-1e-15, 5e-15]],
            "tau_loop": tau_ps * 1e-12, "tau_r": 0.95 * tau_ps * 1e-12, "iterations": 3}


def loop_row(corner, master_ps, slave_ps):
    return {"corner": corner, "process": corner[:2], "vdd": 1.8, "temp": 25.0, "origin": "kit",
            "master": point(master_ps), "slave": point(slave_ps), "runs": 40, "seconds": 12.0}


@pytest.mark.parametrize("order", [1, -1])
def test_loop_extremes_are_taken_in_either_order(order):
    rows = [loop_row("tt_025C_1v80", 71.3, 69.7), loop_row("ss_n40C_1v10", 2.02e6, 1.9e6),
            loop_row("ff_n40C_1v95", 37.9, 36.2)][::order]
    least, greatest = loops.extremes(rows, "master")
    assert (least["corner"], greatest["corner"]) == ("ff_n40C_1v95", "ss_n40C_1v10")
    assert "runs from 37.9 ps at ff_n40C_1v95 to 2.02e+06 ps at ss_n40C_1v10" in loops.table(CELL, rows, "test")


def test_a_corner_list_naming_nokit_fails():
    with pytest.raises(CornerError, match="nokit_025C_1v80"):
        loops.analyse(CELL, ["tt_025C_1v80", "nokit_025C_1v80"])


def test_a_corner_named_twice_fails():
    with pytest.raises(loops.LoopsError, match="twice"):
        loops.analyse(CELL, ["tt_025C_1v80", "tt_025C_1v80"])


@pytest.mark.parametrize("clock,data", [((0.01, 0.5, 1.5), (0.01, 0.5, 1.5)), ((1.5, 0.5, 0.01), (0.02, 0.6, 1.4))])
def test_slew_pairs_are_the_grid_corners_with_both_off_diagonals(clock, data):
    pairs = characterise.slew_pairs(clock, data)
    low_c, high_c, low_d, high_d = min(clock), max(clock), min(data), max(data)
    assert pairs == [(low_c, low_d), (high_c, high_d), (low_c, high_d), (high_c, low_d)]


def record(corner, master_errors, slave_errors):
    sides = {edge: {"t_nom_ps": 400.0, "tau_loop_error": error} for edge, error in zip(("rise", "fall"), master_errors)}
    slave_sides = {edge: {"tau_ps": 70.0, "tau_loop_error": error} for edge, error in zip(("rise", "fall"), slave_errors)}
    convergence = [{"edge": edge, "s0_ps": 76.0, "tau_ps": 72.0, "tw_ps": 25.0, "max_step_ps": 71.3 / 40,
                    "tau_change": 0.0001, "tw_change": 0.002} for edge in ("rise", "fall")]
    slave_convergence = [{"edge": edge, "max_step_ps": 69.7 / 40, "tau_change": None} for edge in ("rise", "fall")]
    return {"cell": CELL, "corner": corner, "command": "test", "commit": "0000000", "loop": point(71.3),
            "slave": point(69.7), "convergence": convergence, "slave_convergence": slave_convergence, "sides": sides,
            "slave_sides": slave_sides,
            "cost": [{"job": "master loop, data rise, step τ_loop·0.025", "runs": 60, "seconds": 90.0},
                     {"job": "slave loop, data rise, step τ_loop·0.025", "runs": 40, "seconds": 50.0},
                     {"job": "master loop, data fall, step τ_loop·0.025", "runs": 62, "seconds": 95.0}]}


@pytest.mark.parametrize("order", [1, -1])
def test_the_widest_gap_to_tau_loop_is_found_in_either_order(order):
    records = [record("tt_025C_1v80", (0.018, -0.007), (0.010, 0.013)),
               record("ff_n40C_1v95", (0.013, -0.017), (-0.0104, -0.061))][::order]
    assert anchors.widest_gap(records) == ("ff_n40C_1v95", "slave", "fall", -0.061)
    text = anchors.table(CELL, records, {}, "plot.png")
    assert "Finding: at ff_n40C_1v95 the slave loop's τ with data fall lies -6.10% from its τ_loop, past 5%." in text
    assert text.count("Finding:") == 1
    assert "| tt_025C_1v80 | rise | τ_loop/40 | 0.010% | 0.200% | τ_loop/40 | not run |" in text


def test_summary_counts_the_runs_and_seconds_of_each_edge():
    rows = anchors.summary(record("tt_025C_1v80", (0.0, 0.0), (0.0, 0.0)))
    assert (rows["rise"]["runs"], rows["rise"]["seconds"]) == (100, 140.0)
    assert (rows["fall"]["runs"], rows["fall"]["seconds"]) == (62, 95.0)


def test_missing_failed_and_garbled_records(tmp_path):
    (tmp_path / "tt_025C_1v80").mkdir()
    (tmp_path / "tt_025C_1v80" / f"{CELL}.json").write_text(json.dumps(record("tt_025C_1v80", (0, 0), (0, 0))))
    (tmp_path / "ss_n40C_1v10").mkdir()
    (tmp_path / "ss_n40C_1v10" / f"{CELL}.failed").write_text("Unresolved: bracket end gave unresolved\n")
    found, missing = anchors.load(tmp_path, CELL, ["tt_025C_1v80", "ss_n40C_1v10", "ff_125C_1v10"])
    assert [item["corner"] for item in found] == ["tt_025C_1v80"]
    assert missing == {"ss_n40C_1v10": "Unresolved: bracket end gave unresolved",
                       "ff_125C_1v10": "no record: the reference was not run, or was stopped before it wrote one"}
    (tmp_path / "tt_025C_1v80" / f"{CELL}.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        anchors.load(tmp_path, CELL, ["tt_025C_1v80"])
    with pytest.raises(CornerError):
        anchors.load(tmp_path, CELL, ["nokit_025C_1v80"])


def test_a_record_of_another_corner_is_refused(tmp_path):
    (tmp_path / "tt_025C_1v80").mkdir()
    (tmp_path / "tt_025C_1v80" / f"{CELL}.json").write_text(json.dumps(record("ff_n40C_1v95", (0, 0), (0, 0))))
    with pytest.raises(anchors.AnchorsError, match="ff_n40C_1v95"):
        anchors.load(tmp_path, CELL, ["tt_025C_1v80"])


def test_the_report_judges_each_candidate_for_k_and_names_the_nearest_line():
    # master τ 72 ps on τ_loop 71.3 ps everywhere: a constant k holds every fold exactly, and the candidates with
    # terms need more than the three corners a fold that four anchors leave
    names = ["tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v40", "ff_125C_1v20"]
    records = [record(name, (0.0, 0.0), (0.0, 0.0)) | {"timing": {"clock_slew_ns": 0.5, "data_slew_ns": 0.5}}
               for name in names]
    text = anchors.table(CELL, records, {}, "plot.png")
    assert "## Candidates for k" in text
    assert "| constant | +0.00% at ff_125C_1v20, gain 0.58 |" in text
    assert "| process | not judged: a fold of 3 corners leaves 1 beside 2 coefficients, and 2 are needed |" in text
    assert "with k of constant. The surrogate's own k on these 4 anchors is constant." in text
    assert "nearest to one line in supply and temperature are tt_025C_1v80, ss_100C_1v40 and ff_125C_1v20" in text
