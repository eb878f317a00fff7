"""The noise bench: an estimate of the loop's random jitter from the oscillator's impulse
sensitivity, .noise of each block at its bias points, and the model's transfer functions.

ngspice's devices are silent in transient, so every figure here is an estimate."""

import math
import resource
import sys

import numpy as np

from model import jitter
from model.parameters import ParameterError

from . import fit, loop_model, measure, ngspice, plots, tuning

TARGET_HZ = 5.0e9
STEP = 1e-12
SETTLE = 3.0e-9
KICKS = 30
KICK_SPACING_CYCLES = 6
KICK_SETTLE_CYCLES = 4
KICK_CHARGE = 10e-15
KICK_WIDTH = 4e-12
BIAS_POINTS = 16
NOISE_SWEEP = "dec 10 1k 10g"
OFFSETS = np.logspace(3, 9, 61)


def cpu_seconds():
    return loop_model.cpu_seconds()


def oscillator_lines(band, vctrl):
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "xvco vdd 0 tankp tankn vctrl vtrack b0 b1 b2 b3 nb_vco en vco",
        "",
        "* loads",
        "xdivider tankp tankn div2p div2n nb_cml en vdd 0 div2_cml",
        "xoutput tankp tankn clk_outp clk_outn nb_out en vdd 0 outbuf",
        "cdiv2p div2p 0 6f",
        "cdiv2n div2n 0 6f",
        "cloadp clk_outp 0 120f",
        "cloadn clk_outn 0 120f",
        "cwirep tankp 0 18f",
        "cwiren tankn 0 18f",
        "",
    ] + tuning.controls(True)
    return lines


def conditions(band, vctrl):
    corner = ngspice.corner()
    return tuning.conditions(band, vctrl, corner["temp"], corner["vdd"])


def kick_times(frequency_hz):
    period = 1 / frequency_hz
    return [SETTLE + k * KICK_SPACING_CYCLES * period + (k / KICKS) * period for k in range(KICKS)]


def kick_source(times):
    height = KICK_CHARGE / (KICK_WIDTH / 2)
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + KICK_WIDTH / 2, 1.0), (time + KICK_WIDTH, 0.0)]
    text = " ".join("%.6e {kick*%g}" % (time, height * value) if value else "%.6e 0" % time
                    for time, value in points)
    return "ikick 0 tankp pwl(%s)" % text


# impulse sensitivity

def isf(band, vctrl, frequency_hz):
    """Phase shift per charge in rad/C of kicks into tankp at KICKS phases, the kicks' phases in
    cycles, and the tank node voltages at BIAS_POINTS phases of one steady cycle."""
    times = kick_times(frequency_hz)
    stop = times[-1] + (KICK_SPACING_CYCLES + 1) / frequency_hz
    lines = oscillator_lines(band, vctrl)
    # the start-up kick is outside the pwl so that the reference run still starts
    lines += [
        "",
        "* start-up kick, then the measured kicks",
        "istart 0 tankp pulse(0 2m 20p 10p 10p 20p 1)",
        kick_source(times),
        ".param kick=1",
        ".options method=trap klu",
        ".save v(tankp) v(tankn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ] + conditions(band, vctrl) + [
        "tran %g %.9e 0 %g" % (STEP, stop, STEP),
        "let swing = v(tankp) - v(tankn)",
        "wrdata noise_kicked.dat swing",
        "destroy all",
        # reset drops every alter, so the band and vctrl are set again
        "alterparam kick=0",
        "reset",
    ] + conditions(band, vctrl) + [
        "tran %g %.9e 0 %g" % (STEP, stop, STEP),
        "let swing = v(tankp) - v(tankn)",
        "wrdata noise_reference.dat swing v(tankp) v(tankn)",
        "rusage totcputime",
        ".endc",
    ]
    fit.session("oscillator impulse sensitivity", "\n".join(lines), "noise_isf", levels=("vco",))
    folder = ngspice.workdir()
    kicked = measure.read_table(folder / "noise_kicked.dat")
    reference = measure.read_table(folder / "noise_reference.dat")
    kicked_rising = measure.crossings(kicked["time"], kicked["swing"], 0.0, "rise")
    reference_rising = measure.crossings(reference["time"], reference["swing"], 0.0, "rise")
    kicked_rising = kicked_rising[kicked_rising > SETTLE / 2]
    reference_rising = reference_rising[reference_rising > SETTLE / 2]
    running = 1 / np.median(np.diff(reference_rising))
    if abs(running / frequency_hz - 1) > 0.02:
        raise measure.MeasurementError("the oscillator runs at %.4f GHz, not near the %.4f GHz of its band"
                                       % (running / 1e9, frequency_hz / 1e9))
    shifts = jitter.kick_shifts(times, kicked_rising, reference_rising, running, KICK_SETTLE_CYCLES)
    phases = jitter.isf_phase(times, reference_rising)
    order = np.argsort(phases)

    # one steady cycle before the first kick, for the bias points
    start = reference_rising[reference_rising < times[0]][-2]
    samples = start + np.arange(BIAS_POINTS) / BIAS_POINTS / running
    tankp = np.interp(samples, reference["time"], reference["v(tankp)"])
    tankn = np.interp(samples, reference["time"], reference["v(tankn)"])
    return phases[order], shifts[order] / KICK_CHARGE, running, tankp, tankn


def resample(phases, values, count):
    """Values on count evenly spaced phases of a periodic function sampled at phases (cycles)."""
    grid = np.arange(count) / count
    return np.interp(grid, phases, values, period=1.0)


# oscillator device noise

def oscillator_noise(band, vctrl, tankp, tankn):
    """Noise current into tankp in A^2/Hz with both tank nodes held at each bias point, by
    frequency; rows are the bias points."""
    lines = [line for line in oscillator_lines(band, vctrl)
             if not line.startswith("cwire")]
    lines += [
        "",
        "* tank nodes held at the cycle's bias points, current into tankp sensed",
        "vholdp tankp 0 dc %g ac 1" % tankp[0],
        "vholdn tankn 0 dc %g" % tankn[0],
        "hsense sense 0 vholdp 1",
        # KLU gives wrong .noise results, so this session keeps the default solver
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ] + conditions(band, vctrl)
    for k, (p, n) in enumerate(zip(tankp, tankn)):
        lines += [
            "alter vholdp dc = %g" % p,
            "alter vholdn dc = %g" % n,
            "noise v(sense) vholdp %s" % NOISE_SWEEP,
            "setplot noise1",
            "wrdata noise_bias%d.dat onoise_spectrum" % k,
            "destroy all",
        ]
    lines += ["rusage totcputime", ".endc"]
    fit.session("oscillator noise at the cycle's bias points", "\n".join(lines), "noise_oscillator",
                levels=("vco",))
    return read_spectra(["noise_bias%d.dat" % k for k in range(len(tankp))])


def read_spectra(names):
    rows = []
    frequency = None
    for name in names:
        table = fit.read_columns(ngspice.workdir() / name)
        if "frequency" not in table or "onoise_spectrum" not in table:
            raise measure.MeasurementError("%s lacks frequency or onoise_spectrum" % name)
        if frequency is None:
            frequency = table["frequency"]
        elif not np.allclose(frequency, table["frequency"]):
            raise measure.MeasurementError("%s is on another frequency grid" % name)
        rows.append(table["onoise_spectrum"] ** 2)
    return frequency, np.array(rows)


# pump, bias and filter

def pump_noise(vctrl):
    """Current noise into the filter node in A^2/Hz with the pump both on and both off."""
    # after setplot the vdd vector is gone, so the control lines take the supply as a number
    vdd = ngspice.corner()["vdd"]
    body = fit.supplies() + """
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vpark park 0 0
xcp up upb dn dnb out buf c1 park en nb_cp vdd 0 cp
vout out 0 dc %g ac 1
vc1 c1 0 %g
hsense sense 0 vout 1
* dummy node capacitor of the filter side
cbuf buf 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vout %s
setplot noise1
wrdata noise_pump_off.dat onoise_spectrum
destroy all
alter vup dc = %g
alter vupb dc = 0
alter vdn dc = %g
alter vdnb dc = 0
noise v(sense) vout %s
setplot noise1
wrdata noise_pump_on.dat onoise_spectrum
.endc
""" % (vctrl, vctrl, NOISE_SWEEP, vdd, vdd, NOISE_SWEEP)
    fit.session("pump and bias noise", body, "noise_pump")
    frequency, rows = read_spectra(["noise_pump_off.dat", "noise_pump_on.dat"])
    return frequency, rows[0], rows[1]


def filter_noise(vctrl):
    """Voltage noise on vctrl in V^2/Hz of the filter with its loads, the pump's output open."""
    body = fit.supplies() + fit.LOADS + """
vlow low 0 0
xlf vctrl vctrl c1 buf low low low vmid 0 vdd lf
vbuf buf 0 %g
iprobe 0 vctrl dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vctrl) iprobe %s
setplot noise1
wrdata noise_filter.dat onoise_spectrum
.endc
""" % (vctrl, NOISE_SWEEP)
    fit.session("filter noise", body, "noise_filter", levels=("vco",))
    frequency, rows = read_spectra(["noise_filter.dat"])
    return frequency, rows[0]


def on_grid(frequency, density, grid):
    """A density taken onto grid by log-log interpolation; the grid must lie inside."""
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise measure.MeasurementError("the noise sweep (%g to %g Hz) does not cover %g to %g Hz"
                                       % (frequency[0], frequency[-1], grid[0], grid[-1]))
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))


def main():
    corner = ngspice.corner()
    folder = ngspice.workdir()
    parameters, extra = loop_model.measured(corner)
    band = extra["band"]
    lock = extra["lock_vctrl_v"]
    kvco = parameters.kvco_hz_per_v[band]
    ktrack = parameters.ktrack_hz_per_v[band]
    carrier = parameters.n_divide * parameters.f_ref_hz

    phases, sensitivity, running, tankp, tankn = isf(band, lock, parameters.band_hz[band] + kvco * (lock - parameters.vmid_v))
    bias_frequency, bias_psd = oscillator_noise(band, lock, tankp, tankn)
    on_bias = resample(phases, sensitivity, BIAS_POINTS)
    at_offsets = np.array([on_grid(bias_frequency, row, OFFSETS) for row in bias_psd])
    white = np.array([on_grid(bias_frequency, row, np.array([running]))[0] for row in bias_psd])
    # kicks and noise go into tankp alone; tankn is its mirror half a cycle later, taken as uncorrelated
    oscillator = 2 * jitter.oscillator_phase_psd(OFFSETS, on_bias, at_offsets, white)

    pump_frequency, pump_off, pump_on = pump_noise(lock)
    duty = parameters.reset_s * parameters.f_ref_hz
    pump = on_grid(pump_frequency, duty * pump_on + (1 - duty) * pump_off, OFFSETS)
    filter_frequency, filter_psd = filter_noise(lock)
    control = on_grid(filter_frequency, filter_psd, OFFSETS)

    spectra = jitter.shaped(parameters, OFFSETS, kvco, {
        "oscillator": ("oscillator", oscillator),
        "pump_bias": ("pump", pump),
        "filter": ("control", control),
    }, ktrack)
    each, total = jitter.shares(OFFSETS, spectra, carrier)
    name, _ = jitter.largest(each)

    plots.phase_noise(folder / "phase_noise.png", OFFSETS, spectra,
                      "phase noise by source, estimate, %s" % corner["corner"])
    isf_rms = float(np.sqrt(np.mean(sensitivity ** 2)))
    print("jitter_ps = %.4f" % (1e12 * total))
    for source, value in each.items():
        print("jitter_%s_ps = %.4f" % (source, 1e12 * value))
        print("share_%s_pct = %.2f" % (source, 100 * value ** 2 / total ** 2))
    for offset in (1e5, 1e6, 1e7):
        free = float(on_grid(OFFSETS, oscillator, np.array([offset]))[0])
        print("free_running_dbc_%dk = %.2f" % (offset / 1e3, 10 * math.log10(free / 2)))
    print("isf_rms_rad_per_fc = %.5f" % (isf_rms * 1e-15))
    print("isf_kicks = %d" % phases.size)
    print("oscillator_ghz = %.4f" % (running / 1e9))
    print("estimate: ngspice devices are silent in transient; the largest share is %s" % name,
          file=sys.stderr)
    print("cpu_s = %.0f" % cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, ParameterError, OSError) as error:
        print("noise bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
