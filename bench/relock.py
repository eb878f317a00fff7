"""The relock bench: what the wake case needs, measured at 125 C, then the model from the wake write."""

import dataclasses
import sys

from model import relock
from model.parameters import ParameterError

from . import loop_model, measure, ngspice

PHASES = 16
# the oscillator's budget for its frequency error at release after wake
BUDGET_PPM = 200.0


def main():
    corner = ngspice.corner()
    parameters, extra = loop_model.measured(corner, with_wake=True)
    parameters.to_json(ngspice.workdir() / "parameters.json", loop_model.describe(corner, "relock"))

    results = relock.cases(parameters, band=extra["band"], phases=PHASES)
    worst, failures = relock.judge(results)
    for (static, ppm, phase), result in results:
        print("case static %+.0f ps, %+.0f ppm, phase %.3f: first edge %s ps, rises %s, falls %s"
              % (static * 1e12, ppm, phase,
                 "%.1f" % (result.first_error_s * 1e12) if result.first_error_s is not None else "none",
                 ["%.3f" % (t * 1e6) for t in result.rises], ["%.3f" % (t * 1e6) for t in result.falls]),
              file=sys.stderr)
    firsts = [result.first_error_s for _, result in results if result.first_error_s is not None]

    # the same cases with the oscillator inside its wake budget, to separate its share
    budget = dataclasses.replace(parameters, wake_error_ppm=BUDGET_PPM, wake_settle_s=0.0)
    budget_worst, budget_failures = relock.judge(relock.cases(budget, band=extra["band"], phases=PHASES))
    for case in budget_failures:
        print("at %.0f ppm the flag fell after rising or never stayed up: static %+.0f ps, %+.0f ppm, phase %.3f"
              % (BUDGET_PPM, case[0] * 1e12, case[1], case[2]), file=sys.stderr)

    print("cases = %d" % len(results))
    print("failed_cases = %d" % len(failures))
    print("static_error_ps = %.1f" % (relock.STATIC_ERROR_S * 1e12))
    print("first_error_min_ps = %.1f" % (min(firsts) * 1e12))
    print("first_error_max_ps = %.1f" % (max(firsts) * 1e12))
    if budget_worst is not None:
        print("time_at_budget_us = %.4f" % (budget_worst * 1e6))
    print("failed_cases_at_budget = %d" % len(budget_failures))
    loop_model.print_parameters(parameters, extra)
    print("cpu_s = %.0f" % ngspice.cpu_seconds())
    if failures or worst is None:
        for case in failures:
            print("relock: flag fell after rising or never stayed up: static %+.0f ps, %+.0f ppm, phase %.3f"
                  % (case[0] * 1e12, case[1], case[2]), file=sys.stderr)
        if worst is not None:
            print("time_us = %.4f" % (worst * 1e6))
        sys.exit(1)
    print("time_us = %.4f" % (worst * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, ParameterError, OSError) as error:
        print("relock bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
