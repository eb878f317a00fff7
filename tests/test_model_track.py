import dataclasses
import json
import math
import pathlib

import pytest

from model import ramp, transfer
from model.loop import Controls, Loop
from model.parameters import Parameters, ParameterError
from test_model import nominal as plain

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 6.4e-9
# 355 MHz over 1 ms
SLOPE = 3.55e11


def nominal(**changes):
    """The model tests' nominal loop with the tracking path switched on."""
    return plain(**{"track_rate_per_s": 1.2e4, "ktrack_hz_per_v": 100e6, **changes})


def run(loop, controls, periods):
    for _ in range(periods):
        result = loop.period(controls)
    return result


OPEN = Controls(band=8, vco_en=True, track_hold=False)
CLOSED = Controls(band=8, vco_en=True, cp_en=True, release=True, track_hold=False)


# integrator

def test_held_path_keeps_vtrack():
    loop = Loop(nominal(), band=8, vctrl=0.95, vtrack=0.9)
    assert run(loop, Controls(band=8, vco_en=True), 200).vtrack_v == 0.9
    assert run(loop, dataclasses.replace(OPEN, track_hold=True), 200).vtrack_v == 0.9


def test_cal_presets_vtrack_to_vmid():
    loop = Loop(nominal(), band=8, vctrl=0.95, vtrack=1.1)
    assert loop.period(Controls(band=8, vco_en=True, cal=True)).vtrack_v == 0.85


@pytest.mark.parametrize("offset", [0.1, -0.05])
def test_vtrack_slope_is_rate_times_offset(offset):
    loop = Loop(nominal(), band=8, vctrl=0.85 + offset)
    result = run(loop, OPEN, 1000)
    assert result.vtrack_v - 0.85 == pytest.approx(1.2e4 * offset * 1000 * PERIOD, rel=1e-9)
    assert result.vctrl_v == pytest.approx(0.85 + offset)


def test_oscillator_follows_vtrack():
    # the phase gained by a vtrack ramp is ktrack times the rate times the offset times t^2/2
    tracked = Loop(nominal(), band=8, vctrl=0.95)
    plain = Loop(nominal(track_rate_per_s=0.0), band=8, vctrl=0.95)
    run(tracked, OPEN, 1000)
    run(plain, OPEN, 1000)
    time = 1000 * PERIOD
    assert tracked.phase - plain.phase == pytest.approx(100e6 * 1.2e4 * 0.1 * time ** 2 / 2, rel=1e-6)
    assert tracked.frequency() - plain.frequency() == pytest.approx(100e6 * 1.2e4 * 0.1 * time, rel=1e-6)


def test_window_clamp():
    loop = Loop(nominal(), band=8, vctrl=0.95, vtrack=1.299)
    assert run(loop, OPEN, 1000).vtrack_v == 1.30
    loop.vctrl = loop.c1 = 0.75
    assert run(loop, OPEN, 1000).vtrack_v == pytest.approx(1.30 - 1.2e4 * 0.1 * 1000 * PERIOD, rel=1e-9)

    loop = Loop(nominal(), band=8, vctrl=0.75, vtrack=0.401)
    assert run(loop, OPEN, 1000).vtrack_v == 0.40
    assert run(loop, OPEN, 10).vtrack_v == 0.40


# drift input

def test_drift_adds_phase_and_frequency():
    drifting = Loop(nominal(), band=8, drift=lambda time: 1e12 * time)
    plain = Loop(nominal(), band=8)
    held = Controls(band=8, vco_en=True)
    run(drifting, held, 100)
    run(plain, held, 100)
    time = 100 * PERIOD
    assert drifting.phase - plain.phase == pytest.approx(1e12 * time ** 2 / 2, rel=1e-9)
    assert drifting.frequency() - plain.frequency() == pytest.approx(1e12 * time, rel=1e-9)


@pytest.mark.parametrize("step_hz", [2e6, -2e6])
def test_drift_is_taken_by_vtrack(step_hz):
    # tracking time constant kvco / (ktrack rate) of 10 us
    parameters = nominal(track_rate_per_s=2e5)
    loop = Loop(parameters, band=8, drift=lambda time: step_hz)
    early = run(loop, CLOSED, round(3e-6 / PERIOD))
    offset = step_hz / 200e6
    assert early.vctrl_v - 0.85 == pytest.approx(-offset * math.exp(-0.3), rel=0.03)

    late = run(loop, CLOSED, round(47e-6 / PERIOD))
    assert abs(late.vctrl_v - 0.85) < 0.05 * abs(offset)
    assert late.vtrack_v - 0.85 == pytest.approx(-step_hz / 100e6 * (1 - math.exp(-5)), rel=0.01)
    assert abs(late.error_s) < 0.1e-12


# transfer functions

def test_track_unity_known_answer():
    unity, ratio = transfer.track_unity(nominal(track_rate_per_s=1e4), 200e6, 100e6)
    assert unity == pytest.approx(5e3 / (2 * math.pi), rel=1e-9)
    assert ratio == pytest.approx(5e3 * 15e3 * 40e-12, rel=1e-9)


def test_tracking_makes_the_loop_type_three():
    parameters = nominal()

    def fall(ktrack):
        low, high = transfer.open_loop(parameters, 2j * math.pi * 1.0, 200e6, 1.0, ktrack), \
            transfer.open_loop(parameters, 2j * math.pi * 10.0, 200e6, 1.0, ktrack)
        return abs(low) / abs(high)
    assert fall(0.0) == pytest.approx(100, rel=0.01)
    assert fall(120e6) == pytest.approx(1000, rel=0.02)


def test_tracking_moves_bandwidth_and_peaking_under_one_percent():
    effect = transfer.tracking_effect(nominal(), 200e6, 120e6)
    assert effect["bandwidth_hz"] == pytest.approx(3.2e6, rel=0.03)
    assert 0 < effect["bandwidth_change"] < 0.01
    assert 0 < effect["peaking_change_db"] < 0.01 * effect["peaking_db"]
    assert effect["track_ratio"] < 0.01
    same = transfer.tracking_effect(nominal(), 200e6, 0.0)
    assert same["tracked_bandwidth_hz"] == same["bandwidth_hz"]


@pytest.mark.parametrize("gains", [(0.0, 100e6), (200e6, -1.0), (200e6, float("nan"))])
def test_garbled_gains_fail(gains):
    with pytest.raises(ParameterError):
        transfer.tracking_effect(nominal(), *gains)


# temperature ramp

def extremes(start_hz, drift_hz, ktrack=100e6, kvco=200e6):
    other = start_hz + drift_hz
    return dict(f_hot_hz=start_hz, f_cold_hz=other, kvco_hot=kvco, kvco_cold=kvco,
                ktrack_hot=ktrack, ktrack_cold=ktrack)


def type_two_error(parameters, slope_hz_per_s, kvco):
    """Steady-state detector error under a frequency ramp with the tracking path off.

    vctrl must ramp at -slope/kvco, which takes a charge of (C1 + C2) slope T / kvco a period
    from the pump, and the pump gives I times the error.
    """
    p = parameters
    return -slope_hz_per_s * (p.c1_f + p.c2_f) * p.period_s / (kvco * 0.5 * (p.up_a + p.down_a))


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_without_tracking_meets_the_type_two_error(sign):
    parameters = nominal(track_rate_per_s=0.0)
    length = 40e-6
    table = extremes(5.0e9, sign * SLOPE * length)
    if sign < 0:
        table = dict(table, f_hot_hz=table["f_cold_hz"], f_cold_hz=table["f_hot_hz"])
    result = ramp.ramp(parameters, table, "hot" if sign > 0 else "cold", length)
    expected = type_two_error(parameters, sign * SLOPE, 200e6)
    assert expected == pytest.approx(-sign * 3.22e-12, rel=0.01)
    assert result.worst_error_s == pytest.approx(expected, rel=1e-3)
    assert result.final_error_s == pytest.approx(expected, rel=1e-3)
    assert result.vctrl_v - 0.85 == pytest.approx(-sign * SLOPE * length / 200e6, rel=0.01)
    assert result.vtrack_v == 0.85
    assert not (result.left_window or result.vctrl_limited or result.vtrack_limited)


def test_ramp_with_tracking_ends_with_no_error():
    # type III: vtrack takes the whole ramp, and vctrl rests at -slope / (ktrack rate) from vmid
    parameters = nominal(track_rate_per_s=2e5)
    length = 60e-6
    result = ramp.ramp(parameters, extremes(5.0e9, SLOPE * length, ktrack=200e6), "hot", length)
    assert result.vctrl_v - 0.85 == pytest.approx(-SLOPE / (200e6 * 2e5), rel=2e-3)
    assert abs(result.final_error_s) < 0.01 * abs(type_two_error(parameters, SLOPE, 200e6))
    assert 0.5 < result.worst_error_s / type_two_error(parameters, SLOPE, 200e6) < 1.0
    travel = SLOPE * length / 200e6
    assert result.vtrack_v - 0.85 == pytest.approx(-(travel + (result.vctrl_v - 0.85)), rel=1e-3)


def test_ramp_beyond_both_windows_loses_lock():
    # vtrack reaches 9 MHz and vctrl 20 MHz, so the ramp outruns them at 14.5 us, and the
    # phase then leaves the window in about 0.45 us
    parameters = nominal(track_rate_per_s=1e6, vctrl_min_v=0.75, vctrl_max_v=0.95)
    result = ramp.ramp(parameters, extremes(5.0e9, -60e6, ktrack=20e6), "hot", 30e-6)
    assert result.vtrack_limited and result.vctrl_limited and result.left_window
    assert (result.vctrl_v, result.vtrack_v) == (0.95, 1.30)
    assert result.left_at_s == pytest.approx(14.5e-6 + 0.45e-6, abs=0.5e-6)


# garbled input

@pytest.mark.parametrize("change", [
    {"ktrack_hz_per_v": [100e6] * 15},
    {"ktrack_hz_per_v": -1e6},
    {"ktrack_hz_per_v": "100M"},
    {"ktrack_hz_per_v": [100e6] * 15 + [float("nan")]},
    {"track_rate_per_s": -1.0},
    {"track_rate_per_s": float("inf")},
    {"track_rate_per_s": None},
    {"vtrack_min_v": 0.9},
    {"vtrack_max_v": 0.8},
    {"vtrack_max_v": "1.3"},
])
def test_garbled_tracking_parameters_fail(change):
    with pytest.raises(ParameterError):
        nominal(**change)


def test_older_files_load_with_tracking_off():
    parameters = Parameters.from_json(CASES / "model_tt.json")
    assert parameters.track_rate_per_s == 0.0 and parameters.ktrack_hz_per_v == [0.0] * 16
    assert (parameters.vtrack_min_v, parameters.vtrack_max_v) == (0.40, 1.30)


def test_tracking_round_trip(tmp_path):
    parameters = nominal(ktrack_hz_per_v=[90e6 + k * 1e6 for k in range(16)])
    parameters.to_json(tmp_path / "p.json", "test")
    assert Parameters.from_json(tmp_path / "p.json") == parameters
    content = json.loads((tmp_path / "p.json").read_text())
    content["ktrack_hz_per_v"] = content["ktrack_hz_per_v"][:8]
    (tmp_path / "p.json").write_text(json.dumps(content))
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "p.json")


def test_drift_must_be_a_function():
    with pytest.raises(ParameterError):
        Loop(nominal(), band=8, drift=1e6)


@pytest.mark.parametrize("table", [
    {key: value for key, value in extremes(5.0e9, 1e6).items() if key != "kvco_cold"},
    dict(extremes(5.0e9, 1e6), band=8),
    dict(extremes(5.0e9, 1e6), kvco_hot="200M"),
    dict(extremes(5.0e9, 1e6), kvco_cold=0.0),
    dict(extremes(5.0e9, 1e6), ktrack_hot=-1.0),
    dict(extremes(5.0e9, 1e6), f_cold_hz=float("nan")),
    [5.0e9, 5.001e9],
])
def test_garbled_extremes_fail(table):
    with pytest.raises(ParameterError):
        ramp.ramp(nominal(), table, "hot", 1e-6)


def test_ramp_needs_a_known_start_edges_and_a_lock_point():
    with pytest.raises(ParameterError):
        ramp.ramp(nominal(), extremes(5.0e9, 1e6), "warm", 1e-6)
    with pytest.raises(ParameterError):
        ramp.ramp(nominal(), extremes(5.0e9, 1e6), "hot", 1e-9)
    # 200 MHz from the target needs a vctrl of 1.85 V
    with pytest.raises(ParameterError):
        ramp.ramp(nominal(), extremes(4.8e9, 1e6), "hot", 1e-6)
