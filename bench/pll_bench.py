"""Stimulus and deck of the whole loop on transistors, shared by the loop and wake benches."""

import concurrent.futures
import sys

import numpy as np

from . import measure, ngspice

PERIOD = 6.4e-9
STEP = 4e-12
EDGE = 100e-12
VMID = 0.85
TARGET_HZ = 5.0e9
OPEN_LOOP_SPAN = 0.05
OPEN_LOOP_STOP = 50.0015e-9
OPEN_LOOP_WINDOW = 20e-9


PROBES = ("v(ref)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.c1)", "i(vdd)")


def reference_pwl(vdd, stop, start=2e-9, extend_at=None, extend=0.0):
    """Reference square wave with 100 ps edges; one period after extend_at is longer by extend."""
    points = [(0.0, 0.0)]
    edge = start
    while edge < stop:
        high = edge + PERIOD / 2
        points += [(edge, 0.0), (edge + EDGE, vdd), (high, vdd), (high + EDGE, 0.0)]
        edge += PERIOD
        if extend_at is not None and edge - PERIOD < extend_at <= edge:
            edge += extend
    return pwl_text(points)


def pwl_text(points):
    """PWL pairs at femtosecond resolution, eight to a continuation line."""
    pairs = ["%.9e %.4g" % point for point in points]
    return "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def logic_pwl(vdd, changes, stop):
    """A logic level with 100 ps edges: changes is a list of (time, level)."""
    points = []
    level = changes[0][1]
    points.append((0.0, level * vdd))
    for time, new in changes[1:]:
        if time + EDGE >= stop:
            break
        points += [(time, level * vdd), (time + EDGE, new * vdd)]
        level = new
    points.append((stop, level * vdd))
    return pwl_text(points)


def preset(name, vdd):
    """Band code and vctrl that put this corner's oscillator at 5.0 GHz, from its own runs.

    The tuning sweep picks the band and a first vctrl. Two short open-loop runs of the whole loop
    netlist then refine vctrl, because a preset from the tuning bench's short transients lay up to
    77 mV from the loop's own lock point and left a slow tail in the phase error.
    """
    from . import tuning

    codes = list(range(16))
    at_vmid = tuning.sweep(codes, [VMID], name + "_bands")[:, 0]
    code = int(np.argmin(np.abs(at_vmid - TARGET_HZ / 1e9)))
    grid = np.linspace(0.40, 1.30, 10)
    curve = tuning.sweep([code], grid, name + "_curve")[0]
    first = lock_point(grid, curve, TARGET_HZ / 1e9)

    starts = [min(max(first + delta, 0.40), 1.30) for delta in (-OPEN_LOOP_SPAN, OPEN_LOOP_SPAN)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda item: open_loop_ghz(vdd, code, item[1], "%s_open%d" % (name, item[0])),
                              enumerate(starts)))
    held, ghz = zip(*found)
    vctrl = lock_point(held, ghz, TARGET_HZ / 1e9, extrapolate=True)
    print("preset: band %d, tuning bench %.4f V, open loop %.4f V, %.4f and %.4f GHz at %.4f and %.4f V"
          % (code, first, vctrl, ghz[0], ghz[1], held[0], held[1]), file=sys.stderr)
    return code, vctrl


def open_loop_ghz(vdd, code, vctrl, name):
    """Mean vctrl and tank frequency of the whole loop netlist with the divider held.

    vctrl starts on C1 and C2 but moves with the idle pump's leakage, so its mean over the window
    is returned beside the frequency.
    """
    stop = OPEN_LOOP_STOP
    text = ngspice.deck("open loop at vctrl %.3f" % vctrl,
                        body(vdd, stop, code, vctrl, reference_pwl(vdd, stop), 2 * stop,
                             probes=("v(xpll.tankp)", "v(xpll.vctrl)"), data=name + ".dat"),
                        levels=("vco", "pll"))
    folder = ngspice.workdir() / name
    ngspice.run(text, name, folder)
    table = measure.read_table(folder / (name + ".dat"))
    time, tank = table["time"], table["v(xpll.tankp)"]
    start = OPEN_LOOP_STOP - OPEN_LOOP_WINDOW
    window = time >= start
    held = float(np.mean(table["v(xpll.vctrl)"][window]))
    return held, measure.frequency(time, tank, float(np.mean(tank[window])), start=start) / 1e9


def lock_point(grid, curve, target, extrapolate=False):
    """vctrl where the band first rises through target, by linear interpolation.

    With extrapolate, two rising points may also be extended past either end.
    """
    grid = np.asarray(grid, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if grid.shape != curve.shape or grid.size < 2 or not np.all(np.isfinite(curve)):
        raise measure.MeasurementError("tuning curve and vctrl grid do not match: %s, %s" % (grid, curve))
    rising = [k for k in range(grid.size - 1) if curve[k] <= target < curve[k + 1]]
    if not rising and extrapolate and grid.size == 2 and curve[1] > curve[0]:
        rising = [0]
    if not rising:
        raise measure.MeasurementError("the band does not rise through %.3f GHz: %s" % (target, curve))
    k = rising[0]
    return float(grid[k] + (target - curve[k]) / (curve[k + 1] - curve[k]) * (grid[k + 1] - grid[k]))


def body(vdd, stop, code, vctrl, ref, release, wake=None, kick_at=0.5e-9,
         probes=PROBES, data="loop.dat"):
    """The transistor loop between a 50 ohm reference and the serializer load.

    With wake set, the run starts in standby (hold and park on, oscillator, dividers and pump off)
    and wakes at that time. The oscillator starts from a 40 fC charge kick into tankp at kick_at,
    standing in for the noise that starts it in silicon. An .ic across the tank is avoided because
    it drives tens of milliamps through the coil at the operating point.
    """
    bits = [(code >> k) & 1 for k in range(4)]
    hold = park = [(0.0, 0)]
    enable = [(0.0, 1)]
    if wake is not None:
        hold = park = [(0.0, 1), (wake, 0)]
        enable = [(0.0, 0), (wake, 1)]
    lines = [
        "vdd vdd 0 {vdd}",
        "vref ref_source 0 pwl(%s)" % ref,
        "rref ref_source ref 50",
        "xpll vdd 0 ref clk_outp clk_outn band0 band1 band2 band3 vco_en cp_en hold park cal "
        "release clear lock_flag tap_i tap_q clk_ref4 pll",
        "* serializer load and wire",
        "cload_p clk_outp 0 120f",
        "cload_n clk_outn 0 120f",
        "* logic inputs",
        "ctap_i tap_i 0 10f",
        "ctap_q tap_q 0 10f",
        "cref4 clk_ref4 0 10f",
        "cflag lock_flag 0 5f",
    ]
    controls = {"band%d" % k: [(0.0, bits[k])] for k in range(4)}
    controls.update(vco_en=enable, cp_en=enable, hold=hold, park=park, cal=[(0.0, 0)],
                    release=[(0.0, 0), (release, 1)], clear=[(0.0, 0)])
    for net, changes in controls.items():
        lines.append("v%s %s_drive 0 pwl(%s)" % (net, net, logic_pwl(vdd, changes, stop)))
        lines.append("r%s %s_drive %s 200" % (net, net, net))
    start = ".ic v(xpll.vctrl)=%.4f v(xpll.c1)=%.4f" % (vctrl, vctrl)
    lines.append("ikick 0 xpll.tankp pwl(0 0 %.9e 0 %.9e 2m %.9e 2m %.9e 0)"
                 % (kick_at, kick_at + 5e-12, kick_at + 20e-12, kick_at + 25e-12))
    lines += [
        start,
        ".options method=trap",
        ".tran %g %g 0 %g" % (STEP, stop, STEP),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata %s %s" % (data, " ".join(probes)),
        "rusage totcputime",
        ".endc",
    ]
    return "\n".join(lines)


def edges(table):
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], 0.9, "rise")
    fb = measure.crossings(time, table["v(xpll.fb)"], 0.9, "rise")
    return ref, fb
