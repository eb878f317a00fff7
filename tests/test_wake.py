import pytest

from bench.measure import MeasurementError
from bench.wake import TANK_PERIOD, divider_moved, largest_error, wake_offset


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


@pytest.mark.parametrize("plain, flipped", [
    (-56e-12, 144e-12),
    (-56e-12, -256e-12),
    (144e-12, -56e-12),
    (-137e-12, 55e-12),
])
def test_divider_moved_by_one_tank_period(plain, flipped):
    assert divider_moved(plain, flipped) == pytest.approx(200e-12, abs=10e-12)


@pytest.mark.parametrize("plain, flipped", [
    (-56e-12, -50e-12),
    (-56e-12, 344e-12),
    (-56e-12, None),
])
def test_divider_moved_fails_when_the_edge_stays(plain, flipped):
    with pytest.raises(MeasurementError):
        divider_moved(plain, flipped)


@pytest.mark.parametrize("phase, flipped, expected", [
    (0, False, 0.0),
    (1, False, 48e-12),
    (3, False, 152e-12),
    (0, True, 200e-12),
    (2, True, 300e-12),
])
def test_wake_offset(phase, flipped, expected):
    assert TANK_PERIOD == pytest.approx(200e-12)
    assert wake_offset(phase, flipped) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("phase", [-1, 4, None])
def test_wake_offset_rejects_other_phases(phase):
    with pytest.raises((MeasurementError, TypeError)):
        wake_offset(phase, False)
