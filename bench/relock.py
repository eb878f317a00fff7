"""The relock bench: what the wake case needs, measured at 125 C, then the model from the wake write."""

import dataclasses
import sys

from model import relock
from model.parameters import ParameterError

from . import fit, loop_model, measure, ngspice, pick

# the budget for the whole frequency error at release after wake
BUDGET_PPM = 200.0
# the specification's stretch relock time
FAST_US = 0.5
# least and greatest static error of the pump bench's 20 mismatch samples at each corner (pump
# bench, release check of 2026-12-23 on 69e647f)
STATIC_RANGE_PS = {"tt": (-9.90, 9.22), "ss_hot": (-11.17, 13.61), "ff_cold": (-9.16, 4.66)}
# largest step on C2 against C1 as hold closes at the end of a wake, the park buffer's offset with
# the pump's enable and the switches' charge, over the standby bench's 20 mismatch samples at 125 C
# (signoff sim standby, 2026-12-24, schematic, the step held at 0.25 ns around the edge); the
# cases turn it either way
PARK_STEP_MV = {"tt": 11.55, "ss_hot": 9.70, "ff_cold": 13.13}

# vtrack held at either end of its working range, with vctrl pushing the integrator through the hold
TRACK_LEVELS = (0.5, 1.2)
HOLD_START = 1e-6
TRACK_PUSH = 0.3
# vtrack is read 10 ns before the hold and 0.5 us after the wake, once the wells and the held
# capacitor have shared their charge
BEFORE = 10e-9
AFTER = 0.5e-6


def track_droop():
    """vtrack's droop rate in V/s over 100 us of hold, from tracking before the hold to tracking
    after the wake, with the tracking wells on the hold buffer; the larger of TRACK_LEVELS."""
    wake = HOLD_START + relock.STANDBY_S
    times = {"push": HOLD_START + 1e-6, "settle": wake - 1e-6}
    body = fit.supplies() + """
vhold hold_drive 0 pwl(0 0 %(start)g 0 %(start_edge)g {vdd} %(wake)g {vdd} %(wake_edge)g 0)
rhold hold_drive hold 200
* the oscillator stops as the hold starts and restarts 100 ns before it ends, as at a wake
venable enable_drive 0 pwl(0 {vdd} %(start)g {vdd} %(start_edge)g 0 %(enable)g 0 %(enable_edge)g {vdd})
renable enable_drive enable 200
vpreset preset 0 0
vstep vctrl vmid pwl(0 0 %(push)g 0 %(push_edge)g %(level)g %(settle)g %(level)g %(settle_edge)g 0)
xtrack vctrl vmid vtrack hold preset enable nb_cml vdd 0 track
* tracking wells and their junction on vtrack, tank held at its running common mode
xtune tankp tankn vctrl vtrack off off off off 0 vco_tune
xwells vctrl vtrack 0 vco_wells
voff_bank off 0 0
vtank tank 0 1.1
rtankp tank tankp 1k
rtankn tank tankn 1k
cwire_vtrack vtrack 0 35f
.param level=0.5
.ic v(vtrack)={level} v(xtrack.held)={level}
.options method=trap
.save v(vtrack) v(xtrack.held)
.control
set num_threads=1
""" % {"start": HOLD_START, "start_edge": HOLD_START + 0.1e-6, "wake": wake, "wake_edge": wake + 0.1e-6,
       "push": times["push"], "push_edge": times["push"] + 0.1e-6, "settle": times["settle"],
       "settle_edge": times["settle"] + 0.1e-6, "level": TRACK_PUSH,
       "enable": wake - 0.1e-6, "enable_edge": wake}
    marks = {"first": ("xtrack.held", 0.0), "before": ("vtrack", HOLD_START - BEFORE),
             "after": ("vtrack", wake + 0.1e-6 + AFTER)}
    for k, level in enumerate(TRACK_LEVELS):
        body += "alterparam level = %g\nreset\ntran 100n %g 0 500n\n" % (level, wake + 0.1e-6 + AFTER + 0.4e-6)
        for name, (node, time) in marks.items():
            body += ("let %s = 1e99\nmeas tran %s find v(%s) at=%g\necho \"fit %s_%d = $&%s\"\n"
                     % (name, name, node, time, name, k, name))
    body += ".endc\n"
    names = ["%s_%d" % (name, k) for k in range(len(TRACK_LEVELS)) for name in marks]
    found = fit.figures(fit.session("tracking hold and wake", body, "relock_track"), names)
    return droop_rate(found, TRACK_LEVELS, relock.STANDBY_S)


def droop_rate(found, levels, hold_s):
    """Signed droop rate in V/s (positive for a falling vtrack) of the level that moved most,
    from 'first', 'before' and 'after' figures suffixed with each level's index."""
    if not hold_s > 0:
        raise measure.MeasurementError("the hold must last a positive time, not %r" % (hold_s,))
    if not levels:
        raise measure.MeasurementError("no hold levels")
    rates = []
    for k, level in enumerate(levels):
        try:
            first, before, after = (found["%s_%d" % (name, k)] for name in ("first", "before", "after"))
        except KeyError as error:
            raise measure.MeasurementError("no %s figure for the hold at %g V" % (error, level)) from None
        # an initial condition can be lost without a message, so the start is checked
        if abs(first - level) > 5e-3:
            raise measure.MeasurementError("the held node started at %.4f V, not at its initial %g V" % (first, level))
        rates.append((before - after) / hold_s)
    return max(rates, key=abs)


def static_range(corner):
    """The pump bench's static error range at a sign-off corner, in seconds."""
    if corner not in STATIC_RANGE_PS:
        raise measure.MeasurementError("no static error range of the pump bench at corner %r" % (corner,))
    low, high = STATIC_RANGE_PS[corner]
    return low * 1e-12, high * 1e-12


def park_step(corner):
    """The standby bench's largest park step at a sign-off corner, in volts."""
    if corner not in PARK_STEP_MV:
        raise measure.MeasurementError("no park step of the standby bench at corner %r" % (corner,))
    return PARK_STEP_MV[corner] * 1e-3


def main():
    corner = ngspice.corner()
    parameters, extra = loop_model.measured(corner, with_wake=True, with_latency=False)
    nominal_park = parameters.park_offset_v
    parameters = dataclasses.replace(parameters, park_offset_v=park_step(corner["corner"]))
    parameters.to_json(ngspice.workdir() / "parameters.json", loop_model.describe(corner, "relock"))
    band = extra["band"]
    track = track_droop()
    terms = relock.wake_terms(parameters, band, track)
    standby_us = relock.STANDBY_S * 1e6
    print("c1_droop_mv = %.4f" % (parameters.droop_v_per_s * relock.STANDBY_S * 1e3))
    print("vtrack_droop_mv = %.4f" % (track * relock.STANDBY_S * 1e3))
    print("osc_wake_ppm = %.2f" % terms["oscillator"])
    print("c1_droop_ppm = %.2f" % terms["c1"])
    print("c1_droop_abs_ppm = %.2f" % abs(terms["c1"]))
    print("park_offset_nominal_mv = %.3f" % (nominal_park * 1e3))
    print("park_step_mv = %.2f" % (parameters.park_offset_v * 1e3))
    print("park_step_ppm = %.2f" % terms["park"])
    print("vtrack_droop_ppm = %.2f" % terms["vtrack"])
    print("vtrack_droop_abs_ppm = %.2f" % abs(terms["vtrack"]))
    print("release_error_ppm = %.2f" % terms["total"])
    print("frequency error at release after %.0f us of standby: oscillator %+.2f, C1 %+.2f, park step's "
          "lasting share %+.2f, vtrack %+.2f, sizes added %.2f ppm"
          % (standby_us, terms["oscillator"], terms["c1"], terms["park"], terms["vtrack"], terms["total"]),
          file=sys.stderr)

    # first-edge errors of the release on the picked phase, with the reference swept over one
    # clk2 period at this corner and temperature
    sweep = pick.sweep(corner, "pick", False)
    picked = pick.summary(sweep)
    firsts = [point["error"] for point in sweep]
    print("first_error_min_ps = %.1f" % picked["e0_min_ps"])
    print("first_error_max_ps = %.1f" % picked["e0_max_ps"])
    print("far_picks = %d" % picked["far_picks"])

    # the measured error at release, then the oscillator's share raised until the whole error
    # meets its budget, which the row judges
    statics = static_range(corner["corner"])
    measured = relock.cases(parameters, firsts, band=band, statics_s=statics, track_droop_v_per_s=track)
    droops = terms["total"] - abs(terms["oscillator"])
    budget = dataclasses.replace(parameters, wake_error_ppm=max(BUDGET_PPM - droops, 0.0), wake_settle_s=0.0)
    results = relock.cases(budget, firsts, band=band, statics_s=statics, track_droop_v_per_s=track)
    measured_worst, measured_failures = relock.judge(measured)
    worst, failures = relock.judge(results)
    for (static, ppm, first), result in results:
        print("case static %+.0f ps, %+.0f ppm, first edge %+.1f ps: model's first error %s ps, rises %s, falls %s"
              % (static * 1e12, ppm, first * 1e12,
                 "%.1f" % (result.first_error_s * 1e12) if result.first_error_s is not None else "none",
                 ["%.3f" % (t * 1e6) for t in result.rises], ["%.3f" % (t * 1e6) for t in result.falls]),
              file=sys.stderr)

    print("cases = %d" % len(results))
    print("failed_cases = %d" % len(failures))
    print("static_error_min_ps = %.2f" % (statics[0] * 1e12))
    print("static_error_max_ps = %.2f" % (statics[1] * 1e12))
    if measured_worst is not None:
        print("time_measured_us = %.4f" % (measured_worst * 1e6))
    print("failed_cases_measured = %d" % len(measured_failures))
    loop_model.print_parameters(parameters, extra)
    print("cpu_s = %.0f" % ngspice.cpu_seconds())
    for case in failures:
        print("relock: flag fell after rising or never stayed up: static %+.0f ps, %+.0f ppm, first edge %+.1f ps"
              % (case[0] * 1e12, case[1], case[2] * 1e12), file=sys.stderr)
    # a case that never keeps its flag up leaves no relock time to give
    if any(result.time_s is None for _, result in results):
        sys.exit(1)
    print("time_us = %.4f" % (worst * 1e6))
    print("fast_margin_us = %.4f" % (FAST_US - worst * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, ParameterError, OSError) as error:
        print("relock bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
