import pathlib

import pytest

from model import coldstart, relock, transfer
from model.parameters import Parameters

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture(params=["tt", "ss_hot", "ff_cold"])
def parameters(request):
    return Parameters.from_json(CASES / ("model_%s.json" % request.param))


def test_case_names_its_run(parameters):
    path = CASES / ("model_%s.json" % parameters.corner)
    assert "model bench at %s" % parameters.corner in Parameters.note(path)


def test_case_meets_bandwidth_and_peaking(parameters):
    kvco = parameters.kvco_hz_per_v[relock.nearest_band(parameters)]
    bandwidth, peaking = transfer.response(parameters, kvco)
    assert 2e6 < bandwidth < 5e6 and peaking < 2


def test_case_starts_cold(parameters):
    result = coldstart.cold_start(parameters)
    assert not result.cal_fail and result.time_s < 40e-6
