"""The loop bench: the whole transistor loop from a preset band and vctrl, through a 200 ps phase step."""

import resource
import sys

import numpy as np

from . import measure, ngspice, plots, pll_bench

RELEASE = 30e-9
STEP_AT = 60e-9
STEP_PS = 200.0
RUN = 0.9e-6
SETTLED = 100e-9

# a stop time on the 4 ps grid can end the run with 'timestep too small' at its last point
OFF_GRID = 1.5e-12


def main():
    corner = ngspice.corner()
    folder = ngspice.workdir()
    code, vctrl = pll_bench.preset("loop_preset", corner["vdd"])

    stop = STEP_AT + RUN + OFF_GRID
    ref = pll_bench.reference_pwl(corner["vdd"], stop, extend_at=STEP_AT, extend=STEP_PS * 1e-12)
    text = ngspice.deck("whole loop on transistors, %s" % corner["corner"],
                        pll_bench.body(corner["vdd"], stop, code, vctrl, ref, RELEASE),
                        levels=("vco", "pll"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(text, "loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    table = measure.read_table(folder / "loop.dat")
    ref_edges, fb_edges = pll_bench.edges(table)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    after = times > STEP_AT
    settled, spread = measure.settled_error(times, errors, SETTLED)
    time = table["time"]
    power = measure.supply_power(time, table["i(vdd)"], corner["vdd"], time[-1] - 2 * SETTLED, time[-1])
    np.savetxt(folder / "phase_error.csv", np.column_stack([times, errors]), delimiter=",",
               header="time_s,error_s", comments="")
    plots.lock_transient(folder / "lock_transient.png", times, errors, time[::50], table["v(xpll.vctrl)"][::50],
         "loop on transistors, %s, 200 ps step" % corner["corner"])

    print("band_code = %d" % code)
    print("vctrl_preset_v = %.4f" % vctrl)
    print("step_error_ps = %.2f" % (measure.worst(errors[after]) * 1e12))
    print("phase_error_ps = %.2f" % (settled * 1e12))
    print("settled_spread_ps = %.2f" % (spread * 1e12))
    print("vctrl_final_v = %.4f" % table["v(xpll.vctrl)"][-1])
    print("power_mw = %.3f" % (power * 1e3))
    print("loop_cpu_s = %.0f" % cpu)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
