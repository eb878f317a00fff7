"""The wake bench: the transistor loop from standby through wake, at one or every oscillator restart phase."""

import sys

from . import measure, ngspice, pll_bench
from .loop import OFF_GRID

# standbys that differ by whole 25.6 ns periods of the reference /4 meet the reference dividers in
# the same state at wake; 14.4 ns is the shortest such standby of 40 ns
STANDBY = 14.4e-9
ENABLE_CYCLES = 16
CYCLES_AFTER = 10
PHASES = 4
TANK_PERIOD = 200e-12

# one restart phase in CI, every phase and both /2 states by make (make wake_all)
CI_RUNS = ((0, False),)
ALL_RUNS = tuple((phase, flipped) for phase in range(PHASES) for flipped in (False, True))

# A start-up kick one tank period later moved the first feedback edge by 34 to 41 ps, not 200 ps,
# so the tank's phase follows its enable edge more than the kick. A restart phase therefore moves
# the whole wake, enable and kick together, against the reference, while the divider release stays
# on its reference edge. The 2% trim in div2_cml starts the /2 in the same state relative to
# the tank at every enable, so a wake one tank period later leaves the tank's phase against the
# reference as it was and moves clk2 by half its period: the /2's other state as the reference
# sees it. Every such run is checked for that half-period move of its first edge.


def timeline():
    """Wake, divider release and stop times of every wake run: the first compared feedback edge
    comes two periods after the release, and the run ends half a period after the last one."""
    release = STANDBY + ENABLE_CYCLES * pll_bench.PERIOD
    return STANDBY, release, release + (CYCLES_AFTER + 2.5) * pll_bench.PERIOD + OFF_GRID


def wake_offset(phase, flipped):
    """Delay of the wake, against the reference, for a restart phase and a /2 state, on the run's
    4 ps step grid: an enable edge 2 ps off it stopped the run with 'timestep too small'."""
    if not 0 <= phase < PHASES:
        raise measure.MeasurementError("restart phase %r is not one of 0 to %d" % (phase, PHASES - 1))
    offset = phase * TANK_PERIOD / PHASES + (TANK_PERIOD if flipped else 0.0)
    return round(offset / pll_bench.STEP) * pll_bench.STEP


def label(phase, flipped):
    """Run folder and figure suffix of a restart phase and /2 state: 2, or 2_flipped."""
    return "%d%s" % (phase, "_flipped" if flipped else "")


def one_phase(corner, code, vctrl, phase, flipped):
    """Wake a quarter of an oscillator cycle later for each phase, so the tank restarts at another
    phase against the reference, and one whole cycle later for the /2's other state."""
    wake, release, stop = timeline()
    wake += wake_offset(phase, flipped)
    kick = wake + 0.2e-9
    ref = pll_bench.reference_pwl(corner["vdd"], stop)
    name = "wake" + label(phase, flipped)
    body = pll_bench.body(corner["vdd"], stop, code, vctrl, ref, release,
                          wake=wake, kick_at=kick, data=name + ".dat")
    folder = ngspice.workdir() / name
    text = ngspice.deck("standby and wake on transistors, %s, %s" % (corner["corner"], name),
                        body, levels=("vco", "pll"))
    table = pll_bench.simulate(text, name, folder, vctrl, corner["vdd"])

    ref_edges, fb_edges = pll_bench.edges(table)
    fb_edges = fb_edges[fb_edges > release]
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < CYCLES_AFTER:
        raise measure.MeasurementError("%s: %d paired cycles after wake, not %d"
                                       % (name, len(errors), CYCLES_AFTER))
    return errors[:CYCLES_AFTER]


def largest_error(runs):
    """Magnitude of the largest phase error over every restart phase."""
    if not runs:
        raise measure.MeasurementError("no wake run to judge")
    return max(abs(measure.worst(errors)) for errors in runs)


def divider_moved(plain, flipped):
    """Check that clk2 started half its period away: the first errors of a phase must differ by
    one tank period, modulo the clk2 period."""
    plain = measure._number("first error", plain)
    flipped = measure._number("first error", flipped)
    shift = (flipped - plain) % (2 * TANK_PERIOD)
    if abs(shift - TANK_PERIOD) > 0.3 * TANK_PERIOD:
        raise measure.MeasurementError("the later wake moved the first edge by %.0f ps, not by one "
                                       "tank period" % (shift * 1e12))
    return shift


def main(which):
    corner = ngspice.corner()
    # the wake row is set by the first edges, which a preset from the tuning curve alone places
    # within a few ps, so the preset's settling run, as long as the loop's, is left out
    code, vctrl = pll_bench.preset("wake_preset", corner["vdd"], settle=False, every_band=False)
    preset_cpu = ngspice.cpu_seconds(own=False)

    plan = ALL_RUNS if which == "all" else CI_RUNS
    runs = {}
    for phase, flipped in plan:
        errors = one_phase(corner, code, vctrl, phase, flipped)
        runs[phase, flipped] = errors
        print("first_error_ps_%s = %.1f" % (label(phase, flipped), errors[0] * 1e12))
        print("worst_error_ps_%s = %.1f" % (label(phase, flipped), measure.worst(errors) * 1e12),
              flush=True)
        if flipped:
            shift = divider_moved(runs[phase, False][0], errors[0])
            print("divider_shift_ps_%d = %.0f" % (phase, shift * 1e12), flush=True)
    print("error_ps = %.1f" % (largest_error(list(runs.values())) * 1e12))
    print("first_error_abs_ps = %.1f" % (max(abs(errors[0]) for errors in runs.values()) * 1e12))
    print("wake_preset_cpu_s = %.0f" % preset_cpu)
    print("wake_cpu_s = %.0f" % ngspice.cpu_seconds(own=False))


if __name__ == "__main__":
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] != "all"):
        sys.exit("usage: python3 -m bench.wake [all]")
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "ci")
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("wake bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
