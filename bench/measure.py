"""Measurements on ngspice transient results."""

import pathlib

import numpy as np


class MeasurementError(ValueError):
    pass


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError("%s is not numeric (%s)" % (name, error)) from None
    if array.ndim != 1:
        raise MeasurementError("%s is not a flat series (shape %s)" % (name, array.shape))
    if array.size < minimum:
        raise MeasurementError("%s has %d points, needs at least %d" % (name, array.size, minimum))
    if not np.all(np.isfinite(array)):
        raise MeasurementError("%s holds a non-finite value" % name)
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError("%s is not a number: %r" % (name, value)) from None
    if not np.isfinite(number):
        raise MeasurementError("%s is not finite: %r" % (name, value))
    return number


def _increasing(name, values, minimum=2):
    array = _array(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        index = int(np.flatnonzero(np.diff(array) <= 0)[0])
        raise MeasurementError("%s does not increase at index %d (%g then %g)"
                               % (name, index, array[index], array[index + 1]))
    return array


def _waveform(time, value):
    time = _increasing("time", time)
    value = _array("value", value)
    if value.size != time.size:
        raise MeasurementError("time has %d points but value has %d" % (time.size, value.size))
    return time, value


def whole(text, what):
    """text, unless it is empty or cut short. Every whole file and output ends in a newline,
    while a cut one can end in a number that still reads, 3.0e-0 for 3.0e-05."""
    if not text.strip():
        raise MeasurementError("%s: empty" % what)
    if not text.endswith("\n"):
        raise MeasurementError("%s: cut short, its last line %r has no newline"
                               % (what, text.splitlines()[-1][-60:]))
    return text


def read_lines(path):
    """Lines of a results file that is there, readable and whole."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError("%s: cannot read (%s)" % (path, error)) from None
    return whole(text, path).splitlines()


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    lines = read_lines(path)
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasurementError("%s: empty" % path)

    names = lines[0][1]
    if names[0].lower() != "time":
        raise MeasurementError("%s: first column is %r, not time" % (path, names[0]))
    if len(set(names)) != len(names):
        raise MeasurementError("%s: repeated column name in %s" % (path, " ".join(names)))

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError("%s:%d: %d fields under %d names"
                                   % (path, number, len(fields), len(names)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError("%s:%d: non-numeric field" % (path, number)) from None
    if len(rows) < 2:
        raise MeasurementError("%s: %d data rows, needs at least 2" % (path, len(rows)))
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError("%s: non-finite value" % path)

    # ngspice repeats a time point at some breakpoints: keep its first row and fail only on
    # time that goes back
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0]) + 1
        raise MeasurementError("%s: time decreases after data row %d" % (path, row))
    table = table[np.concatenate(([True], step > 0))]
    if len(table) < 2:
        raise MeasurementError("%s: fewer than 2 distinct time points" % path)
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times where value crosses level on the given edge, linearly interpolated."""
    time, value = _waveform(time, value)
    level = _number("level", level)
    below = value < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif edge == "fall":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise MeasurementError("edge must be 'rise' or 'fall', not %r" % (edge,))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    start = -np.inf if start is None else _number("start", start)
    stop = np.inf if stop is None else _number("stop", stop)
    if start >= stop:
        raise MeasurementError("window start %g is not before stop %g" % (start, stop))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError("%d rising crossings of %g in the window, needs 3"
                               % (edges.size, level))
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Reference times and t_fb - t_ref for each reference edge with a feedback edge
    within half a reference period; positive when feedback lags."""
    ref = _increasing("reference edges", ref_edges)
    fb = _increasing("feedback edges", fb_edges, minimum=1)
    period = float(np.median(np.diff(ref)))

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), fb[after], fb[before])
    error = nearest - ref
    paired = np.abs(error) < period / 2
    if not np.any(paired):
        raise MeasurementError("no feedback edge within half a period (%g s) of a reference edge"
                               % (period / 2))
    return ref[paired], error[paired]


def settled_error(times, errors, window):
    """Mean and spread (max - min) of the errors over the last window seconds."""
    _, last = _last_window(times, errors, window, 3)
    return float(np.mean(last)), float(np.ptp(last))


def _last_window(times, errors, window, least):
    """Times, measured from the last, and errors over the last window seconds; at least least points."""
    times = _increasing("times", times)
    errors = _array("errors", errors)
    if errors.size != times.size:
        raise MeasurementError("%d times but %d errors" % (times.size, errors.size))
    window = _number("window", window)
    if window <= 0:
        raise MeasurementError("window must be positive, not %g" % window)
    last = times >= times[-1] - window
    if np.count_nonzero(last) < least:
        raise MeasurementError("%d points in the last %g s, needs %d"
                               % (np.count_nonzero(last), window, least))
    return times[last] - times[-1], errors[last]


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = _array("values", values)
    return float(values[np.argmax(np.abs(values))])


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop], trapezoid weighted.

    ngspice reports the current flowing into a source's positive terminal, so a supply
    that delivers power shows a negative current."""
    vdd = _number("vdd", vdd)
    return -vdd * time_mean(time, current, start, stop)


def check_start(table, wanted, tolerance):
    """Fail unless each probed node starts within tolerance of the value it was given.

    ngspice can drop an .ic without a message when its operating point falls back to a transient
    ramp, so every run that starts from one is checked at its first time point."""
    tolerance = _number("tolerance", tolerance)
    if not wanted:
        raise MeasurementError("no initial condition to check")
    for node, value in wanted.items():
        value = _number(node, value)
        if node not in table:
            raise MeasurementError("initial condition on %s: node not in the data" % node)
        column = _array(node, table[node])
        first = column[0]
        if abs(first - value) > tolerance:
            raise MeasurementError("initial condition on %s did not hold: %.4f V given, %.4f V at "
                                   "the first time point" % (node, value, first))


def time_mean(time, value, start, stop):
    """Mean of a waveform over [start, stop], trapezoid weighted."""
    time, value, start, stop = _window(time, value, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def drift(times, errors, window):
    """Change of the error over the last window seconds, from a straight-line fit."""
    times, errors = _last_window(times, errors, window, 5)
    slope = np.polyfit(times, errors, 1)[0]
    return float(slope * window)


def count_rises(time, value, level, start, stop):
    """Rising crossings of level inside [start, stop]; the window must lie inside the data."""
    time, value, start, stop = _window(time, value, start, stop)
    edges = crossings(time, value, level, "rise")
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def _window(time, value, start, stop):
    """A waveform and a window [start, stop] that must lie inside it."""
    time, value = _waveform(time, value)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("window %g..%g is empty or outside the data %g..%g"
                               % (start, stop, time[0], time[-1]))
    return time, value, start, stop


def input_delay(source, delayed, period):
    """Median delay from each source edge to the next delayed edge, which must come within period."""
    source = _increasing("source edges", source, 1)
    delayed = _increasing("delayed edges", delayed, 1)
    _number("period", period)
    if period <= 0:
        raise MeasurementError("period must be positive, not %g" % period)
    delays = []
    for edge in source:
        later = delayed[delayed >= edge]
        if later.size and later[0] - edge < period:
            delays.append(later[0] - edge)
    if len(delays) < max(1, source.size // 2):
        raise MeasurementError("only %d of %d edges have a delayed edge within %g s"
                               % (len(delays), source.size, period))
    return float(np.median(delays))
