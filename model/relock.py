import copy
import dataclasses
import math

import numpy as np

from .loop import Controls, Loop
from .parameters import ParameterError

# The wake as rtl/pll_seq.sv and rtl/lock_detect.sv run it, in clk_ref4 cycles of QUARTER
# reference periods from the clk_ref4 edge before the wake write (tests/test_wake_sequence.py holds
# these to the edges that the logic gives in Icarus). Each clk_ref4 edge lies on a falling
# reference edge, so a control set on it acts from the next rising one, where a model period starts.
QUARTER = 4
# the write passes two synchroniser flops and sets WAKE on the third edge, which enables the
# oscillator, dividers and pump with hold and park still high
WRITE_SYNC_CYCLES = 3
# WAKE lasts four cycles; hold and park fall on the edge where div_release rises
WAKE_CYCLES = 4
# retime arms the release on one reference edge and samples it on the next
ARM_PERIODS = 1
# clear holds the flag flop in reset for the first half of every cycle, so the flag collects the
# errors of the second half
CLEAR_PERIODS = 2
# a cycle's flag passes two synchroniser flops and is counted on the third edge after the cycle
# starts; the two samples before the loop closes are dropped
FLAG_READ_CYCLES = 3
QUALIFY_CYCLES = 8
LOSS_CYCLES = 4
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


def parked(parameters, band, standby_s=STANDBY_S, track_droop_v_per_s=0.0):
    """A settled loop taken into standby for standby_s.

    C1 droops in the filter at the parameters' rate. vtrack falls by track_droop_v_per_s over the
    standby, counted as C1's droop is (positive for a falling voltage); nothing reads it until the
    oscillator restarts, so it is moved once at the end.
    """
    loop = Loop(parameters, band=band, vctrl=lock_vctrl(parameters, band))
    running = Controls(band=band, vco_en=True, cp_en=True, release=True)
    for _ in range(round(SETTLE_S / parameters.period_s)):
        loop.period(running)
    standby = Controls(band=band, hold=True, park=True)
    periods = round(standby_s / parameters.period_s)
    for _ in range(periods):
        loop.period(standby)
    loop.vtrack -= track_droop_v_per_s * periods * parameters.period_s
    return loop


def wake_terms(parameters, band, track_droop_v_per_s, standby_s=STANDBY_S):
    """Frequency error at divider release in ppm of N times the reference, by source: the
    oscillator's own, C1's droop through Kvco, the park step's lasting share through Kvco and
    vtrack's droop through the tracking gain.

    The park step (the buffer's offset and the switches' charge, on C2 while hold is high) is
    shared with C1 through R once hold falls; only C2 / (C1 + C2) of it stays on vctrl, and the
    filter's equations put the rest into the first edges.

    Each term keeps its sign; the total adds their sizes, since the relock cases span it either way.
    """
    p = parameters
    if not 0 <= band < len(p.band_hz):
        raise ParameterError("band %r is not a code of the parameters" % (band,))
    if isinstance(track_droop_v_per_s, bool) or not isinstance(track_droop_v_per_s, (int, float)) \
            or not math.isfinite(track_droop_v_per_s):
        raise ParameterError("vtrack's droop must be a finite number, not %r" % (track_droop_v_per_s,))
    if not standby_s > 0:
        raise ParameterError("the standby must last a positive time, not %r" % (standby_s,))
    target = p.n_divide * p.f_ref_hz
    terms = {
        "oscillator": float(p.wake_error_ppm),
        "c1": -1e6 * p.droop_v_per_s * standby_s * p.kvco_hz_per_v[band] / target,
        "park": 1e6 * p.park_offset_v * p.c2_f / (p.c1_f + p.c2_f) * p.kvco_hz_per_v[band] / target,
        "vtrack": -1e6 * track_droop_v_per_s * standby_s * p.ktrack_hz_per_v[band] / target,
    }
    terms["total"] = sum(abs(value) for value in terms.values())
    return terms


def wake(standby_loop, first_error_s, wake_error_ppm, observe_s=OBSERVE_S):
    """From the wake write to a lock flag that stays up, with the logic's sequence and lock rules.

    The write lands just after a clk_ref4 edge, the start of cycle 0. The divider is released on
    the picked /2 phase, so the first feedback edge lies first_error_s after its reference edge,
    less what the frequency error adds over one period. Times are from that clk_ref4 edge.
    """
    loop = copy.deepcopy(standby_loop)
    loop.p = dataclasses.replace(loop.p, wake_error_ppm=wake_error_ppm, latency_s=float(first_error_s))
    loop.p.check_bands()
    band = loop.band
    start = loop.time
    cycle_s = QUARTER * loop.p.period_s

    def closed(k, release):
        return Controls(band=band, vco_en=True, cp_en=True, release=release, track_hold=False,
                        clear=k < CLEAR_PERIODS)

    standby = Controls(band=band, hold=True, park=True)
    for _ in range(WRITE_SYNC_CYCLES * QUARTER):
        loop.period(standby)
    waking = Controls(band=band, vco_en=True, cp_en=True, hold=True, park=True)
    for _ in range(WAKE_CYCLES * QUARTER):
        loop.period(waking)

    locked = False
    clean = dirty = 0
    rises, falls = [], []
    first = None
    release_cycle = cycle = WRITE_SYNC_CYCLES + WAKE_CYCLES
    while loop.time - start < observe_s:
        flagged = False
        for k in range(QUARTER):
            if cycle == release_cycle and k == ARM_PERIODS:
                # an even phase puts a clk2 edge on the release edge, so the first error is the latency
                loop.phase = 0.0
            period = loop.period(closed(k, cycle > release_cycle or k >= ARM_PERIODS))
            if first is None and period.error_s is not None:
                first = period.error_s
            if k >= CLEAR_PERIODS:
                flagged = flagged or period.lock_flag
        clean, dirty = (0, dirty + 1) if flagged else (clean + 1, 0)
        now = (cycle + FLAG_READ_CYCLES) * cycle_s
        if not locked and clean >= QUALIFY_CYCLES:
            locked = True
            rises.append(now)
        elif locked and dirty >= LOSS_CYCLES:
            locked = False
            falls.append(now)
        cycle += 1
    time = rises[-1] if locked and rises else None
    return Relock(time, rises, falls, first)


def sequence():
    """The wake's control edges in reference periods from the clk_ref4 edge before the write, as
    (name, value, periods), with the lock flag's rise for a loop that is clean from its release."""
    enable = WRITE_SYNC_CYCLES * QUARTER
    release = (WRITE_SYNC_CYCLES + WAKE_CYCLES) * QUARTER
    lock = release + (QUALIFY_CYCLES - 1 + FLAG_READ_CYCLES) * QUARTER
    return [("vco_en", 1, enable), ("cp_en", 1, enable), ("hold", 0, release), ("park", 0, release),
            ("div_release", 1, release), ("track_hold", 0, release), ("lock", 1, lock)]


def parked_either_way(parameters, band, sign, track_droop_v_per_s=0.0):
    """The parked loop with the sizes of C1's and vtrack's droops and of the park step turned so
    that each moves the frequency at release up for a positive sign and down for a negative one."""
    if sign not in (-1, 1):
        raise ParameterError("sign must be -1 or 1, not %r" % (sign,))
    turned = dataclasses.replace(parameters, droop_v_per_s=-sign * abs(parameters.droop_v_per_s),
                                 park_offset_v=sign * abs(parameters.park_offset_v))
    return parked(turned, band, track_droop_v_per_s=-sign * abs(track_droop_v_per_s))


def cases(parameters, first_errors_s, band=None, statics_s=(-STATIC_ERROR_S, STATIC_ERROR_S),
          track_droop_v_per_s=0.0):
    """Every first-edge error of first_errors_s, with each static error of statics_s and the
    frequency error at release either way.

    The oscillator's error, both droops and the park step take one sign together, so each case
    starts from the whole of wake_terms' total, above or below the running frequency. A case is
    keyed by its static error, that signed total in ppm and its first-edge error.
    """
    if len(first_errors_s) == 0:
        raise ParameterError("no first-edge error to wake with")
    parameters.check_bands()
    band = nearest_band(parameters) if band is None else band
    total = wake_terms(parameters, band, track_droop_v_per_s)["total"]
    frequency = abs(parameters.wake_error_ppm)
    results = []
    for static in statics_s:
        for sign in (-1, 1):
            loop = parked_either_way(with_static_error(parameters, static), band, sign, track_droop_v_per_s)
            for first in first_errors_s:
                result = wake(loop, first, sign * frequency)
                results.append(((static, sign * total, float(first)), result))
    return results


def judge(results):
    """Worst relock time, and the cases whose flag fell after rising or never rose to stay."""
    failures = [case for case, result in results if result.falls or result.time_s is None]
    times = [result.time_s for _, result in results if result.time_s is not None]
    return (max(times) if times else None), failures
