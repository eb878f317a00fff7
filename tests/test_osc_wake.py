import math

import numpy as np
import pytest

from bench import fit, osc_wake
from bench.measure import MeasurementError

RUNNING = 5.0e9


def woken(error_ppm, tau, stop=osc_wake.STOP, drift_ppm=0.0, amplitude=0.6):
    """Differential swing of an oscillator whose frequency error decays from error_ppm after wake."""
    time = np.arange(0.0, stop, osc_wake.STEP)
    after = np.clip(time - osc_wake.WAKE_AT, 0.0, None)
    relative = 1e-6 * (error_ppm * np.exp(-after / tau) + drift_ppm * after / stop)
    phase = 2 * math.pi * RUNNING * np.cumsum(1 + relative) * osc_wake.STEP
    return time, amplitude * np.sin(phase + 0.3)


def expected(error_ppm, tau, middle):
    return error_ppm * math.exp(-(middle - osc_wake.WAKE_AT) / tau)


@pytest.mark.parametrize("error_ppm, tau", [(-800.0, 50e-9), (300.0, 70e-9)])
def test_errors_known_answer_and_sign(error_ppm, tau):
    found = osc_wake.errors(*woken(error_ppm, tau))
    release = osc_wake.WAKE_AT + osc_wake.RELEASE_PERIODS * osc_wake.PERIOD
    assert found["error_release_ppm"] == pytest.approx(expected(error_ppm, tau, release), abs=15)
    assert found["error_300ns_ppm"] == pytest.approx(expected(error_ppm, tau, osc_wake.WAKE_AT + 300e-9), abs=15)
    assert math.copysign(1, found["error_release_ppm"]) == math.copysign(1, error_ppm)
    assert found["error_release_abs_ppm"] == pytest.approx(abs(found["error_release_ppm"]))
    assert found["running_ghz"] == pytest.approx(RUNNING / 1e9, rel=2e-5)
    assert 1e-9 * found["settle_ns"] == pytest.approx(tau, rel=0.3)


def test_release_window_follows_the_release_period_count():
    tau = 60e-9
    time, swing = woken(-2000.0, tau)
    early = osc_wake.errors(time, swing, release_periods=8)["error_release_ppm"]
    late = osc_wake.errors(time, swing, release_periods=16)["error_release_ppm"]
    assert early == pytest.approx(expected(-2000.0, tau, osc_wake.WAKE_AT + 8 * osc_wake.PERIOD), abs=15)
    assert late == pytest.approx(expected(-2000.0, tau, osc_wake.WAKE_AT + 16 * osc_wake.PERIOD), abs=15)


def test_unsettled_run_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        osc_wake.errors(*woken(-500.0, 80e-9, drift_ppm=200.0))


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="reference span"):
        osc_wake.errors(*woken(-500.0, 80e-9, stop=400e-9))


def test_dead_oscillator_fails():
    time, swing = woken(0.0, 80e-9)
    with pytest.raises(MeasurementError):
        osc_wake.errors(time, 1e-3 * swing)


@pytest.mark.parametrize("garble", ["nan", "ragged", "backwards"])
def test_garbled_waveform_fails(garble):
    time, swing = woken(-500.0, 80e-9)
    if garble == "nan":
        swing[1000] = np.nan
    elif garble == "ragged":
        swing = swing[:-1]
    else:
        time[500], time[501] = time[501], time[500]
    with pytest.raises(MeasurementError):
        osc_wake.errors(time, swing)


def test_garbled_table_fails(tmp_path):
    from bench import measure

    path = tmp_path / "osc_wake.dat"
    path.write_text("time swing\n0 0.1\n4e-12 oops\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path)


def test_settling_is_shared_with_the_fit():
    assert fit.settling is osc_wake.settling
    assert osc_wake.settling(400.0, 400.0 * math.exp(-0.5), 48e-9) == pytest.approx(96e-9)
    assert osc_wake.settling(400.0, -10.0, 48e-9) == 0.0


def test_deck_wakes_the_chosen_band_through_a_driver():
    text = osc_wake.body(5, 0.8833, 1.8, "wake")
    assert "vb0 b0_drive 0 1.8" in text and "vb1 b1_drive 0 0" in text
    assert "vb2 b2_drive 0 1.8" in text and "vb3 b3_drive 0 0" in text
    assert "ren en_drive en 200" in text
    assert "pwl(0 0 2.000000000e-09 0 2.100000000e-09 {vdd})" in text
    assert "vvctrl vctrl 0 0.883300" in text
    assert "tran 4e-12 " in text and ".options method=trap reltol=3e-5 trtol=60 klu" in text
    assert text.index("\nop\n") < text.index("\ntran ")
