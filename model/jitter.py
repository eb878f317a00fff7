import math

import numpy as np

from . import transfer
from .parameters import ParameterError

BAND_HZ = (10e3, 100e6)


def _spectrum(name, frequency_hz, values, minimum=2):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.size < minimum or values.shape != frequency_hz.shape:
        raise ParameterError("%s: %s values for %s frequencies" % (name, values.shape, frequency_hz.shape))
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(values))):
        raise ParameterError("%s holds a non-finite value" % name)
    if np.any(frequency_hz <= 0) or np.any(np.diff(frequency_hz) <= 0):
        raise ParameterError("%s: frequencies must be positive and increasing" % name)
    if np.any(values < 0):
        raise ParameterError("%s: a noise density can't be negative" % name)
    return frequency_hz, values


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParameterError("%s must be a number, not %r" % (name, value)) from None
    if not math.isfinite(value) or value <= 0:
        raise ParameterError("%s must be positive, not %r" % (name, value))
    return value


# figure of merit and free-running oscillator

def phase_noise_from_fom(fom_db, carrier_hz, power_w, offset_hz):
    """Single-sideband phase noise in dBc/Hz of an oscillator with the usual figure of merit,
    FOM = L + 10 log(P / 1 mW) - 20 log(f0 / df)."""
    carrier_hz = _positive("carrier", carrier_hz)
    power_w = _positive("power", power_w)
    offset_hz = np.asarray(offset_hz, dtype=float)
    return fom_db - 10 * math.log10(power_w / 1e-3) + 20 * np.log10(carrier_hz / offset_hz)


def period_jitter(dbc_per_hz, offset_hz, carrier_hz):
    """Rms jitter of one period in s for white frequency noise (L falling at 20 dB a decade),
    from one point of its phase noise."""
    carrier_hz = _positive("carrier", carrier_hz)
    offset_hz = _positive("offset", offset_hz)
    level = 10 ** (float(dbc_per_hz) / 10)
    if not math.isfinite(level):
        raise ParameterError("phase noise %r dBc/Hz is not finite" % dbc_per_hz)
    return math.sqrt(level * offset_hz ** 2 / carrier_hz ** 3)


def integrated_jitter(frequency_hz, phase_psd, carrier_hz, band_hz=BAND_HZ):
    """Rms jitter in s of a one-sided phase spectrum in rad^2/Hz over band_hz.

    The spectrum is integrated on its log-log interpolation, so the grid may be coarse."""
    frequency_hz, phase_psd = _spectrum("phase spectrum", frequency_hz, phase_psd)
    carrier_hz = _positive("carrier", carrier_hz)
    low, high = band_hz
    if not frequency_hz[0] <= low < high <= frequency_hz[-1]:
        raise ParameterError("the spectrum (%g to %g Hz) does not cover %g to %g Hz"
                             % (frequency_hz[0], frequency_hz[-1], low, high))
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    floor = np.maximum(phase_psd, 1e-300)
    density = np.exp(np.interp(np.log(grid), np.log(frequency_hz), np.log(floor)))
    variance = np.trapezoid(density * grid, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


# impulse sensitivity and device noise

def isf_phase(kick_times, reference_rising):
    """Phase in cycles, 0 to 1, of each kick after the last rising crossing of the reference
    swing before it."""
    kick_times = np.asarray(kick_times, dtype=float)
    reference_rising = np.asarray(reference_rising, dtype=float)
    if reference_rising.size < 2 or np.any(np.diff(reference_rising) <= 0):
        raise ParameterError("the reference has fewer than two rising crossings, or they are not in order")
    index = np.searchsorted(reference_rising, kick_times, side="right") - 1
    if np.any(index < 0) or np.any(index >= reference_rising.size - 1):
        raise ParameterError("a kick lies outside the reference's crossings")
    start = reference_rising[index]
    period = reference_rising[index + 1] - start
    return (kick_times - start) / period


def kick_shifts(kick_times, kicked_rising, reference_rising, carrier_hz, settle_cycles, average_cycles=2):
    """Steady phase shift in rad that each kick adds, from the delay of the kicked run's rising
    crossings against the reference's.

    Each kick is judged from the delay just before it and the delay settle_cycles later, each
    averaged over average_cycles crossings. A later crossing means a retarded phase, a negative
    shift."""
    kick_times = np.asarray(kick_times, dtype=float)
    kicked_rising = np.asarray(kicked_rising, dtype=float)
    reference_rising = np.asarray(reference_rising, dtype=float)
    if min(kicked_rising.size, reference_rising.size) < 4:
        raise ParameterError("too few rising crossings to judge a kick")
    period = 1 / _positive("carrier", carrier_hz)
    times = reference_rising
    nearest = np.clip(np.searchsorted(kicked_rising, times), 1, kicked_rising.size - 1)
    pick = np.where(np.abs(kicked_rising[nearest - 1] - times) < np.abs(kicked_rising[nearest] - times),
                    nearest - 1, nearest)
    delay = kicked_rising[pick] - times
    if np.max(np.abs(np.diff(delay))) > period / 4:
        raise ParameterError("the kicked run slips %.3g s against the reference between crossings"
                             % np.max(np.abs(np.diff(delay))))
    shifts = []
    for kick in kick_times:
        before = np.flatnonzero(times < kick)
        after = np.flatnonzero(times > kick + settle_cycles * period)
        if before.size < average_cycles or after.size < average_cycles:
            raise ParameterError("the kick at %.4g s has too few crossings around it" % kick)
        early = delay[before[-average_cycles:]].mean()
        late = delay[after[:average_cycles]].mean()
        shifts.append(-2 * math.pi * (late - early) / period)
    return np.array(shifts)


def oscillator_phase_psd(frequency_hz, isf_rad_per_coulomb, current_psd, white_psd):
    """One-sided phase spectrum in rad^2/Hz of a free-running oscillator (Hajimiri and Lee,
    "A general theory of phase noise in electrical oscillators", IEEE JSSC 33(2), 1998, section IV).

    isf_rad_per_coulomb holds the phase shift per unit charge at evenly spaced phases of one
    cycle. current_psd (phases by frequencies, A^2/Hz) is the noise current into the node at
    each phase's bias point at the offset frequencies, whose flicker folds to the offset through
    the mean of the effective sensitivity. white_psd (one a phase) is the density near the
    carrier and its harmonics, whose rms over the cycle sets the white part."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    isf = np.asarray(isf_rad_per_coulomb, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    white_psd = np.asarray(white_psd, dtype=float)
    if isf.ndim != 1 or isf.size < 8:
        raise ParameterError("the sensitivity needs at least 8 phases, not %d" % isf.size)
    if current_psd.shape != (isf.size, frequency_hz.size) or white_psd.shape != isf.shape:
        raise ParameterError("noise densities of shape %s and %s for %d phases and %d frequencies"
                             % (current_psd.shape, white_psd.shape, isf.size, frequency_hz.size))
    for name, values in (("sensitivity", isf), ("noise", current_psd), ("white noise", white_psd)):
        if not np.all(np.isfinite(values)):
            raise ParameterError("the %s holds a non-finite value" % name)
    if np.any(current_psd < 0) or np.any(white_psd < 0):
        raise ParameterError("a noise density can't be negative")
    _spectrum("offsets", frequency_hz, np.ones_like(frequency_hz), 1)

    low = np.mean(isf[:, None] * np.sqrt(current_psd), axis=0) ** 2
    white_effective = isf * np.sqrt(white_psd)
    folded = np.mean(white_effective ** 2) - np.mean(white_effective) ** 2
    return (low + folded) / (2 * math.pi * frequency_hz) ** 2


# loop shaping

def loop_responses(parameters, frequency_hz, kvco_hz_per_v, ktrack_hz_per_v=0.0):
    """Closed-loop H = G / (1 + G) and error 1 / (1 + G), both complex, at each frequency."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    gain = transfer.open_loop(parameters, s, kvco_hz_per_v, 1.0, ktrack_hz_per_v)
    return gain / (1 + gain), 1 / (1 + gain)


def shaped(parameters, frequency_hz, kvco_hz_per_v, sources, ktrack_hz_per_v=0.0):
    """Output phase spectra in rad^2/Hz by source.

    sources maps a name to (kind, density): 'oscillator' (phase, rad^2/Hz), 'pump' (current
    into the filter, A^2/Hz), 'control' (voltage on vctrl, V^2/Hz), 'track' (voltage on vtrack,
    V^2/Hz) or 'reference' (phase at the detector, rad^2/Hz)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    closed, error = loop_responses(parameters, frequency_hz, kvco_hz_per_v, ktrack_hz_per_v)
    closed, error = np.abs(closed) ** 2, np.abs(error) ** 2
    n = parameters.n_divide
    current = transfer.pump_current(parameters)
    found = {}
    for name, (kind, density) in sources.items():
        _, density = _spectrum(name, frequency_hz, density)
        if kind == "oscillator":
            found[name] = density * error
        elif kind == "pump":
            found[name] = density * (2 * math.pi / current) ** 2 * n ** 2 * closed
        elif kind == "control":
            found[name] = density * (kvco_hz_per_v / frequency_hz) ** 2 * error
        elif kind == "track":
            found[name] = density * (ktrack_hz_per_v / frequency_hz) ** 2 * error
        elif kind == "reference":
            found[name] = density * n ** 2 * closed
        else:
            raise ParameterError("%s: unknown kind of source %r" % (name, kind))
    return found


def shares(frequency_hz, spectra, carrier_hz, band_hz=BAND_HZ):
    """Rms jitter in s of each source and of their sum, taken as uncorrelated."""
    each = {name: integrated_jitter(frequency_hz, psd, carrier_hz, band_hz) for name, psd in spectra.items()}
    if not each:
        raise ParameterError("no noise source to sum")
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    return each, total


def largest(each):
    """Name and value of the largest share."""
    if not each:
        raise ParameterError("no share to rank")
    name = max(each, key=lambda key: each[key])
    return name, each[name]
