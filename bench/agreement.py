"""The loop model against the transistor loop on the loop bench's phase step, at the bench's corner."""

import pathlib
import re
import sys

import numpy as np
from scipy import interpolate

from model import agreement
from model.parameters import Parameters, ParameterError

from . import fit, measure, ngspice, pll_bench, tuning

START_WINDOW = 10e-9
LEAST_WINDOW = 35e-12
LEAST_SWING = 2e-3
SWEEP_RUN = re.compile(r"^alter vvctrl dc = (\S+)\s*$.*?^wrdata (\S+)\.dat swing\s*$", re.M | re.S)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def read_series(path):
    """Reference edge times and detector errors from a phase_error.csv."""
    path = pathlib.Path(path)
    lines = measure.read_lines(path)
    if lines[0].strip() != "time_s,error_s":
        raise measure.MeasurementError("%s: header is not time_s,error_s" % path)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasurementError("%s:%d: not a time and an error: %r"
                                           % (path, number, line)) from None
    rows = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise measure.MeasurementError("%s: needs 3 or more finite rows at rising times" % path)
    return rows[:, 0], rows[:, 1]


def read_sweep(folder, name):
    """Tuning runs of a preset as {code: (vctrl values, GHz)}, in the order of the deck."""
    deck = pathlib.Path(folder) / (name + ".sp")
    try:
        text = deck.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasurementError("%s: cannot read (%s)" % (deck, error)) from None
    runs = SWEEP_RUN.findall(text)
    if not runs:
        raise measure.MeasurementError("%s: no tuning runs" % deck)
    found = {}
    for vctrl, label in runs:
        if not label.startswith(name + "_"):
            raise measure.MeasurementError("%s: run %s is not of %s" % (deck, label, name))
        code = int(label[len(name) + 1:].split("_")[0])
        ghz = tuning.frequency_ghz(pathlib.Path(folder) / (label + ".dat"))
        found.setdefault(code, ([], []))
        found[code][0].append(float(vctrl))
        found[code][1].append(ghz)
    return {code: (np.array(vctrl), np.array(ghz)) for code, (vctrl, ghz) in found.items()}


def gain(grid, curve, vctrl):
    """Oscillator gain in Hz/V at vctrl, from a cubic spline through the tuning curve."""
    grid = measure._increasing("vctrl grid", grid, 4)
    curve = measure._array("tuning curve", curve, 4)
    if curve.size != grid.size or not grid[0] <= vctrl <= grid[-1]:
        raise measure.MeasurementError("%.4f V is outside the tuning grid" % vctrl)
    slope = 1e9 * float(interpolate.CubicSpline(grid, curve)(vctrl, 1))
    if slope <= 0:
        raise measure.MeasurementError("the band falls at %.4f V (%.1f MHz/V)" % (vctrl, slope / 1e6))
    return slope


def chord_gain(grid, curve, low, high):
    """Oscillator gain in Hz/V over the loop's swing from low to high, the chord of a cubic
    spline through the tuning curve; a swing under LEAST_SWING takes the slope at its middle."""
    grid = measure._increasing("vctrl grid", grid, 4)
    curve = measure._array("tuning curve", curve, 4)
    low, high = measure._number("swing's low end", low), measure._number("swing's high end", high)
    if curve.size != grid.size or not grid[0] <= low <= high <= grid[-1]:
        raise measure.MeasurementError("the swing %.4f to %.4f V is not inside the tuning grid" % (low, high))
    if high - low < LEAST_SWING:
        return gain(grid, curve, 0.5 * (low + high))
    spline = interpolate.CubicSpline(grid, curve)
    slope = 1e9 * float(spline(high) - spline(low)) / (high - low)
    if slope <= 0:
        raise measure.MeasurementError("the band falls from %.4f to %.4f V" % (low, high))
    return slope


def start_settling(time, swing, settled=pll_bench.SETTLE_WINDOW, window=START_WINDOW):
    """Frequency error in ppm of each window of a run from the oscillator's start, against its
    frequency over the last settled seconds, with the times of the window centres.

    The error includes vctrl's push at start, which the whole loop sees as well.
    """
    edges = measure.crossings(time, swing, 0.0, "rise")
    end = float(time[-1])
    if end < settled + 2 * window:
        raise measure.MeasurementError("the run is %.0f ns long, too short to show settling" % (end * 1e9))
    final = measure.frequency(time, swing, 0.0, start=end - settled)
    times, errors = [], []
    for start in np.arange(float(time[0]), end - window / 2, window):
        inside = edges[(edges >= start) & (edges < start + window)]
        if inside.size < 3:
            raise measure.MeasurementError("%d rising crossings from %.1f ns, needs 3"
                                           % (inside.size, start * 1e9))
        times.append(float(start + window / 2))
        errors.append(1e6 * ((inside.size - 1) / (inside[-1] - inside[0]) / final - 1))
    return times, errors


def reset_pulse():
    """Detector reset pulse with reference and feedback aligned, with the pump, filter and window
    as its loads, from the locked cycles of the detector run of the model bench without its
    window scan."""
    vdd = ngspice.corner()["vdd"]
    cycles = fit.SETTLE_CYCLES + fit.RIPPLE_CYCLES
    reference = [fit.FIRST_EDGE + k * fit.PERIOD for k in range(cycles)]
    stop = fit.FIRST_EDGE + (cycles + 0.5) * fit.PERIOD + fit.OFF_GRID
    points = [(0.0, 0.0)]
    for edge in reference:
        points += [(edge, 0.0), (edge + 100e-12, vdd), (edge + fit.PERIOD / 2, vdd),
                   (edge + fit.PERIOD / 2 + 100e-12, 0.0)]
    square = pll_bench.pwl_text(points)
    body = fit.supplies() + fit.LOADS + """
vref ref_source 0 pwl(%s)
vfb fb_source 0 pwl(%s)
rref ref_source ref_pad 50
rfb fb_source fb_pad 50
xref_drive ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xfb_drive fb_pad 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
vcal cal 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vclear clear 0 {vdd}
vlow low 0 0
xpfd ref fb en up upb dn dnb vdd 0 pfd
xwindow up dn clear flag nb_win vdd 0 lock_window
xcp up upb dn dnb vctrl buf c1 low vdd nb_cp vdd 0 cp
xlf vctrl vctrl c1 buf low low cal vmid 0 vdd lf
.options method=trap
.save v(xpfd.q_up)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran %g %.9e 0 %g
wrdata agreement_reset.dat v(xpfd.q_up)
.endc
""" % (square, square, fit.STEP, stop, fit.LOCK_STEP)
    fit.session("detector reset at lock", body, "agreement_reset", levels=("vco",))
    table = measure.read_table(ngspice.workdir() / "agreement_reset.dat")
    return pulse_width(table["time"], table["v(xpfd.q_up)"], vdd, reference[fit.SETTLE_CYCLES],
                       fit.RIPPLE_CYCLES)


def pulse_width(time, value, vdd, start, count):
    """Median width of the pulses that rise after start; there must be count of them."""
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    widths = [ends[0] - rise for rise in rises[rises > start] for ends in [falls[falls > rise]] if ends.size]
    if len(widths) != count:
        raise measure.MeasurementError("%d detector pulses after %.1f ns, expected %d"
                                       % (len(widths), start * 1e9, count))
    return float(np.median(widths))


def fitted(folder, corner, band, vctrl, preset="loop_preset", start_window=pll_bench.SETTLE_WINDOW):
    """Loop parameters from the preset's own runs in folder and short block runs at vctrl.

    The band sweep and tuning curve are read from the preset's files, the oscillator's start
    settling from its settle run against the frequency over its last start_window, and the pump,
    filter and detector are simulated here. The pump's current per unit error and its dummy node
    come from a held-error run, because its dc currents miss the replica loop's part in each
    cycle's charge while vctrl moves. The settle run put the band at 5.0 GHz at the preset
    vctrl, which the comparison takes as the model's lock point.
    """
    folder = pathlib.Path(folder)
    bands = read_sweep(folder, preset + "_bands")
    if sorted(bands) != list(range(16)) or any(vctrls.size != 1 for vctrls, _ in bands.values()):
        raise measure.MeasurementError("%s: the band sweep does not hold every code once" % folder)
    if len({float(vctrls[0]) for vctrls, _ in bands.values()}) != 1:
        raise measure.MeasurementError("%s: the band sweep is not at one vctrl" % folder)
    middle = float(bands[0][0][0])
    band_hz = [1e9 * float(bands[code][1][0]) for code in range(16)]
    curves = read_sweep(folder, preset + "_curve")
    if band not in curves:
        raise measure.MeasurementError("%s: no tuning curve of band %d" % (folder, band))
    kvco = gain(*curves[band], vctrl)

    settle = folder / (preset + "_settle") / (preset + "_settle.dat")
    table = measure.read_table(settle)
    start_times, start_errors = start_settling(table["time"], table["v(tankp)"] - table["v(tankn)"],
                                               start_window)

    up, down, idle = fit.pump_currents(vctrl)
    r, c1, c2 = fit.filter_values(vctrl)
    reset = reset_pulse()
    # the held error's current per unit error, with the dc currents' mismatch
    hold = fit.pump_hold(vctrl)
    scale = hold["current_a"] / (0.5 * (up + down))
    # hold, park, cal and the flag play no part in the comparison, so droop, park offset and the
    # window are left at zero or the design's least window, and the first-edge latency is set
    # from the series itself
    return Parameters(
        corner=corner["corner"], band_hz=band_hz, kvco_hz_per_v=fit.gains(band_hz, band, kvco),
        vmid_v=middle, up_a=scale * up, down_a=scale * down, reset_s=reset, leakage_a=idle, r_ohm=r,
        c1_f=c1, c2_f=c2, latency_s=0.0, window_s=LEAST_WINDOW, droop_v_per_s=0.0, park_offset_v=0.0,
        start_times_s=start_times, start_error_ppm=start_errors, dummy_charge_f=hold["dummy_charge_f"],
        dummy_feedback=hold["dummy_feedback"], dummy_feedforward=hold["dummy_feedforward"])


def compare(folder, corner, band, vctrl, step_s, step_time_s, preset="loop_preset",
            series="phase_error.csv", static_s=None, output="model_error.csv", parameters=None):
    """Figures of the model against the run whose series is in folder. The model's series is
    written to output in the bench's own folder. static_s is that of the model's comparison, and
    parameters, when given, stand in for the fit."""
    folder = pathlib.Path(folder)
    cpu = ngspice.cpu_seconds()
    times, errors = read_series(folder / series)
    try:
        if parameters is None:
            parameters = fitted(folder, corner, band, vctrl, preset)
        result = agreement.compare(times, errors, step_s, step_time_s, band, vctrl, parameters,
                                   static_s=static_s)
    except ParameterError as error:
        raise measure.MeasurementError("model comparison: %s" % error) from None
    np.savetxt(ngspice.workdir() / output,
               np.column_stack([times, errors, result["model_errors_s"]]),
               delimiter=",", header="time_s,error_s,model_error_s", comments="")
    age = float(times[0])
    return {
        "model_error_pct": result["model_error_pct"],
        "model_worst_ns": 1e9 * result["worst_time_s"],
        "model_static_error_ps": 1e12 * result["static_error_s"],
        "settled_error_ps": 1e12 * result["settled_error_s"],
        "model_kvco_mhz_per_v": 1e-6 * parameters.kvco_hz_per_v[band],
        "model_up_ua": 1e6 * parameters.up_a,
        "model_down_ua": 1e6 * parameters.down_a,
        "model_reset_ps": 1e12 * parameters.reset_s,
        "model_r_kohm": 1e-3 * parameters.r_ohm,
        "model_c1_pf": 1e12 * parameters.c1_f,
        "model_c2_pf": 1e12 * parameters.c2_f,
        "model_dummy_charge_ff": 1e15 * parameters.dummy_charge_f,
        "start_error_ppm": 1e6 * parameters.start_error(age),
        "model_cpu_s": ngspice.cpu_seconds() - cpu,
    }


def logged(folder, names):
    """Figures that a finished loop run printed to its command.log."""
    path = pathlib.Path(folder) / "command.log"
    found = dict(FIGURE.findall("\n".join(measure.read_lines(path))))
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasurementError("%s: no %s" % (path, ", ".join(missing)))
    return found


def main():
    # bench.loop imports this module
    from . import loop

    if len(sys.argv) != 2:
        raise measure.MeasurementError("usage: python3 -m bench.agreement LOOP_RUN_FOLDER")
    folder = pathlib.Path(sys.argv[1]).resolve()
    corner = ngspice.corner()
    title = (folder / "loop.sp").read_text().splitlines()[0]
    if not title.endswith(", " + corner["corner"]):
        raise measure.MeasurementError("%s is a run of '%s', not of corner %s"
                                       % (folder, title, corner["corner"]))
    found = logged(folder, ["band_code", "vctrl_preset_v", "reference_delay_ps"])
    figures = compare(folder, corner, int(found["band_code"]), float(found["vctrl_preset_v"]),
                      loop.STEP_PS * 1e-12, loop.STEP_AT + 1e-12 * float(found["reference_delay_ps"]))
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError) as error:
        print("agreement failed: %s" % error, file=sys.stderr)
        sys.exit(1)
