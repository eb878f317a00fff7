"""The drawn wells of vco_tune against the well diodes that spice/vco_wells.spice carries for them."""

import os
import pathlib
import re
import subprocess
import sys

from .measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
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


def extract(folder):
    """Magic's flat extraction of the drawn block into folder; the .ext text."""
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "extract.tcl")]
    with open(folder / "magic.log", "w") as log:
        subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                       env=dict(os.environ, LAYOUT=str(ROOT / "build" / "layout" / "vco_tune.gds")), check=False)
    ext = folder / "vco_tune_flat.ext"
    if not ext.is_file() or not ext.stat().st_size:
        raise MeasurementError("Magic wrote no extraction, see %s" % (folder / "magic.log"))
    return ext.read_text()


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    # the simulated netlist must be the extraction, which carries no well junction of its own
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    if ".subckt vco_tune " not in netlist:
        raise MeasurementError("the netlist given holds no vco_tune")
    if DIODE in netlist:
        raise MeasurementError("the extracted vco_tune holds a well diode, which vco_wells would count twice")
    drawn = well_areas(extract(folder))
    wanted = schematic_wells((ROOT / "spice" / "vco_wells.spice").read_text())
    if not wanted:
        raise MeasurementError("spice/vco_wells.spice has no well diode")
    for net, (area, perimeter) in sorted(drawn.items()):
        print("well_%s_um2 = %.4g" % (net, area))
        print("well_%s_perimeter_um = %.4g" % (net, perimeter))
    lines = compare(drawn, wanted)
    for line in lines:
        print("mismatch: " + line, file=sys.stderr)
    print("mismatches = %d" % len(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, MeasurementError) as error:
        print("wells: %s" % error, file=sys.stderr)
        sys.exit(1)
