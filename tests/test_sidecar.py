import json
import re

import pytest

from pamet import sidecar
from pamet.characterise import sidecar_time_base
from pamet.stimulus import UNIT, TimeBase, Window

PS = 1e-12


def side(tau, tw, points, residual, shallow=3.16228, deep=1e-6):
    return {
        "tau_ps": tau,
        "tw_ps": tw,
        "points": points,
        "residual_ps": residual,
        "shallow_ps": shallow,
        "deep_ps": deep,
    }


def fit_side(tau, tw, points, residual, floor=None):
    return dict(side(tau, tw, points, residual), floor_ps=floor)


def proof(tw_change=0.0012):
    return {"step": {"half_step_ps": 0.25, "tau_change": 0.00031, "tw_change": tw_change},
            "spacing": {"half_clock_spacing_ps": 2.60417, "half_data_spacing_ps": 2.60417, "tau_change": 0.00022,
                        "tw_change": tw_change},
            "tolerance": {"against": "fine", "tau_change": 0.0004, "tw_change": tw_change, "t_res_change_tau": 0.002}}


# windows of a 0.5 ns slew at 160 points an edge, in time units from the closing edge
CLOCK = Window(6004736, -480383965, 3362687704)
DATA = Window(6004736, -532457586, 3551958983)


def window_ps(window):
    return {"spacing_ps": window.spacing * UNIT / PS, "start_ps": window.start * UNIT / PS,
            "end_ps": window.end * UNIT / PS}


def time_base(clock=CLOCK, data=DATA, skews=(-164.16666625, 45.16666625), lead=None):
    return {"clock": window_ps(clock), "data": window_ps(data), "skews_ps": list(skews), "lead_ps": lead,
            "closing_ps": 3510.0}


TOLERANCE = {"tolerance": "default", "reltol": 1e-4, "vntol_v": 1e-6, "abstol_a": 1e-12, "chgtol_c": 1e-14}


def sample():
    return {
        "schema": sidecar.SCHEMA,
        "version": sidecar.VERSION,
        "generator": "pamet characterise --corner tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1",
        "cell": "sky130_fd_sc_hd__dfxtp_1",
        "corner": "tt_025C_1v80",
        "loop": "master",
        "closing_edge": "CLK rise",
        "settings": {
            **TOLERANCE,
            "drive": "voltage",
            "drive_resistance_ohm": 0.0,
            "edge_points": 160,
            "max_step_ps": 0.5975,
            "window_ps": 400.0,
            "tau_loop_ps": 23.9,
            "tau_r_ps": 20.9,
            "decision_fraction": 0.8,
            "clock_slew_ps": 500.0,
            "data_slew_ps": 500.0,
            "load_ff": 0.5,
        },
        "edges": {
            "rise": {
                "s0_ps": -41.25,
                "t_nom_ps": 312.4,
                "tau_ps": (23.1 + 22.4) / 2,
                "tau_difference_ps": 23.1 - 22.4,
                "tau_loop_error": -0.04812,
                "tw_ps": 0.0031 + 0.0027,
                "tw_reference": "t_nom",
                "offset_ps": 106.4,
                "offset_delta_ps": 3.16228,
                "tie": "t_nom + 5 tau",
                "source": "measured",
                "new": fit_side(23.1, 0.0031, 14, 0.42),
                "old": fit_side(22.4, 0.0027, 12, 0.38, 3.16228e-7),
                "clock_to_q": side(22.9, 0.0030, 14, 0.51),
                "q_excursion_v": 0.012,
                "q_excursion_delta_ps": 3.16228e-7,
                "unresolved": [{"skew_ps": -41.2500001}],
                "time_base": time_base(),
                "proof": proof(),
            },
            "fall": {
                "s0_ps": -58.6,
                "t_nom_ps": 298.9,
                "tau_ps": (24.5 + 25.2) / 2,
                "tau_difference_ps": 24.5 - 25.2,
                "tau_loop_error": 0.03975,
                "tw_ps": 0.0044 + 0.0049,
                "tw_reference": "t_nom",
                "offset_ps": 0.78,
                "offset_delta_ps": 1.0,
                "tie": "deepest clean run",
                "source": "predicted",
                "new": fit_side(24.5, 0.0044, 0, 0.0),
                "old": fit_side(25.2, 0.0049, 0, 0.0),
                "clock_to_q": side(21.3, 0.0052, 0, 0.0),
                "q_excursion_v": 0.4,
                "q_excursion_delta_ps": 1e-6,
                "unresolved": [],
                "time_base": time_base(skews=(-180.5, 62.0), lead=1412.5),
                "proof": {"step": None, "spacing": None, "tolerance": None},
            },
        },
        "left_out": {},
        "slave": {
            "loop": "slave",
            "closing_edge": "CLK fall",
            "tau_loop_ps": 22.8,
            "tau_r_ps": 21.7,
            "trip_v": 0.7983,
            "complement_v": 0.7784,
            **TOLERANCE,
            "max_step_ps": 0.57,
            "window_ps": 1368.0,
            "edges": {
                "rise": slave_edge(-1.59e-4, 22.9, 23.3),
                "fall": slave_edge(1.59e-4, 23.8, 23.4),
            },
            "left_out": {},
        },
    }


def slave_edge(balance, new_tau, old_tau):
    return {
        "balance_v": balance,
        "tau_ps": (new_tau + old_tau) / 2,
        "tau_difference_ps": new_tau - old_tau,
        "tau_loop_error": (new_tau + old_tau) / 2 / 22.8 - 1,
        "source": "measured",
        "new": {"tau_ps": new_tau, "points": 7, "residual_ps": 0.3, "shallow_v": 1e-4, "deep_v": 1e-10,
                "floor_v": None},
        "old": {"tau_ps": old_tau, "points": 6, "residual_ps": 0.4, "shallow_v": 1e-4, "deep_v": 1e-9,
                "floor_v": 1e-10},
        "unresolved": [],
        "proof": {"step": None, "spacing": None, "tolerance": None},
    }


def one_edge_left_out(edge="fall"):
    data = sample()
    record = data["edges"].pop(edge)
    data["left_out"][edge] = {"tau_ps": record["tau_ps"], "tau_loop_error": 0.1244,
                              "reason": "tau is +12.44% from tau_loop, past 5%"}
    return data


def write_raw(path, data):
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def target(tmp_path):
    return sidecar.path_for(tmp_path, "sky130_fd_sc_hd__dfxtp_1")


def test_round_trip(target):
    sidecar.write(target, sample())
    assert target.name == "sky130_fd_sc_hd__dfxtp_1.metastability.json"
    assert sidecar.read(target) == sample()


def test_written_sorted_and_indented(target):
    sidecar.write(target, sample())
    text = target.read_text()
    assert text == json.dumps(sample(), sort_keys=True, indent=2) + "\n"


def test_nanosecond_key_is_rejected(target):
    data = sample()
    data["edges"]["rise"]["tau_ns"] = data["edges"]["rise"].pop("tau_ps") / 1000
    with pytest.raises(sidecar.SidecarError, match="picoseconds"):
        sidecar.read(write_raw(target, data))


def test_edges_up_down_are_rejected(target):
    data = sample()
    data["edges"] = {"up": data["edges"]["rise"], "down": data["edges"]["fall"]}
    with pytest.raises(sidecar.SidecarError, match="'up' is not a data edge"):
        sidecar.read(write_raw(target, data))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_an_edge_left_out_with_its_reason_is_read(target, edge):
    sidecar.write(target, one_edge_left_out(edge))
    data = sidecar.read(target)
    assert list(data["edges"]) == [{"rise": "fall", "fall": "rise"}[edge]]
    assert list(data["left_out"]) == [edge]


def test_an_edge_neither_written_nor_left_out_is_rejected(target):
    data = sample()
    del data["edges"]["fall"]
    with pytest.raises(sidecar.SidecarError, match="written or left out"):
        sidecar.read(write_raw(target, data))


def test_an_edge_both_written_and_left_out_is_rejected(target):
    data = one_edge_left_out()
    data["edges"]["fall"] = sample()["edges"]["fall"]
    with pytest.raises(sidecar.SidecarError, match="both written and left out"):
        sidecar.read(write_raw(target, data))


@pytest.mark.parametrize("error,accepted", [(0.05, True), (-0.05, True), (0.0501, False), (-0.0501, False)])
def test_a_written_edge_must_lie_within_five_percent_of_tau_loop(target, error, accepted):
    data = sample()
    data["edges"]["rise"]["tau_loop_error"] = error
    write_raw(target, data)
    if accepted:
        assert sidecar.read(target)["edges"]["rise"]["tau_loop_error"] == error
    else:
        with pytest.raises(sidecar.SidecarError, match="must be left out"):
            sidecar.read(target)


@pytest.mark.parametrize("error,accepted", [(0.0501, True), (-0.0501, True), (0.05, False), (-0.05, False)])
def test_a_left_out_edge_must_lie_past_five_percent_of_tau_loop(target, error, accepted):
    data = one_edge_left_out()
    data["left_out"]["fall"]["tau_loop_error"] = error
    write_raw(target, data)
    if accepted:
        assert sidecar.read(target)["left_out"]["fall"]["tau_loop_error"] == error
    else:
        with pytest.raises(sidecar.SidecarError, match="must be written"):
            sidecar.read(target)


def test_a_left_out_edge_without_its_reason_is_rejected(target):
    data = one_edge_left_out()
    del data["left_out"]["fall"]["reason"]
    with pytest.raises(sidecar.SidecarError, match="required field reason"):
        sidecar.read(write_raw(target, data))


@pytest.mark.parametrize("fraction,accepted", [(0.999, True), (1.0, False), (1.5, False), (0.0, False)])
def test_decision_fraction_must_lie_inside_the_supply(target, fraction, accepted):
    data = sample()
    data["settings"]["decision_fraction"] = fraction
    write_raw(target, data)
    if accepted:
        assert sidecar.read(target)["settings"]["decision_fraction"] == fraction
    else:
        with pytest.raises(sidecar.SidecarError, match="between 0 and 1"):
            sidecar.read(target)


@pytest.mark.parametrize("version", [sidecar.VERSION - 1, sidecar.VERSION + 1])
def test_other_versions_are_rejected(target, version):
    data = sample()
    data["version"] = version
    with pytest.raises(sidecar.SidecarError, match=f"version {version}"):
        sidecar.read(write_raw(target, data))


def test_other_schema_is_rejected(target):
    data = sample()
    data["schema"] = "nokit-metastability"
    with pytest.raises(sidecar.SidecarError, match="schema"):
        sidecar.read(write_raw(target, data))


def test_garbled_json_is_rejected(target):
    sidecar.write(target, sample())
    target.write_text(target.read_text()[:-40] + "}}")
    with pytest.raises(sidecar.SidecarError, match="not JSON"):
        sidecar.read(target)


def test_missing_field_is_rejected(target):
    data = sample()
    del data["edges"]["fall"]["old"]["residual_ps"]
    with pytest.raises(sidecar.SidecarError, match=r"edges\.fall\.old: required field residual_ps"):
        sidecar.read(write_raw(target, data))


def test_unknown_key_is_rejected(target):
    data = sample()
    data["settings"]["solver"] = "gear"
    with pytest.raises(sidecar.SidecarError, match="unknown key 'solver'"):
        sidecar.read(write_raw(target, data))


@pytest.mark.parametrize("where, value, message", [
    (("edges", "rise", "tau_ps"), -1.0, "negative"),
    (("edges", "fall", "new", "tw_ps"), -0.001, "negative"),
    (("edges", "rise", "s0_ps"), "12", "number"),
    (("edges", "rise", "t_nom_ps"), float("inf"), "finite"),
    (("settings", "window_ps"), float("nan"), "finite"),
    (("edges", "rise", "source"), "guessed", "measured, predicted"),
    (("edges", "rise", "tw_reference"), "clock", "t_nom, closing_edge"),
    (("edges", "rise", "old", "points"), 12.5, "whole number"),
    (("edges", "rise", "tau_difference_ps"), 22.4 - 23.1, "its sides give"),
    (("edges", "rise", "clock_to_q", "tau_ps"), "fast", "number"),
    (("edges", "rise", "q_excursion_v"), -0.01, "negative"),
    (("edges", "rise", "new", "deep_ps"), 0.0, "positive"),
    (("edges", "rise", "new", "shallow_ps"), 1e-7, "shallow end"),
])
def test_bad_value_is_rejected(target, where, value, message):
    data = sample()
    record = data
    for key in where[:-1]:
        record = record[key]
    record[where[-1]] = value
    target.write_text(json.dumps(data))
    with pytest.raises(sidecar.SidecarError, match=message):
        sidecar.read(target)


def test_write_refuses_bad_data(target):
    data = sample()
    data["edges"]["rise"]["new"]["tau_ps"] = float("nan")
    with pytest.raises(sidecar.SidecarError):
        sidecar.write(target, data)
    assert list(target.parent.iterdir()) == []


def test_failed_write_keeps_the_old_file(target):
    sidecar.write(target, sample())
    before = target.read_text()
    data = sample()
    data["edges"]["fall"]["source"] = "guessed"
    with pytest.raises(sidecar.SidecarError):
        sidecar.write(target, data)
    assert target.read_text() == before
    assert [p.name for p in target.parent.iterdir()] == [target.name]


def test_missing_file_is_rejected(target):
    with pytest.raises(sidecar.SidecarError):
        sidecar.read(target)


@pytest.mark.parametrize("key,value", [("tau_ps", 23.1), ("tw_ps", 0.0031)])
def test_edge_figure_that_disagrees_with_its_sides_is_refused(target, key, value):
    data = sample()
    data["edges"]["rise"][key] = value
    target.write_text(json.dumps(data))
    with pytest.raises(sidecar.SidecarError, match="its sides give"):
        sidecar.read(target)


def test_a_sidecar_without_its_slave_is_rejected(target):
    data = sample()
    del data["slave"]
    target.write_text(json.dumps(data))
    with pytest.raises(sidecar.SidecarError, match="required field slave is missing"):
        sidecar.read(target)


@pytest.mark.parametrize("change, message", [
    (lambda slave: slave.update(tau_loop_ps="22.8"), "tau_loop_ps must be a number"),
    (lambda slave: slave.update(trip_v=0.0), "trip_v must be positive"),
    (lambda slave: slave.update(high_phase_ps=59.75), "unknown key 'high_phase_ps'"),
    (lambda slave: slave["edges"]["rise"].update(balance_v=None), "balance_v must be a number"),
    (lambda slave: slave["edges"]["rise"]["new"].pop("points"), "required field points is missing"),
    (lambda slave: slave["edges"]["rise"].update(tau_ps=46.2), "its sides give"),
    (lambda slave: slave["edges"].pop("fall"), "edges must be rise and fall"),
    (lambda slave: slave.update(closing_edge="fall"), "closing_edge must be a pin"),
    (lambda slave: slave["edges"]["fall"]["old"].update(deep_v=1e-3), "shallow end lies below"),
])
def test_a_garbled_slave_entry_is_rejected(target, change, message):
    data = sample()
    change(data["slave"])
    target.write_text(json.dumps(data))
    with pytest.raises(sidecar.SidecarError, match=message):
        sidecar.read(target)


@pytest.mark.parametrize("error, accepted", [(0.0499, True), (0.0501, False), (-0.0501, False)])
def test_a_written_slave_edge_must_lie_within_five_percent_of_its_tau_loop(target, error, accepted):
    data = sample()
    data["slave"]["edges"]["fall"]["tau_loop_error"] = error
    target.write_text(json.dumps(data))
    if accepted:
        sidecar.read(target)
    else:
        with pytest.raises(sidecar.SidecarError, match="sidecar.slave.edges.fall"):
            sidecar.read(target)


def test_a_slave_edge_left_out_with_its_reason_is_read(target):
    data = sample()
    del data["slave"]["edges"]["rise"]
    data["slave"]["left_out"]["rise"] = {"tau_ps": 24.6, "tau_loop_error": 0.0789,
                                         "reason": "tau is +7.89% from the slave's tau_loop, past 5%"}
    target.write_text(json.dumps(data))
    assert sidecar.read(target)["slave"]["left_out"]["rise"]["tau_loop_error"] == 0.0789


@pytest.mark.parametrize("change, message", [
    (lambda data: data["settings"].pop("abstol_a"), "required field abstol_a is missing"),
    (lambda data: data["settings"].update(vntol_v=0.0), "vntol_v must be positive"),
    (lambda data: data["settings"].update(tolerance=""), "tolerance must be a non-empty string"),
    (lambda data: data["slave"].update(chgtol_c="1e-14"), "chgtol_c must be a number"),
    (lambda data: data["edges"]["rise"].update(tie="first fit point"), "tie must be one of"),
    (lambda data: data["edges"]["rise"]["old"].update(floor_ps=3.16228e-6), "floor lies at or above"),
    (lambda data: data["edges"]["rise"]["old"].update(floor_ps=1e-6), "floor lies at or above"),
    (lambda data: data["edges"]["rise"]["new"].pop("floor_ps"), "required field floor_ps is missing"),
    (lambda data: data["slave"]["edges"]["fall"]["old"].update(floor_v=1e-9), "floor lies at or above"),
    (lambda data: data["edges"]["rise"]["proof"]["tolerance"].pop("against"), "required field against is missing"),
    (lambda data: data["edges"]["rise"]["proof"]["step"].update(tau_change=-0.001), "must not be negative"),
    (lambda data: data["edges"]["rise"]["proof"].update(tolerance="fine"), "must be an object"),
    (lambda data: data["slave"]["edges"]["rise"].pop("proof"), "required field proof is missing"),
])
def test_a_garbled_setting_floor_tie_or_proof_is_rejected(target, change, message):
    refused(target, change, message)


def test_a_floor_just_below_the_deep_end_is_read(target):
    data = sample()
    data["edges"]["rise"]["old"]["floor_ps"] = 0.999e-6
    data["slave"]["edges"]["fall"]["old"]["floor_v"] = 0.999e-9
    target.write_text(json.dumps(data))
    assert sidecar.read(target)["edges"]["rise"]["old"]["floor_ps"] == 0.999e-6


@pytest.mark.parametrize("change, message", [
    (lambda data: data["settings"].update(tolerance="proof", reltol=1e-7, vntol_v=1e-10, abstol_a=1e-16),
     "is not a rung in use"),
    (lambda data: data["slave"].update(tolerance="nokit_rung"), "is not a rung in use"),
    (lambda data: data["edges"]["rise"]["proof"]["tolerance"].update(against="finer"), "not the rung above it"),
    (lambda data: data["edges"]["rise"]["proof"]["tolerance"].update(against="default"), "not the rung above it"),
])
def test_a_setting_off_the_ladder_or_a_proof_against_another_rung_is_rejected(target, change, message):
    refused(target, change, message)


def refused(target, change, message):
    """The sample with one change, which the reader must refuse with the message given."""
    data = sample()
    change(data)
    target.write_text(json.dumps(data))
    with pytest.raises(sidecar.SidecarError, match=message):
        sidecar.read(target)


@pytest.mark.parametrize("part, key, value, accepted", [
    ("tolerance", "tau_change", 0.00149, True), ("tolerance", "tau_change", 0.00151, False),
    ("tolerance", "tw_change", 0.0099, True), ("tolerance", "tw_change", 0.0101, False),
    ("step", "tau_change", 0.00151, False), ("step", "tw_change", 0.0101, False),
])
def test_a_written_edge_whose_proof_did_not_hold_is_rejected(target, part, key, value, accepted):
    data = sample()
    data["edges"]["rise"]["proof"][part][key] = value
    target.write_text(json.dumps(data))
    if accepted:
        sidecar.read(target)
    else:
        with pytest.raises(sidecar.SidecarError, match="proof moved"):
            sidecar.read(target)


# Time base, drive and spacing proof

def at(data, where):
    record = data
    for key in where:
        record = record[key]
    return record


@pytest.mark.parametrize("where", [
    ("settings", "drive"),
    ("settings", "drive_resistance_ohm"),
    ("settings", "edge_points"),
    ("edges", "rise", "time_base"),
    ("edges", "fall", "time_base"),
    ("edges", "rise", "time_base", "clock"),
    ("edges", "rise", "time_base", "data"),
    ("edges", "rise", "time_base", "skews_ps"),
    ("edges", "rise", "time_base", "lead_ps"),
    ("edges", "rise", "time_base", "closing_ps"),
    ("edges", "rise", "time_base", "clock", "spacing_ps"),
    ("edges", "rise", "time_base", "clock", "start_ps"),
    ("edges", "rise", "time_base", "clock", "end_ps"),
    ("edges", "fall", "time_base", "data", "spacing_ps"),
    ("edges", "fall", "time_base", "data", "start_ps"),
    ("edges", "fall", "time_base", "data", "end_ps"),
    ("edges", "rise", "proof", "spacing"),
    ("edges", "fall", "proof", "spacing"),
    ("edges", "rise", "proof", "spacing", "half_clock_spacing_ps"),
    ("slave", "edges", "rise", "proof", "spacing"),
], ids=".".join)
def test_a_missing_time_base_drive_or_spacing_field_is_rejected(target, where):
    data = sample()
    del at(data, where[:-1])[where[-1]]
    place = ".".join(("sidecar",) + where[:-1])
    with pytest.raises(sidecar.SidecarError, match=rf"{re.escape(place)}: required field {where[-1]} is missing"):
        sidecar.read(write_raw(target, data))


def units_ps(count):
    return count * UNIT / PS


@pytest.mark.parametrize("window, key, value, message", [
    ("clock", "spacing_ps", 0.0, "must be positive"),
    ("data", "spacing_ps", -units_ps(DATA.spacing), "must be positive"),
    ("clock", "spacing_ps", "5.2", "must be a number"),
    ("clock", "start_ps", None, "must be a number"),
    ("clock", "spacing_ps", units_ps(CLOCK.spacing) * 1.5, "not whole multiples of one another"),
    ("data", "spacing_ps", units_ps(DATA.spacing + 0.5), "not a whole number of time units"),
    ("data", "start_ps", units_ps(DATA.start - 0.5), "not a whole number of time units"),
    ("clock", "end_ps", units_ps(CLOCK.end + 0.5), "not a whole number of time units"),
    ("clock", "start_ps", units_ps(CLOCK.end), "is empty"),
    ("data", "end_ps", units_ps(DATA.start - DATA.spacing), "is empty"),
])
def test_a_garbled_window_is_rejected(target, window, key, value, message):
    refused(target, lambda data: data["edges"]["rise"]["time_base"][window].update({key: value}), message)


def test_a_window_a_whole_unit_wider_is_read(target):
    data = sample()
    data["edges"]["rise"]["time_base"]["data"]["end_ps"] = units_ps(DATA.end + 1)
    target.write_text(json.dumps(data))
    assert sidecar.read(target)["edges"]["rise"]["time_base"]["data"]["end_ps"] == units_ps(DATA.end + 1)


@pytest.mark.parametrize("clock, data, accepted", [
    (2, 6, True), (6, 2, True), (4, 4, True),
    (3, 2, False), (2, 3, False), (4, 6, False),
])
def test_clock_and_data_spacings_must_be_whole_multiples_of_one_another(target, clock, data, accepted):
    step = 3000000  # 2.6 ps
    written = sample()
    base = written["edges"]["rise"]["time_base"]
    base["clock"]["spacing_ps"] = units_ps(clock * step)
    base["data"]["spacing_ps"] = units_ps(data * step)
    target.write_text(json.dumps(written))
    if accepted:
        assert sidecar.read(target)["edges"]["rise"]["time_base"] == base
    else:
        with pytest.raises(sidecar.SidecarError, match="not whole multiples of one another"):
            sidecar.read(target)


def test_the_writers_time_base_is_read_back(target):
    base = TimeBase(160, Window(18009600, -1441151882, 10088063166), Window(120064, -33819032, 91465109),
                    (-2.1e-11, 2.1e-11), 1.25e-9)
    data = sample()
    data["edges"]["rise"]["time_base"] = sidecar_time_base(base, 3.51e-9)
    sidecar.write(target, data)
    assert sidecar.read(target) == data


@pytest.mark.parametrize("change, message", [
    (lambda settings: settings.update(drive="nokit"), "drive must be one of voltage, norton"),
    (lambda settings: settings.update(drive=""), "drive must be one of voltage, norton"),
    (lambda settings: settings.update(drive="norton"), "Norton drive needs a resistance, found 0.0"),
    (lambda settings: settings.update(drive="norton", drive_resistance_ohm=0), "Norton drive needs a resistance"),
    (lambda settings: settings.update(drive="norton", drive_resistance_ohm=-10.0), "must not be negative"),
    (lambda settings: settings.update(drive_resistance_ohm=10.0), "has no resistance"),
    (lambda settings: settings.update(drive_resistance_ohm=1e-3), "has no resistance"),
    (lambda settings: settings.update(drive_resistance_ohm=-10.0), "must not be negative"),
    (lambda settings: settings.update(drive_resistance_ohm="0"), "must be a number"),
])
def test_an_unknown_drive_or_a_resistance_that_does_not_suit_its_drive_is_rejected(target, change, message):
    refused(target, lambda data: change(data["settings"]), message)


@pytest.mark.parametrize("resistance", [0.0, 0])
def test_a_voltage_drive_without_resistance_is_read(target, resistance):
    data = sample()
    data["settings"]["drive_resistance_ohm"] = resistance
    target.write_text(json.dumps(data))
    assert sidecar.read(target)["settings"]["drive"] == "voltage"


@pytest.mark.parametrize("resistance", [10.0, 1e-3])
def test_a_norton_drive_with_a_resistance_is_read(target, resistance):
    data = sample()
    data["settings"].update(drive="norton", drive_resistance_ohm=resistance)
    target.write_text(json.dumps(data))
    assert sidecar.read(target)["settings"]["drive_resistance_ohm"] == resistance


@pytest.mark.parametrize("points", [0, -160, 160.5, True, "160"])
def test_edge_points_must_be_a_positive_whole_number(target, points):
    # a time base needs at least one point an edge, so 0 is as wrong as a negative count
    refused(target, lambda data: data["settings"].update(edge_points=points), "edge_points")


@pytest.mark.parametrize("key, value, accepted", [
    ("tau_change", 0.00149, True), ("tau_change", 0.00151, False),
    ("tw_change", 0.0099, True), ("tw_change", 0.0101, False),
])
def test_a_written_edge_whose_spacing_proof_did_not_hold_is_rejected(target, key, value, accepted):
    data = sample()
    data["edges"]["rise"]["proof"]["spacing"][key] = value
    target.write_text(json.dumps(data))
    if accepted:
        assert sidecar.read(target)["edges"]["rise"]["proof"]["spacing"][key] == value
    else:
        with pytest.raises(sidecar.SidecarError, match="its spacing proof moved"):
            sidecar.read(target)


@pytest.mark.parametrize("key, value, message", [
    ("half_clock_spacing_ps", 0.0, "must be positive"),
    ("half_data_spacing_ps", "2.6", "must be a number"),
    ("tau_change", -0.0001, "must not be negative"),
    ("tw_change", None, "must be a number"),
])
def test_a_garbled_spacing_proof_is_rejected(target, key, value, message):
    refused(target, lambda data: data["edges"]["rise"]["proof"]["spacing"].update({key: value}), message)
