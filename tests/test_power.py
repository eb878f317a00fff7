import pathlib

import numpy as np
import pytest

from bench import pll_bench
from bench.measure import MeasurementError
from bench.power import block_powers, rewire, split_supplies

ROOT = pathlib.Path(__file__).resolve().parent.parent

SMALL = """.subckt pll vdd vss ref out
* blocks
xa vdd vss ref mid first
xb mid out vdd vss second
cwire mid vss 10f
.ends pll
"""


def test_split_supplies_gives_every_block_its_own_port():
    text, ports, new_ports, blocks = split_supplies(SMALL)
    assert blocks == ["a", "b"]
    assert ports == ["vdd", "vss", "ref", "out"]
    assert new_ports == ["vdd_a", "vdd_b", "vss", "ref", "out"]
    assert "xa vdd_a vss ref mid first" in text
    assert "xb mid out vdd_b vss second" in text
    assert " vdd " not in text


@pytest.mark.parametrize("text", [
    SMALL.replace("cwire mid vss 10f", "cwire vdd vss 10f"),
    SMALL.replace(".subckt pll vdd", ".subckt pll supply"),
    SMALL.replace(".ends pll", ""),
    SMALL.replace(".subckt pll", ".subckt other"),
    SMALL.replace("xb mid out", "xa mid out"),
])
def test_split_supplies_rejects(text):
    with pytest.raises(MeasurementError):
        split_supplies(text)


def test_rewire_the_loop_deck():
    split, ports, new_ports, blocks = split_supplies((ROOT / "spice" / "pll.spice").read_text())
    assert len(blocks) == 16 and "vco" in blocks and "cp" in blocks and "pick" in blocks
    body = pll_bench.body(1.8, 20e-9, 6, 0.83, "0 0 1e-9 1.8", 10e-9, probes=("v(ref)",), data="x.dat")
    wired = rewire(body, ports, new_ports, blocks)
    lines = wired.splitlines()
    assert not any(line.startswith("vdd ") for line in lines)
    assert sum(line.startswith("vsupply_") for line in lines) == 16
    instance = [line.split() for line in lines if line.startswith("xpll ")][0]
    assert instance[-1] == "pll_power"
    assert instance[1:17] == ["vdd_" + block for block in blocks]
    original = [line.split() for line in body.splitlines() if line.startswith("xpll ")][0]
    assert instance[17:-1] == original[2:-1]


def test_rewire_needs_the_supply():
    _, ports, new_ports, blocks = split_supplies(SMALL)
    with pytest.raises(MeasurementError):
        rewire("xpll vdd 0 ref out pll", ports, new_ports, blocks)


def test_block_powers_known_answer():
    time = np.linspace(0, 10e-9, 101)
    table = {
        "time": time,
        # a source that delivers current shows it negative
        "i(vsupply_a)": np.full(time.size, -2e-3),
        "i(vsupply_b)": np.where(time < 5e-9, -1e-3, -3e-3),
    }
    powers = block_powers(table, ["a", "b"], 1.8, 0.0, 10e-9)
    assert powers["a"] == pytest.approx(3.6e-3)
    assert powers["b"] == pytest.approx(3.6e-3, rel=0.02)
    assert block_powers(table, ["b"], 1.8, 6e-9, 10e-9)["b"] == pytest.approx(5.4e-3)


def test_block_powers_fails_without_its_column():
    table = {"time": np.linspace(0, 1e-9, 11), "i(vsupply_a)": np.zeros(11)}
    with pytest.raises(MeasurementError):
        block_powers(table, ["a", "b"], 1.8, 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        block_powers(table, ["a"], 1.8, 0.0, 2e-9)
