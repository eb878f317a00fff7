"""The power bench: the whole loop on transistors near lock, every block of spice/pll.spice on a
supply source of its own, for a short run at the bench's corner."""

import re
import sys

from . import measure, ngspice, pll_bench, tuning

RELEASE = 20e-9
# the tap and clk_ref4 repeat every four reference periods, so the mean is taken over exactly four
SETTLE_PERIODS = 2
MEASURE_PERIODS = 4
# a stop time on the 4 ps grid can end the run with 'timestep too small' at its last point
OFF_GRID = 1.5e-12
CURVE = (0.70, 1.00)
SUPPLY = "vsupply_"
PROBES = ("v(ref)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.c1)", "v(xpll.vtrack)")


def _joined(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supplies(text, name="pll", split="pll_power"):
    """The subckt name of text rewritten as split, with the vdd of each instance on a port of its
    own (vdd_<instance>). Returns the new subckt, the old and new port lists and the blocks."""
    lines = _joined(text)
    heads = [k for k, line in enumerate(lines) if re.match(r"\s*\.subckt\s+%s\s" % name, line, re.I)]
    if len(heads) != 1:
        raise measure.MeasurementError("%d .subckt %s lines, needs exactly one" % (len(heads), name))
    first = heads[0]
    ends = [k for k in range(first + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)]
    if not ends:
        raise measure.MeasurementError(".subckt %s has no .ends" % name)
    last = ends[0]
    ports = lines[first].split()[2:]
    if "vdd" not in ports:
        raise measure.MeasurementError(".subckt %s has no vdd port" % name)

    blocks = []
    inside = []
    for line in lines[first + 1:last]:
        words = line.split()
        if not words or words[0].startswith("*"):
            inside.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if "vdd" in nodes and not words[0].lower().startswith("x"):
            raise measure.MeasurementError("%s ties to vdd outside a block, so its current has no "
                                           "owner" % words[0])
        if "vdd" in nodes:
            block = words[0][1:]
            if block in blocks:
                raise measure.MeasurementError("instance %s appears twice" % words[0])
            blocks.append(block)
            words = [("vdd_" + block) if word == "vdd" else word for word in words]
        inside.append(" ".join(words))
    if not blocks:
        raise measure.MeasurementError(".subckt %s has no instance on vdd" % name)

    new_ports = []
    for port in ports:
        new_ports += ["vdd_" + block for block in blocks] if port == "vdd" else [port]
    text = "\n".join([".subckt %s %s" % (split, " ".join(new_ports))] + inside + [".ends %s" % split])
    return text, ports, new_ports, blocks


def rewire(body, ports, new_ports, blocks, name="pll", split="pll_power", instance="xpll"):
    """A deck body with one supply source a block in place of its vdd source, and the instance of
    name moved onto split with each vdd port on the supply of its own block."""
    lines = body.splitlines()
    supply = [k for k, line in enumerate(lines) if line.split()[:3] == ["vdd", "vdd", "0"]]
    placed = [k for k, line in enumerate(lines)
              if line.split() and line.split()[0] == instance and line.split()[-1] == name]
    if len(supply) != 1 or len(placed) != 1:
        raise measure.MeasurementError("the body needs one vdd source and one %s of %s, has %d and %d"
                                       % (instance, name, len(supply), len(placed)))
    words = lines[placed[0]].split()
    nodes = words[1:-1]
    if len(nodes) != len(ports):
        raise measure.MeasurementError("%s has %d nodes for %d ports" % (instance, len(nodes), len(ports)))
    given = dict(zip(ports, nodes))
    if given["vdd"] != "vdd":
        raise measure.MeasurementError("%s has its vdd port on %s" % (instance, given["vdd"]))
    wired = [port if port.startswith("vdd_") and port not in given else given[port] for port in new_ports]
    lines[placed[0]] = " ".join([instance] + wired + [split])
    value = lines[supply[0]].split()[3]
    lines[supply[0]] = "\n".join("%s%s vdd_%s 0 %s" % (SUPPLY, block, block, value) for block in blocks)
    if any(re.search(r"(^|\s)vdd(\s|$)", line) for line in lines[:supply[0]] + lines[supply[0] + 1:]
           if not line.startswith("*")):
        raise measure.MeasurementError("the body uses the vdd net beside %s" % instance)
    return "\n".join(lines)


def block_powers(table, blocks, vdd, start, stop):
    """Mean power in W that each block draws from its own supply over [start, stop]."""
    powers = {}
    for block in blocks:
        column = "i(%s%s)" % (SUPPLY, block)
        if column not in table:
            raise measure.MeasurementError("no %s in the data" % column)
        powers[block] = measure.supply_power(table["time"], table[column], vdd, start, stop)
    return powers


def preset(name):
    """The band nearest 5.0 GHz at vmid, and the vctrl where it reaches 5.0 GHz, from three points
    of its tuning curve."""
    code, at_vmid = tuning.nearest_band(tuning.VMID, name + "_band")
    ends = tuning.sweep([code], list(CURVE), name + "_curve")[0]
    grid = [CURVE[0], tuning.VMID, CURVE[1]]
    curve = [ends[0], at_vmid, ends[1]]
    return code, pll_bench.lock_point(grid, curve, pll_bench.TARGET_HZ / 1e9)


def main():
    corner = ngspice.corner()
    folder = ngspice.workdir()
    vdd = corner["vdd"]
    code, vctrl = preset("power_preset")
    preset_cpu = pll_bench.cpu_seconds()

    # run
    split, ports, new_ports, blocks = split_supplies((ngspice.ROOT / "spice" / "pll.spice").read_text())
    start = RELEASE + SETTLE_PERIODS * pll_bench.PERIOD
    stop = start + MEASURE_PERIODS * pll_bench.PERIOD + OFF_GRID
    probes = PROBES + tuple("i(%s%s)" % (SUPPLY, block) for block in blocks)
    body = pll_bench.body(vdd, stop, code, vctrl, pll_bench.reference_pwl(vdd, stop), RELEASE,
                          probes=probes, data="power.dat")
    body = split + "\n" + rewire(body, ports, new_ports, blocks)
    text = ngspice.deck("supply power by block, %s" % corner["corner"], body, levels=("vco",))
    table = pll_bench.simulate(text, "power", folder, vctrl, vdd)
    cpu = pll_bench.cpu_seconds()

    # power
    powers = block_powers(table, blocks, vdd, stop - OFF_GRID - MEASURE_PERIODS * pll_bench.PERIOD,
                          stop - OFF_GRID)
    print("band_code = %d" % code)
    print("vctrl_preset_v = %.4f" % vctrl)
    for block in blocks:
        print("%s_mw = %.3f" % (block, powers[block] * 1e3))
    print("total_mw = %.3f" % (sum(powers.values()) * 1e3))
    print("preset_cpu_s = %.0f" % preset_cpu)
    print("power_cpu_s = %.0f" % (cpu - preset_cpu))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("power bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
