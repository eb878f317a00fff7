import bisect
import dataclasses
import json
import math
import pathlib

import numpy as np

BANDS = 16


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(kw_only=True)
class Parameters:
    corner: str
    f_ref_hz: float = 156.25e6
    n_divide: int = 32
    band_hz: list
    kvco_hz_per_v: list
    vmid_v: float
    vctrl_min_v: float = 0.40
    vctrl_max_v: float = 1.30
    up_a: float
    down_a: float
    reset_s: float
    leakage_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    latency_s: float
    window_s: float
    droop_v_per_s: float
    park_offset_v: float
    wake_error_ppm: float = 0.0
    # time constant of the wake error's decay after release, zero to hold it
    wake_settle_s: float = 0.0
    # frequency error after the first start against time from vco_en, none when empty
    start_times_s: list = dataclasses.field(default_factory=list)
    start_error_ppm: list = dataclasses.field(default_factory=list)
    # tracking integrator and its varactor set, off at a zero rate or gain
    track_rate_per_s: float = 0.0
    ktrack_hz_per_v: list | float = 0.0
    vtrack_min_v: float = 0.40
    vtrack_max_v: float = 1.30
    # the pump's dummy node (buf) against vctrl: its excess x over its resting offset is
    # x[n] = sum(dummy_feedback[j] x[n-1-j]) + sum(dummy_feedforward[j] (vctrl[n-j] - vctrl[n-1-j]))
    # at each compared reference edge n, and each cycle's pulses add dummy_charge_f x[n] to vctrl
    dummy_charge_f: float = 0.0
    dummy_feedback: list = dataclasses.field(default_factory=list)
    dummy_feedforward: list = dataclasses.field(default_factory=list)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a non-empty name, not %r" % (self.corner,))
        if isinstance(self.n_divide, bool) or not isinstance(self.n_divide, int) or self.n_divide < 2:
            raise ParameterError("n_divide must be an integer of at least 2, not %r" % (self.n_divide,))
        self.band_hz = _series("band_hz", self.band_hz)
        self.kvco_hz_per_v = _series("kvco_hz_per_v", self.kvco_hz_per_v)
        self.ktrack_hz_per_v = _gains("ktrack_hz_per_v", self.ktrack_hz_per_v)
        if any(later >= earlier for earlier, later in zip(self.band_hz, self.band_hz[1:])):
            raise ParameterError("band_hz must fall with the code: %s" % self.band_hz)

        for name in ("f_ref_hz", "up_a", "down_a", "reset_s", "r_ohm", "c1_f", "c2_f", "window_s"):
            if _finite(name, getattr(self, name)) <= 0:
                raise ParameterError("%s must be positive, not %r" % (name, getattr(self, name)))
        for name in ("vmid_v", "vctrl_min_v", "vctrl_max_v", "leakage_a", "latency_s",
                     "droop_v_per_s", "park_offset_v", "wake_error_ppm"):
            _finite(name, getattr(self, name))
        for name in ("wake_settle_s", "track_rate_per_s"):
            if _finite(name, getattr(self, name)) < 0:
                raise ParameterError("%s must not be negative, not %r" % (name, getattr(self, name)))
        self.start_times_s, self.start_error_ppm = _table(self.start_times_s, self.start_error_ppm)
        _finite("dummy_charge_f", self.dummy_charge_f)
        self.dummy_feedback = _coefficients("dummy_feedback", self.dummy_feedback)
        self.dummy_feedforward = _coefficients("dummy_feedforward", self.dummy_feedforward)
        if self.dummy_charge_f and not (self.dummy_feedback or self.dummy_feedforward):
            raise ParameterError("dummy_charge_f needs the dummy node's coefficients")
        # the dummy node settles after every step of vctrl only if its poles lie inside the unit circle
        if self.dummy_feedback and np.max(np.abs(np.roots([1.0] + [-a for a in self.dummy_feedback]))) >= 1:
            raise ParameterError("dummy_feedback %s does not settle" % self.dummy_feedback)
        self._start_area = [0.0]
        for k in range(1, len(self.start_times_s)):
            width = self.start_times_s[k] - self.start_times_s[k - 1]
            self._start_area.append(self._start_area[-1]
                                    + 0.5e-6 * width * (self.start_error_ppm[k - 1] + self.start_error_ppm[k]))
        for low, high in (("vctrl_min_v", "vctrl_max_v"), ("vtrack_min_v", "vtrack_max_v")):
            if not _finite(low, getattr(self, low)) < self.vmid_v < _finite(high, getattr(self, high)):
                raise ParameterError("vmid_v %g lies outside the window %s %g to %s %g"
                                     % (self.vmid_v, low, getattr(self, low), high, getattr(self, high)))
        if self.window_s >= 0.5 / self.f_ref_hz or self.reset_s >= 0.5 / self.f_ref_hz:
            raise ParameterError("window_s and reset_s must be under half a reference period")
        if not abs(self.latency_s) < self.period_s:
            raise ParameterError("latency_s %g s must lie within one reference period, %g s"
                                 % (self.latency_s, self.period_s))

        # a reference far off, 1 Hz say, would step through millions of feedback edges a period
        target = self.n_divide * self.f_ref_hz
        if not all(0.5 * target < frequency < 2.0 * target for frequency in self.band_hz):
            raise ParameterError("N f_ref = %d x %.6g Hz = %.6g Hz is more than a factor of 2 from "
                                 "the bands, %.6g to %.6g Hz"
                                 % (self.n_divide, self.f_ref_hz, target, min(self.band_hz), max(self.band_hz)))

    def check_bands(self):
        """Refuses bands that can't reach N f_ref over the vctrl and vtrack windows.

        Runs that must lock call this before they step. A cold start doesn't, because its band
        search is meant to report such bands as a failed calibration.
        """
        target = self.n_divide * self.f_ref_hz
        lowest = min(self.frequency_hz(band, self.vctrl_min_v, self.vtrack_min_v) for band in range(BANDS))
        highest = max(self.frequency_hz(band, self.vctrl_max_v, self.vtrack_max_v) for band in range(BANDS))
        if not lowest <= target <= highest:
            raise ParameterError("N f_ref = %d x %.6g Hz = %.6g Hz lies outside the bands, %.6g to %.6g Hz "
                                 "over the vctrl and vtrack windows" % (self.n_divide, self.f_ref_hz, target,
                                                                        lowest, highest))
        return self

    @property
    def period_s(self):
        return 1.0 / self.f_ref_hz

    def frequency_hz(self, band, vctrl, vtrack=None):
        vtrack = self.vmid_v if vtrack is None else vtrack
        return (self.band_hz[band] + self.kvco_hz_per_v[band] * (vctrl - self.vmid_v)
                + self.ktrack_hz_per_v[band] * (vtrack - self.vmid_v))

    def start_error(self, age):
        """Fractional frequency error at age seconds after the first start, held flat beyond the table."""
        times, values = self.start_times_s, self.start_error_ppm
        if not times:
            return 0.0
        if age <= times[0]:
            return 1e-6 * values[0]
        if age >= times[-1]:
            return 1e-6 * values[-1]
        k = bisect.bisect_right(times, age) - 1
        share = (age - times[k]) / (times[k + 1] - times[k])
        return 1e-6 * (values[k] + share * (values[k + 1] - values[k]))

    def start_phase(self, age):
        """Integral of start_error from the start to age, in seconds; times the frequency it gives cycles."""
        times = self.start_times_s
        if not times:
            return 0.0
        if age <= times[0]:
            return age * self.start_error(age)
        lead = times[0] * self.start_error(times[0])
        if age >= times[-1]:
            return lead + self._start_area[-1] + (age - times[-1]) * self.start_error(age)
        k = bisect.bisect_right(times, age) - 1
        return (lead + self._start_area[k]
                + 0.5 * (age - times[k]) * (self.start_error(times[k]) + self.start_error(age)))

    def to_json(self, path, note):
        if not isinstance(note, str) or not note.strip():
            raise ParameterError("the note must name the run the parameters came from")
        content = {"note": note}
        content.update(dataclasses.asdict(self))
        pathlib.Path(path).write_text(json.dumps(content, indent=2) + "\n")

    @classmethod
    def from_json(cls, path):
        path = pathlib.Path(path)
        try:
            content = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ParameterError("%s: cannot read (%s)" % (path, error)) from None
        if not isinstance(content, dict):
            raise ParameterError("%s: not a JSON object" % path)
        if not isinstance(content.pop("note", None), str):
            raise ParameterError("%s: no note naming its run" % path)
        known = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(content) - known)
        if unknown:
            raise ParameterError("%s: unknown keys %s" % (path, ", ".join(unknown)))
        try:
            return cls(**content)
        except TypeError as error:
            raise ParameterError("%s: %s" % (path, error)) from None

    @staticmethod
    def note(path):
        return json.loads(pathlib.Path(path).read_text())["note"]


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError("%s must be a finite number, not %r" % (name, value))
    return value


def _series(name, values):
    if not isinstance(values, (list, tuple)) or len(values) != BANDS:
        raise ParameterError("%s must hold %d values, not %r" % (name, BANDS, values))
    values = [float(_finite(name, value)) for value in values]
    if min(values) <= 0:
        raise ParameterError("%s must be positive: %s" % (name, values))
    return values


def _gains(name, values):
    if isinstance(values, (list, tuple)):
        if len(values) != BANDS:
            raise ParameterError("%s must hold one value or %d, not %r" % (name, BANDS, values))
        values = [float(_finite(name, value)) for value in values]
    else:
        values = [float(_finite(name, values))] * BANDS
    if min(values) < 0:
        raise ParameterError("%s must not be negative: %s" % (name, values))
    return values


def _coefficients(name, values):
    if not isinstance(values, (list, tuple)):
        raise ParameterError("%s must be a list, not %r" % (name, values))
    return [float(_finite(name, value)) for value in values]


def _table(times, values):
    if not (isinstance(times, (list, tuple)) and isinstance(values, (list, tuple))) or len(times) != len(values):
        raise ParameterError("start_times_s and start_error_ppm must be lists of one length, not %r and %r"
                             % (times, values))
    times = [float(_finite("start_times_s", time)) for time in times]
    values = [float(_finite("start_error_ppm", value)) for value in values]
    if times and (times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:]))):
        raise ParameterError("start_times_s must rise from zero or later: %s" % times)
    return times, values
