"""Logic bench: the cocotb cases of tests/logic on ctrl in Icarus, loops closed around the model."""

import json
import os
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .. import tables
from ..spice import ROOT

CASES = ROOT / "tests" / "logic"
CASE_MODULE = "cases"
TOPLEVEL = "ctrl"
RESULTS = "results.xml"
# The reset case writes the count of unknown output bits here, in the folder the cases run in.
UNKNOWN_FILE = "unknown_outputs.json"


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_results(path):
    """(name, passed, message) of every case in a JUnit results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}: the simulation ended before the cases were written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is not readable: {error}") from None

    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"results file {path} holds a case without a name")
        # cocotb marks a case that failed or crashed by a failure or an error element
        miss = case.find("failure")
        if miss is None:
            miss = case.find("error")
        cases.append((name, miss is None, "" if miss is None else miss.get("message", "")))
    if not cases:
        raise BenchError(f"results file {path} holds no case, so no case ran")
    return cases


def read_unknown(path):
    """Count of ctrl's output bits that the reset case found unknown."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {path.name}: the reset case did not record its outputs")
    try:
        record = json.loads(path.read_text())
        count = record["unknown_outputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} is not readable: {error}") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise BenchError(f"{path} gives {count!r} unknown output bits")
    return count


def check_tables(root=ROOT):
    """Fail when a corner's DCO table is missing or was made from netlists that have changed since."""
    for corner in tables.CORNERS:
        path = Path(root, "tests", "cases", f"dco_table_{corner}.json")
        try:
            table = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"{path.name} is not readable ({error}); run 'make tables CORNER={corner}'") from None
        try:
            tables.check_sources(table, corner, root)
        except tables.StaleTable as error:
            raise BenchError(str(error)) from None


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOPLEVEL for path in files):
        raise BenchError(f"rtl/{TOPLEVEL}.sv is missing")
    return files


def simulate(folder):
    """Build ctrl and run every case, returning the folder they ran in."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from None

    from .loopdeck import TAPS

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    build = folder / "build"
    run = folder / "run"
    results = run / RESULTS
    for stale in (results, run / UNKNOWN_FILE):
        stale.unlink(missing_ok=True)

    # The simulator's Python takes its path from ours, so the cases and the model import from here.
    for path in (str(CASES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=build, parameters={"TAPS": TAPS},
                     timescale=("1ns", "1ps"), always=True, build_args=["-g2012"], log_file=folder / "build.log")
    except (RuntimeError, subprocess.CalledProcessError, SystemExit, OSError) as error:
        raise BenchError(f"the build of {TOPLEVEL} failed ({error}); see {folder / 'build.log'}") from None

    # The results file tells what ran even when the simulator stops early, so an exit is only logged here.
    try:
        runner.test(test_module=CASE_MODULE, hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=run,
                    results_xml=str(results), log_file=folder / "run.log", seed=1)
    except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        log(f"the simulator stopped with an error ({error}); see {folder / 'run.log'}")
    return run


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        check_tables()
        run = simulate(folder)
        cases = read_results(run / RESULTS)
        unknown = read_unknown(run / UNKNOWN_FILE)
    except BenchError as error:
        log(f"logic bench failed: {error}")
        return 1

    for name, passed, message in cases:
        # the first line of a message is the case's own, the rest is the assertion rewritten
        log(f"pass  {name}" if passed else f"MISS  {name}: {message.splitlines()[0] if message else ''}")
    misses = [name for name, passed, _ in cases if not passed]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"cases = {len(cases)}")
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    if misses:
        log(f"missed cases: {', '.join(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
