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
