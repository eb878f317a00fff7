import pytest

from bench import flow

TIMING = """\
OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
section load
section checks
section slack
worst slack max 0.731
worst slack min 0.295
section antennas
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
section cells
cells 965
area_um2 10278.6
section end
"""

ROUTE = """\
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 21.
[INFO DRT-0195] Start 4th guides tiles iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
Total wire length = 19120 um.
[INFO DRT-0198] Complete detail routing.
Total wire length = 19120 um.
"""


def test_timing_known_answer():
    assert flow.parse_timing(TIMING) == {
        "setup_slack_ns": 0.731,
        "hold_slack_ns": 0.295,
        "antenna_violations": 2,
        "cells": 965,
        "cell_area_um2": 10278.6,
    }


def test_route_known_answer():
    assert flow.parse_route(ROUTE) == 4


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("section antennas\n", ""),
    TIMING.replace("section end\n", ""),
    TIMING.replace("worst slack min 0.295\n", ""),
    TIMING.replace("worst slack max 0.731", "worst slack max INF"),
    TIMING.replace("worst slack max 0.731", "worst slack max nan"),
    TIMING.replace("worst slack max 0.731", "worst slack max 0.7.31"),
    TIMING.replace("worst slack min 0.295\n", "worst slack min 0.295\nworst slack min 0.100\n"),
    TIMING.replace("section slack\n", "section slack\nsection slack\n"),
    TIMING.replace("[INFO ANT-0002] Found 2 net violations.\n", ""),
    TIMING.replace("cells 965\n", "cells\n"),
    TIMING.replace("section checks\n",
                   "section checks\nWarning: There are 3 unconstrained endpoints.\n"),
    TIMING.replace("section load\n",
                   "section load\n[WARNING STA-0366] pin 'x/D' not found.\n"),
])
def test_timing_rejects_garbled_reports(text):
    with pytest.raises(flow.BenchError):
        flow.parse_timing(text)


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE.replace("Number of violations = 4.", "Number of violations = four."),
    "[INFO DRT-0198] Complete detail routing.\n",
])
def test_route_rejects_garbled_logs(text):
    with pytest.raises(flow.BenchError):
        flow.parse_route(text)


@pytest.mark.parametrize("slow, fast, expected", [
    (0.731, 1.786, (0.731, "slow")),
    (1.786, 0.731, (0.731, "fast")),
    (-0.2, 0.4, (-0.2, "slow")),
    (0.4, -0.2, (-0.2, "fast")),
])
def test_worst_of_two_corners(slow, fast, expected):
    corners = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast}}
    assert flow.worst(corners, "hold_slack_ns") == expected
