"""Supply charge of the loop logic per FREF_B cycle, from its synthesis on the kit's standard cells."""

import argparse
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .spice import ROOT, corner as corner_entry

LIBERTY_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
# The kit's slow and fast Liberty corners are characterized at 1.08 V and 1.32 V, while the locked corners
# run at 1.14 V and 1.26 V. The charge is scaled to the corner's supply (see logic_power).
LIBERTY = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
           "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TOP = "ctrl"

# Every internal power table is read at this input transition, a placed block's usual slew.
INPUT_SLEW = 0.1e-9
# Route from a logic output to its analog block, plus the block's input
OUTPUT_LOAD = 20e-15

# Sampled cycles of the zero-delay simulation, and its seed
SAMPLES = 4096
SEED = 2718

# Current pulse after each rising FREF_B edge: the flops' clock pins and outputs switch within a
# clock-to-Q time, and the combinational logic settles behind them over its depth.
PULSE_PEAK = 0.3e-9
PULSE_END = 1.5e-9


class LogicPowerError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Activity:
    """Toggles a FREF_B cycle in tracking of every net that a matching register or input drives.

    per_bit applies to each matching net, shared is spread over all the nets that the rule matches.
    """
    label: str
    pattern: str
    per_bit: float = 0.0
    shared: float = 0.0
    probability: float = 0.5
    clock: bool = False


# Registers in tracking, matched by name, first match wins. The loop's data path changes every cycle, the
# thermometers move by a few bits, and calibration results, settings and flags hold. A register that no rule
# names is taken as data, so that a new block is never left out.
HELD = (r"kdco_reg|\w+_load|registers\.\w+|kdco_divider\.\w+|tv_divider\.\w+|tv_inv|gain|gain_p|gain_i|"
        r"estimator\.\w+|drift_low|error_start|count_start|taps_start|taps_reference|acquired|fine_found|fine_open|"
        r"coarse_\w+|samples|step|search_bit|sleep_target|band_stepped|edge_check|estimates|n|ratio|span|sel|en|"
        r"en_next|lock\w*|loss_count|rail_count|run|run_before|out_en|cal_\w+|open_loop|primed|sample_valid|lol|"
        r"previous_ok")
REGISTER_ACTIVITY = (
    Activity("clock enables", r"enable_held$", probability=1.0),
    Activity("TDC thermometer", r"(^|\.)(q_held|padded)$", shared=4.0),
    Activity("fine thermometers", r"(^|\.)(dcv|itp)$", shared=2.0),
    Activity("loop data", r"(^|\.)(integral|error_held|error_prev|fine_code|accumulator|count_sum|edges_prev|"
                          r"taps_prev|count_ckr|count_held|prbs\.state|fcode|dith)$", per_bit=0.5),
    Activity("held in tracking", rf"(^|\.)({HELD})$"),
    Activity("unlisted, taken as data", r"", per_bit=0.5),
)

# Inputs of ctrl in tracking
INPUT_ACTIVITY = (
    Activity("clocks", r"^(fref_b|ckr)$", per_bit=2.0, clock=True),
    Activity("reset", r"^rst_n$", probability=1.0),
    # Each latch follows its tap while CKR is low, so the q of every tap that FREF_B passes before CKR (up
    # to 72 of the 180 at 600 MHz and fast) rises and falls again every cycle, 0.8 transitions a bit.
    Activity("TDC latches", r"^q$", per_bit=0.8),
    Activity("divider state", r"^cnt$", per_bit=4.0),
    Activity("register port and presets", r""),
)


# Liberty reading

_TOKEN = re.compile(r'\s+|\\[ \t]*\r?\n|/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.repeated = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def attribute(self, name, default=None):
        return self.attributes.get(name, default)

    def every(self, name):
        """Every value of a complex attribute that may repeat (fanout_length, wire_load_from_area)."""
        return self.repeated.get(name, [])


def _tokens(text):
    tokens = []
    position = 0
    for match in _TOKEN.finditer(text):
        if match.start() != position:
            break
        position = match.end()
        token = match.group()
        if not (token[0].isspace() or token[0] == "\\" or token.startswith(("/*", "//"))):
            tokens.append(token)
    if position != len(text):
        line = text.count("\n", 0, position) + 1
        raise LogicPowerError(f"Liberty: unreadable text at line {line}: {text[position:position + 30]!r}")
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text):
    """The library group of a Liberty text. Any syntax error raises LogicPowerError."""
    tokens = _tokens(text)
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LogicPowerError(f"Liberty: text ends early, {expected or 'more'} expected")
        token = tokens[index]
        if expected is not None and token != expected:
            raise LogicPowerError(f"Liberty: {expected!r} expected, found {token!r} (token {index})")
        index += 1
        return token

    def arguments():
        take("(")
        values = []
        while tokens[index] != ")":
            token = take()
            if token in "{};:(":
                raise LogicPowerError(f"Liberty: {token!r} inside an argument list (token {index})")
            if token != ",":
                values.append(_unquote(token))
        take(")")
        return values

    def body(group):
        while True:
            if index >= len(tokens):
                raise LogicPowerError(f"Liberty: group {group.kind} is not closed")
            if tokens[index] == "}":
                take("}")
                return
            statement(group)

    def statement(group):
        nonlocal index
        name = take()
        if not re.match(r"^[A-Za-z_][\w.]*$", name):
            raise LogicPowerError(f"Liberty: {name!r} where a name belongs (token {index})")
        following = take()
        if following == ":":
            value = take()
            if value in "{}();:":
                raise LogicPowerError(f"Liberty: attribute {name} has no value (token {index})")
            group.attributes[name] = _unquote(value)
            take(";")
        elif following == "(":
            index -= 1
            values = arguments()
            if index < len(tokens) and tokens[index] == "{":
                take("{")
                child = Group(name, values)
                body(child)
                group.groups.append(child)
            else:
                group.attributes[name] = values
                group.repeated.setdefault(name, []).append(values)
                if index < len(tokens) and tokens[index] == ";":
                    take(";")
        else:
            raise LogicPowerError(f"Liberty: {following!r} after {name!r} (token {index})")

    if not tokens:
        raise LogicPowerError("Liberty: empty text")
    root = Group("", [])
    statement(root)
    if index != len(tokens):
        raise LogicPowerError(f"Liberty: text after the library group (token {index})")
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise LogicPowerError("Liberty: no library group")
    return root.groups[0]


def _number(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LogicPowerError(f"Liberty: {what} is {text!r}, not a number") from None


def _unit(text, table, what):
    match = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", text or "")
    if not match or match[2].lower() not in table:
        raise LogicPowerError(f"Liberty: {what} {text!r} is not understood")
    return float(match[1]) * table[match[2].lower()]


class Table:
    """A Liberty lookup table (energy in joules or delay in seconds) by input slew and output load."""

    POINTS = {"input_transition_time": "slew", "input_net_transition": "slew",
              "total_output_net_capacitance": "load"}

    def __init__(self, group, templates, scale, units):
        name = group.arguments[0] if group.arguments else "scalar"
        template = templates.get(name)
        if template is None and name != "scalar":
            raise LogicPowerError(f"Liberty: table template {name!r} is not defined")
        self.axes = []
        for number in (1, 2):
            index = group.attribute(f"index_{number}") or (template or {}).get("index", {}).get(number)
            if index is None:
                break
            variable = template["variables"].get(number) if template else None
            if variable not in self.POINTS:
                raise LogicPowerError(f"Liberty: table indexed by {variable!r}")
            kind = self.POINTS[variable]
            self.axes.append((kind, units[kind] * np.array([_number(value, "index")
                                                            for value in ",".join(index).split(",")])))
        rows = group.attribute("values")
        if rows is None:
            raise LogicPowerError(f"Liberty: table {group.kind} has no values")
        values = np.array([_number(value, "table value") for row in rows for value in row.split(",")]) * scale
        shape = tuple(len(index) for _, index in self.axes)
        if values.size != int(np.prod(shape)):
            raise LogicPowerError(f"Liberty: table with {values.size} values for indices of {shape}")
        self.values = values.reshape(shape)

    def __call__(self, slew, load):
        """Energy at a slew and load, linear between the table's points and held at its edges."""
        point = {"slew": slew, "load": load}
        result = self.values
        for kind, index in self.axes:
            if len(index) == 1:
                result = result[0]
                continue
            where = float(np.clip(point[kind], index[0], index[-1]))
            upper = int(np.clip(np.searchsorted(index, where), 1, len(index) - 1))
            weight = (where - index[upper - 1]) / (index[upper] - index[upper - 1])
            result = result[upper - 1] * (1 - weight) + result[upper] * weight
        return float(result)


@dataclasses.dataclass
class Arc:
    related: str
    when: object
    rise: Table
    fall: Table

    def energy(self, slew, load):
        """Mean of a rising and a falling transition."""
        return (self.rise(slew, load) + self.fall(slew, load)) / 2


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    capacitance: float
    function: object
    clock: bool
    arcs: list
    expression: str = ""
    delays: dict = dataclasses.field(default_factory=dict)

    def delay(self, related, slew, load):
        """Mean of the rising and falling delay from a related pin, zero where the Liberty has none."""
        tables = self.delays.get(related)
        return sum(table(slew, load) for table in tables) / len(tables) if tables else 0.0


@dataclasses.dataclass
class Cell:
    name: str
    area: float
    leakage: float
    pins: dict
    sequential: bool
    clock_gate: bool
    state: tuple = ()

    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


@dataclasses.dataclass
class Library:
    name: str
    voltage: float
    cells: dict
    wire_load: dict
    wire_selection: list
    default_wire_load: str
    path: Path = None

    def wire_capacitance(self, fanout, area):
        """Wire capacitance of a net by the Liberty's wire-load model for a block of this cell area."""
        if fanout <= 0 or not (self.wire_load or self.wire_selection):
            return 0.0
        name = self.default_wire_load
        for low, high, model in self.wire_selection:
            if low <= area < high:
                name = model
        if name not in self.wire_load:
            raise LogicPowerError(f"{self.name}: no wire-load model {name!r}")
        model = self.wire_load[name]
        fanouts, lengths = model["fanouts"], model["lengths"]
        if fanout <= fanouts[-1]:
            length = float(np.interp(fanout, fanouts, lengths))
        else:
            length = lengths[-1] + model["slope"] * (fanout - fanouts[-1])
        return length * model["capacitance"]


# Liberty functions

def _compile_function(text):
    """A Liberty Boolean function and its pin names.

    The function takes {pin: int} and a mask and works bitwise, so that each bit is one sampled cycle.
    """
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!'*&+|^()]|\S", text)
    position = 0
    names = set()

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def or_term():
        terms = [and_term()]
        while peek() in ("+", "|"):
            take()
            terms.append(and_term())
        if len(terms) == 1:
            return terms[0]

        def either(env, mask):
            result = 0
            for term in terms:
                result |= term(env, mask)
            return result
        return either

    def and_term():
        factors = [xor_term()]
        # a space between two factors also means AND
        while peek() in ("*", "&", "!", "(") or (peek() is not None and re.match(r"[A-Za-z_01]", peek())):
            if peek() in ("*", "&"):
                take()
            factors.append(xor_term())
        if len(factors) == 1:
            return factors[0]

        def both(env, mask):
            result = mask
            for factor in factors:
                result &= factor(env, mask)
            return result
        return both

    def xor_term():
        term = unary()
        while peek() == "^":
            take()
            left, right = term, unary()
            term = (lambda env, mask, left=left, right=right: left(env, mask) ^ right(env, mask))
        return term

    def unary():
        if peek() == "!":
            take()
            inner = unary()
            return lambda env, mask: inner(env, mask) ^ mask
        term = primary()
        while peek() == "'":
            take()
            term = (lambda env, mask, inner=term: inner(env, mask) ^ mask)
        return term

    def primary():
        token = take() if peek() is not None else None
        if token == "(":
            inner = or_term()
            if peek() != ")":
                raise LogicPowerError(f"Liberty: unbalanced function {text!r}")
            take()
            return inner
        if token in ("0", "1"):
            return lambda env, mask, value=token == "1": mask if value else 0
        if token is not None and re.match(r"[A-Za-z_]\w*$", token):
            names.add(token)
            return lambda env, mask: env[token]
        raise LogicPowerError(f"Liberty: function {text!r} is not understood")

    function = or_term()
    if position != len(tokens):
        raise LogicPowerError(f"Liberty: function {text!r} is not understood")
    return function, sorted(names)


def read_liberty(path):
    """The cells of a Liberty file with their pin capacitances, power arcs and leakage, in SI units."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LogicPowerError(f"cannot read Liberty {path}: {error}") from None
    library = parse_liberty(text)

    capacitance = library.attribute("capacitive_load_unit")
    if not capacitance or len(capacitance) != 2:
        raise LogicPowerError(f"{path.name}: no capacitive_load_unit")
    farad = _number(capacitance[0], "capacitive_load_unit") * {"pf": 1e-12, "ff": 1e-15}.get(capacitance[1].lower(), 0)
    if not farad:
        raise LogicPowerError(f"{path.name}: capacitive_load_unit {capacitance} is not understood")
    volt = _unit(library.attribute("voltage_unit", "1V"), {"v": 1.0, "mv": 1e-3}, "voltage_unit")
    second = _unit(library.attribute("time_unit", "1ns"), {"ns": 1e-9, "ps": 1e-12}, "time_unit")
    watt = _unit(library.attribute("leakage_power_unit"), {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3},
                 "leakage_power_unit")
    # Liberty gives internal energy in capacitance unit times voltage unit squared.
    energy = farad * volt ** 2
    voltage = library.attribute("nom_voltage")
    for conditions in library.children("operating_conditions"):
        voltage = conditions.attribute("voltage", voltage)
    voltage = _number(voltage, "nom_voltage") * volt

    templates = {}
    for group in library.children("power_lut_template") + library.children("lu_table_template"):
        templates[group.arguments[0]] = {
            "variables": {number: group.attribute(f"variable_{number}") for number in (1, 2)},
            "index": {number: group.attribute(f"index_{number}") for number in (1, 2)
                      if group.attribute(f"index_{number}")}}

    wire_load = {}
    for group in library.children("wire_load"):
        points = sorted((_number(point[0], "fanout"), _number(point[1], "length"))
                        for point in group.every("fanout_length"))
        wire_load[group.arguments[0]] = {"capacitance": _number(group.attribute("capacitance"), "capacitance") * farad,
                                         "slope": _number(group.attribute("slope", 0), "slope"),
                                         "fanouts": [point[0] for point in points],
                                         "lengths": [point[1] for point in points]}
    selection = []
    for group in library.children("wire_load_selection"):
        if group.arguments and group.arguments[0] == library.attribute("default_wire_load_selection"):
            for entry in group.every("wire_load_from_area"):
                selection.append((_number(entry[0], "area"), _number(entry[1], "area"), entry[2]))

    cells = {}
    for group in library.children("cell"):
        name = group.arguments[0]
        pins = {}
        for pin_group in group.children("pin"):
            direction = pin_group.attribute("direction")
            if direction not in ("input", "output", "inout", "internal"):
                raise LogicPowerError(f"{path.name}: pin {pin_group.arguments} of {name} has direction {direction!r}")
            function = pin_group.attribute("function")
            arcs = []
            for power in pin_group.children("internal_power"):
                tables = {}
                for kind in ("rise_power", "fall_power", "power"):
                    for table in power.children(kind):
                        tables[kind] = Table(table, templates, energy, {"slew": second, "load": farad})
                if "power" in tables:
                    tables.setdefault("rise_power", tables["power"])
                    tables.setdefault("fall_power", tables["power"])
                if not tables:
                    continue
                # A missing direction draws nothing from the table's view, as in the kit's scalar zero entries.
                zero = tables.get("rise_power") or tables.get("fall_power")
                when = power.attribute("when")
                arcs.append(Arc(power.attribute("related_pin", ""),
                                _compile_function(when) if when else None,
                                tables.get("rise_power", zero), tables.get("fall_power", zero)))
            delays = {}
            for timing in pin_group.children("timing"):
                if timing.attribute("timing_type", "combinational") not in ("combinational", "rising_edge",
                                                                             "falling_edge"):
                    continue
                tables = [Table(table, templates, second, {"slew": second, "load": farad})
                          for kind in ("cell_rise", "cell_fall") for table in timing.children(kind)]
                if tables:
                    delays[timing.attribute("related_pin", "")] = tables
            for pin_name in pin_group.arguments:
                pins[pin_name] = Pin(pin_name, direction,
                                     _number(pin_group.attribute("capacitance", 0), "pin capacitance") * farad,
                                     _compile_function(function) if function else None,
                                     pin_group.attribute("clock") == "true", arcs, function or "", delays)
        storage = group.children("ff") + group.children("latch")
        sequential = bool(storage or group.children("statetable"))
        cells[name] = Cell(name, _number(group.attribute("area", 0), "area"),
                           _number(group.attribute("cell_leakage_power", 0), "cell_leakage_power") * watt,
                           pins, sequential, group.attribute("clock_gating_integrated_cell") is not None,
                           tuple(storage[0].arguments) if storage else ())
    if not cells:
        raise LogicPowerError(f"{path.name}: no cells")
    return Library(library.arguments[0] if library.arguments else path.stem, voltage, cells, wire_load, selection,
                   library.attribute("default_wire_load"), path)


# Synthesis

def liberty_path(corner):
    if corner not in LIBERTY:
        raise LogicPowerError(f"no Liberty corner for {corner!r}; known: {', '.join(LIBERTY)}")
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY_FOLDER / LIBERTY[corner]


def synthesize(sources, liberty, folder, top=TOP):
    """Synthesize the sources with Yosys on a Liberty's cells and return the JSON netlist's path."""
    sources = [Path(source).resolve() for source in sources]
    if not sources:
        raise LogicPowerError("no SystemVerilog sources to synthesize")
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise LogicPowerError(f"missing sources: {', '.join(missing)}")
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise LogicPowerError(f"missing Liberty {liberty}")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise LogicPowerError("yosys is not installed")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.json"
    log = folder / f"{top}.yosys.log"
    netlist.unlink(missing_ok=True)
    script = [f"read_slang {' '.join(str(source) for source in sources)} --top {top}",
              f"hierarchy -check -top {top}",
              f"synth -top {top} -flatten",
              f"dfflibmap -liberty {liberty}",
              f"abc -liberty {liberty}",
              "opt_clean -purge",
              f"stat -liberty {liberty}",
              f"write_json {netlist}"]
    (folder / f"{top}.ys").write_text("\n".join(script) + "\n")
    result = subprocess.run([yosys, "-q", "-l", str(log), "-s", f"{top}.ys"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        text = log.read_text() if log.is_file() else result.stderr
        errors = [line for line in (text + result.stderr).split("\n") if "ERROR" in line]
        raise LogicPowerError(f"yosys failed ({result.returncode}): {errors[0] if errors else 'see ' + str(log)}")
    if not netlist.is_file():
        raise LogicPowerError(f"yosys wrote no netlist; see {log}")
    return netlist


# Netlist

@dataclasses.dataclass
class Netlist:
    top: str
    cells: list          # (instance, type, {pin: bit})
    ports: dict          # name: (direction, [bits])
    names: dict          # bit: [public names]

    def counts(self):
        counts = {}
        for _, kind, _ in self.cells:
            counts[kind] = counts.get(kind, 0) + 1
        return dict(sorted(counts.items()))


def read_netlist(path, top=TOP):
    """The cells, ports and net names of one module of a Yosys JSON netlist."""
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LogicPowerError(f"cannot read netlist {path}: {error}") from None
    module = design.get("modules", {}).get(top)
    if module is None:
        raise LogicPowerError(f"{path.name}: no module {top}")

    cells = []
    for instance, cell in module.get("cells", {}).items():
        # flatten leaves scope records, which are no hardware
        if cell["type"] == "$scopeinfo":
            continue
        connections = {}
        for pin, bits in cell.get("connections", {}).items():
            if len(bits) != 1:
                raise LogicPowerError(f"{path.name}: pin {pin} of {instance} ({cell['type']}) has {len(bits)} bits")
            connections[pin] = bits[0]
        cells.append((instance, cell["type"], connections))
    ports = {name: (port["direction"], port["bits"]) for name, port in module.get("ports", {}).items()}
    names = {}
    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name"):
            continue
        for bit in net["bits"]:
            if isinstance(bit, int):
                names.setdefault(bit, []).append(name)
    return Netlist(top, cells, ports, names)


# Energy

@dataclasses.dataclass
class Energy:
    """Supply energy of one FREF_B cycle, in joules, by kind, with the figures behind it."""
    clock_pins: float
    registers: float
    logic: float
    nets: float
    leakage_power: float
    voltage: float
    area: float
    flops: int
    mean_time: float       # energy-weighted mean of the switching times after the clock edge
    settle_time: float     # latest arrival in the logic
    groups: dict

    @property
    def total(self):
        return self.clock_pins + self.registers + self.logic + self.nets


def _rule(rules, names):
    for rule in rules:
        if any(re.search(rule.pattern, name) for name in names):
            return rule
    return rules[-1]


def _sequence(random, toggle, samples):
    """Sampled values of a net that toggles with this probability from one cycle to the next."""
    steps = random.random(samples) < toggle
    steps[0] = random.random() < 0.5
    bits = (np.cumsum(steps) % 2).astype(np.uint8)
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def _seed(random, rule, toggles, samples):
    """Sampled values of a net that a rule sets: held at its level where it never toggles."""
    if toggles == 0 and rule.probability in (0.0, 1.0):
        return (1 << samples) - 1 if rule.probability == 1.0 else 0
    return _sequence(random, toggles, samples)


def _changes(value, samples):
    """Bit i is set where the net changes between samples i and i + 1."""
    return (value ^ (value >> 1)) & ((1 << (samples - 1)) - 1)


def _weighted_energy(arcs, related, state, samples, slew, load):
    """Mean energy of the arcs of one related pin, each weighted by how often its when state holds."""
    chosen = [arc for arc in arcs if arc.related == related]
    if not chosen:
        return 0.0
    mask = (1 << samples) - 1
    weights = []
    for arc in chosen:
        if arc.when is None:
            weights.append(1.0)
            continue
        function, names = arc.when
        weights.append(function({name: state.get(name, HALF[samples]) for name in names}, mask).bit_count())
    total = sum(weights)
    if total <= 0:
        weights, total = [1.0] * len(chosen), float(len(chosen))
    return sum(weight * arc.energy(slew, load) for weight, arc in zip(weights, chosen)) / total


class _Half(dict):
    """Alternating bits, a net that is high half the time, by sample count."""

    def __missing__(self, samples):
        value = int("01" * (samples // 2) + "0" * (samples % 2), 2)
        self[samples] = value
        return value


HALF = _Half()


def cycle_energy(netlist, library, register_activity=REGISTER_ACTIVITY, input_activity=INPUT_ACTIVITY,
                 slew=INPUT_SLEW, output_load=OUTPUT_LOAD, samples=SAMPLES, seed=SEED):
    """Supply energy of one FREF_B cycle in tracking.

    Register outputs and inputs take random values that toggle as their activity rules say, and the
    combinational cells are evaluated with their Liberty functions over that many sampled cycles, with
    zero delay. Every transition costs its arc's internal energy plus half of C V^2 on its net. Nets of
    the clock and anything that toggles more than once a cycle are counted at their stated rate.
    """
    unknown = sorted({kind for _, kind, _ in netlist.cells if kind not in library.cells})
    if unknown:
        raise LogicPowerError(f"netlist cells missing from {library.name}: {', '.join(unknown)}")
    if samples < 2:
        raise ValueError("at least two sampled cycles are needed")
    voltage = library.voltage
    random = np.random.default_rng(seed)
    mask = (1 << samples) - 1

    # drivers and loads
    driver = {}
    loads = {}
    for index, (instance, kind, connections) in enumerate(netlist.cells):
        cell = library.cells[kind]
        for pin, bit in connections.items():
            if pin not in cell.pins:
                raise LogicPowerError(f"{instance}: {kind} has no pin {pin}")
            if not isinstance(bit, int):
                continue
            if cell.pins[pin].direction == "output":
                if bit in driver:
                    raise LogicPowerError(f"net {bit} has two drivers")
                driver[bit] = index
            else:
                loads.setdefault(bit, []).append((index, pin))
    output_ports = {}
    inputs = []
    for name, (direction, bits) in netlist.ports.items():
        if direction == "input":
            inputs += [(bit, [name]) for bit in bits if isinstance(bit, int)]
        elif direction == "output":
            for bit in bits:
                if isinstance(bit, int):
                    output_ports[bit] = output_ports.get(bit, 0) + 1
        else:
            raise LogicPowerError(f"port {name} is {direction}")

    area = sum(library.cells[kind].area for _, kind, _ in netlist.cells)

    def net_capacitance(bit):
        pins = loads.get(bit, [])
        load = sum(library.cells[netlist.cells[index][1]].pins[pin].capacitance for index, pin in pins)
        ports = output_ports.get(bit, 0)
        return load + ports * output_load + library.wire_capacitance(len(pins) + ports, area)

    value = {}        # sampled values, bit i for cycle i
    rate = {}         # transitions a cycle where the samples do not tell (clocks, fast inputs)
    clock = set()
    arrival = {}
    groups = {}

    def note(rule, toggles):
        entry = groups.setdefault(rule.label, {"nets": 0, "toggles": 0.0})
        entry["nets"] += 1
        entry["toggles"] += toggles

    # inputs
    for rule, bits in _matches(inputs, input_activity).items():
        for bit in bits:
            toggles = rule.per_bit + rule.shared / len(bits)
            note(rule, toggles)
            arrival[bit] = 0.0
            if rule.clock:
                clock.add(bit)
                value[bit] = HALF[samples]
                rate[bit] = toggles
            elif toggles > 1:
                value[bit] = _sequence(random, 0.5, samples)
                rate[bit] = toggles
            else:
                value[bit] = _seed(random, rule, toggles, samples)

    def known(bit):
        return not isinstance(bit, int) or bit in value

    def sample(bit):
        if isinstance(bit, int):
            return value[bit]
        return {"0": 0, "1": mask}.get(bit, HALF[samples])

    def clock_pin(cell):
        return next((pin.name for pin in cell.pins.values() if pin.clock), None)

    def combinational(cell):
        return not cell.sequential or cell.clock_gate

    # Combinational cells in order, each once its inputs are known. The register outputs are seeded
    # after the clock tree, because a register toggles only as often as its clock does.
    pending = {}
    waiting = {}
    ready = []
    for index, (instance, kind, connections) in enumerate(netlist.cells):
        cell = library.cells[kind]
        if not combinational(cell):
            continue
        needed = {connections[pin.name] for pin in cell.inputs()
                  if pin.name in connections and not known(connections[pin.name])}
        pending[index] = len(needed)
        for bit in needed:
            waiting.setdefault(bit, []).append(index)
        if not needed:
            ready.append(index)

    def settle():
        while ready:
            index = ready.pop()
            instance, kind, connections = netlist.cells[index]
            cell = library.cells[kind]
            pins = {pin.name: sample(connections.get(pin.name, "x")) for pin in cell.inputs()}
            clocks = [pin.name for pin in cell.inputs() if connections.get(pin.name) in clock or pin.clock]
            for pin in cell.outputs():
                bit = connections.get(pin.name)
                if not isinstance(bit, int):
                    continue
                load = net_capacitance(bit)
                arrival[bit] = max((arrival.get(connections.get(name), 0.0) + pin.delay(name, slew, load)
                                    for name in pins), default=0.0)
                if cell.clock_gate:
                    # clock gates are taken as enabled, because nothing is gated in tracking
                    source = connections.get(clock_pin(cell))
                    value[bit], rate[bit] = HALF[samples], rate.get(source, 0.0)
                    clock.add(bit)
                elif pin.function is None:
                    raise LogicPowerError(f"{instance}: output {pin.name} of {kind} has no function")
                elif clocks:
                    function, _ = pin.function
                    toggles = 0.0
                    for name in clocks:
                        low = function(pins | {name: 0}, mask)
                        high = function(pins | {name: mask}, mask)
                        toggles += rate.get(connections.get(name), 0.0) * (low ^ high).bit_count() / samples
                    value[bit], rate[bit] = HALF[samples], toggles
                    clock.add(bit)
                else:
                    value[bit] = pin.function[0](pins, mask)
                # the clock tree is taken as ideal
                if bit in clock:
                    arrival[bit] = 0.0
                for waiter in waiting.pop(bit, []):
                    pending[waiter] -= 1
                    if pending[waiter] == 0:
                        ready.append(waiter)

    # The clock tree first: cells fed only by inputs settle now, the rest waits for the registers.
    settle()

    # registers
    registers = []
    for index, (instance, kind, connections) in enumerate(netlist.cells):
        cell = library.cells[kind]
        if combinational(cell):
            continue
        for pin in cell.outputs():
            bit = connections.get(pin.name)
            if isinstance(bit, int) and pin.expression == cell.state[0]:
                registers.append((bit, netlist.names.get(bit, [instance])))
    register_clock = {}
    for index, (instance, kind, connections) in enumerate(netlist.cells):
        cell = library.cells[kind]
        if not combinational(cell):
            source = connections.get(clock_pin(cell))
            for pin in cell.outputs():
                register_clock[connections.get(pin.name)] = rate.get(source, 2.0) if source in clock else 2.0
    for rule, bits in _matches(registers, register_activity).items():
        for bit in bits:
            toggles = min(1.0, (rule.per_bit + rule.shared / len(bits)) * register_clock[bit] / 2)
            note(rule, toggles)
            value[bit] = _seed(random, rule, toggles, samples)
    for index, (instance, kind, connections) in enumerate(netlist.cells):
        cell = library.cells[kind]
        if combinational(cell):
            continue
        true = next((connections[pin.name] for pin in cell.outputs()
                     if pin.expression == cell.state[0] and isinstance(connections.get(pin.name), int)), None)
        for pin in cell.outputs():
            bit = connections.get(pin.name)
            if isinstance(bit, int) and pin.expression != cell.state[0]:
                value[bit] = value[true] ^ mask if true is not None else _sequence(random, 0.5, samples)
        for pin in cell.outputs():
            bit = connections.get(pin.name)
            if isinstance(bit, int):
                arrival[bit] = pin.delay(clock_pin(cell), slew, net_capacitance(bit))
    for bit in list(value):
        for waiter in waiting.pop(bit, []):
            pending[waiter] -= 1
            if pending[waiter] == 0:
                ready.append(waiter)
    settle()

    stuck = [index for index, count in pending.items() if count > 0]
    if stuck:
        instance, kind, connections = netlist.cells[stuck[0]]
        undriven = [pin for pin, bit in connections.items() if not known(bit)]
        raise LogicPowerError(f"{instance} ({kind}): inputs {', '.join(undriven)} are undriven or in a "
                              "combinational loop")

    def transitions(bit):
        if not isinstance(bit, int):
            return 0.0
        if bit in rate:
            return rate[bit]
        return _changes(value[bit], samples).bit_count() / (samples - 1)

    # energies
    clock_pins = registers_energy = logic = 0.0
    flops = 0
    leakage = 0.0
    timed = 0.0
    for index, (instance, kind, connections) in enumerate(netlist.cells):
        cell = library.cells[kind]
        leakage += cell.leakage
        state = {pin: sample(bit) for pin, bit in connections.items()}
        if not combinational(cell):
            flops += 1
            for pin in cell.outputs():
                if pin.name not in state:
                    true = next((state[other.name] for other in cell.outputs()
                                 if other.expression == cell.state[0] and other.name in state), None)
                    if true is not None:
                        state[pin.name] = true ^ mask if pin.expression != cell.state[0] else true
        for pin in cell.pins.values():
            bit = connections.get(pin.name)
            if pin.direction == "input":
                own = transitions(bit) * _weighted_energy(pin.arcs, "", state, samples, slew, 0.0)
                timed += own * arrival.get(bit, 0.0)
                if pin.clock and not combinational(cell):
                    clock_pins += own
                elif not combinational(cell):
                    registers_energy += own
                else:
                    logic += own
                continue
            if pin.direction != "output":
                continue
            load = net_capacitance(bit) if isinstance(bit, int) else 0.0
            toggles = transitions(bit)
            if not isinstance(bit, int):
                # an unconnected register output switches with the connected one
                toggles = max((transitions(connections.get(other.name)) for other in cell.outputs()
                               if isinstance(connections.get(other.name), int)), default=0.0)
            if toggles == 0:
                continue
            if not combinational(cell):
                energy = toggles * _weighted_energy(pin.arcs, clock_pin(cell), state, samples, slew, load)
                registers_energy += energy
                timed += energy * arrival.get(bit, 0.0)
                continue
            # each output transition is charged to the arcs of the inputs that changed with it
            related = sorted({arc.related for arc in pin.arcs if arc.related in connections})
            if isinstance(bit, int) and bit in rate:
                weights = {name: float(connections[name] in clock) for name in related}
            else:
                changes = _changes(value[bit], samples) if isinstance(bit, int) else 0
                weights = {name: (changes & _changes(sample(connections[name]), samples)).bit_count()
                           for name in related}
            total = sum(weights.values())
            if total == 0:
                weights, total = {name: 1.0 for name in related}, float(len(related) or 1)
            energy = toggles * sum(weights[name] / total * _weighted_energy(pin.arcs, name, state, samples, slew,
                                                                             load) for name in related)
            logic += energy
            timed += energy * arrival.get(bit, 0.0)

    nets = 0.0
    for bit in value:
        if bit in loads or bit in output_ports:
            energy = transitions(bit) * net_capacitance(bit) * voltage ** 2 / 2
            nets += energy
            timed += energy * arrival.get(bit, 0.0)
    total = clock_pins + registers_energy + logic + nets
    return Energy(clock_pins, registers_energy, logic, nets, leakage, voltage, area, flops,
                  timed / total if total else 0.0, max(arrival.values(), default=0.0), groups)


def _matches(bits_and_names, rules):
    """The nets that each activity rule takes, by the first rule that matches one of a net's names."""
    matched = {}
    for bit, names in bits_and_names:
        matched.setdefault(_rule(rules, names), []).append(bit)
    return matched


# Result

@dataclasses.dataclass
class LogicPower:
    corner: str
    liberty: Path
    vdd: float
    charge: float          # coulombs drawn from the supply in one FREF_B cycle
    leakage: float         # amperes
    peak: float = PULSE_PEAK
    end: float = PULSE_END
    energy: Energy = None
    counts: dict = None

    @property
    def peak_current(self):
        return 2 * self.charge / self.end


def logic_power(corner, folder, rtl=ROOT / "rtl", vdd=None):
    """Charge a FREF_B cycle and leakage current of ctrl at a corner, from its synthesis on that corner's cells.

    Switching charge goes with the supply, so the Liberty's figure is scaled to the corner's supply. The
    leakage is the Liberty's at its own voltage.
    """
    liberty = liberty_path(corner)
    library = read_liberty(liberty)
    sources = sorted(Path(rtl).glob("*.sv"))
    netlist = read_netlist(synthesize(sources, liberty, Path(folder) / f"logic_{corner}"))
    energy = cycle_energy(netlist, library)
    if vdd is None:
        vdd = float(corner_entry(corner)["vdd"])
    charge = energy.total / library.voltage * vdd / library.voltage
    return LogicPower(corner, liberty, vdd, charge, energy.leakage_power / library.voltage,
                      energy=energy, counts=netlist.counts())


def pulse(edges, charge, delay=0.0, peak=PULSE_PEAK, end=PULSE_END):
    """PWL points of a triangle carrying the charge after every edge."""
    if not 0 < peak < end:
        raise ValueError(f"the pulse must peak inside it, got peak {peak:g} and end {end:g}")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no reference edges")
    if np.any(np.diff(edges) <= end):
        raise ValueError("reference edges closer than one current pulse")
    if charge < 0:
        raise ValueError(f"negative charge {charge:g}")
    height = 2 * charge / end
    points = [(0.0, 0.0)]
    for edge in edges + delay:
        if edge <= points[-1][0]:
            raise ValueError(f"an edge at {edge:g} s comes before the pulse may start")
        points += [(edge, 0.0), (edge + peak, height), (edge + end, 0.0)]
    return points


def current_lines(power, edges, node="vdd_pll", delay=0.0, name="logic"):
    """SPICE lines of the logic's supply current: a pulse after every FREF_B rising edge, and its leakage.

    edges are the rising FREF_B times, or FREF times with delay set to the receiver's delay.
    """
    points = pulse(edges, power.charge, delay, power.peak, power.end)
    pwl = " ".join(f"{time:.6e} {current:.6e}" for time, current in points)
    return [f"* logic supply current, {power.charge * 1e12:.3f} pC a cycle from the {power.corner} synthesis",
            f"I{name} {node} 0 PWL({pwl})",
            f"I{name}_leak {node} 0 DC {power.leakage:.6e}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge a FREF_B cycle of ctrl from its synthesis")
    parser.add_argument("--corner", choices=list(LIBERTY), action="append")
    parser.add_argument("--out", default="build/logic_power")
    args = parser.parse_args(argv)
    for corner in args.corner or list(LIBERTY):
        try:
            power = logic_power(corner, args.out)
        except LogicPowerError as error:
            print(f"FAILED: {error}", file=sys.stderr)
            return 1
        energy = power.energy
        print(f"corner = {corner}")
        print(f"liberty = {power.liberty.name}")
        print(f"cells = {sum(power.counts.values())}")
        print(f"flops = {energy.flops}")
        print(f"area_um2 = {energy.area:.0f}")
        for kind in ("clock_pins", "registers", "logic", "nets"):
            print(f"{kind}_pj = {getattr(energy, kind) * 1e12:.3f}")
        print(f"energy_pj = {energy.total * 1e12:.3f}")
        print(f"charge_pc = {power.charge * 1e12:.3f}")
        print(f"mean_current_ma = {power.charge * 50e6 * 1e3:.4f}")
        print(f"leakage_ua = {power.leakage * 1e6:.3f}")
        print(f"mean_switching_ns = {energy.mean_time * 1e9:.2f}")
        print(f"settle_ns = {energy.settle_time * 1e9:.2f}")
        for label, group in energy.groups.items():
            print(f"activity {label}: {group['nets']} nets, {group['toggles']:.2f} toggles a cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
