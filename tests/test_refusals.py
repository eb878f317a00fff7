import dataclasses
import math
import pathlib
import re
import subprocess

import pytest

from bench import agreement, fit, ngspice, tune, tuning
from bench.measure import MeasurementError, read_table
from model import agreement as model_agreement
from model import coldstart, relock
from model.loop import Loop
from model.parameters import ParameterError, Parameters

CASES = pathlib.Path(__file__).parent / "cases"


def nominal(**changes):
    values = dict(corner="nokit", band_hz=[5.0e9 - (code - 8) * 47e6 for code in range(16)],
                  kvco_hz_per_v=[200e6] * 16, vmid_v=0.85, up_a=150e-6, down_a=150e-6, reset_s=300e-12,
                  leakage_a=0.0, r_ohm=15e3, c1_f=40e-12, c2_f=2.5e-12, latency_s=0.0, window_s=40e-12,
                  droop_v_per_s=0.0, park_offset_v=0.0)
    values.update(changes)
    return Parameters(**values)


# results files: each reads whole, and refuses the same text cut in its last number

def table_column(path):
    return read_table(path)["v(ref)"][-1]


def columns_column(path):
    return fit.read_columns(path)["zi"][-1]


def susceptance_column(path):
    return tuning.read_susceptance(path)[1][-1]


def series_column(path):
    return agreement.read_series(path)[1][-1]


def logged_value(path):
    return float(agreement.logged(path.parent, ["band_code", "vctrl_preset_v"])["vctrl_preset_v"])


READERS = [
    (table_column, "wrdata.txt", " time v(ref)\n 0 0\n 1e-10 0.9\n 2e-10 1.8e-05\n", 1.8e-05),
    (columns_column, "fit_filter.dat", "frequency zr zi\n1e4 1 -2\n1e5 3 -4.5e-03\n", -4.5e-03),
    (susceptance_column, "coil_ac.dat", " frequency coil\n 4e9 -0.03\n 5e9 -0.025\n 6e9 -2.0e-02\n", -2.0e-02),
    (series_column, "phase_error.csv", "time_s,error_s\n1e-9,2e-12\n2e-9,1e-12\n3e-9,5.0e-13\n", 5.0e-13),
    (logged_value, "command.log",
     "ngspice start loop_preset: tstop 1e-07 s\nband_code = 8\nvctrl_preset_v = 7.386e-01\n", 0.7386),
]


@pytest.mark.parametrize("reader, name, text, last", READERS)
def test_results_file_reads_whole(tmp_path, reader, name, text, last):
    path = tmp_path / name
    path.write_text(text)
    assert reader(path) == pytest.approx(last, rel=1e-9)


@pytest.mark.parametrize("reader, name, text, last", READERS)
def test_results_file_cut_short_is_refused(tmp_path, reader, name, text, last):
    # the cut value still reads as a number, a power of ten or more away
    path = tmp_path / name
    path.write_text(text[:-2])
    with pytest.raises(MeasurementError, match=re.escape(name) + ".*cut short"):
        reader(path)


@pytest.mark.parametrize("reader, name, text, last", READERS)
def test_empty_results_file_is_refused(tmp_path, reader, name, text, last):
    path = tmp_path / name
    path.write_text("\n")
    with pytest.raises(MeasurementError, match=re.escape(name)):
        reader(path)


# ngspice's output

def fake_ngspice(monkeypatch, stdout, returncode=0, stderr=""):
    def run(command, **options):
        return subprocess.CompletedProcess(command, returncode, stdout, stderr)
    monkeypatch.setattr(ngspice.subprocess, "run", run)


DECK = "resistor\nr1 a 0 1k\n.tran 1n 20u\n.end\n"


def test_ngspice_output_reads_whole(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Circuit: resistor\nfit up = 1.47e-04\n")
    output = ngspice.run(DECK, "nokit_run", folder=tmp_path)
    assert fit.figures(output, ["up"]) == {"up": 1.47e-04}


@pytest.mark.parametrize("stdout", ["Circuit: resistor\nfit up = 1.47e-0", "", "\n\n"])
def test_ngspice_output_cut_short_or_empty_is_refused(tmp_path, monkeypatch, stdout):
    fake_ngspice(monkeypatch, stdout)
    with pytest.raises(ngspice.SimulationError, match="nokit_run"):
        ngspice.run(DECK, "nokit_run", folder=tmp_path)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(nokit)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node out",
    "Error on line 3 : xdut a b nokit_cell",
])
def test_ngspice_error_names_its_whole_line(tmp_path, monkeypatch, line):
    fake_ngspice(monkeypatch, "Circuit: resistor\n\n  %s  \nNo. of Data Rows : 1\n" % line)
    with pytest.raises(ngspice.SimulationError) as error:
        ngspice.run(DECK, "nokit_run", folder=tmp_path)
    assert "nokit_run: ngspice failed (%s)" % line in str(error.value)


def test_ngspice_error_on_its_standard_error(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Circuit: resistor\n", returncode=1, stderr="Fatal error: nokit.spice not found\n")
    with pytest.raises(ngspice.SimulationError, match=re.escape("(Fatal error: nokit.spice not found)")):
        ngspice.run(DECK, "nokit_run", folder=tmp_path)


def test_resistor_in_ngspice(tmp_path):
    # 1 V across 2 kohm draws 0.5 mA, which ngspice reports flowing into the source's plus node
    deck = "resistor\nv1 a 0 1\nr1 a 0 2k\n.control\nop\necho \"fit i = $&i(v1)\"\ntran 1n 10n\n.endc\n.end\n"
    found = fit.figures(ngspice.run(deck, "resistor", folder=tmp_path), ["i"])
    assert found["i"] == pytest.approx(-0.5e-3, rel=1e-9)


# tune and fit figures

def test_tune_output_reads_whole():
    conductance, susceptance = tune.parse("tune_run 0 1.000000e-03 3.141593e-02\n", 1)
    assert tune.quality(conductance, susceptance)[0] == pytest.approx(31.41593, rel=1e-6)


@pytest.mark.parametrize("text", [
    "tune_run 0 1.000000e-03 3.141593e-0",
    "tune_run 0 1.000000e-03 3.1415",
    "tune_run 0 1.000000e-03\n",
    "tune_run 0 1.000000e-03 3.141593e\n",
    "tune_run 0 1.000000e-03 3.141593e-02 S\n",
    "tune_run 0 1.000000e-03 3.141593e-02\ntune_run 0 1.000000e-03 3.141593e-02\n",
])
def test_tune_output_cut_or_garbled_is_refused(text):
    with pytest.raises(MeasurementError):
        tune.parse(text, 1)


def test_tune_output_cut_in_a_susceptance_is_refused():
    # run 1's susceptance lost its exponent, which would give a Q of 3141.5
    with pytest.raises(MeasurementError, match="cut short.*3.1415"):
        tune.parse((CASES / "tune_output_truncated.txt").read_text(), 2)


def test_fit_figures_read_whole():
    assert fit.figures("fit up = 1.47e-04\nfit down = -2.5e-06\n", ["up", "down"]) == {"up": 1.47e-04,
                                                                                     "down": -2.5e-06}


@pytest.mark.parametrize("text", [
    "fit up = 1.47e-04\nfit down = 2.5e-0",
    "fit up = 1.47e-04\nfit down = 2.5e-06 A\n",
    "fit up = 1.47e-04\nfit down = 2.5e\n",
    "fit up = 1.47e-04\nfit down =\n",
])
def test_fit_figures_cut_or_garbled_are_refused(text):
    with pytest.raises(MeasurementError, match="down|cut short"):
        fit.figures(text, ["up", "down"])


# ngspice's log lines

@pytest.mark.parametrize("text, stop", [
    (".tran 1n 20u\n", 20e-6),
    (".control\ntran 4e-12 1.2345e-06 0 1e-11\n.endc\n", 1.2345e-6),
    ("  TRAN 10N 60.0015US 0 50N\n", 60.0015e-6),
    (".tran 1n 2u\n.control\ntran 1p 5n\nmeas tran x find v(a) at=1m\ntran 1p 3n\n.endc\n", 2e-6),
    (".tran 1n {stop}\n.control\ntran 1p 5n\n.endc\n", 5e-9),
])
def test_stop_time_of_a_deck(text, stop):
    assert ngspice.stop_time(text) == pytest.approx(stop, rel=1e-12)


@pytest.mark.parametrize("text", ["resistor\n.op\n.end\n", ".control\nop\nmeas tran x find v(a) at=1u\n.endc\n",
                                  ".tran 1n {stop}\n"])
def test_stop_time_without_a_transient_is_unknown(text):
    assert ngspice.stop_time(text) is None


def test_log_lines_form():
    assert ngspice.started("loop_settle", 1.234e-6) == "ngspice start loop_settle: tstop 1.23e-06 s"
    assert ngspice.started("fit_vmid", None) == "ngspice start fit_vmid: tstop unknown"
    assert (ngspice.ended("loop_settle", 1.234e-6, 12.34, 12.46)
            == "ngspice end loop_settle: tstop 1.23e-06 s, cpu 12.3 s, wall 12.5 s")
    assert ngspice.ended("fit_vmid", None, 0.0, 0.01, failed=True).endswith("tstop unknown, cpu 0.0 s, wall 0.0 s, failed")


def test_log_lines_of_a_run_hold_no_figure(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, "Circuit: resistor\nfit up = 1.47e-04\n")
    ngspice.run(DECK, "nokit_run", folder=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "ngspice start nokit_run: tstop 2e-05 s"
    assert re.fullmatch(r"ngspice end nokit_run: tstop 2e-05 s, cpu \d+\.\d s, wall \d+\.\d s", lines[1])
    for line in lines:
        assert "=" not in line
        assert not agreement.FIGURE.search(line) and not fit.FIGURE.search(line)


def test_failed_run_still_logs_its_end(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, "Error: no such vector v(nokit)\n", returncode=1)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK, "nokit_run", folder=tmp_path)
    assert capsys.readouterr().out.splitlines()[-1].endswith(", failed")


# model parameters

def test_reference_of_one_hertz_is_refused_at_once():
    with pytest.raises(ParameterError, match="N f_ref"):
        nominal(f_ref_hz=1.0)
    with pytest.raises(ParameterError, match="N f_ref"):
        dataclasses.replace(nominal(), f_ref_hz=1.0)


@pytest.mark.parametrize("bands", [
    [6.0e9 - k * 10e6 for k in range(16)],
    [4.9e9 - k * 10e6 for k in range(16)],
])
def test_bands_that_miss_the_target_are_refused_before_a_run_that_must_lock(bands):
    parameters = nominal(band_hz=bands)
    with pytest.raises(ParameterError, match="lies outside the bands"):
        parameters.check_bands()
    with pytest.raises(ParameterError, match="lies outside the bands"):
        relock.cases(parameters, [0.0], band=8)
    loop = Loop(parameters, band=8)
    with pytest.raises(ParameterError, match="lies outside the bands"):
        relock.wake(loop, 0.0, 0.0)
    assert loop.time == 0.0
    with pytest.raises(ParameterError, match="lies outside the bands"):
        model_agreement.model_errors(parameters, 8, parameters.vmid_v, 0.0, 1e-8, 0.0, 20e-9, 40e-9)


def test_bands_that_miss_the_target_still_fail_a_cold_start_calibration():
    result = coldstart.cold_start(nominal(band_hz=[6.0e9 - k * 10e6 for k in range(16)]))
    assert result.cal_fail and result.time_s is None


def test_bands_that_reach_the_target_only_at_a_window_end_are_taken():
    # band 15 at 5.085 GHz less 200 MHz/V over the 0.45 V below vmid reaches 4.995 GHz
    assert nominal(band_hz=[5.6e9 - k * 34.33e6 for k in range(16)]).check_bands().band_hz[15] == \
        pytest.approx(5.08505e9)
    with pytest.raises(ParameterError):
        nominal(band_hz=[5.6e9 - k * 33.9e6 for k in range(16)]).check_bands()


@pytest.mark.parametrize("latency", [6.5e-9, -6.5e-9, 6.4e-9])
def test_latency_over_a_reference_period_is_refused(latency):
    with pytest.raises(ParameterError, match="latency_s"):
        nominal(latency_s=latency)


def test_first_edge_error_over_a_period_is_refused_before_the_wake_steps():
    loop = Loop(nominal(), band=8)
    with pytest.raises(ParameterError, match="latency_s"):
        relock.wake(loop, 7e-9, 0.0)
    assert loop.time == 0.0


@pytest.mark.parametrize("ppm", [math.nan, math.inf, "12", None])
def test_wake_error_that_is_not_a_finite_number_is_refused(ppm):
    with pytest.raises(ParameterError, match="wake_error_ppm"):
        nominal(wake_error_ppm=ppm)
    with pytest.raises(ParameterError, match="wake_error_ppm"):
        relock.wake(Loop(nominal(), band=8), 0.0, ppm)


@pytest.mark.parametrize("name", ["model_tt.json", "model_ss_hot.json", "model_ff_cold.json"])
def test_real_parameters_are_taken(name):
    parameters = Parameters.from_json(CASES / name)
    assert parameters.n_divide * parameters.f_ref_hz == pytest.approx(5.0e9)
    assert abs(parameters.latency_s) < parameters.period_s


# pauses of a run's own stop commands

PAUSED = "Circuit: resistor\ntran simulation interrupted\nsimulation interrupted\nfit up = 1.47e-04\n"


def test_run_paused_as_often_as_named_reads_whole(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, PAUSED)
    assert fit.figures(ngspice.run(DECK, "nokit_run", folder=tmp_path, pauses=2), ["up"]) == {"up": 1.47e-04}
    counted = ngspice.run(DECK, "nokit_run", folder=tmp_path, pauses=lambda text: text.count("interrupted"))
    assert fit.figures(counted, ["up"]) == {"up": 1.47e-04}


@pytest.mark.parametrize("pauses", [0, 1, 3, lambda text: 1])
def test_pause_not_named_is_refused(tmp_path, monkeypatch, pauses):
    fake_ngspice(monkeypatch, PAUSED)
    with pytest.raises(ngspice.SimulationError, match="nokit_run: ngspice paused 2 times"):
        ngspice.run(DECK, "nokit_run", folder=tmp_path, pauses=pauses)


def test_pause_does_not_hide_an_error(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, PAUSED + "Error: no such vector v(nokit)\n")
    with pytest.raises(ngspice.SimulationError, match=re.escape("(Error: no such vector v(nokit))")):
        ngspice.run(DECK, "nokit_run", folder=tmp_path, pauses=2)


def test_lock_run_pauses_as_often_as_it_prints_scan_cycles():
    assert fit.scan_count("fit scanned = 7\n") == 7
    with pytest.raises(MeasurementError):
        fit.scan_count("fit scanned = 7")


def test_error_named_before_the_pauses_are_counted(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Circuit: resistor\ntran simulation interrupted\nError: no such vector v(nokit)\n")
    with pytest.raises(ngspice.SimulationError, match=re.escape("(Error: no such vector v(nokit))")):
        ngspice.run(DECK, "nokit_run", folder=tmp_path, pauses=lambda text: fit.scan_count(text))
