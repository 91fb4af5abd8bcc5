"""ngspice runs for the project's own decks and command benches."""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clockgen.limits.toml"
CONFIGURATION = ROOT / "signoff" / "clockgen.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
MEMORY_LIMIT = 6 * 2 ** 30

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:\S+=.*)?$", re.M)


class SimulationError(RuntimeError):
    pass


def corner(name):
    """The corner of the locked limits with this name, as a dict."""
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner named {name!r} in {LIMITS.name}")


def options():
    """The simulator options that sign-off puts in every header, from the configuration's [spice] table."""
    return tomllib.loads(CONFIGURATION.read_text()).get("spice", {}).get("options", "")


def header(name):
    """Model and corner lines for a hand run, the same sections that sign-off loads."""
    entry = corner(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    process, res, cap, hbt = entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")
    folder = f"{pdk}/{MODELS}"
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}", f".lib {folder}/cornerMOShv.lib mos_{process}",
             f".lib {folder}/cornerRES.lib res_{res}", f".lib {folder}/cornerCAP.lib cap_{cap}",
             f".lib {folder}/cornerHBT.lib hbt_{hbt}",
             f".lib {folder}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
             f".include {folder}/sg13g2_bondpad.lib", f".option seed=1 {options()}",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def _layouts():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    library = configuration["library"]
    own = {entry["name"]: entry.get("layout", "") for entry in configuration.get("cell", [])}
    return library, {cell: own.get(cell, library.get("layout", "")).format(cell=cell) for cell in library["cells"]}


def drawn(cell):
    """Whether sign-off simulates this cell from its layout."""
    return bool(_layouts()[1].get(cell))


def cell_netlists():
    """The leaf cells as sign-off simulates them: the extracted netlist of a drawn cell, else the schematic.

    A drawn cell is extracted by `signoff extract`, which takes seconds, whenever its netlist is missing or
    older than its layout.
    """
    library, layouts = _layouts()
    texts = []
    for cell in library["cells"]:
        layout = layouts[cell]
        if not layout:
            texts.append((ROOT / library["schematic"].format(cell=cell)).read_text())
            continue
        gds, extracted = ROOT / layout, ROOT / "build" / "extracted" / f"{cell}.spice"
        if not gds.exists():
            raise SimulationError(f"{layout} is missing; run 'make layout'")
        if not extracted.exists() or extracted.stat().st_mtime < gds.stat().st_mtime:
            done = subprocess.run(["signoff", "extract", str(CONFIGURATION.relative_to(ROOT)), cell], cwd=ROOT,
                                  capture_output=True, text=True)
            if done.returncode != 0 or not extracted.exists():
                raise SimulationError(f"signoff extract of {cell} failed: {(done.stdout + done.stderr).strip()}")
        texts.append(extracted.read_text())
    return "".join(text if text.endswith("\n") else text + "\n" for text in texts)


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(Path(pdk, OSDI).glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(text, what):
    """Raise on any ngspice error or failed measure in a log."""
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{what}: ngspice reported: {errors[0]}")
    failed = [match[1] or match[2] for match in FAILED_MEASURE.finditer(text)]
    if failed:
        raise SimulationError(f"{what}: measure {failed[0]} failed")


def measures(text):
    """{name: value} of the 'name = number' lines of a log."""
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}


def _limit_memory():
    # A runaway event loop in a co-simulated model can take every byte of the machine, so each run is capped.
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT, MEMORY_LIMIT))


def run(deck_text, folder, name):
    """Run one deck in its folder with one thread. Returns (log text, CPU seconds). Any error raises.

    Every deck is bounded by its own stop time. There is no wall-clock kill here, because machines of one
    kind differ by up to two times and the bench's own time-out is sign-off's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(folder)
    print(f"{name}: started", file=sys.stderr, flush=True)
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, preexec_fn=_limit_memory,
                                   env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None

    # wait4 gives this run's own CPU time, also while another run goes on beside it.
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    print(f"{name}: ended, {seconds:.0f} s CPU", file=sys.stderr, flush=True)
    text = output.decode(errors="replace")
    log.write_text(text)
    check_log(text, name)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}; see {log}")
    return text, seconds
