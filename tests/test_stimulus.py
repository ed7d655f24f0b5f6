from types import SimpleNamespace

import pytest

from pamet.stimulus import Edge, StimulusError, densify, edge_length, edge_shape, waveform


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
