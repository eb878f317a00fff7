import dataclasses
import pathlib

import pytest

from bench import fit, relock as relock_bench
from bench.measure import MeasurementError
from model import relock
from model.loop import Controls
from model.parameters import ParameterError
from tests.test_model import nominal

CASES = pathlib.Path(__file__).parent / "cases"
HOLD = 100e-6


# vtrack's droop from the hold run

def test_droop_rate_known_answer_takes_the_larger_move_with_its_sign():
    found = fit.figures((CASES / "relock_track_hold.log").read_text(), [])
    # 0.5 V falls by 20 uV, 1.2 V rises by 50 uV: the rise is larger, and a rise is a negative droop
    rate = relock_bench.droop_rate(found, (0.5, 1.2), HOLD)
    assert rate == pytest.approx(-50e-6 / HOLD, rel=1e-3)


@pytest.mark.parametrize("moves", [(30e-6, -10e-6), (-10e-6, 30e-6)])
def test_droop_rate_picks_the_worst_in_either_order(moves):
    found = {}
    for k, move in enumerate(moves):
        found.update({"first_%d" % k: 0.8, "before_%d" % k: 0.8, "after_%d" % k: 0.8 - move})
    assert relock_bench.droop_rate(found, (0.8, 0.8), HOLD) == pytest.approx(30e-6 / HOLD)


def test_droop_rate_missing_figure_raises():
    found = {"first_0": 0.5, "before_0": 0.5}
    with pytest.raises(MeasurementError, match="after_0"):
        relock_bench.droop_rate(found, (0.5,), HOLD)


def test_droop_rate_lost_initial_condition_raises():
    found = {"first_0": 0.36, "before_0": 0.36, "after_0": 0.36}
    with pytest.raises(MeasurementError, match="initial"):
        relock_bench.droop_rate(found, (0.5,), HOLD)


def test_garbled_hold_figure_raises():
    text = (CASES / "relock_track_hold.log").read_text().replace("fit after_1 = 1.200050", "fit after_1 = 1.2e99")
    with pytest.raises(MeasurementError):
        fit.figures(text, ["after_1"])


# the wake error's terms

def test_wake_terms_known_answer_and_signs():
    # 30 ppm of its own, C1 falling 0.5 mV at 200 MHz/V and vtrack rising 0.1 mV at 700 MHz/V
    parameters = nominal(wake_error_ppm=30.0, droop_v_per_s=5.0, ktrack_hz_per_v=700e6)
    terms = relock.wake_terms(parameters, 8, -1.0)
    assert terms["oscillator"] == pytest.approx(30.0)
    assert terms["c1"] == pytest.approx(-20.0)
    assert terms["vtrack"] == pytest.approx(14.0)
    assert terms["total"] == pytest.approx(64.0)


def test_wake_terms_rejects_a_missing_droop():
    with pytest.raises(ParameterError):
        relock.wake_terms(nominal(), 8, None)
    with pytest.raises(ParameterError):
        relock.wake_terms(nominal(), 8, float("nan"))


def test_parked_loop_carries_vtrack_droop():
    parameters = nominal(droop_v_per_s=5.0, ktrack_hz_per_v=700e6)
    held = relock.parked(parameters, 8, standby_s=10e-6)
    drooped = relock.parked(parameters, 8, standby_s=10e-6, track_droop_v_per_s=20.0)
    assert held.vtrack == pytest.approx(parameters.vmid_v)
    assert drooped.vtrack - held.vtrack == pytest.approx(-20.0 * 10e-6, rel=0.01)
    assert drooped.c1 == pytest.approx(held.c1)


def test_cases_span_the_whole_error_either_way():
    parameters = nominal(wake_error_ppm=30.0, droop_v_per_s=5.0, ktrack_hz_per_v=700e6, window_s=38e-12)
    results = relock.cases(parameters, [0.0], band=8, track_droop_v_per_s=-1.0)
    keys = sorted(key for key, _ in results)
    assert [(round(static * 1e12), round(ppm)) for static, ppm, _ in keys] == [(-12, -64), (-12, 64), (12, -64), (12, 64)]


@pytest.mark.parametrize("first", [-40e-12, 25e-12])
def test_wake_starts_from_the_given_first_error(first):
    parameters = nominal(window_s=38e-12)
    loop = relock.parked(parameters, 8, standby_s=1e-6)
    result = relock.wake(loop, first, 0.0)
    assert result.first_error_s == pytest.approx(first, abs=2e-12)


def test_cases_take_every_first_error():
    parameters = nominal(window_s=38e-12)
    results = relock.cases(parameters, [30e-12, -50e-12], band=8, track_droop_v_per_s=0.0)
    assert len(results) == 8
    assert sorted({round(key[2] * 1e12) for key, _ in results}) == [-50, 30]


def test_cases_need_a_first_error():
    with pytest.raises(ParameterError):
        relock.cases(nominal(), [], band=8)


@pytest.mark.parametrize("sign", [-1, 1])
def test_parked_either_way_moves_the_frequency_with_the_sign(sign):
    parameters = nominal(droop_v_per_s=5.0, ktrack_hz_per_v=700e6)
    enabled = Controls(band=8, vco_en=True)
    still = relock.parked(dataclasses.replace(parameters, droop_v_per_s=0.0), 8, standby_s=10e-6)
    still.period(enabled)
    for droop in (5.0, -5.0):
        turned = relock.parked_either_way(dataclasses.replace(parameters, droop_v_per_s=droop), 8, sign, droop)
        turned.period(enabled)
        # 0.5 mV on C1 at 200 MHz/V and 0.5 mV on vtrack at 700 MHz/V over 100 us
        assert turned.frequency() - still.frequency() == pytest.approx(sign * 0.45e6, rel=0.05)


def test_parked_either_way_rejects_a_sign_that_is_not_one():
    with pytest.raises(ParameterError):
        relock.parked_either_way(nominal(), 8, 0)


def test_static_range_of_each_corner():
    assert relock_bench.static_range("ss_hot") == pytest.approx((-11.17e-12, 13.61e-12))
    low, high = relock_bench.static_range("ff_cold")
    assert low < 0 < high


def test_static_range_of_an_unknown_corner_fails():
    with pytest.raises(MeasurementError):
        relock_bench.static_range("sf_hot")


def test_cases_take_each_static_error():
    parameters = nominal(window_s=38e-12)
    results = relock.cases(parameters, [0.0], band=8, statics_s=(-5e-12, 9e-12))
    assert sorted({round(key[0] * 1e12) for key, _ in results}) == [-5, 9]
