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
