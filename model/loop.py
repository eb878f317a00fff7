import dataclasses
import math

from scipy import optimize

from . import filter as loop_filter
from .parameters import Parameters, ParameterError

# the Johnson /4 after the /16 moves one tap on every feedback edge
TAP_SEQUENCE = (("i", 1), ("q", 1), ("i", 0), ("q", 0))


@dataclasses.dataclass
class Controls:
    band: int = 0
    vco_en: bool = False
    cp_en: bool = False
    hold: bool = False
    park: bool = False
    cal: bool = False
    release: bool = False
    clear: bool = False
    # cal also presets vtrack to vmid, because the track block's preset is wired to it
    track_hold: bool = True


@dataclasses.dataclass
class Period:
    tap_edges: list
    lock_flag: bool
    error_s: float | None
    vctrl_v: float
    frequency_hz: float
    c1_v: float = 0.0
    vtrack_v: float = 0.0


class Loop:
    def __init__(self, parameters, band=0, vctrl=None, oscillator_starts=True, c1=None, phase=0.0,
                 started=None, vtrack=None, drift=None):
        if not isinstance(parameters, Parameters):
            raise ParameterError("Loop needs a Parameters, not %r" % type(parameters).__name__)
        self.p = parameters
        self.band = _band(band)
        self.vctrl = parameters.vmid_v if vctrl is None else float(vctrl)
        self.c1 = self.vctrl if c1 is None else float(c1)
        self.vtrack = parameters.vmid_v if vtrack is None else float(vtrack)
        # oscillator frequency offset in Hz as a function of the loop's time, for temperature drift
        if drift is not None and not callable(drift):
            raise ParameterError("drift must be a function of time, not %r" % (drift,))
        self.drift = drift
        self.oscillator_starts = oscillator_starts
        # oscillator phase in cycles, with clk2 edges on its even values
        self.phase = float(phase)
        self.time = 0.0

        self.running = False
        self.has_run = False
        self.released = False
        self.detector_on = False
        self.next_feedback = None
        self.feedback_count = 0
        self.taps = {"i": 0, "q": 0}
        self.wake_offset_hz = 0.0
        self.wake_decays = False
        # time of the first start, earlier than zero for an oscillator that was already running
        self.started = None if started is None else float(started)

        self.up_since = None
        self.down_since = None
        self.reset_at = None
        self.flag = False
        self.shift = 0.0

        # the pump's dummy node: excess and vctrl steps, newest first, and the charge still to come
        self.dummy = [0.0] * len(parameters.dummy_feedback)
        self.steps = [0.0] * len(parameters.dummy_feedforward)
        self.edge_vctrl = None
        self.dummy_charge = 0.0

    def shift_reference(self, seconds):
        self.shift += float(seconds)

    def tuning(self):
        """Centre frequency at vctrl and vtrack of vmid, and the two varactor gains, of this band."""
        p = self.p
        return p.band_hz[self.band], p.kvco_hz_per_v[self.band], p.ktrack_hz_per_v[self.band]

    def frequency(self, vctrl=None):
        if not self.running:
            return 0.0
        vctrl = self.vctrl if vctrl is None else vctrl
        centre, kvco, ktrack = self.tuning()
        drift = 0.0 if self.drift is None else self.drift(self.time)
        return (centre + kvco * (vctrl - self.p.vmid_v) + ktrack * (self.vtrack - self.p.vmid_v)
                + drift + self.wake_offset_hz + self._start_hz())

    def period(self, controls):
        p = self.p
        length = p.period_s + self.shift
        if length <= 0:
            raise ValueError("the reference shift leaves a period of %g s" % length)
        self.shift = 0.0
        self.band = _band(controls.band)
        edges = []
        errors = []

        self._oscillator(controls)
        if controls.cal:
            self.vtrack = p.vmid_v
        if not controls.release:
            self._hold_divider(edges)
        elif not self.released:
            self._release()

        # reference edge
        self._dummy(controls)
        if self.detector_on:
            if self.down_since is not None and self.up_since is None:
                self.up_since = 0.0
                errors.append(self.down_since)
                self.reset_at = p.reset_s
            elif self.up_since is None:
                self.up_since = 0.0
        if controls.release and not self.detector_on:
            self.detector_on = True

        t = 0.0
        while t < length:
            stop = length if self.reset_at is None else min(length, self.reset_at)
            current = self._current(controls)
            at = loop_filter.segment(p, self.vctrl, self.c1, current,
                                     controls.hold, controls.park, controls.cal)
            rate = self._track_rate(controls)
            phase_at = self._phase_function(at, rate, self.time + t)
            span = stop - t
            if self.next_feedback is not None and self.running and phase_at(span) >= self.next_feedback:
                target = self.next_feedback
                found = optimize.brentq(lambda x: phase_at(x) - target, 0.0, span, xtol=1e-16)
                self._advance(at, rate, phase_at, found, target)
                t += found
                self._feedback(t, edges, errors)
                continue
            self._advance(at, rate, phase_at, span)
            t = stop
            if self.reset_at is not None and t >= self.reset_at:
                self.up_since = self.down_since = self.reset_at = None
                self._dummy_charge(controls)

        # a pulse still open at the end is an error at least as long as it has lasted
        pending = None
        if self.up_since is not None and self.down_since is None:
            pending = length - self.up_since
        elif self.down_since is not None and self.up_since is None:
            pending = -(length - self.down_since)
        error = max(errors, key=abs) if errors else None
        # an open down pulse belongs to the next reference edge, an open up pulse to this one
        if error is None and pending is not None and pending > 0:
            error = pending
        # clear holds the flag flop in reset through the whole period
        if controls.clear:
            self.flag = False
        else:
            for value in errors + ([pending] if pending is not None else []):
                if abs(value) > p.window_s:
                    self.flag = True

        for name in ("up_since", "down_since", "reset_at"):
            if getattr(self, name) is not None:
                setattr(self, name, getattr(self, name) - length)
        self.time += length
        return Period(tap_edges=edges, lock_flag=self.flag, error_s=error, vctrl_v=self.vctrl,
                      frequency_hz=self.frequency(), c1_v=self.c1, vtrack_v=self.vtrack)

    def _oscillator(self, controls):
        on = bool(controls.vco_en) and self.oscillator_starts
        # the start error applies to the first start and the wake error to a restart
        if on and not self.running:
            wake = self.p.wake_error_ppm if self.has_run else 0.0
            self.wake_offset_hz = wake * 1e-6 * self.p.band_hz[self.band]
            self.wake_decays = False
            if not self.has_run and self.started is None:
                self.started = self.time
            self.has_run = True
        if not on:
            self.started = None
        self.running = on

    def _start_hz(self):
        if self.started is None:
            return 0.0
        return self.p.start_error(self.time - self.started) * self.p.band_hz[self.band]

    def _hold_divider(self, edges):
        self.released = False
        self.detector_on = False
        self.next_feedback = None
        self.feedback_count = 0
        self.up_since = self.down_since = self.reset_at = None
        for name in ("i", "q"):
            if self.taps[name]:
                self.taps[name] = 0
                edges.append((0.0, name, 0))

    def _release(self):
        # the retime flop samples release on this reference edge, and the divider starts on the
        # next clk2 edge and gives its first edge one period later, plus the latency
        self.released = True
        self.wake_decays = self.p.wake_settle_s > 0
        clk2 = 2.0 * math.ceil(self.phase / 2.0)
        rate = self.frequency() if self.running else self.p.band_hz[self.band]
        self.next_feedback = clk2 + rate * (self.p.period_s + self.p.latency_s)
        self.feedback_count = 0

    def _dummy(self, controls):
        """The dummy node's excess at this reference edge, from vctrl's steps between edges."""
        p = self.p
        if not (self.detector_on and controls.cp_en and p.dummy_charge_f):
            self.dummy = [0.0] * len(self.dummy)
            self.steps = [0.0] * len(self.steps)
            self.edge_vctrl = self.vctrl
            self.dummy_charge = 0.0
            return
        if self.edge_vctrl is None:
            self.edge_vctrl = self.vctrl
        if self.steps:
            self.steps = [self.vctrl - self.edge_vctrl] + self.steps[:-1]
        self.edge_vctrl = self.vctrl
        excess = (sum(a * x for a, x in zip(p.dummy_feedback, self.dummy))
                  + sum(b * step for b, step in zip(p.dummy_feedforward, self.steps)))
        if self.dummy:
            self.dummy = [excess] + self.dummy[:-1]
        self.dummy_charge = p.dummy_charge_f * excess

    def _dummy_charge(self, controls):
        # the charge lands on C2 when the pulses end, the filter's resistor keeping C1 out of it
        if self.dummy_charge and not (controls.cal or controls.park):
            p = self.p
            self.vctrl = min(max(self.vctrl + self.dummy_charge / p.c2_f, p.vctrl_min_v), p.vctrl_max_v)
        self.dummy_charge = 0.0

    def _current(self, controls):
        if not controls.cp_en:
            return 0.0
        p = self.p
        current = p.leakage_a
        if self.up_since is not None:
            current += p.up_a
        if self.down_since is not None:
            current -= p.down_a
        # the pump can't drive vctrl past its compliance window
        if (current > 0 and self.vctrl >= p.vctrl_max_v) or (current < 0 and self.vctrl <= p.vctrl_min_v):
            return 0.0
        return current

    def _track_rate(self, controls):
        p = self.p
        if controls.track_hold or controls.cal or p.track_rate_per_s == 0:
            return 0.0
        # vtrack rests at a window end for as long as vctrl pushes it outward
        push = self.vctrl - p.vmid_v
        if (push > 0 and self.vtrack >= p.vtrack_max_v) or (push < 0 and self.vtrack <= p.vtrack_min_v):
            return 0.0
        return p.track_rate_per_s

    def _phase_function(self, at, rate, now):
        if not self.running:
            return lambda t: self.phase
        p = self.p
        centre, gain, track_gain = self.tuning()
        mid = p.vmid_v
        base = centre - gain * mid + track_gain * (self.vtrack - mid)
        # the track integrator is exact over the segment from the filter's second integral of vctrl
        track_scale = track_gain * rate
        drift = self.drift
        drift_now = None if drift is None else drift(now)
        offset = self.wake_offset_hz
        tau = p.wake_settle_s if self.wake_decays else 0.0
        start = self.phase
        age = None if self.started is None or not p.start_times_s else now - self.started
        before = 0.0 if age is None else p.start_phase(age)
        scale = p.band_hz[self.band]

        def phase(t):
            _, _, area, second = at(t)
            value = start + base * t + gain * area
            if track_scale:
                value += track_scale * (second - 0.5 * mid * t * t)
            if drift is not None:
                # Simpson's rule, exact for a drift up to cubic in time over the segment
                value += t / 6.0 * (drift_now + 4.0 * drift(now + 0.5 * t) + drift(now + t))
            if offset:
                value += offset * tau * (1.0 - math.exp(-t / tau)) if tau > 0 else offset * t
            if age is not None:
                value += scale * (p.start_phase(age + t) - before)
            return value
        return phase

    def _advance(self, at, rate, phase_at, t, phase=None):
        p = self.p
        v2, v1, area, _ = at(t)
        self.phase = phase_at(t) if phase is None else phase
        self.vctrl = min(max(v2, p.vctrl_min_v), p.vctrl_max_v)
        self.c1 = v1
        if rate:
            # the window clamp is applied at segment ends, where it is off by at most the
            # integrator's travel over one segment (under 0.1 mV)
            vtrack = self.vtrack + rate * (area - p.vmid_v * t)
            self.vtrack = min(max(vtrack, p.vtrack_min_v), p.vtrack_max_v)
        if self.wake_decays and self.p.wake_settle_s > 0:
            self.wake_offset_hz *= math.exp(-t / self.p.wake_settle_s)

    def _feedback(self, t, edges, errors):
        name, level = TAP_SEQUENCE[self.feedback_count % 4]
        self.taps[name] = level
        edges.append((t, name, level))
        self.feedback_count += 1
        self.next_feedback += self.p.n_divide
        if not self.detector_on:
            return
        if self.up_since is not None and self.down_since is None:
            self.down_since = t
            errors.append(t - self.up_since)
            self.reset_at = t + self.p.reset_s
        elif self.up_since is None and self.down_since is None:
            self.down_since = t


def _band(band):
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < 16:
        raise ValueError("band must be a code from 0 to 15, not %r" % (band,))
    return band
