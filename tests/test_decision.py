import math

import pytest

from pamet.measure import DECISION_FRACTION, MeasureError, decide

VDD = 1.8


@pytest.mark.parametrize("sign", [1, -1])
def test_band_edges(sign):
    limit = DECISION_FRACTION * VDD
    decided = "new" if sign > 0 else "old"
    assert decide(sign * limit * 1.001, VDD) == decided
    assert decide(sign * limit * 0.999, VDD) == "unresolved"


def test_balanced_loop_is_unresolved():
    assert decide(0.0, VDD) == "unresolved"


def test_garbled_voltage_fails():
    with pytest.raises(MeasureError):
        decide(math.nan, VDD)
