import pathlib
import re
import subprocess
import tomllib

import pytest

from bench import divider, measure

ROOT = pathlib.Path(__file__).parent.parent
DECK = (ROOT / "bench" / "divider.sp").read_text()
FIGURES = ("ref_div_count_min", "ref_div_count_max", "ref_div_first_ratio")


def reference_run(tmp_path, rises):
    """The deck's reference divider run on ideal sources, clk_ref4 rising at the given times in ns."""
    control = DECK.split(".control\n", 1)[1]
    run = control[control.index("set reference_run = 0"):control.index("* figures")]
    report = control[control.index("if $reference_run"):control.index(".endc")]
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - 0.05}n 0", f"{rise + 0.05}n 1.8", f"{rise + 2.95}n 1.8", f"{rise + 3.05}n 0"]
    deck = tmp_path / "reference.sp"
    deck.write_text("reference divider run on ideal sources\n"
                    ".param vdd=1.8 swing=0.5 enable=1 cycle_only=0\n"
                    ".csparam cycle_only={cycle_only}\n"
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



# ss, 1.71 V, -40 C: 0.907 V and 2.20 V differential peak to peak
def test_drive_takes_the_tank_common_mode_and_a_quarter_of_its_swing():
    common, swing = divider.drive("fit tank_common = 0.907\nfit tank_pp = 2.2\n", 1.71)
    assert common == pytest.approx(0.907)
    assert swing == pytest.approx(0.55)


# missing, garbled and cut outputs, a dead oscillator and a common mode off the supply
@pytest.mark.parametrize("text", [
    "fit tank_common = 0.907\n",
    "fit tank_common = 0.907\nfit tank_pp = 2.2x\n",
    "fit tank_common = 0.907\nfit tank_pp = 2.",
    "",
    "fit tank_common = 0.9\nfit tank_pp = 0.2\n",
    "fit tank_common = 1.9\nfit tank_pp = 2.2\n",
    "fit tank_common = -0.1\nfit tank_pp = 2.2\n",
])
def test_drive_refuses_what_it_cannot_read_or_use(text):
    with pytest.raises(measure.MeasurementError):
        divider.drive(text, 1.71)


def test_oscillator_run_measures_the_tank_itself():
    assert "meas tran tank_common avg common from=4n to=6n" in divider.OSCILLATOR
    assert "meas tran tank_pp pp difference from=4n to=6n" in divider.OSCILLATOR
    assert "let difference = v(tankp) - v(tankn)" in divider.OSCILLATOR
    assert re.search(r"^xdivider tankp tankn .* div2_cml$", divider.OSCILLATOR, re.M)
    assert re.search(r"^xoutput tankp tankn .* outbuf$", divider.OSCILLATOR, re.M)


def test_chain_takes_the_drive_after_the_deck_own_defaults():
    body = divider.chain(DECK, 0.907, 0.55, 1)
    assert not body.startswith("* miyarc")
    assert not body.rstrip().endswith(".end")
    assert body.index(".param fin=5e9") < body.index(".param common=0.907 swing=0.55 cycle_only=1")
    assert "sin({common} {swing} {fin} {delay} 0 0)" in DECK
    assert "sin({common} {swing} {fin} {delay} 0 180)" in DECK
    assert "ibias" not in DECK
    assert re.search(r"^xhalf tankp tankn .* nb_cml en ", DECK, re.M)
    assert re.search(r"^xpick .* nb_cml en ", DECK, re.M)


def test_chain_refuses_a_deck_without_title_or_end():
    with pytest.raises(measure.MeasurementError):
        divider.chain("xhalf a b\n.end\n", 1.0, 0.5, 1)
    with pytest.raises(measure.MeasurementError):
        divider.chain("* title\nxhalf a b\nr1 a b 1\n", 1.0, 0.5, 1)


def test_each_stop_counts_one_pause():
    text = ("1 : condition met: stop  when time > 1.72226e-08\ntran simulation interrupted\n"
            "trial at 8 GHz: 0\n12: condition met: stop  when time > 2.33147e-08\n"
            "tran simulation interrupted\n")
    assert divider.stops(text) == 2
    assert divider.stops("trial at 8 GHz: 1\n") == 0


METERS = ("half", "pick", "convert", "div16", "div4", "retime", "replica", "ref4")


def cycle_run(tmp_path, fb_edges, toggles_i, toggles_q):
    """The deck's control section with cycle_only = 1 on ideal sources: fb rising at the given
    times in ns, and each tap toggling 0.3 ns after the fb edges that its list marks."""
    control = DECK.split(".control\n", 1)[1].split(".endc\n", 1)[0]

    def pulses(times):
        points = ["0 0"]
        for time in times:
            points += [f"{time - 0.02:.3f}n 0", f"{time + 0.02:.3f}n 1.8",
                       f"{time + 3.18:.3f}n 1.8", f"{time + 3.22:.3f}n 0"]
        return " ".join(points)

    def toggles(marks):
        points, level = ["0 0"], 0
        for time, mark in zip(fb_edges, marks):
            if mark:
                points += [f"{time + 0.28:.3f}n {level}", f"{time + 0.32:.3f}n {1.8 - level}"]
                level = 1.8 - level
        return " ".join(points)

    meters = "".join(f"vmeter_{name} m_{name} 0 0\nr_{name} m_{name} 0 1k\n" for name in METERS)
    deck = tmp_path / "cycle.sp"
    deck.write_text("whole johnson cycle on ideal sources\n"
                    ".param fin=5e9 delay=0 common=1.0 swing=0.5 enable=1 cycle_only=1\n"
                    ".csparam cycle_only={cycle_only}\n"
                    f"vfb fb 0 pwl({pulses(fb_edges)})\n"
                    f"vtap_i tap_i 0 pwl({toggles(toggles_i)})\n"
                    f"vtap_q tap_q 0 pwl({toggles(toggles_q)})\n"
                    + meters + ".control\n" + control + ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert "divides_5ghz" in found, done.stdout + done.stderr
    return found


FB = [15.6, 22.0, 28.4, 34.8]


def test_cycle_of_32_and_128_divides(tmp_path):
    found = cycle_run(tmp_path, FB, [1, 0, 1, 0], [0, 1, 0, 1])
    assert found["divides_5ghz"] == "1"
    assert "fmax_ghz" not in found
    assert "first_edge_ps" not in found
    assert "ref_div_count_min" not in found


def test_tap_toggling_on_every_feedback_edge_is_no_divide_by_128(tmp_path):
    found = cycle_run(tmp_path, FB, [1, 1, 1, 1], [0, 0, 0, 0])
    assert found["divides_5ghz"] == "0"


def test_feedback_every_31_tank_periods_is_no_divide_by_32(tmp_path):
    fb = [15.6 + k * 6.2 for k in range(4)]
    found = cycle_run(tmp_path, fb, [1, 0, 1, 0], [0, 1, 0, 1])
    assert found["divides_5ghz"] == "0"


def test_chain_without_feedback_edges_does_not_divide(tmp_path):
    found = cycle_run(tmp_path, [], [], [])
    assert found["divides_5ghz"] == "0"


def test_cold_row_runs_the_slow_corner_at_minus_40_on_the_cycle_alone():
    config = tomllib.loads((ROOT / "signoff" / "miyarc.toml").read_text())
    row = {row["name"]: row for row in config["spec"]}["divide_cold"]
    assert row["figure"] == "divider.divides_5ghz"
    assert row["min"] == 1
    assert row["corners"] == ["ss_hot"]
    assert row["at"] == {"temp": -40, "cycle_only": 1}
    limits = tomllib.loads((ROOT / "signoff" / "miyarc.limits.toml").read_text())
    ss_hot = {corner["name"]: corner for corner in limits["corner"]}["ss_hot"]
    conditions = (ss_hot["process"], ss_hot["vdd"], ss_hot["res"], ss_hot["cap"])
    assert conditions == ("ss", 1.71, "high", "high")
    assert 'echo "divides_5ghz = $stash_cycle"' in DECK
