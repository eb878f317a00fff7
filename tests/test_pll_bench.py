import numpy as np
import pytest

from bench import pll_bench
from bench.measure import MeasurementError
from bench.pll_bench import EDGE, PERIOD, local_slope, lock_point, logic_pwl, reference_pwl, track_start


def pairs(text):
    values = [float(word) for word in text.replace("\n+ ", " ").split()]
    return np.array(values).reshape(-1, 2)


def rising_edges(points):
    return points[1:][(points[1:, 1] > 0.9) & (points[:-1, 1] < 0.9), 0] - EDGE


def test_reference_edges_every_period():
    edges = rising_edges(pairs(reference_pwl(1.8, 40e-9, start=2e-9)))
    np.testing.assert_allclose(edges, 2e-9 + PERIOD * np.arange(len(edges)), atol=1e-15)
    assert len(edges) == 6


def test_reference_step_delays_later_edges():
    plain = rising_edges(pairs(reference_pwl(1.8, 40e-9)))
    stepped = rising_edges(pairs(reference_pwl(1.8, 40e-9, extend_at=10e-9, extend=200e-12)))
    shift = stepped[:len(plain)] - plain[:len(stepped)]
    np.testing.assert_allclose(shift[:2], 0, atol=1e-15)
    np.testing.assert_allclose(shift[2:], 200e-12, atol=1e-15)


def test_reference_levels_and_edge_time():
    points = pairs(reference_pwl(1.71, 10e-9))
    assert set(points[:, 1]) == {0.0, 1.71}
    rise = np.flatnonzero(np.diff(points[:, 1]) > 0)[0]
    assert points[rise + 1, 0] - points[rise, 0] == pytest.approx(100e-12)


def test_logic_levels_change_in_order():
    points = pairs(logic_pwl(1.8, [(0.0, 1), (30e-9, 0)], 100e-9))
    np.testing.assert_allclose(points[:, 1], [1.8, 1.8, 0.0, 0.0])
    np.testing.assert_allclose(points[:, 0], [0, 30e-9, 30.1e-9, 100e-9])


def test_lock_point_interpolates():
    grid = [0.4, 0.6, 0.8, 1.0]
    assert lock_point(grid, [4.90, 4.96, 5.04, 5.10], 5.0) == pytest.approx(0.7)


def test_lock_point_takes_the_rising_crossing():
    grid = [0.4, 0.6, 0.8, 1.0, 1.2]
    assert lock_point(grid, [4.90, 5.02, 5.06, 4.98, 4.97], 5.0) == pytest.approx(0.4 + 0.2 * 10 / 12)


@pytest.mark.parametrize("curve", [
    [4.80, 4.85, 4.90, 4.95],
    [5.10, 5.05, 4.95, 4.90],
    [4.90, np.nan, 5.04, 5.10],
    [4.90, 5.00],
])
def test_lock_point_fails_without_a_rising_crossing(curve):
    with pytest.raises(MeasurementError):
        lock_point([0.4, 0.6, 0.8, 1.0], curve, 5.0)


def test_logic_change_after_stop_is_dropped():
    points = pairs(logic_pwl(1.8, [(0.0, 0), (200e-9, 1)], 100e-9))
    np.testing.assert_allclose(points[:, 1], [0.0, 0.0])
    np.testing.assert_allclose(points[:, 0], [0, 100e-9])


def test_local_slope_of_the_interval_holding_vctrl():
    grid = [0.4, 0.6, 0.8, 1.0]
    curve = [4.90, 4.96, 5.04, 5.08]
    assert local_slope(grid, curve, 0.7) == pytest.approx(0.4)
    assert local_slope(grid, curve, 0.5) == pytest.approx(0.3)
    assert local_slope(grid, curve, 1.0) == pytest.approx(0.2)


@pytest.mark.parametrize("curve, vctrl", [
    ([4.90, 4.96, 5.04, 5.08], 1.2),
    ([4.90, 4.96, 4.94, 5.08], 0.7),
    ([4.90, 4.96, np.nan, 5.08], 0.7),
    ([4.90, 4.96, 5.04], 0.7),
])
def test_local_slope_fails_off_the_grid_or_falling(curve, vctrl):
    with pytest.raises(MeasurementError):
        local_slope([0.4, 0.6, 0.8, 1.0], curve, vctrl)


def test_reference_shifts_add_up():
    plain = rising_edges(pairs(reference_pwl(1.8, 60e-9)))
    shifted = rising_edges(pairs(reference_pwl(1.8, 60e-9, extend_at=30e-9, extend=100e-12,
                                               shifts=[(10e-9, -248e-12)])))
    shift = shifted[:len(plain)] - plain[:len(shifted)]
    np.testing.assert_allclose(shift[:2], 0, atol=1e-15)
    np.testing.assert_allclose(shift[2:5], -248e-12, atol=1e-15)
    np.testing.assert_allclose(shift[5:], -148e-12, atol=1e-15)


def test_track_start_is_vmid():
    assert track_start(1.8) == pytest.approx(0.85)
    assert track_start(1.71) == pytest.approx(0.8075)
    assert track_start(1.89) == pytest.approx(0.8925)


def test_loop_runs_tighten_the_tolerance_and_wake_runs_do_not():
    ref = pll_bench.reference_pwl(1.8, 20e-9)
    loop = pll_bench.body(1.8, 20e-9, 5, 0.85, ref, 10e-9, reltol=pll_bench.LOOP_RELTOL)
    wake = pll_bench.body(1.8, 20e-9, 5, 0.85, ref, 10e-9, wake=5e-9)
    assert ".options method=trap gmin=1e-10 klu reltol=0.0001 trtol=20\n" in loop + "\n"
    assert ".options method=trap gmin=1e-10 klu\n" in wake + "\n"
    assert "reltol" not in wake
    assert "trtol" not in wake


def test_truncation_factor_goes_with_the_loop_tolerance_alone():
    lines = pll_bench.transient(1e-6, "settle.dat", ("v(x)",), 3e-4, 100e-12)
    assert ".options method=trap gmin=1e-10 klu reltol=0.0003" in lines


def test_wake_run_starts_the_held_node_with_vtrack():
    ref = pll_bench.reference_pwl(1.71, 20e-9)
    wake = pll_bench.body(1.71, 20e-9, 5, 0.8, ref, 10e-9, wake=5e-9)
    assert "v(xpll.vtrack)=0.8075 v(xpll.xtrack.held)=0.8075" in wake
    assert "v(xpll.vctrl)=0.8000 v(xpll.c1)=0.8000" in wake


def test_cpu_seconds_counts_children_and_own():
    import subprocess
    import sys
    from bench import ngspice

    before = ngspice.cpu_seconds(own=False)
    subprocess.run([sys.executable, "-c", "sum(k * k for k in range(3000000))"], check=True)
    children = ngspice.cpu_seconds(own=False) - before
    assert children > 0.05
    assert ngspice.cpu_seconds() >= ngspice.cpu_seconds(own=False) + 0.0


def control_changes(deck, net):
    """(time, level) of a control's pwl in a deck, level 0 or 1, from its 100 ps edges."""
    line = next(line for line in deck.splitlines() if line.startswith("v%s %s_drive 0 pwl(" % (net, net)))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    changes = [(points[0][0], round(points[0][1] / 1.8))]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if round(v0 / 1.8) != round(v1 / 1.8):
            changes.append((t0, round(v1 / 1.8)))
    return changes


def test_wake_run_follows_the_logics_sequence():
    from bench import wake
    from model import relock

    ref = pll_bench.reference_pwl(1.8, 40e-9)
    deck = pll_bench.body(1.8, 40e-9, 5, 0.85, ref, 30e-9, wake=10e-9)
    for net in ("vco_en", "cp_en"):
        assert control_changes(deck, net) == [(0.0, 0), (pytest.approx(10e-9), 1)]
    for net in ("hold", "park", "track_hold"):
        assert control_changes(deck, net) == [(0.0, 1), (pytest.approx(30e-9), 0)]
    assert control_changes(deck, "release") == [(0.0, 0), (pytest.approx(30e-9), 1)]
    # the wake bench's enable wait is the logic's WAKE state
    assert wake.ENABLE_CYCLES == relock.WAKE_CYCLES * relock.QUARTER


def test_loop_run_starts_in_lock_with_hold_and_park_low():
    ref = pll_bench.reference_pwl(1.8, 20e-9)
    deck = pll_bench.body(1.8, 20e-9, 5, 0.85, ref, 10e-9)
    for net in ("hold", "park"):
        assert control_changes(deck, net) == [(0.0, 0)]
    assert control_changes(deck, "vco_en") == [(0.0, 1)]
