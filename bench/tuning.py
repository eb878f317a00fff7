"""The tuning bench: every band of the oscillator over the vctrl window, with its real loads."""

import csv
import resource
import sys

import numpy as np

from . import measure, ngspice, plots

VCTRL = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
VMID = 0.85
CODES = tuple(range(16))
TARGET_GHZ = 5.0
STEP = 4e-12
STOP = 4.4e-9
SETTLE = 2.0e-9
LEAST_SWING = 0.3

# a band is chosen at one extreme of temperature and supply, then the part drifts to the other
DRIFT = ((125.0, 1.89), (-40.0, 1.71))
DRIFT_VCTRL = VCTRL
# the pick runs these codes first, then only the codes between the two that straddle the target
PROBES = (0, 5, 10, 15)
WINDOW = (0.40, 1.30)
# printed when a band has no rising stretch to reach the target by, below any extrapolated margin
UNREACHABLE_MV = -10000.0


def body(vdd, runs):
    """One session: the oscillator and its loads, then a transient for each run.

    A run is (code, vctrl, label), or (code, vctrl, label, temperature, supply) to move away
    from the corner's own temperature and supply before that transient.
    """
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "xvco vdd 0 tankp tankn vctrl vmid b0 b1 b2 b3 nb_vco en vco",
        "",
        "* loads",
        "xdivider tankp tankn div2p div2n nb_cml en vdd 0 div2_cml",
        "xoutput tankp tankn clk_outp clk_outn nb_out en vdd 0 outbuf",
        "* converter input and wire behind the divider",
        "cdiv2p div2p 0 6f",
        "cdiv2n div2n 0 6f",
        "* serializer load and wire",
        "cloadp clk_outp 0 120f",
        "cloadn clk_outn 0 120f",
        "* tank wire to the divider and output buffer",
        "cwirep tankp 0 18f",
        "cwiren tankn 0 18f",
        "",
        "* controls",
        "ven en_drive 0 {vdd}",
        "ren en_drive en 200",
        "vvctrl vctrl 0 %g" % VMID,
    ]
    for bit in range(4):
        lines.append("vb%d b%d_drive 0 0" % (bit, bit))
        lines.append("rb%d b%d_drive b%d 200" % (bit, bit, bit))
    lines += [
        "",
        "* start-up kick of about 60 fC",
        "* a differential .ic would set an amp of dc current in the coil, so the tank is kicked instead",
        "ikick 0 tankp pulse(0 2m 20p 10p 10p 20p 1)",
        ".options method=trap",
        ".save v(tankp) v(tankn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for run in runs:
        code, vctrl, label = run[:3]
        supply = vdd
        if len(run) > 3:
            temperature, supply = run[3:]
            lines += ["option temp = %g" % temperature,
                      "alter vdd dc = %g" % supply,
                      "alter ven dc = %g" % supply]
        for bit in range(4):
            lines.append("alter vb%d dc = %g" % (bit, supply * ((code >> bit) & 1)))
        lines += [
            "alter vvctrl dc = %g" % vctrl,
            "tran %g %g 0 %g" % (STEP, STOP, STEP),
            "let swing = v(tankp) - v(tankn)",
            "wrdata %s.dat swing" % label,
            "destroy all",
        ]
    lines += ["rusage totcputime", ".endc"]
    return "\n".join(lines)


def frequency_ghz(path):
    table = measure.read_table(path)
    time, swing = table["time"], table["swing"]
    window = time >= SETTLE
    if np.ptp(swing[window]) < 2 * LEAST_SWING:
        raise measure.MeasurementError("%s: no steady oscillation (%.3f V peak to peak)"
                                       % (path, np.ptp(swing[window])))
    return measure.frequency(time, swing, 0.0, start=SETTLE) / 1e9


def simulate(runs, name):
    """Frequency in GHz of each run, from one ngspice session."""
    corner = ngspice.corner()
    text = ngspice.deck("oscillator tuning, %s" % corner["corner"], body(corner["vdd"], runs),
                        levels=("vco",))
    ngspice.run(text, name)
    return np.array([frequency_ghz(ngspice.workdir() / (run[2] + ".dat")) for run in runs])


def sweep(codes, vctrl_values, name):
    """Frequency in GHz of each band code (rows) at each vctrl (columns), from one ngspice session."""
    runs = [(code, vctrl, "%s_%d_%d" % (name, code, column))
            for code in codes for column, vctrl in enumerate(vctrl_values)]
    return simulate(runs, name).reshape(len(codes), len(vctrl_values))


def crossing(vctrl, ghz, target=TARGET_GHZ):
    """The vctrl at which one band's curve reaches target, or None if it never can.

    Between grid points the curve is interpolated, on a rising stretch only, because the loop
    can't hold a falling one. Beyond the grid the answer is extrapolated with the mean slope
    over the whole grid, so it lies outside the window by about the distance still missing.
    The end slope would overstate that distance where a curve flattens at its end.
    """
    vctrl = measure._increasing("vctrl", vctrl)
    ghz = measure._array("frequency", ghz, 2)
    if ghz.size != vctrl.size:
        raise measure.MeasurementError("%d frequencies for %d vctrl values" % (ghz.size, vctrl.size))

    for k in range(vctrl.size - 1):
        low, high = ghz[k], ghz[k + 1]
        if low <= target <= high and high > low:
            return vctrl[k] + (target - low) * (vctrl[k + 1] - vctrl[k]) / (high - low)

    slope = (ghz[-1] - ghz[0]) / (vctrl[-1] - vctrl[0])
    if slope <= 0:
        return None
    if target < ghz.min():
        return vctrl[0] - (ghz[0] - target) / slope
    if target > ghz.max():
        return vctrl[-1] + (target - ghz[-1]) / slope
    return None


def window_margin_mv(vctrl):
    """Distance of vctrl inside the window, negative outside; UNREACHABLE_MV if there is none."""
    if vctrl is None:
        return UNREACHABLE_MV
    return 1e3 * min(vctrl - WINDOW[0], WINDOW[1] - vctrl)


def _falling(codes, ghz):
    codes = measure._increasing("code", codes)
    ghz = measure._array("frequency", ghz, 2)
    if ghz.size != codes.size:
        raise measure.MeasurementError("%d frequencies for %d codes" % (ghz.size, codes.size))
    if np.any(np.diff(ghz) >= 0):
        raise measure.MeasurementError("bands at vmid do not fall with the code")
    return codes, ghz


def between(codes, ghz, target=TARGET_GHZ):
    """Codes not yet run that lie between the two probed codes straddling target.

    Bands fall with the code, so the band nearest target is one of those codes or a probe.
    """
    codes, ghz = _falling(codes, ghz)
    for k in range(codes.size - 1):
        if ghz[k] >= target >= ghz[k + 1]:
            return list(range(int(codes[k]) + 1, int(codes[k + 1])))
    return []


def nearest(codes, ghz, target=TARGET_GHZ):
    """The code whose band at vmid is nearest target."""
    codes, ghz = _falling(codes, ghz)
    return int(codes[np.argmin(np.abs(ghz - target))])


def drift(name):
    """Pick the band nearest the target at vmid at one extreme, then find the lock point at the other."""
    picks = [(code, VMID, "%s_pick_%d_%d" % (name, side, code), temperature, supply)
             for side, (temperature, supply) in enumerate(DRIFT) for code in PROBES]
    probed = simulate(picks, name + "_pick").reshape(len(DRIFT), len(PROBES))
    # both extremes must differ, or option temp or the supply alter did not take
    if np.allclose(probed[0], probed[1], rtol=1e-4):
        raise measure.MeasurementError("the two drift extremes gave the same frequencies")

    measured = [dict(zip(PROBES, row)) for row in probed]
    fill = [(side, code) for side in range(len(DRIFT)) for code in between(PROBES, probed[side])]
    if fill:
        runs = [(code, VMID, "%s_fill_%d_%d" % (name, side, code)) + DRIFT[side] for side, code in fill]
        for (side, code), ghz in zip(fill, simulate(runs, name + "_fill")):
            measured[side][code] = ghz
    chosen = []
    for bands in measured:
        codes = sorted(bands)
        chosen.append(nearest(codes, [bands[code] for code in codes]))

    checks = []
    for side, code in enumerate(chosen):
        temperature, supply = DRIFT[1 - side]
        checks += [(code, vctrl, "%s_check_%d_%d" % (name, side, column), temperature, supply)
                   for column, vctrl in enumerate(DRIFT_VCTRL)]
    curves = simulate(checks, name + "_check").reshape(len(DRIFT), len(DRIFT_VCTRL))

    with open(ngspice.workdir() / (name + ".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["picked_at_c", "checked_at_c", "code", "vctrl_v", "frequency_ghz"])
        for side, code in enumerate(chosen):
            for vctrl, ghz in zip(DRIFT_VCTRL, curves[side]):
                writer.writerow([DRIFT[side][0], DRIFT[1 - side][0], code, "%.3f" % vctrl, "%.6f" % ghz])

    found = {}
    margins = []
    for side, code in enumerate(chosen):
        tag = "hot_pick" if side == 0 else "cold_pick"
        lock = crossing(DRIFT_VCTRL, curves[side])
        margins.append(window_margin_mv(lock))
        found["drift_band_%s" % tag] = code
        if lock is None:
            print("drift: band %d never reaches %g GHz at the other extreme" % (code, TARGET_GHZ),
                  file=sys.stderr)
        else:
            found["drift_vctrl_%s_v" % tag] = lock
    found["drift_margin_mv"] = min(margins)
    return found


def figures(table, vctrl=VCTRL):
    vctrl = np.asarray(vctrl)
    low, high, middle = 0, len(vctrl) - 1, int(np.argmin(np.abs(vctrl - VMID)))
    if not np.all(np.diff(table[:, middle]) < 0):
        raise measure.MeasurementError("bands at vmid do not fall with the code")

    # a band can fold over at the top of the window, so its edges are its extremes
    bottom, top = table.min(axis=1), table.max(axis=1)
    found = {"fmin_ghz": bottom.min(), "fmax_ghz": top.max()}
    width = top - bottom
    shared = top[1:] - bottom[:-1]
    found["overlap_pct"] = 100 * np.min(shared / np.minimum(width[1:], width[:-1]))
    found["band_width_min_mhz"] = 1e3 * width.min()
    found["slope_min_mhz_per_v"] = 1e3 * np.min(np.diff(table, axis=1) / np.diff(vctrl))

    nearest = int(np.argmin(np.abs(table[:, middle] - TARGET_GHZ)))
    slope = (table[nearest, middle + 1] - table[nearest, middle - 1]) / (vctrl[middle + 1] - vctrl[middle - 1])
    found["kvco_band"] = nearest
    found["kvco_mhz_per_v"] = 1e3 * slope

    steps = -np.diff(table[:, middle])
    found["band_step_mhz"] = 1e3 * steps.mean()
    found["band_step_min_mhz"] = 1e3 * steps.min()
    found["band_step_max_mhz"] = 1e3 * steps.max()

    reach_low = 1e3 * (table[:, middle] - table[:, low])
    reach_high = 1e3 * (table[:, high] - table[:, middle])
    found["reach_min_mhz"] = min(reach_low.min(), reach_high.min())
    for code in range(len(table)):
        found["reach_lo_mhz_%d" % code] = reach_low[code]
        found["reach_hi_mhz_%d" % code] = reach_high[code]
    return found


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    table = sweep(CODES, VCTRL, "tuning")

    with open(ngspice.workdir() / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "frequency_ghz"])
        for row, code in enumerate(CODES):
            for column, vctrl in enumerate(VCTRL):
                writer.writerow([code, "%.3f" % vctrl, "%.6f" % table[row, column]])

    plots.tuning(ngspice.workdir() / "tuning.png", CODES, VCTRL, table,
                 "tuning curves, %s" % ngspice.corner()["corner"])
    found = figures(table)
    found.update(drift("drift"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    for name, value in found.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    print("tuning sweep and drift took %.0f s of cpu" % cpu, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError) as error:
        print("tuning bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
