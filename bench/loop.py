"""The loop bench through a 100 ps phase step, from a preset band and vctrl.

In CI it runs the loop in two runs: a settling run with the oscillator and feedback divider
behavioural, fitted at the corner, and every other block on transistors; and ten reference
cycles of the whole transistor loop started in lock. The model is compared with both and the
worse figure counts. `python3 -m bench.loop full` runs the whole transistor loop through the
step instead (make loop_full).
"""

import dataclasses
import sys

import numpy as np
from scipy import interpolate

from . import agreement, measure, ngspice, plots, pll_bench

RELEASE = 30e-9
STEP_AT = 60e-9
STEP_PS = 100.0
RUN = 0.52e-6
# the settling run's overshoot at ff_cold still decays by 3 ps over the last 100 ns at 0.52 us
# (the model gives 2.8 ps), so it runs 100 ns longer than the whole loop
SETTLE_RUN = 0.62e-6
SETTLED = 100e-9
WINDOW_CYCLES = 50
CLEAR_WIDTH = 2e-9
MARGIN_PS = 5.0
SHORT_CYCLES = 10
# the settling run's last 32 compared cycles, about 205 ns, for the pattern that the /4 tap left
FOUR_CYCLE_SPAN = 32
DIVIDE = 32
POWER_CYCLES = 5

# behavioural oscillator
TABLE_STEP = 0.01
REACH = 0.1
TANK_COMMON_MODE = 1.1
# the settling run has no 5 GHz node, so its step may be 25 times the whole loop's; at 3e-4 its
# errors stay within 1 ps of a run at 1e-4 and a 20 ps step, in half the CPU
SETTLE_MAXSTEP = 100e-12
SETTLE_RELTOL = 3e-4

# a stop time on the 4 ps grid can end the run with 'timestep too small' at its last point
OFF_GRID = 1.5e-12

# the lock window's internal set pulse, which clocks its flag, is counted directly
WIDE = "v(xpll.xwindow.wide)"
FLAG = "v(lock_flag)"
TANK = ("v(xpll.tankp)", "v(xpll.tankn)")


def window_need(settled, spread):
    """Window that the settled loop needs: its error's magnitude, half its spread and a margin."""
    settled = measure._number("settled error", settled)
    spread = measure._number("spread", spread)
    if spread < 0:
        raise measure.MeasurementError("spread is negative: %g" % spread)
    return abs(settled) + spread / 2 + MARGIN_PS * 1e-12


def four_cycle(times, errors, cycles=FOUR_CYCLE_SPAN):
    """Half the peak-to-peak of the error's pattern over four reference cycles, from the last
    cycles of a series with its straight-line trend removed; the cycles must run unbroken."""
    times = measure._increasing("edge times", times, cycles)
    errors = measure._array("errors", errors, cycles)
    if errors.size != times.size:
        raise measure.MeasurementError("%d errors for %d edges" % (errors.size, times.size))
    if cycles < 8 or cycles % 4:
        raise measure.MeasurementError("the pattern needs a multiple of four cycles, at least 8, not %d" % cycles)
    times, errors = times[-cycles:], errors[-cycles:]
    if np.any(np.abs(np.diff(times) / pll_bench.PERIOD - 1) > 0.1):
        raise measure.MeasurementError("the last %d compared edges are not one period apart" % cycles)
    rest = errors - np.polyval(np.polyfit(times, errors, 1), times)
    pattern = rest.reshape(-1, 4).mean(axis=0)
    return 0.5 * float(pattern.max() - pattern.min())


def period_swing(time, vctrl, ref_edges, after):
    """Lowest and highest of vctrl's means over the reference periods that start after a time."""
    edges = measure._increasing("reference edges", ref_edges, 2)
    edges = edges[edges > after]
    if edges.size < 3:
        raise measure.MeasurementError("%d reference edges after %.1f ns, needs 3" % (edges.size, after * 1e9))
    means = [measure.time_mean(time, vctrl, start, stop) for start, stop in zip(edges, edges[1:])]
    return min(means), max(means)


def divide_ratios(time, swing, fb_edges):
    """Tank cycles between successive feedback edges."""
    fb_edges = measure._increasing("feedback edges", fb_edges, 2)
    tank = measure.crossings(time, swing, 0.0, "rise")
    if tank.size == 0 or tank[0] > fb_edges[0] or tank[-1] < fb_edges[-1]:
        raise measure.MeasurementError("the tank does not run over every feedback period")
    return np.diff(np.searchsorted(tank, fb_edges))


def correction(times, errors, step_time):
    """How far the loop has pulled the error back from its jump at the step by the last edge,
    positive when the correction has the right sign."""
    times = measure._increasing("edge times", times, 3)
    errors = measure._array("errors", errors, 3)
    if errors.size != times.size:
        raise measure.MeasurementError("%d errors for %d edges" % (errors.size, times.size))
    after = times > step_time
    if np.count_nonzero(after) < 2 or np.count_nonzero(~after) < 1:
        raise measure.MeasurementError("the series needs an edge before the step and two after it")
    before, first, last = errors[~after][-1], errors[after][0], errors[after][-1]
    jump = first - before
    if jump == 0:
        raise measure.MeasurementError("the error does not move at the step")
    return float((first - last) * np.sign(jump))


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
    return first_error(table)


def released_errors(table):
    """Phase errors from the first reference edge after release on. The fitted oscillator's
    divider runs from the start, so its earlier edges are left out too."""
    ref_edges, fb_edges = pll_bench.edges(table)
    times, errors = measure.phase_errors(ref_edges, fb_edges[fb_edges > RELEASE])
    return times[times > RELEASE], errors[times > RELEASE]


def first_error(table):
    ref_edges, fb_edges = pll_bench.edges(table)
    times, errors = measure.phase_errors(ref_edges, fb_edges[fb_edges > RELEASE])
    sampled = ref_edges[ref_edges > RELEASE][0]
    if times[0] <= sampled:
        raise measure.MeasurementError("feedback edge at %.3f ns, before the release was sampled at "
                                       "%.3f ns" % (times[0] * 1e9, sampled * 1e9))
    return float(times[0]), float(errors[0])


def stepped_reference(vdd, stop, first_edge, first_error):
    """The reference moved by the first-edge error, so the run starts from the phase step alone."""
    return pll_bench.reference_pwl(vdd, stop, extend_at=STEP_AT, extend=STEP_PS * 1e-12,
                                   shifts=[(first_edge - pll_bench.PERIOD / 2, first_error)])


def fitted_curve(folder, code, vctrl):
    """The preset band's tuning curve as a table 10 mV apart, moved so that the preset vctrl gives
    5.0 GHz, where the preset's settle run found the transistor oscillator.

    Only the rising stretch around the preset is kept, because a band can fold near a window
    end at ss_hot; the loop never leaves that stretch, and it must reach REACH either side.
    """
    grid, ghz = agreement.read_sweep(folder, "loop_preset_curve")[code]
    spline = interpolate.CubicSpline(grid, ghz)
    table = np.arange(grid[0], grid[-1] + TABLE_STEP / 2, TABLE_STEP)
    curve = spline(table) + pll_bench.TARGET_HZ / 1e9 - float(spline(vctrl))
    rising = np.diff(curve) > 0
    at = int(np.clip(np.searchsorted(table, vctrl) - 1, 0, rising.size - 1))
    low, high = at, at + 1
    while low > 0 and rising[low - 1]:
        low -= 1
    while high < table.size - 1 and rising[high]:
        high += 1
    if not rising[at] or table[low] > vctrl - REACH or table[high] < vctrl + REACH:
        raise measure.MeasurementError("band %d rises only from %.2f to %.2f V about the preset %.4f V"
                                       % (code, table[low], table[high], vctrl))
    return table[low:high + 1], curve[low:high + 1]


def oscillator_fitted(vdd, table, curve):
    """The behavioural oscillator and /32 as the subcircuit that pll_settle places."""
    points = ["%.3f, %.9f" % (vctrl, ghz / DIVIDE) for vctrl, ghz in zip(table, curve)]
    rows = ["+ " + ", ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return "\n".join([
        ".subckt oscillator_fitted vctrl tankp tankn fb vdd vss",
        "* feedback frequency in GHz, from the corner's tuning curve",
        "bfrequency ctl vss v = pwl(v(vctrl),",
        ",\n".join(rows) + ")",
        "afeedback ctl fb_digital feedback",
        ".model feedback d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        "abridge [fb_digital] [fb_raw] bridge",
        ".model bridge dac_bridge(out_low=0 out_high=%g t_rise=40p t_fall=40p)" % vdd,
        "xdrive fb_raw vss vss vdd vdd fb sky130_fd_sc_hd__buf_2",
        "* tank at its running common mode, where the filter fit also holds it",
        "vtank tank vss %g" % TANK_COMMON_MODE,
        "rtankp tank tankp 1k",
        "rtankn tank tankn 1k",
        ".ends oscillator_fitted",
    ])


def swing_gain(parameters, grid, curve, band, table, after):
    """Parameters with the band's gain taken over the swing of the run's vctrl after a time,
    and that swing."""
    ref_edges, _ = pll_bench.edges(table)
    low, high = period_swing(table["time"], table["v(xpll.vctrl)"], ref_edges, after)
    kvco = agreement.chord_gain(grid, curve, low, high)
    gains = list(parameters.kvco_hz_per_v)
    gains = [gain * kvco / gains[band] for gain in gains]
    return dataclasses.replace(parameters, kvco_hz_per_v=gains), (low, high)


def settle_body(vdd, stop, code, vctrl, ref, oscillator, probes, data, clear=()):
    """The settling level between a 50 ohm reference and its logic loads."""
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [
        oscillator,
        "vdd vdd 0 {vdd}",
        "vref ref_source 0 pwl(%s)" % ref,
        "rref ref_source ref 50",
        "xpll vdd 0 ref band0 band1 band2 band3 cp_en hold park cal track_hold pfd_en rst_n clear "
        "lock_flag tap_i tap_q clk_ref4 pll_settle",
        "ctap_i tap_i 0 10f",
        "ctap_q tap_q 0 10f",
        "cref4 clk_ref4 0 10f",
        "cflag lock_flag 0 5f",
    ]
    pulses = [(0.0, 0)]
    for start, width in clear:
        pulses += [(start, 1), (start + width, 0)]
    controls = {"band%d" % k: [(0.0, bits[k])] for k in range(4)}
    controls.update(cp_en=[(0.0, 1)], hold=[(0.0, 0)], park=[(0.0, 0)], cal=[(0.0, 0)],
                    track_hold=[(0.0, 1)], pfd_en=[(0.0, 0), (RELEASE, 1)],
                    rst_n=[(0.0, 0), (RELEASE, 1)], clear=pulses)
    for net, changes in controls.items():
        lines.append("v%s %s_drive 0 pwl(%s)" % (net, net, pll_bench.logic_pwl(vdd, changes, stop)))
        lines.append("r%s %s_drive %s 200" % (net, net, net))
    lines.append(".ic v(xpll.vctrl)=%.4f v(xpll.c1)=%.4f v(xpll.vtrack)=%.4f"
                 % (vctrl, vctrl, pll_bench.track_start(vdd)))
    lines += pll_bench.transient(stop, data, probes, SETTLE_RELTOL, SETTLE_MAXSTEP)
    return "\n".join(lines)


def settle_run(name, vdd, stop, code, vctrl, ref, oscillator, probes=pll_bench.PROBES, clear=()):
    text = ngspice.deck("loop settling with the oscillator fitted, %s" % name,
                        settle_body(vdd, stop, code, vctrl, ref, oscillator, probes, name + ".dat", clear),
                        levels=("behavioural/pll_settle",))
    return pll_bench.simulate(text, name, ngspice.workdir() / name, vctrl, vdd)


def settled_figures(table, vdd, count_from):
    """Phase-error series and the settled figures of a run through the step."""
    times, errors = released_errors(table)
    settled, spread = measure.settled_error(times, errors, SETTLED)
    time = table["time"]
    sets = measure.count_rises(time, table[WIDE], vdd / 2, count_from, time[-1])
    flag = table[FLAG][-1] > vdd / 2
    if flag != (sets > 0):
        print("note: lock_flag ends %s with %d window sets counted" % ("high" if flag else "low", sets),
              file=sys.stderr)
    return times, errors, {
        "step_error_ps": measure.worst(errors[times > STEP_AT]) * 1e12,
        "phase_error_ps": settled * 1e12,
        "settled_spread_ps": spread * 1e12,
        "drift_ps": measure.drift(times, errors, SETTLED) * 1e12,
        "window_sets": sets,
        "window_need_ps": window_need(settled, spread) * 1e12,
        "vctrl_final_v": measure.time_mean(time, table["v(xpll.vctrl)"], time[-1] - SETTLED, time[-1]),
    }


def save_series(path, times, errors):
    np.savetxt(path, np.column_stack([times, errors]), delimiter=",", header="time_s,error_s", comments="")


def two_runs():
    corner = ngspice.corner()
    folder = ngspice.workdir()
    vdd = corner["vdd"]

    # preset at 5.0 GHz over the short run, from release on; retime arms the release on one
    # reference edge and takes it on the next, so the run holds one period more than its cycles
    short_stop = RELEASE + (SHORT_CYCLES + 2.5) * pll_bench.PERIOD + OFF_GRID
    span = short_stop - RELEASE
    code, vctrl = pll_bench.preset("loop_preset", vdd, short_stop, window=span)
    edge, error = release_error(vdd, code, vctrl)
    preset_cpu = ngspice.cpu_seconds(own=False)

    # ten reference cycles on transistors
    text = ngspice.deck("whole loop on transistors, ten cycles, %s" % corner["corner"],
                        pll_bench.body(vdd, short_stop, code, vctrl,
                                       stepped_reference(vdd, short_stop, edge, error), RELEASE,
                                       probes=pll_bench.PROBES + TANK + (FLAG,), data="short.dat",
                                       reltol=pll_bench.LOOP_RELTOL),
                        levels=("vco", "pll"))
    table = pll_bench.simulate(text, "short", folder / "short", vctrl, vdd)
    short_cpu = ngspice.cpu_seconds(own=False) - preset_cpu
    ref_edges, fb_edges = pll_bench.edges(table)
    fb_edges = fb_edges[fb_edges > RELEASE]
    short_times, short_errors = measure.phase_errors(ref_edges, fb_edges)
    if short_times.size < SHORT_CYCLES:
        raise measure.MeasurementError("%d compared cycles in the short run, not %d"
                                       % (short_times.size, SHORT_CYCLES))
    save_series(folder / "short_error.csv", short_times, short_errors)
    time = table["time"]
    ratios = divide_ratios(time, table[TANK[0]] - table[TANK[1]], fb_edges)
    # the detector sees the step behind the reference replica
    delay = pll_bench.reference_delay(table)
    pulled = correction(short_times, short_errors, STEP_AT + delay)
    power = measure.supply_power(time, table["i(vdd)"], vdd, time[-1] - POWER_CYCLES * pll_bench.PERIOD,
                                 time[-1])

    # settling run: align the behavioural divider's first edge, then run through the step
    oscillator = oscillator_fitted(vdd, *fitted_curve(folder, code, vctrl))
    align_stop = RELEASE + 3 * pll_bench.PERIOD + OFF_GRID
    aligned = settle_run("align", vdd, align_stop, code, vctrl, pll_bench.reference_pwl(vdd, align_stop),
                         oscillator)
    align_times, align_errors = released_errors(aligned)
    align_edge, align_error = float(align_times[0]), float(align_errors[0])
    stop = STEP_AT + SETTLE_RUN + OFF_GRID
    count_from = stop - WINDOW_CYCLES * pll_bench.PERIOD
    settle = settle_run("settle", vdd, stop, code, vctrl,
                        stepped_reference(vdd, stop, align_edge, align_error), oscillator,
                        pll_bench.PROBES + (WIDE, FLAG), [(count_from - 2 * CLEAR_WIDTH, CLEAR_WIDTH)])
    settle_cpu = ngspice.cpu_seconds(own=False) - preset_cpu - short_cpu
    times, errors, figures = settled_figures(settle, vdd, count_from)
    save_series(folder / "phase_error.csv", times, errors)
    plots.lock_transient(folder / "lock_transient.png", times, errors, settle["time"][::10],
                         settle["v(xpll.vctrl)"][::10],
                         "loop settling run, oscillator fitted, %s, %.0f ps step" % (corner["corner"], STEP_PS),
                         "loop bench at %s, settling run" % corner["corner"])

    # the model against each run; the settling run fits its static error
    step = STEP_PS * 1e-12
    settle_delay = pll_bench.reference_delay(settle)
    model_cpu = ngspice.cpu_seconds()
    transistor = agreement.fitted(folder, corner, code, vctrl, start_window=span)
    grid, curve = agreement.read_sweep(folder, "loop_preset_curve")[code]
    fitted, settle_swing = swing_gain(dataclasses.replace(transistor, start_times_s=[], start_error_ppm=[]),
                                      grid, curve, code, settle, STEP_AT + settle_delay)
    transistor, short_swing = swing_gain(transistor, grid, curve, code, table, STEP_AT + delay)
    against_settle = agreement.compare(folder, corner, code, vctrl, step, STEP_AT + settle_delay,
                                       output="model_error.csv", parameters=fitted)
    against_short = agreement.compare(folder, corner, code, vctrl, step, STEP_AT + delay,
                                      series="short_error.csv",
                                      static_s=1e-12 * against_settle["model_static_error_ps"],
                                      output="model_short_error.csv", parameters=transistor)

    model_cpu = ngspice.cpu_seconds() - model_cpu

    print("band_code = %d" % code)
    print("vctrl_preset_v = %.4f" % vctrl)
    print("release_error_ps = %.2f" % (error * 1e12))
    print("reference_delay_ps = %.2f" % (delay * 1e12))
    print("divide_ratio_min = %d" % ratios.min())
    print("divide_ratio_max = %d" % ratios.max())
    print("short_correction_ps = %.2f" % (pulled * 1e12))
    print("short_step_error_ps = %.2f" % (measure.worst(short_errors[short_times > STEP_AT + delay]) * 1e12))
    print("power_mw = %.3f" % (power * 1e3))
    print("settle_release_error_ps = %.2f" % (align_error * 1e12))
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    print("preset_error_mv = %.1f" % ((figures["vctrl_final_v"] - vctrl) * 1e3))
    print("model_error_settle_pct = %.2f" % against_settle["model_error_pct"])
    print("model_error_short_pct = %.2f" % against_short["model_error_pct"])
    print("model_error_pct = %.2f" % max(against_settle["model_error_pct"], against_short["model_error_pct"]))
    for name in ("model_static_error_ps", "model_kvco_mhz_per_v", "model_up_ua", "model_down_ua",
                 "model_r_kohm", "model_c1_pf", "model_c2_pf", "model_dummy_charge_ff"):
        print("%s = %.2f" % (name, against_settle[name]))
    print("model_kvco_short_mhz_per_v = %.2f" % against_short["model_kvco_mhz_per_v"])
    print("settle_swing_mv = %.1f" % (1e3 * (settle_swing[1] - settle_swing[0])))
    print("short_swing_mv = %.1f" % (1e3 * (short_swing[1] - short_swing[0])))
    print("four_cycle_ps = %.2f" % (four_cycle(times, errors) * 1e12))
    print("start_error_ppm = %.2f" % against_short["start_error_ppm"])
    print("preset_cpu_s = %.0f" % preset_cpu)
    print("short_cpu_s = %.0f" % short_cpu)
    print("settle_cpu_s = %.0f" % settle_cpu)
    print("model_cpu_s = %.0f" % model_cpu)


def full():
    corner = ngspice.corner()
    folder = ngspice.workdir()
    vdd = corner["vdd"]
    stop = STEP_AT + RUN + OFF_GRID
    code, vctrl = pll_bench.preset("loop_preset", vdd, stop)
    edge, error = release_error(vdd, code, vctrl)
    preset_cpu = ngspice.cpu_seconds(own=False)

    # run
    count_from = stop - WINDOW_CYCLES * pll_bench.PERIOD
    clear_at = count_from - 2 * CLEAR_WIDTH
    text = ngspice.deck("whole loop on transistors, %s" % corner["corner"],
                        pll_bench.body(vdd, stop, code, vctrl, stepped_reference(vdd, stop, edge, error),
                                       RELEASE, probes=pll_bench.PROBES + (WIDE, FLAG),
                                       clear=[(clear_at, CLEAR_WIDTH)], reltol=pll_bench.LOOP_RELTOL),
                        levels=("vco", "pll"))
    table = pll_bench.simulate(text, "loop", folder, vctrl, vdd)
    cpu = ngspice.cpu_seconds(own=False)
    times, errors, figures = settled_figures(table, vdd, count_from)
    save_series(folder / "phase_error.csv", times, errors)

    # the model from the same preset and step, fitted from this run's own preset and block runs
    # the detector sees the step behind the reference replica
    delay = pll_bench.reference_delay(table)
    model_cpu = ngspice.cpu_seconds()
    grid, curve = agreement.read_sweep(folder, "loop_preset_curve")[code]
    parameters, _ = swing_gain(agreement.fitted(folder, corner, code, vctrl), grid, curve, code, table,
                               STEP_AT + delay)
    model = agreement.compare(folder, corner, code, vctrl, STEP_PS * 1e-12, STEP_AT + delay,
                              parameters=parameters)

    time = table["time"]
    power = measure.supply_power(time, table["i(vdd)"], vdd, time[-1] - 2 * SETTLED, time[-1])
    plots.lock_transient(folder / "lock_transient.png", times, errors, time[::50],
                         table["v(xpll.vctrl)"][::50],
                         "loop on transistors, %s, %.0f ps step" % (corner["corner"], STEP_PS),
                         "loop_full bench at %s" % corner["corner"])

    print("band_code = %d" % code)
    print("vctrl_preset_v = %.4f" % vctrl)
    print("release_error_ps = %.2f" % (error * 1e12))
    print("reference_delay_ps = %.2f" % (delay * 1e12))
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    print("preset_error_mv = %.1f" % ((figures["vctrl_final_v"] - vctrl) * 1e3))
    print("power_mw = %.3f" % (power * 1e3))
    print("model_error_pct = %.2f" % model["model_error_pct"])
    for name in ("model_static_error_ps", "model_kvco_mhz_per_v", "model_up_ua", "model_down_ua",
                 "start_error_ppm"):
        print("%s = %.2f" % (name, model[name]))
    print("model_cpu_s = %.0f" % (ngspice.cpu_seconds() - model_cpu))
    print("preset_cpu_s = %.0f" % preset_cpu)
    print("loop_cpu_s = %.0f" % (cpu - preset_cpu))


if __name__ == "__main__":
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] != "full"):
        sys.exit("usage: python3 -m bench.loop [full]")
    try:
        full() if len(sys.argv) == 2 else two_runs()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
