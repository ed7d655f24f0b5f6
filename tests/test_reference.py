import tomllib

import pytest

from pamet import reference

PS = 1e-12


def rung(name):
    return {"default": {"name": "default", "reltol": 1e-4, "vntol": 1e-6, "abstol": 1e-12, "chgtol": 1e-14},
            "fine": {"name": "fine", "reltol": 1e-5, "vntol": 1e-9, "abstol": 1e-15, "chgtol": 1e-14},
            "finer": {"name": "finer", "reltol": 1e-6, "vntol": 1e-9, "abstol": 1e-15, "chgtol": 1e-14}}[name]


def record(corner="tt_025C_1v10", master="fine", slave="default", tie="t_nom + 5 tau", before=None):
    """A reference record as characterise writes it, cut down to what the report reads."""
    def step(edge, tau):
        return {"edge": edge, "max_step_ps": 289.4, "tau_ps": tau, "tw_ps": 18.2, "s0_ps": 801.3,
                "tau_change": 0.0004, "tw_change": 0.002}

    def proof(tight):
        return {"against": tight, "s0": 801.3e-12, "s0_tight": 801.4e-12, "tau_change": 0.0009, "tw_change": 0.004,
                "point_change_tau": 0.006, "holds": True}

    def floors(unit):
        return {"new": {"fit_from": 3.16e-13 if unit == "s" else 1e-4, "fit_to": 1e-15 if unit == "s" else 1e-10,
                        "floor": 3.16e-16 if unit == "s" else None},
                "old": {"fit_from": 1e-13 if unit == "s" else 1e-4, "fit_to": 1e-16 if unit == "s" else 1e-10,
                        "floor": None}}

    first = before or {edge: {"tau_ps": 11890.0, "tw_ps": 14.6, "new_tw_ps": 9.1, "old_tw_ps": 5.5,
                              "offset_delta_ps": 1.0, "new_from_s": 1e-12, "old_from_s": 1e-12}
                       for edge in ("rise", "fall")}
    return {
        "corner": corner, "command": f"pamet characterise --sidecar-only --corner {corner} nokit_cell",
        "step_proof": True,
        "commit": "0123456789ab", "loop": {"tau_loop": 11577e-12}, "slave": {"tau_loop": 12790e-12},
        "tolerances": {"master": rung(master), "slave": rung(slave)},
        "timing": {"edge_points": 160, "step_fraction": 0.025},
        "drive": {"name": "voltage", "resistance_ohm": 0.0},
        "fit_ends": {loop: {edge: {"new": {"kept": 9, "deepest": 1e-15, "worst_kept_tau": 0.012, "dropped": None},
                                   "old": {"kept": 7, "deepest": 1e-16, "worst_kept_tau": 0.004,
                                           "dropped": {"offset": 3.16e-17, "by": "half the step",
                                                       "change_tau": 0.045}}}
                           for edge in ("rise", "fall")} for loop in ("master", "slave")},
        "centre_constraints": [{"kind": "setup", "edge": "rise", "value": 98.3e-12}],
        "constraint_convergence": [{"kind": "setup", "edge": "rise", "half_value_ps": 98.31, "change_ps": 0.01,
                                    "holds": True}],
        "constraint_rungs": [{"kind": "setup", "edge": "rise", "against": "finer", "tight_value_ps": 98.9,
                              "change_ps": 0.6, "holds": False}],
        "convergence": [step("rise", 11600.0), step("fall", 11890.0)],
        "spacing_convergence": [dict(step(edge, 11600.0), tau_change=0.0003, tw_change=0.005)
                                for edge in ("rise", "fall")],
        "time_base": {edge: {"edge_points": 160, "clock": {"spacing_ps": 5.208, "points": 643},
                             "data": {"spacing_ps": 5.208, "points": 680}} for edge in ("rise", "fall")},
        "runs": {edge: {"first_stage_runs": 12, "balance_runs": 21} for edge in ("rise", "fall")},
        "pair_spacing": [{"edge": "fall", "clock_slew_ns": 1.5, "data_slew_ns": 0.01, "clock_spacing_ps": 15.62,
                          "data_spacing_ps": 0.1041, "tau_change": 0.00017, "tw_change": 0.0006, "holds": True},
                         {"edge": "rise", "clock_slew_ns": 0.01, "data_slew_ns": 1.5, "holds": False,
                          "reason": "data rise at CLK 0.01 ns, D 1.5 ns: the run at the spacing failed: FitError"}],
        "slave_convergence": [dict(step(edge, 13030.0), max_step_ps=319.8, tw_change=None) for edge in ("rise", "fall")],
        "sides": {edge: {"t_nom_ps": 1719.0, "tau_loop_error": 0.0272, "new_tw_ps": 10.3, "old_tw_ps": 7.9, "tie": tie,
                         "clock_to_q_tau_ps": slope, "q_excursion_v": excursion}
                  for edge, slope, excursion in (("rise", 11010.0, 0.44), ("fall", 11305.0, 0.02))},
        "slave_sides": {edge: {"tau_ps": 13030.0, "tau_loop_error": 0.0194} for edge in ("rise", "fall")},
        "tolerance_proofs": {"master": {edge: proof("finer") for edge in ("rise", "fall")},
                             "slave": {edge: proof("fine") for edge in ("rise", "fall")}},
        "floors": {edge: floors("s") for edge in ("rise", "fall")},
        "slave_floors": {edge: floors("V") for edge in ("rise", "fall")},
        "ladder": {"master": [{"step_fraction": 0.025, "tolerance": "default", "outcome": "data fall: FitError"},
                              {"step_fraction": 0.025, "tolerance": "fine", "outcome": "proven"}],
                   "slave": [{"step_fraction": 0.025, "tolerance": "default", "outcome": "proven"}]},
        "first_point_rule": first,
        "cost": [{"job": "master loop, data rise, step τ_loop·0.025, default tolerance", "runs": 90, "seconds": 140.0},
                 {"job": "slave loop, data rise, step τ_loop·0.025, default tolerance", "runs": 60, "seconds": 40.0}],
    }


def test_the_report_names_settings_proofs_floors_and_cost():
    text = reference.table("nokit_cell", [record()], {"ss_n40C_1v10": "CharacteriseError: no setting serves"},
                           "pamet reference nokit_cell", "Reference runs")
    assert "| tt_025C_1v10 | rise | fine | τ_loop/40 |" in text
    assert ("| tt_025C_1v10 | master | fall | 0.040% | 0.200% | 0.030% | 0.500% | finer | 0.090% | 0.400% | 0.0060 | "
            "+0.1 ps |") in text
    assert ("| tt_025C_1v10 | slave | fall | 0.040% | not run | no input edge | no input edge | fine | 0.090% | "
            "0.400% | 0.0060 | +1e-13 V |") in text
    assert "| tt_025C_1v10 | rise | voltage | 160 | 5.208 | 643 | 5.208 | 680 | 12 | 21 |" in text
    assert "| tt_025C_1v10 | 1500 | 10 | fall | 15.62, 0.1041 | 0.017% | 0.060% | yes |" in text
    assert "| tt_025C_1v10 | 10 | 1500 | rise | data rise at CLK 0.01 ns, D 1.5 ns: the run at the spacing failed: " in text
    assert "| tt_025C_1v10 | master | rise | 3.2e-13 to 1e-15 s | 3.2e-16 s | 1e-13 to 1e-16 s | below the sweep |" in text
    assert "| tt_025C_1v10 | master | default | τ_loop/40 | no time base | voltage | data fall: FitError |" in text
    assert "| tt_025C_1v10 | slave | default | τ_loop/40 | no input edge | held inputs | proven |" in text
    assert ("| tt_025C_1v10 | master | fine | 1e-05 | 1e-09 | 1e-15 | 1e-14 | τ_loop/40 | 160 | voltage |") in text
    assert "Loops whose step settled at τ_loop/80 or less, with where the run started: none." in text
    assert "| tt_025C_1v10 | master | rise | new | 9 | 1e-15 s | 0.0120 | clean against every proof |" in text
    assert ("| tt_025C_1v10 | slave | fall | old | 7 | 1e-16 V | 0.0040 | half the step: 0.045·τ off at "
            "3.2e-17 V |") in text
    assert ("| tt_025C_1v10 | setup | rise | 98.3000 | 98.3100 | 0.010 | finer | 98.9000 | 0.600 | no |") in text
    assert "| tt_025C_1v10 | 90 | 140 | 1.56 | 60 | 40 | 150 | 180 |" in text
    assert "### ss_n40C_1v10\n\n- CharacteriseError: no setting serves" in text
    assert "1 of 2 corners were measured" in text
    assert "| tt_025C_1v10 | rise | 11600 | 11890 |" in text


def test_an_unchanged_first_point_rule_is_not_listed():
    same = {edge: {"tau_ps": tau, "tw_ps": 18.2, "new_tw_ps": 9.1, "old_tw_ps": 9.1, "offset_delta_ps": 1.0,
                   "new_from_s": 1e-12, "old_from_s": 1e-12} for edge, tau in (("rise", 11600.0), ("fall", 11890.0))}
    text = reference.table("nokit_cell", [record(before=same)], {}, "pamet reference nokit_cell", "Reference runs")
    assert "| none | | | | | | | |" in text


def test_a_record_without_its_proofs_fails():
    broken = record()
    del broken["tolerance_proofs"]
    with pytest.raises(KeyError):
        reference.table("nokit_cell", [broken], {}, "pamet reference nokit_cell", "Reference runs")


def test_settings_take_each_measured_corner_and_keep_the_others():
    existing = {"tt_025C_1v80": {"master": "fine", "slave": "fine"}, "tt_025C_1v10": {"master": "finer", "slave": "finer"}}
    text = reference.settings_text(existing, [record(master="fine", slave="default")], "pamet reference nokit_cell")
    table = tomllib.loads(text)
    assert table == {"tt_025C_1v80": {"master": "fine", "slave": "fine"}, "tt_025C_1v10": {"master": "fine"}}
    assert "Generated by `pamet reference nokit_cell`" in text


@pytest.mark.parametrize("change", [
    lambda record: record.update(step_proof=False),
    lambda record: record["tolerance_proofs"]["slave"]["fall"].update(holds=False),
    lambda record: record["tolerance_proofs"]["master"].update(rise=None),
])
def test_settings_take_no_corner_whose_proofs_are_missing_or_failed(change):
    unproven = record(master="finer")
    change(unproven)
    existing = {"tt_025C_1v10": {"master": "fine", "slave": "fine"}}
    table = tomllib.loads(reference.settings_text(existing, [unproven], "pamet reference nokit_cell"))
    assert table == existing


def test_a_failed_corner_is_listed_setting_by_setting_with_plain_numbers():
    reason = ("CharacteriseError: nokit_cell at ss_n40C_1v10: no setting of the ladder serves: master loop: default at "
              "τ_loop·0.025: data rise: FitError: only 3 clean points from np.float64(9.999999999999965e-12) s down "
              "/ fine at τ_loop·0.025: data fall: Unresolved: np.float64(7.6e-09) gave old on the new side; slave loop: "
              "default at τ_loop·0.025: data rise: Unresolved: bracket end 0.05 V gave old, not new")
    parts = [reference._plain(part) for part in reference._settings_of(reason)]
    assert parts == ["master loop, default at τ_loop·0.025: data rise: FitError: only 3 clean points from 1e-11 s down",
                     "master loop, fine at τ_loop·0.025: data fall: Unresolved: 7.6e-09 gave old on the new side",
                     "slave loop, default at τ_loop·0.025: data rise: Unresolved: bracket end 0.05 V gave old, not new"]


def test_a_reason_from_elsewhere_is_kept_whole():
    assert reference._settings_of("no record: the reference was not run\n") == ["no record: the reference was not run"]


def test_a_setting_that_took_a_proofs_runs_is_named_for_its_first_stage():
    taken = record()
    taken["runs"] = {edge: {"first_stage_runs": 0, "balance_runs": 13} for edge in ("rise", "fall")}
    text = reference.table("nokit_cell", [taken, record("tt_025C_1v20")], {}, "pamet reference nokit_cell", "R")
    assert "At tt_025C_1v10 the settled setting took a proof's runs as its own" in text
    assert "tt_025C_1v20 the settled" not in text and ", tt_025C_1v20" not in text


def test_settings_keep_a_settled_step_points_and_drive_and_leave_defaults_out():
    settled = record(master="finer", slave="fine")
    settled["ladder"]["master"][-1].update(step_fraction=0.0125, edge_points=640, drive="norton", tolerance="finer")
    settled["ladder"]["slave"][-1].update(step_fraction=0.00625, tolerance="fine")
    table = tomllib.loads(reference.settings_text({}, [settled], "pamet reference nokit_cell"))
    assert table == {"tt_025C_1v10": {"master": "finer", "master_step": 80, "master_points": 640,
                                      "master_drive": "norton", "slave": "fine", "slave_step": 160}}
    from pamet import characterise
    starts = characterise.starting_rungs("tt_025C_1v10", table)
    assert starts["edge"] == characterise.Start(2, 1 / 80, 640, "norton")
    assert starts["slave"] == characterise.Start(1, 1 / 160)


def test_a_loop_that_settled_at_the_defaults_leaves_its_corner_out_of_the_settings():
    plain = record(master="default", slave="default")
    plain["ladder"]["master"][-1].update(tolerance="default")
    assert "[tt_025C_1v10]" not in reference.settings_text({}, [plain], "pamet reference nokit_cell")


def test_a_failed_corners_runs_count_in_the_cost_and_an_unrecorded_one_says_so():
    spent = {"ss_n40C_1v10": [{"job": "master loop, data rise", "runs": 120, "seconds": 300.5},
                              {"job": "slave loop, data fall", "runs": 30, "seconds": 9.5}]}
    missing = {"ss_n40C_1v10": "CharacteriseError: no setting serves", "ss_n40C_1v20": "no record"}
    text = reference.table("nokit_cell", [record()], missing, "pamet reference nokit_cell", "Reference runs", spent)
    measured_runs, measured_seconds = reference._cost(record())
    assert "| ss_n40C_1v10 (not measured) | | | | | | 150 | 310 |" in text
    assert "| ss_n40C_1v20 (not measured) | | | | | | not recorded | not recorded |" in text
    assert f"| all, at least | | | | | | {measured_runs + 150} | {measured_seconds + 310:.0f} |" in text
    assert "The runs of ss_n40C_1v20 were not recorded, so the total leaves them out." in text
    recorded = reference.table("nokit_cell", [record()], {"ss_n40C_1v10": "no setting serves"}, "pamet reference",
                               "Reference runs", spent)
    assert f"| all | | | | | | {measured_runs + 150} | {measured_seconds + 310:.0f} |" in recorded


@pytest.mark.parametrize("proof,words", [
    ("not run: the reference at the nominal slews", "at the nominal slews alone; the slew pairs off the diagonal"),
    ("run", "at the nominal slews and at both slew pairs off the diagonal"),
])
def test_the_report_says_where_the_spacing_was_proven(proof, words):
    measured = record() | {"pair_spacing_proof": proof}
    assert words in reference.table("nokit_cell", [measured], {}, "pamet reference nokit_cell", "Reference runs")


def test_the_clock_to_q_slope_just_past_and_just_inside_its_bound():
    # τ is 11600 ps with rising data and 11890 ps with falling data
    text = reference.table("nokit_cell", [record()], {}, "pamet reference nokit_cell", "Reference runs")
    assert "| tt_025C_1v10 | rise | 11010 | 11600 | -5.1%, past 5% | 0.44 |" in text
    assert "| tt_025C_1v10 | fall | 11305 | 11890 | -4.9% | 0.02 |" in text
