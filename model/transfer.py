import math

import numpy as np
from scipy import optimize

from .parameters import ParameterError


def pump_current(parameters):
    return 0.5 * (parameters.up_a + parameters.down_a)


def open_loop(parameters, s, kvco_hz_per_v, gain_scale=1.0, ktrack_hz_per_v=0.0):
    """Loop gain of the pump, filter, oscillator and divider at complex frequency s.

    A tracking gain adds the integrator on vtrack, which makes the loop type III.
    """
    p = parameters
    total = p.c1_f + p.c2_f
    series = p.c1_f * p.c2_f / total
    impedance = (1 + s * p.r_ohm * p.c1_f) / (s * total * (1 + s * p.r_ohm * series))
    tracking = 1 + track_radians(p, kvco_hz_per_v, ktrack_hz_per_v) / s
    # detector gain I/(2 pi) A/rad against an oscillator gain of 2 pi Kvco rad/s/V
    return gain_scale * pump_current(p) * kvco_hz_per_v * impedance * tracking / (p.n_divide * s)


def closed_loop(parameters, frequency_hz, kvco_hz_per_v, gain_scale=1.0, ktrack_hz_per_v=0.0):
    """Magnitude of the closed-loop response, output over reference phase, divided by N."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    g = open_loop(parameters, s, kvco_hz_per_v, gain_scale, ktrack_hz_per_v)
    return np.abs(g / (1 + g))


def response(parameters, kvco_hz_per_v, gain_scale=1.0, ktrack_hz_per_v=0.0):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB."""
    if kvco_hz_per_v <= 0 or gain_scale <= 0:
        raise ParameterError("oscillator gain and gain scale must be positive")
    if not ktrack_hz_per_v >= 0:
        raise ParameterError("tracking gain must not be negative, not %r" % (ktrack_hz_per_v,))
    grid = np.logspace(3, 10, 4000)
    magnitude = closed_loop(parameters, grid, kvco_hz_per_v, gain_scale, ktrack_hz_per_v)
    peak = int(np.argmax(magnitude))
    peaking = 20 * math.log10(magnitude[peak])
    below = np.flatnonzero((magnitude < 1 / math.sqrt(2)) & (np.arange(grid.size) > peak))
    if below.size == 0:
        raise ParameterError("the closed loop does not fall 3 dB below 10 GHz")
    k = below[0]

    def excess(f):
        return closed_loop(parameters, f, kvco_hz_per_v, gain_scale, ktrack_hz_per_v) - 1 / math.sqrt(2)
    bandwidth = optimize.brentq(excess, grid[k - 1], grid[k], xtol=1.0)
    return bandwidth, max(peaking, 0.0)


def natural(parameters, kvco_hz_per_v):
    """Natural frequency in rad/s and damping of the loop with C2 left out."""
    p = parameters
    wn = math.sqrt(pump_current(p) * kvco_hz_per_v / (p.n_divide * p.c1_f))
    return wn, 0.5 * p.r_ohm * p.c1_f * wn


def poles(parameters, kvco_hz_per_v):
    """Closed-loop poles in rad/s (negative real parts), C2 included."""
    p = parameters
    k = pump_current(p) * kvco_hz_per_v / p.n_divide
    total = p.c1_f + p.c2_f
    series = p.c1_f * p.c2_f / total
    # s^2 total (1 + s R Cs) + k (1 + s R C1) = 0
    coefficients = [total * p.r_ohm * series, total, k * p.r_ohm * p.c1_f, k]
    return np.roots(coefficients)


def corners_of_gain(parameters, kvco_hz_per_v, spread=(0.63, 1.72)):
    """Bandwidth and peaking at each end of the loop gain spread."""
    return {scale: response(parameters, kvco_hz_per_v, scale) for scale in spread}


def track_radians(parameters, kvco_hz_per_v, ktrack_hz_per_v):
    """Unity-gain frequency in rad/s of the tracking integrator, referred through ktrack/kvco."""
    return parameters.track_rate_per_s * ktrack_hz_per_v / kvco_hz_per_v


def track_unity(parameters, kvco_hz_per_v, ktrack_hz_per_v):
    """The tracking path's unity-gain frequency in Hz, and its ratio to the filter's zero 1/(R C1)."""
    if not (kvco_hz_per_v > 0 and ktrack_hz_per_v >= 0):
        raise ParameterError("oscillator gain must be positive and tracking gain not negative")
    radians = track_radians(parameters, kvco_hz_per_v, ktrack_hz_per_v)
    return radians / (2 * math.pi), radians * parameters.r_ohm * parameters.c1_f


def tracking_effect(parameters, kvco_hz_per_v, ktrack_hz_per_v, gain_scale=1.0):
    """Bandwidth and peaking of the loop without and with the tracking path, and their changes."""
    bandwidth, peaking = response(parameters, kvco_hz_per_v, gain_scale)
    tracked_bandwidth, tracked_peaking = response(parameters, kvco_hz_per_v, gain_scale, ktrack_hz_per_v)
    unity_hz, ratio = track_unity(parameters, kvco_hz_per_v, ktrack_hz_per_v)
    return {
        "bandwidth_hz": bandwidth,
        "peaking_db": peaking,
        "tracked_bandwidth_hz": tracked_bandwidth,
        "tracked_peaking_db": tracked_peaking,
        "bandwidth_change": tracked_bandwidth / bandwidth - 1,
        "peaking_change_db": tracked_peaking - peaking,
        "track_unity_hz": unity_hz,
        "track_ratio": ratio,
    }
