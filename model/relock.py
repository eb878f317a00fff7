import copy
import dataclasses

import numpy as np

from .loop import Controls, Loop
from .parameters import ParameterError

QUARTER = 4
# a write arriving just after a clk_ref4 edge waits a third cycle
WRITE_SYNC_CYCLES = 3
ENABLE_PERIODS = 16
QUALIFY_CYCLES = 8
LOSS_CYCLES = 4
FLAG_SYNC_CYCLES = 1
STANDBY_S = 100e-6
SETTLE_S = 3e-6
OBSERVE_S = 6e-6
STATIC_ERROR_S = 12e-12


@dataclasses.dataclass
class Relock:
    time_s: float | None
    rises: list
    falls: list
    first_error_s: float | None


def static_error(parameters):
    """Detector error at which the pump's net charge over a period is zero."""
    p = parameters
    current = 0.5 * (p.up_a + p.down_a)
    return ((p.down_a - p.up_a) * p.reset_s - p.leakage_a * p.period_s) / current


def with_static_error(parameters, error_s):
    """The same parameters with the pump's mismatch set for a given static error."""
    p = parameters
    current = 0.5 * (p.up_a + p.down_a)
    mismatch = (error_s * current + p.leakage_a * p.period_s) / p.reset_s
    if abs(mismatch) >= current:
        raise ParameterError("a static error of %g s needs more mismatch than the pump has" % error_s)
    return dataclasses.replace(p, up_a=current - mismatch / 2, down_a=current + mismatch / 2)


def lock_vctrl(parameters, band):
    p = parameters
    return p.vmid_v + (p.n_divide * p.f_ref_hz - p.band_hz[band]) / p.kvco_hz_per_v[band]


def nearest_band(parameters):
    target = parameters.n_divide * parameters.f_ref_hz
    return int(np.argmin([abs(f - target) for f in parameters.band_hz]))


def parked(parameters, band, standby_s=STANDBY_S):
    """A settled loop taken into standby for standby_s."""
    loop = Loop(parameters, band=band, vctrl=lock_vctrl(parameters, band))
    running = Controls(band=band, vco_en=True, cp_en=True, release=True)
    for _ in range(round(SETTLE_S / parameters.period_s)):
        loop.period(running)
    standby = Controls(band=band, hold=True, park=True)
    for _ in range(round(standby_s / parameters.period_s)):
        loop.period(standby)
    return loop


def wake(standby_loop, phase, wake_error_ppm, observe_s=OBSERVE_S):
    """From the wake write to a lock flag that stays up, with the logic's lock rules."""
    loop = copy.deepcopy(standby_loop)
    loop.p = dataclasses.replace(loop.p, wake_error_ppm=wake_error_ppm)
    loop.phase = float(phase)
    band = loop.band
    start = loop.time
    standby = Controls(band=band, hold=True, park=True)
    for _ in range(WRITE_SYNC_CYCLES * QUARTER):
        loop.period(standby)
    enabled = Controls(band=band, vco_en=True, cp_en=True)
    for _ in range(ENABLE_PERIODS):
        loop.period(enabled)

    closed = Controls(band=band, vco_en=True, cp_en=True, release=True)
    locked = False
    clean = dirty = 0
    rises, falls = [], []
    first = None
    while loop.time - start < observe_s:
        flagged = False
        for k in range(QUARTER):
            period = loop.period(dataclasses.replace(closed, clear=(k == 0)))
            if first is None and period.error_s is not None:
                first = period.error_s
            flagged = flagged or period.lock_flag
        clean, dirty = (0, dirty + 1) if flagged else (clean + 1, 0)
        now = loop.time - start + FLAG_SYNC_CYCLES * QUARTER * loop.p.period_s
        if not locked and clean >= QUALIFY_CYCLES:
            locked = True
            rises.append(now)
        elif locked and dirty >= LOSS_CYCLES:
            locked = False
            falls.append(now)
    time = rises[-1] if locked and rises else None
    return Relock(time, rises, falls, first)


def cases(parameters, band=None, phases=16, static_s=STATIC_ERROR_S):
    """Every first-edge phase over two oscillator cycles, with the static error and the
    frequency error at release either way."""
    band = nearest_band(parameters) if band is None else band
    frequency = abs(parameters.wake_error_ppm)
    results = []
    for static in (-static_s, static_s):
        loop = parked(with_static_error(parameters, static), band)
        for ppm in (-frequency, frequency):
            for phase in np.arange(phases) * 2.0 / phases:
                result = wake(loop, phase, ppm)
                results.append(((static, ppm, float(phase)), result))
    return results


def judge(results):
    """Worst relock time, and the cases whose flag fell after rising or never rose to stay."""
    failures = [case for case, result in results if result.falls or result.time_s is None]
    times = [result.time_s for _, result in results if result.time_s is not None]
    return (max(times) if times else None), failures
