import pathlib

import numpy as np
import pytest

from bench import measure
from bench.measure import (MeasurementError, check_start, count_rises, crossings, drift, frequency,
                           phase_errors, read_table, settled_error, supply_power, time_mean, worst)

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = " time  v(ref)\n"


def test_read_table_drops_repeated_time():
    table = read_table(CASES / "wrdata_small.txt")
    assert list(table) == ["time", "v(ref)", "i(vdd)"]
    np.testing.assert_allclose(table["time"], [0, 100e-12, 200e-12, 300e-12])
    np.testing.assert_allclose(table["v(ref)"], [0, 0.9, 1.8, 1.8])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    HEADER,
    HEADER + " 0 0\n",
    HEADER + " 0 0\n 1e-10 0.5 7\n",
    HEADER + " 0 0\n 1e-10 0.5e\n",
    HEADER + " 0 0\n 1e-10 nan\n",
    HEADER + " 0 0\n 2e-10 0.5\n 1e-10 0.7\n",
    HEADER + " 0 0\n 0 0.5\n",
    " v(ref) time\n 0 0\n 1e-10 0.5\n",
])
def test_read_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path)


@pytest.mark.parametrize("name", ["wrdata_truncated.txt", "missing.txt"])
def test_read_table_rejects_case(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


def test_frequency_of_nonuniform_sine():
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(2e-12, 6e-12, 20000))
    value = 0.9 + 0.4 * np.sin(2 * np.pi * 5.0e9 * time + 0.3)
    assert frequency(time, value, 0.9) == pytest.approx(5.0e9, rel=1e-4)
    assert frequency(time, value, 0.9, start=20e-9, stop=60e-9) == pytest.approx(5.0e9, rel=1e-4)
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.9, start=20e-9, stop=20.3e-9)


def test_crossings_of_square_wave():
    period = 1e-9
    shape = [(0, 0), (0.25, 0), (0.35, 1.8), (0.75, 1.8), (0.85, 0)]
    time = np.array([(cycle + phase) * period for cycle in range(4) for phase, _ in shape])
    value = np.array([level for cycle in range(4) for _, level in shape])
    cycles = np.arange(4) * period

    np.testing.assert_allclose(crossings(time, value, 0.9, "rise"), cycles + 0.3 * period)
    np.testing.assert_allclose(crossings(time, value, 0.9, "fall"), cycles + 0.8 * period)
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.9, "both")


@pytest.mark.parametrize("time, value", [
    ([0, 2, 1, 3], [0, 1, 0, 1]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 1, 2], ["0", "x", "1"]),
    ([], []),
])
def test_crossings_rejects_bad_waveform(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5, "rise")


def test_phase_error_positive_when_fb_lags():
    ref = np.arange(10) * 6.4e-9
    fb = np.delete(ref + 20e-12, 4)
    times, errors = phase_errors(ref, fb)
    np.testing.assert_allclose(times, np.delete(ref, 4))
    np.testing.assert_allclose(errors, 20e-12, rtol=1e-9)

    times, errors = phase_errors(ref, ref - 35e-12)
    np.testing.assert_allclose(errors, -35e-12, rtol=1e-9)


@pytest.mark.parametrize("ref, fb", [
    ([0.0], [1e-12]),
    ([0.0, 6.4e-9], []),
    ([0.0, 6.4e-9, 12.8e-9], [40e-9]),
    ([0.0, 6.4e-9, 3.2e-9], [1e-12]),
])
def test_phase_errors_rejects_unpaired(ref, fb):
    with pytest.raises(MeasurementError):
        phase_errors(ref, fb)


def test_settled_error_over_last_window():
    times = np.arange(10) * 6.4e-9
    errors = np.array([200, 120, 60, 30, 15, 5, 12, 8, 11, 9]) * 1e-12
    mean, spread = settled_error(times, errors, 4 * 6.4e-9 - 1e-12)
    assert mean == pytest.approx(10e-12)
    assert spread == pytest.approx(4e-12)
    with pytest.raises(MeasurementError):
        settled_error(times, errors, 6.4e-9)


@pytest.mark.parametrize("values, expected", [
    ([-3, 2], -3), ([2, -3], -3), ([3, -2], 3), ([-2, 3], 3),
])
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.inf], None])
def test_worst_rejects_missing(values):
    with pytest.raises(MeasurementError):
        worst(values)


def test_supply_power_of_trapezoid_current():
    time = np.array([0, 1, 2, 3]) * 1e-9
    current = np.array([0, -2, -2, 0]) * 1e-3
    assert supply_power(time, current, 1.8, 0, 3e-9) == pytest.approx(2.4e-3)
    assert supply_power(time, current, 1.8, 0.5e-9, 2.5e-9) == pytest.approx(3.15e-3)
    with pytest.raises(MeasurementError):
        supply_power(time, current, 1.8, 1e-9, 4e-9)
    with pytest.raises(MeasurementError):
        supply_power(time, current, 1.8, 2e-9, 1e-9)


def test_check_start_passes_held_conditions():
    table = {"time": np.array([0.0, 4e-12]), "v(vctrl)": np.array([0.8818, 0.8820]),
             "v(c1)": np.array([0.8790, 0.8791])}
    check_start(table, {"v(vctrl)": 0.8806, "v(c1)": 0.8806}, 0.003)


@pytest.mark.parametrize("first", [0.364, 0.8876, 0.8736])
def test_check_start_names_the_lost_node(first):
    table = {"time": np.array([0.0, 4e-12]), "v(vctrl)": np.array([0.8806, 0.8806]),
             "v(c1)": np.array([first, first])}
    with pytest.raises(MeasurementError, match=r"v\(c1\).*0\.8806 V given, %.4f V" % first):
        check_start(table, {"v(vctrl)": 0.8806, "v(c1)": 0.8806}, 0.005)


@pytest.mark.parametrize("table, wanted", [
    ({"time": np.array([0.0, 1e-12])}, {"v(c1)": 0.88}),
    ({"time": np.array([0.0, 1e-12]), "v(c1)": np.array([])}, {"v(c1)": 0.88}),
    ({"time": np.array([0.0, 1e-12]), "v(c1)": np.array([np.nan, 0.88])}, {"v(c1)": 0.88}),
    ({"time": np.array([0.0, 1e-12]), "v(c1)": np.array([0.88, 0.88])}, {}),
])
def test_check_start_fails_without_data(table, wanted):
    with pytest.raises(MeasurementError):
        check_start(table, wanted, 0.005)


def test_time_mean_weights_by_time():
    time = np.array([0.0, 1.0, 4.0])
    value = np.array([0.0, 2.0, 2.0])
    assert time_mean(time, value, 0.0, 4.0) == pytest.approx(7.0 / 4)
    assert time_mean(time, value, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        time_mean(time, value, 3.0, 5.0)


@pytest.mark.parametrize("slope", [5e-12 / 100e-9, -5e-12 / 100e-9])
def test_drift_of_ramp_with_ripple(slope):
    times = np.arange(200) * 6.4e-9
    ripple = 1.5e-12 * np.where(np.arange(200) % 2, 1, -1)
    errors = -30e-12 + slope * times + ripple
    assert drift(times, errors, 100e-9) == pytest.approx(slope * 100e-9, abs=1e-12)


def test_drift_ignores_the_early_transient():
    times = np.arange(200) * 6.4e-9
    errors = np.where(times < 1e-6, 200e-12, -20e-12)
    assert drift(times, errors, 100e-9) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("times, errors, window", [
    (np.arange(10) * 6.4e-9, np.zeros(10), 12e-9),
    (np.arange(10) * 6.4e-9, np.zeros(9), 100e-9),
    (np.arange(10) * 6.4e-9, np.zeros(10), 0.0),
    (np.arange(10) * 6.4e-9, np.full(10, np.nan), 100e-9),
])
def test_drift_rejects_short_or_garbled(times, errors, window):
    with pytest.raises(MeasurementError):
        drift(times, errors, window)


def test_count_rises_inside_window_only():
    time = np.linspace(0, 10e-9, 10001)
    wide = np.zeros_like(time)
    for start in (1e-9, 4e-9, 7e-9, 9e-9):
        wide[(time >= start) & (time < start + 0.3e-9)] = 1.8
    assert count_rises(time, wide, 0.9, 0.0, 10e-9) == 4
    assert count_rises(time, wide, 0.9, 3e-9, 8e-9) == 2
    assert count_rises(time, 1.8 - wide, 0.9, 3e-9, 8e-9) == 2
    assert count_rises(time, np.zeros_like(time), 0.9, 3e-9, 8e-9) == 0
    with pytest.raises(MeasurementError):
        count_rises(time, wide, 0.9, 3e-9, 12e-9)
    with pytest.raises(MeasurementError):
        count_rises(time[:-1], wide, 0.9, 3e-9, 8e-9)


def test_input_delay_known_answer():
    source = np.arange(5) * 6.4e-9
    assert measure.input_delay(source, source + 0.55e-9, 6.4e-9) == pytest.approx(0.55e-9)


def test_input_delay_takes_the_median_over_an_odd_edge():
    source = np.arange(5) * 6.4e-9
    delayed = source + np.array([0.5, 0.5, 0.9, 0.5, 0.5]) * 1e-9
    assert measure.input_delay(source, delayed, 6.4e-9) == pytest.approx(0.5e-9)


def test_input_delay_does_not_pair_an_edge_with_an_earlier_one():
    # a delayed edge before its source edge belongs to the period before
    source = np.arange(1, 6) * 6.4e-9
    delayed = source - 0.2e-9
    assert measure.input_delay(source, delayed, 6.4e-9) == pytest.approx(6.2e-9)


@pytest.mark.parametrize("source, delayed", [
    ([], [1e-9]),
    ([0.0, 6.4e-9], []),
    ([0.0, 6.4e-9, 12.8e-9], [20e-9]),
    ([0.0, "x"], [1e-9, 7e-9]),
])
def test_input_delay_refuses_missing_or_garbled_edges(source, delayed):
    with pytest.raises(measure.MeasurementError):
        measure.input_delay(source, delayed, 6.4e-9)
