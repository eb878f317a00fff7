import dataclasses
import json
import math
import pathlib
import re

import numpy as np
import pytest

from model import coldstart, relock, spur, transfer
from model.loop import Controls, Loop
from model.parameters import Parameters, ParameterError


def nominal(**changes):
    values = dict(
        corner="tt",
        band_hz=[5.0e9 - (code - 8) * 47e6 for code in range(16)],
        kvco_hz_per_v=[200e6] * 16,
        vmid_v=0.85,
        up_a=150e-6,
        down_a=150e-6,
        reset_s=300e-12,
        leakage_a=0.0,
        r_ohm=15e3,
        c1_f=40e-12,
        c2_f=2.5e-12,
        latency_s=0.0,
        window_s=40e-12,
        droop_v_per_s=0.0,
        park_offset_v=0.0,
    )
    values.update(changes)
    return Parameters(**values)


def step_response(parameters, step_s, periods):
    loop = Loop(parameters, band=8, vctrl=relock.lock_vctrl(parameters, 8))
    closed = Controls(band=8, vco_en=True, cp_en=True, release=True)
    for _ in range(20):
        loop.period(closed)
    loop.shift_reference(step_s)
    loop.period(closed)
    times, errors = [], []
    for _ in range(periods):
        result = loop.period(closed)
        times.append(loop.time)
        errors.append(result.error_s)
    times = np.array(times)
    return times - times[0], np.array(errors)


# second-order loop of the architecture

def test_natural_frequency_and_damping():
    wn, zeta = transfer.natural(nominal(), 200e6)
    assert wn == pytest.approx(4.84e6, rel=0.01)
    assert zeta == pytest.approx(1.45, rel=0.01)


def test_bandwidth_and_peaking():
    bandwidth, peaking = transfer.response(nominal(), 200e6)
    assert bandwidth == pytest.approx(3.2e6, rel=0.03)
    assert peaking == pytest.approx(1.1, abs=0.1)


def test_bandwidth_follows_loop_gain():
    low, _ = transfer.response(nominal(), 200e6, 0.5)
    high, _ = transfer.response(nominal(), 200e6, 2.0)
    assert low < 2.5e6 < 3.2e6 < high


def test_poles_without_c2():
    found = sorted(-transfer.poles(nominal(c2_f=1e-18), 200e6).real)
    assert found[0] == pytest.approx(1.94e6, rel=0.02)
    assert found[1] == pytest.approx(12.1e6, rel=0.02)


def test_phase_step_decays_on_both_poles():
    times, errors = step_response(nominal(c2_f=0.1e-12), 100e-12, 600)
    # the reference moved late, so the feedback edge leads
    assert errors[0] == pytest.approx(-100e-12, rel=0.02)
    tail = (times > 1.5e-6) & (times < 3.0e-6)
    slow = -np.polyfit(times[tail], np.log(np.abs(errors[tail])), 1)[0]
    assert slow == pytest.approx(1.94e6, rel=0.05)
    # take the slow term out of the early response to see the fast one
    amplitude = math.exp(np.polyfit(times[tail], np.log(np.abs(errors[tail])), 1)[1])
    fast_part = errors - np.sign(errors[tail][0]) * amplitude * np.exp(-slow * times)
    head = (times > 20e-9) & (times < 200e-9)
    fast = -np.polyfit(times[head], np.log(np.abs(fast_part[head])), 1)[0]
    assert fast == pytest.approx(12.1e6, rel=0.15)


def test_step_settles_to_zero_and_flags():
    times, errors = step_response(nominal(), -100e-12, 500)
    assert errors[0] == pytest.approx(100e-12, rel=0.02)
    assert abs(errors[-1]) < 2e-12


# spur

def test_spur_known_answer():
    time = np.linspace(0, 20 / 156.25e6, 4001)
    ripple = 0.85 + 15e-3 * np.sin(2 * math.pi * 156.25e6 * time) + 10e-3 * np.sin(2 * math.pi * 5e9 * time)
    found = spur.amplitude(time, ripple, 156.25e6, 10)
    assert found == pytest.approx(15e-3, rel=0.01)
    assert spur.spur_dbc(found, 200e6, 156.25e6) == pytest.approx(-40.4, abs=0.1)


def test_spur_ignores_a_ramp():
    time = np.linspace(0, 10 / 156.25e6, 2001)
    found = spur.amplitude(time, 0.8 + 1e3 * time + 1e-3 * np.cos(2 * math.pi * 156.25e6 * time), 156.25e6, 8)
    assert found == pytest.approx(1e-3, rel=0.02)


def test_spur_short_record_fails():
    time = np.linspace(0, 2 / 156.25e6, 200)
    with pytest.raises(ParameterError):
        spur.amplitude(time, np.zeros_like(time), 156.25e6, 4)


# parameters

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    nominal().to_json(path, "model bench, tt")
    assert list(json.loads(path.read_text()))[0] == "note"
    assert Parameters.from_json(path) == nominal()
    assert Parameters.note(path) == "model bench, tt"


@pytest.mark.parametrize("change", [
    {"band_hz": [5e9] * 16},
    {"band_hz": [5e9 - k * 40e6 for k in range(15)]},
    {"kvco_hz_per_v": [200e6] * 15 + [-1.0]},
    {"up_a": float("nan")},
    {"c1_f": 0.0},
    {"vmid_v": 1.5},
    {"n_divide": 32.5},
    {"window_s": "40p"},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ParameterError):
        nominal(**change)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    nominal().to_json(path, "model bench, tt")
    content = json.loads(path.read_text())
    del content["r_ohm"]
    path.write_text(json.dumps(content))
    with pytest.raises(ParameterError):
        Parameters.from_json(path)
    content["r_ohm"] = 15e3
    content["resistance"] = 1.0
    path.write_text(json.dumps(content))
    with pytest.raises(ParameterError):
        Parameters.from_json(path)
    path.write_text("{")
    with pytest.raises(ParameterError):
        Parameters.from_json(path)
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "missing.json")


def test_note_is_required(tmp_path):
    with pytest.raises(ParameterError):
        nominal().to_json(tmp_path / "parameters.json", "")


# loop controls

def test_tap_runs_only_when_released():
    loop = Loop(nominal(), band=8, vctrl=0.85)
    held = loop.period(Controls(band=8, vco_en=True, cal=True))
    assert held.tap_edges == [] and held.error_s is None
    edges = []
    for _ in range(8):
        edges += loop.period(Controls(band=8, vco_en=True, cal=True, release=True)).tap_edges
    assert [(name, level) for _, name, level in edges[:4]] == [("i", 1), ("q", 1), ("i", 0), ("q", 0)]


def test_cal_ties_vctrl_to_vmid():
    loop = Loop(nominal(), band=8, vctrl=1.1)
    result = loop.period(Controls(band=8, vco_en=True, cal=True))
    assert result.vctrl_v == pytest.approx(0.85)
    assert result.frequency_hz == pytest.approx(5.0e9)


def test_hold_droops_and_park_follows_c1():
    loop = Loop(nominal(droop_v_per_s=100.0, park_offset_v=5e-3), band=8, vctrl=0.9)
    for _ in range(round(10e-6 / 6.4e-9)):
        result = loop.period(Controls(band=8, hold=True, park=True))
    assert result.c1_v == pytest.approx(0.9 - 1e-3, abs=2e-5)
    assert result.vctrl_v == pytest.approx(result.c1_v + 5e-3)


def test_pump_off_keeps_vctrl():
    loop = Loop(nominal(), band=8, vctrl=0.9)
    for _ in range(50):
        result = loop.period(Controls(band=8, vco_en=True, release=True))
    assert result.vctrl_v == pytest.approx(0.9)


def test_sticky_flag_and_clear():
    loop = Loop(nominal(), band=8, vctrl=0.85)
    closed = Controls(band=8, vco_en=True, cp_en=True, release=True)
    for _ in range(10):
        loop.period(closed)
    loop.shift_reference(100e-12)
    for _ in range(3):
        assert loop.period(closed).lock_flag
    for _ in range(600):
        loop.period(closed)
    assert loop.period(closed).lock_flag
    assert not loop.period(dataclasses.replace(closed, clear=True)).lock_flag


def test_oscillator_that_does_not_start():
    loop = Loop(nominal(), band=8, oscillator_starts=False)
    for _ in range(20):
        result = loop.period(Controls(band=8, vco_en=True, cal=True, release=True))
    assert result.tap_edges == [] and result.frequency_hz == 0.0


def test_static_error_from_mismatch():
    parameters = relock.with_static_error(nominal(), 12e-12)
    assert relock.static_error(parameters) == pytest.approx(12e-12)
    loop = Loop(parameters, band=8, vctrl=0.85)
    closed = Controls(band=8, vco_en=True, cp_en=True, release=True)
    for _ in range(1500):
        result = loop.period(closed)
    assert result.error_s == pytest.approx(12e-12, abs=0.5e-12)


# sequences

def test_cold_start_finds_the_nearest_band():
    parameters = nominal(band_hz=[5.0e9 - (code - 8) * 47e6 + 10e6 for code in range(16)])
    result = coldstart.cold_start(parameters)
    assert result.band == 8 and not result.cal_fail
    assert 10e-6 < result.time_s < 40e-6


def test_cold_start_out_of_range_fails_calibration():
    result = coldstart.cold_start(nominal(band_hz=[6.0e9 - k * 10e6 for k in range(16)]))
    assert result.cal_fail and result.time_s is None


def test_relock_within_budget():
    parameters = nominal(wake_error_ppm=100.0, droop_v_per_s=100.0, park_offset_v=5e-3, window_s=38e-12)
    loop = relock.parked(parameters, 8, standby_s=10e-6)
    result = relock.wake(loop, 50e-12, 100.0)
    assert not result.falls
    assert 0.3e-6 < result.time_s < 1.0e-6


def test_flag_that_falls_after_rising_is_a_failure():
    # a large first-edge error with little damping rings back out of the window after lock
    parameters = nominal(r_ohm=2e3, window_s=45e-12)
    loop = relock.parked(parameters, 8, standby_s=1e-6)
    result = relock.wake(loop, 100e-12, 0.0)
    assert result.rises and result.falls
    worst, failures = relock.judge([(("case",), result)])
    assert failures == [("case",)]


def test_wake_qualification_matches_the_logic():
    source = (pathlib.Path(__file__).resolve().parent.parent / "rtl" / "lock_detect.sv").read_text()
    found = re.search(r"localparam int WAKE_CLEAN_CYCLES\s*=\s*(\d+);", source)
    assert found and int(found.group(1)) == relock.QUALIFY_CYCLES


def test_judge_takes_the_worst_time_in_either_order():
    quick = relock.Relock(0.5e-6, [0.5e-6], [], 0.0)
    slow = relock.Relock(0.8e-6, [0.8e-6], [], 0.0)
    assert relock.judge([("a", quick), ("b", slow)]) == (0.8e-6, [])
    assert relock.judge([("b", slow), ("a", quick)]) == (0.8e-6, [])


# oscillator settling after its first start

SETTLING = dict(start_times_s=[10e-9, 30e-9, 50e-9], start_error_ppm=[-1000.0, -200.0, 0.0])


def test_start_error_table():
    p = nominal(**SETTLING)
    assert p.start_error(0.0) == pytest.approx(-1000e-6)
    assert p.start_error(20e-9) == pytest.approx(-600e-6)
    assert p.start_error(1e-6) == 0.0
    # 10 ns flat, then two trapezoids
    assert p.start_phase(10e-9) == pytest.approx(-1000e-6 * 10e-9)
    assert p.start_phase(30e-9) == pytest.approx(-1000e-6 * 10e-9 - 600e-6 * 20e-9)
    assert p.start_phase(40e-9) == pytest.approx(-1000e-6 * 10e-9 - 600e-6 * 20e-9 - 150e-6 * 10e-9)
    assert p.start_phase(1e-6) == pytest.approx(p.start_phase(50e-9))
    assert nominal().start_phase(1e-6) == 0.0


@pytest.mark.parametrize("changes", [
    dict(start_times_s=[10e-9, 30e-9], start_error_ppm=[1.0]),
    dict(start_times_s=[30e-9, 10e-9], start_error_ppm=[1.0, 2.0]),
    dict(start_times_s=[-1e-9], start_error_ppm=[1.0]),
    dict(start_times_s=[10e-9], start_error_ppm=[float("nan")]),
    dict(start_times_s=10e-9, start_error_ppm=1.0),
])
def test_garbled_start_table_fails(changes):
    with pytest.raises(ParameterError):
        nominal(**changes)


def test_start_table_round_trip(tmp_path):
    nominal(**SETTLING).to_json(tmp_path / "p.json", "test")
    assert Parameters.from_json(tmp_path / "p.json") == nominal(**SETTLING)


def counted_cycles(parameters, periods, restart=False):
    """Oscillator cycles over some periods after the first start, or after a restart."""
    loop = Loop(parameters, band=8, vctrl=0.85)
    running = Controls(band=8, vco_en=True)
    if restart:
        for _ in range(20):
            loop.period(running)
        loop.period(Controls(band=8))
    start = loop.phase
    for _ in range(periods):
        loop.period(running)
    return loop.phase - start


def test_first_start_runs_slow():
    plain = counted_cycles(nominal(), 10)
    slow = counted_cycles(nominal(**SETTLING), 10)
    # 64 ns from start: 10 ns at -1000 ppm, 20 ns ramp to -200, 20 ns ramp to 0
    expected = 5.0e9 * (-1000e-6 * 10e-9 - 600e-6 * 20e-9 - 100e-6 * 20e-9)
    assert slow - plain == pytest.approx(expected, rel=0.01)


def test_restart_takes_the_wake_error_alone():
    plain = counted_cycles(nominal(wake_error_ppm=500.0), 10, restart=True)
    both = counted_cycles(nominal(wake_error_ppm=500.0, **SETTLING), 10, restart=True)
    assert both == pytest.approx(plain, abs=1e-6)
    assert plain - counted_cycles(nominal(), 10, restart=True) == pytest.approx(5.0e9 * 500e-6 * 64e-9, rel=0.01)


def test_clear_for_a_whole_period_keeps_the_flag_low():
    loop = Loop(nominal(), band=8, vctrl=0.85)
    closed = Controls(band=8, vco_en=True, cp_en=True, release=True)
    for _ in range(10):
        loop.period(closed)
    loop.shift_reference(100e-12)
    cleared = [loop.period(dataclasses.replace(closed, clear=True)) for _ in range(2)]
    assert max(abs(period.error_s) for period in cleared) > 2 * nominal().window_s
    assert not any(period.lock_flag for period in cleared)
    assert loop.period(closed).lock_flag


# the pump's dummy node

def dummy_loop(**changes):
    values = dict(dummy_charge_f=100e-15, dummy_feedback=[0.5], dummy_feedforward=[1.0])
    values.update(changes)
    loop = Loop(nominal(**values), band=8, vctrl=0.9)
    loop.detector_on = True
    return loop


def test_dummy_charge_follows_vctrl_steps():
    loop = dummy_loop()
    running = Controls(band=8, vco_en=True, cp_en=True, release=True)
    loop._dummy(running)
    assert loop.dummy_charge == 0.0
    loop.vctrl = 0.902
    loop._dummy(running)
    assert loop.dummy == pytest.approx([2e-3])
    assert loop.dummy_charge == pytest.approx(0.2e-15)
    loop._dummy_charge(running)
    assert loop.vctrl == pytest.approx(0.902 + 0.2e-15 / 2.5e-12)
    loop._dummy(running)
    assert loop.dummy == pytest.approx([0.5 * 2e-3 + 0.08e-3])


def test_dummy_charge_falls_with_vctrl():
    loop = dummy_loop()
    running = Controls(band=8, vco_en=True, cp_en=True, release=True)
    loop._dummy(running)
    loop.vctrl = 0.898
    loop._dummy(running)
    loop._dummy_charge(running)
    assert loop.vctrl == pytest.approx(0.898 - 0.2e-15 / 2.5e-12)


def test_dummy_charge_off_with_the_pump_or_in_calibration():
    loop = dummy_loop()
    loop._dummy(Controls(band=8, vco_en=True, cp_en=True, release=True))
    loop.vctrl = 0.902
    loop._dummy(Controls(band=8, vco_en=True, cp_en=False, release=True))
    assert loop.dummy_charge == 0.0
    loop = dummy_loop()
    loop._dummy(Controls(band=8, vco_en=True, cp_en=True, release=True))
    loop.vctrl = 0.902
    loop._dummy(Controls(band=8, vco_en=True, cp_en=True, release=True))
    loop._dummy_charge(Controls(band=8, vco_en=True, cp_en=True, cal=True))
    assert loop.vctrl == pytest.approx(0.902)


def test_dummy_charge_speeds_the_first_correction():
    plain_times, plain = step_response(nominal(), 100e-12, 10)
    _, faster = step_response(nominal(dummy_charge_f=150e-15, dummy_feedback=[0.8, -0.5],
                                      dummy_feedforward=[-0.7, 4.6, 2.1]), 100e-12, 10)
    assert abs(faster[5]) < abs(plain[5])
    assert np.all(np.abs(faster - plain) < 30e-12)


@pytest.mark.parametrize("changes", [
    dict(dummy_charge_f=1e-13),
    dict(dummy_charge_f=1e-13, dummy_feedback=[1.2], dummy_feedforward=[1.0]),
    dict(dummy_charge_f=1e-13, dummy_feedback=[0.5, 0.6], dummy_feedforward=[1.0]),
    dict(dummy_charge_f=1e-13, dummy_feedback=0.5, dummy_feedforward=[1.0]),
    dict(dummy_charge_f=float("nan"), dummy_feedforward=[1.0]),
    dict(dummy_charge_f=1e-13, dummy_feedforward=[1.0, float("inf")]),
])
def test_garbled_dummy_node_fails(changes):
    with pytest.raises(ParameterError):
        nominal(**changes)


def test_dummy_node_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters = nominal(dummy_charge_f=150e-15, dummy_feedback=[0.8, -0.5], dummy_feedforward=[-0.7, 4.6, 2.1])
    parameters.to_json(path, "dummy node of a held-error run")
    assert Parameters.from_json(path) == parameters
