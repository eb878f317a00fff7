import dataclasses

import numpy as np

from .loop import Controls, Loop
from .parameters import ParameterError
from .relock import with_static_error

SETTLED_S = 100e-9
STATIC_PASSES = 3


def model_errors(parameters, band, vctrl, first_error_s, first_edge_s, step_s, step_time_s, stop_s,
                 lock_at_preset=True):
    """Reference edge times and detector errors of the model from a preset band and vctrl.

    The divider is released so that its first edge pairs with the reference edge at first_edge_s,
    with the first error of the run being matched. The reference edge after step_time_s is late
    by step_s. With lock_at_preset the band is moved so that the preset is the model's lock
    point, because the band frequencies come from short oscillator runs that can sit tens of
    millivolts of vctrl away from the whole loop's own lock point.
    """
    p = dataclasses.replace(parameters, latency_s=first_error_s).check_bands()
    if lock_at_preset:
        bands = list(p.band_hz)
        bands[band] = p.n_divide * p.f_ref_hz - p.kvco_hz_per_v[band] * (vctrl - p.vmid_v)
        p = dataclasses.replace(p, band_hz=bands)
    # the model starts two periods before the first compared edge, on an oscillator that was
    # enabled at time zero of the series
    start = first_edge_s - 2 * p.period_s
    loop = Loop(p, band=band, vctrl=vctrl, started=-start)
    running = Controls(band=band, vco_en=True, cp_en=True)
    closed = dataclasses.replace(running, release=True)
    loop.period(running)
    # an even phase puts a clk2 edge on the release edge, so the first error is the latency
    loop.phase = 0.0
    times, errors = [], []
    stepped = False
    while start + loop.time <= stop_s:
        edge = start + loop.time
        if not stepped and edge + p.period_s >= step_time_s:
            loop.shift_reference(step_s)
            stepped = True
        result = loop.period(closed)
        if result.error_s is not None:
            times.append(edge)
            errors.append(result.error_s)
    return np.array(times), np.array(errors)


def compare(times, errors, step_s, step_time_s, band, vctrl, parameters, lock_at_preset=True,
            settled_s=SETTLED_S, passes=STATIC_PASSES, static_s=None):
    """The model run that model_error_pct judges, as a dict: its errors at the series' reference
    edges (model_errors_s), the static error it was fitted with, and the figure itself.

    times and errors are the transistor loop's reference edges and detector errors (feedback
    less reference) from release on, step_s is how much later the reference edge after
    step_time_s came, and band and vctrl are the loop's preset. The model starts from the same
    preset with its first error set to the transistor loop's first error and, with
    lock_at_preset, with the preset as its lock point. Its pump mismatch is fitted so that its
    mean error over the last settled_s matches the transistor loop's. The oscillator can still
    be drifting there, which adds to the static error, so the fit is repeated passes times.
    A series too short to settle takes static_s, fitted on a longer run, as it is.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 3:
        raise ParameterError("the phase-error series needs matching times and errors, 3 or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise ParameterError("the phase-error series must be finite with increasing times")
    if step_s == 0 or not np.isfinite(step_s):
        raise ParameterError("the step must be a finite, non-zero time, not %r" % step_s)
    after = times > step_time_s
    settled = times >= times[-1] - settled_s
    if np.count_nonzero(after) < 2 or np.count_nonzero(settled & after) < 3:
        raise ParameterError("too few cycles after the step at %g s" % step_time_s)

    half = 0.5 * parameters.period_s
    target = float(np.mean(errors[settled]))
    static = target if static_s is None else float(static_s)
    for _ in range(passes if static_s is None else 1):
        used = static
        fitted = with_static_error(parameters, used)
        model_times, model = model_errors(fitted, band, vctrl, errors[0], times[0], step_s,
                                          step_time_s, times[-1] + half, lock_at_preset)
        index = np.searchsorted(model_times, times - half)
        if np.any(index >= model_times.size) or np.any(np.abs(model_times[index] - times) > half):
            raise ParameterError("the model's reference edges do not line up with the series")
        model = model[index]
        static += target - float(np.mean(model[settled]))
    difference = np.abs(model[after] - errors[after])
    worst = int(np.argmax(difference))
    return {
        "model_errors_s": model,
        "static_error_s": used,
        "settled_error_s": target,
        "worst_time_s": float(times[after][worst]),
        "model_error_pct": 100.0 * float(difference[worst]) / abs(step_s),
    }


def model_error_pct(times, errors, step_s, step_time_s, band, vctrl, parameters, lock_at_preset=True,
                    settled_s=SETTLED_S):
    """Largest difference between the model's and the transistor loop's errors after a phase
    step, as a percentage of the step, from the model run of compare."""
    return compare(times, errors, step_s, step_time_s, band, vctrl, parameters, lock_at_preset,
                   settled_s)["model_error_pct"]
