import math
import pathlib

import numpy as np
import pytest

from bench import fit
from bench.measure import MeasurementError


def test_figures_known_answer():
    text = "noise\nfit up = 1.47e-04\nfit down = 1.474e-04\nother = 3\n"
    assert fit.figures(text, ["up", "down"]) == {"up": 1.47e-4, "down": 1.474e-4}


@pytest.mark.parametrize("text", [
    "fit up = 1.47e-04\n",
    "fit up = 1.47e-04\nfit down = abc\n",
    "fit up = 1.47e-04\nfit down = 1e99\n",
    "fit up = 1.47e-04\nfit down = nan\n",
    "fit up = 1\nfit up = 2\nfit down = 1\n",
    "",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasurementError):
        fit.figures(text, ["up", "down"])


def test_read_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("frequency zr zi\n1e4 1 -2\n1e5 3 -4\n")
    table = fit.read_columns(path)
    assert list(table["zi"]) == [-2, -4]
    path.write_text("frequency zr zi\n1e4 1 -2\n1e5 3\n")
    with pytest.raises(MeasurementError):
        fit.read_columns(path)
    with pytest.raises(MeasurementError):
        fit.read_columns(tmp_path / "missing.dat")


def impedance(frequency, r, c1, c2):
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def test_filter_fit_known_answer():
    frequency = np.logspace(4, 8, 41)
    r, c1, c2 = fit.fit_filter(frequency, impedance(frequency, 15.6e3, 40.3e-12, 3.02e-12))
    assert r == pytest.approx(15.6e3, rel=1e-3)
    assert c1 == pytest.approx(40.3e-12, rel=1e-3)
    assert c2 == pytest.approx(3.02e-12, rel=1e-3)


def test_filter_fit_rejects_other_networks():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(MeasurementError):
        fit.fit_filter(frequency, 1 / (2j * math.pi * frequency * 40e-12))
    with pytest.raises(MeasurementError):
        fit.fit_filter(frequency, np.full(frequency.size, 15e3 + 0j))
    with pytest.raises(MeasurementError):
        fit.fit_filter(frequency[:-1], impedance(frequency, 15e3, 40e-12, 2.5e-12))


def test_window_takes_the_narrower_side_in_either_order():
    lag = [(e * 1e-12, e > 38) for e in (30, 35, 37.5, 40, 45)]
    lead = [(-e * 1e-12, e > 43) for e in (30, 35, 42.5, 45, 50)]
    width, sides = fit.window_width(lag + lead)
    assert width == pytest.approx(38.75e-12)
    assert sides == pytest.approx([38.75e-12, 43.75e-12])
    swapped = [(-offset, flag) for offset, flag in lag + lead]
    width, sides = fit.window_width(swapped)
    assert width == pytest.approx(38.75e-12)
    assert sides == pytest.approx([43.75e-12, 38.75e-12])


@pytest.mark.parametrize("flags", [
    [(30e-12, True), (40e-12, True), (-30e-12, False), (-40e-12, True)],
    [(30e-12, False), (40e-12, False), (-30e-12, False), (-40e-12, True)],
    [(30e-12, False), (35e-12, True), (40e-12, False), (-30e-12, False), (-40e-12, True)],
])
def test_window_outside_the_scan_or_folded_fails(flags):
    with pytest.raises(MeasurementError):
        fit.window_width(flags)


def square(time, edges, vdd=1.8, width=3.2e-9):
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = vdd
    return level


def test_gains_scale_as_frequency_cubed():
    band_hz = [5.4e9 - 50e6 * k for k in range(16)]
    gains = fit.gains(band_hz, 8, 200e6)
    assert gains[8] == pytest.approx(200e6)
    assert gains[0] == pytest.approx(200e6 * (5.4 / 5.0) ** 3)


def test_wake_settling():
    assert fit.settling(-15000.0, -15000.0 * math.exp(-1), 48e-9) == pytest.approx(48e-9)
    assert fit.settling(-15000.0, -16000.0, 48e-9) == 0.0
    assert fit.settling(-15000.0, 2000.0, 48e-9) == 0.0


def test_integrator_rate_known_answer():
    rate, offset = fit.integrator_rate(600.0, -500.0, 0.05)
    assert rate == pytest.approx(11000.0, rel=1e-9)
    assert offset == pytest.approx(-100.0 / 22000.0, rel=1e-9)
    rate, offset = fit.integrator_rate(500.0, -600.0, 0.05)
    assert rate == pytest.approx(11000.0, rel=1e-9)
    assert offset == pytest.approx(100.0 / 22000.0, rel=1e-9)


def test_integrator_rate_with_offset_past_the_step():
    # both slopes negative: the offset lies beyond +50 mV, and the rate still comes from their difference
    rate, offset = fit.integrator_rate(-100.0, -1200.0, 0.05)
    assert rate == pytest.approx(11000.0)
    assert offset == pytest.approx(0.05 + 0.05 * 200.0 / 1100.0)


@pytest.mark.parametrize("rise, fall, step", [
    (-500.0, 600.0, 0.05),
    (500.0, 500.0, 0.05),
    (600.0, -500.0, 0.0),
    (600.0, -500.0, -0.05),
    ("abc", -500.0, 0.05),
    (600.0, float("nan"), 0.05),
    (None, -500.0, 0.05),
])
def test_integrator_rate_swapped_or_garbled_fail(rise, fall, step):
    with pytest.raises(MeasurementError):
        fit.integrator_rate(rise, fall, step)


def test_track_rate_output():
    text = (pathlib.Path(__file__).parent / "cases" / "track_rate.log").read_text()
    names = ["up_start", "up_end", "down_start", "down_end"]
    found = fit.figures(text, names)
    span = fit.TRACK_DWELL - fit.TRACK_SETTLE - 0.1e-6
    rise = (found["up_end"] - found["up_start"]) / span
    fall = (found["down_end"] - found["down_start"]) / span
    rate, offset = fit.integrator_rate(rise, fall, fit.TRACK_STEP)
    assert rate == pytest.approx(3070, rel=0.01)
    assert abs(offset) < 0.01
    with pytest.raises(MeasurementError):
        fit.figures(text.replace("fit down_end", "fit down_stop"), names)

def latency_run(late_delay=600e-12, fb_at=16.4e-9, sampled_at=9.7e-9, columns=None):
    time = np.arange(0, 18e-9, 1e-12)

    def rising(*edges, width=200e-12):
        wave = np.zeros(time.size)
        for edge in edges:
            wave[(time >= edge) & (time < edge + width)] = 1.8
        return wave

    references = (3.2e-9, 9.6e-9, 16.0e-9)
    table = {
        "time": time,
        "v(ref)": rising(*references, width=3.2e-9),
        "v(late)": rising(*(edge + late_delay for edge in references), width=3.2e-9),
        "v(fb)": rising(fb_at),
        "v(xretime.sampled)": rising(sampled_at, width=8e-9),
        "v(clk2)": rising(*(0.15e-9 + 0.4e-9 * np.arange(44))),
    }
    if columns is not None:
        table = {name: table[name] for name in columns}
    return table


def test_first_edge_known_answer():
    # fb 200 ps ahead of the replica's edge, and 50 ps from the sampled release to clk2
    latency, error = fit.first_edge(latency_run())
    assert error == pytest.approx(-200e-12, abs=2e-12)
    assert latency == pytest.approx(-250e-12, abs=2e-12)


def test_first_edge_follows_the_replica_not_the_pad():
    _, error = fit.first_edge(latency_run(late_delay=300e-12))
    assert error == pytest.approx(100e-12, abs=2e-12)
    latency, _ = fit.first_edge(latency_run(fb_at=16.7e-9, sampled_at=9.9e-9))
    assert latency == pytest.approx(100e-12 - 250e-12, abs=2e-12)


@pytest.mark.parametrize("run", [
    latency_run(columns=["time", "v(ref)", "v(fb)", "v(xretime.sampled)", "v(clk2)"]),
    latency_run(late_delay=-3.3e-9),
    latency_run(late_delay=7e-9),
    latency_run(sampled_at=3.3e-9),
    latency_run(sampled_at=16.1e-9),
    latency_run(fb_at=20e-9),
])
def test_first_edge_without_its_edges_fails(run):
    with pytest.raises(MeasurementError):
        fit.first_edge(run)


def test_filter_fit_takes_out_the_hold():
    frequency = np.logspace(4, 8, 41)
    held = 1 / (1 / impedance(frequency, 15.6e3, 40.3e-12, 3.02e-12) + 1 / 10e6)
    r, c1, c2 = fit.fit_filter(frequency, held, 10e6)
    assert (r, c1, c2) == pytest.approx((15.6e3, 40.3e-12, 3.02e-12), rel=1e-3)
    with pytest.raises(MeasurementError):
        fit.fit_filter(frequency, held, -10e6)
    with pytest.raises(MeasurementError):
        fit.fit_filter(frequency, held, float("nan"))


# held-error pump run

HOLD_CURRENT = 127e-6
HOLD_CAPACITANCE = 150e-15
HOLD_FEEDBACK = [0.8, -0.5]
HOLD_FEEDFORWARD = [-0.7, 4.6, 2.1]


def held_run(current=HOLD_CURRENT, capacitance=HOLD_CAPACITANCE, sign=1):
    """A held-error run whose charges and dummy node follow the fit's own equations: vctrl takes
    each cycle's charge on 3 pF, and the dummy node's excess answers vctrl's steps."""
    offsets = ([0.0] * fit.HOLD_LOCKED + [sign * 20e-12] * fit.HOLD_CYCLES
               + [-sign * 20e-12] * fit.HOLD_CYCLES + [0.0] * fit.HOLD_AFTER)
    reference = 5e-9 + 6.4e-9 * np.arange(len(offsets))
    vctrl, excess, charges = [0.9], [0.0], []
    steps = [0.0, 0.0, 0.0]
    history = [0.0, 0.0]
    for k, offset in enumerate(offsets):
        charges.append(current * offset + capacitance * excess[-1])
        vctrl.append(vctrl[-1] + charges[-1] / 3e-12)
        steps = [vctrl[-1] - vctrl[-2]] + steps[:-1]
        value = sum(a * x for a, x in zip(HOLD_FEEDBACK, history)) + sum(b * s for b, s in zip(HOLD_FEEDFORWARD, steps))
        history = [value] + history[:-1]
        excess.append(value)
    # samples 0.3 ns before each edge, each cycle's charge as a 0.5 ns pulse 0.2 ns after its edge
    time = np.arange(0.0, reference[-1] + 3e-9, 10e-12)
    current_wave = np.zeros(time.size)
    for edge, charge in zip(reference, charges):
        current_wave[(time >= edge + 0.2e-9) & (time < edge + 0.7e-9)] = charge / 0.5e-9
    index = np.searchsorted(reference, time - 0.7e-9, side="right")
    table = {"time": time, "v(vctrl)": np.array(vctrl)[index], "i(vcharge)": current_wave,
             "v(buf)": np.array(vctrl)[index] + 1e-3 + np.array(excess)[index]}
    return table, list(reference), offsets


def test_pump_hold_known_answer():
    table, reference, offsets = held_run()
    found = fit.analyse_hold(table, reference, offsets)
    assert found["current_a"] == pytest.approx(HOLD_CURRENT, rel=0.02)
    assert found["dummy_charge_f"] == pytest.approx(HOLD_CAPACITANCE, rel=0.05)
    assert found["dummy_feedback"] == pytest.approx(HOLD_FEEDBACK, abs=0.05)
    assert found["dummy_feedforward"] == pytest.approx(HOLD_FEEDFORWARD, abs=0.1)


def test_pump_hold_either_sign_first():
    table, reference, offsets = held_run(sign=-1)
    found = fit.analyse_hold(table, reference, offsets)
    assert found["current_a"] == pytest.approx(HOLD_CURRENT, rel=0.02)
    assert found["dummy_charge_f"] == pytest.approx(HOLD_CAPACITANCE, rel=0.05)


def test_pump_hold_rejects_garbled_runs():
    table, reference, offsets = held_run()
    with pytest.raises(MeasurementError):
        fit.analyse_hold({name: value for name, value in table.items() if name != "v(buf)"}, reference, offsets)
    with pytest.raises(MeasurementError):
        fit.analyse_hold(table, reference, offsets[:-1])
    short = {name: value[: value.size // 2] for name, value in table.items()}
    with pytest.raises(MeasurementError):
        fit.analyse_hold(short, reference, offsets)
    reversed_pump = dict(table, **{"i(vcharge)": -table["i(vcharge)"]})
    with pytest.raises(MeasurementError):
        fit.analyse_hold(reversed_pump, reference, offsets)



# lock and latency decks

def capture(monkeypatch, build):
    decks = []

    def session(title, body, name, levels=(), pauses=0):
        decks.append(body)
        raise RuntimeError("stop after the deck")

    monkeypatch.setattr(fit, "session", session)
    monkeypatch.setattr(fit.ngspice, "corner", lambda: {"corner": "tt", "vdd": 1.8, "temp": 27.0})
    with pytest.raises(RuntimeError):
        build()
    return decks[0]


def test_lock_run_resets_once_before_its_transient(monkeypatch):
    deck = capture(monkeypatch, fit.pfd_ripple_window)
    control = deck[deck.index(".control"):]
    assert control.count("reset") == 1 and control.count("\ntran ") == 1
    assert control.index("reset") < control.index("\ntran ")

def test_latency_resets_once_then_alters_the_tank_between_phases(monkeypatch):
    deck = capture(monkeypatch, fit.latency)
    assert "alterparam" not in deck and "{delay}" not in deck
    assert "vtankp sourcep 0 sin(1.0 0.5 5e9 0 0 0)" in deck
    runs = deck[deck.index(".control"):].split("\ntran ")
    assert len(runs) == fit.LATENCY_PHASES + 1
    assert "reset" in runs[0] and not any("reset" in run for run in runs[1:])
    for phase, before in enumerate(runs[:-1]):
        delay = "%g" % (phase * 200e-12)
        assert "alter @vtankp[sin] = [ 1.0 0.5 5e9 %s 0 0 ]" % delay in before
        assert "alter @vtankn[sin] = [ 1.0 0.5 5e9 %s 0 180 ]" % delay in before
        assert "wrdata fit_latency%d.dat" % phase in runs[phase + 1]


def test_latency_without_its_runs_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "session", lambda *args, **kwargs: "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        fit.latency()
    (tmp_path / "fit_latency0.dat").write_text("time v(ref)\n0 0\n1e-9 garbled\n")
    with pytest.raises(MeasurementError):
        fit.latency()


# the window scan's printed decisions

SCAN = ("fit scanned = 3\nfit offset_0 = 3.5e-11\nfit flag_0 = 0\nfit offset_1 = 4.25e-11\nfit flag_1 = 1\n"
        "fit offset_2 = -3.75e-11\nfit flag_2 = 1\n")


def test_scanned_flags_read_in_order():
    assert fit.scanned_flags(SCAN) == [(35e-12, False), (42.5e-12, True), (-37.5e-12, True)]


@pytest.mark.parametrize("output", [
    SCAN.replace("scanned = 3", "scanned = 2.5"),
    SCAN.replace("scanned = 3", "scanned = 0"),
    SCAN.replace("scanned = 3", "scanned = 9"),
    SCAN.replace("fit offset_2 = -3.75e-11\n", ""),
    SCAN.replace("flag_1 = 1", "flag_1 = 0.5"),
    SCAN.replace("offset_1 = 4.25e-11", "offset_1 = 4.25e-1x"),
    SCAN[:-1],
    "fit offset_0 = 3.5e-11\nfit flag_0 = 0\n",
])
def test_scanned_flags_refuse_a_garbled_or_cut_scan(output):
    with pytest.raises(MeasurementError):
        fit.scanned_flags(output)


def test_lock_run_bisects_each_side_within_its_cycles(monkeypatch):
    deck = capture(monkeypatch, fit.pfd_ripple_window)
    control = deck[deck.index(".control"):]
    # one pause set at a time, no more cycles than two bisections of the 13 errors need
    assert control.count("stop when time > $&pause") == 2
    assert control.count("delete all") == 1
    assert "if cycle = %d" % (2 * fit.SCAN_CYCLES) in control
    assert 2 ** fit.SCAN_CYCLES >= len(fit.WINDOW_STEPS) + 1
    assert control.count("echo \"fit offset_") == 2 * fit.SCAN_CYCLES
