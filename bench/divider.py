"""The divider bench: the oscillator at its lowest band gives the tank's common mode and swing,
and bench/divider.sp drives the feedback chain at them on the bias block's nb_cml line."""

import os
import re
import sys

from . import fit, measure, ngspice

DECK = ngspice.ROOT / "bench" / "divider.sp"
LEAST_SWING = 0.5

# the lowest band, where the tank's swing is least; within half a percent of its value at 12 ns
# by 4 ns at tt, ss_hot, ff_cold and ss, 1.71 V, -40 C
OSCILLATOR = """
vdd vdd 0 {vdd}
xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias
xvco vdd 0 tankp tankn vctrl vtrack b0 b1 b2 b3 nb_vco vdd vco
vvctrl vctrl 0 {vdd*17/36}
vvtrack vtrack 0 {vdd*17/36}
vbank bank 0 {vdd}
rb0 bank b0 200
rb1 bank b1 200
rb2 bank b2 200
rb3 bank b3 200

* loads
xdivider tankp tankn div2p div2n div2qp div2qn nb_cml vdd vdd 0 div2_cml
xoutput tankp tankn clk_outp clk_outn nb_out vdd vdd 0 outbuf
cdiv2p div2p 0 6f
cdiv2n div2n 0 6f
cdiv2qp div2qp 0 6f
cdiv2qn div2qn 0 6f
cloadp clk_outp 0 120f
cloadn clk_outn 0 120f
cwirep tankp 0 18f
cwiren tankn 0 18f
ikick 0 tankp pulse(0 2m 20p 10p 10p 20p 1)

.options method=trap
.control
set num_threads=1
tran 1p 6n 0 4p
let common = (v(tankp) + v(tankn)) / 2
let difference = v(tankp) - v(tankn)
meas tran tank_common avg common from=4n to=6n
meas tran tank_pp pp difference from=4n to=6n
echo "fit tank_common = $&tank_common"
echo "fit tank_pp = $&tank_pp"
.endc
"""

# the chain deck's own figures, as it echoes them
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
STOP = re.compile(r"^\s*\d+\s*: condition met: stop", re.M)


def drive(text, vdd):
    """Common mode and swing a side of the tank, from the oscillator run's output."""
    found = fit.figures(text, ["tank_common", "tank_pp"])
    common, swing = found["tank_common"], found["tank_pp"]
    if not 0 < common < vdd:
        raise measure.MeasurementError("tank common mode %.4g V lies outside the %.4g V supply"
                                       % (common, vdd))
    if swing < LEAST_SWING:
        raise measure.MeasurementError("the oscillator gives %.4g V peak to peak, under %g V"
                                       % (swing, LEAST_SWING))
    return common, swing / 4


def chain(deck, common, swing, cycle_only):
    """The chain deck's body at the tank's drive, its title and end taken off, since the last .param
    wins."""
    lines = deck.strip().splitlines()
    if len(lines) < 3 or not lines[0].startswith("*") or lines[-1].strip().lower() != ".end":
        raise measure.MeasurementError("the chain deck has no title line or no .end")
    return "\n".join(lines[1:-1] + [".param common=%.6g swing=%.6g cycle_only=%d"
                                    % (common, swing, cycle_only)])


def stops(text):
    """The pauses that the chain deck's stop commands make, one for each stop that ngspice meets."""
    return len(STOP.findall(text))


def main():
    corner = ngspice.corner()
    cycle_only = int(float(os.environ.get("SIGNOFF_CYCLE_ONLY", "0")))
    tank = fit.session("oscillator at its lowest band", OSCILLATOR, "oscillator", levels=("vco",))
    common, swing = drive(tank, corner["vdd"])
    print("tank_common_v = %.4f" % common)
    print("tank_swing_vpp = %.4f" % (4 * swing))

    title = "* miyarc feedback divider from the tank to the /128 tap, %s" % corner["corner"]
    body = chain(DECK.read_text(), common, swing, cycle_only)
    text = ngspice.run(ngspice.deck(title, body), "chain", pauses=stops)
    for line in text.splitlines():
        if line.startswith("trial at ") or FIGURE.fullmatch(line):
            print(line)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, OSError) as error:
        print("divider bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
