"""The noise bench: an estimate of the loop's random jitter from the oscillator's impulse
sensitivity, .noise of each block at its bias points, and the model's transfer functions.

ngspice's devices are silent in transient, so every figure here is an estimate."""

import math
import os
import pathlib
import sys

import numpy as np

from model import jitter
from model.parameters import ParameterError

from . import fit, loop_model, measure, ngspice, pll_bench, plots, tuning

TARGET_HZ = 5.0e9
STEP = 1e-12
SETTLE = 3.0e-9
KICKS = 24
# a kick's amplitude error turns into phase while it decays over a few cycles: judged after 4
# cycles, six kicks 40 cycles apart were up to 22% off their settled shift, after 8 under 2%, and
# after 12 within 1% (tt), so each kick is judged 10 cycles on and the next comes 3 cycles later
KICK_SPACING_CYCLES = 13
KICK_SETTLE_CYCLES = 10
KICK_CHARGE = 10e-15
KICK_WIDTH = 4e-12
BIAS_POINTS = 16
NOISE_SWEEP = "dec 10 1k 10g"
# the grid reaches half the carrier for the period and cycle-to-cycle figures
OFFSETS = np.logspace(3, math.log10(2.5e9), 65)


def oscillator_lines(band, vctrl):
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "vcore vdd vdd_core 0",
        "xvco vdd_core 0 tankp tankn vctrl vtrack b0 b1 b2 b3 nb_vco en vco",
        "",
        "* loads",
        "xdivider tankp tankn div2p div2n div2qp div2qn nb_cml en vdd 0 div2_cml",
        "xoutput tankp tankn clk_outp clk_outn nb_out en vdd 0 outbuf",
        "cdiv2p div2p 0 6f",
        "cdiv2n div2n 0 6f",
        "cdiv2qp div2qp 0 6f",
        "cdiv2qn div2qn 0 6f",
        "cloadp clk_outp 0 120f",
        "cloadn clk_outn 0 120f",
        "cwirep tankp 0 18f",
        "cwiren tankn 0 18f",
        "",
    ] + tuning.controls(True)
    return lines


def conditions(band, vctrl):
    corner = ngspice.corner()
    return tuning.conditions(band, vctrl, corner["temp"], corner["vdd"])


def kick_times(frequency_hz):
    period = 1 / frequency_hz
    return [SETTLE + k * KICK_SPACING_CYCLES * period + (k / KICKS) * period for k in range(KICKS)]


def kick_source(times):
    height = KICK_CHARGE / (KICK_WIDTH / 2)
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + KICK_WIDTH / 2, 1.0), (time + KICK_WIDTH, 0.0)]
    text = " ".join("%.6e {kick*%g}" % (time, height * value) if value else "%.6e 0" % time
                    for time, value in points)
    return "ikick 0 tankp pwl(%s)" % text


# impulse sensitivity

def isf(band, vctrl, frequency_hz):
    """Phase shift per charge in rad/C of kicks into tankp at KICKS phases, the kicks' phases in
    cycles, and the tank node voltages at BIAS_POINTS phases of one steady cycle."""
    times = kick_times(frequency_hz)
    stop = times[-1] + (KICK_SPACING_CYCLES + 1) / frequency_hz
    lines = oscillator_lines(band, vctrl)
    # the start-up kick is outside the pwl so that the reference run still starts
    lines += [
        "",
        "* start-up kick, then the measured kicks",
        "istart 0 tankp pulse(0 2m 20p 10p 10p 20p 1)",
        kick_source(times),
        ".param kick=1",
        ".options method=trap klu",
        ".save v(tankp) v(tankn) i(vcore)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ] + conditions(band, vctrl) + [
        "tran %g %.9e 0 %g" % (STEP, stop, STEP),
        "let swing = v(tankp) - v(tankn)",
        "wrdata noise_kicked.dat swing",
        "destroy all",
        # reset drops every alter, so the band and vctrl are set again
        "alterparam kick=0",
        "reset",
    ] + conditions(band, vctrl) + [
        "tran %g %.9e 0 %g" % (STEP, stop, STEP),
        "let swing = v(tankp) - v(tankn)",
        "let core = vcore#branch",
        "wrdata noise_reference.dat swing v(tankp) v(tankn) core",
        "rusage totcputime",
        ".endc",
    ]
    fit.session("oscillator impulse sensitivity", "\n".join(lines), "noise_isf", levels=("vco",))
    folder = ngspice.workdir()
    kicked = measure.read_table(folder / "noise_kicked.dat")
    reference = measure.read_table(folder / "noise_reference.dat")
    kicked_rising = measure.crossings(kicked["time"], kicked["swing"], 0.0, "rise")
    reference_rising = measure.crossings(reference["time"], reference["swing"], 0.0, "rise")
    kicked_rising = kicked_rising[kicked_rising > SETTLE / 2]
    reference_rising = reference_rising[reference_rising > SETTLE / 2]
    running = 1 / np.median(np.diff(reference_rising))
    if abs(running / frequency_hz - 1) > 0.02:
        raise measure.MeasurementError("the oscillator runs at %.4f GHz, not near the %.4f GHz of its band"
                                       % (running / 1e9, frequency_hz / 1e9))
    shifts = jitter.kick_shifts(times, kicked_rising, reference_rising, running, KICK_SETTLE_CYCLES)
    phases = jitter.isf_phase(times, reference_rising)
    order = np.argsort(phases)

    # one steady cycle before the first kick, for the bias points
    start = reference_rising[reference_rising < times[0]][-2]
    samples = start + np.arange(BIAS_POINTS) / BIAS_POINTS / running
    tankp = np.interp(samples, reference["time"], reference["v(tankp)"])
    tankn = np.interp(samples, reference["time"], reference["v(tankn)"])
    core = measure.time_mean(reference["time"], reference["core"], SETTLE / 2, times[0])
    if not core > 0:
        raise measure.MeasurementError("the oscillator core draws %.3g A" % core)
    return phases[order], shifts[order] / KICK_CHARGE, running, tankp, tankn, core


def resample(phases, values, count):
    """Values on count evenly spaced phases of a periodic function sampled at phases (cycles)."""
    grid = np.arange(count) / count
    return np.interp(grid, phases, values, period=1.0)


# oscillator device noise

MODES = ("common", "difference", "single")


def oscillator_noise(band, vctrl, tankp, tankn):
    """Spectra of the common-mode, differential and tankp noise currents, (i(tankp) + i(tankn)) / 2,
    (i(tankp) - i(tankn)) / 2 and i(tankp) in A^2/Hz, with both tank nodes held at each bias
    point, by frequency; rows are the bias points."""
    lines = [line for line in oscillator_lines(band, vctrl)
             if not line.startswith("cwire")]
    lines += [
        "",
        "* tank nodes held at the cycle's bias points, their currents sensed",
        "vholdp tankp 0 dc %g ac 1" % tankp[0],
        "vholdn tankn 0 dc %g" % tankn[0],
        "hcommonp common commonn vholdp 0.5",
        "hcommonn commonn 0 vholdn 0.5",
        "hdifferencep difference differencen vholdp 0.5",
        "hdifferencen differencen 0 vholdn -0.5",
        "hsingle single 0 vholdp 1",
        # KLU gives wrong .noise results, so this session keeps the default solver
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ] + conditions(band, vctrl)
    for k, (p, n) in enumerate(zip(tankp, tankn)):
        lines += ["alter vholdp dc = %g" % p, "alter vholdn dc = %g" % n]
        for mode in MODES:
            lines += [
                "noise v(%s) vholdp %s" % (mode, NOISE_SWEEP),
                "setplot noise1",
                "wrdata noise_%s%d.dat onoise_spectrum" % (mode, k),
                "destroy all",
            ]
    lines += ["rusage totcputime", ".endc"]
    fit.session("oscillator noise at the cycle's bias points", "\n".join(lines), "noise_oscillator",
                levels=("vco",))
    spectra = [read_spectra(["noise_%s%d.dat" % (mode, k) for k in range(len(tankp))]) for mode in MODES]
    return spectra[0][0], [rows for _, rows in spectra]


def read_spectra(names):
    rows = []
    frequency = None
    for name in names:
        table = fit.read_columns(ngspice.workdir() / name)
        if "frequency" not in table or "onoise_spectrum" not in table:
            raise measure.MeasurementError("%s lacks frequency or onoise_spectrum" % name)
        if frequency is None:
            frequency = table["frequency"]
        elif not np.allclose(frequency, table["frequency"]):
            raise measure.MeasurementError("%s is on another frequency grid" % name)
        rows.append(table["onoise_spectrum"] ** 2)
    return frequency, np.array(rows)


# pump, bias and filter

def pump_noise(vctrl):
    """Current noise into the filter node in A^2/Hz with the pump both on and both off."""
    # after setplot the vdd vector is gone, so the control lines take the supply as a number
    vdd = ngspice.corner()["vdd"]
    body = fit.supplies() + """
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vpark park 0 0
xcp up upb dn dnb out buf c1 park en nb_cp vdd 0 cp
vout out 0 dc %g ac 1
vc1 c1 0 %g
hsense sense 0 vout 1
* dummy node capacitor of the filter side
cbuf buf 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vout %s
setplot noise1
wrdata noise_pump_off.dat onoise_spectrum
destroy all
alter vup dc = %g
alter vupb dc = 0
alter vdn dc = %g
alter vdnb dc = 0
noise v(sense) vout %s
setplot noise1
wrdata noise_pump_on.dat onoise_spectrum
.endc
""" % (vctrl, vctrl, NOISE_SWEEP, vdd, vdd, NOISE_SWEEP)
    fit.session("pump and bias noise", body, "noise_pump")
    frequency, rows = read_spectra(["noise_pump_off.dat", "noise_pump_on.dat"])
    return frequency, rows[0], rows[1]


def filter_noise(vctrl):
    """Voltage noise on vctrl in V^2/Hz of the filter with its loads, the pump's output open."""
    body = fit.supplies() + fit.LOADS + """
vlow low 0 0
xlf vctrl vctrl c1 buf low low low vmid 0 vdd lf
vbuf buf 0 %g
iprobe 0 vctrl dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vctrl) iprobe %s
setplot noise1
wrdata noise_filter.dat onoise_spectrum
.endc
""" % (vctrl, NOISE_SWEEP)
    fit.session("filter noise", body, "noise_filter", levels=("vco",))
    frequency, rows = read_spectra(["noise_filter.dat"])
    return frequency, rows[0]


# tracking path

def track_noise(vctrl, vmid):
    """Voltage noise on vtrack in V^2/Hz at lock, from the integrator's output current noise on
    its own capacitance, and that capacitance in F."""
    body = fit.supplies() + """
vvctrl vctrl 0 %g
vhold hold 0 0
vpreset preset 0 0
xtrack vctrl vmid vtrack hold preset vdd nb_cml vdd 0 track
cwire_vtrack vtrack 0 35f
* vtrack held at its preset level, the current into it sensed
vtrackhold vtrack 0 dc %g ac 1
hsense sense 0 vtrackhold 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let admittance = imag(vtrackhold#branch)
echo "fit track_admittance = $&admittance"
destroy all
noise v(sense) vtrackhold %s
setplot noise1
wrdata noise_track.dat onoise_spectrum
.endc
""" % (vctrl, vmid, NOISE_SWEEP)
    found = fit.figures(fit.session("tracking integrator noise", body, "noise_track"), ["track_admittance"])
    # the source delivers the capacitor's current, so the branch current is negative
    capacitance = -found["track_admittance"] / (2 * math.pi * 1e6)
    if not 1e-12 < capacitance < 1e-9:
        raise measure.MeasurementError("vtrack carries %.3g F, not the integrator's tens of pF" % capacitance)
    frequency, rows = read_spectra(["noise_track.dat"])
    return frequency, rows[0] / (2 * math.pi * frequency * capacitance) ** 2, capacitance


# divider and detector edges

EDGE_STEP = 1e-12
EDGE_STOP = 9.0e-9
REFERENCE_EDGE = 2.0e-9
RELEASE = 0.5e-9
EDGE_SWEEP = "dec 5 1k 10g"
RAILS = ("vdd", "vss")


def tspc(path, kind, output):
    """The rising output edge of one TSPC stage: its clocked stack pulls qb down, then the inverter."""
    stack = ["xp4", "xn4", "xn5", "xnq"]
    if kind.startswith("ref_replica"):
        stack.append("xpr")
    return [(path, stack, ["qb"]), (path, ["xpo", "xno"], [output])]


def output_buffer(path, output):
    return [(path, ["xpd1", "xnd1"], ["delayed"]), (path, ["xpd2", "xnd2"], ["fourthd"]),
            (path, ["xpi", "xni"], ["fourthb"]), (path, ["xpo", "xno"], [output])]


def detector(side):
    prefix = "x%s_" % side
    return [("xpfd", [prefix + "clock", prefix + "stack", prefix + "clear"], ["%s_state_n" % side]),
            ("xpfd", [prefix + "q_p", prefix + "q_n"], ["q_" + side]),
            ("xpfd", [prefix + "drive_p", prefix + "drive_n"], ["%s_drive_n" % side]),
            ("xpfd", [prefix + "out_p", prefix + "out_n"], [side])]


def edge_paths():
    """Every stage that makes an edge of the locked loop, by path, from its source to the pump.

    Only these carry the loop's edges. retime only makes rst_n and pfd_en, and ref_div4 only
    clocks the logic, so neither is on a path."""
    # the /2 output moves when the tank switches the slave latch, whose data has long settled, so
    # the master is left out; the pump's upb and dnb lines follow up and dn through a pass gate
    # and are left out too
    feedback = [("xdiv2", ["xslave", "xtrim", "xtails", "xens"], ["outip", "outin"]),
                ("xconvert", ["xpn", "xnn", "xfbn", "xoffn"], ["firstp"]),
                ("xconvert", ["xp2n", "xn2n", "xlpn", "xlnn"], ["secondn"]),
                ("xconvert", ["xpo", "xno"], ["out"])]
    feedback += tspc("xdiv16.xstage1", "tspc_div16_first", "out")
    for stage in (2, 3, 4):
        feedback += tspc("xdiv16.xstage%d" % stage, "tspc_div16_clear", "out")
    feedback += output_buffer("xdiv16", "out") + detector("dn")
    reference = tspc("xreplica.xstage1", "ref_replica_first", "out")
    for stage in (2, 3, 4):
        reference += tspc("xreplica.xstage%d" % stage, "ref_replica_clear", "out")
    reference += output_buffer("xreplica", "late") + detector("up")
    return {"feedback": feedback, "reference": reference}


def edge_lines(lock, tank_common, tank_amplitude, frequency_hz, reference_hz):
    return [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "ven en 0 {vdd}",
        "",
        "* tank at its running swing",
        "vtankp sourcep 0 sin(%g %g %g 0 0 0)" % (tank_common, tank_amplitude, frequency_hz),
        "vtankn sourcen 0 sin(%g %g %g 0 0 180)" % (tank_common, tank_amplitude, frequency_hz),
        "rtankp sourcep tankp 50",
        "rtankn sourcen tankn 50",
        "",
        "* feedback path and its loads",
        "xdiv2 tankp tankn div2p div2n div2qp div2qn nb_cml en vdd 0 div2_cml",
        "xpick div2p div2n div2qp div2qn ref release pickp pickn nb_cml en vdd 0 phase_pick",
        pll_bench.pick_start("xpick", "{vdd}"),
        "xconvert pickp pickn clk2 en vdd 0 cml2cmos",
        "xdiv16 clk2 rst_n fb vdd 0 tspc_div16",
        "xtap fb rst_n tap_i tap_q vdd 0 tspc_div4",
        "vrst rst_source 0 pwl(0 0 %g 0 %g {vdd})" % (RELEASE, RELEASE + 50e-12),
        "rrst rst_source rst_n 200",
        "",
        "* reference path and its loads",
        "vref ref_source 0 pulse(0 {vdd} %g 100p 100p %g %g)" % (REFERENCE_EDGE, 0.5 / reference_hz - 100e-12,
                                                              1 / reference_hz),
        "rref ref_source ref 50",
        "xreplica ref ref_late vdd 0 ref_replica",
        "xrefdiv ref clk_ref4 vdd 0 ref_div4",
        "* retime idle, for its clock and reference load",
        "vrelease release 0 0",
        "xretime ref ref_late clk2 release retime_rst_n retime_pfd_en vdd 0 retime",
        "",
        "* detector with the pump and window on its outputs",
        "xpfd ref_late fb en up upb dn dnb vdd 0 pfd",
        "xwindow up dn clear flag nb_win vdd 0 lock_window",
        "vclear clear 0 0",
        "xcp up upb dn dnb cp_out buf c1 park en nb_cp vdd 0 cp",
        "vcp_out cp_out 0 %g" % lock,
        "vc1 c1 0 %g" % lock,
        "vpark park 0 0",
        "cbuf buf 0 1p",
        "",
        "* wire loads as in the loop",
        "cwire_div2p div2p 0 6f",
        "cwire_div2n div2n 0 6f",
        "cwire_div2qp div2qp 0 6f",
        "cwire_div2qn div2qn 0 6f",
        "cwire_pickp pickp 0 6f",
        "cwire_pickn pickn 0 6f",
        "cwire_clk2 clk2 0 9f",
        "cwire_fb fb 0 20f",
        "cwire_ref ref 0 40f",
        "cwire_ref_late ref_late 0 20f",
        "cwire_rst_n rst_n 0 8f",
        "cwire_up up 0 10f",
        "cwire_upb upb 0 10f",
        "cwire_dn dn 0 10f",
        "cwire_dnb dnb 0 10f",
    ]


class Netlist:
    """Subcircuits of the cells as simulated, for the stages rebuilt at their edges."""

    def __init__(self, text, top):
        self.subckts = {}
        name = None
        for raw in text.splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                raise measure.MeasurementError("continuation lines in the netlist are not read")
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                self.subckts[name] = {"ports": ports, "defaults": [word for word in words[2:] if "=" in word],
                                      "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None:
                self.subckts[name]["lines"].append(line)
        self.subckts["top"] = {"ports": [], "defaults": [], "lines": top}

    def instance(self, parent, name):
        """Nodes, cell and parameters of one instance line."""
        for line in self.subckts[parent]["lines"]:
            words = line.split()
            if words[0].lower() != name:
                continue
            for index, word in enumerate(words[1:], 1):
                if word in self.subckts or word.startswith("sky130_"):
                    return words[1:index], word, words[index + 1:], line
        raise measure.MeasurementError("%s has no instance %s" % (parent, name))

    def cell(self, path):
        parent = "top"
        for name in path.split("."):
            _, parent, _, _ = self.instance(parent, name)
        return parent

    def resolve(self, path, node):
        """The deck's vector name of a node inside the instance at path."""
        names = path.split(".")
        while names:
            cell = self.cell(".".join(names))
            ports = self.subckts[cell]["ports"]
            if node not in ports:
                return ".".join(names + [node])
            parent = self.cell(".".join(names[:-1])) if len(names) > 1 else "top"
            nodes, _, _, _ = self.instance(parent, names[-1])
            node = nodes[ports.index(node)]
            names = names[:-1]
        return node

    def stage(self, path, names, outputs):
        """A subcircuit of the listed instances with the nodes they alone share left free, and the
        nodes to hold."""
        cell = self.cell(path)
        body = self.subckts[cell]
        chosen = [self.instance(cell, name.lower()) for name in names]
        others = [line.split() for line in body["lines"] if line.split()[0].lower() not in names]
        nodes = []
        for instance_nodes, _, _, _ in chosen:
            nodes += [node for node in instance_nodes if node not in nodes]
        # a transistor drives only its drain and source
        driven = set()
        for instance_nodes, model, _, _ in chosen:
            driven.update(instance_nodes[0:3:2] if "fet" in model else instance_nodes)
        missing = [node for node in outputs if node not in driven]
        if missing:
            raise measure.MeasurementError("%s %s does not drive %s" % (path, " ".join(names), " ".join(missing)))
        held = [node for node in nodes if node not in RAILS and node not in outputs
                and (node in body["ports"] or any(node in words[1:] for words in others))]
        parent = self.cell(path.rsplit(".", 1)[0]) if "." in path else "top"
        parameters = self.instance(parent, path.rsplit(".", 1)[-1])[2]
        return held, [line for _, _, _, line in chosen], body["defaults"], parameters


def edge_transient(lines, vectors, stop):
    """Node voltages of the edge paths in one short transient."""
    names = " ".join("v(%s)" % vector for vector in vectors)
    body = "\n".join(lines + [
        "",
        ".options method=trap",
        ".save %s" % names,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran %g %.6e 0 %g" % (EDGE_STEP, stop, EDGE_STEP),
        "wrdata noise_edges.dat %s" % names,
        "rusage totcputime",
        ".endc",
    ])
    fit.session("divider and detector edges", body, "noise_edges", levels=())
    table = measure.read_table(ngspice.workdir() / "noise_edges.dat")
    missing = [vector for vector in vectors if "v(%s)" % vector not in table]
    if missing:
        raise measure.MeasurementError("the edge run lacks %s" % ", ".join(missing))
    return table


BLOCKS = {"xdiv2": "div2_cml", "xconvert": "cml2cmos", "xdiv16": "tspc_div16", "xreplica": "ref_replica",
          "xpfd": "pfd"}


def all_crossings(time, value, level):
    return np.sort(np.concatenate([measure.crossings(time, value, level, "rise"),
                                   measure.crossings(time, value, level, "fall")]))


def preceding(crossings, before, name):
    """The last crossing before a time: the edge that caused the next stage's."""
    crossings = np.asarray(crossings, dtype=float)
    earlier = crossings[crossings < before]
    if earlier.size == 0:
        raise measure.MeasurementError("%s has no edge before %.4g s" % (name, before))
    return float(earlier.max())


def charging_current(currents, slope, name):
    """Current into a held output (the first less the second for a differential one), which must
    push the way its edge moves."""
    if len(currents) not in (1, 2) or not np.all(np.isfinite(currents)):
        raise measure.MeasurementError("%s: %r is not one or two held currents" % (name, currents))
    current = currents[0] - currents[1] if len(currents) == 2 else currents[0]
    if not current * slope > 0:
        raise measure.MeasurementError("%s held at its edge drives %.3g A against its own slope of %.3g V/s"
                                       % (name, current, slope))
    return current


def edge_stages(lock, tank_common, tank_amplitude, frequency_hz, reference_hz, vdd):
    """Each edge stage's noise current spectrum (A^2/Hz, on the edge sweep), charging current (A)
    and window (s) by path, and the sweep's frequencies.

    Every stage is rebuilt from its own devices at the instant its output crosses its middle in a
    short transient of both paths with their real drive and loads. Its inputs and the nodes that
    it shares with the rest of its block are held at their values in that edge, and its output is
    held at the crossing. The held output's current is the edge's charging current, and its noise
    current integrated over the edge's own window (half the swing over the slope) is the charge
    that moves the crossing."""
    lines = edge_lines(lock, tank_common, tank_amplitude, frequency_hz, reference_hz)
    top = [line for line in lines if line and not line.startswith("*")]
    netlist = Netlist(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), top)
    stages = {}
    vectors = set()
    for name, path_stages in edge_paths().items():
        stages[name] = []
        for path, names, outputs in path_stages:
            held, stage_lines, defaults, parameters = netlist.stage(path, names, outputs)
            entry = {"path": path, "names": names, "outputs": outputs, "held": held, "lines": stage_lines,
                     "defaults": defaults, "parameters": parameters,
                     "held_vectors": [netlist.resolve(path, node) for node in held],
                     "output_vectors": [netlist.resolve(path, node) for node in outputs]}
            vectors.update(entry["held_vectors"] + entry["output_vectors"])
            stages[name].append(entry)
    table = edge_transient(lines, sorted(vectors), EDGE_STOP)
    time = table["time"]

    # each path's last edge, then back through its stages
    starts = {"feedback": REFERENCE_EDGE + 1e-9, "reference": REFERENCE_EDGE}
    for name, path_stages in stages.items():
        following = None
        for entry in reversed(path_stages):
            outputs = [table["v(%s)" % vector] for vector in entry["output_vectors"]]
            value = outputs[0] - outputs[1] if len(outputs) == 2 else outputs[0] - vdd / 2
            if following is None:
                found = measure.crossings(time, value, 0.0, "rise")
                found = found[found > starts[name]]
                if found.size == 0:
                    raise measure.MeasurementError("no %s edge at the detector after %.2g s" % (name, starts[name]))
                moment = found[0]
            else:
                moment = preceding(all_crossings(time, value, 0.0), following,
                                   "%s %s" % (entry["path"], " ".join(entry["names"])))
            index = int(np.searchsorted(time, moment))
            slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
            near = (time > moment - 1e-9) & (time < moment + 1e-9)
            entry["time"] = moment
            entry["slope"] = slope
            entry["window"] = 0.5 * np.ptp(value[near]) / abs(slope)
            entry["held_values"] = [float(np.interp(moment, time, table["v(%s)" % vector]))
                                    for vector in entry["held_vectors"]]
            entry["output_values"] = [float(np.interp(moment, time, output)) for output in outputs]
            if len(outputs) == 1:
                entry["output_values"] = [vdd / 2]
            following = moment

    # every stage held at its edge, side by side in one deck
    every = [entry for path_stages in stages.values() for entry in path_stages]
    body = ["vdd vdd 0 {vdd}", ""]
    for k, entry in enumerate(every):
        ports = entry["held"] + entry["outputs"] + list(RAILS)
        body += [".subckt edge%d %s %s" % (k, " ".join(ports), " ".join(entry["defaults"]))]
        body += entry["lines"] + [".ends edge%d" % k]
        held = ["h%d_%d" % (k, i) for i in range(len(entry["held"]))]
        outputs = ["o%d_%d" % (k, j) for j in range(len(entry["outputs"]))]
        body.append("xedge%d %s vdd 0 edge%d %s" % (k, " ".join(held + outputs), k, " ".join(entry["parameters"])))
        body += ["vh%d_%d h%d_%d 0 dc %.6f" % (k, i, k, i, value) for i, value in enumerate(entry["held_values"])]
        for j, value in enumerate(entry["output_values"]):
            body.append("vo%d_%d o%d_%d 0 dc %.6f%s" % (k, j, k, j, value, " ac 1" if j == 0 else ""))
            body.append("hs%d_%d s%d_%d 0 vo%d_%d 1" % (k, j, k, j, k, j))
        body.append("")
    # KLU gives wrong .noise results, so this session keeps the default solver
    body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for k, entry in enumerate(every):
        for j in range(len(entry["outputs"])):
            body += ["let hold = vo%d_%d#branch" % (k, j), 'echo "fit hold%d_%d = $&hold"' % (k, j)]
    body.append("destroy all")
    for k, entry in enumerate(every):
        sense = "v(s%d_0, s%d_1)" % (k, k) if len(entry["outputs"]) == 2 else "v(s%d_0)" % k
        body += ["noise %s vo%d_0 %s" % (sense, k, EDGE_SWEEP), "setplot noise1",
                 "wrdata noise_edge%d.dat onoise_spectrum" % k, "destroy all"]
    body += ["rusage totcputime", ".endc"]
    names = ["hold%d_%d" % (k, j) for k, entry in enumerate(every) for j in range(len(entry["outputs"]))]
    found = fit.figures(fit.session("divider and detector stages at their edges", "\n".join(body), "noise_stages"),
                        names)
    frequency, rows = read_spectra(["noise_edge%d.dat" % k for k in range(len(every))])
    for k, entry in enumerate(every):
        # a source's branch current flows into its positive node, so it is the stage's charging current
        currents = [found["hold%d_%d" % (k, j)] for j in range(len(entry["outputs"]))]
        entry["current"] = charging_current(currents, entry["slope"],
                                            "%s %s" % (entry["path"], " ".join(entry["names"])))
        entry["psd"] = rows[k]
        entry["sigma"] = jitter.edge_jitter(rows[k].min(), entry["current"], entry["window"])
    return stages, frequency


def on_grid(frequency, density, grid):
    """A density taken onto grid by log-log interpolation; the grid must lie inside."""
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise measure.MeasurementError("the noise sweep (%g to %g Hz) does not cover %g to %g Hz"
                                       % (frequency[0], frequency[-1], grid[0], grid[-1]))
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))


def main():
    corner = ngspice.corner()
    folder = ngspice.workdir()
    # the release latency only places the model's first edges, which no noise figure uses
    parameters, extra = loop_model.measured(corner, with_latency=False)
    band = extra["band"]
    lock = extra["lock_vctrl_v"]
    kvco = parameters.kvco_hz_per_v[band]
    ktrack = parameters.ktrack_hz_per_v[band]
    carrier = parameters.n_divide * parameters.f_ref_hz

    # oscillator
    phases, sensitivity, running, tankp, tankn, core = isf(
        band, lock, parameters.band_hz[band] + kvco * (lock - parameters.vmid_v))
    bias_frequency, tank_psd = oscillator_noise(band, lock, tankp, tankn)
    on_bias = resample(phases, sensitivity, BIAS_POINTS)
    # tankn's sensitivity is taken as tankp's half a cycle later. Near the carrier the tank current
    # is mostly the bias block's noise, mirrored 75 times into the tail through vco_core's filter
    # on nb_vco (corner near 0.5 MHz) and reaching both nodes at once, so the free-running
    # spectrum falls faster than 30 dB a decade above that corner.
    at_offsets = [np.array([on_grid(bias_frequency, row, OFFSETS) for row in rows]) for rows in tank_psd]
    white = [np.array([on_grid(bias_frequency, row, np.array([running]))[0] for row in rows]) for rows in tank_psd]
    oscillator = jitter.tank_phase_psd(OFFSETS, on_bias, *at_offsets, white)

    # pump, bias, filter and tracking path
    pump_frequency, pump_off, pump_on = pump_noise(lock)
    duty = parameters.reset_s * parameters.f_ref_hz
    pump = on_grid(pump_frequency, jitter.gated_psd(pump_frequency, pump_on, duty, parameters.f_ref_hz)
                   + jitter.gated_psd(pump_frequency, pump_off, duty, parameters.f_ref_hz, 1 - duty), OFFSETS)
    filter_frequency, filter_psd = filter_noise(lock)
    control = on_grid(filter_frequency, filter_psd, OFFSETS)
    track_frequency, track_psd, track_capacitance = track_noise(lock, parameters.vmid_v)
    track = on_grid(track_frequency, track_psd, OFFSETS)

    # dividers and detector
    common_mode = float(np.mean(tankp + tankn) / 2)
    amplitude = float(np.ptp(tankp - tankn) / 4)
    stages, edge_frequency = edge_stages(lock, common_mode, amplitude, running, parameters.f_ref_hz, corner["vdd"])
    edges = np.zeros_like(OFFSETS)
    for path_stages in stages.values():
        edges += jitter.edge_phase_psd(OFFSETS, parameters.f_ref_hz, [
            (on_grid(edge_frequency, entry["psd"], OFFSETS), entry["current"], entry["window"])
            for entry in path_stages])

    spectra = jitter.shaped(parameters, OFFSETS, kvco, {
        "oscillator": ("oscillator", oscillator),
        "pump_bias": ("pump", pump),
        "filter": ("control", control),
        "track": ("track", track),
        "dividers_detector": ("reference", edges),
    }, ktrack)
    each, total = jitter.shares(OFFSETS, spectra, carrier)
    name, _ = jitter.largest(each)
    output = sum(spectra.values())
    period = jitter.cycle_jitter(OFFSETS, output, carrier, 1)
    cycle = jitter.cycle_jitter(OFFSETS, output, carrier, 2)

    plots.phase_noise(folder / "phase_noise.png", OFFSETS, spectra,
                      "phase noise by source, estimate, %s" % corner["corner"],
                      "noise bench at %s" % corner["corner"])
    print("jitter_ps = %.4f" % (1e12 * total))
    print("period_jitter_fs = %.2f" % (1e15 * period))
    print("cycle_jitter_fs = %.2f" % (1e15 * cycle))
    for source, value in each.items():
        print("jitter_%s_ps = %.4f" % (source, 1e12 * value))
        print("share_%s_pct = %.2f" % (source, 100 * value ** 2 / total ** 2))
    power = corner["vdd"] * core
    print("core_mw = %.3f" % (1e3 * power))
    for offset in (1e5, 1e6, 1e7):
        free = float(on_grid(OFFSETS, oscillator, np.array([offset]))[0])
        level = 10 * math.log10(free / 2)
        print("free_running_dbc_%dk = %.2f" % (offset / 1e3, level))
        if offset >= 1e6:
            print("fom_%dk_db = %.2f" % (offset / 1e3, jitter.figure_of_merit(level, offset, running, power)))
    for path, path_stages in stages.items():
        blocks = {}
        for entry in path_stages:
            block = BLOCKS[entry["path"].split(".")[0]]
            blocks[block] = blocks.get(block, 0.0) + entry["sigma"] ** 2
        for block, variance in blocks.items():
            print("edge_%s_%s_fs = %.3f" % (path, block, 1e15 * math.sqrt(variance)))
    print("track_capacitance_pf = %.2f" % (1e12 * track_capacitance))
    print("pump_duty_pct = %.3f" % (100 * duty))
    print("isf_rms_rad_per_fc = %.5f" % (float(np.sqrt(np.mean(sensitivity ** 2))) * 1e-15))
    print("isf_kicks = %d" % phases.size)
    print("oscillator_ghz = %.4f" % (running / 1e9))
    print("every figure is an estimate from .noise and the impulse sensitivity, because ngspice's devices "
          "are silent in transient; the largest share is %s" % name, file=sys.stderr)
    print("cpu_s = %.0f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, ParameterError, OSError) as error:
        print("noise bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
