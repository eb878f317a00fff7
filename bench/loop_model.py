"""The model bench: block measurements at the bench's corner, the fitted loop model, and its rows."""

import sys

import numpy as np

from model import coldstart, transfer, spur
from model.parameters import Parameters, ParameterError

from . import fit, measure, ngspice

TARGET_HZ = 5.0e9
GAIN_SPREAD = (0.63, 1.72)


def measured(corner, with_wake=False, with_latency=True):
    """Parameters of the loop from the block runs at this corner, and what else they printed.

    Without the latency run the latency is zero, for a caller that sets every first-edge error
    itself."""
    middle = fit.vmid()
    band_hz = fit.bands(middle)
    band = int(np.argmin(np.abs(band_hz - TARGET_HZ)))
    kvco = fit.oscillator_gain(band, middle)
    ktrack = fit.tracking_gain(band, middle)
    lock = middle + (TARGET_HZ - band_hz[band]) / kvco
    up, down, idle = fit.pump_currents(lock)
    r, c1, c2 = fit.filter_values(lock)
    reset, ripple, (window, sides) = fit.pfd_ripple_window()
    droop, park = fit.standby(lock)
    extra = {"band": band, "lock_vctrl_v": lock, "ripple_mv": 1e3 * ripple,
             "window_lag_ps": 1e12 * sides[0], "window_lead_ps": 1e12 * sides[1]}
    latency = 0.0
    if with_latency:
        latency, firsts = fit.latency()
        extra.update(first_edge_min_ps=1e12 * min(firsts), first_edge_max_ps=1e12 * max(firsts))
    wake = settle = 0.0
    if with_wake:
        running = band_hz[band] + kvco * (lock - middle)
        wake, settle = fit.wake_error(band, lock, running)
    parameters = Parameters(
        corner=corner["corner"], band_hz=list(band_hz), kvco_hz_per_v=fit.gains(band_hz, band, kvco),
        vmid_v=middle, up_a=up, down_a=down, reset_s=reset, leakage_a=idle,
        r_ohm=r, c1_f=c1, c2_f=c2, latency_s=latency, window_s=window,
        droop_v_per_s=droop, park_offset_v=park, wake_error_ppm=wake, wake_settle_s=settle,
        track_rate_per_s=fit.track_rate(), ktrack_hz_per_v=fit.gains(band_hz, band, ktrack))
    return parameters, extra


def describe(corner, bench):
    return ("%s bench at %s (%s, %.2f V, %g C), python3 -m bench.%s"
            % (bench, corner["corner"], corner["process"] or corner["corner"], corner["vdd"], corner["temp"],
               "loop_model" if bench == "model" else bench))


def print_parameters(parameters, extra):
    p = parameters
    band = extra["band"]
    rows = [
        ("vmid_v", p.vmid_v), ("band", band), ("band_ghz", p.band_hz[band] / 1e9),
        ("band_top_ghz", p.band_hz[0] / 1e9), ("band_bottom_ghz", p.band_hz[-1] / 1e9),
        ("kvco_mhz_per_v", p.kvco_hz_per_v[band] / 1e6), ("lock_vctrl_v", extra["lock_vctrl_v"]),
        ("up_ua", p.up_a * 1e6), ("down_ua", p.down_a * 1e6), ("leakage_na", p.leakage_a * 1e9),
        ("reset_ps", p.reset_s * 1e12), ("r_kohm", p.r_ohm / 1e3), ("c1_pf", p.c1_f * 1e12),
        ("c2_pf", p.c2_f * 1e12), ("latency_ps", p.latency_s * 1e12), ("window_ps", p.window_s * 1e12),
        ("window_lag_ps", extra["window_lag_ps"]), ("window_lead_ps", extra["window_lead_ps"]),
        ("droop_mv_per_100us", p.droop_v_per_s * 1e-4 * 1e3), ("park_offset_mv", p.park_offset_v * 1e3),
        ("wake_error_ppm", p.wake_error_ppm), ("wake_settle_ns", p.wake_settle_s * 1e9),
        ("ktrack_mhz_per_v", p.ktrack_hz_per_v[band] / 1e6), ("track_rate_per_s", p.track_rate_per_s),
        ("ripple_mv", extra["ripple_mv"]),
    ]
    rows += [(name, extra[name]) for name in ("first_edge_min_ps", "first_edge_max_ps") if name in extra]
    for name, value in rows:
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))


def main():
    corner = ngspice.corner()
    parameters, extra = measured(corner)
    folder = ngspice.workdir()
    parameters.to_json(folder / "parameters.json", describe(corner, "model"))

    band = extra["band"]
    kvco = parameters.kvco_hz_per_v[band]
    cold = coldstart.cold_start(parameters.check_bands())
    if cold.time_s is None:
        raise measure.MeasurementError("the model did not lock from a cold start (band %s, counts %s, cal_fail %s)"
                                       % (cold.band, cold.counts, cold.cal_fail))
    bandwidth, peaking = transfer.response(parameters, kvco)
    spread = transfer.corners_of_gain(parameters, kvco, GAIN_SPREAD)
    spur_dbc = spur.spur_dbc(extra["ripple_mv"] * 1e-3, kvco, parameters.f_ref_hz)
    wn, zeta = transfer.natural(parameters, kvco)
    tracking = transfer.tracking_effect(parameters, kvco, parameters.ktrack_hz_per_v[band])

    print("coldstart_us = %.3f" % (cold.time_s * 1e6))
    print("coldstart_band = %d" % cold.band)
    print("bandwidth_mhz = %.4f" % (bandwidth / 1e6))
    print("peaking_db = %.4f" % peaking)
    print("spur_dbc = %.2f" % spur_dbc)
    for scale, (low_bandwidth, low_peaking) in spread.items():
        tag = "low" if scale < 1 else "high"
        print("bandwidth_gain_%s_mhz = %.4f" % (tag, low_bandwidth / 1e6))
        print("peaking_gain_%s_db = %.4f" % (tag, low_peaking))
    print("track_unity_hz = %.1f" % tracking["track_unity_hz"])
    print("track_ratio = %.5f" % tracking["track_ratio"])
    print("track_bandwidth_change_pct = %.4f" % (100 * tracking["bandwidth_change"]))
    print("track_peaking_change_db = %.5f" % tracking["peaking_change_db"])
    print("wn_mrad_per_s = %.4f" % (wn / 1e6))
    print("zeta = %.4f" % zeta)
    print_parameters(parameters, extra)
    print("model bench took %.0f s of cpu" % ngspice.cpu_seconds(), file=sys.stderr)
    print("cpu_s = %.0f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, ParameterError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
