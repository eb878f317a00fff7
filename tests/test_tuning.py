import numpy as np
import pytest

from bench.measure import MeasurementError
from bench.tuning import UNREACHABLE_MV, between, crossing, figures, nearest, window_margin_mv

GRID = [0.4, 0.7, 1.0, 1.3]


def test_crossing_interpolates():
    assert crossing(GRID, [4.8, 4.9, 5.1, 5.2]) == pytest.approx(0.85)


def test_crossing_extrapolates_both_ends():
    # mean slope 400 MHz/V over the grid
    assert crossing(GRID, [5.04, 5.1, 5.3, 5.4]) == pytest.approx(0.3)
    assert crossing(GRID, [4.6, 4.7, 4.85, 4.96]) == pytest.approx(1.4)


def test_crossing_takes_the_rising_stretch():
    # the curve folds back through the target above 1.0 V
    assert crossing(GRID, [4.9, 5.1, 5.2, 4.95]) == pytest.approx(0.55)


@pytest.mark.parametrize("ghz", [[5.2, 5.1, 5.0, 4.9], [5.2, 5.2, 5.2, 5.2], [4.7, 4.9, 4.8, 4.6]])
def test_crossing_unreachable(ghz):
    assert crossing(GRID, ghz) is None


@pytest.mark.parametrize("vctrl, ghz", [
    (GRID, [4.9, 5.1]),
    ([0.4, 1.0, 0.7, 1.3], [4.8, 4.9, 5.1, 5.2]),
    (GRID, [4.8, float("nan"), 5.1, 5.2]),
    (GRID, ["4.8", "x", 5.1, 5.2]),
])
def test_crossing_rejects_garbled(vctrl, ghz):
    with pytest.raises(MeasurementError):
        crossing(vctrl, ghz)


def test_window_margin():
    assert window_margin_mv(0.5) == pytest.approx(100)
    assert window_margin_mv(1.25) == pytest.approx(50)
    assert window_margin_mv(1.45) == pytest.approx(-150)
    assert window_margin_mv(0.3) == pytest.approx(-100)
    assert window_margin_mv(None) == UNREACHABLE_MV


VCTRL3 = (0.40, 0.85, 1.30)


def bands(bottoms, widths):
    """Straight bands: each rises by its width over the window, through its middle at vmid."""
    return np.array([[b, b + w / 2, b + w] for b, w in zip(bottoms, widths)])


def test_figures_known_answer():
    found = figures(bands([5.3, 5.2, 5.1], [0.2, 0.2, 0.2]), VCTRL3)
    assert found["fmin_ghz"] == pytest.approx(5.1)
    assert found["fmax_ghz"] == pytest.approx(5.5)
    assert found["overlap_pct"] == pytest.approx(50)
    assert found["kvco_mhz_per_v"] == pytest.approx(1e3 * 0.2 / 0.9)
    assert found["band_step_mhz"] == pytest.approx(100)


@pytest.mark.parametrize("bottoms", [[5.30, 5.20, 5.15], [5.30, 5.25, 5.15]])
def test_figures_overlap_takes_the_least_pair_in_either_order(bottoms):
    found = figures(bands(bottoms, [0.2, 0.2, 0.2]), VCTRL3)
    assert found["overlap_pct"] == pytest.approx(50)


def test_figures_reject_bands_out_of_order():
    with pytest.raises(MeasurementError):
        figures(bands([5.1, 5.2, 5.3], [0.2, 0.2, 0.2]), VCTRL3)


PROBES = [0, 5, 10, 15]


def test_between_takes_the_straddling_probes():
    assert between(PROBES, [5.4, 5.2, 4.95, 4.7]) == [6, 7, 8, 9]
    assert between(PROBES, [5.6, 5.4, 5.2, 4.9]) == [11, 12, 13, 14]


@pytest.mark.parametrize("ghz, code", [([4.98, 4.9, 4.8, 4.7], 0), ([5.4, 5.3, 5.2, 5.02], 15)])
def test_target_outside_every_band(ghz, code):
    assert between(PROBES, ghz) == []
    assert nearest(PROBES, ghz) == code


@pytest.mark.parametrize("ghz, code", [([5.03, 4.99], 6), ([5.01, 4.96], 5)])
def test_nearest_in_either_order(ghz, code):
    assert nearest([5, 6], ghz) == code


@pytest.mark.parametrize("codes, ghz", [
    (PROBES, [4.7, 4.95, 5.2, 5.4]),
    (PROBES, [5.4, 5.2, 5.2, 4.7]),
    (PROBES, [5.4, 5.2, 4.95]),
    ([0, 10, 5, 15], [5.4, 5.2, 4.95, 4.7]),
    (PROBES, [5.4, float("nan"), 4.95, 4.7]),
    (PROBES, ["5.4", "x", 4.95, 4.7]),
])
def test_pick_rejects_garbled(codes, ghz):
    with pytest.raises(MeasurementError):
        between(codes, ghz)
    with pytest.raises(MeasurementError):
        nearest(codes, ghz)
