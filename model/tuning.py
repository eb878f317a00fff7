"""The tuning bench: every band of the oscillator over the vctrl window, with its real loads."""

import csv
import resource
import sys

import numpy as np

from . import measure, ngspice

VCTRL = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
VMID = 0.85
CODES = tuple(range(16))
TARGET_GHZ = 5.0
STEP = 4e-12
STOP = 4.4e-9
SETTLE = 2.0e-9
LEAST_SWING = 0.3


def body(vdd, runs):
    """One session: the oscillator and its loads, then a transient for each (code, vctrl) in runs."""
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
        "xvco vdd 0 tankp tankn vctrl b0 b1 b2 b3 nb_vco en vco",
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
    for code, vctrl, label in runs:
        for bit in range(4):
            lines.append("alter vb%d dc = %g" % (bit, vdd * ((code >> bit) & 1)))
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


def sweep(codes, vctrl_values, name):
    """Frequency in GHz of each band code (rows) at each vctrl (columns), from one ngspice session."""
    corner = ngspice.corner()
    folder = ngspice.workdir()
    runs = [(code, vctrl, "%s_%d_%d" % (name, code, column))
            for code in codes for column, vctrl in enumerate(vctrl_values)]
    text = ngspice.deck("oscillator tuning, %s" % corner["corner"], body(corner["vdd"], runs),
                        levels=("vco",))
    ngspice.run(text, name)
    found = [frequency_ghz(folder / (label + ".dat")) for _, _, label in runs]
    return np.array(found).reshape(len(codes), len(vctrl_values))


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
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    with open(ngspice.workdir() / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "frequency_ghz"])
        for row, code in enumerate(CODES):
            for column, vctrl in enumerate(VCTRL):
                writer.writerow([code, "%.3f" % vctrl, "%.6f" % table[row, column]])

    for name, value in figures(table).items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    print("tuning sweep took %.0f s of cpu" % cpu, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError) as error:
        print("tuning bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
