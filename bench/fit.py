"""Block measurements that the loop model is fitted to, at the bench's own corner."""

import math
import pathlib
import re

import numpy as np
from scipy import optimize

from . import measure, ngspice, osc_wake, tuning

PERIOD = 6.4e-9
STEP = 4e-12
# the lock run holds the tank still, so its step need only resolve the detector's edges: at 10 ps
# the reset moved 0.8 ps, the window not at all and the ripple 5% from a 4 ps run (model bench, tt)
LOCK_STEP = 10e-12
TARGET_HZ = 5.0e9
# a stop time on the 4 ps grid can end a run with 'timestep too small' at its last point
OFF_GRID = 1.5e-12
KVCO_SPAN = 0.1
# vctrl's hold in the filter fit, far above the filter's 370 kohm at 10 kHz, and how far the
# wells' leakage may pull vctrl from its level through it
HOLD_OHM = 10e6
HOLD_TOLERANCE = 10e-3

# settling and ripple cycles at lock, then the window scan
FIRST_EDGE = 5e-9
SETTLE_CYCLES = 4
RIPPLE_CYCLES = 6
WINDOW_STEPS = np.arange(20.0, 50.1, 2.5) * 1e-12
# a bisection of those 13 errors and the two beyond them takes at most four cycles a side
SCAN_CYCLES = 4

# held-error run: locked cycles, the error held ten cycles either way, then locked again; the
# first cycles are left out while the enable settles, and the dummy node's fit looks back two
# excesses and three steps of vctrl
HOLD_LOCKED = 5
HOLD_CYCLES = 10
HOLD_AFTER = 7
HOLD_ERROR = 20e-12
HOLD_SKIP = 2
HOLD_SAMPLE = 0.3e-9
HOLD_FEEDBACK = 2
HOLD_FEEDFORWARD = 3

# tracking integrator steps: preset, then vctrl 50 mV above and below vmid
TRACK_STEP = 0.05
TRACK_PRESET = 10e-6
TRACK_DWELL = 20e-6
TRACK_SETTLE = 2e-6

LATENCY_PHASES = 2
# the latency runs drive the /2 from sine sources, so the step limit sets their steps: at 7 ps
# against 4 ps the latency moved by under 0.3 ps and the first edges by under 0.2 ps at each
# corner (model bench, 2026-12-25), in about two thirds of the CPU
LATENCY_STEP = 7e-12
STANDBY_S = 100e-6
# a start-up frequency and a settled one differ by a few tenths of a percent
RUNNING_MATCH = 0.01

FIGURE = re.compile(r"^fit (\w+) =(.*)$", re.M)

LOADS = """
* varactor wells and their junction on vctrl, tank held at its running common mode
xtune tankp tankn vctrl vmid off off off off 0 vco_tune
xwells vctrl vmid 0 vco_wells
voff_bank off 0 0
vtank tank 0 1.1
rtankp tank tankp 1k
rtankn tank tankn 1k
* filter to varactor wells across the oscillator, 250 um
cwire_vctrl vctrl 0 35f
"""


def figures(text, names):
    """Values of 'fit NAME = VALUE' lines in ngspice's output; every name must be there once."""
    measure.whole(text, "ngspice output")
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise measure.MeasurementError("fit %s printed twice" % name)
        value = value.strip()
        try:
            found[name] = float(value)
        except ValueError:
            raise measure.MeasurementError("fit %s = %r is not a number" % (name, value)) from None
        if not math.isfinite(found[name]) or abs(found[name]) >= 1e98:
            raise measure.MeasurementError("fit %s = %r is a failed measurement" % (name, value))
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasurementError("no value printed for %s" % ", ".join(missing))
    return found


def read_columns(path):
    """Columns of a wrdata file with a header line, whatever its scale."""
    path = pathlib.Path(path)
    lines = [line.split() for line in measure.read_lines(path) if line.strip()]
    if len(lines) < 3:
        raise measure.MeasurementError("%s: %d lines, needs a header and two rows" % (path, len(lines)))
    names = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise measure.MeasurementError("%s: non-numeric field" % path) from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise measure.MeasurementError("%s: ragged or non-finite rows under %s" % (path, " ".join(names)))
    return {name: rows[:, k] for k, name in enumerate(names)}


def session(title, body, name, levels=(), pauses=0):
    corner = ngspice.corner()
    text = ngspice.deck("%s, %s" % (title, corner["corner"]), body, levels=levels)
    return ngspice.run(text, name, pauses=pauses)


def supplies():
    return "vdd vdd 0 {vdd}\nxbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias\n"


# oscillator

def vmid():
    body = supplies() + "\n".join([
        ".control", "set num_threads=1", "op", 'echo "fit vmid = $&v(vmid)"', ".endc"])
    return figures(session("bias operating point", body, "fit_vmid"), ["vmid"])["vmid"]


def bands(middle):
    """Frequency of every band at vmid, in Hz."""
    return 1e9 * tuning.sweep(range(16), [middle], "fit_bands")[:, 0]


def oscillator_gain(band, middle):
    ghz = tuning.sweep([band], [middle - KVCO_SPAN, middle + KVCO_SPAN], "fit_kvco")[0]
    return 1e9 * (ghz[1] - ghz[0]) / (2 * KVCO_SPAN)


def tracking_gain(band, middle):
    """Frequency change with vtrack in Hz/V at vctrl = vmid, vtrack driven either side of vmid."""
    corner = ngspice.corner()
    runs = [tuning.Run("fit_ktrack_%d" % side, band, middle, middle + sign * KVCO_SPAN, corner["temp"], corner["vdd"])
            for side, sign in enumerate((-1, 1))]
    ghz = tuning.simulate(runs, "fit_ktrack")
    return 1e9 * (ghz[1] - ghz[0]) / (2 * KVCO_SPAN)


def gains(band_hz, band, kvco):
    """Oscillator gain of every band, scaled from the measured band as f cubed.

    The varactor is the same in every band, and df/dC goes as f over C with C as 1/f^2.
    """
    band_hz = np.asarray(band_hz, dtype=float)
    return list(kvco * (band_hz / band_hz[band]) ** 3)


# pump and filter

def pump_currents(vctrl):
    """Up, down and idle currents into the filter node held at vctrl, replica loop settled."""
    body = supplies() + """
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vpark park 0 0
xcp up upb dn dnb out buf c1 park en nb_cp vdd 0 cp
vout out 0 %g
vc1 c1 0 %g
* dummy node capacitor of the filter side
cbuf buf 0 1p
.control
set num_threads=1
op
let idle = i(vout)
echo "fit idle = $&idle"
alter vup dc = {vdd}
alter vupb dc = 0
op
let up = i(vout)
echo "fit up = $&up"
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
let down = -i(vout)
echo "fit down = $&down"
.endc
""" % (vctrl, vctrl)
    found = figures(session("pump currents", body, "fit_pump_dc"), ["idle", "up", "down"])
    return found["up"], found["down"], found["idle"]


def filter_values(level=None):
    """R, C1 and C2 of the filter with its real loads, from its impedance at vctrl.

    vctrl is held at level (vmid when none is given) through HOLD_OHM, whose admittance is taken
    out before the fit. Left floating, the wells' leakage takes vctrl to 0.05 V at 125 C, where
    the hold switch and the wells are far from their values at the lock point.
    """
    if level is None:
        hold = "rhold vmid vctrl %g\n" % HOLD_OHM
    else:
        hold = "vhold_source hold_source 0 %g\nrhold hold_source vctrl %g\n" % (level, HOLD_OHM)
    body = supplies() + LOADS + hold + """
vlow low 0 0
xlf vctrl vctrl c1 buf low low low vmid 0 vdd lf
vbuf buf 0 0.85
iprobe 0 vctrl dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "fit held = $&v(vctrl)"
echo "fit wanted = $&v(%s)"
ac dec 10 10k 100meg
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata fit_filter.dat zr zi
.endc
""" % ("hold_source" if level is not None else "vmid")
    found = figures(session("filter impedance", body, "fit_filter", levels=("vco",)), ["held", "wanted"])
    if abs(found["held"] - found["wanted"]) > HOLD_TOLERANCE:
        raise measure.MeasurementError("the filter fit holds vctrl at %.4f V, not at %.4f V"
                                       % (found["held"], found["wanted"]))
    table = read_columns(ngspice.workdir() / "fit_filter.dat")
    return fit_filter(table["frequency"], table["zr"] + 1j * table["zi"], HOLD_OHM)


def fit_filter(frequency, impedance, hold_ohm=None):
    """R, C1 and C2 from impedance samples, through the admittance s C2 + s C1 / (1 + s R C1),
    less that of a resistor hold_ohm from vctrl to an ac ground."""
    frequency = measure._array("frequency", frequency, 8)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise measure.MeasurementError("impedance samples do not match the frequencies")
    if hold_ohm is not None and not measure._number("hold resistance", hold_ohm) > 0:
        raise measure.MeasurementError("the hold resistance must be positive, not %r" % hold_ohm)
    s = 2j * math.pi * frequency
    admittance = 1 / impedance - (0 if hold_ohm is None else 1 / hold_ohm)

    def residual(x):
        r, c1, c2 = np.exp(x)
        model = s * c2 + s * c1 / (1 + s * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    total = float(np.median((admittance / s).real[:3]))
    c2 = float((admittance / s).real[-1])
    if not total > c2 > 0:
        raise measure.MeasurementError("the impedance is not a second-order filter")
    start = np.log([15e3, total - c2, c2])
    result = optimize.least_squares(residual, start)
    worst = np.max(np.abs(residual(result.x)))
    if not result.success or worst > 0.05:
        raise measure.MeasurementError("the filter fit is off by %.1f%%" % (100 * worst))
    return tuple(float(value) for value in np.exp(result.x))


def pump_hold(level):
    """Charge per cycle of detector and pump with an error held for ten cycles either way, and
    the dummy node's motion against vctrl, from vctrl at level.

    Each cycle's charge fits a current times the error plus a capacitance times the dummy node's
    excess over its resting offset, and that excess fits a difference equation driven by vctrl's
    steps between reference edges (Parameters.dummy_feedforward).
    """
    corner = ngspice.corner()
    vdd = corner["vdd"]
    offsets = [0.0] * HOLD_LOCKED + [HOLD_ERROR] * HOLD_CYCLES + [-HOLD_ERROR] * HOLD_CYCLES + [0.0] * HOLD_AFTER
    reference = [FIRST_EDGE + k * PERIOD for k in range(len(offsets))]
    feedback = [edge + offset for edge, offset in zip(reference, offsets)]
    stop = reference[-1] + PERIOD / 2 + OFF_GRID

    def square(edges):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + 100e-12, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + 100e-12, 0.0)]
        return " ".join("%.9e %.4g" % point for point in points)

    body = supplies() + LOADS + """
vref ref_source 0 pwl(%s)
vfb fb_source 0 pwl(%s)
rref ref_source ref_pad 50
rfb fb_source fb_pad 50
xref_drive ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xfb_drive fb_pad 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vclear clear 0 {vdd}
vlow low 0 0
xpfd ref fb en up upb dn dnb vdd 0 pfd
xwindow up dn clear flag nb_win vdd 0 lock_window
xcp up upb dn dnb pump_out buf c1 low vdd nb_cp vdd 0 cp
* zero-volt source reads the pump charge
vcharge pump_out filter_in 0
xlf filter_in vctrl c1 buf low low low vmid 0 vdd lf
.ic v(vctrl)=%g v(c1)=%g v(xlf.zero)=%g
.options method=trap reltol=1e-4
.save v(vctrl) v(buf) i(vcharge)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran %g %.9e 0 %g
wrdata fit_hold.dat v(vctrl) v(buf) i(vcharge)
.endc
""" % (square(reference), square(feedback), level, level, level, STEP, stop, LOCK_STEP)
    session("pump with a held error", body, "fit_hold", levels=("vco",))
    table = measure.read_table(ngspice.workdir() / "fit_hold.dat")
    measure.check_start(table, {"v(vctrl)": level}, 5e-3)
    return analyse_hold(table, reference, offsets)


def analyse_hold(table, reference, offsets):
    """Pump current, dummy charge and the dummy node's coefficients from a held-error run.

    Each cycle runs from 1 ns before its reference edge to 1 ns before the next, and vctrl and
    the dummy node are read HOLD_SAMPLE before the edge, after the last cycle's pulses.
    """
    missing = [name for name in ("time", "v(vctrl)", "v(buf)", "i(vcharge)") if name not in table]
    if missing:
        raise measure.MeasurementError("held-error run lacks %s" % ", ".join(missing))
    time = table["time"]
    reference = np.asarray(reference, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if reference.size != offsets.size or reference.size < HOLD_SKIP + 8:
        raise measure.MeasurementError("%d reference edges for %d errors" % (reference.size, offsets.size))
    if time[0] > reference[0] - 1e-9 or time[-1] < reference[-1] - HOLD_SAMPLE:
        raise measure.MeasurementError("the run does not cover its %d cycles" % reference.size)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * np.diff(time) * (table["i(vcharge)"][1:] + table["i(vcharge)"][:-1]))))
    per_cycle = np.diff(np.interp(reference - 1e-9, time, charge))
    sample = reference - HOLD_SAMPLE
    vctrl = np.interp(sample, time, table["v(vctrl)"])
    excess = np.interp(sample, time, table["v(buf)"]) - vctrl
    excess -= np.mean(excess[HOLD_SKIP:HOLD_LOCKED])

    # charge per cycle: offset, current times error, capacitance times the excess
    used = slice(HOLD_SKIP, reference.size - 1)
    rows = np.column_stack([np.ones(per_cycle.size), offsets[:-1], excess[:-1]])[used]
    solution, *_ = np.linalg.lstsq(rows, per_cycle[used], rcond=None)
    _, current, capacitance = (float(value) for value in solution)
    charge_rms = float(np.sqrt(np.mean((rows @ solution - per_cycle[used]) ** 2)))

    # the excess against vctrl's steps
    steps = np.diff(vctrl)
    rows, wanted = [], []
    for n in range(HOLD_SKIP + max(HOLD_FEEDBACK, HOLD_FEEDFORWARD), reference.size):
        rows.append([excess[n - 1 - j] for j in range(HOLD_FEEDBACK)]
                    + [steps[n - 1 - j] for j in range(HOLD_FEEDFORWARD)])
        wanted.append(excess[n])
    rows, wanted = np.array(rows), np.array(wanted)
    coefficients, *_ = np.linalg.lstsq(rows, wanted, rcond=None)
    excess_rms = float(np.sqrt(np.mean((rows @ coefficients - wanted) ** 2)))
    feedback = [float(value) for value in coefficients[:HOLD_FEEDBACK]]
    if not current > 0:
        raise measure.MeasurementError("the held error draws %.1f uA of pump current" % (current * 1e6))
    if np.max(np.abs(np.roots([1.0] + [-a for a in feedback]))) >= 1:
        raise measure.MeasurementError("the dummy node's fit %s does not settle" % feedback)
    return {"current_a": current, "dummy_charge_f": capacitance, "dummy_feedback": feedback,
            "dummy_feedforward": [float(value) for value in coefficients[HOLD_FEEDBACK:]],
            "charge_rms_c": charge_rms, "excess_rms_v": excess_rms,
            "excess_peak_v": float(np.max(np.abs(excess)))}


def pfd_ripple_window():
    """Detector, pump and filter at lock with the wells as load: reset pulse, the reference
    component of vctrl, then the window on each side, bisected.

    The detector is held disabled through the operating point, as in the pump bench, and cal
    holds vctrl at vmid until just before the first edge. After the locked cycles each cycle
    holds one error, and the run pauses after its flag is read to place the next feedback edge:
    the middle of the errors still open on the side, the lagging side first.
    """
    corner = ngspice.corner()
    vdd = corner["vdd"]
    locked = SETTLE_CYCLES + RIPPLE_CYCLES
    scans = 2 * SCAN_CYCLES
    reference = [FIRST_EDGE + k * PERIOD for k in range(locked + scans)]
    stop = reference[-1] + PERIOD / 2 + OFF_GRID

    def corners(edges):
        points = []
        for edge in edges:
            points += [(edge, 0.0), (edge + 100e-12, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + 100e-12, 0.0)]
        return points

    def text(points):
        return " ".join("%.9e %.4g" % point for point in points)

    # clear stays high while locked, then pulses between scan cycles, after each pulse is judged
    clear = [(0.0, vdd), (reference[locked] - 2e-9, vdd), (reference[locked] - 1.9e-9, 0.0)]
    for k in range(locked + 1, len(reference)):
        clear += [(reference[k] - 2.5e-9, 0.0), (reference[k] - 2.4e-9, vdd),
                  (reference[k] - 1.6e-9, vdd), (reference[k] - 1.5e-9, 0.0)]
    # the locked cycles' feedback corners, to which each scan cycle's are added while paused
    held = text([(0.0, 0.0)] + corners(reference[:locked]))
    last = len(WINDOW_STEPS)
    control = """
let vdd = %(vdd)g
let half = vdd / 2
let period = %(period)g
let first = %(first).9e
let sample = %(sample)g
let least = %(floor)g
let slip = %(slip)g
let offsets = vector(%(scans)d)
let flags = vector(%(scans)d)
let low = -1
let high = %(last)d
let index = floor((low + high) / 2)
let side = 0
let cycle = 0
let done = 0
let failed = 0

* one pause a scan cycle, once its flag is read; a pause waits for the first step past its time,
* and each is set once the one before it is met and deleted
let pause = first + sample
stop when time > $&pause

let edge = first + least + index * slip
let fall = edge + 100e-12
let top = edge + period / 2
let bottom = top + 100e-12
set corners = ( %(held)s $&edge 0 $&fall $&vdd $&top $&vdd $&bottom 0 )
alter @vfb[pwl] = [ $corners ]
tran %(step)g %(stop).9e 0 %(lock_step)g

while done = 0
  let reference = first + cycle * period
  let ended = time[length(time) - 1] - reference - sample
  if ended < 0 | ended > 25e-12
    let failed = 1
    break
  end
  delete all
  let flagged = v(flag)[length(time) - 1] gt half
  let offsets[cycle] = (1 - 2 * side) * (least + index * slip)
  let flags[cycle] = flagged
  if flagged
    let high = index
  else
    let low = index
  end
  if high - low > 1
    let index = floor((low + high) / 2)
  else
    if side = 1
      let done = 1
    else
      let side = 1
      let low = -1
      let high = %(last)d
      let index = floor((low + high) / 2)
    end
  end
  if done = 0
    let cycle = cycle + 1
    if cycle = %(scans)d
      let failed = 1
      break
    end
    let edge = first + cycle * period + (1 - 2 * side) * (least + index * slip)
    let fall = edge + 100e-12
    let top = edge + period / 2
    let bottom = top + 100e-12
    set corners = ( $corners $&edge 0 $&fall $&vdd $&top $&vdd $&bottom 0 )
    alter @vfb[pwl] = [ $corners ]
    let pause = first + cycle * period + sample
    stop when time > $&pause
    resume
  end
end
wrdata fit_lock.dat v(ref) v(fb) v(vctrl) v(flag) v(xpfd.q_up) v(xpfd.q_dn)
if failed = 0
  let scanned = cycle + 1
  echo "fit scanned = $&scanned"
""" % {"vdd": vdd, "period": PERIOD, "first": reference[locked], "sample": PERIOD / 2 - 0.2e-9,
       "floor": WINDOW_STEPS[0], "slip": WINDOW_STEPS[1] - WINDOW_STEPS[0], "scans": scans,
       "last": last, "held": held, "step": STEP, "stop": stop, "lock_step": LOCK_STEP}
    for k in range(scans):
        control += ("  if %d < scanned\n    let offset = offsets[%d]\n    let flag = flags[%d]\n"
                    "    echo \"fit offset_%d = $&offset\"\n    echo \"fit flag_%d = $&flag\"\n  end\n"
                    % (k, k, k, k, k))
    control += "end\n"

    # The reset costs a parse of the deck, but the transient after it takes about a tenth less CPU
    # than on the circuit as first loaded, with the same output to the bit.
    body = supplies() + LOADS + """
vref ref_source 0 pwl(%s)
vfb fb_source 0 pwl(%s)
rref ref_source ref_pad 50
rfb fb_source fb_pad 50
xref_drive ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xfb_drive fb_pad 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
vcal cal 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vclear clear 0 pwl(%s)
vlow low 0 0
xpfd ref fb en up upb dn dnb vdd 0 pfd
xwindow up dn clear flag nb_win vdd 0 lock_window
xcp up upb dn dnb vctrl buf c1 low vdd nb_cp vdd 0 cp
xlf vctrl vctrl c1 buf low low cal vmid 0 vdd lf
.options method=trap
.save v(ref) v(fb) v(vctrl) v(flag) v(xpfd.q_up) v(xpfd.q_dn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
reset
%s.endc
""" % (text([(0.0, 0.0)] + corners(reference)), held, text(clear), control)
    # the run pauses once in each scan cycle, as many times as it prints scan cycles
    output = session("detector, pump and filter at lock", body, "fit_lock", levels=("vco",),
                     pauses=scan_count)
    table = measure.read_table(ngspice.workdir() / "fit_lock.dat")
    return analyse_lock(table, reference[:locked + 1], scanned_flags(output), locked, vdd)


def scan_count(output):
    """The count of scan cycles that the lock run printed."""
    count = figures(output, ["scanned"])["scanned"]
    if count != int(count) or not 1 <= count <= 2 * SCAN_CYCLES:
        raise measure.MeasurementError("%g scan cycles printed, not a whole number from 1 to %d"
                                       % (count, 2 * SCAN_CYCLES))
    return int(count)


def scanned_flags(output):
    """The window scan's (error, flag set) pairs, as the run printed them."""
    count = scan_count(output)
    names = ["%s_%d" % (kind, k) for k in range(int(count)) for kind in ("offset", "flag")]
    found = figures(output, names)
    pairs = []
    for k in range(int(count)):
        flag = found["flag_%d" % k]
        if flag not in (0.0, 1.0):
            raise measure.MeasurementError("flag %d reads %g, not 0 or 1" % (k, flag))
        pairs.append((found["offset_%d" % k], flag == 1.0))
    return pairs


def analyse_lock(table, reference, flags, locked, vdd):
    """Reset pulse and ripple from the locked cycles, and the window from the scan's (error, flag
    set) pairs."""
    from model import spur

    time = table["time"]
    half = vdd / 2
    up = measure.crossings(time, table["v(xpfd.q_up)"], half, "rise")
    up_end = measure.crossings(time, table["v(xpfd.q_up)"], half, "fall")
    start = reference[SETTLE_CYCLES]
    stop = reference[locked - 1] + PERIOD / 2
    widths = [end - begin for begin in up if start < begin < stop
              for end in up_end[up_end > begin][:1]]
    if len(widths) < RIPPLE_CYCLES - 1:
        raise measure.MeasurementError("%d detector pulses while locked, expected %d"
                                       % (len(widths), RIPPLE_CYCLES))
    reset = float(np.median(widths))

    window = ((time >= reference[SETTLE_CYCLES] - PERIOD / 2 - 2 * STEP)
              & (time <= reference[locked] - PERIOD / 2))
    amplitude = spur.amplitude(time[window], table["v(vctrl)"][window], 1 / PERIOD, RIPPLE_CYCLES)

    return reset, amplitude, window_width(flags)


def window_width(flags):
    """Narrower side's threshold between the widest clean and the narrowest flagged error."""
    sides = []
    for sign in (1, -1):
        side = sorted((abs(offset), set_) for offset, set_ in flags if offset * sign > 0)
        clean = [size for size, set_ in side if not set_]
        flagged = [size for size, set_ in side if set_]
        if not clean or not flagged:
            raise measure.MeasurementError("the window lies outside the scan on the %s side"
                                           % ("lagging" if sign > 0 else "leading"))
        if max(clean) > min(flagged):
            raise measure.MeasurementError("the flag is not monotonic in the error: %s" % side)
        sides.append(0.5 * (max(clean) + min(flagged)))
    return min(sides), sides


# divider and retime

def latency():
    """First feedback edge less the detector's reference edge after the release edge, less the
    wait for the picked clk2 edge that takes the release, plus the least such wait.

    The model adds its own wait for the next clk2 edge, so this stands for the first-edge error
    with the shortest wait. Two oscillator phases half a clk2 period apart are run and the
    earlier result kept. retime arms on the first reference edge and samples on the second,
    where phase_pick has already picked the phase.
    """
    body = supplies() + """
ven en 0 {vdd}
vtankp sourcep 0 sin(1.0 0.5 5e9 0 0 0)
vtankn sourcen 0 sin(1.0 0.5 5e9 0 0 180)
rtankp sourcep tankp 100
rtankn sourcen tankn 100
xhalf tankp tankn halfp halfn halfqp halfqn nb_cml en vdd 0 div2_cml
xpick halfp halfn halfqp halfqn ref release pickp pickn nb_cml en vdd 0 phase_pick
.ic v(xpick.isign)={vdd} v(xpick.isignb)=0 v(xpick.qsign)=0 v(xpick.qsignb)={vdd}
xconvert pickp pickn clk2 en vdd 0 cml2cmos
xdiv16 clk2 rst_n fb vdd 0 tspc_div16
xdiv4 fb rst_n tap_i tap_q vdd 0 tspc_div4
vref refsource 0 pulse(0 {vdd} 3.15n 100p 100p 3.1n 6.4n)
rref refsource refpad 50
xrefbuffer refpad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
vrelease releasesource 0 pwl(0 0 1.5n 0 1.6n {vdd})
xreleasebuffer releasesource 0 0 vdd vdd release sky130_fd_sc_hd__buf_1
xretime ref late clk2 release rst_n pfd_en vdd 0 retime
xreplica ref late vdd 0 ref_replica
* detector and logic loads
xdetectref late vdd pfd_en 0 0 vdd vdd upflag sky130_fd_sc_hd__dfrtp_1
xdetectfb fb vdd pfd_en 0 0 vdd vdd downflag sky130_fd_sc_hd__dfrtp_1
cwire_half_p halfp 0 5f
cwire_half_n halfn 0 5f
cwire_half_qp halfqp 0 5f
cwire_half_qn halfqn 0 5f
cwire_pick_p pickp 0 5f
cwire_pick_n pickn 0 5f
cwire_clk2 clk2 0 9f
cwire_fb fb 0 20f
cwire_ref ref 0 40f
cwire_late late 0 20f
cwire_rst rst_n 0 8f
cwire_tap_i tap_i 0 10f
cwire_tap_q tap_q 0 10f
.options method=trap
.save v(ref) v(late) v(fb) v(clk2) v(xretime.sampled)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
reset
"""
    # One reset rebuilds the circuit, as in the lock run, and each phase then alters the tank
    # sources in place rather than parse the deck again. Every tran solves its own operating point.
    for phase in range(LATENCY_PHASES):
        delay = phase * 200e-12
        body += ("alter @vtankp[sin] = [ 1.0 0.5 5e9 %g 0 0 ]\nalter @vtankn[sin] = [ 1.0 0.5 5e9 %g 0 180 ]\n"
                 "tran %g %.9e 0 %g\nwrdata fit_latency%d.dat v(ref) v(late) v(fb) v(clk2) v(xretime.sampled)\n"
                 "destroy all\n" % (delay, delay, LATENCY_STEP, 17.8e-9 + OFF_GRID, LATENCY_STEP, phase))
    body += ".endc\n"
    session("divider and retime latency", body, "fit_latency")
    found = []
    for phase in range(LATENCY_PHASES):
        table = measure.read_table(ngspice.workdir() / ("fit_latency%d.dat" % phase))
        found.append(first_edge(table))
    return min(value for value, _ in found), [error for _, error in found]


def first_edge(table, vdd=1.8):
    """Latency with the shortest synchroniser wait, and the first-edge error of this run."""
    missing = [name for name in ("time", "v(ref)", "v(late)", "v(fb)", "v(xretime.sampled)", "v(clk2)")
               if name not in table]
    if missing:
        raise measure.MeasurementError("latency run lacks %s" % ", ".join(missing))
    time = table["time"]
    half = vdd / 2
    ref = measure.crossings(time, table["v(ref)"], half, "rise")
    late = measure.crossings(time, table["v(late)"], half, "rise")
    fb = measure.crossings(time, table["v(fb)"], half, "rise")
    sampled = measure.crossings(time, table["v(xretime.sampled)"], half, "rise")
    clock = measure.crossings(time, table["v(clk2)"], half, "rise")
    if ref.size < 3 or fb.size < 1 or sampled.size < 1:
        raise measure.MeasurementError("no feedback edge after release (%d reference, %d feedback, %d sampled)"
                                       % (ref.size, fb.size, sampled.size))
    taken = clock[clock > sampled[0]]
    if taken.size < 1 or not ref[1] < sampled[0] < ref[2]:
        raise measure.MeasurementError("release was not taken on the second reference edge")
    # the detector compares fb with the replica's copy of the third reference edge
    delays = [late[late > edge][:1] - edge for edge in ref[:3]]
    if any(delay.size < 1 or delay[0] > PERIOD / 2 for delay in delays):
        raise measure.MeasurementError("the replica does not follow each reference edge within half a period")
    compared = ref[2] + delays[2][0]
    error = float(fb[0] - compared)
    wait = float(taken[0] - ref[1])
    least = float(sampled[0] - ref[1])
    return error - wait + least, error


# standby and wake

def standby(level):
    """C1 droop rate and park offset over 100 us of standby, with the buffer and the wells."""
    body = supplies() + LOADS + """
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vhold hold 0 pwl(0 0 1.998u 0 1.999u {vdd})
vpark park 0 pwl(0 0 2u 0 2.001u {vdd})
vcal cal 0 0
xcp up upb dn dnb vctrl buf c1 park en nb_cp vdd 0 cp
xlf vctrl vctrl c1 buf hold park cal vmid 0 vdd lf
.ic v(vctrl)=%g v(c1)=%g v(xlf.zero)=%g
.save v(c1) v(vctrl)
.control
set num_threads=1
tran 1n %.9e 0 20n
let held = 1e99
let first = 1e99
let final = 1e99
let driven = 1e99
meas tran first find v(c1) at=1n
meas tran held find v(c1) at=1.99u
meas tran final find v(c1) at=%.9e
meas tran driven find v(vctrl) at=%.9e
echo "fit first = $&first"
echo "fit held = $&held"
echo "fit final = $&final"
echo "fit driven = $&driven"
.endc
""" % (level, level, level, 2e-6 + STANDBY_S + 20e-9, 2e-6 + STANDBY_S - 10e-9, 2e-6 + STANDBY_S - 10e-9)
    found = figures(session("standby", body, "fit_standby", levels=("vco",)),
                    ["first", "held", "final", "driven"])
    # an initial condition can be lost without a message, so the start is checked
    if abs(found["first"] - level) > 5e-3:
        raise measure.MeasurementError("C1 started at %.4f V, not at its initial %.4f V" % (found["first"], level))
    droop = (found["held"] - found["final"]) / (STANDBY_S - 10e-9)
    return droop, found["driven"] - found["final"]


def wake_error(band, vctrl, running_hz=None, release_periods=16):
    """Oscillator frequency error in ppm at divider release after a wake, and the time constant
    of its decay over the next 48 ns (zero where it does not shrink).

    The run is the oscillator wake bench's own: from the settled standby state, against the
    settled running frequency at the end of the same run. A given running_hz must agree with
    that frequency within RUNNING_MATCH, as a check on the band and vctrl.
    """
    time, swing, _ = osc_wake.simulate(band, vctrl, "fit_wake")
    found = osc_wake.errors(time, swing, release_periods=release_periods)
    if running_hz is not None:
        running = 1e9 * found["running_ghz"]
        if abs(running / running_hz - 1) > RUNNING_MATCH:
            raise measure.MeasurementError("the woken oscillator settles at %.4f GHz, not near the %.4f GHz given"
                                           % (running / 1e9, running_hz / 1e9))
    return found["error_release_ppm"], 1e-9 * found["settle_ns"]


settling = osc_wake.settling


# tracking integrator

def track_rate():
    """Rate of the tracking integrator in 1/s, dvtrack/dt over vctrl less vmid, with the tracking
    wells as its load: vtrack is preset to vmid, then vctrl steps 50 mV above and below vmid."""
    up = TRACK_PRESET
    down = TRACK_PRESET + TRACK_DWELL
    stop = TRACK_PRESET + 2 * TRACK_DWELL
    marks = {"up_start": up + TRACK_SETTLE, "up_end": down - 0.1e-6,
             "down_start": down + TRACK_SETTLE, "down_end": stop - 0.1e-6}
    body = supplies() + """
vhold hold_drive 0 pwl(0 {vdd} %(up)g {vdd} %(edge)g 0)
vpreset preset_drive 0 pwl(0 {vdd} %(up)g {vdd} %(edge)g 0)
rhold hold_drive hold 200
rpreset preset_drive preset 200
vstep vctrl vmid pwl(0 0 %(up)g 0 %(edge)g %(step)g %(down)g %(step)g %(fall)g -%(step)g)
xtrack vctrl vmid vtrack hold preset vdd nb_cml vdd 0 track
* tracking wells and their junction on vtrack, tank held at its running common mode
xtune tankp tankn vctrl vtrack off off off off 0 vco_tune
xwells vctrl vtrack 0 vco_wells
voff_bank off 0 0
vtank tank 0 1.1
rtankp tank tankp 1k
rtankn tank tankn 1k
cwire_vtrack vtrack 0 35f
.options method=trap
.save v(vtrack)
.control
set num_threads=1
tran 10n %(stop)g 0 50n
""" % {"up": up, "edge": up + 0.1e-6, "down": down, "fall": down + 0.1e-6, "step": TRACK_STEP, "stop": stop}
    for name, time in marks.items():
        body += "let %s = 1e99\nmeas tran %s find v(vtrack) at=%g\necho \"fit %s = $&%s\"\n" % (name, name, time, name, name)
    body += ".endc\n"
    found = figures(session("tracking integrator rate", body, "fit_track"), list(marks))
    rise = (found["up_end"] - found["up_start"]) / (marks["up_end"] - marks["up_start"])
    fall = (found["down_end"] - found["down_start"]) / (marks["down_end"] - marks["down_start"])
    return integrator_rate(rise, fall, TRACK_STEP)[0]


def integrator_rate(rise, fall, step):
    """Rate in 1/s and input offset in V of an integrator, from the slopes of its output (V/s)
    with its input step above and below its reference."""
    rise = measure._number("rising slope", rise)
    fall = measure._number("falling slope", fall)
    step = measure._number("step", step)
    if step <= 0:
        raise measure.MeasurementError("the step must be positive: %g V" % step)
    if not rise > fall:
        raise measure.MeasurementError("vtrack moves %.4g V/s with vctrl above vmid and %.4g V/s below: "
                                       "not an integrator of vctrl less vmid" % (rise, fall))
    rate = (rise - fall) / (2 * step)
    offset = -(rise + fall) / (2 * rate)
    return rate, offset
