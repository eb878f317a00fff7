"""Flow bench of the logic, with its timing at the slow and fast corners."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from . import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
TIMING = ROOT / "bench" / "flow.tcl"
CORNERS = ("slow", "fast")
SECTIONS = ("load", "checks", "slack", "antennas", "cells", "end")
TOOLS = ("make", "yosys", "openroad", "klayout")


class BenchError(RuntimeError):
    pass


# parsing

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError("%s is not a number: %r" % (what, text)) from None
    if not math.isfinite(value):
        raise BenchError("%s is not finite: %r" % (what, text))
    return value


def only(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError("expected one %s line, found %d" % (what, len(found)))
    return found[0]


def split_sections(text):
    """The timing script's output, as a dict of section name to text."""
    sections = {}
    name = None
    for line in text.splitlines():
        found = re.fullmatch(r"section (\w+)", line.strip())
        if found:
            name = found.group(1)
            if name in sections:
                raise BenchError("section %s printed twice" % name)
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise BenchError("timing report lacks the sections %s" % ", ".join(missing))
    return {name: "\n".join(lines) for name, lines in sections.items()}


def parse_timing(text):
    """Worst setup and hold slack (ns), antenna violations, logic cells and their area (um2)."""
    sections = split_sections(text)
    complaints = [line.strip() for line in sections["load"].splitlines()
                  if re.search(r"warning|error", line, re.I)]
    complaints += [line.strip() for line in sections["checks"].splitlines() if line.strip()]
    if complaints:
        raise BenchError("while loading or in check_setup: %s" % "; ".join(complaints))
    slack = sections["slack"]
    return {
        "setup_slack_ns": number(only(r"^worst slack max (\S+)\s*$", slack, "setup slack"),
                                 "setup slack"),
        "hold_slack_ns": number(only(r"^worst slack min (\S+)\s*$", slack, "hold slack"),
                                "hold slack"),
        "antenna_violations": int(only(r"ANT-0002\] Found (\d+) net violations",
                                       sections["antennas"], "antenna count")),
        "cells": int(only(r"^cells (\d+)\s*$", sections["cells"], "cell count")),
        "cell_area_um2": number(only(r"^area_um2 (\S+)\s*$", sections["cells"], "cell area"),
                                "cell area"),
    }


def parse_route(text):
    """Violations left by detailed routing, from its log."""
    counts = list(re.finditer(r"^.*DRT-0199\].*$", text, re.M))
    if not counts:
        raise BenchError("the routing log holds no violation count")
    if "Complete detail routing." not in text[counts[-1].end():]:
        raise BenchError("detailed routing did not complete after its last violation count")
    found = re.fullmatch(r".*DRT-0199\]\s+Number of violations = (\d+)\.\s*", counts[-1].group(0))
    if not found:
        raise BenchError("unreadable violation count: %r" % counts[-1].group(0))
    return int(found.group(1))


def worst(corners, name):
    """The least value of a figure over the corners, and the corner that gave it."""
    corner = min(corners, key=lambda key: corners[key][name])
    return corners[corner][name], corner


# runs

def run(command, log, **options):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            **options)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BenchError("%s exited %d, see %s\n%s" % (command[0], result.returncode, log, tail))
    return result.stdout


def flow_variables(work, names):
    command = ["make", "-s", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               "DESIGN_CONFIG=%s" % (FLOW / "config.mk"), "WORK_HOME=%s" % work]
    text = run(command + ["print-%s" % name for name in names], work / "variables.log")
    values = {}
    for name in names:
        value = only(r"^%s: (.*)$" % name, text, name).split()
        if not value:
            raise BenchError("the flow sets no %s" % name)
        values[name] = value
    return values


def time_corner(work, corner, libraries, results):
    environment = dict(os.environ, FLOW_LIBRARIES=" ".join(libraries), FLOW_RESULTS=results,
                       FLOW_SDC=str(FLOW / "pll_logic.sdc"),
                       FLOW_PATHS=str(work / ("paths_%s.rpt" % corner)))
    text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)],
               work / ("timing_%s.log" % corner), env=environment)
    return parse_timing(text)


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise BenchError("missing: %s" % ", ".join(missing))
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "bench").resolve()
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    run(["bash", str(FLOW / "run.sh"), str(orfs)], work / "flow.log")

    variables = flow_variables(orfs, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "LOG_DIR"])
    drc = parse_route((pathlib.Path(variables["LOG_DIR"][0]) / "5_2_route.log").read_text())
    corners = {}
    for corner in CORNERS:
        libraries = variables["%s_LIB_FILES" % corner.upper()]
        corners[corner] = time_corner(work, corner, libraries, variables["RESULTS_DIR"][0])

    for corner in CORNERS:
        print("setup_slack_%s_ns = %.3f" % (corner, corners[corner]["setup_slack_ns"]))
        print("hold_slack_%s_ns = %.3f" % (corner, corners[corner]["hold_slack_ns"]))
    setup, setup_corner = worst(corners, "setup_slack_ns")
    hold, hold_corner = worst(corners, "hold_slack_ns")
    print("worst setup at %s, worst hold at %s" % (setup_corner, hold_corner), file=sys.stderr)
    print("setup_slack_ns = %.3f" % setup)
    print("hold_slack_ns = %.3f" % hold)

    layout = corners[CORNERS[0]]
    print("drc_violations = %d" % drc)
    print("antenna_violations = %d" % layout["antenna_violations"])
    print("violations = %d" % (drc + layout["antenna_violations"]))
    print("cell_area_um2 = %.1f" % layout["cell_area_um2"])
    print("cells = %d" % layout["cells"])

    print("flow bench took %.0f s of cpu" % ngspice.cpu_seconds(), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print("flow bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
