"""The logic bench: synthesis check, reset test and the cocotb bench around the loop model."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from . import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tb"
TOP = "pll_logic"
TOOLS = ("iverilog", "vvp", "yosys")


class BenchError(RuntimeError):
    pass


# parsing

def parse_reset(text):
    """Unknown outputs from the reset test's log, as (count, names)."""
    names = re.findall(r"^unknown output (\w+)", text, re.M)
    totals = re.findall(r"^unknowns = (\d+)\s*$", text, re.M)
    if len(totals) != 1:
        raise BenchError("reset test printed %d unknowns lines" % len(totals))
    count = int(totals[0])
    if count != len(names):
        raise BenchError("reset test counts %d unknowns but names %d" % (count, len(names)))
    return count, names


def parse_junit(text):
    """Test cases of a cocotb results file, as a list of (name, message or None)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError("results file unreadable: %s" % error) from None
    cases = []
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError("results file has a test case without a name")
        message = None
        for kind in ("failure", "error"):
            for found in testcase.findall(kind):
                message = found.get("message") or found.text or kind
        if testcase.find("skipped") is not None:
            message = "skipped"
        cases.append((name, message))
    if not cases:
        raise BenchError("results file holds no test case")
    return cases


def parse_records(text):
    """Per-case records written by the cocotb cases, one JSON object a line."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError("case record %d is not JSON" % number) from None
        if (not isinstance(record, dict) or not isinstance(record.get("case"), str)
                or not isinstance(record.get("failures"), list)
                or not isinstance(record.get("notes"), list)):
            raise BenchError("case record %d lacks case, failures or notes" % number)
        if record["case"] in records:
            raise BenchError("case %s recorded twice" % record["case"])
        records[record["case"]] = record
    return records


def tally(cases, records):
    """Failures as (case, message) pairs, notes, and the number of cases run."""
    failures = []
    notes = []
    for name, message in cases:
        record = records.get(name)
        if record is None:
            failures.append((name, "ended without a record: %s" % (message or "no message")))
            continue
        failures += [(name, failure) for failure in record["failures"]]
        notes += [(name, note) for note in record["notes"]]
        if message and not record["failures"]:
            failures.append((name, message))
    unknown = sorted(set(records) - {name for name, _ in cases})
    if unknown:
        raise BenchError("records of cases that the results file lacks: %s" % ", ".join(unknown))
    return failures, notes, len(cases)


def parse_cells(text):
    """Cell count of the top module in a Yosys statistics report."""
    found = re.search(r"^=== %s ===$.*?^\s+(\d+) cells$" % TOP, text, re.M | re.S)
    if not found:
        raise BenchError("no cell count for %s in the Yosys log" % TOP)
    return int(found.group(1))


# runs

def run(command, log, **options):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            **options)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError("%s exited %d, see %s" % (command[0], result.returncode, log))
    return result.stdout


def synthesise(work):
    script = "read_slang %s; synth -top %s; stat" % (" ".join(str(path) for path in RTL), TOP)
    environment = dict(os.environ, TMPDIR="/tmp")
    text = run(["yosys", "-p", script], work / "yosys.log", env=environment)
    if re.search(r"^\s*(ERROR|error):", text, re.M):
        raise BenchError("Yosys reported an error, see %s" % (work / "yosys.log"))
    if re.search(r"\$_?(D)?LATCH", text):
        raise BenchError("synthesis inferred a latch, see %s" % (work / "yosys.log"))
    return parse_cells(text)


def reset_test(work):
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(TB / "reset_tb.sv")] + [str(path) for path in RTL],
        work / "reset_build.log")
    return parse_reset(run(["vvp", "-n", str(image)], work / "reset.log"))


def cocotb_bench(work):
    from cocotb_tools.runner import get_runner

    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.append(path)
    records = work / "cases.jsonl"
    results = work / "results.xml"
    for stale in (records, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "sim", timescale=("1ns", "1ps"),
                 always=True, log_file=work / "cocotb_build.log")
    runner.test(test_module="pll_logic_cases", hdl_toplevel=TOP, build_dir=work / "sim",
                test_dir=work, results_xml=str(results), seed=1,
                extra_env={"LOGIC_RESULTS": str(records)}, log_file=work / "cocotb.log")
    if not results.exists():
        raise BenchError("cocotb wrote no results, see %s" % (work / "cocotb.log"))
    cases = parse_junit(results.read_text())
    return tally(cases, parse_records(records.read_text() if records.exists() else ""))


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("not on the PATH: %s" % ", ".join(missing))
    if not RTL:
        raise BenchError("no SystemVerilog in rtl/")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    work.mkdir(parents=True, exist_ok=True)

    cells = synthesise(work)
    unknowns, names = reset_test(work)
    failures, notes, cases = cocotb_bench(work)

    for name in names:
        print("unknown output after reset: %s" % name)
    for case, message in failures:
        print("failure: %s: %s" % (case, message))
    sources = sorted({note for _, note in notes if note.startswith("parameters: ")})
    for source in sources:
        print(source)
    for case, note in notes:
        print("%s: %s" % (case, note), file=sys.stderr)
    print("cells = %d" % cells)
    print("failures = %d" % len(failures))
    print("cases = %d" % cases)
    print("unknowns = %d" % unknowns)
    print("logic bench took %.0f s of cpu" % ngspice.cpu_seconds(), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, RuntimeError, subprocess.SubprocessError, ImportError) as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
