"""Deck assembly and batch runs of ngspice for the command benches."""

import os
import pathlib
import re
import resource
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set for this run, as a dict."""
    keys = ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "SEED")
    missing = [k for k in ("CORNER", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
               if not os.environ.get("SIGNOFF_" + k)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_%s unset" % ", SIGNOFF_".join(missing))
    found = {k.lower(): os.environ.get("SIGNOFF_" + k, "") for k in keys}
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    return found


def workdir():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def deck(title, body, levels=()):
    """A whole deck: signoff's header and cells, the project's levels, then the body."""
    lines = [title,
             ".include %s" % os.environ["SIGNOFF_HEADER"],
             ".include %s" % os.environ["SIGNOFF_NETLIST"]]
    lines += [".include %s" % (ROOT / "spice" / (name + ".spice")) for name in levels]
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|"
                   r"could not find a valid modelname|unknown subckt", re.I | re.M)
TRAN = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.I | re.M)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12, "mil": 25.4e-6}


def spice_number(word):
    """A SPICE number with its scale suffix, or None for a parameter or an expression."""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def stop_time(text):
    """The longest stop time of a deck's tran lines, netlist or control, or None when none reads."""
    stops = [spice_number(word) for word in TRAN.findall(text)]
    stops = [stop for stop in stops if stop is not None]
    return max(stops) if stops else None


def started(name, stop):
    """The log line of a run that starts; it holds no '=', so signoff reads no figure in it."""
    return "ngspice start %s: tstop %s" % (name, "unknown" if stop is None else "%.3g s" % stop)


def ended(name, stop, cpu, wall, failed=False):
    return "ngspice end %s: tstop %s, cpu %.1f s, wall %.1f s%s" % (
        name, "unknown" if stop is None else "%.3g s" % stop, cpu, wall, ", failed" if failed else "")


# the line that ngspice prints where a deck's own stop command pauses its run
PAUSE = re.compile(r"^[ \t]*(?:\w+ )?simulation interrupted[ \t]*$", re.I | re.M)


def paused(text, pauses):
    """Fail unless the output's pause lines number exactly pauses: a count, or a function that
    reads the count from the output."""
    expected = pauses(text) if callable(pauses) else pauses
    found = len(PAUSE.findall(text))
    if found != expected:
        raise SimulationError("ngspice paused %d times, where the deck's stop commands make %d"
                              % (found, expected))


def error_line(text):
    """The whole line of ngspice's first error message, or None."""
    found = ERROR.search(text)
    if not found:
        return None
    start = text.rfind("\n", 0, found.end()) + 1
    end = text.find("\n", found.end())
    return text[start:None if end < 0 else end].strip()


def run(text, name, folder=None, timeout=None, pauses=0):
    """Run one deck in batch mode. Return its standard output; raise on any error. A deck that
    pauses its own run with stop commands says how many times, and no other pause passes."""
    folder = pathlib.Path(folder or workdir())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name + ".sp")
    path.write_text(text)
    log = folder / (name + ".log")

    # a line in the bench's log as the run starts and ends, on stdout and flushed: on stderr it
    # could land inside a figure still in stdout's buffer
    stop = stop_time(text)
    print(started(name, stop), flush=True)
    cpu = cpu_seconds(own=False)
    wall = time.monotonic()
    result = None
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    finally:
        failed = result is None or result.returncode != 0
        print(ended(name, stop, cpu_seconds(own=False) - cpu, time.monotonic() - wall, failed), flush=True)

    log.write_text(result.stdout + "\n" + result.stderr)
    # an error is named before the pauses are counted, since a run that failed pauses less
    found = error_line(PAUSE.sub("", result.stdout + "\n" + result.stderr))
    if found or result.returncode != 0:
        what = found if found else "exit %d" % result.returncode
        raise SimulationError("%s: ngspice failed (%s), see %s" % (name, what, log))
    try:
        paused(result.stdout + "\n" + result.stderr, pauses)
    except SimulationError as error:
        raise SimulationError("%s: %s, see %s" % (name, error, log)) from None
    if not result.stdout.strip():
        raise SimulationError("%s: ngspice printed nothing, see %s" % (name, log))
    if not result.stdout.endswith("\n"):
        raise SimulationError("%s: ngspice's output is cut short, its last line %r has no newline, see %s"
                              % (name, result.stdout.splitlines()[-1][-60:], log))
    return result.stdout


def cpu_seconds(own=True):
    """User and system time of the simulations this process has run, and its own unless own is false."""
    who = [resource.RUSAGE_CHILDREN] + ([resource.RUSAGE_SELF] if own else [])
    usage = [resource.getrusage(one) for one in who]
    return sum(use.ru_utime + use.ru_stime for use in usage)
