import math
import pathlib
import shutil

import numpy as np
import pytest

from bench import ngspice
from bench.measure import MeasurementError
from bench.tune import FREQUENCY, body, parse, quality, runs, worst

CASES = pathlib.Path(__file__).parent / "cases"


def test_quality_known_answer():
    # parallel 1 kohm and 1 pF at 5 GHz
    susceptance = 2 * math.pi * FREQUENCY * 1e-12
    assert quality([1e-3], [susceptance])[0] == pytest.approx(31.416, rel=1e-4)


@pytest.mark.parametrize("conductance, susceptance", [([-1e-3], [0.03]), ([1e-3], [-0.03]), ([0.0], [0.03])])
def test_quality_refuses_a_load_that_is_not_lossy_and_capacitive(conductance, susceptance):
    with pytest.raises(MeasurementError):
        quality(conductance, susceptance)


def test_quality_refuses_unequal_lengths():
    with pytest.raises(MeasurementError):
        quality([1e-3, 2e-3], [0.03])


def test_worst_in_both_orders():
    cases = [(0, 0.4, 0.4), (1, 1.3, 0.4), (2, 0.4, 1.3)]
    assert worst(cases, [30.0, 12.0, 20.0]) == (12.0, (1, 1.3, 0.4))
    assert worst(cases[::-1], [20.0, 12.0, 30.0]) == (12.0, (1, 1.3, 0.4))
    assert worst(cases, [12.0, 30.0, 20.0]) == (12.0, (0, 0.4, 0.4))


def test_runs_cover_every_code_at_both_window_ends():
    cases = runs()
    assert len(cases) == 64
    assert {case[0] for case in cases} == set(range(16))
    assert {(case[1], case[2]) for case in cases} == {(0.4, 0.4), (0.4, 1.3), (1.3, 0.4), (1.3, 1.3)}


def test_parse_reads_runs_in_order():
    text = "tune_run 1 2e-3 0.05\nother line\ntune_run 0 1e-3 0.03\n"
    conductance, susceptance = parse(text, 2)
    assert list(conductance) == [1e-3, 2e-3]
    assert list(susceptance) == [0.03, 0.05]


def test_parse_fails_on_a_missing_run():
    text = (CASES / "tune_output_truncated.txt").read_text()
    with pytest.raises(MeasurementError):
        parse(text, 3)


@pytest.mark.parametrize("text", ["", "tune_run 0 nan 0.03\n", "tune_run 0 1e-3 0.03\ntune_run 5 1e-3 0.03\n"])
def test_parse_fails_on_garbled_output(text):
    with pytest.raises(MeasurementError):
        parse(text, 1)


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")
def test_rc_pair_in_ngspice(tmp_path):
    # 2 kohm across the pair and 0.5 pF from each side to ground: the differential admittance
    # sees 0.25 pF, so Q = 2 pi f R C / 2 = 15.71; a swapped current sign would fail quality()
    dut = ["rpair tankp tankn 2k", "cp tankp 0 0.5p", "cn tankn 0 0.5p"]
    cases = [(0, 0.4, 0.4), (15, 1.3, 1.3)]
    text = "rc pair\n" + body(1.8, cases, dut) + "\n.end\n"
    output = ngspice.run(text, "rc", folder=tmp_path)
    q = quality(*parse(output, len(cases)))
    assert q == pytest.approx(np.full(2, 2 * math.pi * FREQUENCY * 2e3 * 0.25e-12), rel=1e-3)
