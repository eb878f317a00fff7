import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
FIGURES = ("max_ps", "min_ps", "ref_lead_set_ps", "fb_lead_set_ps")


def window_bench(tmp_path, **params):
    """The window bench's sources and search on the ideal stand-in of tests/cases; its printed figures."""
    lines = (ROOT / "bench" / "window.sp").read_text().split("\n")[1:]
    circuit = [line for line in lines if not line.startswith(("x", "cwire"))]
    standin = (CASES / "window_standin.spice").read_text()
    for name, value in params.items():
        standin = re.sub(rf"\b{name}=\S+", f"{name}={value}", standin, count=1)
    deck = tmp_path / "window.sp"
    deck.write_text("window search on a stand-in\n.param vdd=1.8\n" + standin + "\n".join(circuit))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)
               if name in FIGURES + ("cycles",)}
    return figures, done.stdout + done.stderr


def test_window_edges_known_answer(tmp_path):
    figures, _ = window_bench(tmp_path, wide_up="40.6p", wide_dn="37p")
    assert figures["ref_lead_set_ps"] == pytest.approx(41.25)
    assert figures["fb_lead_set_ps"] == pytest.approx(37.5)
    assert figures["max_ps"] == pytest.approx(40)
    assert figures["min_ps"] == pytest.approx(37.5)
    assert figures["cycles"] <= 10


def test_window_edges_other_order(tmp_path):
    figures, _ = window_bench(tmp_path, wide_up="37p", wide_dn="46.9p")
    assert figures["ref_lead_set_ps"] == pytest.approx(37.5)
    assert figures["fb_lead_set_ps"] == pytest.approx(47.5)
    assert figures["max_ps"] == pytest.approx(46.25)
    assert figures["min_ps"] == pytest.approx(37.5)


def test_window_never_set_reads_end_of_scan(tmp_path):
    figures, _ = window_bench(tmp_path, wide_up="60p", wide_dn="60p")
    assert figures["max_ps"] == pytest.approx(52.5)
    assert figures["min_ps"] == pytest.approx(53.75)


@pytest.mark.parametrize("params, lead, lag, widest", [
    ({"wide_up": "29p"}, 30, 37.5, 36.25),
    ({"wide_dn": "29p"}, 41.25, 30, 40),
])
def test_window_set_at_least_error_reads_30_ps(tmp_path, params, lead, lag, widest):
    figures, _ = window_bench(tmp_path, **params)
    assert figures["ref_lead_set_ps"] == pytest.approx(lead)
    assert figures["fb_lead_set_ps"] == pytest.approx(lag)
    assert figures["min_ps"] == pytest.approx(30)
    assert figures["max_ps"] == pytest.approx(widest)


def test_window_flag_stuck_prints_nothing(tmp_path):
    figures, log = window_bench(tmp_path, stuck="1")
    assert "flag_before" in log
    assert "a measurement failed, no figures" in log
    assert not set(FIGURES) & set(figures)


def test_window_without_flag_prints_nothing(tmp_path):
    figures, log = window_bench(tmp_path, stuck="{undefined}")
    assert "rror" in log
    assert not set(FIGURES) & set(figures)
