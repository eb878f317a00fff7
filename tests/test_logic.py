import pathlib

import pytest

from bench import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RESET_CLEAN = (CASES / "logic_reset_clean.log").read_text()
RESET_TWO = (CASES / "logic_reset_two.log").read_text()
JUNIT = (CASES / "logic_results.xml").read_text()
RECORDS = (CASES / "logic_records.jsonl").read_text()
YOSYS = (CASES / "logic_yosys.log").read_text()


def test_reset_counts_named_unknowns():
    assert logic.parse_reset(RESET_CLEAN) == (0, [])
    assert logic.parse_reset(RESET_TWO) == (2, ["band", "hold"])


@pytest.mark.parametrize("text", [
    "",
    "unknown output band in reset\n",
    "unknowns = 0\nunknowns = 0\n",
    "unknown output band in reset\nunknowns = 0\n",
    "unknowns = 2\nunknown output band in reset\n",
    "unknowns = x\n",
])
def test_reset_rejects_garbled_logs(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_junit_cases_and_messages():
    assert logic.parse_junit(JUNIT) == [
        ("cold_start_tt", None),
        ("loss_of_lock", "status does not report the loss"),
        ("standby_wake", "Traceback: ValueError"),
    ]


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites></testsuites>",
                                  '<testsuites><testcase classname="x"/></testsuites>'])
def test_junit_rejects_garbled_files(text):
    with pytest.raises(logic.BenchError):
        logic.parse_junit(text)


def test_tally_counts_checks_and_crashes():
    failures, notes, cases = logic.tally(logic.parse_junit(JUNIT), logic.parse_records(RECORDS))
    assert cases == 3
    assert failures == [
        ("loss_of_lock", "status does not report the loss"),
        ("loss_of_lock", "no relock"),
        ("standby_wake", "ended without a record: Traceback: ValueError"),
    ]
    assert notes == [("cold_start_tt", "locked 17.56 us after enable")]


def test_tally_counts_a_failed_case_with_an_empty_record():
    records = logic.parse_records('{"case": "loss_of_lock", "failures": [], "notes": []}\n'
                                  '{"case": "cold_start_tt", "failures": [], "notes": []}\n'
                                  '{"case": "standby_wake", "failures": [], "notes": []}\n')
    failures, _, _ = logic.tally(logic.parse_junit(JUNIT), records)
    assert failures == [("loss_of_lock", "status does not report the loss"),
                        ("standby_wake", "Traceback: ValueError")]


def test_tally_rejects_records_of_cases_not_run():
    records = logic.parse_records('{"case": "other", "failures": [], "notes": []}\n')
    with pytest.raises(logic.BenchError):
        logic.tally([("cold_start_tt", None)], records)


@pytest.mark.parametrize("text", [
    "not json\n",
    '{"case": "a", "failures": []}\n',
    '{"case": "a", "failures": "none", "notes": []}\n',
    '["a"]\n',
    '{"case": "a", "failures": [], "notes": []}\n{"case": "a", "failures": [], "notes": []}\n',
])
def test_records_reject_garbled_lines(text):
    with pytest.raises(logic.BenchError):
        logic.parse_records(text)


def test_cells_of_the_top_module():
    assert logic.parse_cells(YOSYS) == 785


@pytest.mark.parametrize("text", ["", YOSYS.replace("pll_logic", "other"),
                                  YOSYS.replace("785 cells", "cells")])
def test_cells_reject_missing_reports(text):
    with pytest.raises(logic.BenchError):
        logic.parse_cells(text)
