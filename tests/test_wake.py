import pytest

from bench.measure import MeasurementError
from bench.wake import largest_error


@pytest.mark.parametrize("runs", [
    [[100e-12, -320e-12], [250e-12, 40e-12]],
    [[250e-12, 40e-12], [100e-12, -320e-12]],
    [[-320e-12, 100e-12], [40e-12, 250e-12]],
])
def test_largest_error_in_any_order(runs):
    assert largest_error(runs) == pytest.approx(320e-12)


def test_largest_error_needs_runs():
    with pytest.raises(MeasurementError):
        largest_error([])
    with pytest.raises(MeasurementError):
        largest_error([[]])
