import dataclasses
import math

from .loop import Controls, Loop
from .parameters import Parameters, ParameterError
from .relock import nearest_band

# 165 K from one extreme of temperature to the other
RAMP_S = 1e-3
# the release transient decays on the slow pole (517 ns) before the ramp starts
SETTLE_S = 5e-6
EXTREMES = ("hot", "cold")
NAMES = ("f_%s_hz", "kvco_%s", "ktrack_%s")
KEYS = tuple(name % end for name in NAMES for end in EXTREMES)


@dataclasses.dataclass
class Ramp:
    start: str
    drift_hz: float
    worst_error_s: float
    worst_at_s: float
    settled_error_s: float | None
    final_error_s: float
    start_vctrl_v: float
    vctrl_v: float
    vtrack_v: float
    vctrl_limited: bool
    vtrack_limited: bool
    left_at_s: float | None

    @property
    def left_window(self):
        return self.left_at_s is not None


class RampLoop(Loop):
    """The loop with its band's centre frequency and both gains moving linearly from one extreme
    to the other between begin and begin + length seconds of loop time."""

    def __init__(self, parameters, band, ends, begin, length, **options):
        super().__init__(parameters, band=band, drift=self._drift, **options)
        (self.centre, self.kvco, self.ktrack), self.final = ends
        self.begin = begin
        self.length = length

    def share(self, time):
        return min(max((time - self.begin) / self.length, 0.0), 1.0)

    def _drift(self, time):
        return (self.final[0] - self.centre) * self.share(time)

    # the gains step once a period, by 6.4e-6 of their whole change over a 1 ms ramp
    def tuning(self):
        share = self.share(self.time)
        return (self.centre,
                self.kvco + share * (self.final[1] - self.kvco),
                self.ktrack + share * (self.final[2] - self.ktrack))


def check_extremes(extremes):
    if not isinstance(extremes, dict):
        raise ParameterError("the extremes must be a dict of %s, not %r" % (", ".join(KEYS), extremes))
    missing = [key for key in KEYS if key not in extremes]
    unknown = sorted(set(extremes) - set(KEYS))
    if missing or unknown:
        raise ParameterError("the extremes lack %s and have unknown %s" % (missing, unknown))
    for key in KEYS:
        value = extremes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError("%s must be a finite number, not %r" % (key, value))
        if value < 0 or (value == 0 and not key.startswith("ktrack")):
            raise ParameterError("%s must be positive, not %r" % (key, value))
    return {key: float(extremes[key]) for key in KEYS}


def ramp(parameters, extremes, start, length_s=RAMP_S, settle_s=SETTLE_S):
    """The locked loop through a linear drift from the start extreme to the other one.

    extremes holds the frequency at vctrl and vtrack of vmid and the two gains at each extreme,
    of the band chosen at the start, and these replace the band's figures in parameters. The loop
    starts with vtrack preset to vmid and vctrl at its lock point, settles for settle_s with the
    tracking path running, then ramps over length_s.
    """
    if not isinstance(parameters, Parameters):
        raise ParameterError("ramp needs a Parameters, not %r" % type(parameters).__name__)
    if start not in EXTREMES:
        raise ParameterError("start must be one of %s, not %r" % (EXTREMES, start))
    if not length_s > 0 or not settle_s >= 0:
        raise ParameterError("the ramp needs a positive length and a settling time of zero or more")
    extremes = check_extremes(extremes)
    # the oscillator has run since the band search, so its start-up error is left out
    p = dataclasses.replace(parameters, start_times_s=[], start_error_ppm=[]).check_bands()
    end = EXTREMES[1 - EXTREMES.index(start)]
    ends = tuple(tuple(extremes[name % side] for name in NAMES) for side in (start, end))
    centre, kvco, _ = ends[0]
    vctrl = p.vmid_v + (p.n_divide * p.f_ref_hz - centre) / kvco
    if not p.vctrl_min_v < vctrl < p.vctrl_max_v:
        raise ParameterError("the band at the %s extreme locks at vctrl %.3f V, outside its window"
                             % (start, vctrl))

    band = nearest_band(p)
    settle = round(settle_s / p.period_s)
    loop = RampLoop(p, band, ends, math.inf, length_s, vctrl=vctrl)
    closed = Controls(band=band, vco_en=True, cp_en=True, release=True, track_hold=False)
    settled = None
    for _ in range(settle):
        period = loop.period(closed)
        if period.error_s is not None:
            settled = period.error_s
    loop.begin = loop.time

    # the ramp steps the edge-by-edge loop, near 45 us of CPU a period and 7 s a ramp
    worst, worst_at, left_at, final = 0.0, 0.0, None, None
    vctrl_low = vctrl_high = loop.vctrl
    vtrack_low = vtrack_high = loop.vtrack
    for _ in range(round(length_s / p.period_s)):
        period = loop.period(closed)
        error = period.error_s
        if error is not None:
            final = error
        if error is not None and abs(error) > abs(worst):
            worst, worst_at = error, loop.time - loop.begin
        if left_at is None and abs(worst) > p.window_s:
            left_at = worst_at
        vctrl_low = min(vctrl_low, period.vctrl_v)
        vctrl_high = max(vctrl_high, period.vctrl_v)
        vtrack_low = min(vtrack_low, period.vtrack_v)
        vtrack_high = max(vtrack_high, period.vtrack_v)
    if final is None:
        raise ParameterError("the ramp of %g s saw no detector edge" % length_s)

    return Ramp(
        start=start,
        drift_hz=ends[1][0] - ends[0][0],
        worst_error_s=worst,
        worst_at_s=worst_at,
        settled_error_s=settled,
        final_error_s=final,
        start_vctrl_v=vctrl,
        vctrl_v=loop.vctrl,
        vtrack_v=loop.vtrack,
        vctrl_limited=vctrl_low <= p.vctrl_min_v or vctrl_high >= p.vctrl_max_v,
        vtrack_limited=vtrack_low <= p.vtrack_min_v or vtrack_high >= p.vtrack_max_v,
        left_at_s=left_at,
    )


def both(parameters, from_hot, from_cold, length_s=RAMP_S):
    """A ramp from each extreme, each with the band chosen at its start."""
    return {"hot": ramp(parameters, from_hot, "hot", length_s),
            "cold": ramp(parameters, from_cold, "cold", length_s)}
