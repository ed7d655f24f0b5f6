import re
from dataclasses import replace
from types import SimpleNamespace

import pytest

from pamet import measure, metastable, stimulus
from pamet.stimulus import (UNIT, Edge, StimulusError, TimeBase, Window, densify, edge_length, edge_shape,
                            same_time_base, sample, smallest_gap, source_times, spacing_units, time_base, units,
                            waveform)


def ramp(threshold=50.0):
    # the kit's ramp reaches level v at v * slew / 0.6
    return SimpleNamespace(
        time_scale=1e-9,
        thresholds={"input_threshold_pct_rise": threshold, "input_threshold_pct_fall": threshold},
        driver_edge=lambda slew: [(0.0, 0.0), (0.5 * slew / 0.6, 0.5), (slew / 0.6, 1.0)])


def test_rising_edge_crosses_the_threshold_at_its_time():
    points = waveform(ramp(), 1.8, False, [Edge(2e-9, True, 0.3)])
    assert points[0] == (0.0, 0.0)
    start, middle, end = points[1:]
    assert middle == (pytest.approx(2e-9, abs=1e-24), 0.9)
    assert end[0] - start[0] == pytest.approx(0.5e-9)


def test_falling_edge_with_an_off_centre_threshold():
    shape, crossing = edge_shape(ramp(40.0), 0.6, False)
    # falling to 40% of the supply takes 0.6 of the full 1 ns swing
    assert crossing == pytest.approx(0.6e-9)
    assert shape[0][1] == 1.0 and shape[-1][1] == 0.0


def test_edge_length():
    assert edge_length(ramp(), 1.5) == pytest.approx(2.5e-9)


def test_overlapping_edges_are_refused():
    with pytest.raises(StimulusError, match="before the previous"):
        waveform(ramp(), 1.8, False, [Edge(1e-9, True, 0.6), Edge(1.5e-9, False, 0.6)])


def test_an_edge_to_the_level_already_held_is_refused():
    with pytest.raises(StimulusError, match="repeats"):
        waveform(ramp(), 1.8, True, [Edge(1e-9, True, 0.1)])


def test_a_waveform_that_never_reaches_the_threshold_is_refused():
    broken = ramp()
    broken.driver_edge = lambda slew: [(0.0, 0.0), (1.0, 0.4), (2.0, 0.45)]
    with pytest.raises(StimulusError):
        edge_shape(broken, 0.1, True)


def test_densify_splits_a_moving_segment_just_longer_than_the_spacing():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.0e-9 + 100.001e-12, 1.8), (3e-9, 1.8)]
    dense = densify(points, 50e-12)
    assert dense[:2] == points[:2] and dense[-2:] == points[-2:]
    assert len(dense) == len(points) + 2
    assert all(b[0] - a[0] <= 50e-12 for a, b in zip(dense[1:-1], dense[2:-1]))
    assert dense[2][1] == pytest.approx(0.6, rel=1e-9)


def test_densify_leaves_a_segment_of_exactly_the_spacing_and_every_flat_one():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.8), (4e-9, 1.8)]
    assert densify(points, points[2][0] - points[1][0]) == points


def test_densify_refuses_a_spacing_of_nothing():
    with pytest.raises(StimulusError):
        densify([(0.0, 0.0), (1e-9, 1.8)], 0.0)


@pytest.mark.parametrize("dense", [False, True])
def test_edges_get_breakpoints_only_where_the_loop_step_is_coarser(dense):
    # an edge 1 ns long and τ_loop of 1 ns: at τ_loop/40 the two bounds are equal, and a step a hair longer
    # than the edge's 1/40 puts breakpoints through it
    from types import SimpleNamespace

    from pamet.measure import Timing

    conventions = SimpleNamespace(time_scale=1e-9, driver_edge=lambda slew: [(0.0, 0.0), (1.0, 1.0)])
    points = [(0.0, 0.0), (2e-9, 0.0), (3e-9, 1.8), (6e-9, 1.8)]
    timing = Timing(1e-9 if not dense else 1.0001e-9, 0.5, 0.5, 0.0005, 1 / 40)
    bounded = timing.bounded(conventions, points, 0.5)
    assert (bounded != points) == dense
    if dense:
        assert max(b[0] - a[0] for a, b in zip(bounded[1:], bounded[2:-1])) <= 1e-9 / 40 * (1 + 1e-12)


def test_densify_carries_its_points_a_tail_past_each_edge_and_no_further():
    points = [(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.8), (10e-9, 1.8), (11e-9, 0.0)]
    dense = densify(points, 0.25e-9, tail=1e-9)
    flat = [2e-9] + [t for t, v in dense if 2e-9 < t < 10e-9]
    assert flat[-1] == pytest.approx(3e-9, rel=1e-12) and len(flat) >= 5
    assert max(b - a for a, b in zip(flat, flat[1:])) <= 0.25e-9 * (1 + 1e-9)
    # the waveform ends on an edge, so the tail runs past its last point at the final level
    assert [t for t, v in dense if t > 11e-9] == pytest.approx([11.25e-9, 11.5e-9, 11.75e-9, 12e-9], rel=1e-12)
    assert all(v == 0.0 for t, v in dense if t > 11e-9)
    # nothing is added before the first edge
    assert [t for t, v in dense if t < 1e-9] == [0.0]


# Time base

@pytest.mark.parametrize("edge, expected", [
    (160 * 1024 * UNIT, 1024),
    ((160 * 1024 + 159) * UNIT, 1024),
    ((160 * 1024 - 1) * UNIT, 768),
    (160 * 256 * UNIT, 256),
])
def test_spacing_units_is_the_edge_over_its_points_rounded_down_to_a_quantum(edge, expected):
    assert spacing_units(edge, 160) == expected


def test_a_spacing_halves_eight_times_and_stays_whole():
    spacing = spacing_units(833.33333e-12, 160)
    assert all(spacing % 2 ** halvings == 0 for halvings in range(9))


@pytest.mark.parametrize("edge, points", [
    (1e-9, 0), (1e-9, -160), (1e-9, 160.0), (1e-9, True), (1e-9, None),
    (float("inf"), 160), (float("nan"), 160), (0.0, 160), (-1e-9, 160),
    (160 * 255 * UNIT, 160),
])
def test_spacing_units_refuses_points_it_cannot_lay(edge, points):
    with pytest.raises(StimulusError):
        spacing_units(edge, points)


@pytest.mark.parametrize("spacing, start, end", [
    (0, -10, 10), (-4, -10, 10),
    (4, 10, 10), (4, 11, 10),
    (4.0, -10, 10), (4, -10.0, 10), (4, -10, 10.5), (True, -10, 10), (4, False, 10),
])
def test_a_window_that_is_empty_or_not_whole_units_is_refused(spacing, start, end):
    with pytest.raises(StimulusError):
        Window(spacing, start, end)


@pytest.mark.parametrize("clock_slew, data_slew", [(0.3, 1.5), (1.5, 0.3), (0.3, 0.31)])
def test_the_coarser_spacing_is_a_whole_multiple_of_the_finer(clock_slew, data_slew):
    conventions = ramp()
    base = time_base(conventions, clock_slew, data_slew, (-50e-12, 50e-12))
    natural = {name: spacing_units(edge_length(conventions, slew), 160)
               for name, slew in (("clock", clock_slew), ("data", data_slew))}
    finer, coarser = ("clock", "data") if clock_slew < data_slew else ("data", "clock")
    fine, coarse = getattr(base, finer).spacing, getattr(base, coarser).spacing

    assert base.fine == fine == natural[finer]
    assert coarse % fine == 0
    assert natural[coarser] - fine < coarse <= natural[coarser]


def test_the_clock_window_runs_from_before_its_edge_to_three_edges_past_it():
    base = time_base(ramp(), 0.3, 0.3, (-50e-12, 50e-12))
    assert base.clock.start * UNIT <= -0.25e-9
    assert base.clock.end * UNIT >= 0.25e-9 + 3 * 0.5e-9


def test_a_time_base_covers_its_own_skews_only():
    base = time_base(ramp(), 0.3, 0.3, (-50e-12, 50e-12))
    assert base.covers(-50e-12) and base.covers(50e-12) and base.covers(0.0)
    assert not base.covers(50.001e-12) and not base.covers(-50.001e-12)


def test_a_refined_time_base_halves_both_spacings_on_the_same_windows():
    base = TimeBase(160, Window(4, -40, 400), Window(12, -80, 800), (-1e-11, 1e-11), 2e-9)
    assert base.refined() == TimeBase(320, Window(2, -40, 400), Window(6, -80, 800), (-1e-11, 1e-11), 2e-9)


def test_an_odd_spacing_is_not_halved():
    with pytest.raises(StimulusError, match="odd"):
        TimeBase(160, Window(3, -40, 400), Window(6, -80, 800), (-1e-11, 1e-11)).refined()


@pytest.mark.parametrize("clock, data", [(3, 2), (4, 6)])
def test_spacings_that_are_not_multiples_of_one_another_are_refused(clock, data):
    with pytest.raises(StimulusError, match="not whole multiples of one another"):
        TimeBase(160, Window(clock, -40, 400), Window(data, -80, 800), (-1e-11, 1e-11))


@pytest.mark.parametrize("past", [False, True])
def test_the_point_limit_holds_to_the_last_point(monkeypatch, past):
    conventions = ramp()
    skews = (-2e-9, 2e-9)
    monkeypatch.setattr(stimulus, "MAX_POINTS", 10 ** 9)
    base = time_base(conventions, 0.3, 0.3, skews)
    most = base.data.most
    assert most > base.clock.most and most >= len(base.data.indices(0)) and most >= len(base.data.indices(12345))

    monkeypatch.setattr(stimulus, "MAX_POINTS", most - 1 if past else most)
    if past:
        with pytest.raises(StimulusError, match=f"D could take {most} points"):
            time_base(conventions, 0.3, 0.3, skews)
    else:
        assert time_base(conventions, 0.3, 0.3, skews) == base


@pytest.mark.parametrize("past", [False, True])
def test_a_refined_time_base_is_held_to_the_point_limit_too(monkeypatch, past):
    base = time_base(ramp(), 0.3, 0.3, (-2e-9, 2e-9))
    finer = Window(base.data.spacing // 2, base.data.start, base.data.end).most
    assert finer > 2 * base.data.most - 4
    monkeypatch.setattr(stimulus, "MAX_POINTS", finer - 1 if past else finer)
    if past:
        with pytest.raises(StimulusError, match="past the limit"):
            base.refined()
    else:
        assert base.refined().data.spacing == base.data.spacing // 2


def test_the_point_limit_refuses_a_wide_skew_range():
    with pytest.raises(StimulusError, match="past the limit"):
        time_base(ramp(), 0.3, 0.3, (-20e-9, 20e-9))


# Sampling on the time base

CLOSING = units(5e-9) * UNIT


def clock_on_ramp():
    return waveform(ramp(), 1.8, False, [Edge(1e-9, True, 0.3), Edge(2e-9, False, 0.3), Edge(CLOSING, True, 0.3)])


def test_inside_its_window_an_input_takes_the_multiples_of_its_spacing():
    base = time_base(ramp(), 0.3, 1.5, (-50e-12, 50e-12))
    placed = sample(clock_on_ramp(), base.clock, CLOSING, base.fine)
    indices = base.clock.indices(units(CLOSING))
    first, last = indices[0] * base.clock.spacing * UNIT, indices[-1] * base.clock.spacing * UNIT
    inside = [time for time, _ in placed if first <= time <= last]
    assert inside == [index * base.clock.spacing * UNIT for index in indices]

    # the ramp runs 0 to 1.8 V over 0.5 ns and crosses 0.9 V at the closing edge
    index = units(CLOSING) // base.clock.spacing
    time = index * base.clock.spacing * UNIT
    level = dict(placed)[time]
    assert CLOSING - 0.25e-9 < time <= CLOSING
    assert level == pytest.approx(0.9 + 1.8 * (time - CLOSING) / 0.5e-9, rel=1e-9)


def test_outside_its_window_an_input_keeps_its_points_on_the_finer_spacing():
    base = time_base(ramp(), 1.5, 0.3, (-50e-12, 50e-12))
    assert base.fine < base.clock.spacing
    clock = clock_on_ramp()
    placed = sample(clock, base.clock, CLOSING, base.fine)
    first = base.clock.indices(units(CLOSING))[0] * base.clock.spacing * UNIT
    before = [point for point in placed if point[0] < first]
    own = [point for point in clock if point[0] < CLOSING - 1e-9]

    assert [level for _, level in before] == [level for _, level in own]
    for (time, _), (original, _) in zip(before, own):
        assert time / UNIT == round(time / UNIT) and round(time / UNIT) % base.fine == 0
        assert abs(time - original) <= base.fine * UNIT / 2


def test_a_closing_edge_off_the_time_units_is_refused():
    base = time_base(ramp(), 0.3, 0.3, (-50e-12, 50e-12))
    with pytest.raises(StimulusError, match="not a whole number of time units"):
        sample(clock_on_ramp(), base.clock, CLOSING + UNIT / 2, base.fine)


def test_two_points_on_one_time_are_refused():
    base = time_base(ramp(), 0.3, 0.3, (-50e-12, 50e-12))
    step = base.fine * UNIT
    points = [(0.0, 0.0), (1000 * step, 0.0), (1000.25 * step, 1.8), (CLOSING, 1.8)]
    with pytest.raises(StimulusError, match="two points"):
        sample(points, base.data, CLOSING, base.fine)


def test_a_waveform_starts_at_its_rail_at_the_time_given():
    assert waveform(ramp(), 1.8, False, [Edge(-20e-12, True, 0.3)], -1e-9)[0] == (-1e-9, 0.0)
    later = waveform(ramp(), 1.8, True, [Edge(2e-9, False, 0.3)], 1e-9)
    assert later[0] == (1e-9, 1.8) and later[1:] == waveform(ramp(), 1.8, True, [Edge(2e-9, False, 0.3)])[1:]
    # the ramp of an edge at -20 ps starts 250 ps before it
    assert waveform(ramp(), 1.8, False, [Edge(-20e-12, True, 0.3)], -270.001e-12)[1][0] == pytest.approx(-270e-12)
    with pytest.raises(StimulusError, match="starts before"):
        waveform(ramp(), 1.8, False, [Edge(-20e-12, True, 0.3)], -270e-12)


# a closing edge 60 µs into a run, where one step of double precision is 6.8e-21 s
LATE = units(6e-5) * UNIT
DEEP = 3.16e-19
SLOPE = 1.8 / 0.5e-9


def data_about(skew, relative):
    """A data edge skew before the closing edge, sampled on the time base by absolute time or from the edge."""
    base = time_base(ramp(), 0.3, 0.3, (-50e-12, 50e-12))
    absolute = waveform(ramp(), 1.8, False, [Edge(LATE - skew, True, 0.3)])
    about = waveform(ramp(), 1.8, False, [Edge(-skew, True, 0.3)], -skew - 2 * edge_length(ramp(), 0.3))
    return sample(absolute, base.data, LATE, base.fine, about if relative else None)


def ramp_moves(first, second):
    """Each inside level's move between two samplings, over the ramp of both, as a share of SLOPE·DEEP."""
    assert [time for time, _ in first] == [time for time, _ in second]
    return [(later - level) / (SLOPE * DEEP) for (_, level), (_, later) in zip(first, second)
            if 0 < level < 1.8 and 0 < later < 1.8]


def test_levels_read_from_the_closing_edge_keep_a_deep_offset_to_one_percent():
    moves = ramp_moves(data_about(20e-12, True), data_about(20e-12 + DEEP, True))
    assert len(moves) > 100 and all(move == pytest.approx(1.0, rel=0.01) for move in moves)


def test_levels_read_by_absolute_time_lose_more_than_one_percent_of_a_deep_offset():
    moves = ramp_moves(data_about(20e-12, False), data_about(20e-12 + DEEP, False))
    assert all(abs(move - 1.0) > 0.01 for move in moves)


def test_levels_from_the_closing_edge_leave_the_points_outside_the_window_alone():
    base = time_base(ramp(), 0.3, 0.3, (-50e-12, 50e-12))
    indices = base.data.indices(units(LATE))
    first, last = indices[0] * base.data.spacing * UNIT, indices[-1] * base.data.spacing * UNIT
    absolute, relative = data_about(20e-12, False), data_about(20e-12, True)
    outside = [point for point in absolute if not first <= point[0] <= last]
    assert outside and outside == [point for point in relative if not first <= point[0] <= last]
    assert [time for time, _ in absolute] == [time for time, _ in relative]


# Decks of one search

TIMING = measure.Timing(71.38e-12, 0.5, 0.5, 0.0005, 1 / 40)


def skew_deck(bench, timing, base, skew):
    deck, _ = measure.skew_deck(bench, timing, "rise", [(-skew, True)], lead=base.lead, base=base)
    return deck


def pwl_words(deck, source):
    return re.search(rf"^{source} \S+ \S+ PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()


def test_two_decks_of_one_search_differ_only_in_the_data_levels(stub_bench):
    base = metastable.grid_for(stub_bench, TIMING, -60e-12, -59e-12)
    assert base.covers(-60e-12) and base.covers(-20e-12)
    first, second = (skew_deck(stub_bench, TIMING, base, skew) for skew in (-60e-12, -20e-12))
    same_time_base(first, second)
    assert pwl_words(first, "Vclock") == pwl_words(second, "Vclock")
    assert pwl_words(first, "Vdata")[0::2] == pwl_words(second, "Vdata")[0::2]
    assert pwl_words(first, "Vdata")[1::2] != pwl_words(second, "Vdata")[1::2]


@pytest.mark.parametrize("source", ["Vclock", "Vdata"])
def test_a_point_moved_by_an_attosecond_is_caught(stub_bench, source):
    base = metastable.grid_for(stub_bench, TIMING, -60e-12, -59e-12)
    first, second = (skew_deck(stub_bench, TIMING, base, skew) for skew in (-60e-12, -20e-12))
    words = pwl_words(second, source)
    middle = 2 * (len(words) // 4)
    moved = repr(float(words[middle]) + 1e-18)
    assert moved != words[middle]
    words[middle] = moved
    line = re.search(rf"^{source} .*$", second, re.MULTILINE).group(0)
    shifted = second.replace(line, line[:line.index("PWL(")] + "PWL(" + " ".join(words) + ")")
    assert shifted != second
    with pytest.raises(StimulusError, match=f"source {source} has its points at other times"):
        same_time_base(first, shifted)


@pytest.mark.parametrize("clock_slew, data_slew", [(0.5, 0.5), (1.5, 0.01), (0.01, 1.5)])
def test_no_two_input_points_lie_closer_than_the_finer_spacing(stub_bench, clock_slew, data_slew):
    timing = measure.Timing(71.38e-12, clock_slew, data_slew, 0.0005, 1 / 40)
    base = metastable.grid_for(stub_bench, timing, -1e-12, 1e-12)
    if clock_slew != data_slew:
        assert base.clock.spacing != base.data.spacing
    assert smallest_gap(skew_deck(stub_bench, timing, base, 0.0)) >= base.fine * UNIT


@pytest.mark.parametrize("deck, message", [
    ("Vpwr vpwr 0 1.8\n", "no PWL source"),
    ("Vclock clk 0 PWL(0.0 0.0 1e-09)\nVdata d 0 PWL(0.0 0.0 1e-09 1.8)\n", "odd number"),
])
def test_source_times_refuses_a_deck_it_cannot_read(deck, message):
    with pytest.raises(StimulusError, match=message):
        source_times(deck)


def test_a_search_refuses_a_deck_whose_points_moved_and_names_itself(stub_bench):
    base = metastable.grid_for(stub_bench, TIMING, -60e-12, -59e-12)
    check = metastable.DeckCheck("nokit_cell rise")
    first, second = (skew_deck(stub_bench, TIMING, base, skew) for skew in (-60e-12, -20e-12))
    check(first)
    check(second)
    time = stimulus.source_times(first)["Vclock"][-1]
    with pytest.raises(metastable.MeasureError, match="nokit_cell rise: source Vclock"):
        check(first.replace(f" {time} ", f" {float(time) + 1e-18!r} ", 1))


# The drive

NORTON = replace(TIMING, drive="norton")


def source_lines(deck):
    return [line for line in deck.splitlines() if re.match(r"^[VIR](clock|data) ", line)]


def test_a_norton_drive_is_a_current_source_across_ten_ohm(stub_bench):
    base = metastable.grid_for(stub_bench, TIMING, -60e-12, -59e-12)
    voltage, norton = (skew_deck(stub_bench, timing, base, -20e-12) for timing in (TIMING, NORTON))
    assert [line.split()[0] for line in source_lines(norton)] == ["Iclock", "Rclock", "Idata", "Rdata"]
    for name in ("clock", "data"):
        volts, amperes = pwl_words(voltage, f"V{name}"), pwl_words(norton, f"I{name}")
        assert amperes[0::2] == volts[0::2]
        assert [float(level) for level in amperes[1::2]] == [float(level) / 10.0 for level in volts[1::2]]
        assert re.search(rf"^R{name} (\S+) 0 10(\.0)?$", norton, re.MULTILINE).group(1) == \
            re.search(rf"^I{name} 0 (\S+) PWL", norton, re.MULTILINE).group(1)
    assert set(source_times(norton)) == {"Iclock", "Idata"}


def test_a_voltage_drive_renders_the_ideal_sources_alone(stub_bench):
    # the voltage deck is the Norton deck with its source block swapped, and nothing else moved
    base = metastable.grid_for(stub_bench, TIMING, -60e-12, -59e-12)
    voltage, norton = (skew_deck(stub_bench, timing, base, -20e-12) for timing in (TIMING, NORTON))
    assert [line.split()[0] for line in source_lines(voltage)] == ["Vclock", "Vdata"]
    assert "Norton" not in voltage
    rest = [line for line in voltage.splitlines() if line not in source_lines(voltage)]
    assert rest == [line for line in norton.splitlines() if line not in source_lines(norton) and "Norton" not in line]


@pytest.mark.parametrize("drive", ["nokit", "", "Norton"])
def test_a_drive_off_the_list_is_refused(drive):
    with pytest.raises(measure.MeasureError, match="drive is not one of voltage, norton"):
        replace(TIMING, drive=drive)
    with pytest.raises(measure.MeasureError):
        measure.drive_resistance(drive)


def test_the_drive_resistance_and_the_levels_it_drives():
    points = [(0.0, 0.0), (1e-9, 1.8)]
    assert measure.drive_resistance("voltage") == 0.0 and measure.drive_resistance("norton") == 10.0
    assert measure.driven(points, "voltage") == points
    assert measure.driven(points, "norton") == [(0.0, 0.0), (1e-9, 0.18)]


@pytest.mark.parametrize("inside", [True, False])
def test_a_search_runs_no_skew_past_its_time_base(monkeypatch, stub_bench, inside):
    base = metastable.grid_for(stub_bench, TIMING, -60e-12, -59e-12)
    monkeypatch.setattr(metastable, "skew_run", lambda *args, **kwargs: "ran")
    runs = metastable.GridRuns(stub_bench, TIMING, "rise", base)
    edge = base.skews[1]
    if inside:
        assert runs(edge) == "ran" and runs.reach(-59.5e-12) == pytest.approx(edge + 59.5e-12)
    else:
        with pytest.raises(metastable.MeasureError, match="outside the time base"):
            runs(edge + 1e-21)
