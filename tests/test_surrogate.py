import math

import pytest

from pamet import surrogate
from pamet.surrogate import Point

PS = 1e-12

# made-up anchors, no three on one line in supply and temperature
CORNERS = [("ss_100C_1v40", 1.40, 100.0), ("tt_025C_1v80", 1.80, 25.0), ("ff_n40C_1v95", 1.95, -40.0),
           ("ff_125C_1v10", 1.10, 125.0), ("tt_025C_1v20", 1.20, 25.0)]


def k_of(vdd, temp, slopes=True):
    return 1.02 - (0.05 * (vdd - 1.8) - 0.01 * (temp - 25) / 100 if slopes else 0.0)


def tau_points(outlier=None, factor=1.0, slopes=True):
    found = []
    for name, vdd, temp in CORNERS:
        tau_loop = 71.3 * PS * math.exp(3 * (1.8 - vdd))
        value = k_of(vdd, temp, slopes) * tau_loop * (factor if name == outlier else 1.0)
        found.append(Point("tau:master:rise", name, vdd, temp, tau_loop, 0.5, 0.5, value))
    return found


def test_a_predicted_tau_against_a_hand_calculation():
    model = surrogate.fit_tau(tau_points(), slopes=True)
    # k = 1.02 - 0.05·(1.2 - 1.8) + 0.01·(25 - 25)/100 = 1.05, and τ_loop 4462 ps at tt_025C_1v20
    assert model.predict(1.2, 25.0, 4462 * PS) == pytest.approx(1.05 * 4462 * PS, rel=1e-6)
    assert (model.k0, model.kv, model.kt) == pytest.approx((1.02, -0.05, 0.01), abs=1e-9)


def test_cross_validation_of_exact_anchors_predicts_the_class():
    verdict = surrogate.cross_validate("tau:master:rise", tau_points(slopes=False))
    assert verdict.predicted and abs(verdict.worst_error) < 1e-9


@pytest.mark.parametrize("anchors,slopes", [(5, False), (6, True)])
def test_the_folds_and_the_written_fit_share_one_family(anchors, slopes):
    # six anchors leave five in every fold, the least that fits k's slopes; five anchors leave four
    assert surrogate.slopes_for(anchors) == slopes
    points = tau_points() + ([Point("tau:master:rise", "ss_100C_1v60", 1.6, 100.0, 164e-12, 0.5, 0.5,
                                    k_of(1.6, 100.0) * 164e-12)] if anchors == 6 else [])
    model = surrogate.fit_all(points)["tau:master:rise"]
    assert (model.kv != 0.0) == slopes


def test_with_four_corners_left_in_k_is_a_constant():
    # k's slopes are fitted from five corners up, so leaving one of five out fits the mean of the other four
    points = tau_points()
    model = surrogate.fit_tau(points[:4])
    assert (model.kv, model.kt) == (0.0, 0.0)
    assert model.k0 == pytest.approx(sum(p.value / p.tau_loop for p in points[:4]) / 4, rel=1e-9)


def test_one_outlier_corner_fails_the_class():
    # the outlier is predicted 10.7% low from the others, and it pulls the mean of every other fold it is in
    verdict = surrogate.cross_validate("tau:master:rise", tau_points("ff_125C_1v10", 1.12, slopes=False))
    assert not verdict.predicted and "past 5%" in verdict.reason
    own = next(error for corner, _, _, error in verdict.errors if corner == "ff_125C_1v10")
    assert own == pytest.approx(1 / 1.12 - 1, rel=1e-6)


@pytest.mark.parametrize("own,predicted", [(-0.0499, True), (-0.0501, False)])
def test_an_error_just_under_five_percent_passes_and_just_past_fails(own, predicted):
    # with the other four exact and k a constant, leaving the outlier out predicts it at 1/factor of its value
    factor = 1 / (1 + own)
    verdict = surrogate.cross_validate("tau:master:rise", tau_points("ff_125C_1v10", factor, slopes=False))
    errors = dict((corner, error) for corner, _, _, error in verdict.errors)
    assert errors["ff_125C_1v10"] == pytest.approx(own, rel=1e-6)
    assert max(abs(error) for corner, error in errors.items() if corner != "ff_125C_1v10") < 0.02
    assert verdict.predicted == predicted


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_size_in_either_order(order):
    errors = [("a", 0.5, 0.5, 0.031), ("b", 0.5, 0.5, -0.047), ("c", 0.5, 0.5, 0.046)][::order]
    assert surrogate.worst(errors)[0] == "b"


def test_fewer_than_four_anchor_corners_are_not_enough():
    verdict = surrogate.cross_validate("tau:master:rise", tau_points()[:3])
    assert not verdict.predicted and "four are needed" in verdict.reason


def window_points(pairs=True):
    found = []
    for name, vdd, temp in CORNERS:
        tau_loop = 71.3 * PS * math.exp(3 * (1.8 - vdd))
        slews = [(0.5, 0.5)] + ([(0.01, 0.01), (1.5, 1.5), (0.01, 1.5), (1.5, 0.01)] if pairs and name in
                                ("tt_025C_1v80", "ss_100C_1v40") else [])
        for clock, data in slews:
            value = math.exp(0.3 + 0.9 * math.log(tau_loop / PS) + 0.2 * math.log(clock) - 0.1 * math.log(data)) * PS
            found.append(Point("tw:rise", name, vdd, temp, tau_loop, clock, data, value))
    return found


def test_window_model_recovers_its_coefficients_and_is_predicted():
    model = surrogate.fit_window(window_points())
    assert model.slews and model.coefficients == pytest.approx((0.9, 0.2, -0.1), abs=1e-6)
    assert surrogate.cross_validate("tw:rise", window_points()).predicted


def test_window_without_slew_pairs_is_not_predicted_off_its_slews():
    model = surrogate.fit_window(window_points(pairs=False))
    assert not model.slews


def test_garbled_comparisons_fail():
    with pytest.raises(surrogate.SurrogateError):
        surrogate.relative_error(1.0, 0.0)
    with pytest.raises(surrogate.SurrogateError):
        surrogate.relative_error(float("nan"), 1.0)


TABLE = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5],
         "values_ps": [[11.0, 13.0, 17.0], [19.0, 23.0, 29.0], [31.0, 37.0, 41.0]]}


def by_hand(clock, data, i, j):
    u = (math.log(clock) - math.log(TABLE["index_1"][i])) / (math.log(TABLE["index_1"][i + 1]) - math.log(TABLE["index_1"][i]))
    v = (math.log(data) - math.log(TABLE["index_2"][j])) / (math.log(TABLE["index_2"][j + 1]) - math.log(TABLE["index_2"][j]))
    corners = TABLE["values_ps"]
    return math.exp((1 - u) * (1 - v) * math.log(corners[i][j]) + u * (1 - v) * math.log(corners[i + 1][j])
                    + (1 - u) * v * math.log(corners[i][j + 1]) + u * v * math.log(corners[i + 1][j + 1]))


@pytest.mark.parametrize("clock,data,i,j", [(0.1, 0.05, 0, 0), (1.2, 0.9, 1, 1), (0.02, 1.3, 0, 1), (1.4, 0.02, 1, 0)])
def test_tw_lookup_off_the_grid_in_both_axes_and_in_the_last_interval(clock, data, i, j):
    assert surrogate.lookup(TABLE, clock, data) == pytest.approx(by_hand(clock, data, i, j), rel=1e-12)


def test_tw_lookup_on_a_grid_point_and_outside():
    assert surrogate.lookup(TABLE, 0.5, 1.5) == pytest.approx(29.0, rel=1e-12)
    with pytest.raises(surrogate.SurrogateError):
        surrogate.lookup(TABLE, 1.6, 0.5)
    with pytest.raises(surrogate.SurrogateError):
        surrogate.lookup(TABLE, 0.5, 0.005)


def sidecar_data(index_1=(0.01, 0.5, 1.5)):
    return {"schema": surrogate.SCHEMA, "version": surrogate.VERSION, "generator": "test",
            "cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80",
            "tau_loop_ps": {"master": 71.38, "slave": 69.68},
            "tau": {"master": {"rise": {"tau_ps": 72.6, "source": "measured"},
                               "fall": {"tau_ps": 70.9, "source": "predicted"}},
                    "slave": {"rise": {"tau_ps": 70.4, "source": "predicted"}}},
            "tw": {"rise": dict(TABLE, index_1=list(index_1), source="predicted")},
            "left_out": {"tau:slave:fall": "test", "tw:fall": "test"}}


def test_a_surrogate_sidecar_on_its_corners_template_reads():
    surrogate.check_sidecar(sidecar_data())


def test_a_table_whose_index_differs_from_the_corners_template_is_refused():
    with pytest.raises(surrogate.SurrogateError, match="not by the template of tt_025C_1v80"):
        surrogate.check_sidecar(sidecar_data((0.01, 0.5, 1.0)))


@pytest.mark.parametrize("change", [
    lambda data: data["left_out"].pop("tw:fall"),
    lambda data: data["tau"]["slave"].update(fall={"tau_ps": 70.4, "source": "predicted"}),
    lambda data: data["tau"]["master"]["rise"].update(source="guessed"),
    lambda data: data["tw"]["rise"]["values_ps"][1].pop(),
    lambda data: data.pop("tau_loop_ps"),
])
def test_a_garbled_surrogate_sidecar_is_refused(change):
    data = sidecar_data()
    change(data)
    with pytest.raises(surrogate.SurrogateError):
        surrogate.check_sidecar(data)


def test_points_from_a_record_carry_each_loops_own_values_in_seconds():
    # an anchor record with unequal master and slave figures, as characterise writes it
    record = {"corner": "ss_100C_1v40", "loop": {"tau_loop": 543.6e-12, "trip": 0.61},
              "slave": {"tau_loop": 498.2e-12, "trip": 0.67},
              "timing": {"clock_slew_ns": 1.5, "data_slew_ns": 0.5},
              "convergence": [{"edge": "rise", "tau_ps": 551.3, "tw_ps": 21.7},
                              {"edge": "fall", "tau_ps": 547.9, "tw_ps": 12.4}],
              "slave_sides": {"rise": {"tau_ps": 503.1}, "fall": {"tau_ps": 505.6}},
              "slew_pairs": [{"edge": "rise", "clock_slew_ns": 0.01, "data_slew_ns": 5.0, "tw_ps": 33.2},
                             {"edge": "fall", "clock_slew_ns": 5.0, "data_slew_ns": 0.01, "failed": "FitError"}]}
    found = {(point.name, point.clock_slew_ns, point.data_slew_ns): point for point in surrogate.points([record])}
    assert len(found) == 7
    assert found[("tau:master:rise", 1.5, 0.5)].value == pytest.approx(551.3e-12)
    assert found[("tw:fall", 1.5, 0.5)].value == pytest.approx(12.4e-12)
    assert found[("tau:slave:rise", 1.5, 0.5)].value == pytest.approx(503.1e-12)
    assert found[("tau:slave:fall", 1.5, 0.5)].value == pytest.approx(505.6e-12)
    assert found[("tau:slave:fall", 1.5, 0.5)].tau_loop == pytest.approx(498.2e-12)
    assert found[("tau:master:fall", 1.5, 0.5)].tau_loop == pytest.approx(543.6e-12)
    assert found[("tw:rise", 0.01, 5.0)].value == pytest.approx(33.2e-12)
    assert (found[("tau:slave:rise", 1.5, 0.5)].vdd, found[("tau:slave:rise", 1.5, 0.5)].temp) == (1.4, 100.0)
    # each loop's own trip voltage over the 1.40 V supply, and the corner's process
    assert found[("tau:master:rise", 1.5, 0.5)].trip_ratio == pytest.approx(0.61 / 1.4)
    assert found[("tau:slave:fall", 1.5, 0.5)].trip_ratio == pytest.approx(0.67 / 1.4)
    assert found[("tw:rise", 0.01, 5.0)].process == "ss"


# The anchor set

PLAN_ANCHORS = ["ss_n40C_1v10", "tt_025C_1v10", "ff_125C_1v20", "ss_100C_1v40", "tt_025C_1v80", "ff_n40C_1v95"]


def test_the_plans_anchors_and_the_ci_anchors_keep_every_fold_off_one_line():
    surrogate.check_anchors(PLAN_ANCHORS)
    surrogate.check_anchors(["ff_n40C_1v95", "tt_100C_1v80", "ss_n40C_1v76", "ff_125C_1v20"])


def test_three_anchors_at_one_supply_are_refused_by_name():
    # ss_n40C_1v10, tt_025C_1v10 and ff_125C_1v10 all sit at 1.10 V
    names = ["ss_n40C_1v10", "tt_025C_1v10", "ff_125C_1v10", "tt_025C_1v80", "ff_n40C_1v95"]
    with pytest.raises(surrogate.SurrogateError, match="ss_n40C_1v10, tt_025C_1v10 and ff_125C_1v10 lie on one line"):
        surrogate.check_anchors(names)


def test_a_corner_on_a_slanted_line_is_at_no_distance_from_it():
    spans = surrogate.corner_spans()
    first, second = (1.10, -40.0), (1.95, 125.0)
    middle = (1.525, 42.5)
    assert surrogate.line_distance(first, second, middle, spans) == pytest.approx(0.0, abs=1e-12)
    off = (1.525 + 2e-9 * spans[0], 42.5)
    assert surrogate.line_distance(first, second, off, spans) > surrogate.LINE_LIMIT


def test_line_distance_against_a_hand_calculation():
    # scaled by the table's span (0.85 V, 165 °C) these are (0, 0), (1, 0) and (0, 1): a right triangle whose least
    # height is the one onto the hypotenuse, 1/√2
    spans = surrogate.corner_spans()
    assert spans == pytest.approx((0.85, 165.0))
    assert surrogate.line_distance((1.10, -40.0), (1.95, -40.0), (1.10, 125.0), spans) == pytest.approx(
        1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("offset,refused", [(0.5e-9, True), (2e-9, False)])
def test_a_corner_just_inside_and_just_past_the_line_limit(monkeypatch, offset, refused):
    from pamet.corners import Corner

    spans = surrogate.corner_spans()
    made_up = {"a": (1.10, -40.0), "b": (1.95, 125.0), "c": (1.525 + offset * spans[0] * math.sqrt(2), 42.5),
               "d": (1.10, 125.0), "e": (1.40, -40.0)}
    monkeypatch.setattr(surrogate, "corner_named",
                        lambda name: Corner(name, "tt", *made_up[name], "made up", "tt_025C_1v80"))
    if refused:
        with pytest.raises(surrogate.SurrogateError, match="leaving [de] out, a, b and c lie on one line"):
            surrogate.check_anchors(list(made_up))
    else:
        surrogate.check_anchors(list(made_up))


@pytest.mark.parametrize("names,message", [
    (["tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v40"], "three are needed"),
    (["tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v40", "tt_025C_1v80"], "twice"),
])
def test_too_few_or_repeated_anchors_are_refused(names, message):
    with pytest.raises(surrogate.SurrogateError, match=message):
        surrogate.check_anchors(names)


def test_an_anchor_of_no_corner_is_refused():
    with pytest.raises(Exception, match="nokit"):
        surrogate.check_anchors(["tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v40", "nokit_025C_1v80"])


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_line_distance_names_its_three_corners(order):
    distance, trio = surrogate.least_line_distance(PLAN_ANCHORS[::order])
    trio = tuple(sorted(trio, key=PLAN_ANCHORS.index))
    assert trio == ("ff_125C_1v20", "ss_100C_1v40", "tt_025C_1v80")
    assert distance == pytest.approx(0.0383, abs=1e-4)


# Candidates for k

def k_points(k_of_point):
    found = []
    for name, vdd, temp in CORNERS + [("ss_100C_1v60", 1.6, 100.0), ("ff_n40C_1v56", 1.56, -40.0)]:
        process = name[:2]
        trip = 0.42 + 0.03 * (vdd - 1.4) + {"ss": 0.02, "tt": 0.0, "ff": -0.015}[process] + 0.0004 * temp
        tau_loop = 71.3 * PS * math.exp(3 * (1.8 - vdd))
        point = Point("tau:master:rise", name, vdd, temp, tau_loop, 0.5, 0.5, 0.0, process, trip)
        found.append(Point(*[getattr(point, field) for field in ("name", "corner", "vdd", "temp", "tau_loop",
                                                                  "clock_slew_ns", "data_slew_ns")],
                           k_of_point(point) * tau_loop, process, trip))
    return found


def study(points):
    return {row["candidate"]: row for row in surrogate.study_k(points, ("tau:master:rise",))}


def test_each_k_candidate_recovers_its_own_law_and_the_others_miss_it():
    # k with a process step of 0.06 from ss to ff: only the candidate with the process term holds it
    by_process = study(k_points(lambda p: 1.02 + 0.03 * surrogate.PROCESS_LEVELS[p.process]))
    assert abs(by_process["supply, temperature and process"]["worst_error"]) < 1e-9
    assert abs(by_process["constant"]["worst_error"]) > 0.02
    # k rising 0.5 for each unit of trip over supply: the trip candidate holds it
    by_trip = study(k_points(lambda p: 1.0 + 0.5 * (p.trip_ratio - 0.5)))
    assert abs(by_trip["supply, temperature and trip over supply"]["worst_error"]) < 1e-9
    assert abs(by_trip["supply and temperature"]["worst_error"]) > 1e-4


def k_point(corner, k, name="tau:slave:fall"):
    from pamet.corners import corner as corner_named

    entry = corner_named(corner)
    return Point(name, corner, entry.vdd, entry.temp, 100e-12, 0.5, 0.5, k * 100e-12, entry.process, 0.45)


def test_the_constant_candidate_against_a_hand_calculation():
    # k of 1.00, 1.02, 1.04 and 1.10: leaving 1.10 out predicts the mean of the others, 1.02, so −7.27%
    points = [k_point(corner, k) for corner, k in (("tt_025C_1v80", 1.00), ("ss_100C_1v40", 1.02),
                                                    ("ff_n40C_1v95", 1.04), ("ff_125C_1v20", 1.10))]
    row = next(row for row in surrogate.study_k(points, ("tau:slave:fall",)) if row["candidate"] == "constant")
    assert sorted(error for _, _, _, error in row["errors"]) == pytest.approx(
        [1.02 / 1.10 - 1, 0.0, 3.14 / 3 / 1.02 - 1, 3.16 / 3 - 1])
    assert (row["worst_corner"], row["worst_error"]) == ("ff_125C_1v20", pytest.approx(1.02 / 1.10 - 1))
    # each fold is a mean of three, so its gain is 1/√3
    assert row["gain"] == pytest.approx(1 / math.sqrt(3))


def test_the_process_candidate_against_a_hand_calculation():
    # k = 1.02 − 0.02·level holds at the two ss and two ff corners, and the tt corner sits 0.01 above it: leaving it
    # out predicts 1.02, so −0.971%; leaving ss_100C_1v40 out fits k over levels −1, 0, 1, 1 of 1.04, 1.03, 1.00,
    # 1.00, a slope of −0.0575/2.75 about their mean (0.25, 1.0175), so 1.04364 at ss, +0.350%
    points = [k_point(corner, k) for corner, k in (("ss_100C_1v40", 1.04), ("ss_n40C_1v28", 1.04),
                                                    ("tt_025C_1v80", 1.03), ("ff_n40C_1v95", 1.00),
                                                    ("ff_125C_1v20", 1.00))]
    rows = {row["candidate"]: row for row in surrogate.study_k(points, ("tau:slave:fall",))}
    errors = {corner: error for corner, _, _, error in rows["process"]["errors"]}
    assert errors["tt_025C_1v80"] == pytest.approx(1.02 / 1.03 - 1, rel=1e-9)
    assert errors["ss_100C_1v40"] == pytest.approx((1.0175 + 1.25 * 0.0575 / 2.75) / 1.04 - 1, rel=1e-9)
    assert rows["process"]["worst_corner"] == "tt_025C_1v80"
    assert abs(rows["constant"]["worst_error"]) > 0.02
    assert surrogate.choose_k(list(rows.values())) == ("process", pytest.approx(0.01 / 1.03, rel=1e-9))


def test_a_candidate_whose_folds_keep_too_few_spare_corners_is_not_judged():
    # four corners leave three in a fold: a constant keeps two spare, one term keeps one
    rows = {row["candidate"]: row for row in surrogate.study_k(k_points(lambda p: 1.0)[:4], ("tau:master:rise",))}
    assert not rows["constant"]["reason"]
    assert "a fold of 3 corners leaves 1 beside 2 coefficients, and 2 are needed" in rows["process"]["reason"]
    assert math.isnan(rows["supply, temperature and process"]["worst_error"])
    assert surrogate.choose_k(list(rows.values()))[0] == "constant"


@pytest.mark.parametrize("anchors", [4, 5, 6, 7])
def test_the_surrogates_own_family_follows_the_same_spare_corner_rule(anchors):
    assert surrogate.slopes_for(anchors) == surrogate.judged(("supply", "temperature"), anchors - 1)
    assert surrogate.own_family(anchors) == ("supply and temperature" if anchors >= 6 else "constant")


@pytest.mark.parametrize("order", [1, -1])
def test_choose_k_takes_the_least_worst_error_in_either_order_and_fewer_terms_on_a_tie(order):
    rows = [{"candidate": "supply", "reason": "", "worst_error": -0.031},
            {"candidate": "process", "reason": "", "worst_error": 0.029},
            {"candidate": "constant", "reason": "", "worst_error": 0.040},
            {"candidate": "trip over supply", "reason": "", "worst_error": -0.029},
            {"candidate": "supply and temperature", "reason": "a fold of 4 corners", "worst_error": math.nan}][::order]
    assert surrogate.choose_k(rows) == ("process", pytest.approx(0.029))
    with pytest.raises(surrogate.SurrogateError, match="no candidate"):
        surrogate.choose_k([rows[-1] if order == 1 else rows[0]])


def test_a_point_without_a_trip_or_of_no_process_is_refused():
    point = Point("tau:master:rise", "tt_025C_1v80", 1.8, 25.0, 70e-12, 0.5, 0.5, 71e-12)
    with pytest.raises(surrogate.SurrogateError, match="no trip term"):
        surrogate.k_row(point, ("trip",))
    with pytest.raises(surrogate.SurrogateError, match="no process term"):
        surrogate.k_row(point, ("process",))


def test_terms_that_do_not_vary_independently_are_refused():
    # every corner at tt: the process level is the constant again
    points = [Point("tau:master:rise", name, vdd, temp, 70e-12, 0.5, 0.5, 71e-12, "tt", 0.43 + vdd / 100)
              for name, vdd, temp in (("a", 1.8, 25.0), ("b", 1.2, 25.0), ("c", 1.8, 100.0), ("d", 1.1, -40.0),
                                      ("e", 1.6, 60.0))]
    with pytest.raises(surrogate.SurrogateError, match="do not vary independently"):
        surrogate.fit_k(points, ("supply", "temperature", "process"))


def test_the_gain_of_a_fold_against_a_hand_calculation():
    # k in supply and temperature through three corners of a rectangle predicts the fourth as k(B) + k(C) − k(A),
    # weights −1, 1 and 1, so a gain of √3
    corners = [Point("", name, vdd, temp, 1.0, 0.0, 0.0, 1.0, "tt") for name, vdd, temp in
               (("a", 1.8, 25.0), ("b", 1.9, 25.0), ("c", 1.8, 125.0), ("d", 1.9, 125.0))]
    assert surrogate.k_gain(corners[:3], corners[3], ("supply", "temperature")) == pytest.approx(math.sqrt(3))


def test_corners_near_one_line_are_refused_by_their_gain_before_they_lie_on_it():
    # 0.0105 of the span from one line: no three on it, but leaving ff_100C_1v95 out grows a scatter 112 times
    names = ["ff_100C_1v95", "ss_n40C_1v28", "tt_025C_1v20", "ff_125C_1v10"]
    assert surrogate.least_line_distance(names)[0] == pytest.approx(0.0105, abs=1e-4)
    with pytest.raises(surrogate.SurrogateError, match="leaving ff_100C_1v95 out, .* 112 times"):
        surrogate.check_anchors(names)


@pytest.mark.parametrize("margin,refused", [(-1e-9, True), (1e-9, False)])
def test_a_gain_just_past_and_just_inside_the_limit(monkeypatch, margin, refused):
    from pamet.corners import corner as corner_named

    names = ["ff_n40C_1v95", "tt_100C_1v80", "ss_n40C_1v76", "ff_125C_1v20"]
    entries = [corner_named(name) for name in names]
    gain = max(surrogate.k_gain([surrogate._plain_point(entry) for entry in entries if entry is not left],
                                surrogate._plain_point(left), ("supply", "temperature")) for left in entries)
    assert gain == pytest.approx(4.55, abs=0.01)
    monkeypatch.setattr(surrogate, "GAIN_LIMIT", gain + margin)
    if refused:
        with pytest.raises(surrogate.SurrogateError, match="grows a scatter"):
            surrogate.check_anchors(names)
    else:
        surrogate.check_anchors(names)


def test_validate_refuses_three_anchors_on_one_line_before_it_reads_a_record(tmp_path):
    from pamet import validate

    with pytest.raises(surrogate.SurrogateError, match="lie on one line"):
        validate.run(tmp_path, ["ss_n40C_1v10", "tt_025C_1v10", "ff_125C_1v10", "tt_025C_1v80"],
                     "tests/cases/holdout.toml", tmp_path / "out")
