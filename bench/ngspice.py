"""Deck assembly and batch runs of ngspice for the command benches."""

import os
import pathlib
import re
import resource
import subprocess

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


def run(text, name, folder=None, timeout=None):
    """Run one deck in batch mode. Return its standard output; raise on any error."""
    folder = pathlib.Path(folder or workdir())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name + ".sp")
    path.write_text(text)
    log = folder / (name + ".log")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log.write_text(result.stdout + "\n" + result.stderr)
    found = ERROR.search(result.stdout + result.stderr)
    if result.returncode != 0 or found:
        what = found.group(0) if found else "exit %d" % result.returncode
        raise SimulationError("%s: ngspice failed (%s), see %s" % (name, what, log))
    return result.stdout


def cpu_seconds(own=True):
    """User and system time of the simulations this process has run, and its own unless own is false."""
    who = [resource.RUSAGE_CHILDREN] + ([resource.RUSAGE_SELF] if own else [])
    usage = [resource.getrusage(one) for one in who]
    return sum(use.ru_utime + use.ru_stime for use in usage)
