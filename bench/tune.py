"""The drawn bank and varactors alone: quality factor at 5.0 GHz over every band code and well bias.

The tank nodes sit at 1.1 V, the running common mode of the oscillator, with a differential AC
drive of 1 V. Q is the ratio of susceptance to conductance of the differential admittance.
"""

import itertools
import re
import sys

import numpy as np

from . import measure, ngspice

FREQUENCY = 5.0e9
COMMON_MODE = 1.1
CODES = tuple(range(16))
WELLS = (0.40, 1.30)

RESULT = re.compile(r"tune_run\s+(\d+)\s+(\S+)\s+(\S+)\s*")


def runs():
    """Every (code, vctrl, vtrack) that the figure covers."""
    return [(code, vctrl, vtrack) for code in CODES for vctrl, vtrack in itertools.product(WELLS, WELLS)]


def body(vdd, cases, dut):
    """A deck body: the device under test, its drive, and one AC point for each case.

    dut holds the lines that connect the block between tankp and tankn, with vctrl, vtrack,
    b0 to b3 driven and vss at ground.
    """
    lines = list(dut) + [
        "",
        "* tank drive, 1 V across the pair",
        "vp tankp 0 dc %g ac 0.5" % COMMON_MODE,
        "vn tankn 0 dc %g ac 0.5 180" % COMMON_MODE,
        "vvctrl vctrl 0 %g" % WELLS[0],
        "vvtrack vtrack 0 %g" % WELLS[0],
    ]
    lines += ["vb%d b%d 0 0" % (bit, bit) for bit in range(4)]
    lines += [".control", "set num_threads=1"]
    for number, (code, vctrl, vtrack) in enumerate(cases):
        lines += ["alter vb%d dc = %g" % (bit, vdd * ((code >> bit) & 1)) for bit in range(4)]
        lines += [
            "alter vvctrl dc = %g" % vctrl,
            "alter vvtrack dc = %g" % vtrack,
            "ac lin 1 %g %g" % (FREQUENCY, FREQUENCY),
            # ngspice's source current flows into its plus node, so the block draws -i
            "let current = (i(vn) - i(vp)) / 2",
            "let drive = v(tankp) - v(tankn)",
            "let admittance = current / drive",
            "let conductance = real(admittance)",
            "let susceptance = imag(admittance)",
            "echo tune_run %d $&conductance $&susceptance" % number,
            "destroy all",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def parse(text, count):
    """Conductance and susceptance of each of count runs, in run order, from ngspice's output."""
    measure.whole(text, "tune output")
    found = {}
    for line in text.splitlines():
        if not line.startswith("tune_run"):
            continue
        match = RESULT.fullmatch(line)
        if not match:
            raise measure.MeasurementError("not a run number, a conductance and a susceptance: %r" % line)
        number = int(match.group(1))
        if number in found:
            raise measure.MeasurementError("run %d printed twice" % number)
        found[number] = (measure._number("conductance of run %d" % number, match.group(2)),
                         measure._number("susceptance of run %d" % number, match.group(3)))
    missing = sorted(set(range(count)) - set(found))
    if missing:
        raise measure.MeasurementError("no result for %d of %d runs (first: run %d)"
                                       % (len(missing), count, missing[0]))
    extra = sorted(set(found) - set(range(count)))
    if extra:
        raise measure.MeasurementError("results for runs that were not asked for: %s" % extra)
    values = np.array([found[number] for number in range(count)])
    return values[:, 0], values[:, 1]


def quality(conductance, susceptance):
    """Q = B/G of a lossy capacitive admittance. A load that is not capacitive and lossy has none."""
    conductance = measure._array("conductance", conductance)
    susceptance = measure._array("susceptance", susceptance)
    if conductance.size != susceptance.size:
        raise measure.MeasurementError("%d conductances for %d susceptances"
                                       % (conductance.size, susceptance.size))
    if np.any(conductance <= 0):
        raise measure.MeasurementError("conductance not positive (least %g S)" % conductance.min())
    if np.any(susceptance <= 0):
        raise measure.MeasurementError("susceptance not capacitive (least %g S)" % susceptance.min())
    return susceptance / conductance


def worst(cases, q):
    """The lowest Q and the case that gives it."""
    q = measure._array("q", q)
    if len(cases) != q.size:
        raise measure.MeasurementError("%d cases for %d values of q" % (len(cases), q.size))
    index = int(np.argmin(q))
    return q[index], cases[index]


def main():
    corner = ngspice.corner()
    cases = runs()
    dut = ["xdut tankp tankn vctrl vtrack b0 b1 b2 b3 0 vco_tune"]
    text = ngspice.deck("drawn bank and varactors, Q at 5 GHz, %s" % corner["corner"],
                        body(corner["vdd"], cases, dut))
    output = ngspice.run(text, "tune")
    q = quality(*parse(output, len(cases)))

    for code in CODES:
        print("q_code%d = %.4g" % (code, min(value for value, case in zip(q, cases) if case[0] == code)))
    lowest, (code, vctrl, vtrack) = worst(cases, q)
    print("q_min_code = %d" % code)
    print("q_min_vctrl = %.2f" % vctrl)
    print("q_min_vtrack = %.2f" % vtrack)
    print("q_min = %.4g" % lowest)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("tune: %s" % error, file=sys.stderr)
        sys.exit(1)
