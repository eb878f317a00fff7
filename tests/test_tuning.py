import numpy as np
import pytest

from bench.measure import MeasurementError
from bench.tuning import (PIECES, UNREACHABLE_MV, Run, between, body, capacitances, crossing, figures, gain,
                          held_kelvin, nearest, phasor, ramp_inputs, read_susceptance, resonance,
                          shares, split_tune, window_margin_mv)

GRID = [0.4, 0.7, 1.0, 1.3]
GRID7 = [0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3]


def test_crossing_interpolates():
    assert crossing(GRID, [4.8, 4.9, 5.1, 5.2]) == pytest.approx(0.85)


def test_crossing_extrapolates_both_ends():
    # mean slope 400 MHz/V over the grid
    assert crossing(GRID, [5.04, 5.1, 5.3, 5.4]) == pytest.approx(0.3)
    assert crossing(GRID, [4.6, 4.7, 4.85, 4.96]) == pytest.approx(1.4)


def test_crossing_takes_the_rising_stretch():
    # the curve folds back through the target above 1.0 V
    assert crossing(GRID, [4.9, 5.1, 5.2, 4.95]) == pytest.approx(0.55)


@pytest.mark.parametrize("ghz", [[5.2, 5.1, 5.0, 4.9], [5.2, 5.2, 5.2, 5.2], [4.7, 4.9, 4.8, 4.6]])
def test_crossing_unreachable(ghz):
    assert crossing(GRID, ghz) is None


@pytest.mark.parametrize("vctrl, ghz", [
    (GRID, [4.9, 5.1]),
    ([0.4, 1.0, 0.7, 1.3], [4.8, 4.9, 5.1, 5.2]),
    (GRID, [4.8, float("nan"), 5.1, 5.2]),
    (GRID, ["4.8", "x", 5.1, 5.2]),
])
def test_crossing_rejects_garbled(vctrl, ghz):
    with pytest.raises(MeasurementError):
        crossing(vctrl, ghz)


def test_window_margin():
    assert window_margin_mv(0.5) == pytest.approx(100)
    assert window_margin_mv(1.25) == pytest.approx(50)
    assert window_margin_mv(1.45) == pytest.approx(-150)
    assert window_margin_mv(0.3) == pytest.approx(-100)
    assert window_margin_mv(None) == UNREACHABLE_MV


VCTRL3 = (0.40, 0.85, 1.30)


def bands(bottoms, widths):
    """Straight bands: each rises by its width over the window, through its middle at vmid."""
    return np.array([[b, b + w / 2, b + w] for b, w in zip(bottoms, widths)])


def test_figures_known_answer():
    found = figures(bands([5.3, 5.2, 5.1], [0.2, 0.2, 0.2]), VCTRL3)
    assert found["fmin_ghz"] == pytest.approx(5.1)
    assert found["fmax_ghz"] == pytest.approx(5.5)
    assert found["overlap_pct"] == pytest.approx(50)
    assert found["kvco_mhz_per_v"] == pytest.approx(1e3 * 0.2 / 0.9)
    assert found["band_step_mhz"] == pytest.approx(100)


@pytest.mark.parametrize("bottoms", [[5.30, 5.20, 5.15], [5.30, 5.25, 5.15]])
def test_figures_overlap_takes_the_least_pair_in_either_order(bottoms):
    found = figures(bands(bottoms, [0.2, 0.2, 0.2]), VCTRL3)
    assert found["overlap_pct"] == pytest.approx(50)


def test_figures_reject_bands_out_of_order():
    with pytest.raises(MeasurementError):
        figures(bands([5.1, 5.2, 5.3], [0.2, 0.2, 0.2]), VCTRL3)


PROBES = [0, 5, 10, 15]


def test_between_takes_the_straddling_probes():
    assert between(PROBES, [5.4, 5.2, 4.95, 4.7]) == [6, 7, 8, 9]
    assert between(PROBES, [5.6, 5.4, 5.2, 4.9]) == [11, 12, 13, 14]


@pytest.mark.parametrize("ghz, code", [([4.98, 4.9, 4.8, 4.7], 0), ([5.4, 5.3, 5.2, 5.02], 15)])
def test_target_outside_every_band(ghz, code):
    assert between(PROBES, ghz) == []
    assert nearest(PROBES, ghz) == code


@pytest.mark.parametrize("ghz, code", [([5.03, 4.99], 6), ([5.01, 4.96], 5)])
def test_nearest_in_either_order(ghz, code):
    assert nearest([5, 6], ghz) == code


@pytest.mark.parametrize("codes, ghz", [
    (PROBES, [4.7, 4.95, 5.2, 5.4]),
    (PROBES, [5.4, 5.2, 5.2, 4.7]),
    (PROBES, [5.4, 5.2, 4.95]),
    ([0, 10, 5, 15], [5.4, 5.2, 4.95, 4.7]),
    (PROBES, [5.4, float("nan"), 4.95, 4.7]),
    (PROBES, ["5.4", "x", 4.95, 4.7]),
])
def test_pick_rejects_garbled(codes, ghz):
    with pytest.raises(MeasurementError):
        between(codes, ghz)
    with pytest.raises(MeasurementError):
        nearest(codes, ghz)


def test_phasor_known_answer():
    hertz = 5e9
    time = np.linspace(0, 2e-9, 4001)
    wave = 0.3 + 0.5 * np.sin(2 * np.pi * hertz * time) - 0.2 * np.cos(2 * np.pi * hertz * time)
    assert phasor(time, wave, hertz, 0.2e-9) == pytest.approx(complex(0.5, -0.2), abs=1e-4)


@pytest.mark.parametrize("time, wave, hertz", [
    (np.linspace(0, 2e-9, 101), np.zeros(100), 5e9),
    (np.linspace(0, 2e-9, 101)[::-1], np.zeros(101), 5e9),
    (np.linspace(0, 2e-9, 101), np.zeros(101), -5e9),
    (np.linspace(0, 0.3e-9, 101), np.zeros(101), 5e9),
])
def test_phasor_rejects_garbled(time, wave, hertz):
    with pytest.raises(MeasurementError):
        phasor(time, wave, hertz, 0.0)


def driven_file(path, capacitance, conductance, hertz=5e9, amplitude=1.0):
    time = np.linspace(0, 2.4e-9, 4801)
    phase = 2 * np.pi * hertz * time
    drive = amplitude * np.sin(phase)
    current = conductance * drive + 2 * np.pi * hertz * capacitance * amplitude * np.cos(phase)
    columns = {"drive": drive}
    for piece in PIECES:
        columns[piece] = current
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for row in range(time.size):
            handle.write("%.9e %s\n" % (time[row], " ".join("%.9e" % columns[name][row] for name in columns)))
    return path


def test_capacitances_known_answer(tmp_path):
    found = capacitances(driven_file(tmp_path / "run.dat", 400e-15, 3e-3), 5e9)
    assert found["core"] == pytest.approx(400e-15, rel=1e-3)


def test_capacitances_reject_a_drive_that_did_not_take(tmp_path):
    with pytest.raises(MeasurementError):
        capacitances(driven_file(tmp_path / "run.dat", 400e-15, 3e-3, amplitude=0.01), 5e9)


def test_capacitances_reject_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        capacitances(tmp_path / "absent.dat", 5e9)


def test_gain_known_answer():
    assert gain(GRID7, 4.9 + 0.2 * (np.array(GRID7) - 0.85)) == pytest.approx(200)


@pytest.mark.parametrize("grid, ghz", [
    (GRID7, [5.0] * 6),
    ([0.4, 0.55, 0.7], [5.0, 5.1, 5.2]),
    (GRID7[::-1], [5.0] * 7),
    (GRID7, [5.0, 5.0, "x", 5.0, 5.0, 5.0, 5.0]),
])
def test_gain_rejects_garbled(grid, ghz):
    with pytest.raises(MeasurementError):
        gain(grid, ghz)


def test_held_kelvin_known_answers():
    # the bottom edge reaches the target halfway across 165 K
    assert held_kelvin([125, -40], [4.9, 5.1], [5.2, 5.4]) == pytest.approx(82.5)
    # the top edge leaves it a quarter of the way, going the other way
    assert held_kelvin([-40, 125], [4.8, 4.6], [5.1, 4.7]) == pytest.approx(41.25)
    assert held_kelvin([125, -40], [4.9, 4.95], [5.1, 5.15]) == pytest.approx(165)
    assert held_kelvin([125, -40], [5.05, 5.1], [5.2, 5.3]) == 0


@pytest.mark.parametrize("lowest, highest, held", [
    ([4.9, 5.3], [5.2, 5.5], 41.25),
    ([4.9, 5.1], [5.2, 5.5], 82.5),
    ([4.7, 4.3], [5.2, 4.4], 41.25),
    ([4.7, 4.5], [5.2, 4.8], 82.5),
])
def test_held_kelvin_follows_whichever_edge_moves(lowest, highest, held):
    assert held_kelvin([125, -40], lowest, highest) == pytest.approx(held)
    assert held_kelvin([-40, 125], lowest, highest) == pytest.approx(held)


@pytest.mark.parametrize("temperatures, lowest, highest", [
    ([125, 125], [4.9, 5.0], [5.1, 5.2]),
    ([125, -40, 27], [4.9, 5.0, 5.0], [5.1, 5.2, 5.2]),
    ([125, -40], [4.9, 5.3], [5.1, 5.2]),
    ([125, -40], [4.9, float("nan")], [5.1, 5.2]),
])
def test_held_kelvin_rejects_garbled(temperatures, lowest, highest):
    with pytest.raises(MeasurementError):
        held_kelvin(temperatures, lowest, highest)


TUNE = """* cells
.subckt vco_tune tankp tankn vctrl vtrack b0 b1 b2 b3 vss
xvarp0 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 $ loop set
xwell vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area=218
+ perim=109
xtrackp0 vtrack tankp vtrack
+ vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5
* bank
xc0p0 tankp platep0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xswitch0 platep0 b0 platen0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
.ends vco_tune
.subckt other a b
r1 a vctrl 1k
.ends other
"""


def test_split_tune_groups_by_the_controls():
    header, blocks = split_tune(TUNE)
    assert header == ["tankp", "tankn", "vctrl", "vtrack", "b0", "b1", "b2", "b3", "vss"]
    varactors = blocks["varactors"].splitlines()
    bank = blocks["bank"].splitlines()
    assert [line.split()[0] for line in varactors[1:-1]] == ["xvarp0", "xwell", "xtrackp0"]
    assert [line.split()[0] for line in bank[1:-1]] == ["xc0p0", "xswitch0"]
    assert varactors[0].startswith(".subckt tune_varactors tankp")
    assert "perim=109" in varactors[2]


@pytest.mark.parametrize("text", [
    TUNE.replace("vco_tune", "vco_bank"),
    TUNE.replace(".ends vco_tune", "").replace(".ends other", ""),
    TUNE.replace("xc0p0 tankp platep0", ".include other.spice\nxc0p0 tankp platep0"),
    "\n".join(line for line in TUNE.splitlines() if "vctrl" not in line.split()[1:4]
              and "vtrack" not in line and not line.startswith("+")),
    TUNE.replace(" vtrack b0", " b0"),
    "+ continued\n" + TUNE,
])
def test_split_tune_rejects_garbled(text):
    with pytest.raises(MeasurementError):
        split_tune(text)


COIL_HERTZ = np.linspace(3.5e9, 6.5e9, 101)
COIL_HENRY = 1.2e-9


def coil_susceptance(hertz=COIL_HERTZ):
    return -1 / (2 * np.pi * hertz * COIL_HENRY)


def test_resonance_known_answer():
    capacitance = 0.8e-12
    expected = 1 / (2 * np.pi * np.sqrt(COIL_HENRY * capacitance))
    assert resonance(capacitance, COIL_HERTZ, coil_susceptance()) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("capacitance", [0.1e-12, 10e-12, -0.8e-12])
def test_resonance_outside_the_grid_fails(capacitance):
    with pytest.raises(MeasurementError):
        resonance(capacitance, COIL_HERTZ, coil_susceptance())


def states(core, varactors):
    """Driven states in fF: the core and varactors as given per state, bank and loads fixed."""
    return {state: {"core": core[k] * 1e-15, "varactors": varactors[k] * 1e-15,
                    "bank": 150e-15, "loads": 50e-15, "coil": 0.0}
            for k, state in enumerate(("first", "common", "common_swing", "second"))}


def test_shares_known_answer():
    measured = 1e-6 * (resonance(0.8e-12, COIL_HERTZ, coil_susceptance())
                       - resonance(0.9e-12, COIL_HERTZ, coil_susceptance()))
    found = shares(states([600, 600, 600, 500], [100, 100, 100, 100]), measured,
                   COIL_HERTZ, coil_susceptance())
    assert found["drift_core_mhz"] == pytest.approx(measured, rel=1e-3)
    assert found["drift_core_mhz"] > 200
    assert found["drift_common_mode_mhz"] == pytest.approx(0, abs=1e-6)
    assert found["drift_remainder_mhz"] == pytest.approx(0, abs=0.5)


def test_shares_split_the_varactors_in_order():
    found = shares(states([600, 600, 600, 600], [150, 120, 110, 100]), 0.0,
                   COIL_HERTZ, coil_susceptance())
    common, swing, own = (found["drift_%s_mhz" % name] for name in ("common_mode", "swing", "varactor_own"))
    assert common > swing > 0
    assert own == pytest.approx(swing, rel=0.05)
    assert common == pytest.approx(3 * swing, rel=0.1)
    assert found["drift_remainder_mhz"] == pytest.approx(-(common + swing + own))


def test_shares_reject_a_missing_run():
    partial = states([600] * 4, [100] * 4)
    del partial["common_swing"]
    with pytest.raises(MeasurementError):
        shares(partial, 0.0, COIL_HERTZ, coil_susceptance())


def test_read_susceptance(tmp_path):
    path = tmp_path / "coil_ac.dat"
    path.write_text(" frequency coil\n 4e9 -0.03\n 5e9 -0.025\n 6e9 -0.02\n")
    hertz, susceptance = read_susceptance(path)
    assert list(hertz) == [4e9, 5e9, 6e9]
    assert susceptance[1] == pytest.approx(-0.025)


@pytest.mark.parametrize("text", [
    " time coil\n 4e9 -0.03\n 5e9 -0.025\n 6e9 -0.02\n",
    " frequency coil\n 4e9 -0.03\n 5e9\n 6e9 -0.02\n",
    " frequency coil\n 4e9 -0.03\n 5e9 x\n 6e9 -0.02\n",
    " frequency coil\n 5e9 -0.03\n 4e9 -0.025\n 6e9 -0.02\n",
    "",
])
def test_read_susceptance_rejects_garbled(tmp_path, text):
    path = tmp_path / "coil_ac.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_susceptance(path)


def test_ramp_inputs_keys():
    level = {"band": 7, "f_vmid_ghz": [4.95, 5.05], "kvco_mhz_per_v": [190, 230],
             "ktrack_mhz_per_v": [300, 360]}
    found = ramp_inputs({"hot_pick": level})
    assert set(found["hot_pick"]) == {"band", "temperature_c", "supply_v", "f_vmid_ghz",
                                      "kvco_mhz_per_v", "ktrack_mhz_per_v"}
    assert found["hot_pick"]["temperature_c"] == (125.0, -40.0)
    assert found["hot_pick"]["ktrack_mhz_per_v"] == (300, 360)


def test_body_presets_vtrack_through_the_integrator_or_drives_it():
    preset = body(1.8, [Run("a", 3, 0.85, None, 27, 1.8)])
    driven = body(1.8, [Run("a", 3, 0.85, 0.7, 27, 1.8)])
    assert "xtrack vctrl vmid vtrack en en en nb_cml vdd 0 track" in preset
    assert "vvtrack" not in preset and "xtrack" not in driven
    assert "vvtrack vtrack 0 0.85" in driven and "alter vvtrack dc = 0.7\n" in driven
    assert "alter vb0 dc = 1.8\nalter vb1 dc = 1.8\nalter vb2 dc = 0\n" in driven


def test_body_rejects_both_kinds_in_one_session():
    with pytest.raises(MeasurementError):
        body(1.8, [Run("a", 3, 0.85, None, 27, 1.8), Run("b", 3, 0.85, 0.85, 27, 1.8)])


def test_sweep_sessions_skip_the_direct_operating_point():
    text = body(1.8, [Run("a", 3, 0.85, None, 27, 1.8), Run("b", 4, 0.70, None, -40, 1.71)])
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [".options method=trap klu noopiter"]
    assert text.count("\ntran ") == 2 and "reset" not in text
