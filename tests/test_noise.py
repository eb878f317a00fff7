import math

import numpy as np
import pytest

from bench import measure, noise
from model import jitter
from model.parameters import ParameterError, Parameters


# specification case: 2.5 GHz, 1 mW, FOM of -176 dB

CARRIER = 2.5e9
FOM = -176.0


def test_fom_phase_noise_at_1mhz():
    assert jitter.phase_noise_from_fom(FOM, CARRIER, 1e-3, 1e6) == pytest.approx(-108.04, abs=0.01)


def test_specification_period_jitter():
    level = jitter.phase_noise_from_fom(FOM, CARRIER, 1e-3, 1e6)
    # the specification calls this one-period figure cycle-to-cycle jitter
    assert jitter.period_jitter(level, 1e6, CARRIER) == pytest.approx(32e-15, rel=0.02)


def test_specification_absolute_jitter_first_order_loop():
    offsets = np.logspace(2, 11, 400)
    free = 2 * 10 ** (jitter.phase_noise_from_fom(FOM, CARRIER, 1e-3, offsets) / 10)
    corner = 1e6
    locked = free * offsets ** 2 / (offsets ** 2 + corner ** 2)
    value = jitter.integrated_jitter(offsets, locked, CARRIER, band_hz=(1e2, 1e11))
    assert value == pytest.approx(0.45e-12, rel=0.02)


def test_integrated_jitter_known_answer():
    # flat 1e-12 rad^2/Hz over 1 kHz to 1 MHz is 1e-6 rad rms, near 1e-6 / (2 pi 1e9) s
    offsets = np.logspace(3, 6, 7)
    value = jitter.integrated_jitter(offsets, np.full(7, 1e-12), 1e9, band_hz=(1e3, 1e6))
    assert value == pytest.approx(math.sqrt(1e-12 * (1e6 - 1e3)) / (2 * math.pi * 1e9), rel=1e-3)


@pytest.mark.parametrize("frequency, psd", [
    ([1e3, 1e6], [1e-12]),
    ([1e3, 1e6], [1e-12, float("nan")]),
    ([1e6, 1e3], [1e-12, 1e-12]),
    ([1e3, 1e6], [1e-12, -1e-12]),
    ([1e5, 1e6], [1e-12, 1e-12]),
    ([], []),
])
def test_integrated_jitter_bad_input_fails(frequency, psd):
    with pytest.raises(ParameterError):
        jitter.integrated_jitter(frequency, psd, 1e9, band_hz=(1e4, 1e6))


# impulse sensitivity

def test_isf_phase_known_answer():
    rising = np.arange(10) * 200e-12
    phases = jitter.isf_phase([250e-12, 450e-12, 1.0e-9], rising)
    assert phases == pytest.approx([0.25, 0.25, 0.0])


def test_isf_phase_outside_fails():
    with pytest.raises(ParameterError):
        jitter.isf_phase([5e-9], np.arange(10) * 200e-12)


def test_kick_shifts_sign_and_size():
    period = 200e-12
    reference = np.arange(60) * period
    kicked = reference.copy()
    # first kick retards by 1 ps, second advances by 0.5 ps
    kicked[reference > 2.1e-9] += 1e-12
    kicked[reference > 6.1e-9] -= 0.5e-12
    shifts = jitter.kick_shifts([2.05e-9, 6.05e-9], kicked, reference, 1 / period, 4)
    assert shifts == pytest.approx([-2 * math.pi * 1e-12 / period, 2 * math.pi * 0.5e-12 / period])


def test_kick_shifts_unpaired_fails():
    period = 200e-12
    reference = np.arange(60) * period
    with pytest.raises(ParameterError):
        jitter.kick_shifts([2.05e-9], reference + period / 2, reference, 1 / period, 4)


def test_oscillator_white_noise_hajimiri_lee():
    # L = gamma_rms^2 i^2 / (2 q^2 w^2) with a sine ISF of amplitude 1 and q = 1 pC
    phases = np.arange(32) / 32
    isf = np.sin(2 * math.pi * phases) / 1e-12
    offsets = np.array([1e5, 1e6])
    white = np.full(32, 1e-22)
    psd = jitter.oscillator_phase_psd(offsets, isf, np.tile(white[:, None], (1, 2)), white)
    expected = 0.5 * 1e-22 / (1e-12 ** 2 * (2 * math.pi * offsets) ** 2)
    assert psd == pytest.approx(expected, rel=1e-9)


def test_oscillator_flicker_folds_through_mean_sensitivity():
    phases = np.arange(16) / 16
    isf = (0.3 + np.cos(2 * math.pi * phases)) / 1e-12
    offsets = np.array([1e4])
    flicker = np.full((16, 1), 4e-22)
    psd = jitter.oscillator_phase_psd(offsets, isf, flicker, np.zeros(16))
    assert psd[0] == pytest.approx(0.09 * 4e-22 / 1e-24 / (2 * math.pi * 1e4) ** 2, rel=1e-9)


def test_oscillator_shape_mismatch_fails():
    with pytest.raises(ParameterError):
        jitter.oscillator_phase_psd([1e6], np.ones(16), np.ones((8, 1)), np.ones(16))


# loop shaping

def loop():
    return Parameters(corner="tt", band_hz=list(np.linspace(5.3e9, 4.7e9, 16)), kvco_hz_per_v=[200e6] * 16, vmid_v=0.85,
                      up_a=147e-6, down_a=147e-6, reset_s=190e-12, leakage_a=0.0,
                      r_ohm=15e3, c1_f=40e-12, c2_f=2e-12, latency_s=0.0, window_s=40e-12,
                      track_rate_per_s=3000.0, ktrack_hz_per_v=[700e6] * 16,
                      droop_v_per_s=0.0, park_offset_v=0.0)


def test_pump_noise_passes_in_band():
    parameters = loop()
    offsets = np.array([1e4, 1e9])
    density = np.array([1e-24, 1e-24])
    spectra = jitter.shaped(parameters, offsets, 200e6, {"pump": ("pump", density)})
    expected = 1e-24 * (2 * math.pi / 147e-6) ** 2 * 32 ** 2
    assert spectra["pump"][0] == pytest.approx(expected, rel=0.01)
    assert spectra["pump"][1] < 1e-4 * expected


def test_oscillator_noise_passes_out_of_band():
    parameters = loop()
    offsets = np.array([1e4, 1e9])
    spectra = jitter.shaped(parameters, offsets, 200e6, {"oscillator": ("oscillator", np.ones(2))})
    assert spectra["oscillator"][0] < 1e-4
    assert spectra["oscillator"][1] == pytest.approx(1.0, rel=0.01)


def test_unknown_source_kind_fails():
    with pytest.raises(ParameterError):
        jitter.shaped(loop(), np.array([1e6, 2e6]), 200e6, {"x": ("divider", np.ones(2))})


def test_shares_sum_as_squares():
    offsets = np.logspace(3, 9, 13)
    each, total = jitter.shares(offsets, {"a": np.full(13, 1e-12), "b": np.full(13, 4e-12)}, 5e9)
    assert each["b"] == pytest.approx(2 * each["a"])
    assert total == pytest.approx(math.sqrt(5) * each["a"])


@pytest.mark.parametrize("each", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_largest_either_order(each):
    assert jitter.largest(each) == ("b", 2.0)


def test_largest_empty_fails():
    with pytest.raises(ParameterError):
        jitter.largest({})


# figure of merit and cycle jitter

def test_figure_of_merit_inverts_phase_noise():
    level = jitter.phase_noise_from_fom(FOM, CARRIER, 1e-3, 1e6)
    assert jitter.figure_of_merit(level, 1e6, CARRIER, 1e-3) == pytest.approx(FOM, abs=1e-9)
    assert jitter.figure_of_merit(-120.0, 1e6, CARRIER, 2e-3) == pytest.approx(-120.0 + 3.0103 - 67.9588, abs=1e-3)


@pytest.mark.parametrize("level, offset, power", [(float("nan"), 1e6, 1e-3), (-120.0, 0.0, 1e-3), (-120.0, 1e6, -1e-3)])
def test_figure_of_merit_bad_input_fails(level, offset, power):
    with pytest.raises(ParameterError):
        jitter.figure_of_merit(level, offset, CARRIER, power)


def white_frequency_noise(top=CARRIER / 2):
    offsets = np.logspace(2, math.log10(top), 300)
    return offsets, 2 * 10 ** (jitter.phase_noise_from_fom(FOM, CARRIER, 1e-3, offsets) / 10)


def test_period_jitter_from_spectrum_matches_specification():
    offsets, psd = white_frequency_noise()
    value = jitter.cycle_jitter(offsets, psd, CARRIER, 1, low_hz=1e3)
    assert value == pytest.approx(jitter.period_jitter(-108.04, 1e6, CARRIER), rel=0.01)
    assert value == pytest.approx(32e-15, rel=0.02)


def test_cycle_to_cycle_of_white_frequency_noise_is_root_two_periods():
    # independent periods, so their difference has twice the variance
    offsets, psd = white_frequency_noise()
    period = jitter.cycle_jitter(offsets, psd, CARRIER, 1, low_hz=1e3)
    assert jitter.cycle_jitter(offsets, psd, CARRIER, 2, low_hz=1e3) == pytest.approx(math.sqrt(2) * period, rel=0.01)


def test_cycle_jitter_ignores_slow_noise():
    offsets, psd = white_frequency_noise()
    slow = psd + 1e-6 * (offsets < 1e4)
    assert jitter.cycle_jitter(offsets, slow, CARRIER, 1, low_hz=1e3) == pytest.approx(
        jitter.cycle_jitter(offsets, psd, CARRIER, 1, low_hz=1e3), rel=0.01)


@pytest.mark.parametrize("case", ["order", "flat", "short", "zero"])
def test_cycle_jitter_bad_input_fails(case):
    offsets, psd = white_frequency_noise()
    order = 1
    if case == "order":
        order = 3
    elif case == "flat":
        psd = np.full(offsets.size, 1e-15)
    elif case == "short":
        offsets, psd = white_frequency_noise(top=1e8)
    else:
        psd = psd.copy()
        psd[10] = 0.0
    with pytest.raises(ParameterError):
        jitter.cycle_jitter(offsets, psd, CARRIER, order, low_hz=1e3)


# both tank nodes

def test_mirrored_sensitivity():
    phases = np.arange(16) / 16
    odd = np.sin(2 * math.pi * phases)
    even = np.cos(4 * math.pi * phases)
    assert jitter.mirrored(odd, -1) == pytest.approx(2 * odd)
    assert jitter.mirrored(odd, 1) == pytest.approx(np.zeros(16), abs=1e-12)
    assert jitter.mirrored(even, 1) == pytest.approx(2 * even)
    assert jitter.mirrored(even, -1) == pytest.approx(np.zeros(16), abs=1e-12)


def test_mirrored_takes_tankn_half_a_cycle_later():
    isf = np.zeros(16)
    isf[2] = 1.0
    assert jitter.mirrored(isf, -1)[10] == pytest.approx(-1.0)
    assert jitter.mirrored(isf, -1)[2] == pytest.approx(1.0)


@pytest.mark.parametrize("isf, sign", [(np.ones(15), 1), (np.ones(6), 1), (np.ones(16), 0)])
def test_mirrored_bad_input_fails(isf, sign):
    with pytest.raises(ParameterError):
        jitter.mirrored(isf, sign)


# pump gating

def test_gated_psd_white_in_power():
    # every harmonic up to 400 times the reference, far past the first null at 33
    frequency = np.logspace(3, math.log10(400 * 156.25e6), 400)
    gated = jitter.gated_psd(frequency, np.full(400, 1e-22), 0.03, 156.25e6)
    assert gated == pytest.approx(np.full(400, 0.03 * 1e-22), rel=0.01)


def test_gated_psd_slow_in_amplitude():
    frequency = np.logspace(3, 10, 71)
    slow = np.where(frequency < 1e6, 1e-20, 1e-40)
    gated = jitter.gated_psd(frequency, slow, 0.03, 156.25e6)
    assert gated[0] == pytest.approx(0.03 ** 2 * 1e-20, rel=1e-6)
    complement = jitter.gated_psd(frequency, slow, 0.03, 156.25e6, passed=0.97)
    assert complement[0] == pytest.approx(0.97 ** 2 * 1e-20, rel=1e-6)


@pytest.mark.parametrize("frequency, density, duty, passed", [
    ([1e3, 1e10], [1.0, 2.0], 0.0, None), ([1e3, 1e10], [1.0, 2.0], 1.0, None),
    ([1e3, 1e10], [1.0, -2.0], 0.5, None), ([1e3, 1e9], [1.0, 2.0], 0.03, None),
    ([1e3, 1e10], [1.0, float("nan")], 0.5, None), ([1e3, 1e10], [1.0, 2.0], 0.5, 0.0),
    ([1e3], [1.0], 0.5, None)])
def test_gated_psd_bad_input_fails(frequency, density, duty, passed):
    with pytest.raises(ParameterError):
        jitter.gated_psd(frequency, density, duty, 156.25e6, passed)


# divider and detector edges

def test_edge_jitter_known_answer():
    # 1e-23 A^2/Hz over 20 ps is a charge of 1e-17 C rms, over 100 uA
    assert jitter.edge_jitter(1e-23, 1e-4, 20e-12) == pytest.approx(1e-13, rel=1e-9)
    assert jitter.edge_jitter(1e-23, -1e-4, 20e-12) == pytest.approx(1e-13, rel=1e-9)
    assert jitter.edge_jitter(4e-23, 1e-4, 20e-12) == pytest.approx(2e-13, rel=1e-9)


@pytest.mark.parametrize("psd, current, window", [(1e-23, 0.0, 20e-12), (-1e-23, 1e-4, 20e-12),
                                                  (1e-23, 1e-4, 0.0), (float("nan"), 1e-4, 20e-12)])
def test_edge_jitter_bad_input_fails(psd, current, window):
    with pytest.raises(ParameterError):
        jitter.edge_jitter(psd, current, window)


def test_edge_phase_psd_known_answer():
    offsets = np.array([1e4, 1e6, 1e8])
    flat = np.full(3, 1e-23)
    sigma = 1e-13
    slow = (2 * math.pi * 156.25e6 * 20e-12 / 1e-4) ** 2 * 1e-23
    one = jitter.edge_phase_psd(offsets, 156.25e6, [(flat, 1e-4, 20e-12)])
    assert one == pytest.approx(np.full(3, 8 * math.pi ** 2 * 156.25e6 * sigma ** 2 + slow), rel=1e-9)
    two = jitter.edge_phase_psd(offsets, 156.25e6, [(flat, 1e-4, 20e-12), (flat, -1e-4, 20e-12)])
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_edge_phase_psd_carries_flicker():
    offsets = np.array([1e4, 1e6])
    flicker = np.array([1e-21, 1e-23])
    psd = jitter.edge_phase_psd(offsets, 156.25e6, [(flicker, 1e-4, 20e-12)])
    assert psd[0] - psd[1] == pytest.approx((2 * math.pi * 156.25e6 * 20e-12 / 1e-4) ** 2 * (1e-21 - 1e-23), rel=1e-9)


def test_edge_phase_psd_needs_stages():
    with pytest.raises(ParameterError):
        jitter.edge_phase_psd(np.array([1e4, 1e6]), 156.25e6, [])


# stages rebuilt from the netlist

NETLIST = """
.subckt inner clk out vdd vss scale=1
xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15
xn4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15
xn5 y3 b vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpo out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xno out qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inner
.subckt outer a z vdd vss
xstage1 a mid vdd vss inner scale=1.5
xstage2 mid z vdd vss inner
.ends outer
"""


def netlist():
    return noise.Netlist(NETLIST, ["xblock clk2 fb vdd 0 outer"])


def test_netlist_resolves_ports_and_inner_nodes():
    cells = netlist()
    assert cells.resolve("xblock.xstage1", "clk") == "clk2"
    assert cells.resolve("xblock.xstage2", "clk") == "xblock.mid"
    assert cells.resolve("xblock.xstage2", "out") == "fb"
    assert cells.resolve("xblock.xstage1", "qb") == "xblock.xstage1.qb"


def test_netlist_stage_holds_shared_nodes_and_frees_its_own():
    held, lines, defaults, parameters = netlist().stage("xblock.xstage1", ["xp4", "xn4", "xn5"], ["qb"])
    assert held == ["b", "clk"]
    assert [line.split()[0] for line in lines] == ["xp4", "xn4", "xn5"]
    assert defaults == ["scale=1"]
    assert parameters == ["scale=1.5"]
    held, _, _, parameters = netlist().stage("xblock.xstage2", ["xpo", "xno"], ["out"])
    assert held == ["qb"]
    assert parameters == []


@pytest.mark.parametrize("path, names, outputs", [("xblock.xstage1", ["xpo", "xno"], ["qb"]),
                                                  ("xblock.xstage1", ["xmissing"], ["qb"]),
                                                  ("xother", ["xpo"], ["out"])])
def test_netlist_stage_bad_request_fails(path, names, outputs):
    with pytest.raises(measure.MeasurementError):
        netlist().stage(path, names, outputs)


def test_netlist_continuation_line_fails():
    with pytest.raises(measure.MeasurementError):
        noise.Netlist(".subckt a b vdd vss\nxn b b vss vss sky130_fd_pr__nfet_01v8\n+ w=1\n.ends a\n", [])


def test_preceding_takes_the_last_earlier_crossing_in_any_order():
    assert noise.preceding([1e-9, 3e-9, 2e-9], 2.5e-9, "stage") == 2e-9
    assert noise.preceding([2e-9, 1e-9, 3e-9], 2.5e-9, "stage") == 2e-9
    with pytest.raises(measure.MeasurementError):
        noise.preceding([3e-9], 2.5e-9, "stage")


def test_charging_current_signs():
    assert noise.charging_current([2e-4], 1e10, "stage") == 2e-4
    assert noise.charging_current([-2e-4], -1e10, "stage") == -2e-4
    assert noise.charging_current([3e-4, 1e-4], 1e10, "stage") == pytest.approx(2e-4)
    for currents, slope in (([2e-4], -1e10), ([1e-4, 3e-4], 1e10), ([0.0], 1e10), ([], 1e10),
                            ([1e-4, 1e-4, 1e-4], 1e10), ([float("nan")], 1e10)):
        with pytest.raises(measure.MeasurementError):
            noise.charging_current(currents, slope, "stage")


def test_edge_paths_leave_out_retime_and_ref_div4():
    paths = noise.edge_paths()
    blocks = {path.split(".")[0] for stages in paths.values() for path, _, _ in stages}
    assert blocks == set(noise.BLOCKS)
    assert paths["feedback"][0][0] == "xdiv2" and paths["feedback"][-1][2] == ["dn"]
    assert paths["reference"][0][0] == "xreplica.xstage1" and paths["reference"][-1][2] == ["up"]


def tank_case(common, difference, single, count=16, offsets=(1e5, 1e6)):
    phases = np.arange(count) / count
    isf = (0.3 + np.sin(2 * math.pi * phases) + 0.2 * np.cos(4 * math.pi * phases)) / 1e-12
    rows = [np.tile(np.full(count, value)[:, None], (1, len(offsets))) for value in (common, difference, single)]
    white = [np.full(count, value) for value in (common, difference, single)]
    return phases, isf, jitter.tank_phase_psd(np.array(offsets), isf, *rows, white)


def test_tank_current_into_tankp_alone_matches_single_node():
    # i_p = i, i_n = 0: a quarter of S in the common and differential parts, all of it in tankp
    phases, isf, psd = tank_case(0.25e-22, 0.25e-22, 1e-22)
    single = jitter.oscillator_phase_psd(np.array([1e5, 1e6]), isf, np.full((16, 2), 1e-22), np.full(16, 1e-22))
    assert psd == pytest.approx(single, rel=1e-9)


def test_tank_common_current_adds_both_nodes_coherently():
    # i_p = i_n = i / 2: the mean sensitivity of both nodes, 0.3 / pC, with no folded part
    # beyond the even harmonic's
    phases, isf, psd = tank_case(0.25e-22, 0.0, 0.25e-22)
    common_isf = jitter.mirrored(isf, 1)
    expected = (np.mean(common_isf) ** 2 + np.var(common_isf)) * 0.25e-22 / (2 * math.pi * np.array([1e5, 1e6])) ** 2
    assert psd == pytest.approx(expected, rel=1e-9)
    assert np.mean(common_isf) * 1e-12 == pytest.approx(0.6)


def test_tank_opposite_currents_cancel_the_mean():
    # i_p = -i_n: only the odd harmonics of the sensitivity count
    phases, isf, psd = tank_case(0.0, 0.25e-22, 0.0)
    difference_isf = jitter.mirrored(isf, -1)
    expected = (np.mean(difference_isf) ** 2 + np.var(difference_isf)) * 0.25e-22 / (2 * math.pi * np.array([1e5, 1e6])) ** 2
    assert psd == pytest.approx(expected, rel=1e-9)
    assert np.mean(difference_isf) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("shapes", ["phases", "negative", "frequencies"])
def test_tank_phase_psd_bad_input_fails(shapes):
    isf = np.ones(16)
    rows = [np.ones((16, 2)) for _ in range(3)]
    white = [np.ones(16) for _ in range(3)]
    offsets = np.array([1e5, 1e6])
    if shapes == "phases":
        rows[1] = np.ones((8, 2))
    elif shapes == "negative":
        rows[2] = -np.ones((16, 2))
    else:
        offsets = np.array([1e5, 1e6, 1e7])
    with pytest.raises(ParameterError):
        jitter.tank_phase_psd(offsets, isf, *rows, white)
