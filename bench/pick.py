"""The pick bench: phase_pick, retime, the held /16 and the detector on transistors, the reference
swept over one clk2 period."""

import sys

import numpy as np

from . import measure, ngspice

CLK2_PERIOD = 400e-12
REFERENCE_PERIOD = 6.4e-9
TANK_HZ = 5e9
STEPS = 16
FIRST_EDGE = 1e-9
# The step limit, not the truncation error, sets almost every step. At 7 ps every point's figures
# stay within 0.6 ps of a run at 4 ps, where 8 ps moves the first down pulse by 1.2 ps at ff_cold.
STEP = 7e-12
# The arming edge and the sampling edge see the /2 in the same phase whenever they lie whole clk2
# periods apart, so the bench arms five clk2 periods ahead instead of a reference period, which
# saves a third of every run.
ARMING = 5 * CLK2_PERIOD
BISECTIONS = 10
# a stop on the tank's grid ends the run with "timestep too small"
STOP = FIRST_EDGE + CLK2_PERIOD + ARMING + REFERENCE_PERIOD + 2.2e-9 + 1.5e-12

# rising order of the four /2 phases is measured, never assumed
PHASES = ("ip", "in", "qp", "qn")
PAIRS = {"ip": ("outip", "outin"), "in": ("outin", "outip"),
         "qp": ("outqp", "outqn"), "qn": ("outqn", "outqp")}

PROBES = ["v(ref)", "v(ref_late)", "v(fb)", "v(clk2)", "v(up)", "v(dn)", "v(pfd_en)",
          "v(xretime.sampled)", "v(xretime.enabled)", "v(xpick.clock)",
          "v(outip)", "v(outin)", "v(outqp)", "v(outqn)",
          "v(xpick.select_ip)", "v(xpick.select_in)", "v(xpick.select_qp)", "v(xpick.select_qn)",
          "i(vmeter_pick)"]


def reference(delay, vdd):
    """Corners of the reference source's waveform, whose arming edge starts at delay."""
    delay = measure._number("reference delay", delay)
    vdd = measure._number("supply", vdd)
    if delay <= 0:
        raise measure.MeasurementError("reference delay must be positive, not %g s" % delay)
    second = ARMING + REFERENCE_PERIOD
    shape = [(0, 0), (100e-12, vdd), (1e-9, vdd), (1.1e-9, 0),
             (ARMING, 0), (ARMING + 100e-12, vdd), (ARMING + 3.2e-9, vdd), (ARMING + 3.3e-9, 0),
             (second, 0), (second + 100e-12, vdd)]
    return [(0.0, 0.0)] + [(delay + time, level) for time, level in shape]


def pwl(corners):
    return " ".join("%.6e %.6e" % corner for corner in corners)


def netlist(vdd, tank_delay, first_delay):
    """Bench circuit with the tank delay of the /2 state and the reference of the first point."""
    return """
* the operating point never converges without gmin stepping, so noopiter skips the direct attempt,
* which leaves the solution unchanged
.options method=trap klu noopiter

* the pick latches start on the in phase, as a previous pick leaves them, because with no pick
* taken every select line sits half on and the converter's coupling takes nanoseconds to recover
.ic v(xpick.isign)=%(vdd)g v(xpick.isignb)=0 v(xpick.qsign)=0 v(xpick.qsignb)=%(vdd)g

vdd vdd 0 %(vdd)g
vmeter_pick vdd supply_pick 0
ven en 0 %(vdd)g

* bias
xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias

* tank drive, 0.5 V a side at a 1.0 V common mode, as the divider bench
vtankp sourcep 0 sin(1.0 0.5 %(tank)g %(tankdelay).6e 0 0)
vtankn sourcen 0 sin(1.0 0.5 %(tank)g %(tankdelay).6e 0 180)
rtankp sourcep tankp 100
rtankn sourcen tankn 100

* reference through a kit buffer, release from the logic before the arming edge
vref refsource 0 pwl(%(reference)s)
rref refsource refpad 50
xrefbuffer refpad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
vrelease releasesource 0 pwl(0 0 0.5n 0 0.6n %(vdd)g)
xreleasebuffer releasesource 0 0 vdd vdd release sky130_fd_sc_hd__buf_1

* divider, pick and release
xhalf tankp tankn outip outin outqp outqn nb_cml en vdd 0 div2_cml
xpick outip outin outqp outqn ref release pickp pickn nb_cml en supply_pick 0 phase_pick
xconvert pickp pickn clk2 en vdd 0 cml2cmos
xdiv16 clk2 rst_n fb vdd 0 tspc_div16
xtap fb rst_n tap_i tap_q vdd 0 tspc_div4
xretime ref ref_late clk2 release rst_n pfd_en vdd 0 retime
xreplica ref ref_late vdd 0 ref_replica

* detector into the pump and filter, vctrl held at vmid
xpfd ref_late fb pfd_en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump_out buf c1 park en nb_cp vdd 0 cp
xlf pump_out vctrl c1 buf hold park en vmid 0 vdd lf
vhold hold 0 0
vpark park 0 0
xup_window up 0 0 vdd vdd up_window sky130_fd_sc_hd__inv_1
xdn_window dn 0 0 vdd vdd dn_window sky130_fd_sc_hd__inv_1

* wire loads as in pll
cwire_outip outip 0 6f
cwire_outin outin 0 6f
cwire_outqp outqp 0 6f
cwire_outqn outqn 0 6f
cwire_clk2 clk2 0 9f
cwire_fb fb 0 20f
* ref_div4 left out, its clock gates stand in its place
cwire_ref ref 0 45f
cwire_ref_late ref_late 0 20f
cwire_rst_n rst_n 0 8f
cwire_up up 0 10f
cwire_upb upb 0 10f
cwire_dn dn 0 10f
cwire_dnb dnb 0 10f
""" % {"vdd": vdd, "tank": TANK_HZ, "tankdelay": tank_delay,
       "reference": pwl(reference(first_delay, vdd))}


def points(flipped=False, extra=(), steps=STEPS):
    """Reference delays of the sweep and the tank delay of the /2 state.

    The /2 starts in the same state against the tank at every run, so delaying the tank by one
    of its periods puts the /2 in its other state against the reference."""
    delays = [FIRST_EDGE + k * CLK2_PERIOD / STEPS for k in range(steps)] + list(extra)
    return delays, (1 / TANK_HZ if flipped else 0.0)


def control(runs, vdd):
    """One ngspice session that runs every point one after another."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, delay in runs:
        # Alter the source in place instead of a reset, which parses the whole deck again. Every
        # tran still solves its own operating point from the same start.
        lines += ["alter @vref[pwl] = [ %s ]" % pwl(reference(delay, vdd)),
                  "tran 1p %.6e 0 %.6e" % (STOP, STEP),
                  "wrdata %s.dat %s" % (name, " ".join(PROBES)),
                  "destroy all"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def rising(table, node, level=0.9, after=None):
    edges = measure.crossings(table["time"], table["v(%s)" % node], level, "rise")
    return edges if after is None else edges[edges > after]


def one(edges, what):
    """The single edge that a run must hold."""
    edges = np.atleast_1d(edges)
    if edges.size != 1:
        raise measure.MeasurementError("%s: %d edges, exactly one expected" % (what, edges.size))
    return float(edges[0])


def phase_edges(table):
    """Rising edges of each /2 phase, taken where its pair crosses."""
    found = {}
    for phase, (plus, minus) in PAIRS.items():
        difference = table["v(%s)" % plus] - table["v(%s)" % minus]
        found[phase] = measure.crossings(table["time"], difference, 0.0, "rise")
    return found


def picked_phase(selects):
    """The phase whose select line is high; exactly one must be."""
    high = [phase for phase, level in selects.items() if measure._number(phase, level) > 0.9]
    low = [phase for phase, level in selects.items() if float(level) < 0.9]
    if len(high) != 1 or len(high) + len(low) != len(PHASES):
        raise measure.MeasurementError("select lines not one-hot: %s"
                                       % ", ".join("%s %.2f V" % item for item in selects.items()))
    return high[0]


def pick_offset(edges, instant, picked):
    """How many phases after the right one the pick lies: 0 for the phase whose rising edge first
    follows the sampling instant, 1 for the next, -1 for the one before, 2 for the opposite."""
    instant = measure._number("sampling instant", instant)
    following = {}
    for phase in PHASES:
        later = np.asarray(edges.get(phase, []), dtype=float)
        later = later[later > instant]
        if later.size == 0:
            raise measure.MeasurementError("phase %s has no rising edge after the sampling instant"
                                           % phase)
        following[phase] = later[0]
    if picked not in following:
        raise measure.MeasurementError("unknown phase %r" % (picked,))
    order = sorted(PHASES, key=following.get)
    position = order.index(picked)
    return position - 4 if position == 3 else position


def capture(clock_edges, data_edge, enabled_edge):
    """The clk2 edge that captured the data (the last before the capture flop switched), its gap
    after the data, and whether it was the first edge after the data."""
    clock_edges = measure._increasing("clk2 edges", clock_edges, 1)
    data_edge = measure._number("data edge", data_edge)
    enabled_edge = measure._number("capture output edge", enabled_edge)
    if enabled_edge <= data_edge:
        raise measure.MeasurementError("the capture flop switched before its data")
    before = clock_edges[clock_edges < enabled_edge]
    if before.size == 0 or before[-1] <= data_edge - CLK2_PERIOD:
        raise measure.MeasurementError("no clk2 edge captured the data")
    edge = float(before[-1])
    after = clock_edges[clock_edges > data_edge]
    first = after.size > 0 and abs(after[0] - edge) < 1e-15
    return edge, edge - data_edge, first


def release_margin(clock_falls, capture_edge, enabled_edge):
    """How long before clk2 falls, after the edge that captured the release, the release rises:
    the /16's held stage evaluates while clk2 is high, so a release near that fall lands in its
    aperture. Negative where the release comes after the fall. Also the high time itself."""
    clock_falls = measure._increasing("clk2 falling edges", clock_falls, 1)
    capture_edge = measure._number("capture edge", capture_edge)
    enabled_edge = measure._number("release edge", enabled_edge)
    if enabled_edge <= capture_edge:
        raise measure.MeasurementError("the release rose before the clk2 edge that captured it")
    falls = clock_falls[clock_falls > capture_edge]
    if falls.size == 0:
        raise measure.MeasurementError("clk2 never falls after the capture edge")
    fall = float(falls[0])
    if fall - capture_edge > CLK2_PERIOD:
        raise measure.MeasurementError("clk2 stays high %.0f ps, over its period" % ((fall - capture_edge) * 1e12))
    return fall - enabled_edge, fall - capture_edge


def first_error(fb_edges, reference_edges, release_edge):
    """First feedback edge after release less the delayed reference edge nearest it."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges > measure._number("release edge", release_edge)]
    if fb_edges.size == 0:
        raise measure.MeasurementError("no feedback edge after release")
    reference_edges = measure._increasing("delayed reference edges", reference_edges, 1)
    nearest = reference_edges[np.argmin(np.abs(reference_edges - fb_edges[0]))]
    error = fb_edges[0] - nearest
    if abs(error) > REFERENCE_PERIOD / 2:
        raise measure.MeasurementError("first feedback edge is %.0f ps from any reference edge"
                                       % (error * 1e12))
    return float(error)


def first_pulse(time, value, start, level=0.9):
    """Width of the first pulse that rises after start; it must also fall within the data."""
    start = measure._number("start", start)
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[rises > start]
    if rises.size == 0:
        raise measure.MeasurementError("no pulse after %.3g s" % start)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasurementError("the pulse at %.3g s never ends" % rises[0])
    return float(falls[0] - rises[0])


def judge(table):
    """Figures of one sweep point."""
    time = table["time"]
    release = one(rising(table, "xretime.sampled"), "sampled")
    enabled = one(rising(table, "xretime.enabled"), "enabled")
    instant = one(rising(table, "xpick.clock"), "sampling clock")
    opened = one(rising(table, "pfd_en"), "pfd_en")
    references = rising(table, "ref")
    if references.size == 0:
        raise measure.MeasurementError("no reference edge")

    edges = phase_edges(table)
    selects = {phase: table["v(xpick.select_%s)" % phase][-1] for phase in PHASES}
    picked = picked_phase(selects)
    # the selected phase is the one before the next rising phase, see phase_pick
    offset = pick_offset(edges, instant + 3 * CLK2_PERIOD / 4, picked)

    clock_edge, gap, on_first = capture(rising(table, "clk2"), release, enabled)
    before = edges[picked][edges[picked] < clock_edge]
    if before.size == 0:
        raise measure.MeasurementError("no %s edge before the capture edge" % picked)
    path = clock_edge - before[-1]

    falls = measure.crossings(time, table["v(clk2)"], 0.9, "fall")
    margin, high = release_margin(falls, clock_edge, enabled)
    error = first_error(rising(table, "fb"), rising(table, "ref_late"), enabled)
    up = first_pulse(time, table["v(up)"], opened)
    down = first_pulse(time, table["v(dn)"], opened)
    current = measure.time_mean(time, table["i(vmeter_pick)"], time[0], time[-1])
    return {"picked": picked, "offset": offset, "gap": gap, "first": on_first, "path": path,
            "margin": margin, "high": high, "error": error, "up": up, "down": down, "current": current,
            "sampled_after": instant - (release - ARMING), "reference": float(references[0])}


def reference_lag(results):
    """Lag of the reference buffer's first edge behind the source's delay, which must be the same
    at every point of a session."""
    lags = np.array([measure._number("reference edge", r.get("reference"))
                     - measure._number("reference delay", r.get("delay")) for r in results])
    if lags.size == 0:
        raise measure.MeasurementError("no sweep point to judge")
    # a source that the session failed to move leaves the first point's edge in every run
    if lags.max() - lags.min() > 1e-12:
        raise measure.MeasurementError("the reference edge lags its delay by %.1f to %.1f ps"
                                       % (lags.min() * 1e12, lags.max() * 1e12))
    return float(np.mean(lags))


def summary(results):
    """Sweep figures from the points' figures."""
    if not results:
        raise measure.MeasurementError("no sweep point to judge")
    errors = [r["error"] for r in results]
    paths = {}
    for r in results:
        paths.setdefault(r["picked"], []).append(r["path"])
    means = [float(np.mean(v)) for v in paths.values()]
    return {
        "e0_min_ps": min(errors) * 1e12,
        "e0_max_ps": max(errors) * 1e12,
        "wrong_picks": sum(1 for r in results if r["offset"] != 0),
        "far_picks": sum(1 for r in results if abs(r["offset"]) > 1),
        "gap_min_ps": min(r["gap"] for r in results) * 1e12,
        "gap_max_ps": max(r["gap"] for r in results) * 1e12,
        "late_captures": sum(1 for r in results if not r["first"]),
        "up_first_ps": max(r["up"] for r in results) * 1e12,
        "down_first_ps": max(r["down"] for r in results) * 1e12,
        "release_before_fall_min_ps": min(r["margin"] for r in results) * 1e12,
        "release_before_fall_max_ps": max(r["margin"] for r in results) * 1e12,
        "clk2_high_min_ps": min(r["high"] for r in results) * 1e12,
        "phases_used": len(paths),
        "path_spread_ps": (max(means) - min(means)) * 1e12,
    }


def sweep(corner, label, flipped, extra=(), steps=STEPS):
    delays, tank_delay = points(flipped, extra, steps)
    runs = [("%s_%02d" % (label, k), delay) for k, delay in enumerate(delays)]
    body = netlist(corner["vdd"], tank_delay, delays[0]) + "\n" + control(runs, corner["vdd"])
    folder = ngspice.workdir()
    text = ngspice.deck("pick bench, %s, %s" % (corner["corner"], label), body)
    ngspice.run(text, label, folder)
    results = []
    for (name, delay) in runs:
        result = judge(measure.read_table(folder / (name + ".dat")))
        result["delay"] = delay
        results.append(result)
        print("%s: reference +%.1f ps, picked %s (%+d), sampled %.1f ps after data's edge, gap %.1f ps%s, "
              "path %.1f ps, e0 %.1f ps, up %.1f ps, down %.1f ps"
              % (name, (delay - FIRST_EDGE) * 1e12, result["picked"], result["offset"],
                 result["sampled_after"] * 1e12, result["gap"] * 1e12,
                 "" if result["first"] else " (late capture)", result["path"] * 1e12,
                 result["error"] * 1e12, result["up"] * 1e12, result["down"] * 1e12),
              file=sys.stderr, flush=True)
    reference_lag(results)
    return results


def boundaries(results):
    """Pairs of neighbouring reference delays whose picks differ, in delay order."""
    ordered = sorted(results, key=lambda r: r["delay"])
    return [(before, after) for before, after in zip(ordered, ordered[1:])
            if before["picked"] != after["picked"]]


def bisect(corner, label, before, after):
    """Halve the step between two delays whose picks differ until a sampler sits in its aperture
    or the step is under 0.03 ps, one run at a time. Returns every run's figures."""
    low, high = before, after
    found = []
    for k in range(BISECTIONS):
        middle = 0.5 * (low["delay"] + high["delay"])
        result = sweep(corner, "%s_%02d" % (label, k), False, [middle], steps=0)[0]
        found.append(result)
        if result["picked"] == low["picked"]:
            low = result
        elif result["picked"] == high["picked"]:
            high = result
        else:
            break
    print("%s: picks %s and %s %.3f ps apart at +%.3f ps"
          % (label, low["picked"], high["picked"], (high["delay"] - low["delay"]) * 1e12,
             (low["delay"] - FIRST_EDGE) * 1e12), file=sys.stderr, flush=True)
    return found


def main(which):
    corner = ngspice.corner()
    results = sweep(corner, "plain", False)
    if which == "all":
        results += sweep(corner, "flipped", True)
        # one change of each sampler's bit, since neighbouring changes alternate between them
        changes = boundaries(results[:STEPS])
        if len(changes) < 2:
            raise measure.MeasurementError("the pick changes %d times over the sweep"
                                           % len(changes))
        for k, (before, after) in enumerate(changes[:2]):
            results += bisect(corner, "aperture%d" % k, before, after)
    figures = summary(results)
    for name, value in figures.items():
        print("%s = %s" % (name, ("%.1f" % value) if isinstance(value, float) else value))
    print("points = %d" % len(results))
    print("pick_ma = %.3f" % (np.mean([r["current"] for r in results]) * 1e3))
    print("cpu_s = %.0f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] != "all"):
        sys.exit("usage: python3 -m bench.pick [all]")
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "ci")
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("pick bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
