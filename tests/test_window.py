import math

import pytest

from pamet import window
from pamet.measure import MeasureError, ReadRun

TAU = 71.4e-12
READS = tuple(step * TAU for step in range(1, 15))


def linear_run(skew, s0=76e-12, gain=1.7e-3, vd_m=-0.008, tau=TAU, free_from=6, pull=0.3):
    """Vd = Vd_m + gain·(skew − s0)·exp(t/τ), with the growth held back before read free_from as a clock edge
    still closing would, and clipped at the rails of a 1.8 V loop."""
    values = []
    for time in READS:
        held = pull * max(0.0, free_from - time / TAU) ** 2
        value = vd_m + gain * (skew - s0) / 1e-15 * math.exp(time / tau - held)
        values.append(max(-1.8, min(1.8, value)))
    return ReadRun(skew, READS, tuple(values))


def test_a_read_run_needs_rising_reads_after_the_edge():
    from pamet.measure import read_run

    for reads in ((), (2e-10, 1e-10), (0.0, 1e-10)):
        with pytest.raises(MeasureError, match="must be later than the edge and rising"):
            read_run(None, None, "rise", 0.0, reads)


@pytest.mark.parametrize("last,expected", [(0.451, "new"), (0.449, "linear"), (-0.451, "old"), (-0.449, "linear")])
def test_a_run_has_decided_just_past_a_quarter_of_the_supply(last, expected):
    run = ReadRun(0.0, (1e-10, 2e-10), (0.0, last))
    assert window.side(run, 1.8) == expected


def test_the_shared_linear_read_is_the_last_where_the_runs_lie_within_the_bound():
    first = ReadRun(0.0, (1, 2, 3, 4), (0.0, 0.01, 0.03, 0.2))
    second = ReadRun(1e-15, (1, 2, 3, 4), (0.0, -0.01, -0.0199, -0.2))
    # 0.0499 V apart at the third read, 0.4 V at the fourth; the first two reads are never taken, since the
    # growth needs two reads before it
    assert window.shared_read(first, second) == 2
    apart = ReadRun(1e-15, (1, 2, 3, 4), (0.0, -0.0401, -0.3, -1.0))
    with pytest.raises(window.WindowError, match="share no linear read"):
        window.shared_read(first, apart)


def test_halves_and_growth_against_a_hand_calculation():
    plus = ReadRun(1e-16, (1, 2, 3), (0.012, 0.030, 0.080))
    minus = ReadRun(-1e-16, (1, 2, 3), (-0.008, -0.010, -0.030))
    assert window.halves_of(plus, minus) == pytest.approx([0.010, 0.020, 0.055])
    # 0.080 − 2·0.030 + 0.012, and a level that drifts by 1 mV a read drops out of it
    assert window.growth(plus, 2) == pytest.approx(0.032)
    drifting = ReadRun(1e-16, (1, 2, 3), (0.013, 0.032, 0.083))
    assert window.growth(drifting, 2) == pytest.approx(0.032)


def test_growth_flags_mark_the_reads_where_the_clock_still_pulls():
    # the edge holds the growth back up to 6 τ_loop after the crossing (read index 5), so the growth into index 5
    # is 1.3 per τ_loop against 1.0 out of it, and index 6 is the first read that grows freely on both sides
    halves = window.halves_of(linear_run(76e-12 + 1e-18), linear_run(76e-12 - 1e-18))
    flags = window.growth_flags(halves, READS)
    assert flags[5] is False and all(flags[index] for index in flags if index >= 6)
    assert window.free_read(flags) == 6


@pytest.mark.parametrize("flags,expected", [
    ({7: True, 8: True}, None),
    ({1: True, 2: True}, 1),
    ({4: False, 5: True, 6: True}, 5),
    ({4: True, 5: False, 6: True}, 6),
    ({}, None),
])
def test_the_first_free_read_needs_a_read_that_is_not_free_below_it(flags, expected):
    assert window.free_read(flags) == expected


@pytest.mark.parametrize("flags,first,expected", [
    ({7: True, 8: True}, 7, 7), ({7: True, 8: True}, 6, None), ({6: True, 8: True}, 6, None)])
def test_the_first_free_read_may_start_at_the_first_read_after_the_ramps(flags, first, expected):
    assert window.free_read(flags, first) == expected


def test_growth_below_the_noise_or_past_the_linear_bound_is_not_judged():
    halves = [1e-5, 5e-5, 2e-4, 6e-4, 0.002, 0.006, 0.02, 0.06, 0.2]
    flags = window.growth_flags(halves, tuple(range(1, 10)))
    # index 3 is the first with 0.1 mV a read before it, and index 5 the last within 50 mV a read after it
    assert sorted(flags) == [3, 4, 5]


@pytest.mark.parametrize("before,free", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_a_gain_is_free_where_its_growth_before_the_read_agrees_within_one_percent(before, free):
    gain = window.Gain(76e-12, 1e-16, 9 * TAU, 10 * TAU, 1e13, TAU, -0.008, before / TAU, 1 / TAU, (1, 2, 3), 4)
    assert gain.free == free


@pytest.mark.parametrize("s0", [76e-12 + 3.7e-19, 76e-12 - 2.2e-18])
def test_close_in_finds_s0_of_a_linear_loop_with_vd_m_off_zero(s0):
    made = []

    def run(skew):
        made.append(skew)
        return linear_run(skew, s0=s0)

    found, steps, lower, upper = window.close_in(run, 76e-12 - 1e-12, 76e-12 + 1e-12, 1.8, "test")
    # the pair's offset gives 10 mV at the latest shared linear read; the secant holds s0 to 1e-3 of it
    assert abs(found - s0) < 1e-21
    assert lower.skew < s0 < upper.skew and steps < 60


def test_close_in_refuses_a_loop_that_never_leaves_its_decisions():
    def run(skew):
        return ReadRun(skew, READS, tuple(0.9 if skew > 0 else -0.9 for _ in READS))

    with pytest.raises(window.WindowError, match="no linear bracket after"):
        window.close_in(run, -1e-12, 1e-12, 1.8, "test")


def synthetic(s0=76e-12, **shape):
    def runs_for(reads):
        def run(skew):
            full = linear_run(skew, s0=s0, **shape)
            return ReadRun(skew, reads, tuple(full.values[READS.index(time)] for time in reads))
        return run
    return runs_for


def balance_of(s0=76e-12, **shape):
    from pamet.stimulus import TimeBase

    runs_for = synthetic(s0, **shape)
    found, _, lower, upper = window.close_in(runs_for(READS), s0 - 1e-12, s0 + 1e-12, 1.8, "test")
    base = type("Base", (), {"skews": (s0 - 1e-11, s0 + 1e-11)})()
    return runs_for, window.ShortBalance(found, 0, 0, 0, base, lower, upper)


def test_the_gain_of_a_linear_loop_against_a_hand_calculation():
    # Vd grows by e a τ_loop from 6 τ_loop on, at 1.7e-3 V per fs of skew times e^(t/τ): the first read whose
    # growth before it is free too is 7 τ_loop, where a is 1.7e-3/1e-15·e^7 V/s, and δ puts 10 mV at 8 τ_loop
    runs_for, found = balance_of()
    gain = window.gain_from(runs_for, found, "test")
    assert gain.first == pytest.approx(7 * TAU) and gain.second == pytest.approx(8 * TAU)
    assert gain.a == pytest.approx(1.7e-3 / 1e-15 * math.exp(7), rel=1e-6)
    assert gain.tau_s == pytest.approx(TAU, rel=1e-6)
    assert gain.delta * gain.a * math.e == pytest.approx(window.READ_LEVEL, rel=1e-6)
    assert gain.vd_m == pytest.approx(-0.008, abs=1e-9) and gain.free


def test_a_loop_still_pulled_at_the_last_read_has_no_gain():
    runs_for, found = balance_of(free_from=20)
    with pytest.raises(window.WindowError, match="does not grow freely by the last read|no read grows freely"):
        window.gain_from(runs_for, found, "test")


@pytest.mark.parametrize("s0_moved,a_moved,holds", [
    (0.0099, 0.0, True), (0.0101, 0.0, False), (-0.0101, 0.0, False), (0.0, 0.0099, True), (0.0, -0.0101, False)])
def test_the_proof_at_the_next_tolerance_just_inside_and_past_its_bounds(s0_moved, a_moved, holds):
    proof = window.Proof("fine", 76e-12, 1e13, s0_moved, a_moved, -0.0101, 40, 30.0)
    assert proof.holds == holds
    assert not window.Proof("fine", 76e-12, 1e13, 0.0, 0.0, 0.0, 40, 30.0, "the search failed").holds


def test_the_escape_against_a_hand_calculation_and_back():
    # (read − t_nom + lead)/τ_s = (900 − 400 + 110)/72 = 8.4722, ln(0.9 V / 1e13 V/s) = −30.0390, so a Tw of
    # exp(8.4722 − 30.0390 + 0.3) = 5.81e-10 s has an escape of 0.3
    gain = window.Gain(76e-12, 1e-16, 900e-12, 972e-12, 1e13, 72e-12, -0.008, 0.0, 0.0, (1, 2, 3), 4)
    tw = math.exp((900 - 400 + 110) / 72 + math.log(0.9 / 1e13) + 0.3)
    reading = window.Reading("tt_025C_1v80", "rise", None, gain, gain, 0, 0.0)
    assert window.escape(reading, 1.8, 400e-12, 110e-12, tw) == pytest.approx(0.3, abs=1e-9)
    assert window.window_of(gain, 1.8, 400e-12, 110e-12, 0.3) == pytest.approx(tw, rel=1e-12)
    # a twice as large halves Tw, and a side swapped for the other moves it by its own escape
    assert window.window_of(window.Gain(*(list(gain.__dict__.values())[:4] + [2e13] + list(gain.__dict__.values())[5:])),
                            1.8, 400e-12, 110e-12, 0.3) == pytest.approx(tw / 2, rel=1e-12)


def fold_row(corner, edge, new, old):
    gain = dict(s0=0.0, delta=1e-16, first=900e-12, second=972e-12, a=1e13, tau_s=72e-12)
    row = {"corner": corner, "edge": edge, "vdd": 1.8, "t_nom": 400e-12, "lead": 110e-12, **gain,
           "escape_new": new, "escape_old": old}
    for side, escape in (("new", new), ("old", old)):
        row[f"tw_{side}"] = window.window_of(window.Gain(0.0, 1e-16, 900e-12, 972e-12, 1e13, 72e-12, 0.0, 0.0, 0.0,
                                                          (0, 0, 0), 0), 1.8, 400e-12, 110e-12, escape)
    return row


@pytest.mark.parametrize("order", [1, -1])
def test_the_escape_folds_predict_each_anchor_from_the_others_in_either_order(order):
    rows = [fold_row("a", "rise", 0.1, -0.2), fold_row("b", "rise", 0.1, -0.2), fold_row("c", "rise", 0.4, -0.2)][::order]
    errors = dict(window.escape_folds(rows)["rise"])
    # leaving c out predicts its new side with escape 0.1 instead of 0.4
    tw_new, tw_old = (window.window_of(window.Gain(0.0, 1e-16, 900e-12, 972e-12, 1e13, 72e-12, 0.0, 0.0, 0.0, (0, 0, 0),
                                                   0), 1.8, 400e-12, 110e-12, escape) for escape in (0.4, -0.2))
    assert errors["c"] == pytest.approx((tw_new * math.exp(-0.3) + tw_old) / (tw_new + tw_old) - 1, rel=1e-9)
    assert errors["a"] == pytest.approx(errors["b"]) and errors["a"] > 0
    assert "fall" not in window.escape_folds(rows)


def test_the_report_gives_agreement_proof_escape_and_what_was_not_read():
    row = fold_row("tt_025C_1v80", "rise", 0.1, -0.2) | {
        "s0_reference": 1.2e-18, "tau": 71.0e-12, "tau_loop": 71.4e-12, "free": True, "linearity": -0.0001, "runs": 41,
        "seconds": 34.0, "ramps": 5.8 * 71.4e-12,
        "proof": {"tolerance": "fine", "s0_moved": 0.004, "a_moved": -0.012, "tau_s_moved": 0.001, "holds": False,
                  "failure": "", "runs": 40, "seconds": 80.0}}
    other = dict(row, corner="tt_100C_1v80", proof=None, tau_surrogate=75e-12)
    text = window.table("nokit_cell", [row, other], {}, "pamet short-window nokit_cell", "0000000",
                        [window.Unread("ss_n40C_1v10", "fall", "no reference was measured here")], ("tt_025C_1v80",))
    # s0 lies 1.2e-18 s from the reference's against δ of 1e-16 s, past the bound; τ_s of 72 ps is 1.41% over τ
    assert ("| tt_025C_1v80 | rise | -1.200%, past 1% | 1e-16 | 5.8, 13 | yes | 72 | +1.41% | no surrogate sidecar | "
            "-0.010% | 41 | 34 |") in text
    assert "| tt_025C_1v80 | rise | fine | +0.400% | -1.200% | +0.100% | no | 40 | 80 |" in text
    assert "| +1.41% | -4.00% | -0.010% |" in text
    assert "| tt_025C_1v80 | rise | 0.1" not in text and "+0.100, -0.200 | not judged |" in text
    assert text.count("+0.100, -0.200") == 1
    assert "| ss_n40C_1v10 | fall | no reference was measured here |" in text
    assert "Tw with data rise: not judged, because fewer than three anchors were read." in text


def test_reads_run_ten_tau_loop_past_a_slow_clock_edge():
    from pamet.corners import corner
    from pamet.measure import Bench, Timing

    bench = Bench.make("sky130_fd_sc_hd__dfxtp_1", corner("ff_n40C_1v95"))
    timing = Timing(38e-12, 5.0, 0.5, 0.0005, 0.025)
    reads = window.read_times(bench, timing)
    # the 5 ns edge runs 4.17 ns past its crossing, 109.6 τ_loop, and the reads go on to 119.6 of them
    assert reads[0] == pytest.approx(38e-12) and len(reads) == 119
    assert window.ramps_end(bench, timing, 76e-12) == pytest.approx(4.1667e-9, rel=1e-4)
    # data 5 ns before the edge on a 0.5 ns ramp ends before the clock's, a data ramp after the edge ends later
    assert window.ramps_end(bench, Timing(38e-12, 0.01, 5.0, 0.0005, 0.025), -1e-9) == pytest.approx(5.1667e-9,
                                                                                                    rel=1e-4)


def test_a_skew_deck_without_reads_has_no_read_measures():
    import json

    from pamet import tau_bench
    from pamet.corners import corner
    from pamet.measure import Bench, skew_deck

    bench = Bench.make("sky130_fd_sc_hd__dfxtp_1", corner("tt_025C_1v80"))
    from pamet.measure import Timing
    timing = Timing(71.4e-12, 0.5, 0.5, 0.0005, 0.025)
    plain, _ = skew_deck(bench, timing, "rise", [(-76e-12, True)])
    read, _ = skew_deck(bench, timing, "rise", [(-76e-12, True)], None, 20 * 71.4e-12, "metastable", None,
                        (71.4e-12, 142.8e-12))
    assert "vd_read" not in plain and plain.count(".meas") == 6
    assert read.count("vd_read") == 2 and read.replace("\n", "").count(".meas tran vd_read1 FIND") == 1


def test_rows_take_each_edge_and_side_of_their_own_record():
    gain = window.Gain(76e-12, 1e-16, 900e-12, 972e-12, 1e13, 72e-12, -0.008, 1 / 72e-12, 1 / 72e-12, (1, 2, 3), 4)
    readings = [window.Reading("tt_025C_1v80", edge, type("Found", (), {"runs": 40})(), gain, gain, 40, 30.0)
                for edge in ("rise", "fall")]
    record = {"loop": {"tau_loop": 71.4e-12},
              "sides": {"rise": {"t_nom_ps": 400.0, "offset_ps": 110.0, "new_tw_ps": 6.5, "old_tw_ps": 13.3},
                        "fall": {"t_nom_ps": 411.0, "offset_ps": 35.0, "new_tw_ps": 6.1, "old_tw_ps": 2.9}},
              "convergence": [{"edge": "rise", "s0_ps": 76.1, "tau_ps": 72.3}, {"edge": "fall", "s0_ps": 211.5,
                                                                               "tau_ps": 71.4}]}
    rows = {row["edge"]: row for row in window.rows_of(readings, {"tt_025C_1v80": record})}
    assert rows["fall"]["escape_old"] == pytest.approx(
        math.log(2.9e-12) - (900 - 411 + 35) / 72 - math.log(0.9 / 1e13))
    assert rows["rise"]["escape_new"] == pytest.approx(
        math.log(6.5e-12) - (900 - 400 + 110) / 72 - math.log(0.9 / 1e13))
    assert (rows["rise"]["tau"], rows["fall"]["s0_reference"]) == (pytest.approx(72.3e-12), pytest.approx(211.5e-12))


def test_the_surrogates_tau_is_taken_where_its_sidecar_is_and_a_garbled_one_is_refused(tmp_path):
    import json

    from pamet import surrogate

    rows = [{"corner": "tt_025C_1v80", "edge": "rise"}]
    window.surrogate_taus("nokit_cell", rows, tmp_path)
    assert "tau_surrogate" not in rows[0]
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    (folder / "nokit_cell.surrogate.json").write_text(json.dumps({"schema": "other"}))
    with pytest.raises(surrogate.SurrogateError):
        window.surrogate_taus("nokit_cell", rows, tmp_path)


def curved_run(skew, s0, drift=-0.001, gain=1.7e-3, bend=20.0):
    """A loop whose Vd bends away from the line on one side (bend per volt) and saturates as tanh does, and whose
    own level drifts by 1 mV a τ_loop."""
    values = []
    for time in READS:
        linear = gain * (skew - s0) / 1e-15 * math.exp(time / TAU)
        values.append(-0.008 + drift * time / TAU + 1.8 * math.tanh((linear + bend * linear * abs(linear)) / 1.8))
    return ReadRun(skew, READS, tuple(values))


@pytest.mark.parametrize("s0", [76e-12 + 4.4e-18, 76e-12 - 7.1e-19])
def test_close_in_holds_s0_on_a_curved_loop_whose_level_drifts(s0):
    made = []

    def run(skew):
        made.append(skew)
        return curved_run(skew, s0)

    found, steps, lower, upper = window.close_in(run, s0 - 1e-12, s0 + 0.7e-12, 1.8, "test")
    # the pair's offset for 10 mV at 7 τ_loop is about 5e-18 s; s0 holds to well under 1e-3 of it
    assert abs(found - s0) < 5e-21
    assert lower.skew < s0 < upper.skew


def test_close_in_on_the_first_difference_would_miss_a_drifting_level():
    # the drift of 1 mV a τ_loop shifts the first difference's zero by about drift/(slope·(e − 1)) at the shared
    # read, which the second difference removes
    s0 = 76e-12
    run = curved_run(s0 + 1e-18, s0)
    first = run.values[8] - run.values[7]
    second = window.growth(run, 8)
    pure = curved_run(s0 + 1e-18, s0, drift=0.0)
    assert second == pytest.approx(window.growth(pure, 8), rel=1e-9)
    assert first != pytest.approx(pure.values[8] - pure.values[7], rel=1e-3)


@pytest.mark.parametrize("before,after,usable", [(0.99e-4, 0.04, False), (1.01e-4, 0.04, True),
                                                 (2e-4, 0.0501, False), (2e-4, 0.0499, True)])
def test_a_read_is_judged_just_inside_the_noise_and_the_linear_bound_and_not_just_past(before, after, usable):
    halves = [before, (before * after) ** 0.5, after]
    assert (1 in window.growth_flags(halves, (1, 2, 3))) == usable


def test_a_read_before_the_ramps_end_is_not_judged():
    halves = [2e-4, 2e-3, 2e-2]
    assert 1 in window.growth_flags(halves, (1.0, 2.0, 3.0), after=1.0)
    assert 1 not in window.growth_flags(halves, (1.0, 2.0, 3.0), after=1.01)
