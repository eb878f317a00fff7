import dataclasses

import numpy as np
import pytest

from model import agreement, relock
from model.parameters import ParameterError

from test_model import nominal

STEP_TIME = 60e-9


def transistor_like(parameters, first_error, stop=2.5e-6):
    """A run of the model standing in for the transistor loop: preset, release, 200 ps step."""
    vctrl = relock.lock_vctrl(parameters, 8) + 0.004
    return agreement.model_errors(parameters, 8, vctrl, first_error, 32e-9, 200e-12, STEP_TIME, stop), vctrl


def test_same_loop_agrees():
    (times, errors), vctrl = transistor_like(nominal(), -60e-12)
    assert errors[0] == pytest.approx(-60e-12, abs=1e-13)
    assert agreement.model_error_pct(times, errors, 200e-12, STEP_TIME, 8, vctrl, nominal()) < 0.5


def test_step_shows_in_the_series():
    (times, errors), _ = transistor_like(nominal(), 0.0)
    after = errors[times > STEP_TIME]
    # the reference came late, so the feedback edge leads by the step
    assert after[0] == pytest.approx(-200e-12, abs=15e-12)


def test_pump_off_by_half_is_caught():
    (times, errors), vctrl = transistor_like(nominal(up_a=75e-6, down_a=75e-6), -60e-12)
    found = agreement.model_error_pct(times, errors, 200e-12, STEP_TIME, 8, vctrl, nominal())
    assert found > 20


def test_static_error_is_fitted():
    (times, errors), vctrl = transistor_like(relock.with_static_error(nominal(), 20e-12), -60e-12, 2.5e-6)
    assert agreement.model_error_pct(times, errors, 200e-12, STEP_TIME, 8, vctrl, nominal()) < 2


def test_step_of_the_wrong_sign_is_caught():
    (times, errors), vctrl = transistor_like(nominal(), 0.0)
    assert agreement.model_error_pct(times, errors, -200e-12, STEP_TIME, 8, vctrl, nominal()) > 100


def test_garbled_series_fails():
    (times, errors), vctrl = transistor_like(nominal(), 0.0)
    with pytest.raises(ParameterError):
        agreement.model_error_pct(times[:-1], errors, 200e-12, STEP_TIME, 8, vctrl, nominal())
    with pytest.raises(ParameterError):
        agreement.model_error_pct(times[::-1], errors, 200e-12, STEP_TIME, 8, vctrl, nominal())
    with pytest.raises(ParameterError):
        agreement.model_error_pct(times, errors, 200e-12, 3e-6, 8, vctrl, nominal())
    with pytest.raises(ParameterError):
        agreement.model_error_pct(times, errors, 0.0, STEP_TIME, 8, vctrl, nominal())
    garbled = errors.copy()
    garbled[5] = np.nan
    with pytest.raises(ParameterError):
        agreement.model_error_pct(times, garbled, 200e-12, STEP_TIME, 8, vctrl, nominal())


SETTLING = dict(start_times_s=[5e-9, 100e-9, 200e-9, 400e-9], start_error_ppm=[-1200.0, -500.0, -150.0, 0.0])


def test_start_settling_is_followed():
    slow = nominal(**SETTLING)
    vctrl = relock.lock_vctrl(slow, 8) + 0.004
    times, errors = agreement.model_errors(slow, 8, vctrl, 0.0, 32e-9, 100e-12, STEP_TIME, 0.6e-6)
    assert agreement.model_error_pct(times, errors, 100e-12, STEP_TIME, 8, vctrl, slow) < 0.5
    # the settling moves the error by tens of ps, which a model without it misses
    assert agreement.model_error_pct(times, errors, 100e-12, STEP_TIME, 8, vctrl, nominal()) > 20


def test_compare_fits_the_static_error_through_a_late_drift():
    slow = relock.with_static_error(nominal(**SETTLING), -15e-12)
    vctrl = relock.lock_vctrl(slow, 8)
    times, errors = agreement.model_errors(slow, 8, vctrl, 0.0, 32e-9, 100e-12, STEP_TIME, 0.45e-6)
    settled = times >= times[-1] - agreement.SETTLED_S
    result = agreement.compare(times, errors, 100e-12, STEP_TIME, 8, vctrl, nominal(**SETTLING))
    assert result["static_error_s"] == pytest.approx(-15e-12, abs=0.3e-12)
    assert result["settled_error_s"] == pytest.approx(np.mean(errors[settled]))
    assert result["model_error_pct"] < 1


def test_worst_difference_is_reported_where_it_is():
    (times, errors), vctrl = transistor_like(nominal(), 0.0)
    bumped = errors.copy()
    where = np.flatnonzero(times > STEP_TIME)[5]
    bumped[where] += 50e-12
    result = agreement.compare(times, bumped, 200e-12, STEP_TIME, 8, vctrl, nominal())
    assert result["model_error_pct"] == pytest.approx(25, abs=0.5)
    assert result["worst_time_s"] == times[where]
