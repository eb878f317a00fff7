import pytest

from bench.loop import window_need
from bench.measure import MeasurementError


@pytest.mark.parametrize("settled, spread, expected", [
    (-20.0, 8.0, 29.0),
    (20.0, 8.0, 29.0),
    (3.0, 30.0, 23.0),
    (30.0, 3.0, 36.5),
])
def test_window_need(settled, spread, expected):
    assert window_need(settled * 1e-12, spread * 1e-12) == pytest.approx(expected * 1e-12)


@pytest.mark.parametrize("settled, spread", [(10e-12, -2e-12), (None, 2e-12), (10e-12, float("nan"))])
def test_window_need_rejects_garbled(settled, spread):
    with pytest.raises(MeasurementError):
        window_need(settled, spread)
