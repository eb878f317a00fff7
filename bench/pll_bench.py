"""Stimulus and deck of the whole loop on transistors, shared by the loop and wake benches."""

import pathlib
import sys

import numpy as np

from . import measure, ngspice

PERIOD = 6.4e-9
STEP = 4e-12
EDGE = 100e-12
VMID = 0.85
TARGET_HZ = 5.0e9
SETTLE_STOP = 620.0015e-9
SETTLE_WINDOW = 100e-9


PROBES = ("v(ref)", "v(xpll.ref_late)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.c1)", "v(xpll.vtrack)", "i(vdd)")
START_NODES = ("v(xpll.vctrl)", "v(xpll.c1)")
TRACK_NODE = "v(xpll.vtrack)"
# vmid is 17/36 of the supply
VMID_SHARE = 17 / 36
IC_TOLERANCE = 0.005
# At the default tolerance the solver's charge error walks the held vtrack, on 60 pF with no dc
# path, by about 0.7 mV per 100 ns at ss_hot, which the loop follows through vctrl; the loop's own
# runs and the preset run that they are judged against therefore run at a tighter tolerance.
LOOP_RELTOL = 1e-4
# At that tolerance the truncation test rejects about one step in ten at the 4 ps cap, and the
# shorter steps after each move the tank's phase by about 3 ps in 20 ns; a looser truncation
# factor keeps every step on the cap and takes an eighth off the iterations
LOOP_TRTOL = 20


def reference_pwl(vdd, stop, start=2e-9, extend_at=None, extend=0.0, shifts=()):
    """Reference square wave with 100 ps edges; the first period to end after extend_at is longer
    by extend, and likewise for each (time, extend) pair in shifts."""
    shifts = list(shifts) + ([(extend_at, extend)] if extend_at is not None else [])
    points = [(0.0, 0.0)]
    edge = start
    while edge < stop:
        high = edge + PERIOD / 2
        points += [(edge, 0.0), (edge + EDGE, vdd), (high, vdd), (high + EDGE, 0.0)]
        edge += PERIOD
        edge += sum(length for at, length in shifts if edge - PERIOD < at <= edge)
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


def preset(name, vdd, until=SETTLE_STOP, settle=True, window=SETTLE_WINDOW, every_band=True):
    """Band code and vctrl that put this corner's oscillator at 5.0 GHz at the end of a run.

    The tuning sweep picks the band and a first vctrl. Unless settle is false, one run of the
    oscillator with its loads and the real filter then moves vctrl by the local slope of the band
    to where the tank sits at 5.0 GHz over the window before until, where the loop is judged.
    Without every_band the band is found from four probes and the codes between the two that
    straddle 5.0 GHz, the same band in fewer runs.
    """
    from . import tuning

    if every_band:
        # every band, since the loop bench's model comparison reads this sweep for its band table
        codes = list(range(16))
        at_vmid = tuning.sweep(codes, [VMID], name + "_bands")[:, 0]
        code = int(np.argmin(np.abs(at_vmid - TARGET_HZ / 1e9)))
    else:
        code, _ = tuning.nearest_band(VMID, name + "_bands")
    grid = np.linspace(0.40, 1.30, 10)
    curve = tuning.sweep([code], grid, name + "_curve")[0]
    first = lock_point(grid, curve, TARGET_HZ / 1e9)
    if not settle:
        return code, first

    ghz = settled_ghz(vdd, code, first, until, name + "_settle", window)
    vctrl = first - (ghz - TARGET_HZ / 1e9) / local_slope(grid, curve, first)
    if not 0.40 <= vctrl <= 1.30:
        raise measure.MeasurementError("preset vctrl %.4f V lies outside the tuning window" % vctrl)
    print("preset: band %d, tuning bench %.4f V, %.5f GHz there from %.0f to %.0f ns, preset %.4f V"
          % (code, first, ghz, (until - window) * 1e9, until * 1e9, vctrl), file=sys.stderr)
    return code, vctrl


def local_slope(grid, curve, vctrl):
    """Slope in GHz/V of the tuning curve over the grid interval that holds vctrl."""
    grid = measure._increasing("vctrl grid", grid)
    curve = measure._array("tuning curve", curve, 2)
    if curve.size != grid.size or not grid[0] <= vctrl <= grid[-1]:
        raise measure.MeasurementError("%.4f V is outside the tuning grid" % vctrl)
    k = min(int(np.searchsorted(grid, vctrl, side="right")) - 1, grid.size - 2)
    slope = (curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k])
    if slope <= 0:
        raise measure.MeasurementError("the band falls at %.4f V (%.3f GHz/V)" % (vctrl, slope))
    return float(slope)


def settled_ghz(vdd, code, vctrl, stop, name, window=SETTLE_WINDOW):
    """Tank frequency over the window that ends a run with C1 held at vctrl and vtrack held at vmid.

    vctrl reaches the varactor wells through the filter, as in the loop, because the filter node
    also carries the tank's second harmonic, which a source on the wells would short. The tank
    still drifts for a few hundred ns after start, so the run is as long as the loop's.
    """
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "xvco vdd 0 tankp tankn vctrl vtrack band0 band1 band2 band3 nb_vco vco_en vco",
        "xout tankp tankn clk_outp clk_outn nb_out vco_en vdd 0 outbuf",
        "xdiv2 tankp tankn div2p div2n div2qp div2qn nb_cml vco_en vdd 0 div2_cml",
        "xpick div2p div2n div2qp div2qn off off pickp pickn nb_cml vco_en vdd 0 phase_pick",
        "xconvert pickp pickn clk2 vco_en vdd 0 cml2cmos",
        "xlf vctrl vctrl c1 c1 off off off vmid 0 vdd lf",
        "vc1 c1 0 %.4f" % vctrl,
        "voff off 0 0",
        "* loads and wire as in the loop",
        "cload_p clk_outp 0 120f",
        "cload_n clk_outn 0 120f",
        "cwire_tankp tankp 0 18f",
        "cwire_tankn tankn 0 18f",
        "cwire_div2p div2p 0 6f",
        "cwire_div2n div2n 0 6f",
        "cwire_div2qp div2qp 0 6f",
        "cwire_div2qn div2qn 0 6f",
        "cwire_pickp pickp 0 6f",
        "cwire_pickn pickn 0 6f",
        "cclk2 clk2 0 30f",
        "cwire_vctrl vctrl 0 35f",
        "cwire_vtrack vtrack 0 35f",
        "vvco_en vco_en_drive 0 {vdd}",
        "rvco_en vco_en_drive vco_en 200",
        "* tracking integrator held at vmid as in the loop, since its capacitor shorts the tank's",
        "* second harmonic on the tracking wells, which moves the tank by a few hundred ppm",
        "xtrack vctrl vmid vtrack track_hold off vco_en nb_cml vdd 0 track",
        "vtrack_hold track_hold_drive 0 {vdd}",
        "rtrack_hold track_hold_drive track_hold 200",
        ".ic v(vtrack)=%.4f v(xtrack.held)=%.4f" % (track_start(vdd), track_start(vdd)),
        pick_start("xpick", vdd),
    ]
    for k in range(4):
        lines.append("vband%d band%d_drive 0 %g" % (k, k, vdd * bits[k]))
        lines.append("rband%d band%d_drive band%d 200" % (k, k, k))
    lines += [
        "ikick 0 tankp pwl(0 0 0.5n 0 0.505n 2m 0.52n 2m 0.525n 0)",
    ]
    lines += transient(stop, "%s.dat" % name, ("v(tankp)", "v(tankn)", "v(vctrl)", "v(vtrack)"),
                       reltol=LOOP_RELTOL)
    text = ngspice.deck("oscillator settling at vctrl %.4f" % vctrl, "\n".join(lines),
                        levels=("vco",))
    folder = ngspice.workdir() / name
    ngspice.run(text, name, folder)
    table = measure.read_table(folder / (name + ".dat"))
    measure.check_start(table, {"v(vtrack)": track_start(vdd)}, IC_TOLERANCE)
    time = table["time"]
    swing = table["v(tankp)"] - table["v(tankn)"]
    start = time[-1] - window
    return measure.frequency(time, swing, 0.0, start=start) / 1e9


def lock_point(grid, curve, target):
    """vctrl where the band first rises through target, by linear interpolation."""
    grid = np.asarray(grid, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if grid.shape != curve.shape or grid.size < 2 or not np.all(np.isfinite(curve)):
        raise measure.MeasurementError("tuning curve and vctrl grid do not match: %s, %s" % (grid, curve))
    rising = [k for k in range(grid.size - 1) if curve[k] <= target < curve[k + 1]]
    if not rising:
        raise measure.MeasurementError("the band does not rise through %.3f GHz: %s" % (target, curve))
    k = rising[0]
    return float(grid[k] + (target - curve[k]) / (curve[k + 1] - curve[k]) * (grid[k + 1] - grid[k]))


def body(vdd, stop, code, vctrl, ref, release, wake=None, kick_at=0.5e-9,
         probes=PROBES, data="loop.dat", clear=(), reltol=None):
    """The transistor loop between a 50 ohm reference and the serializer load.

    With wake set, the run starts in standby (hold and park on, oscillator, dividers and pump off)
    and wakes at that time as rtl/pll_seq.sv does: the oscillator, dividers and pump are enabled
    with hold and park still high, and hold, park and track_hold fall at the release. The
    oscillator starts from a 40 fC charge kick into tankp at kick_at,
    standing in for the noise that starts it in silicon. An .ic across the tank is avoided because
    it drives tens of milliamps through the coil at the operating point.
    """
    bits = [(code >> k) & 1 for k in range(4)]
    hold = park = [(0.0, 0)]
    enable = [(0.0, 1)]
    # the tracking integrator is far too slow to act within a run that starts in lock, so it stays
    # held there
    track_hold = [(0.0, 1)]
    if wake is not None:
        hold = park = track_hold = [(0.0, 1), (release, 0)]
        enable = [(0.0, 0), (wake, 1)]
    lines = [
        "vdd vdd 0 {vdd}",
        "vref ref_source 0 pwl(%s)" % ref,
        "rref ref_source ref 50",
        "xpll vdd 0 ref clk_outp clk_outn band0 band1 band2 band3 vco_en cp_en hold park cal "
        "track_hold release clear lock_flag tap_i tap_q clk_ref4 pll",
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
    pulses = [(0.0, 0)]
    for start, width in clear:
        pulses += [(start, 1), (start + width, 0)]
    controls.update(vco_en=enable, cp_en=enable, hold=hold, park=park, cal=[(0.0, 0)],
                    track_hold=track_hold, release=[(0.0, 0), (release, 1)], clear=pulses)
    for net, changes in controls.items():
        lines.append("v%s %s_drive 0 pwl(%s)" % (net, net, logic_pwl(vdd, changes, stop)))
        lines.append("r%s %s_drive %s 200" % (net, net, net))
    # in standby the held node sits behind the open capacitor switch, so it takes vtrack's start too
    start = (".ic v(xpll.vctrl)=%.4f v(xpll.c1)=%.4f v(xpll.vtrack)=%.4f v(xpll.xtrack.held)=%.4f"
             % (vctrl, vctrl, track_start(vdd), track_start(vdd)))
    lines.append("ikick 0 xpll.tankp pwl(0 0 %.9e 0 %.9e 2m %.9e 2m %.9e 0)"
                 % (kick_at, kick_at + 5e-12, kick_at + 20e-12, kick_at + 25e-12))
    lines.append(start)
    lines.append(pick_start("xpll.xpick", vdd))
    lines += transient(stop, data, probes, reltol)
    return "\n".join(lines)


def pick_start(instance, vdd):
    """phase_pick's latches on one phase, as a previous pick leaves them. Left to the operating
    point they sit balanced, every select line half on, and the converter takes nanoseconds to
    recover once the first pick resolves them."""
    return ".ic v(%s.isign)=%s v(%s.isignb)=0 v(%s.qsign)=0 v(%s.qsignb)=%s" % (
        instance, vdd, instance, instance, instance, vdd)


def track_start(vdd):
    """vtrack at the start of every whole-loop run: vmid, where the band search leaves it."""
    return round(VMID_SHARE * vdd, 4)


def transient(stop, data, probes, reltol=None, maxstep=STEP):
    """The transient at the loop's method, writing probes to data, at ngspice's default
    tolerance unless reltol is given."""
    return [
        "* without a larger gmin the ff_cold operating point fails, and the transient op that ngspice",
        "* falls back on drops the .ic; the KLU solver takes a fifth off each step",
        ".options method=trap gmin=1e-10 klu" + (" reltol=%g" % reltol if reltol else "")
        + (" trtol=%g" % LOOP_TRTOL if reltol == LOOP_RELTOL else ""),
        ".tran %g %g 0 %g" % (STEP, stop, maxstep),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata %s %s" % (data, " ".join(probes)),
        "rusage totcputime",
        ".endc",
    ]


def simulate(text, name, folder, vctrl, vdd):
    """Run a deck that starts vctrl, C1 and vtrack from an .ic, and return its table once all held."""
    ngspice.run(text, name, folder)
    table = measure.read_table(pathlib.Path(folder) / (name + ".dat"))
    wanted = {node: vctrl for node in START_NODES}
    wanted[TRACK_NODE] = track_start(vdd)
    measure.check_start(table, wanted, IC_TOLERANCE)
    return table


def edges(table):
    """Rising edges of the detector's two inputs: the reference behind its replica, and fb."""
    time = table["time"]
    ref = measure.crossings(time, table["v(xpll.ref_late)"], 0.9, "rise")
    fb = measure.crossings(time, table["v(xpll.fb)"], 0.9, "rise")
    return ref, fb


def reference_delay(table):
    """Median delay from the reference pin to the detector's reference input, in seconds."""
    time = table["time"]
    pin = measure.crossings(time, table["v(ref)"], 0.9, "rise")
    late = measure.crossings(time, table["v(xpll.ref_late)"], 0.9, "rise")
    return measure.input_delay(pin, late, PERIOD)
