import math

import numpy as np
import pytest

from model import jitter
from model.parameters import ParameterError, Parameters


# specification case: 2.5 GHz, 1 mW, FOM of -176 dB

CARRIER = 2.5e9
FOM = -176.0


def test_fom_phase_noise_at_1mhz():
    assert jitter.phase_noise_from_fom(FOM, CARRIER, 1e-3, 1e6) == pytest.approx(-108.04, abs=0.01)


def test_specification_period_jitter():
    level = jitter.phase_noise_from_fom(FOM, CARRIER, 1e-3, 1e6)
    # the specification calls this one-period figure cycle-to-cycle jitter
    assert jitter.period_jitter(level, 1e6, CARRIER) == pytest.approx(32e-15, rel=0.02)


def test_specification_absolute_jitter_first_order_loop():
    offsets = np.logspace(2, 11, 400)
    free = 2 * 10 ** (jitter.phase_noise_from_fom(FOM, CARRIER, 1e-3, offsets) / 10)
    corner = 1e6
    locked = free * offsets ** 2 / (offsets ** 2 + corner ** 2)
    value = jitter.integrated_jitter(offsets, locked, CARRIER, band_hz=(1e2, 1e11))
    assert value == pytest.approx(0.45e-12, rel=0.02)


def test_integrated_jitter_known_answer():
    # flat 1e-12 rad^2/Hz over 1 kHz to 1 MHz is 1e-6 rad rms, near 1e-6 / (2 pi 1e9) s
    offsets = np.logspace(3, 6, 7)
    value = jitter.integrated_jitter(offsets, np.full(7, 1e-12), 1e9, band_hz=(1e3, 1e6))
    assert value == pytest.approx(math.sqrt(1e-12 * (1e6 - 1e3)) / (2 * math.pi * 1e9), rel=1e-3)


@pytest.mark.parametrize("frequency, psd", [
    ([1e3, 1e6], [1e-12]),
    ([1e3, 1e6], [1e-12, float("nan")]),
    ([1e6, 1e3], [1e-12, 1e-12]),
    ([1e3, 1e6], [1e-12, -1e-12]),
    ([1e5, 1e6], [1e-12, 1e-12]),
    ([], []),
])
def test_integrated_jitter_bad_input_fails(frequency, psd):
    with pytest.raises(ParameterError):
        jitter.integrated_jitter(frequency, psd, 1e9, band_hz=(1e4, 1e6))


# impulse sensitivity

def test_isf_phase_known_answer():
    rising = np.arange(10) * 200e-12
    phases = jitter.isf_phase([250e-12, 450e-12, 1.0e-9], rising)
    assert phases == pytest.approx([0.25, 0.25, 0.0])


def test_isf_phase_outside_fails():
    with pytest.raises(ParameterError):
        jitter.isf_phase([5e-9], np.arange(10) * 200e-12)


def test_kick_shifts_sign_and_size():
    period = 200e-12
    reference = np.arange(60) * period
    kicked = reference.copy()
    # first kick retards by 1 ps, second advances by 0.5 ps
    kicked[reference > 2.1e-9] += 1e-12
    kicked[reference > 6.1e-9] -= 0.5e-12
    shifts = jitter.kick_shifts([2.05e-9, 6.05e-9], kicked, reference, 1 / period, 4)
    assert shifts == pytest.approx([-2 * math.pi * 1e-12 / period, 2 * math.pi * 0.5e-12 / period])


def test_kick_shifts_unpaired_fails():
    period = 200e-12
    reference = np.arange(60) * period
    with pytest.raises(ParameterError):
        jitter.kick_shifts([2.05e-9], reference + period / 2, reference, 1 / period, 4)


def test_oscillator_white_noise_hajimiri_lee():
    # L = gamma_rms^2 i^2 / (2 q^2 w^2) with a sine ISF of amplitude 1 and q = 1 pC
    phases = np.arange(32) / 32
    isf = np.sin(2 * math.pi * phases) / 1e-12
    offsets = np.array([1e5, 1e6])
    white = np.full(32, 1e-22)
    psd = jitter.oscillator_phase_psd(offsets, isf, np.tile(white[:, None], (1, 2)), white)
    expected = 0.5 * 1e-22 / (1e-12 ** 2 * (2 * math.pi * offsets) ** 2)
    assert psd == pytest.approx(expected, rel=1e-9)


def test_oscillator_flicker_folds_through_mean_sensitivity():
    phases = np.arange(16) / 16
    isf = (0.3 + np.cos(2 * math.pi * phases)) / 1e-12
    offsets = np.array([1e4])
    flicker = np.full((16, 1), 4e-22)
    psd = jitter.oscillator_phase_psd(offsets, isf, flicker, np.zeros(16))
    assert psd[0] == pytest.approx(0.09 * 4e-22 / 1e-24 / (2 * math.pi * 1e4) ** 2, rel=1e-9)


def test_oscillator_shape_mismatch_fails():
    with pytest.raises(ParameterError):
        jitter.oscillator_phase_psd([1e6], np.ones(16), np.ones((8, 1)), np.ones(16))


# loop shaping

def loop():
    return Parameters(corner="tt", band_hz=list(np.linspace(5.3e9, 4.7e9, 16)), kvco_hz_per_v=[200e6] * 16, vmid_v=0.85,
                      up_a=147e-6, down_a=147e-6, reset_s=190e-12, leakage_a=0.0,
                      r_ohm=15e3, c1_f=40e-12, c2_f=2e-12, latency_s=0.0, window_s=40e-12,
                      track_rate_per_s=3000.0, ktrack_hz_per_v=[700e6] * 16,
                      droop_v_per_s=0.0, park_offset_v=0.0)


def test_pump_noise_passes_in_band():
    parameters = loop()
    offsets = np.array([1e4, 1e9])
    density = np.array([1e-24, 1e-24])
    spectra = jitter.shaped(parameters, offsets, 200e6, {"pump": ("pump", density)})
    expected = 1e-24 * (2 * math.pi / 147e-6) ** 2 * 32 ** 2
    assert spectra["pump"][0] == pytest.approx(expected, rel=0.01)
    assert spectra["pump"][1] < 1e-4 * expected


def test_oscillator_noise_passes_out_of_band():
    parameters = loop()
    offsets = np.array([1e4, 1e9])
    spectra = jitter.shaped(parameters, offsets, 200e6, {"oscillator": ("oscillator", np.ones(2))})
    assert spectra["oscillator"][0] < 1e-4
    assert spectra["oscillator"][1] == pytest.approx(1.0, rel=0.01)


def test_unknown_source_kind_fails():
    with pytest.raises(ParameterError):
        jitter.shaped(loop(), np.array([1e6, 2e6]), 200e6, {"x": ("divider", np.ones(2))})


def test_shares_sum_as_squares():
    offsets = np.logspace(3, 9, 13)
    each, total = jitter.shares(offsets, {"a": np.full(13, 1e-12), "b": np.full(13, 4e-12)}, 5e9)
    assert each["b"] == pytest.approx(2 * each["a"])
    assert total == pytest.approx(math.sqrt(5) * each["a"])


@pytest.mark.parametrize("each", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_largest_either_order(each):
    assert jitter.largest(each) == ("b", 2.0)


def test_largest_empty_fails():
    with pytest.raises(ParameterError):
        jitter.largest({})
