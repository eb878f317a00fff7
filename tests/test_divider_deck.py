import pathlib
import re
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
DECK = (ROOT / "bench" / "divider.sp").read_text()
FIGURES = ("ref_div_count_min", "ref_div_count_max", "ref_div_first_ratio")


def reference_run(tmp_path, rises):
    """The deck's reference divider run on ideal sources, clk_ref4 rising at the given times in ns."""
    control = DECK.split(".control\n", 1)[1]
    run = control[control.index("* reference divider"):control.index("* figures")]
    report = control[control.index("if $reference_failed"):control.index(".endc")]
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - 0.05}n 0", f"{rise + 0.05}n 1.8", f"{rise + 2.95}n 1.8", f"{rise + 3.05}n 0"]
    deck = tmp_path / "reference.sp"
    deck.write_text("reference divider run on ideal sources\n.param vdd=1.8 swing=0.5 enable=1\n"
                    "vdd vdd 0 {vdd}\nvref ref 0 pulse(0 {vdd} 0.75n 100p 100p 3.1n 6.4n)\n"
                    f"vring clk_ref4 0 pwl({' '.join(points)})\n"
                    ".control\n" + run + report + ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)
            if name in FIGURES}


def test_judged_intervals_start_at_third_rise():
    assert "let rise = k + 3\n" in DECK
    assert "let rise = k + 4\n" in DECK
    assert "ref_div_ratio" not in DECK


def test_rows_read_printed_figures():
    config = tomllib.loads((ROOT / "signoff" / "miyarc.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["ref_div_count"]["figure"] == "divider.ref_div_count_min"
    assert rows["ref_div_count"]["min"] == 4
    assert rows["ref_div_count_max"]["figure"] == "divider.ref_div_count_max"
    assert rows["ref_div_count_max"]["max"] == 4
    for name in FIGURES:
        assert f'echo "{name} = ' in DECK


# ss_cold's power-up: a stray rise one reference period after the first, then every fourth
def test_stray_first_rise_left_out(tmp_path):
    figures = reference_run(tmp_path, [4.54, 10.97, 36.57, 62.17, 87.77, 113.37])
    assert figures["ref_div_count_min"] == 4
    assert figures["ref_div_count_max"] == 4
    assert figures["ref_div_first_ratio"] == pytest.approx(6.43 / 6.4, abs=1e-3)


def test_extra_rise_after_settling_counted(tmp_path):
    figures = reference_run(tmp_path, [4.54, 30.14, 55.74, 68.54, 81.34, 106.94])
    assert figures["ref_div_count_min"] == 2
    assert figures["ref_div_count_max"] == 4


def test_one_judged_interval_prints_nothing(tmp_path):
    assert not reference_run(tmp_path, [4.54, 30.14, 55.74, 81.34])


def fmax_search(tmp_path, passes_to_ghz):
    """The deck's fmax search with each trial replaced by a chain that divides up to a frequency:
    the highest passing grid point and the trials, in order."""
    control = DECK.split(".control\n", 1)[1]
    search = control[control.index("let low = -1"):control.index("if low lt -0.5")]
    head, rest = search.split("  alterparam fin = $&trial\n", 1)
    tail = rest[rest.index("  let ghz = trial / 1e9\n"):]
    stub = ("  set stash_good = 0\n  if trial lt %.6e\n    set stash_good = 1\n  end\n"
            % ((passes_to_ghz + 0.05) * 1e9))
    deck = tmp_path / "search.sp"
    deck.write_text("fmax search on a stub chain\nv1 a 0 1\nr1 a 0 1\n.control\nset failed = 0\nop\n"
                    "setplot const\n" + head + stub + tail
                    + "let fmax_ghz = (5e9 + low * 0.1e9) / 1e9\necho \"fmax_ghz = $&fmax_ghz\"\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    trials = [float(ghz) for ghz in re.findall(r"^trial at (\S+) GHz", done.stdout, re.M)]
    found = re.findall(r"^fmax_ghz = (\S+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout + done.stderr
    return float(found[0]), trials


def test_fmax_search_stops_at_its_top_when_the_chain_divides_there(tmp_path):
    fmax, trials = fmax_search(tmp_path, 8.9)
    assert fmax == pytest.approx(8.0)
    assert trials == [8.0]


@pytest.mark.parametrize("divides_to", [5.2, 7.0, 7.9, 5.0])
def test_fmax_search_bisects_below_its_top(tmp_path, divides_to):
    fmax, trials = fmax_search(tmp_path, divides_to)
    assert fmax == pytest.approx(divides_to)
    assert trials[0] == pytest.approx(8.0)
    assert len(trials) <= 6
