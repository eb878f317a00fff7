import numpy as np
import pytest

from bench import loop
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


# ten cycles on transistors

def tank(periods, cycles_each, tank_period=200e-12):
    """A tank swing with cycles_each cycles in each of periods, and feedback edges between them."""
    edges, time, swing, start = [0.0], [], [], 0.0
    for cycles in cycles_each[:periods]:
        t = np.linspace(start, start + cycles * tank_period, cycles * 40, endpoint=False)
        time.append(t)
        swing.append(np.sin(2 * np.pi * (t - start) / tank_period - 0.1))
        start += cycles * tank_period
        edges.append(start)
    return np.concatenate(time), np.concatenate(swing), np.array(edges[:-1]) + 10e-12


def test_divide_ratios_known_answer():
    time, swing, edges = tank(4, [32, 32, 31, 33])
    assert list(loop.divide_ratios(time, swing, edges)) == [32, 32, 31]


def test_divide_ratios_need_the_tank_over_every_period():
    time, swing, edges = tank(3, [32, 32, 32])
    with pytest.raises(MeasurementError):
        loop.divide_ratios(time, swing, np.append(edges, time[-1] + 1e-9))
    with pytest.raises(MeasurementError):
        loop.divide_ratios(time, swing, edges[::-1])


STEP_AT = 60e-9
TIMES = 40e-9 + 6.4e-9 * np.arange(10)


def test_correction_known_answer_and_sign():
    errors = np.array([0, 1, -1, 0, -100, -96, -92, -88, -84, -80]) * 1e-12
    assert loop.correction(TIMES, errors, STEP_AT) == pytest.approx(20e-12)
    assert loop.correction(TIMES, -errors, STEP_AT) == pytest.approx(20e-12)
    growing = np.array([0, 1, -1, 0, -100, -104, -108, -112, -116, -120]) * 1e-12
    assert loop.correction(TIMES, growing, STEP_AT) == pytest.approx(-20e-12)


@pytest.mark.parametrize("times, errors", [
    (TIMES[:3], np.zeros(3)),
    (TIMES, np.zeros(9)),
    (TIMES, np.zeros(10)),
    (TIMES, np.array([0, 0, 0, 0, -1e-10, np.nan, 0, 0, 0, 0])),
    (TIMES[4:], np.linspace(-1e-10, -8e-11, 6)),
])
def test_correction_rejects_garbled(times, errors):
    with pytest.raises(MeasurementError):
        loop.correction(times, errors, STEP_AT)


# four-cycle pattern of the settled error

def settled_series(pattern_ps, cycles=40, trend_ps=3.0, offset_ps=2.0):
    times = 1e-6 + np.arange(cycles) * 6.4e-9
    errors = [offset_ps + pattern_ps[k % 4] + trend_ps * k / cycles for k in range(cycles)]
    return times, 1e-12 * np.array(errors)


def test_four_cycle_known_answer():
    times, errors = settled_series([2.5, 0.5, -2.5, -0.5])
    assert loop.four_cycle(times, errors) == pytest.approx(2.5e-12, rel=0.02)


def test_four_cycle_takes_the_pattern_in_any_order():
    for pattern in ([0.0, 4.0, 0.0, -1.0], [-1.0, 0.0, 4.0, 0.0], [4.0, -1.0, 0.0, 0.0]):
        times, errors = settled_series(pattern)
        assert loop.four_cycle(times, errors) == pytest.approx(2.5e-12, rel=0.03)


def test_four_cycle_ignores_a_steady_error_and_trend():
    times, errors = settled_series([0.0] * 4, trend_ps=5.0, offset_ps=-20.0)
    assert loop.four_cycle(times, errors) == pytest.approx(0.0, abs=1e-15)


def test_four_cycle_rejects_broken_series():
    times, errors = settled_series([2.5, 0.5, -2.5, -0.5])
    with pytest.raises(MeasurementError):
        loop.four_cycle(times[:20], errors[:20])
    with pytest.raises(MeasurementError):
        loop.four_cycle(np.delete(times, 30), np.delete(errors, 30))
    with pytest.raises(MeasurementError):
        loop.four_cycle(times, np.where(np.arange(errors.size) == 35, np.nan, errors))
    with pytest.raises(MeasurementError):
        loop.four_cycle(times, errors[:-1])
    with pytest.raises(MeasurementError):
        loop.four_cycle(times, errors, cycles=30)


# vctrl's swing over the periods after the step

def test_period_swing_known_answer():
    time = np.linspace(0.0, 100e-9, 10001)
    vctrl = 0.9 + 0.02 * np.sin(2 * np.pi * time / 80e-9) + 0.01 * np.sin(2 * np.pi * 5e9 * time)
    edges = np.arange(0.0, 100e-9, 10e-9)
    low, high = loop.period_swing(time, vctrl, edges, 15e-9)
    means = [np.mean(vctrl[(time >= a) & (time <= b)]) for a, b in zip(edges[2:], edges[3:])]
    assert low == pytest.approx(min(means), abs=2e-5)
    assert high == pytest.approx(max(means), abs=2e-5)
    assert high - low > 0.03


def test_period_swing_needs_periods_after_the_step():
    time = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        loop.period_swing(time, np.full(time.size, 0.9), np.array([10e-9, 20e-9, 90e-9]), 50e-9)
