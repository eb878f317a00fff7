import math
import pathlib

import numpy as np
import pytest

from bench import agreement as bench_agreement
from bench.measure import MeasurementError
from model import agreement, relock

from test_model import nominal

CASES = pathlib.Path(__file__).parent / "cases"
STEP_TIME = 60e-9
SETTLING = dict(start_times_s=[5e-9, 100e-9, 200e-9, 400e-9], start_error_ppm=[-1200.0, -500.0, -150.0, 0.0])


# phase-error series

def test_read_series_known_answer():
    times, errors = bench_agreement.read_series(CASES / "phase_error_small.csv")
    assert times.size == 6
    assert times[1] - times[0] == pytest.approx(6.4e-9)
    assert errors[0] == pytest.approx(85.8e-12)
    assert errors[-1] == pytest.approx(-10.2e-12)


def test_garbled_series_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench_agreement.read_series(CASES / "phase_error_garbled.csv")
    with pytest.raises(MeasurementError):
        bench_agreement.read_series(tmp_path / "missing.csv")
    lines = (CASES / "phase_error_small.csv").read_text().splitlines()
    for name, text in [("header", "\n".join(["error_s,time_s"] + lines[1:])),
                       ("order", "\n".join(lines[:1] + lines[:0:-1])),
                       ("short", "\n".join(lines[:3])),
                       ("nan", "\n".join(lines[:2] + ["4.7e-08,nan"] + lines[3:]))]:
        path = tmp_path / (name + ".csv")
        path.write_text(text + "\n")
        with pytest.raises(MeasurementError):
            bench_agreement.read_series(path)


# oscillator settling after start

def settling_swing(error, tau, stop, f0=5.0e9, step=4e-12):
    time = np.arange(0.0, stop, step)
    phase = f0 * time + f0 * error * tau * (1.0 - np.exp(-time / tau))
    return time, np.sin(2 * math.pi * phase)


def test_start_settling_known_answer():
    tau = 30e-9
    time, swing = settling_swing(-1000e-6, tau, 400e-9)
    times, errors = bench_agreement.start_settling(time, swing)
    assert times[0] == pytest.approx(5e-9)
    assert times[1] - times[0] == pytest.approx(10e-9)
    # mean of the error over the first 10 ns window
    expected = -1000.0 * tau / 10e-9 * (1 - math.exp(-10e-9 / tau))
    assert errors[0] == pytest.approx(expected, rel=0.03)
    assert errors[3] == pytest.approx(-1000.0 * math.exp(-35e-9 / tau), rel=0.05)
    assert abs(errors[-1]) < 1


def test_fast_start_reads_positive():
    time, swing = settling_swing(+500e-6, 30e-9, 400e-9)
    _, errors = bench_agreement.start_settling(time, swing)
    assert errors[0] > 200


def test_settle_run_too_short_or_dead_fails():
    time, swing = settling_swing(-1000e-6, 30e-9, 110e-9)
    with pytest.raises(MeasurementError):
        bench_agreement.start_settling(time, swing)
    time, swing = settling_swing(-1000e-6, 30e-9, 400e-9)
    swing[(time > 50e-9) & (time < 70e-9)] = 0.5
    with pytest.raises(MeasurementError):
        bench_agreement.start_settling(time, swing)


# tuning curve and detector pulse

def test_gain_known_answer():
    grid = np.linspace(0.40, 1.30, 10)
    curve = 4.9 + 0.2 * (grid - 0.4) + 0.1 * (grid - 0.4) ** 2
    assert bench_agreement.gain(grid, curve, 0.7386) == pytest.approx(1e9 * (0.2 + 0.2 * 0.3386), rel=1e-6)


def test_gain_of_a_falling_band_or_outside_the_grid_fails():
    grid = np.linspace(0.40, 1.30, 10)
    with pytest.raises(MeasurementError):
        bench_agreement.gain(grid, 5.0 - 0.2 * grid, 0.8)
    with pytest.raises(MeasurementError):
        bench_agreement.gain(grid, 4.9 + 0.2 * grid, 1.35)


def test_chord_gain_known_answer():
    grid = np.linspace(0.40, 1.30, 10)
    curve = 4.9 + 0.2 * (grid - 0.4) + 0.1 * (grid - 0.4) ** 2
    # the chord of a parabola is its slope at the middle of the swing
    assert bench_agreement.chord_gain(grid, curve, 0.86, 0.895) == pytest.approx(1e9 * (0.2 + 0.2 * 0.4775), rel=1e-6)
    assert bench_agreement.chord_gain(grid, curve, 0.70, 0.90) > bench_agreement.chord_gain(grid, curve, 0.60, 0.80)
    assert bench_agreement.chord_gain(grid, curve, 0.8, 0.8005) == pytest.approx(1e9 * (0.2 + 0.2 * 0.40025), rel=1e-6)


def test_chord_gain_rejects_a_reversed_or_outside_swing():
    grid = np.linspace(0.40, 1.30, 10)
    curve = 4.9 + 0.2 * grid
    with pytest.raises(MeasurementError):
        bench_agreement.chord_gain(grid, curve, 0.9, 0.8)
    with pytest.raises(MeasurementError):
        bench_agreement.chord_gain(grid, curve, 0.3, 0.8)
    with pytest.raises(MeasurementError):
        bench_agreement.chord_gain(grid, 5.0 - 0.2 * grid, 0.8, 0.9)


def pulses(starts, width, stop=80e-9, step=4e-12):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 1.8
    return time, value


def test_pulse_width_known_answer():
    time, value = pulses([5e-9 + 6.4e-9 * k for k in range(8)], 200e-12)
    assert bench_agreement.pulse_width(time, value, 1.8, 20e-9, 5) == pytest.approx(200e-12, abs=5e-12)


def test_missing_pulse_fails():
    time, value = pulses([5e-9 + 6.4e-9 * k for k in range(8) if k != 6], 200e-12)
    with pytest.raises(MeasurementError):
        bench_agreement.pulse_width(time, value, 1.8, 20e-9, 5)


def write_sweep(folder, name, runs):
    lines = []
    for code, column, vctrl, ghz in runs:
        label = "%s_%d_%d" % (name, code, column)
        lines += ["alter vvctrl dc = %g" % vctrl, "tran 4e-12 4.4e-09 0 4e-12",
                  "let swing = v(tankp) - v(tankn)", "wrdata %s.dat swing" % label, "destroy all"]
        time = np.arange(0.0, 4.4e-9, 4e-12)
        rows = "\n".join("%.6e %.6e" % pair for pair in zip(time, np.sin(2 * math.pi * ghz * 1e9 * time)))
        (folder / (label + ".dat")).write_text("time swing\n" + rows + "\n")
    (folder / (name + ".sp")).write_text("title\n.control\n" + "\n".join(lines) + "\n.endc\n")


def test_read_sweep_known_answer(tmp_path):
    write_sweep(tmp_path, "p_curve", [(8, 0, 0.4, 4.93), (8, 1, 0.5, 4.95), (3, 0, 0.4, 5.2)])
    found = bench_agreement.read_sweep(tmp_path, "p_curve")
    assert sorted(found) == [3, 8]
    assert list(found[8][0]) == [0.4, 0.5]
    assert found[8][1] == pytest.approx([4.93, 4.95], abs=2e-3)


def test_read_sweep_without_runs_or_data_fails(tmp_path):
    (tmp_path / "p_curve.sp").write_text("title\n.end\n")
    with pytest.raises(MeasurementError):
        bench_agreement.read_sweep(tmp_path, "p_curve")
    write_sweep(tmp_path, "q_curve", [(8, 0, 0.4, 4.93)])
    (tmp_path / "q_curve_8_0.dat").unlink()
    with pytest.raises(MeasurementError):
        bench_agreement.read_sweep(tmp_path, "q_curve")


# whole comparison with the block fits replaced by known parameters

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    parameters = nominal(**SETTLING)
    vctrl = relock.lock_vctrl(parameters, 8) + 0.004
    times, errors = agreement.model_errors(parameters, 8, vctrl, 0.0, 40.5e-9, 100e-12, STEP_TIME, 0.6e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench_agreement, "fitted", lambda *args, **kwargs: parameters)

    def write(errors):
        np.savetxt(tmp_path / "phase_error.csv", np.column_stack([times, errors]), delimiter=",",
                   header="time_s,error_s", comments="")
        return tmp_path
    return write, times, errors, vctrl


def test_compare_of_the_same_loop(run_folder):
    write, times, errors, vctrl = run_folder
    figures = bench_agreement.compare(write(errors), {"corner": "tt"}, 8, vctrl, 100e-12, STEP_TIME)
    assert figures["model_error_pct"] < 0.5
    assert figures["start_error_ppm"] == pytest.approx(-1200 + 700 * (40.5 - 5) / 95, rel=1e-3)
    written = np.loadtxt(write(errors) / "model_error.csv", delimiter=",", skiprows=1)
    assert written.shape == (times.size, 3)


def test_compare_finds_a_known_difference(run_folder):
    write, times, errors, vctrl = run_folder
    bumped = errors.copy()
    bumped[np.flatnonzero(times > STEP_TIME)[10]] -= 30e-12
    figures = bench_agreement.compare(write(bumped), {"corner": "tt"}, 8, vctrl, 100e-12, STEP_TIME)
    assert figures["model_error_pct"] == pytest.approx(30, abs=0.5)


def test_compare_of_a_garbled_series_fails(run_folder):
    write, times, errors, vctrl = run_folder
    folder = write(errors)
    text = (folder / "phase_error.csv").read_text().replace("e-", "x-", 1)
    (folder / "phase_error.csv").write_text(text)
    with pytest.raises(MeasurementError):
        bench_agreement.compare(folder, {"corner": "tt"}, 8, vctrl, 100e-12, STEP_TIME)
    lines = write(errors).joinpath("phase_error.csv").read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    (folder / "phase_error.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        bench_agreement.compare(folder, {"corner": "tt"}, 8, vctrl, 100e-12, STEP_TIME)


def test_logged_figures(tmp_path):
    (tmp_path / "command.log").write_text("preset: band 8, preset 0.7386 V\nband_code = 8\nvctrl_preset_v = 0.7386\n")
    found = bench_agreement.logged(tmp_path, ["band_code", "vctrl_preset_v"])
    assert (found["band_code"], found["vctrl_preset_v"]) == ("8", "0.7386")
    with pytest.raises(MeasurementError):
        bench_agreement.logged(tmp_path, ["band_code", "step_ps"])
