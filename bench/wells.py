"""The drawn wells of the block against the schematic's well diodes.

Magic's sky130A extraction has no device for the nwell to substrate junction, so the sign-off LVS
can't see the schematic's well diodes. This check reads each net's nwell from Magic's .ext file
and writes the schematic without its well diodes, for an LVS of everything else.
"""

import re
import sys

from .measure import MeasurementError

DIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"
# the tech file's third resist class is (nwell)/well
NWELL_CLASS = 2
TOLERANCE = 0.01


def well_areas(text):
    """{net: (area in um2, perimeter in um)} of the nwell in an .ext file, for nets that have one."""
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M)
    if not scale:
        raise MeasurementError("no scale line in the .ext file")
    # lscale counts 1e-8 um: sky130A's 0.005 um unit is written as 500000
    unit = float(scale.group(1)) * 1e-8
    found = {}
    nodes = 0
    for line in text.splitlines():
        if not line.startswith("node "):
            continue
        nodes += 1
        words = line.split()
        try:
            name = words[1].strip('"')
            area, perimeter = (float(word) for word in words[7 + 2 * NWELL_CLASS: 9 + 2 * NWELL_CLASS])
        except ValueError:
            raise MeasurementError("unreadable node line: %s" % line[:80]) from None
        if area > 0:
            found[name] = (area * unit * unit, perimeter * unit)
    if not nodes:
        raise MeasurementError("the .ext file has no node")
    return found


def schematic_wells(text):
    """{net: (area, perimeter)} of the well diodes in a schematic, summed by cathode net."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if DIODE not in [word.lower() for word in words]:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            cathode = words[2].lower()
            area, perimeter = float(values["area"]), float(values["perim"])
        except (IndexError, KeyError, ValueError):
            raise MeasurementError("unreadable well diode: %s" % line.strip()[:80]) from None
        before = found.get(cathode, (0.0, 0.0))
        found[cathode] = (before[0] + area, before[1] + perimeter)
    return found


def without_wells(text):
    """The schematic less its well diodes."""
    return "\n".join(line for line in text.splitlines() if DIODE not in line.lower()) + "\n"


def compare(drawn, wanted, tolerance=TOLERANCE):
    """Lines that say where the drawn wells and the schematic's diodes differ; none means a match."""
    lines = []
    for net in sorted(set(drawn) | set(wanted)):
        if net not in wanted:
            lines.append("%s: drawn well of %.4g um2 has no diode in the schematic" % (net, drawn[net][0]))
        elif net not in drawn:
            lines.append("%s: diode of %.4g um2 has no drawn well" % (net, wanted[net][0]))
        elif abs(drawn[net][0] / wanted[net][0] - 1) > tolerance:
            lines.append("%s: drawn well %.4g um2 (perimeter %.4g um), schematic %.4g um2 (perimeter %.4g um)"
                         % (net, drawn[net][0], drawn[net][1], wanted[net][0], wanted[net][1]))
    return lines


def main(ext, schematic, nowells):
    text = open(schematic).read()
    drawn, wanted = well_areas(open(ext).read()), schematic_wells(text)
    if not wanted:
        raise MeasurementError("the schematic has no well diode")
    with open(nowells, "w") as output:
        output.write(without_wells(text))
    for net, (area, perimeter) in sorted(drawn.items()):
        print("well_%s_um2 = %.4g" % (net, area))
        print("well_%s_perimeter_um = %.4g" % (net, perimeter))
    lines = compare(drawn, wanted)
    for line in lines:
        print("mismatch: " + line)
    return 1 if lines else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m bench.wells EXT SCHEMATIC NOWELLS", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, MeasurementError) as error:
        print("wells: %s" % error, file=sys.stderr)
        sys.exit(1)
