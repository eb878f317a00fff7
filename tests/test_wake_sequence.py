"""The relock model's wake against the logic's, run in Icarus (tb/wake_tb.sv)."""

import re
import shutil
import subprocess

import pytest

from bench.logic import RTL, TB
from model import relock

from test_model import nominal

PERIOD_NS = 6.4
CONTROLS = ("vco_en", "cp_en", "hold", "park", "div_release", "track_hold", "lock")
LINE = re.compile(r"^(write|end) (-?\d+\.\d{3})$|^edge (\w+) ([01]) (-?\d+\.\d{3})$")


class LogError(ValueError):
    pass


def parse(text):
    """The testbench's log as (write time, end time, [(name, value, ns)]); every line must parse."""
    if not text.endswith("\n"):
        raise LogError("the wake log is cut: it does not end with a newline")
    write = end = None
    edges = []
    for line in text.splitlines():
        if re.match(r"^\S+wake_tb\.sv:\d+: \$finish called at \d+ \(1ps\)$", line):
            continue
        found = LINE.match(line)
        if not found:
            raise LogError("unparsed line in the wake log: %r" % line)
        if found.group(1) == "write":
            write = float(found.group(2))
        elif found.group(1) == "end":
            end = float(found.group(2))
        else:
            edges.append((found.group(3), int(found.group(4)), float(found.group(5))))
    if write is None or end is None:
        raise LogError("the wake log has no %s line" % ("write" if write is None else "end"))
    return write, end, edges


def first_edges(edges):
    """Each control's first edge after the write, as name: (value, periods)."""
    found = {}
    for name, value, ns in edges:
        if name in CONTROLS and name not in found:
            found[name] = (value, round(ns / PERIOD_NS, 6))
    return found


@pytest.fixture(scope="module")
def logic_log(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail("%s is not installed, so the logic's wake can't run" % tool)
    image = tmp_path_factory.mktemp("wake") / "wake.vvp"
    sources = [str(TB / "wake_tb.sv")] + [str(path) for path in RTL]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=120)
    return done.stdout


def test_every_control_edge_is_the_models(logic_log):
    write, end, edges = parse(logic_log)
    assert 0 < write < 4 * PERIOD_NS
    found = first_edges(edges)
    expected = {name: (value, periods) for name, value, periods in relock.sequence()}
    assert set(found) == set(expected)
    for name, (value, periods) in expected.items():
        assert found[name][0] == value, name
        assert found[name][1] == pytest.approx(periods, abs=1e-3), name
    # nothing moves twice: the wake is one sequence
    moved = [name for name, _, _ in edges if name in CONTROLS]
    assert sorted(moved) == sorted(CONTROLS)


def test_clear_covers_the_first_half_of_every_cycle(logic_log):
    _, _, edges = parse(logic_log)
    clear = [(value, ns / PERIOD_NS) for name, value, ns in edges if name == "clear"]
    rises = [t for value, t in clear if value == 1]
    falls = [t for value, t in clear if value == 0]
    assert len(rises) > 10
    for rise in rises:
        assert rise / relock.QUARTER == pytest.approx(round(rise / relock.QUARTER), abs=1e-6)
        after = [fall for fall in falls if fall > rise]
        assert after and after[0] - rise == pytest.approx(relock.CLEAR_PERIODS, abs=1e-6)


def test_the_models_wake_locks_when_the_logic_does(logic_log):
    _, _, edges = parse(logic_log)
    lock = first_edges(edges)["lock"][1]
    parameters = nominal(window_s=40e-12)
    loop = relock.parked(parameters, 8, standby_s=1e-6)
    result = relock.wake(loop, 0.0, 0.0)
    assert not result.falls
    assert result.time_s / parameters.period_s == pytest.approx(lock, abs=1e-6)


def test_the_models_sequence_moves_with_its_constants(monkeypatch):
    before = dict((name, periods) for name, _, periods in relock.sequence())
    monkeypatch.setattr(relock, "WAKE_CYCLES", relock.WAKE_CYCLES + 1)
    after = dict((name, periods) for name, _, periods in relock.sequence())
    assert after["hold"] - before["hold"] == relock.QUARTER
    assert after["vco_en"] == before["vco_en"]


def test_the_parser_takes_a_known_log():
    text = "write 9.100\nedge vco_en 1 76.800\nedge hold 0 179.200\nend 300.000\n"
    write, end, edges = parse(text)
    assert (write, end) == (9.1, 300.0)
    assert first_edges(edges) == {"vco_en": (1, 12.0), "hold": (0, 28.0)}


@pytest.mark.parametrize("text", [
    "",
    "write 9.100\nedge vco_en 1 76.800\n",
    "write 9.100\nedge vco_en 1 76.800\nend 300.000",
    "write 9.100\nedge vco_en x 76.800\nend 300.000\n",
    "write 9.100\nedge vco_en 1 76.8\nend 300.000\n",
    "edge vco_en 1 76.800\nend 300.000\n",
])
def test_the_parser_refuses_cut_or_garbled_logs(text):
    with pytest.raises(LogError):
        parse(text)
