import json
import sys

import pytest

from model.parameters import ParameterError
from tb import parameters

sys.path.insert(0, str(parameters.CASES.parent.parent / "tb"))
import harness  # noqa: E402


def bands_around(offset_hz):
    """Band 7 offset_hz from 5.0 GHz, the others 47 MHz apart."""
    return [5.0e9 + (7 - code) * 47e6 + offset_hz for code in range(16)]


def test_nominal_parameters_centre_code_8():
    nominal = parameters.nominal_parameters("tt")
    assert parameters.target_hz(nominal) == 5.0e9
    assert parameters.nearest_band(nominal) == 8
    assert nominal.band_hz[7] - nominal.band_hz[8] == pytest.approx(47e6)


@pytest.mark.parametrize("offset, near, far", [(8e6, 7, 8), (-8e6, 7, 6), (30e6, 8, 7),
                                               (-30e6, 6, 7)])
def test_nearest_band_either_side(offset, near, far):
    moved = parameters.with_bands(parameters.nominal_parameters("tt"), bands_around(offset))
    assert parameters.nearest_band(moved) == near
    assert parameters.acceptable_band(moved, near)
    assert not parameters.acceptable_band(moved, far)


def test_band_within_a_final_count_is_accepted():
    # band 7 is 18 MHz above, band 8 29 MHz below: 11 MHz apart, more than one count of 9.8 MHz
    moved = parameters.with_bands(parameters.nominal_parameters("tt"), bands_around(18e6))
    assert parameters.acceptable_band(moved, 7)
    assert not parameters.acceptable_band(moved, 8)
    # band 7 is 20 MHz above, band 8 27 MHz below: 7 MHz apart
    moved = parameters.with_bands(parameters.nominal_parameters("tt"), bands_around(20e6))
    assert parameters.acceptable_band(moved, 7)
    assert parameters.acceptable_band(moved, 8)
    assert not parameters.acceptable_band(moved, 9)


def test_corner_parameters_fall_back_to_nominal(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters, "CASES", tmp_path)
    found, source = parameters.corner_parameters("ss_hot")
    assert found == parameters.nominal_parameters("ss_hot")
    assert "model_ss_hot.json" in source and "must replace" in source


def test_corner_parameters_read_a_generated_file(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters, "CASES", tmp_path)
    written = parameters.with_bands(parameters.nominal_parameters("ff_cold"), bands_around(5e6))
    written.to_json(tmp_path / "model_ff_cold.json", "model bench at ff_cold")
    found, source = parameters.corner_parameters("ff_cold")
    assert found == written
    assert "model bench at ff_cold" in source


@pytest.mark.parametrize("content", ["", "{", json.dumps({"corner": "tt"}), json.dumps([1, 2])])
def test_corner_parameters_reject_a_garbled_file(tmp_path, monkeypatch, content):
    monkeypatch.setattr(parameters, "CASES", tmp_path)
    (tmp_path / "model_tt.json").write_text(content)
    with pytest.raises(ParameterError):
        parameters.corner_parameters("tt")


def test_status_fields():
    assert harness.status_fields(0x185) == {"state": 5, "band": 8, "lock": 1, "cal_fail": 0,
                                            "lost": 0}
    assert harness.status_fields(0x6A8) == {"state": 8, "band": 10, "lock": 0, "cal_fail": 1,
                                            "lost": 1}
