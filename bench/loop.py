"""The loop bench: the whole transistor loop from a preset band and vctrl, through a 100 ps phase step."""

import sys

import numpy as np

from . import agreement, measure, ngspice, plots, pll_bench

RELEASE = 30e-9
STEP_AT = 60e-9
STEP_PS = 100.0
RUN = 0.52e-6
SETTLED = 100e-9
WINDOW_CYCLES = 50
CLEAR_WIDTH = 2e-9
MARGIN_PS = 5.0

# a stop time on the 4 ps grid can end the run with 'timestep too small' at its last point
OFF_GRID = 1.5e-12

# the lock window's internal set pulse, which clocks its flag, is counted directly
WIDE = "v(xpll.xwindow.wide)"
FLAG = "v(lock_flag)"


def window_need(settled, spread):
    """Window that the settled loop needs: its error's magnitude, half its spread and a margin."""
    settled = measure._number("settled error", settled)
    spread = measure._number("spread", spread)
    if spread < 0:
        raise measure.MeasurementError("spread is negative: %g" % spread)
    return abs(settled) + spread / 2 + MARGIN_PS * 1e-12


def release_error(vdd, code, vctrl):
    """Time of the first reference edge compared after release, and the feedback edge's error there.

    The /16 preset makes up for the retime and divider latency at tt alone, so at the other
    corners the first feedback edge can be a few hundred ps off. A short run finds it, so that
    the loop run can move the reference by the same amount and start from the phase step alone.
    """
    stop = RELEASE + 3 * pll_bench.PERIOD + OFF_GRID
    text = ngspice.deck("release latency on transistors",
                        pll_bench.body(vdd, stop, code, vctrl, pll_bench.reference_pwl(vdd, stop), RELEASE,
                                       data="release.dat", reltol=pll_bench.LOOP_RELTOL),
                        levels=("vco", "pll"))
    table = pll_bench.simulate(text, "release", ngspice.workdir() / "release", vctrl, vdd)
    ref_edges, fb_edges = pll_bench.edges(table)
    times, errors = measure.phase_errors(ref_edges, fb_edges[fb_edges > RELEASE])
    sampled = ref_edges[ref_edges > RELEASE][0]
    if times[0] <= sampled:
        raise measure.MeasurementError("feedback edge at %.3f ns, before the release was sampled at "
                                       "%.3f ns" % (times[0] * 1e9, sampled * 1e9))
    return float(times[0]), float(errors[0])


def main():
    corner = ngspice.corner()
    folder = ngspice.workdir()
    vdd = corner["vdd"]
    stop = STEP_AT + RUN + OFF_GRID
    code, vctrl = pll_bench.preset("loop_preset", vdd, stop)
    first_edge, first_error = release_error(vdd, code, vctrl)
    preset_cpu = ngspice.cpu_seconds(own=False)

    # run
    count_from = stop - WINDOW_CYCLES * pll_bench.PERIOD
    clear_at = count_from - 2 * CLEAR_WIDTH
    ref = pll_bench.reference_pwl(vdd, stop, extend_at=STEP_AT, extend=STEP_PS * 1e-12,
                                  shifts=[(first_edge - pll_bench.PERIOD / 2, first_error)])
    text = ngspice.deck("whole loop on transistors, %s" % corner["corner"],
                        pll_bench.body(vdd, stop, code, vctrl, ref, RELEASE,
                                       probes=pll_bench.PROBES + (WIDE, FLAG),
                                       clear=[(clear_at, CLEAR_WIDTH)], reltol=pll_bench.LOOP_RELTOL),
                        levels=("vco", "pll"))
    table = pll_bench.simulate(text, "loop", folder, vctrl, vdd)
    cpu = ngspice.cpu_seconds(own=False)

    # phase error
    ref_edges, fb_edges = pll_bench.edges(table)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    after = times > STEP_AT
    settled, spread = measure.settled_error(times, errors, SETTLED)
    change = measure.drift(times, errors, SETTLED)
    np.savetxt(folder / "phase_error.csv", np.column_stack([times, errors]), delimiter=",",
               header="time_s,error_s", comments="")

    # the model from the same preset and step, fitted from this run's own preset and block runs
    # the detector sees the step behind the reference replica
    delay = pll_bench.reference_delay(table)
    model = agreement.compare(folder, corner, code, vctrl, STEP_PS * 1e-12, STEP_AT + delay)

    # window, vctrl and supply
    time = table["time"]
    sets = measure.count_rises(time, table[WIDE], vdd / 2, count_from, time[-1])
    flag = table[FLAG][-1] > vdd / 2
    if flag != (sets > 0):
        print("note: lock_flag ends %s with %d window sets counted" % ("high" if flag else "low", sets),
              file=sys.stderr)
    vctrl_final = measure.time_mean(time, table["v(xpll.vctrl)"], time[-1] - SETTLED, time[-1])
    power = measure.supply_power(time, table["i(vdd)"], vdd, time[-1] - 2 * SETTLED, time[-1])
    plots.lock_transient(folder / "lock_transient.png", times, errors, time[::50],
                         table["v(xpll.vctrl)"][::50],
                         "loop on transistors, %s, %.0f ps step" % (corner["corner"], STEP_PS))

    print("band_code = %d" % code)
    print("vctrl_preset_v = %.4f" % vctrl)
    print("release_error_ps = %.2f" % (first_error * 1e12))
    print("reference_delay_ps = %.2f" % (delay * 1e12))
    print("vctrl_final_v = %.4f" % vctrl_final)
    print("preset_error_mv = %.1f" % ((vctrl_final - vctrl) * 1e3))
    print("step_error_ps = %.2f" % (measure.worst(errors[after]) * 1e12))
    print("phase_error_ps = %.2f" % (settled * 1e12))
    print("settled_spread_ps = %.2f" % (spread * 1e12))
    print("drift_ps = %.2f" % (change * 1e12))
    print("window_sets = %d" % sets)
    print("window_need_ps = %.2f" % (window_need(settled, spread) * 1e12))
    print("power_mw = %.3f" % (power * 1e3))
    print("model_error_pct = %.2f" % model["model_error_pct"])
    for name in ("model_static_error_ps", "model_kvco_mhz_per_v", "model_up_ua", "model_down_ua",
                 "start_error_ppm"):
        print("%s = %.2f" % (name, model[name]))
    print("model_cpu_s = %.0f" % model["model_cpu_s"])
    print("preset_cpu_s = %.0f" % preset_cpu)
    print("loop_cpu_s = %.0f" % (cpu - preset_cpu))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
