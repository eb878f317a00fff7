import dataclasses
import pathlib

from model.parameters import Parameters

CASES = pathlib.Path(__file__).resolve().parent.parent / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
BAND_STEP_HZ = 47e6
# one count of a final 128-cycle count
FINAL_COUNT_HZ = 5.0e9 / 512


def nominal_parameters(corner):
    """The architecture's nominal loop, with budget bounds where it gives no nominal figure."""
    return Parameters(
        corner=corner,
        band_hz=[5.0e9 - (code - 8) * BAND_STEP_HZ for code in range(16)],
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
        droop_v_per_s=200.0,
        park_offset_v=0.010,
        wake_error_ppm=200.0,
    )


def corner_parameters(corner):
    """Parameters of a corner and where they came from."""
    path = CASES / ("model_%s.json" % corner)
    if path.exists():
        return Parameters.from_json(path), "%s (%s)" % (path.name, Parameters.note(path))
    return nominal_parameters(corner), (
        "nominal stand-in for %s: %s is not generated yet and must replace it" % (corner, path.name))


def with_bands(parameters, band_hz):
    return dataclasses.replace(parameters, band_hz=list(band_hz))


def target_hz(parameters):
    return parameters.n_divide * parameters.f_ref_hz


def nearest_band(parameters):
    target = target_hz(parameters)
    return min(range(16), key=lambda code: abs(parameters.band_hz[code] - target))


def acceptable_band(parameters, code):
    """The nearest band, or one no further from 5.0 GHz by more than a final count."""
    target = target_hz(parameters)
    best = abs(parameters.band_hz[nearest_band(parameters)] - target)
    return abs(parameters.band_hz[code] - target) <= best + FINAL_COUNT_HZ
