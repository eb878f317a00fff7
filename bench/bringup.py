"""Loop closure with behavioural blocks, swapped for transistors one group at a time."""

import sys

import numpy as np

from . import measure, ngspice, pll_bench
from .loop import OFF_GRID, RELEASE, RUN, SETTLED, STEP_AT, STEP_PS

BEHAVIOURAL = ngspice.ROOT / "spice" / "behavioural"

# the divider's output rises half a period after phase 0, so this puts its first edge on the
# reference's first edge at 2 ns, as the preset divider does on transistors
ALIGNED_PHASE = 360 * (pll_bench.PERIOD / 2 - 2e-9) / pll_bench.PERIOD


def fitted_oscillator(code, vctrl):
    """Frequency at vmid and gain of the preset band, from this corner's tuning runs."""
    from . import tuning

    grid = np.array([vctrl - 0.1, vctrl + 0.1])
    ghz = tuning.sweep([code], grid, "bringup_gain")[0]
    kvco = (ghz[1] - ghz[0]) * 1e9 / 0.2
    f_vmid = pll_bench.TARGET_HZ + kvco * (pll_bench.VMID - vctrl)
    return f_vmid, kvco


def netlist(stage, vdd, code, f_vmid, kvco):
    bits = ["%s" % (vdd if (code >> k) & 1 else 0) for k in range(4)]
    lines = [".include %s" % (BEHAVIOURAL / "vco_div.spice"),
             ".include %s" % (BEHAVIOURAL / "pfd_cp.spice"),
             "vdd vdd 0 {vdd}",
             "vb0 b0 0 %s" % bits[0], "vb1 b1 0 %s" % bits[1],
             "vb2 b2 0 %s" % bits[2], "vb3 b3 0 %s" % bits[3],
             "vlow low 0 0",
             "xosc vctrl b0 b1 b2 b3 fb 0 vco_div_behavioural f_vmid=%g kvco=%g code_ref=%d "
             "init_phase=%.2f vhigh=%g" % (f_vmid, kvco, code, ALIGNED_PHASE, vdd),
             "xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias",
             "xlf cp_out vctrl c1 buf low low low vmid 0 vdd lf"]
    if stage == "behavioural":
        lines += ["xpump ref fb en cp_out vdd 0 pfd_cp_behavioural",
                  "rbuf buf vctrl 1k"]
    else:
        lines += ["xpfd ref fb en up upb dn dnb vdd 0 pfd",
                  "xcp up upb dn dnb cp_out buf c1 low vdd nb_cp vdd 0 cp"]
    return lines


def main(stage):
    corner = ngspice.corner()
    folder = ngspice.workdir()
    stop = STEP_AT + RUN + OFF_GRID
    code, vctrl = pll_bench.preset("bringup_preset", corner["vdd"], stop)
    f_vmid, kvco = fitted_oscillator(code, vctrl)

    vdd = corner["vdd"]
    lines = netlist(stage, vdd, code, f_vmid, kvco)
    lines += ["vref ref_source 0 pwl(%s)" % pll_bench.reference_pwl(vdd, stop, extend_at=STEP_AT,
                                                                   extend=STEP_PS * 1e-12),
              "rref ref_source ref 50",
              "cref ref 0 40f",
              "ven en_drive 0 pwl(%s)" % pll_bench.logic_pwl(vdd, [(0.0, 0), (RELEASE, 1)], stop),
              "ren en_drive en 200",
              ".ic v(vctrl)=%.4f v(c1)=%.4f" % (vctrl, vctrl),
              ".options method=trap",
              ".tran %g %g 0 %g" % (pll_bench.STEP, stop, pll_bench.STEP),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata bringup.dat v(ref) v(fb) v(vctrl) v(c1)", ".endc"]
    ngspice.run(ngspice.deck("loop bring-up, %s, %s" % (stage, corner["corner"]), "\n".join(lines)),
                "bringup_" + stage)

    table = measure.read_table(folder / "bringup.dat")
    measure.check_start(table, {"v(vctrl)": vctrl, "v(c1)": vctrl}, pll_bench.IC_TOLERANCE)
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    times, errors = measure.phase_errors(ref, fb)
    settled, spread = measure.settled_error(times, errors, SETTLED)
    print("band_code = %d" % code)
    print("kvco_mhz_per_v = %.1f" % (kvco / 1e6))
    print("step_error_ps = %.1f" % (measure.worst(errors[times > STEP_AT]) * 1e12))
    print("phase_error_ps = %.2f" % (settled * 1e12))
    print("settled_spread_ps = %.2f" % (spread * 1e12))
    print("vctrl_final_v = %.4f" % table["v(vctrl)"][-1])


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("behavioural", "pump"):
        sys.exit("usage: python3 -m bench.bringup behavioural|pump")
    try:
        main(sys.argv[1])
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("bring-up failed: %s" % error, file=sys.stderr)
        sys.exit(1)
