from types import SimpleNamespace

import pytest

from pamet import measure
from pamet.ngspice import Result

PS = 1e-12
SEGMENT = 2e-9
CAPTURES = [3e-9, 5e-9]


def fake_nldm(monkeypatch, rise_after, fall_after=300 * PS):
    """nldm_run on made-up crossings: output rise rise_after its capture edge, fall fall_after its own."""
    monkeypatch.setattr(measure, "nldm_deck", lambda *args: ("* nldm test deck\n", list(CAPTURES)))
    measures = {}
    for sense, capture, after in (("rise", CAPTURES[0], rise_after), ("fall", CAPTURES[1], fall_after)):
        measures[f"{sense}_mid"] = capture + after
        measures[f"{sense}_lower"] = capture + after - 20 * PS
        measures[f"{sense}_upper"] = capture + after + 30 * PS
    monkeypatch.setattr(measure.sim, "run", lambda deck, needs=(): Result("nldm", 0, measures))
    bench = SimpleNamespace(cell="nokit_cell", conventions=SimpleNamespace(slew_derate_from_library=0.5))
    return measure.nldm_run(bench, 0.5, 0.01, 0.5, SEGMENT, 1 * PS)


def test_delay_and_transition_against_a_hand_calculation(monkeypatch):
    edges = fake_nldm(monkeypatch, 400 * PS)
    assert edges["rise"].delay == pytest.approx(400 * PS, rel=1e-9)
    # 20% to 80% in 50 ps over a derate of 0.5
    assert edges["rise"].transition == pytest.approx(100 * PS, rel=1e-9)
    assert edges["fall"].delay == pytest.approx(300 * PS, rel=1e-9)


@pytest.mark.parametrize("after,inside", [(0.49 * SEGMENT, True), (0.51 * SEGMENT, False)])
def test_output_edge_just_past_half_its_segment_fails(monkeypatch, after, inside):
    if inside:
        assert fake_nldm(monkeypatch, after)["rise"].delay == pytest.approx(after, rel=1e-9)
    else:
        with pytest.raises(measure.MeasureError, match="outside its capture segment"):
            fake_nldm(monkeypatch, after)


def test_output_edge_before_its_capture_fails(monkeypatch):
    with pytest.raises(measure.MeasureError, match="outside its capture segment"):
        fake_nldm(monkeypatch, 300 * PS, fall_after=-10 * PS)


def pwl_times(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source))
    values = [float(word) for word in line.split("PWL(", 1)[1].rstrip(")").split()]
    return values[0::2], values[1::2]


def test_the_clock_to_output_deck_stores_then_captures_one_then_zero_in_order():
    from pamet import corners

    bench = measure.Bench.make("sky130_fd_sc_hd__dfxtp_1", corners.corner("tt_025C_1v80"))
    deck, captures = measure.nldm_deck(bench, 0.5, 0.01, 0.5, SEGMENT, 1 * PS)
    clock_times, clock_levels = pwl_times(deck, "Vclock")
    data_times, data_levels = pwl_times(deck, "Vdata")
    assert all(later > earlier for earlier, later in zip(clock_times, clock_times[1:]))
    assert all(later > earlier for earlier, later in zip(data_times, data_times[1:]))

    # three rising CLK edges a segment apart: the store, then the two captures that the deck returns
    rising = [time for time, level, previous in zip(clock_times[1:], clock_levels[1:], clock_levels)
              if previous < 0.9 <= level]
    assert len(rising) == 3
    assert captures[0] > rising[0] and captures[1] - captures[0] == pytest.approx(SEGMENT)
    assert captures[0] - rising[0] == pytest.approx(SEGMENT, rel=0.05)

    # D rises between the store and the first capture, and falls between the two captures
    up = next(time for time, level, previous in zip(data_times[1:], data_levels[1:], data_levels) if previous < 0.9 <= level)
    down = next(time for time, level, previous in zip(data_times[1:], data_levels[1:], data_levels)
                if previous > 0.9 >= level)
    assert rising[0] < up < captures[0] < down < captures[1]

    # the output's rise is timed after the first capture and its fall after the second
    assert f"TD={captures[0]!r}" in next(line for line in deck.splitlines() if "rise_mid" in line)
    assert f"TD={captures[1]!r}" in next(line for line in deck.splitlines() if "fall_mid" in line)
