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


def figure_of_merit(dbc_per_hz, offset_hz, carrier_hz, power_w):
    """The usual figure of merit in dB of one point of an oscillator's phase noise."""
    carrier_hz = _positive("carrier", carrier_hz)
    offset_hz = _positive("offset", offset_hz)
    power_w = _positive("power", power_w)
    if not math.isfinite(float(dbc_per_hz)):
        raise ParameterError("phase noise %r dBc/Hz is not finite" % dbc_per_hz)
    return float(dbc_per_hz) + 10 * math.log10(power_w / 1e-3) - 20 * math.log10(carrier_hz / offset_hz)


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


# the last decade's slope carries a spectrum past its top; beyond TAIL_CARRIERS carriers the
# kernel is taken at its mean, 2 for the period and 6 for cycle-to-cycle
TAIL_CARRIERS = 20
KERNEL_MEAN = {1: 2.0, 2: 6.0}


def cycle_jitter(frequency_hz, phase_psd, carrier_hz, order=1, low_hz=BAND_HZ[0]):
    """Rms period jitter (order 1) or cycle-to-cycle jitter (order 2) in s of a one-sided phase
    spectrum in rad^2/Hz, as the integral of S(f) |2 sin(pi f / f0)|^(2 order) over (2 pi f0)^2.

    Above its top the spectrum follows the power law of its last decade, which must fall faster
    than 1/f, so white phase noise above the grid is not counted."""
    frequency_hz, phase_psd = _spectrum("phase spectrum", frequency_hz, phase_psd)
    carrier_hz = _positive("carrier", carrier_hz)
    if order not in KERNEL_MEAN:
        raise ParameterError("order must be 1 (period) or 2 (cycle-to-cycle), not %r" % (order,))
    top = frequency_hz[-1]
    if not frequency_hz[0] <= low_hz < top or top < carrier_hz / 4:
        raise ParameterError("the spectrum (%g to %g Hz) must span %g Hz to a quarter of the carrier"
                             % (frequency_hz[0], top, low_hz))
    if np.any(phase_psd <= 0):
        raise ParameterError("a phase spectrum for cycle jitter must be positive everywhere")
    decade = frequency_hz >= top / 10
    if np.count_nonzero(decade) < 2:
        raise ParameterError("the spectrum needs two points in its last decade")
    slope = np.polyfit(np.log(frequency_hz[decade]), np.log(phase_psd[decade]), 1)[0]
    if slope >= -1:
        raise ParameterError("the spectrum falls as f^%.2f at its top, so its cycle jitter is unbounded" % slope)

    def kernel(f):
        return np.abs(2 * np.sin(math.pi * f / carrier_hz)) ** (2 * order)

    below = np.logspace(math.log10(low_hz), math.log10(top), 4001)
    density = np.exp(np.interp(np.log(below), np.log(frequency_hz), np.log(phase_psd)))
    variance = np.trapezoid(density * kernel(below) * below, np.log(below))
    far = TAIL_CARRIERS * carrier_hz
    above = np.linspace(top, far, 200001)
    variance += np.trapezoid(phase_psd[-1] * (above / top) ** slope * kernel(above), above)
    level = phase_psd[-1] * (far / top) ** slope
    variance += KERNEL_MEAN[order] * level * far / (-slope - 1)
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


def mirrored(isf, sign):
    """Sensitivity to a current into both tank nodes, tankn's taken as tankp's half a cycle later:
    the sum (sign +1) for common-mode current, the difference (sign -1) for differential current."""
    isf = np.asarray(isf, dtype=float)
    if isf.ndim != 1 or isf.size < 8 or isf.size % 2:
        raise ParameterError("the sensitivity needs an even number of phases, at least 8, not %d" % isf.size)
    if sign not in (1, -1):
        raise ParameterError("sign must be +1 or -1, not %r" % (sign,))
    return isf + sign * np.roll(isf, -isf.size // 2)


def tank_phase_psd(frequency_hz, isf_rad_per_coulomb, common, difference, single, white):
    """One-sided phase spectrum in rad^2/Hz of noise currents into both tank nodes.

    common, difference and single (phases by frequencies, A^2/Hz) are the spectra of
    (i_p + i_n) / 2, (i_p - i_n) / 2 and i_p at each bias point, and white holds the same three
    (each one a phase) near the carrier. Their cross term comes from the three, so a current into
    one node, or a common one, is summed coherently. The part of the differential current that
    the common one does not explain is taken as a second, uncorrelated source."""
    isf = np.asarray(isf_rad_per_coulomb, dtype=float)
    common_isf, difference_isf = mirrored(isf, 1), mirrored(isf, -1)
    sources = []
    for rows in ((common, difference, single), white):
        rows = [np.asarray(row, dtype=float) for row in rows]
        if rows[0].ndim == 1:
            rows = [row[:, None] for row in rows]
        common_psd, difference_psd, single_psd = rows
        if not common_psd.shape == difference_psd.shape == single_psd.shape or common_psd.shape[0] != isf.size:
            raise ParameterError("tank noise of shapes %s, %s and %s for %d phases"
                                 % (common_psd.shape, difference_psd.shape, single_psd.shape, isf.size))
        if not all(np.all(np.isfinite(row)) and np.all(row >= 0) for row in rows):
            raise ParameterError("a tank noise density is negative or not finite")
        floor = np.maximum(common_psd, 1e-300)
        cross = np.clip((single_psd - common_psd - difference_psd) / 2,
                        -np.sqrt(floor * difference_psd), np.sqrt(floor * difference_psd))
        first = common_isf[:, None] * np.sqrt(common_psd) + difference_isf[:, None] * cross / np.sqrt(floor)
        second = difference_isf[:, None] * np.sqrt(np.maximum(difference_psd - cross ** 2 / floor, 0))
        sources.append((first, second))
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    (first, second), (first_white, second_white) = sources
    if first.shape[1] != frequency_hz.size:
        raise ParameterError("tank noise on %d frequencies for %d offsets" % (first.shape[1], frequency_hz.size))
    _spectrum("offsets", frequency_hz, np.ones_like(frequency_hz), 1)
    low = np.mean(first, axis=0) ** 2 + np.mean(second, axis=0) ** 2
    folded = np.var(first_white[:, 0]) + np.var(second_white[:, 0])
    return (low + folded) / (2 * math.pi * frequency_hz) ** 2


def gated_psd(frequency_hz, density, duty, reference_hz, passed=None):
    """Average spectrum of a noise current that reaches its node for a fraction duty of every
    reference cycle, in one pulse.

    The gate's harmonics fold the spectrum at multiples of the reference down to each offset,
    each weighted by duty^2 sinc^2(k duty), while the spectrum at the offset itself is weighted by
    the square of the fraction passed (duty unless given, 1 - duty for the complement). A white
    spectrum so comes out scaled by duty, and a slow one by duty squared. The spectrum must reach
    the gate's first null, reference / duty."""
    frequency_hz, density = _spectrum("gated noise", frequency_hz, density)
    duty = float(duty)
    if not 0 < duty < 1:
        raise ParameterError("duty must lie in (0, 1), not %r" % duty)
    reference_hz = _positive("reference", reference_hz)
    passed = duty if passed is None else float(passed)
    if not 0 < passed <= 1:
        raise ParameterError("the passed fraction must lie in (0, 1], not %r" % passed)
    if frequency_hz[-1] < reference_hz / duty:
        raise ParameterError("the spectrum stops at %g Hz, short of the gate's first null at %g Hz"
                             % (frequency_hz[-1], reference_hz / duty))
    harmonics = np.arange(1, int(frequency_hz[-1] / reference_hz) + 1) * reference_hz
    floor = np.maximum(density, 1e-300)
    at_harmonics = np.exp(np.interp(np.log(harmonics), np.log(frequency_hz), np.log(floor)))
    weights = duty ** 2 * np.sinc(harmonics / reference_hz * duty) ** 2
    return passed ** 2 * density + 2 * np.sum(weights * at_harmonics)


# divider and detector edges

def edge_jitter(white_psd, current, window_s):
    """Rms jitter in s of one edge whose charging current is current (A), from white current noise
    of white_psd (A^2/Hz, one-sided) integrated over the edge's window_s."""
    white_psd = float(white_psd)
    if not math.isfinite(white_psd) or white_psd < 0:
        raise ParameterError("edge noise must be finite and not negative, not %r" % white_psd)
    current = float(current)
    if not math.isfinite(current) or current == 0:
        raise ParameterError("an edge needs a charging current, not %r" % current)
    window_s = _positive("edge window", window_s)
    return math.sqrt(white_psd * window_s / 2) / abs(current)


def edge_phase_psd(frequency_hz, reference_hz, stages):
    """One-sided phase spectrum in rad^2/Hz at the detector of a chain of edge stages, each
    (current_psd, current, window_s) with current_psd at frequency_hz.

    Each stage's white floor sampled once a reference cycle gives 8 pi^2 f_ref sigma^2, and its
    slow noise adds (2 pi f_ref window / current)^2 S(f). The slow part counts the white floor
    once more, under 1% for a window far shorter than the reference period."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    _spectrum("offsets", frequency_hz, np.ones_like(frequency_hz))
    reference_hz = _positive("reference", reference_hz)
    if not stages:
        raise ParameterError("an edge path needs at least one stage")
    total = np.zeros_like(frequency_hz)
    for current_psd, current, window_s in stages:
        _, current_psd = _spectrum("edge noise", frequency_hz, current_psd)
        sigma = edge_jitter(current_psd.min(), current, window_s)
        total += 8 * math.pi ** 2 * reference_hz * sigma ** 2
        total += (2 * math.pi * reference_hz * window_s / current) ** 2 * current_psd
    return total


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
