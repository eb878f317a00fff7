import numpy as np
import pytest

from bench import pick
from bench.measure import MeasurementError


def square(time, edges, width, vdd=1.8):
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = vdd
    return level


def quadrature(time, lead):
    """Four /2 phases as CML pairs, the i pair rising at lead plus whole clk2 periods and the q pair
    a quarter period before it, in div2_cml's order."""
    angle = 2 * np.pi * (time - lead) / pick.CLK2_PERIOD
    i = 0.3 * np.sin(angle)
    q = 0.3 * np.cos(angle)
    return {"v(outip)": 1.5 + i, "v(outin)": 1.5 - i, "v(outqp)": 1.5 + q, "v(outqn)": 1.5 - q}


def test_phase_edges_in_order():
    time = np.arange(0, 2e-9, 1e-12)
    edges = pick.phase_edges(dict(time=time, **quadrature(time, 0.25e-9)))
    assert edges["ip"][0] == pytest.approx(0.25e-9, abs=1e-12)
    assert edges["qn"][0] == pytest.approx(0.35e-9, abs=1e-12)
    assert edges["in"][0] == pytest.approx(0.05e-9, abs=1e-12)
    assert edges["qp"][0] == pytest.approx(0.15e-9, abs=1e-12)


def test_pick_offset_known_answer():
    edges = {"ip": [100e-12, 500e-12], "qn": [200e-12, 600e-12],
             "in": [300e-12, 700e-12], "qp": [400e-12, 800e-12]}
    assert pick.pick_offset(edges, 150e-12, "qn") == 0
    assert pick.pick_offset(edges, 150e-12, "in") == 1
    assert pick.pick_offset(edges, 150e-12, "ip") == -1
    assert pick.pick_offset(edges, 150e-12, "qp") == 2
    assert pick.pick_offset(edges, 450e-12, "ip") == 0
    assert pick.pick_offset(edges, 450e-12, "qp") == -1


def test_pick_offset_refuses_a_missing_phase():
    edges = {"ip": [100e-12], "qn": [200e-12], "in": [300e-12], "qp": [50e-12]}
    with pytest.raises(MeasurementError):
        pick.pick_offset(edges, 150e-12, "ip")
    with pytest.raises(MeasurementError):
        pick.pick_offset({"ip": [900e-12], "qn": [200e-12], "in": [300e-12]}, 150e-12, "ip")
    with pytest.raises(MeasurementError):
        pick.pick_offset({k: [900e-12] for k in pick.PHASES}, 150e-12, "i")


def test_picked_phase_one_hot():
    assert pick.picked_phase({"ip": 0.01, "in": 1.79, "qp": 0.0, "qn": 0.02}) == "in"
    with pytest.raises(MeasurementError):
        pick.picked_phase({"ip": 1.7, "in": 1.79, "qp": 0.0, "qn": 0.02})
    with pytest.raises(MeasurementError):
        pick.picked_phase({"ip": 0.1, "in": 0.2, "qp": 0.0, "qn": 0.02})
    with pytest.raises(MeasurementError):
        pick.picked_phase({"ip": 0.1, "in": 1.8, "qp": 0.0})
    with pytest.raises(MeasurementError):
        pick.picked_phase({"ip": "x", "in": 1.8, "qp": 0.0, "qn": 0.0})


def test_capture_gap_and_late_edge():
    clock = 50e-12 + 400e-12 * np.arange(10)
    edge, gap, first = pick.capture(clock, 1.02e-9, 1.35e-9)
    assert edge == pytest.approx(1.25e-9)
    assert gap == pytest.approx(230e-12)
    assert first
    # data inside the aperture of the first edge: captured one clk2 period later
    edge, gap, first = pick.capture(clock, 1.24e-9, 1.75e-9)
    assert edge == pytest.approx(1.65e-9)
    assert gap == pytest.approx(410e-12)
    assert not first
    with pytest.raises(MeasurementError):
        pick.capture(clock, 1.4e-9, 1.3e-9)
    with pytest.raises(MeasurementError):
        pick.capture([], 1.0e-9, 1.3e-9)


def test_first_error_sign():
    late = [1e-9, 7.4e-9, 13.8e-9]
    assert pick.first_error([5e-9, 13.85e-9], late, 8e-9) == pytest.approx(50e-12)
    assert pick.first_error([13.74e-9], late, 8e-9) == pytest.approx(-60e-12)
    with pytest.raises(MeasurementError):
        pick.first_error([5e-9], late, 8e-9)
    with pytest.raises(MeasurementError):
        pick.first_error([17.5e-9], late, 8e-9)


def test_first_pulse_width():
    time = np.arange(0, 4e-9, 1e-12)
    wave = square(time, [0.5e-9, 2.0e-9], 300e-12)
    assert pick.first_pulse(time, wave, 1e-9) == pytest.approx(300e-12, abs=2e-12)
    assert pick.first_pulse(time, square(time, [0.5e-9, 2.0e-9], 180e-12), 0) \
        == pytest.approx(180e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        pick.first_pulse(time, square(time, [3.9e-9], 300e-12), 3e-9)
    with pytest.raises(MeasurementError):
        pick.first_pulse(time, wave, 2.5e-9)


def test_summary_takes_the_worst_of_either_order():
    base = {"picked": "ip", "offset": 0, "gap": 300e-12, "first": True, "path": 180e-12,
            "margin": 30e-12, "high": 195e-12,
            "error": 10e-12, "up": 200e-12, "down": 150e-12, "current": 0.5e-3}
    low = dict(base, error=-40e-12, gap=250e-12, up=320e-12, picked="qn", path=186e-12, margin=-15e-12)
    high = dict(base, error=55e-12, offset=2, down=400e-12, first=False, margin=80e-12, high=182e-12)
    for results in ([base, low, high], [high, low, base]):
        figures = pick.summary(results)
        assert figures["e0_min_ps"] == pytest.approx(-40)
        assert figures["e0_max_ps"] == pytest.approx(55)
        assert figures["gap_min_ps"] == pytest.approx(250)
        assert figures["wrong_picks"] == 1
        assert figures["far_picks"] == 1
        assert figures["late_captures"] == 1
        assert figures["up_first_ps"] == pytest.approx(320)
        assert figures["down_first_ps"] == pytest.approx(400)
        assert figures["path_spread_ps"] == pytest.approx(6)
        assert figures["release_before_fall_min_ps"] == pytest.approx(-15)
        assert figures["release_before_fall_max_ps"] == pytest.approx(80)
        assert figures["clk2_high_min_ps"] == pytest.approx(182)
    with pytest.raises(MeasurementError):
        pick.summary([])


def test_release_margin_before_and_after_the_fall():
    falls = [0.3e-9, 0.7e-9, 1.1e-9]
    # captured at 0.5 ns, clk2 falls at 0.7 ns: a release at 0.65 ns leads the fall by 50 ps
    margin, high = pick.release_margin(falls, 0.5e-9, 0.65e-9)
    assert margin == pytest.approx(50e-12) and high == pytest.approx(200e-12)
    # a release 20 ps after the fall is negative, not the next fall's 380 ps
    margin, _ = pick.release_margin(falls, 0.5e-9, 0.72e-9)
    assert margin == pytest.approx(-20e-12)


@pytest.mark.parametrize("falls, capture, enabled", [
    ([0.3e-9, 0.7e-9], 0.5e-9, 0.45e-9),     # release before the capture edge
    ([0.3e-9], 0.5e-9, 0.6e-9),              # no fall after the capture
    ([0.3e-9, 1.0e-9], 0.5e-9, 0.6e-9),      # high for longer than a period
    ([0.7e-9, 0.3e-9], 0.5e-9, 0.6e-9),      # falls out of order
    ([], 0.5e-9, 0.6e-9),
])
def test_release_margin_refuses_what_does_not_fit(falls, capture, enabled):
    with pytest.raises(MeasurementError):
        pick.release_margin(falls, capture, enabled)


def test_boundaries_in_delay_order():
    results = [{"delay": 1e-9 + k * 25e-12, "picked": phase}
               for k, phase in enumerate(["ip", "ip", "qn", "qn", "in"])]
    changes = pick.boundaries(list(reversed(results)))
    assert [edge for pair in changes for edge in (pair[0]["delay"], pair[1]["delay"])] \
        == pytest.approx([1.025e-9, 1.05e-9, 1.075e-9, 1.1e-9])
    assert pick.boundaries(results[:2]) == []


def test_reference_edges_follow_the_delay():
    corners = pick.reference(1.05e-9, 1.8)
    times = [time for time, _ in corners]
    assert np.all(np.diff(times) > 0)
    starts = [t0 for (t0, v0), (t1, v1) in zip(corners, corners[1:]) if v0 == 0 and v1 == 1.8]
    assert starts == pytest.approx([1.05e-9, 3.05e-9, 9.45e-9], abs=1e-15)
    assert corners[-1] == pytest.approx((9.55e-9, 1.8))
    for delay, vdd in ((None, 1.8), ("x", 1.8), (0.0, 1.8), (-1e-9, 1.8), (1e-9, None)):
        with pytest.raises(MeasurementError):
            pick.reference(delay, vdd)


def test_control_moves_the_reference_at_every_run():
    text = pick.control([("plain_00", 1.0e-9), ("plain_01", 1.025e-9)], 1.8)
    lines = text.splitlines()
    assert sum(line.startswith("alter @vref[pwl]") for line in lines) == 2
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert "reset" not in lines
    assert "1.025000e-09 0.000000e+00 1.125000e-09 1.800000e+00" in text


def test_reference_lag_same_at_every_point():
    results = [{"delay": 1e-9 + k * 25e-12, "reference": 1.2459e-9 + k * 25e-12} for k in range(4)]
    assert pick.reference_lag(results) == pytest.approx(245.9e-12)
    stuck = [dict(result, reference=1.2459e-9) for result in results]
    for bad in (stuck, [], [{"delay": 1e-9}], [{"delay": 1e-9, "reference": "x"}]):
        with pytest.raises(MeasurementError):
            pick.reference_lag(bad)


def test_netlist_takes_the_tank_delay_and_first_reference():
    text = pick.netlist(1.8, 1 / pick.TANK_HZ, 1.1e-9)
    assert "sin(1.0 0.5 5e+09 2.000000e-10 0 180)" in text
    assert "pwl(0.000000e+00 0.000000e+00 1.100000e-09 0.000000e+00 1.200000e-09 1.800000e+00" in text
    with pytest.raises(MeasurementError):
        pick.netlist(1.8, 0.0, None)
