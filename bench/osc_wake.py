"""The oscillator wake bench: the oscillator alone with its real loads, from standby through wake.

Every source of the oscillator is held, so the state that it settles to long after wake is the
state that it ran in before standby. The frequency before standby is therefore taken from the end
of the same run, measured the same way as the error.
"""

import csv
import resource
import sys

import numpy as np

from . import measure, ngspice

STEP = 4e-12
PERIOD = 6.4e-9
RELEASE_PERIODS = 16
WAKE_AT = 2e-9
WINDOW = 8e-9
LATER = 300e-9
# decay of the error over the first 48 ns after release, for the relock model
SETTLE_SPAN = 48e-9
STOP = 460e-9
# the running frequency is the mean over the last 40 ns, and must have settled there
REFERENCE = 40e-9
SETTLED_PPM = 20.0
DRIFT_SPAN = 100e-9
# a stop time on the 4 ps grid can end a run with 'timestep too small' at its last point
OFF_GRID = 1.5e-12
TRACE_STEP = 4e-9
LEAST_SWING = 0.3


def body(band, vctrl, vdd, name, stop=STOP):
    """The oscillator with the tuning bench's loads, in standby at the operating point, then woken."""
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "xvco vdd 0 tankp tankn vctrl vtrack b0 b1 b2 b3 nb_vco en vco",
        "* tracking integrator held on its capacitor as in standby, after a preset to vmid; a preset",
        "* left on would pull back the step that the tank's common mode couples onto vtrack at wake",
        "xtrack vctrl vmid vtrack held preset en nb_cml vdd 0 track",
        "cwire_vtrack vtrack 0 35f",
        "",
        "* loads",
        "xdivider tankp tankn div2p div2n div2qp div2qn nb_cml en vdd 0 div2_cml",
        "xoutput tankp tankn clk_outp clk_outn nb_out en vdd 0 outbuf",
        "cdiv2p div2p 0 6f",
        "cdiv2n div2n 0 6f",
        "cdiv2qp div2qp 0 6f",
        "cdiv2qn div2qn 0 6f",
        "cloadp clk_outp 0 120f",
        "cloadn clk_outn 0 120f",
        "cwirep tankp 0 18f",
        "cwiren tankn 0 18f",
        "",
        "* controls",
        "ven en_drive 0 pwl(0 0 %.9e 0 %.9e {vdd})" % (WAKE_AT, WAKE_AT + 100e-12),
        "ren en_drive en 200",
        "vheld held_drive 0 {vdd}",
        "rheld held_drive held 200",
        "vpreset preset_drive 0 pwl(0 {vdd} %.9e {vdd} %.9e 0)" % (WAKE_AT / 2, WAKE_AT / 2 + 100e-12),
        "rpreset preset_drive preset 200",
        "vvctrl vctrl 0 %.6f" % vctrl,
    ]
    for bit in range(4):
        lines.append("vb%d b%d_drive 0 %g" % (bit, bit, vdd * bits[bit]))
        lines.append("rb%d b%d_drive b%d 200" % (bit, bit, bit))
    lines += [
        "",
        "* a small kick stands in for the noise that restarts the tank",
        "ikick 0 tankp pwl(0 0 %.9e 0 %.9e 2m %.9e 2m %.9e 0)"
        % (WAKE_AT + 0.2e-9, WAKE_AT + 0.205e-9, WAKE_AT + 0.22e-9, WAKE_AT + 0.225e-9),
        "* the held vtrack and the tail gate float on large capacitors and integrate the solver's current",
        "* error against the tank's second harmonic. In gear at 1e-4 that moved vtrack 0.15 mV per 100 ns",
        "* at ff and 125 C, a 20 ppm fall of the tank that is not in the circuit. trap at 3e-5 holds it",
        "* under 0.02 mV per 100 ns, as 1e-5 does. Its truncation test then rejects one step in five at",
        "* the 4 ps cap, and a looser factor keeps every step on the cap for 40% fewer iterations",
        ".options method=trap reltol=3e-5 trtol=60 klu",
        ".save v(tankp) v(tankn) i(vdd)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let standby = -i(vdd)",
        'echo "standby_current = $&standby"',
        "tran %g %.9e 0 %g" % (STEP, stop + OFF_GRID, STEP),
        "let swing = v(tankp) - v(tankn)",
        "wrdata %s.dat swing" % name,
        "rusage totcputime",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(band, vctrl, name):
    """Run the wake at this corner; return the differential tank voltage and the standby current."""
    corner = ngspice.corner()
    text = ngspice.deck("oscillator wake, %s" % corner["corner"], body(band, vctrl, corner["vdd"], name),
                        levels=("vco",))
    output = ngspice.run(text, name)
    found = [line.split("=")[1] for line in output.splitlines() if line.startswith("standby_current =")]
    if len(found) != 1:
        raise measure.MeasurementError("%s: standby current printed %d times" % (name, len(found)))
    standby = measure._number("standby current", found[0].strip())
    table = measure.read_table(ngspice.workdir() / (name + ".dat"))
    return table["time"], table["swing"], standby


def window_frequency(edges, middle):
    """Mean frequency from the rising edges in a WINDOW centred on middle."""
    inside = edges[(edges >= middle - WINDOW / 2) & (edges <= middle + WINDOW / 2)]
    if inside.size < 3:
        raise measure.MeasurementError("%d rising crossings in the window at %.1f ns"
                                       % (inside.size, middle * 1e9))
    return (inside.size - 1) / (inside[-1] - inside[0])


def errors(time, swing, wake_at=WAKE_AT, release_periods=RELEASE_PERIODS):
    """Frequency errors after wake against the settled running frequency, in ppm.

    The running frequency is taken from rising crossings over the last REFERENCE of the run,
    and its change from DRIFT_SPAN earlier must stay under SETTLED_PPM.
    """
    time, swing = measure._waveform(time, swing)
    release = wake_at + release_periods * PERIOD
    later = wake_at + LATER
    end = time[-1]
    if end - REFERENCE - DRIFT_SPAN - WINDOW / 2 < later + WINDOW / 2:
        raise measure.MeasurementError("the run ends at %.1f ns, before its reference span" % (end * 1e9))
    tail = time >= end - REFERENCE
    if np.ptp(swing[tail]) < 2 * LEAST_SWING:
        raise measure.MeasurementError("no steady oscillation at the end of the run (%.3f V peak to peak)"
                                       % np.ptp(swing[tail]))

    edges = measure.crossings(time, swing, 0.0, "rise")
    running = measure.frequency(time, swing, 0.0, start=end - REFERENCE, stop=end)
    earlier = measure.frequency(time, swing, 0.0, start=end - REFERENCE - DRIFT_SPAN, stop=end - DRIFT_SPAN)
    drift = 1e6 * (running / earlier - 1)
    if abs(drift) > SETTLED_PPM:
        raise measure.MeasurementError("the oscillator has not settled by the end of the run: %+.1f ppm "
                                       "over the last %.0f ns" % (drift, DRIFT_SPAN * 1e9))

    def ppm(middle):
        return 1e6 * (window_frequency(edges, middle) / running - 1)

    found = {
        "error_release_ppm": ppm(release),
        "error_settle_ppm": ppm(release + SETTLE_SPAN),
        "error_300ns_ppm": ppm(later),
        "running_ghz": running / 1e9,
        "drift_end_ppm": drift,
    }
    found["error_release_abs_ppm"] = abs(found["error_release_ppm"])
    found["settle_ns"] = 1e9 * settling(found["error_release_ppm"], found["error_settle_ppm"], SETTLE_SPAN)
    return found


def settling(first, later, interval):
    """Time constant of an error that decays from first to later over interval, else zero."""
    if first * later <= 0 or abs(later) >= abs(first):
        return 0.0
    return interval / np.log(first / later)


def trace(time, swing, running_hz, wake_at=WAKE_AT):
    """Frequency error in ppm in windows every TRACE_STEP from 10 ns after wake."""
    edges = measure.crossings(time, swing, 0.0, "rise")
    middles = np.arange(wake_at + 10e-9, time[-1] - WINDOW / 2, TRACE_STEP)
    return [(middle - wake_at, 1e6 * (window_frequency(edges, middle) / running_hz - 1)) for middle in middles]


def lock_point():
    """The band nearest 5 GHz at vmid and the vctrl that puts it on 5 GHz, as the loop model finds them."""
    from . import fit

    from . import tuning

    middle = fit.vmid()
    band, ghz = tuning.nearest_band(middle, "osc_wake_bands")
    kvco = fit.oscillator_gain(band, middle)
    return band, middle + (fit.TARGET_HZ - 1e9 * ghz) / kvco, middle


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    band, vctrl, middle = lock_point()
    time, swing, standby = simulate(band, vctrl, "osc_wake")
    found = errors(time, swing)
    with open(ngspice.workdir() / "osc_wake.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["after_wake_ns", "error_ppm"])
        for after, error in trace(time, swing, found["running_ghz"] * 1e9):
            writer.writerow(["%.1f" % (after * 1e9), "%.1f" % error])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    print("band = %d" % band)
    print("vctrl_v = %.4f" % vctrl)
    print("vmid_v = %.4f" % middle)
    print("standby_current_ma = %.4f" % (standby * 1e3))
    for name in ("error_release_ppm", "error_release_abs_ppm", "error_settle_ppm", "error_300ns_ppm",
                 "drift_end_ppm", "settle_ns"):
        print("%s = %.2f" % (name, found[name]))
    print("running_ghz = %.6f" % found["running_ghz"])
    print("cpu_s = %.0f" % cpu)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError) as error:
        print("oscillator wake bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
