"""The wake bench: the transistor loop from standby through wake, at four oscillator restart phases."""

import concurrent.futures
import sys

import numpy as np

from . import measure, ngspice, pll_bench
from .loop import OFF_GRID

STANDBY = 40e-9
ENABLE_CYCLES = 16
CYCLES_AFTER = 10
PHASES = 4


def one_phase(corner, code, vctrl, phase):
    """Kick the tank a quarter of an oscillator cycle later for each phase, so it restarts at another phase."""
    wake = STANDBY
    kick = wake + 0.2e-9 + phase * 0.2e-9 / PHASES
    release = wake + ENABLE_CYCLES * pll_bench.PERIOD
    stop = release + (CYCLES_AFTER + 3) * pll_bench.PERIOD + OFF_GRID
    ref = pll_bench.reference_pwl(corner["vdd"], stop)
    name = "wake%d" % phase
    body = pll_bench.body(corner["vdd"], stop, code, vctrl, ref, release,
                          wake=wake, kick_at=kick, data=name + ".dat")
    folder = ngspice.workdir() / name
    text = ngspice.deck("standby and wake on transistors, %s, phase %d" % (corner["corner"], phase),
                        body, levels=("vco", "pll"))
    ngspice.run(text, name, folder)

    table = measure.read_table(folder / (name + ".dat"))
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


def main():
    corner = ngspice.corner()
    code, vctrl = pll_bench.preset("wake_preset", corner["vdd"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=PHASES) as pool:
        runs = list(pool.map(lambda phase: one_phase(corner, code, vctrl, phase), range(PHASES)))

    for phase, errors in enumerate(runs):
        print("first_error_ps_%d = %.1f" % (phase, errors[0] * 1e12))
        print("worst_error_ps_%d = %.1f" % (phase, measure.worst(errors) * 1e12))
    print("error_ps = %.1f" % (largest_error(runs) * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("wake bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
