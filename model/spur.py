import math

import numpy as np

from .parameters import ParameterError


def amplitude(time, value, frequency_hz, periods):
    """Peak amplitude of the component at frequency_hz over the last whole periods of a record.

    The record is resampled on a uniform grid and its linear trend removed first, so a settling
    filter voltage does not leak into the reference bin.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 16:
        raise ParameterError("the record needs matching time and value series of 16 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise ParameterError("the record must be finite with increasing time")
    if periods < 1 or frequency_hz <= 0:
        raise ParameterError("need a positive frequency and at least one period")

    span = periods / frequency_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ParameterError("the record is %.3g s, shorter than %d periods" % (time[-1] - time[0], periods))
    points = 64 * periods
    grid = time[-1] - span + span * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    sampled = sampled - np.polyval(np.polyfit(grid, sampled, 1), grid)
    phase = 2j * math.pi * frequency_hz * grid
    return 2 * abs(np.mean(sampled * np.exp(-phase)))


def spur_dbc(amplitude_v, kvco_hz_per_v, f_ref_hz):
    """Reference sideband of a sinusoidal control ripple, narrow-band FM."""
    if amplitude_v <= 0:
        raise ParameterError("the ripple amplitude must be positive, not %r" % amplitude_v)
    beta = kvco_hz_per_v * amplitude_v / f_ref_hz
    return 20 * math.log10(beta / 2)
