"""The tuning bench: every band of the oscillator over the vctrl window with its real loads, and
the drift between the extremes of temperature and supply, by source, against the tracking set."""

import csv
import os
import pathlib
import resource
import sys
from typing import NamedTuple, Optional

import numpy as np

from model import ramp as temperature_ramp
from model.parameters import Parameters, ParameterError

from . import measure, ngspice, plots

VCTRL = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
VMID = 0.85
CODES = tuple(range(16))
TARGET_GHZ = 5.0
STEP = 4e-12
STOP = 4.4e-9
SETTLE = 2.0e-9
LEAST_SWING = 0.3

# a band is chosen at one extreme of temperature and supply, then the part drifts to the other
DRIFT = ((125.0, 1.89), (-40.0, 1.71))
VTRACK = VCTRL
# the pick runs these codes first, then only the codes between the two that straddle the target
PROBES = (0, 5, 10, 15)
WINDOW = (0.40, 1.30)
# printed when a band has no rising stretch to reach the target by, below any extrapolated margin
UNREACHABLE_MV = -10000.0
GAIN_STEP = 0.15

# the ramp's phase error is set by the pump, the filter and the two gains; the detector's reset,
# the window and the latency only shape the first edges, so they take design values here
RAMP_DESIGN = {"reset_s": 200e-12, "window_s": 40e-12, "latency_s": 0.0,
               "droop_v_per_s": 0.0, "park_offset_v": 0.0}

# driven runs of the tank's pieces, each behind its own sensing source
PIECES = ("core", "varactors", "bank", "loads", "coil")
DRIVEN_STEP = 2e-12
DRIVEN_STOP = 2.4e-9
DRIVEN_SETTLE = 1.2e-9
CONTROLS = ("vctrl", "vtrack")


class Run(NamedTuple):
    label: str
    code: int
    vctrl: float
    vtrack: Optional[float]
    temperature: float
    supply: float
    common: bool = False


def body(vdd, runs):
    """One session: the oscillator and its loads, then a transient for each run.

    Runs with no vtrack leave it on the bias block's vmid, as at the top level; runs with vtrack
    drive it from a source of their own, as the tracking integrator's capacitor will hold it. One
    session takes one kind.
    """
    floating = {run.vtrack is None for run in runs}
    if len(floating) != 1:
        raise measure.MeasurementError("runs on vmid and runs with their own vtrack in one session")
    preset = floating.pop()
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "xvco vdd 0 tankp tankn vctrl vtrack b0 b1 b2 b3 nb_vco en vco",
        "",
        "* loads",
        "xdivider tankp tankn div2p div2n div2qp div2qn nb_cml en vdd 0 div2_cml",
        "xoutput tankp tankn clk_outp clk_outn nb_out en vdd 0 outbuf",
        "* converter input and wire behind the divider",
        "cdiv2p div2p 0 6f",
        "cdiv2n div2n 0 6f",
        "cdiv2qp div2qp 0 6f",
        "cdiv2qn div2qn 0 6f",
        "* serializer load and wire",
        "cloadp clk_outp 0 120f",
        "cloadn clk_outn 0 120f",
        "* tank wire to the divider and output buffer",
        "cwirep tankp 0 18f",
        "cwiren tankn 0 18f",
        "",
    ] + controls(preset) + [
        "",
        "* start-up kick of about 60 fC",
        "* a differential .ic would set an amp of dc current in the coil, so the tank is kicked instead",
        "ikick 0 tankp pulse(0 2m 20p 10p 10p 20p 1)",
        "* the KLU solver gives the same waveform at a tenth less time. The direct operating point never",
        "* converges, and noopiter skips it for gmin stepping, which starts afresh to the same solution.",
        ".options method=trap klu noopiter",
        ".save v(tankp) v(tankn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for run in runs:
        lines += conditions(run.code, run.vctrl, run.temperature, run.supply)
        lines += track_offset(run.vtrack)
        lines += [
            "tran %g %g 0 %g" % (STEP, STOP, STEP),
            "let swing = v(tankp) - v(tankn)",
            "wrdata %s.dat swing" % run.label,
        ]
        if run.common:
            lines += ["let common = (v(tankp) + v(tankn)) / 2",
                      "wrdata %s_common.dat common" % run.label]
        lines.append("destroy all")
    lines += ["rusage totcputime", ".endc"]
    return "\n".join(lines)


def controls(preset=False):
    lines = [
        "* controls",
        "ven en_drive 0 {vdd}",
        "ren en_drive en 200",
        "vvctrl vctrl 0 %g" % VMID,
    ]
    if preset:
        # the band search's state: the tracking integrator held and preset to vmid on its capacitor
        lines += ["xtrack vctrl vmid vtrack en en en nb_cml vdd 0 track",
                  "cwire_vtrack vtrack 0 35f"]
    else:
        lines.append("vvtrack vtrack 0 %g" % VMID)
    for bit in range(4):
        lines.append("vb%d b%d_drive 0 0" % (bit, bit))
        lines.append("rb%d b%d_drive b%d 200" % (bit, bit, bit))
    return lines


def conditions(code, vctrl, temperature, supply):
    lines = ["option temp = %g" % temperature,
             "alter vdd dc = %g" % supply,
             "alter ven dc = %g" % supply]
    for bit in range(4):
        lines.append("alter vb%d dc = %g" % (bit, supply * ((code >> bit) & 1)))
    lines.append("alter vvctrl dc = %g" % vctrl)
    return lines


def track_offset(vtrack):
    return [] if vtrack is None else ["alter vvtrack dc = %g" % vtrack]


def steady(path):
    """Time and differential swing of one run, failing unless it oscillates."""
    table = measure.read_table(path)
    time, swing = table["time"], table["swing"]
    window = time >= SETTLE
    if np.ptp(swing[window]) < 2 * LEAST_SWING:
        raise measure.MeasurementError("%s: no steady oscillation (%.3f V peak to peak)"
                                       % (path, np.ptp(swing[window])))
    return time, swing


def frequency_ghz(path):
    time, swing = steady(path)
    return measure.frequency(time, swing, 0.0, start=SETTLE) / 1e9


def tank_state(path, common_path):
    """Frequency in GHz, differential amplitude and common mode in V of one oscillating run."""
    time, swing = steady(path)
    hertz = measure.frequency(time, swing, 0.0, start=SETTLE)
    amplitude = abs(phasor(time, swing, hertz, SETTLE))
    table = measure.read_table(common_path)
    stop = SETTLE + np.floor((table["time"][-1] - SETTLE) * hertz) / hertz
    common = measure.time_mean(table["time"], table["common"], SETTLE, stop)
    return hertz / 1e9, amplitude, common


def phasor(time, value, hertz, start):
    """Complex amplitude a + jb of value = a sin(wt) + b cos(wt) + ..., over the whole cycles
    after start."""
    time, value = measure._waveform(time, value)
    hertz = measure._number("frequency", hertz)
    if hertz <= 0:
        raise measure.MeasurementError("frequency must be positive, not %g" % hertz)
    cycles = np.floor((time[-1] - start) * hertz)
    if cycles < 2:
        raise measure.MeasurementError("%d whole cycles after %g s, needs 2" % (max(cycles, 0), start))
    stop = start + cycles / hertz
    grid = np.linspace(start, stop, int(cycles) * 200 + 1)
    wave = np.interp(grid, time, value)
    phase = 2 * np.pi * hertz * grid
    sine = 2 * np.trapezoid(wave * np.sin(phase), grid) / (stop - start)
    cosine = 2 * np.trapezoid(wave * np.cos(phase), grid) / (stop - start)
    return complex(sine, cosine)


def simulate(runs, name):
    """Frequency in GHz of each run, from one ngspice session."""
    corner = ngspice.corner()
    text = ngspice.deck("oscillator tuning, %s" % corner["corner"], body(corner["vdd"], runs),
                        levels=("vco",))
    ngspice.run(text, name)
    return np.array([frequency_ghz(ngspice.workdir() / (run.label + ".dat")) for run in runs])


def sweep(codes, vctrl_values, name):
    """Frequency in GHz of each band code (rows) at each vctrl (columns), from one ngspice session."""
    corner = ngspice.corner()
    runs = [Run("%s_%d_%d" % (name, code, column), code, vctrl, None, corner["temp"], corner["vdd"])
            for code in codes for column, vctrl in enumerate(vctrl_values)]
    return simulate(runs, name).reshape(len(codes), len(vctrl_values))


def crossing(vctrl, ghz, target=TARGET_GHZ):
    """The vctrl at which one band's curve reaches target, or None if it never can.

    Between grid points the curve is interpolated, on a rising stretch only, because the loop
    can't hold a falling one. Beyond the grid the answer is extrapolated with the mean slope
    over the whole grid, so it lies outside the window by about the distance still missing.
    The end slope would overstate that distance where a curve flattens at its end.
    """
    vctrl = measure._increasing("vctrl", vctrl)
    ghz = measure._array("frequency", ghz, 2)
    if ghz.size != vctrl.size:
        raise measure.MeasurementError("%d frequencies for %d vctrl values" % (ghz.size, vctrl.size))

    for k in range(vctrl.size - 1):
        low, high = ghz[k], ghz[k + 1]
        if low <= target <= high and high > low:
            return vctrl[k] + (target - low) * (vctrl[k + 1] - vctrl[k]) / (high - low)

    slope = (ghz[-1] - ghz[0]) / (vctrl[-1] - vctrl[0])
    if slope <= 0:
        return None
    if target < ghz.min():
        return vctrl[0] - (ghz[0] - target) / slope
    if target > ghz.max():
        return vctrl[-1] + (target - ghz[-1]) / slope
    return None


def window_margin_mv(vctrl):
    """Distance of vctrl inside the window, negative outside; UNREACHABLE_MV if there is none."""
    if vctrl is None:
        return UNREACHABLE_MV
    return 1e3 * min(vctrl - WINDOW[0], WINDOW[1] - vctrl)


def _falling(codes, ghz):
    codes = measure._increasing("code", codes)
    ghz = measure._array("frequency", ghz, 2)
    if ghz.size != codes.size:
        raise measure.MeasurementError("%d frequencies for %d codes" % (ghz.size, codes.size))
    if np.any(np.diff(ghz) >= 0):
        raise measure.MeasurementError("bands at vmid do not fall with the code")
    return codes, ghz


def between(codes, ghz, target=TARGET_GHZ):
    """Codes not yet run that lie between the two probed codes straddling target.

    Bands fall with the code, so the band nearest target is one of those codes or a probe.
    """
    codes, ghz = _falling(codes, ghz)
    for k in range(codes.size - 1):
        if ghz[k] >= target >= ghz[k + 1]:
            return list(range(int(codes[k]) + 1, int(codes[k + 1])))
    return []


def nearest(codes, ghz, target=TARGET_GHZ):
    """The code whose band at vmid is nearest target."""
    codes, ghz = _falling(codes, ghz)
    return int(codes[np.argmin(np.abs(ghz - target))])


def nearest_band(vctrl, name):
    """The band nearest the target at vctrl and its frequency in GHz, from the probes and then
    the codes between the two probes that straddle the target, in at most two sessions."""
    measured = dict(zip(PROBES, sweep(PROBES, [vctrl], name + "_probe")[:, 0]))
    fill = between(PROBES, [measured[code] for code in PROBES])
    if fill:
        measured.update(zip(fill, sweep(fill, [vctrl], name + "_fill")[:, 0]))
    codes = sorted(measured)
    code = nearest(codes, [measured[code] for code in codes])
    return code, float(measured[code])


def gain(grid, ghz, at=VMID):
    """Slope in MHz/V of a curve at one grid point, from its two neighbours."""
    grid = measure._increasing("control", grid, 3)
    ghz = measure._array("frequency", ghz, 3)
    if ghz.size != grid.size:
        raise measure.MeasurementError("%d frequencies for %d control values" % (ghz.size, grid.size))
    middle = int(np.argmin(np.abs(grid - at)))
    if not 0 < middle < grid.size - 1 or abs(grid[middle] - at) > 1e-9:
        raise measure.MeasurementError("%g V is not an inner point of the grid" % at)
    return 1e3 * (ghz[middle + 1] - ghz[middle - 1]) / (grid[middle + 1] - grid[middle - 1])


def held_kelvin(temperatures, lowest, highest, target=TARGET_GHZ):
    """Largest temperature change from the first extreme over which target stays reachable.

    lowest and highest are the band's frequencies with vctrl and vtrack both at the bottom and
    both at the top of their windows, at each of the two extremes. Between the extremes both
    edges are taken as straight lines in temperature (the supply moves with it as in the drift
    pair), and the change held is the distance to the first point where target leaves the span
    between them. A band that holds target over the whole pair gives the whole distance.
    """
    temperatures = measure._array("temperature", temperatures, 2)
    lowest = measure._array("lowest", lowest, 2)
    highest = measure._array("highest", highest, 2)
    if not temperatures.size == lowest.size == highest.size == 2:
        raise measure.MeasurementError("held_kelvin takes the two extremes alone")
    if temperatures[0] == temperatures[1]:
        raise measure.MeasurementError("the two extremes are at the same temperature")
    if np.any(highest <= lowest):
        raise measure.MeasurementError("a band's top is not above its bottom")
    span = abs(temperatures[1] - temperatures[0])
    if not lowest[0] <= target <= highest[0]:
        return 0.0
    held = 1.0
    for edge in (lowest, highest):
        if (edge[0] - target) * (edge[1] - target) < 0:
            held = min(held, (target - edge[0]) / (edge[1] - edge[0]))
    return float(held * span)


def ramp_inputs(levels):
    """What a model temperature ramp needs for each chosen band, at both extremes in DRIFT order.

    levels maps each pick ('hot_pick', 'cold_pick') to its band and, per extreme, the frequency
    at vctrl = vtrack = vmid and the two gains there.
    """
    found = {}
    for pick, level in levels.items():
        found[pick] = {
            "band": level["band"],
            "temperature_c": tuple(temperature for temperature, _ in DRIFT),
            "supply_v": tuple(supply for _, supply in DRIFT),
            "f_vmid_ghz": tuple(level["f_vmid_ghz"]),
            "kvco_mhz_per_v": tuple(level["kvco_mhz_per_v"]),
            "ktrack_mhz_per_v": tuple(level["ktrack_mhz_per_v"]),
        }
    return found


def split_tune(text, name="vco_tune"):
    """The tuning block as two subcircuits of the same ports: what touches vctrl or vtrack (the
    varactor sets and their wells) and the rest (the switched bank)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise measure.MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    header = None
    groups = {"varactors": [], "bank": []}
    for line in lines:
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()
        if header is None:
            if keyword == ".subckt" and len(tokens) > 2 and tokens[1].lower() == name:
                header = [token for token in tokens[2:] if "=" not in token]
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            raise measure.MeasurementError("%s: cannot split a block holding %s" % (name, tokens[0]))
        nodes = [token.lower() for token in tokens[1:] if "=" not in token]
        group = "varactors" if set(nodes) & set(CONTROLS) else "bank"
        groups[group].append(line)
    else:
        raise measure.MeasurementError("%s: no subcircuit, or no .ends" % name)

    if header is None:
        raise measure.MeasurementError("%s: no subcircuit" % name)
    wanted = {"tankp", "tankn", "vss"} | set(CONTROLS)
    if not wanted <= {port.lower() for port in header}:
        raise measure.MeasurementError("%s: ports %s lack one of %s" % (name, " ".join(header),
                                                                        " ".join(sorted(wanted))))
    for group, body_lines in groups.items():
        if not body_lines:
            raise measure.MeasurementError("%s: nothing in its %s" % (name, group))
    return header, {group: "\n".join([".subckt tune_%s %s" % (group, " ".join(header))]
                                     + body_lines + [".ends tune_%s" % group])
                    for group, body_lines in groups.items()}


def driven_body(vdd, code, header, points):
    """Each piece of the tank driven by the same differential sine, at each point in turn.

    A point is (label, temperature, supply, common mode, differential amplitude, hertz).
    """
    ports = {"vctrl": "vctrl", "vtrack": "vtrack", "vss": "0"}
    ports.update({"b%d" % bit: "b%d" % bit for bit in range(4)})
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "vdrivep drivep 0 dc %g ac 0.5 sin(%g 0.5 5e9 0 0 0)" % (VMID, VMID),
        "vdriven driven 0 dc %g ac 0.5 180 sin(%g 0.5 5e9 0 0 180)" % (VMID, VMID),
        "",
        "* sensing sources",
    ]
    for piece in PIECES:
        lines.append("vsense%sp drivep %sp 0" % (piece, piece))
        lines.append("vsense%sn driven %sn 0" % (piece, piece))
    lines += ["", "* pieces", "xcore vdd 0 corep coren nb_vco en vco_core"]
    for group in ("varactors", "bank"):
        nodes = [{"tankp": group + "p", "tankn": group + "n"}.get(port.lower(), ports.get(port.lower()))
                 for port in header]
        if None in nodes:
            raise measure.MeasurementError("vco_tune port not known to the driven bench: %s"
                                           % " ".join(header))
        lines.append("x%s %s tune_%s" % (group, " ".join(nodes), group))
    lines += [
        "xdivider loadsp loadsn div2p div2n div2qp div2qn nb_cml en vdd 0 div2_cml",
        "xoutput loadsp loadsn clk_outp clk_outn nb_out en vdd 0 outbuf",
        "cdiv2p div2p 0 6f",
        "cdiv2n div2n 0 6f",
        "cdiv2qp div2qp 0 6f",
        "cdiv2qn div2qn 0 6f",
        "cloadp clk_outp 0 120f",
        "cloadn clk_outn 0 120f",
        "cwirep loadsp 0 18f",
        "cwiren loadsn 0 18f",
        "xcoil coilp coiln 0 coil",
        "",
    ] + controls() + [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 101 3.5e9 6.5e9",
        "let coil = imag(i(vsensecoilp) - i(vsensecoiln)) / 2",
        "wrdata coil_ac.dat coil",
        "destroy all",
    ]
    currents = ["let %s = (i(vsense%sp) - i(vsense%sn)) / 2" % (piece, piece, piece) for piece in PIECES]
    for label, temperature, supply, common, amplitude, hertz in points:
        lines += conditions(code, VMID, temperature, supply)
        lines += [
            "alter @vdrivep[sin] = [ %g %g %g 0 0 0 ]" % (common, amplitude / 2, hertz),
            "alter @vdriven[sin] = [ %g %g %g 0 0 180 ]" % (common, amplitude / 2, hertz),
            "tran %g %g 0 %g" % (DRIVEN_STEP, DRIVEN_STOP, DRIVEN_STEP),
            "let drive = v(drivep) - v(driven)",
        ] + currents + [
            "wrdata %s.dat drive %s" % (label, " ".join(PIECES)),
            "destroy all",
        ]
    lines += ["rusage totcputime", ".endc"]
    return "\n".join(lines)


def capacitances(path, hertz, start=DRIVEN_SETTLE):
    """Equivalent differential capacitance in F of each piece in one driven run."""
    table = measure.read_table(path)
    drive = phasor(table["time"], table["drive"], hertz, start)
    if abs(drive) < LEAST_SWING:
        raise measure.MeasurementError("%s: drive of %.3f V, the sine alter did not take" % (path, abs(drive)))
    omega = 2 * np.pi * hertz
    found = {}
    for piece in PIECES:
        if piece not in table:
            raise measure.MeasurementError("%s: no column %s" % (path, piece))
        found[piece] = (phasor(table["time"], table[piece], hertz, start) / drive).imag / omega
    return found


def read_susceptance(path):
    """Frequency in Hz and susceptance in S from an ac wrdata file of one real column."""
    rows = [line.split() for line in measure.read_lines(path) if line.strip()]
    if not rows or [name.lower() for name in rows[0]] != ["frequency", "coil"]:
        raise measure.MeasurementError("%s: header is not frequency, coil" % path)
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise measure.MeasurementError("%s: non-numeric or ragged row" % path) from None
    if values.ndim != 2 or values.shape[1] != 2:
        raise measure.MeasurementError("%s: ragged rows" % path)
    return measure._increasing("frequency", values[:, 0], 3), measure._array("susceptance", values[:, 1], 3)


def resonance(capacitance, hertz, susceptance):
    """Frequency in Hz at which a capacitance cancels the coil's susceptance."""
    capacitance = measure._number("capacitance", capacitance)
    hertz = measure._increasing("frequency", hertz, 2)
    balance = 2 * np.pi * hertz * capacitance + measure._array("susceptance", susceptance, 2)
    if np.any(np.diff(balance) <= 0) or not balance[0] < 0 < balance[-1]:
        raise measure.MeasurementError("no single resonance of %.4g F inside %.3g..%.3g Hz"
                                       % (capacitance, hertz[0], hertz[-1]))
    return float(np.interp(0.0, balance, hertz))


# steps from the first extreme to the second, each moving one piece to its state in the run named
SHARES = (
    ("core", "core", "second"),
    ("common_mode", "varactors", "common"),
    ("swing", "varactors", "common_swing"),
    ("varactor_own", "varactors", "second"),
    ("bank", "bank", "second"),
    ("loads", "loads", "second"),
)


def shares(states, measured_mhz, hertz, susceptance):
    """Share in MHz of each source of the drift, and the remainder against the measured drift.

    states maps each driven run ('first', 'common', 'common_swing', 'second') to the capacitance
    of each piece. The pieces move one at a time from the first extreme's state to the second's,
    and each share is the change of the resonance with the coil; the common mode moves before
    the swing.
    """
    for state in ("first", "common", "common_swing", "second"):
        if state not in states:
            raise measure.MeasurementError("no driven run %s" % state)
    now = {piece: states["first"][piece] for piece in PIECES if piece != "coil"}
    before = resonance(sum(now.values()), hertz, susceptance)
    found = {}
    for name, piece, state in SHARES:
        now[piece] = states[state][piece]
        after = resonance(sum(now.values()), hertz, susceptance)
        found["drift_%s_mhz" % name] = (after - before) / 1e6
        before = after
    explained = sum(found.values())
    found["drift_remainder_mhz"] = measured_mhz - explained
    return found


def by_source(code, first, second, name):
    """Drift of one band by source, from the two extremes' tank states (GHz, amplitude, common)."""
    corner = ngspice.corner()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    header, blocks = split_tune(netlist)
    (temperature0, supply0), (temperature1, supply1) = DRIFT
    hertz = first[0] * 1e9
    points = [
        ("%s_first" % name, temperature0, supply0, first[2], first[1], hertz),
        ("%s_common" % name, temperature0, supply0, second[2], first[1], hertz),
        ("%s_common_swing" % name, temperature0, supply0, second[2], second[1], hertz),
        ("%s_second" % name, temperature1, supply1, second[2], second[1], second[0] * 1e9),
    ]
    text = ngspice.deck("tank pieces driven, %s" % corner["corner"],
                        "\n".join(blocks.values()) + "\n" + driven_body(corner["vdd"], code, header, points))
    ngspice.run(text, name)
    states = {label[len(name) + 1:]: capacitances(ngspice.workdir() / (label + ".dat"), frequency)
              for label, _, _, _, _, frequency in points}
    grid, susceptance = read_susceptance(ngspice.workdir() / "coil_ac.dat")
    found = shares(states, 1e3 * (second[0] - first[0]), grid, susceptance)
    for state, pieces in states.items():
        for piece, farads in pieces.items():
            if piece != "coil":
                found["c_%s_%s_ff" % (piece, state)] = farads * 1e15
    return found


def drift(name):
    """Pick the band nearest the target at vmid at each extreme, then find the vtrack that holds it
    at the other with vctrl at vmid; the drift by source of the band nearest the target at the
    corner's own temperature and supply."""
    corner = ngspice.corner()
    sides = DRIFT + ((corner["temp"], corner["vdd"]),)
    picks = [Run("%s_pick_%d_%d" % (name, side, probe), probe, VMID, VMID, *sides[side])
             for side in range(len(sides)) for probe in PROBES]
    probed = simulate(picks, name + "_pick").reshape(len(sides), len(PROBES))
    # both extremes must differ, or option temp or the supply alter did not take
    if np.allclose(probed[0], probed[1], rtol=1e-4):
        raise measure.MeasurementError("the two drift extremes gave the same frequencies")

    measured = [dict(zip(PROBES, row)) for row in probed]
    fill = [(side, probe) for side in range(len(sides)) for probe in between(PROBES, probed[side])]
    if fill:
        runs = [Run("%s_fill_%d_%d" % (name, side, probe), probe, VMID, VMID, *sides[side])
                for side, probe in fill]
        for (side, probe), ghz in zip(fill, simulate(runs, name + "_fill")):
            measured[side][probe] = ghz
    chosen = []
    for bands in measured:
        codes = sorted(bands)
        chosen.append(nearest(codes, [bands[band] for band in codes]))
    code = chosen.pop()

    # per pick and extreme: vtrack across its window, vctrl either side of vmid, both at each end
    runs = []
    for side, band in enumerate(chosen):
        for extreme in range(len(DRIFT)):
            tag = "%s_check_%d_%d" % (name, side, extreme)
            runs += [Run("%s_track_%d" % (tag, column), band, VMID, vtrack, *DRIFT[extreme])
                     for column, vtrack in enumerate(VTRACK)]
            runs += [Run("%s_ctrl_%d" % (tag, column), band, vctrl, VMID, *DRIFT[extreme])
                     for column, vctrl in enumerate((VMID - GAIN_STEP, VMID + GAIN_STEP))]
            runs += [Run("%s_ends_%d" % (tag, column), band, end, end, *DRIFT[extreme])
                     for column, end in enumerate(WINDOW)]
    runs += [Run("%s_source_%d" % (name, extreme), code, VMID, VMID, *DRIFT[extreme], common=True)
             for extreme in range(len(DRIFT))]
    runs += [Run("%s_corner_track_%d" % (name, column), code, VMID, vtrack, corner["temp"], corner["vdd"])
             for column, vtrack in enumerate((VMID - GAIN_STEP, VMID + GAIN_STEP))]
    runs += [Run("%s_corner_ctrl_%d" % (name, column), code, vctrl, VMID, corner["temp"], corner["vdd"])
             for column, vctrl in enumerate((VMID - GAIN_STEP, VMID + GAIN_STEP))]
    ghz = dict(zip((run.label for run in runs), simulate(runs, name + "_check")))

    found = {}
    margins, reaches, levels = [], [], {}
    rows = []
    held = []
    for side, band in enumerate(chosen):
        pick = "hot_pick" if side == 0 else "cold_pick"
        level = {"band": band, "f_vmid_ghz": [], "kvco_mhz_per_v": [], "ktrack_mhz_per_v": []}
        lowest, highest = [], []
        for extreme in range(len(DRIFT)):
            tag = "%s_check_%d_%d" % (name, side, extreme)
            track = np.array([ghz["%s_track_%d" % (tag, column)] for column in range(len(VTRACK))])
            middle = track[list(VTRACK).index(VMID)]
            ctrl = [ghz["%s_ctrl_%d" % (tag, column)] for column in range(2)]
            level["f_vmid_ghz"].append(middle)
            level["ktrack_mhz_per_v"].append(gain(VTRACK, track))
            level["kvco_mhz_per_v"].append(gain((VMID - GAIN_STEP, VMID, VMID + GAIN_STEP),
                                                (ctrl[0], middle, ctrl[1])))
            reaches += [1e3 * (middle - track[0]), 1e3 * (track[-1] - middle)]
            lowest.append(ghz["%s_ends_0" % tag])
            highest.append(ghz["%s_ends_1" % tag])
            rows += [(pick, band, DRIFT[extreme][0], "%.3f" % vtrack, "%.6f" % value)
                     for vtrack, value in zip(VTRACK, track)]
            if extreme != side:
                lock = crossing(VTRACK, track)
                margins.append(window_margin_mv(lock))
                if lock is None:
                    print("drift: band %d never reaches %g GHz by vtrack at the other extreme"
                          % (band, TARGET_GHZ), file=sys.stderr)
                else:
                    found["drift_vtrack_%s_v" % pick] = lock
        order = [side, 1 - side]
        held.append(held_kelvin([DRIFT[k][0] for k in order], [lowest[k] for k in order],
                                [highest[k] for k in order]))
        found["drift_band_%s" % pick] = band
        levels[pick] = level

    with open(ngspice.workdir() / (name + ".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pick", "code", "temperature_c", "vtrack_v", "frequency_ghz"])
        writer.writerows(rows)

    found["drift_margin_mv"] = min(margins)
    found["track_reach_low_mhz"] = min(reaches[0::2])
    found["track_reach_high_mhz"] = min(reaches[1::2])
    found["held_kelvin"] = min(held)

    # the band nearest the target at this corner, at both extremes with both controls at vmid
    first, second = (tank_state(ngspice.workdir() / ("%s_source_%d.dat" % (name, extreme)),
                                ngspice.workdir() / ("%s_source_%d_common.dat" % (name, extreme)))
                     for extreme in range(len(DRIFT)))
    span = abs(DRIFT[1][0] - DRIFT[0][0])
    found["drift_band"] = code
    found["drift_mhz"] = 1e3 * (second[0] - first[0])
    found["drift_mhz_per_k"] = found["drift_mhz"] / span
    found["drift_ppm_per_k"] = 1e3 * found["drift_mhz"] / first[0] / span
    found["reach_over_drift"] = min(found["track_reach_low_mhz"], found["track_reach_high_mhz"]) / abs(found["drift_mhz"])
    for extreme, state in enumerate((first, second)):
        found["amplitude_%d_v" % extreme] = state[1]
        found["common_mode_%d_v" % extreme] = state[2]
    found["ktrack_mhz_per_v"] = 1e3 * (ghz["%s_corner_track_1" % name] - ghz["%s_corner_track_0" % name]) / (2 * GAIN_STEP)
    found["kvco_drift_band_mhz_per_v"] = 1e3 * (ghz["%s_corner_ctrl_1" % name] - ghz["%s_corner_ctrl_0" % name]) / (2 * GAIN_STEP)
    found["ktrack_over_kvco"] = found["ktrack_mhz_per_v"] / found["kvco_drift_band_mhz_per_v"]
    found.update(by_source(code, first, second, name + "_pieces"))
    return found, ramp_inputs(levels)


def figures(table, vctrl=VCTRL):
    vctrl = np.asarray(vctrl)
    low, high, middle = 0, len(vctrl) - 1, int(np.argmin(np.abs(vctrl - VMID)))
    if not np.all(np.diff(table[:, middle]) < 0):
        raise measure.MeasurementError("bands at vmid do not fall with the code")

    # a band can fold over at the top of the window, so its edges are its extremes
    bottom, top = table.min(axis=1), table.max(axis=1)
    found = {"fmin_ghz": bottom.min(), "fmax_ghz": top.max()}
    width = top - bottom
    shared = top[1:] - bottom[:-1]
    found["overlap_pct"] = 100 * np.min(shared / np.minimum(width[1:], width[:-1]))
    found["band_width_min_mhz"] = 1e3 * width.min()
    found["slope_min_mhz_per_v"] = 1e3 * np.min(np.diff(table, axis=1) / np.diff(vctrl))

    nearest = int(np.argmin(np.abs(table[:, middle] - TARGET_GHZ)))
    slope = (table[nearest, middle + 1] - table[nearest, middle - 1]) / (vctrl[middle + 1] - vctrl[middle - 1])
    found["kvco_band"] = nearest
    found["kvco_mhz_per_v"] = 1e3 * slope

    steps = -np.diff(table[:, middle])
    found["band_step_mhz"] = 1e3 * steps.mean()
    found["band_step_min_mhz"] = 1e3 * steps.min()
    found["band_step_max_mhz"] = 1e3 * steps.max()

    reach_low = 1e3 * (table[:, middle] - table[:, low])
    reach_high = 1e3 * (table[:, high] - table[:, middle])
    found["reach_min_mhz"] = min(reach_low.min(), reach_high.min())
    for code in range(len(table)):
        found["reach_lo_mhz_%d" % code] = reach_low[code]
        found["reach_hi_mhz_%d" % code] = reach_high[code]
    return found


def extremes(level):
    """One pick's ramp inputs in the model's units, keyed by extreme."""
    found = {}
    for side, name in enumerate(("hot", "cold")):
        found["f_%s_hz" % name] = 1e9 * level["f_vmid_ghz"][side]
        found["kvco_%s" % name] = 1e6 * level["kvco_mhz_per_v"][side]
        found["ktrack_%s" % name] = 1e6 * level["ktrack_mhz_per_v"][side]
    return found


def ramp_parameters(table):
    """The loop at this corner for a temperature ramp: bands from the sweep, pump, filter and
    tracking integrator from their own short runs."""
    from . import fit

    corner = ngspice.corner()
    middle = fit.vmid()
    column = int(np.argmin(np.abs(np.asarray(VCTRL) - VMID)))
    band_hz = 1e9 * table[:, column]
    band = int(np.argmin(np.abs(band_hz - 1e9 * TARGET_GHZ)))
    kvco = 1e9 * (table[band, column + 1] - table[band, column - 1]) / (VCTRL[column + 1] - VCTRL[column - 1])
    up, down, idle = fit.pump_currents(middle)
    r, c1, c2 = fit.filter_values()
    return Parameters(corner=corner["corner"], band_hz=list(band_hz), kvco_hz_per_v=fit.gains(band_hz, band, kvco),
                      vmid_v=middle, up_a=up, down_a=down, leakage_a=idle, r_ohm=r, c1_f=c1, c2_f=c2,
                      track_rate_per_s=fit.track_rate(), ktrack_hz_per_v=kvco, **RAMP_DESIGN)


def ramp_figures(table, levels):
    """A 165 K ramp in 1 ms from each extreme through the loop model, with the band picked there."""
    parameters = ramp_parameters(table)
    found = {"ramp_track_rate_per_s": parameters.track_rate_per_s}
    worst = 0.0
    for pick, start in (("hot_pick", "hot"), ("cold_pick", "cold")):
        result = temperature_ramp.ramp(parameters, extremes(levels[pick]), start)
        worst = max(worst, abs(result.worst_error_s))
        found["ramp_%s_error_ps" % start] = 1e12 * result.worst_error_s
        found["ramp_%s_drift_mhz" % start] = 1e-6 * result.drift_hz
        found["ramp_%s_vctrl_end_v" % start] = result.vctrl_v
        found["ramp_%s_vtrack_end_v" % start] = result.vtrack_v
        found["ramp_%s_limited" % start] = int(result.vctrl_limited or result.vtrack_limited)
    found["ramp_error_ps"] = 1e12 * worst
    return found


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    table = sweep(CODES, VCTRL, "tuning")

    with open(ngspice.workdir() / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "frequency_ghz"])
        for row, code in enumerate(CODES):
            for column, vctrl in enumerate(VCTRL):
                writer.writerow([code, "%.3f" % vctrl, "%.6f" % table[row, column]])

    plots.tuning(ngspice.workdir() / "tuning.png", CODES, VCTRL, table,
                 "tuning curves, %s" % ngspice.corner()["corner"],
                 "tuning bench at %s, extracted tuning block" % ngspice.corner()["corner"])
    found = figures(table)
    tracking, ramp = drift("drift")
    found.update(tracking)
    found.update(ramp_figures(table, ramp))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    for name, value in found.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    for pick, values in ramp.items():
        print("ramp_%s_band = %d" % (pick, values["band"]))
        for key in ("f_vmid_ghz", "kvco_mhz_per_v", "ktrack_mhz_per_v"):
            for extreme, value in zip(("hot", "cold"), values[key]):
                print("ramp_%s_%s_%s = %.5f" % (pick, key, extreme, value))
    print("tuning sweep and drift took %.0f s of cpu" % cpu, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, ParameterError, OSError) as error:
        print("tuning bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
