"""ctrl's pins on one side, the model's plant on the other, and the register port between them."""

import math
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from clockgen import model
from clockgen.benches.loopdeck import CTRL, DITHER, STANDBY, START, STATUS

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

REFERENCE_NS = 20
# CNT is set this long before CKR rises, Q settles this long after it, and CKR falls this long after FREF_B.
COUNT_SETUP_PS = 50
Q_SETTLE_PS = 150
CKR_HOLD_PS = 500

# outputs of ctrl and their widths
OUTPUTS = {"run": 1, "sel": 4, "en": 16, "dcv": 128, "itp": 128, "fcode": 8, "dith": 1, "n": 4, "out_en": 1,
           "lock": 1, "lol": 1, "cal_fail": 1, "reg_rdata": 32}
WATCHED = ("run", "sel", "en", "fcode", "dith", "n", "out_en", "lock", "lol", "cal_fail")
UNKNOWN = set("xXzZuUwW-")

# STATUS bits
LOCK_BIT, LOL_BIT, CAL_FAIL_BIT, CAL_VALID_BIT = 0, 1, 2, 3


def corner_table(corner):
    """DCO table, TDC tap and dither step in seconds of one corner, from tests/cases.

    A reversed period step is the dco bench's row to judge, and the logic must lock through it, so the table
    is taken as measured.
    """
    path = CASES / f"dco_table_{corner}.json"
    table = model.DcoTable.load(path, allow_reversed=True)
    values = []
    for key in ("tap_s", "dither_s"):
        value = table.source.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1e-10:
            raise ValueError(f"{path.name}: {key} is {value!r}, not a delay in seconds")
        values.append(float(value))
    return table, *values


def scaled(table, factor):
    """The same DCO with every period times factor, to place a target against its bands."""
    periods = {coarse: {fine: period * factor for fine, period in row.items()}
               for coarse, row in table.measured.items()}
    return model.DcoTable(periods, allow_reversed=True)


def unknown_bits(value):
    return sum(bit in UNKNOWN for bit in str(value))


@dataclass
class Edge:
    """ctrl's outputs after one rising FREF_B edge, and what the plant made of them."""
    index: int
    run: int
    sel: int
    en: int
    fcode: int
    dith: int
    n: int
    out_en: int
    lock: int
    lol: int
    cal_fail: int
    phase: float      # DCO phase in CKV cycles at this FREF edge, nan while stopped
    running: bool     # CKR came after this edge


class Harness:
    """FREF_B at 50 MHz, CKR, Q and CNT from the plant, and register access, for one ctrl instance.

    Edge j of the record holds what ctrl registered on rising FREF_B edge j. The plant takes those codes and
    returns the capture of edge j, which is presented as the analog blocks would: CNT before CKR rises, Q a
    little after, and CKR held until after FREF_B falls, where ctrl registers both.
    """

    def __init__(self, dut, table, tap, dither=None):
        self.dut = dut
        self.table, self.tap, self.dither = table, tap, dither
        self.plant = None
        # seconds by which every FREF edge from now on comes late, a phase step of the reference
        self.late = 0.0
        self.edges = []
        self.error = None

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.ckr.value = 0
        dut.q.value = 0
        dut.cnt.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_wdata.value = 0
        dut.fref_b.value = 0
        # Icarus takes the asynchronous reset on an edge, so rst_n starts high.
        dut.rst_n.value = 1
        await Timer(1, "ns")
        dut.rst_n.value = 0
        Clock(dut.fref_b, REFERENCE_NS, unit="ns").start(start_high=False)
        for _ in range(reset_cycles):
            await FallingEdge(dut.fref_b)
        dut.rst_n.value = 1
        cocotb.start_soon(self._drive())

    # plant side
    async def _drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.fref_b)
            await ReadOnly()
            outputs = {name: self.read_int(name) for name in WATCHED}
            try:
                capture, delay = self._capture(outputs)
            except Exception as error:
                # The case meets the error at its next wait and fails with the plant's message.
                self.error = f"edge {len(self.edges)}: {type(error).__name__}: {error}"
                return
            self.edges.append(Edge(len(self.edges), **outputs, phase=capture.phase, running=capture.running))
            if capture.running:
                cocotb.start_soon(self._present(capture, delay))
            else:
                await Timer(Q_SETTLE_PS, "ps")
                dut.q.value = model.q_word(capture.q)

    def _capture(self, outputs):
        for name, value in outputs.items():
            if value is None:
                raise ValueError(f"{name} is unknown")
        n = outputs["n"]
        if self.plant is None or (n != self.plant.n and not self.plant.running):
            self.plant = model.Plant(self.table, self.tap, n, self.dither)
        elif n != self.plant.n:
            # the divider takes a new ratio on the running ring at its next reload
            self.plant.n = n
        capture = self.plant.edge(outputs["run"], outputs["sel"], outputs["fcode"], outputs["dith"], self.late)
        if not capture.running:
            return capture, 0.0
        return capture, (model.ckr_phase(self.plant.phase) - self.plant.phase) * self.plant.period

    async def _present(self, capture, delay):
        dut = self.dut
        delay_ps = max(int(round(delay * 1e12)), COUNT_SETUP_PS + 1)
        await Timer(delay_ps - COUNT_SETUP_PS, "ps")
        dut.cnt.value = capture.cnt
        await Timer(COUNT_SETUP_PS, "ps")
        dut.ckr.value = 1
        await Timer(Q_SETTLE_PS, "ps")
        dut.q.value = model.q_word(capture.q)
        await FallingEdge(dut.fref_b)
        await Timer(CKR_HOLD_PS, "ps")
        dut.ckr.value = 0
        # While CKR is low the latches follow the line, which the rising FREF_B edge has run through by the
        # falling edge where ctrl registers Q, so the plant gives that state as all ones.
        dut.q.value = (1 << len(capture.q)) - 1

    # register side
    async def write(self, address, value):
        """A write presented after a falling edge; returns the index of the rising edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.fref_b)
        dut.reg_write.value = 1
        dut.reg_address.value = address
        dut.reg_wdata.value = value
        await RisingEdge(dut.fref_b)
        taken = len(self.edges)
        await FallingEdge(dut.fref_b)
        dut.reg_write.value = 0
        self.check()
        return taken

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.fref_b)
        dut.reg_address.value = address
        await Timer(1, "ns")
        value = dut.reg_rdata.value
        if unknown_bits(value):
            raise AssertionError(f"register {address} reads {value}")
        self.check()
        return int(value)

    async def control(self, start=False, standby=False, dither=True, extra=0):
        value = (START if start else 0) | (STANDBY if standby else 0) | (DITHER if dither else 0) | extra
        return await self.write(CTRL, value)

    async def status(self):
        word = await self.read(STATUS)
        return {"lock": word >> LOCK_BIT & 1, "lol": word >> LOL_BIT & 1, "cal_fail": word >> CAL_FAIL_BIT & 1,
                "cal_valid": word >> CAL_VALID_BIT & 1, "state": word >> 4 & 15}

    # waiting
    def read_int(self, name):
        value = getattr(self.dut, name).value
        return None if unknown_bits(value) else int(value)

    def check(self):
        if self.error is not None:
            raise AssertionError(f"plant stopped at {self.error}")

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.fref_b)
        self.check()

    async def until(self, condition, limit):
        """Wait at most limit edges for condition(last edge); True if it came."""
        for _ in range(limit):
            await FallingEdge(self.dut.fref_b)
            self.check()
            if self.edges and condition(self.edges[-1]):
                return True
        return False


def phase_wander(edges, n):
    """DCO phase against N x FREF in UI over the edges, from the first."""
    phases = [edge.phase for edge in edges]
    if any(math.isnan(phase) for phase in phases):
        raise AssertionError("the ring stopped in the window")
    return [phase - phases[0] - n * i for i, phase in enumerate(phases)]
