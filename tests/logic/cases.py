"""Cases of the logic bench: ctrl in Icarus with its loops closed around the model's plant."""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import LogicArray

from adapter import (CAL_VALID_BIT, OUTPUTS, REFERENCE_NS, Harness, corner_table, phase_wander, scaled,
                     unknown_bits)
from clockgen import model
from clockgen.benches.loopdeck import (COARSE, CTRL, DITHER, FINE, KDCO, KDCO_SCALE, LOAD, LOL_CLEAR, NDIV, STANDBY,
                                       STATUS, TAPS, TV, TV_SCALE)

CORNERS = ("typ", "slow", "fast")
# the specification's cold start, 20 us, and relock from standby
COLD_LIMIT = 1000
RELOCK_LIMIT = 32
HOLD = 64
# The sequencer steps K away from an end of the fine range by this many codes.
END_MARGIN = 16
FINE_TOP = model.FINE_CODES - 1
SEGMENT = 128
BANDWIDTH = (1.6e6, 2.4e6)
PEAKING_DB = 1.0
# A TV error scales the fractional phase, and one tap in the wrap size is 1 to 2 % of TV.
TV_TOLERANCE = 0.05
# In lock the DCO phase against N x FREF wanders by about the lock window and the dither, while a frequency
# error of one fine code would move it by half a UI or more over HOLD cycles.
PHASE_WANDER_UI = 0.25
# A stale count or reading taken as the wake reference is an error of an edge or more, which moves F by
# Kp/KDCO, over 10 codes, at once.
WAKE_CODE_MOVE = 8
BOUNDARY_OFFSET = 0.5e6
STANDBY_CYCLES = 20
OUT_OF_RANGE = 0.1
STOP_CYCLES = 64
# A 3 ns reference step is 1.8 UI at 600 MHz, and the 2 MHz loop takes longer than the 4 samples of the loss
# test to bring it within 1/2 UI.
REFERENCE_STEP = 3e-9
LOSS_LIMIT = 16
# The 1/KDCO and 1/TV factors are ready within this many edges of the code-load write.
FACTOR_EDGES = 8


def target_period(n):
    return model.REFERENCE_PERIOD / n


def table_code(table, coarse, period):
    """Fine code with its fraction where the table gives this period at K, nan beyond the fine range."""
    row = table.periods[coarse]
    if not (row[0] <= period <= row[FINE_TOP]):
        return math.nan
    upper = next(fine for fine in range(model.FINE_CODES) if row[fine] >= period)
    if upper == 0:
        return 0.0
    return upper - 1 + (period - row[upper - 1]) / (row[upper] - row[upper - 1])


def natural_band(table, period):
    """The K whose fine range holds the target nearest its middle."""
    def distance(coarse):
        code = table_code(table, coarse, period)
        return abs(code - SEGMENT) if not math.isnan(code) else math.inf
    return min(range(model.COARSE_CODES), key=distance)


def codes_changed(edges, first, last):
    """Edges in first..last-1 on which SEL or EN changed, and those of them where RUN was not held low."""
    changed = [j for j in range(max(first, 1), last)
               if (edges[j].sel, edges[j].en) != (edges[j - 1].sel, edges[j - 1].en)]
    return changed, [j for j in changed if edges[j - 1].run or edges[j].run]


async def cold_lock(harness, n, name, limit=COLD_LIMIT):
    """NDIV and CTRL.start, then lock within the specification's cold start. Returns the start edge."""
    await harness.write(NDIV, n)
    begin = await harness.control(start=True)
    await harness.until(lambda edge: edge.lock or edge.cal_fail, limit)
    last = harness.edges[-1]
    assert not last.cal_fail, f"{name}: cal_fail at edge {last.index}, {last.index - begin} cycles after start"
    assert last.lock, f"{name}: no lock within {limit} cycles of the start write"
    cocotb.log.info(f"{name}: lock {last.index - begin} cycles after the start write")
    return begin


async def held_lock(harness, n, name):
    """HOLD cycles after lock: lock held, no flag, K frozen, F clear of the rails, phase bounded."""
    start = len(harness.edges)
    await harness.cycles(HOLD)
    window = harness.edges[start:]
    assert all(edge.lock and not edge.lol and not edge.cal_fail for edge in window), \
        f"{name}: lock dropped or a flag rose within {HOLD} cycles of lock"
    assert len({edge.sel for edge in window}) == 1, f"{name}: K moved in lock"
    assert all(0 < edge.fcode < FINE_TOP for edge in window), f"{name}: F reached a rail in lock"
    assert all(edge.out_en for edge in window), f"{name}: out_en low in lock"
    wander = phase_wander(window, n)
    worst = max(wander, key=abs)
    assert abs(worst) < PHASE_WANDER_UI, \
        f"{name}: the DCO phase moved {worst:.3f} UI against N x FREF over {HOLD} cycles in lock"
    return window


async def acquired(harness, n, name):
    """Acquired K and F, the registers that report them, and the model's bandwidth with the measured KDCO and TV."""
    window = await held_lock(harness, n, name)
    coarse = window[-1].sel
    mean = sum(edge.fcode for edge in window) / len(window)
    # A measured fine curve can reverse locally, so the table may give the target at several codes. The
    # phase check above has shown that the codes in use average to N x FREF on it.
    assert END_MARGIN <= mean <= FINE_TOP - END_MARGIN, \
        f"{name}: F settled at {mean:.1f} for K = {coarse}, within {END_MARGIN} codes of an end"

    read_coarse = await harness.read(COARSE)
    fine = await harness.read(FINE) / (1 << model.FRACTION_BITS)
    kdco = await harness.read(KDCO) / KDCO_SCALE
    tv = await harness.read(TV) / TV_SCALE
    assert read_coarse == coarse, f"{name}: COARSE reads {read_coarse}, SEL is {coarse}"
    assert abs(fine - mean) < 2, f"{name}: FINE reads {fine:.2f}, mean F is {mean:.2f}"
    plant_tv = target_period(n) / harness.tap
    assert abs(tv / plant_tv - 1) < TV_TOLERANCE, f"{name}: TV reads {tv:.2f} taps, the plant's is {plant_tv:.2f}"
    assert kdco > 0, f"{name}: KDCO reads 0"

    result = model.Result(n, coarse=coarse, fine=mean, kdco=kdco, tv=tv)
    gain = model.loop_gain(harness.table, harness.plant, result)
    bandwidth, peaking = model.bandwidth(gain)
    cocotb.log.info(f"{name}: K = {coarse}, F = {mean:.2f}, KDCO {kdco:.5f}, TV {tv:.2f}, "
                    f"loop gain {gain:.3f}, bandwidth {bandwidth * 1e-6:.3f} MHz, peaking {peaking:.2f} dB")
    return {"coarse": coarse, "fine": mean, "bandwidth": bandwidth, "peaking": peaking}


def bandwidth_holds(name, figures):
    assert BANDWIDTH[0] <= figures["bandwidth"] <= BANDWIDTH[1], \
        f"{name}: bandwidth {figures['bandwidth'] * 1e-6:.3f} MHz in the model with the measured KDCO and TV"
    assert figures["peaking"] <= PEAKING_DB, f"{name}: peaking {figures['peaking']:.2f} dB"


async def started(dut, corner="typ", factor=1.0):
    table, tap, dither = corner_table(corner)
    harness = Harness(dut, scaled(table, factor) if factor != 1.0 else table, tap, dither)
    await harness.start()
    return harness


# reset

@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit known in reset with unknown inputs and after release, and the reset values."""
    missing = [name for name in OUTPUTS if not hasattr(dut, name)]
    unknown = {name: OUTPUTS[name] for name in missing}

    def sample():
        for name in OUTPUTS:
            if name not in missing:
                unknown[name] = max(unknown.get(name, 0), unknown_bits(getattr(dut, name).value))

    widths = {"ckr": 1, "q": TAPS, "cnt": 7, "reg_write": 1, "reg_address": 4, "reg_wdata": 32}
    for name, width in widths.items():
        getattr(dut, name).value = LogicArray("X" * width)
    dut.fref_b.value = 0
    # Icarus takes the asynchronous reset on an edge, so rst_n starts high.
    dut.rst_n.value = 1
    await Timer(1, "ns")
    dut.rst_n.value = 0
    Clock(dut.fref_b, REFERENCE_NS, unit="ns").start(start_high=False)
    await Timer(1, "ns")
    sample()
    for _ in range(4):
        await FallingEdge(dut.fref_b)
        sample()

    for name in widths:
        getattr(dut, name).value = 0
    await FallingEdge(dut.fref_b)
    dut.rst_n.value = 1
    readings = {}
    for cycle in range(16):
        await FallingEdge(dut.fref_b)
        dut.reg_address.value = cycle % 8
        await Timer(1, "ns")
        sample()
        readings[cycle % 8] = dut.reg_rdata.value

    count = sum(unknown.values())
    folder = Path(os.environ.get("COCOTB_RESULTS_FILE", "results.xml")).resolve().parent
    (folder / "unknown_outputs.json").write_text(json.dumps({"unknown_outputs": count, "by_port": unknown}) + "\n")
    assert not missing, f"ports missing from ctrl: {', '.join(missing)}"
    assert count == 0, "unknown output bits: " + ", ".join(f"{name} {bits}" for name, bits in unknown.items() if bits)

    for name in ("run", "out_en", "lock", "lol", "cal_fail"):
        assert int(getattr(dut, name).value) == 0, f"{name} is {getattr(dut, name).value} after reset"
    assert int(readings[STATUS]) >> CAL_VALID_BIT & 1 == 0, "cal_valid is set after reset"
    assert int(readings[CTRL]) & DITHER, "CTRL.dither is not 1 after reset"
    assert 8 <= int(readings[NDIV]) & 15 <= 12, f"NDIV reads {int(readings[NDIV])} after reset"


# cold start to lock

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, n=(8, 12))
async def lock(dut, corner, n):
    """Cold start at N on the corner's table: lock in time, F clear of the ends, bandwidth held in the model."""
    name = f"lock {corner} N = {n}"
    harness = await started(dut, corner)
    await cold_lock(harness, n, name)
    bandwidth_holds(name, await acquired(harness, n, name))
    status = await harness.status()
    assert status["cal_valid"] and status["lock"] and not status["cal_fail"], f"{name}: STATUS {status}"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, side=("above", "below"))
async def band_boundary(dut, corner, side):
    """N = 12 with the target 0.5 MHz above or below the frequency at which band search turns from K - 1 to K.

    The table is scaled so that K's search code lies there. Either band the search picks must put F clear of
    the ends once the sequencer has finished.
    """
    name = f"boundary {corner} {side}"
    n = 12
    table, tap, dither = corner_table(corner)
    target = 1 / target_period(n)
    coarse = min((k for k in range(1, model.COARSE_CODES) if table.covers(k, model.SEARCH_CODE)),
                 key=lambda k: abs(table.period(k, model.SEARCH_CODE) - target_period(n)))
    boundary = target - BOUNDARY_OFFSET if side == "above" else target + BOUNDARY_OFFSET
    factor = 1 / (boundary * table.period(coarse, model.SEARCH_CODE))
    harness = Harness(dut, scaled(table, factor), tap, dither)
    await harness.start()
    await cold_lock(harness, n, name)
    figures = await acquired(harness, n, name)
    assert figures["coarse"] in (coarse - 1, coarse), \
        f"{name}: band search picked K = {figures['coarse']}, the boundary lies between {coarse - 1} and {coarse}"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, segment=("varactor", "across", "legs"))
async def fine_segment(dut, corner, segment):
    """N = 12 with the table scaled so that the acquired code lies in one fine segment or on F = 128, at the
    coarse code whose fine codes were all measured.

    KDCO is measured at the acquired code minus and plus 16, and the model's loop with that KDCO must keep
    the specification's bandwidth and peaking.
    """
    name = f"segment {corner} {segment}"
    n = 12
    table, tap, dither = corner_table(corner)
    # The dco bench sweeps every fine code at its calibration code, so both segments are measured there
    # rather than drawn straight between F = 0, 128 and 255.
    coarse = table.source.get("calibration_code")
    if not isinstance(coarse, int) or not table.covers(coarse, SEGMENT - 1):
        coarse = natural_band(table, target_period(n))
    coarse = min(max(coarse, 0), model.COARSE_CODES - 2)
    # the highest F that band search still sends to K rather than K + 1
    top = table_code(table, coarse, table.period(coarse + 1, model.SEARCH_CODE))
    if math.isnan(top):
        top = FINE_TOP
    goals = {"varactor": 64, "across": SEGMENT, "legs": min(192, (SEGMENT + top) / 2)}
    goal = goals[segment]
    assert goal - END_MARGIN > SEGMENT or segment != "legs", \
        f"{name}: band search leaves no code above {SEGMENT + END_MARGIN} at K = {coarse} (top {top:.1f})"
    factor = target_period(n) / table.periods[coarse][int(goal)]
    harness = Harness(dut, scaled(table, factor), tap, dither)
    await harness.start()
    await cold_lock(harness, n, name)
    figures = await acquired(harness, n, name)
    assert figures["coarse"] == coarse, f"{name}: band search picked K = {figures['coarse']}, the target is at K = {coarse}"
    bandwidth_holds(name, figures)


# calibration that can't succeed

@cocotb.test()
@cocotb.parametrize(side=("fast", "slow"))
async def target_out_of_range(dut, side):
    """N = 12 on the typical table scaled so the target lies 10 % beyond code 0 (DCO too slow) or code 15.

    cal_fail must rise, lock must never come, and the sequencer must stop with its outputs frozen.
    """
    name = f"out of range, target {side}er than the DCO"
    n = 12
    table, tap, dither = corner_table("typ")
    if side == "fast":
        factor = target_period(n) * (1 + OUT_OF_RANGE) / table.period(0, 0)
    else:
        factor = target_period(n) * (1 - OUT_OF_RANGE) / table.period(model.COARSE_CODES - 1, FINE_TOP)
    harness = Harness(dut, scaled(table, factor), tap, dither)
    await harness.start()
    await harness.write(NDIV, n)
    begin = await harness.control(start=True)
    raised = await harness.until(lambda edge: edge.cal_fail or edge.lock, COLD_LIMIT)
    last = harness.edges[-1]
    assert raised and last.cal_fail and not last.lock, f"{name}: no cal_fail within {COLD_LIMIT} cycles of the start"
    cocotb.log.info(f"{name}: cal_fail {last.index - begin} cycles after the start write")

    failed = last.index
    await harness.cycles(STOP_CYCLES)
    frozen = harness.edges[failed + 2:]
    assert all(edge.cal_fail and not edge.lock and not edge.out_en for edge in frozen), \
        f"{name}: cal_fail fell, or lock or out_en rose, after the failure"
    states = {(edge.run, edge.sel, edge.fcode) for edge in frozen}
    assert len(states) == 1, f"{name}: RUN, SEL or F still change after cal_fail: {sorted(states)[:4]}"
    status = await harness.status()
    assert status["cal_fail"] and not status["cal_valid"], f"{name}: STATUS {status}"


@cocotb.test()
async def loss_of_lock(dut):
    """Lock at N = 12, then every reference edge 3 ns late: lol rises, stays set while the loop locks again,
    and falls with CTRL.lol_clear."""
    name = "loss of lock"
    harness = await started(dut)
    await cold_lock(harness, 12, name)
    await held_lock(harness, 12, name)
    step = len(harness.edges)
    harness.late = REFERENCE_STEP
    raised = await harness.until(lambda edge: edge.lol, LOSS_LIMIT)
    assert raised, f"{name}: no lol within {LOSS_LIMIT} cycles of a {REFERENCE_STEP * 1e9:.0f} ns reference step"
    cocotb.log.info(f"{name}: lol {harness.edges[-1].index - step} cycles after the step")

    relocked = await harness.until(lambda edge: edge.lock, COLD_LIMIT)
    assert relocked, f"{name}: no lock again within {COLD_LIMIT} cycles of the step"
    await harness.cycles(HOLD)
    assert all(edge.lol for edge in harness.edges[step + LOSS_LIMIT:]), f"{name}: lol is not sticky"
    assert (await harness.status())["lol"], f"{name}: STATUS.lol clear while lol is set"
    cleared = await harness.control(extra=LOL_CLEAR)
    await harness.cycles(4)
    assert not harness.edges[cleared + 1].lol, f"{name}: lol still set on the edge after lol_clear"
    assert not any(edge.lol for edge in harness.edges[cleared + 1:]), f"{name}: lol rose again in lock"


# standby and wake

async def enter_standby(harness, name):
    """CTRL.standby on edge s: out_en falls on s + 1 and RUN on s + 2. Returns s."""
    s = await harness.control(standby=True)
    await harness.cycles(STANDBY_CYCLES)
    edges = harness.edges
    assert edges[s].out_en and not edges[s + 1].out_en, f"{name}: out_en does not fall on edge s + 1"
    assert edges[s + 1].run and not edges[s + 2].run, f"{name}: RUN does not fall on edge s + 2"
    assert all(not edge.run and not edge.out_en for edge in edges[s + 2:]), f"{name}: RUN or out_en rose in standby"
    assert len({edge.sel for edge in edges[s:]}) == 1, f"{name}: K changed in standby"
    return s


@cocotb.test()
async def wake_stale_capture(dut):
    """Lock at N = 12, standby, wake. The plant presents a stale TDC reading and count at the wake edge k0.

    RUN and out_en rise on k0 = w + 1, and the loop must relock within the
    specification's 32 cycles with F clear of the rails and close to its code before standby.
    """
    name = "wake with stale Q and CNT"
    n = 12
    harness = await started(dut)
    await cold_lock(harness, n, name)
    window = await held_lock(harness, n, name)
    before = sum(edge.fcode for edge in window) / len(window)
    await enter_standby(harness, name)

    w = await harness.control(standby=False)
    k0 = w + 1
    await harness.cycles(RELOCK_LIMIT + 4)
    edges = harness.edges
    after = edges[k0:k0 + RELOCK_LIMIT + 1]
    relock = next((edge.index - k0 for edge in after if edge.lock), None)
    move = max(abs(edge.fcode - before) for edge in after)
    cocotb.log.info(f"{name}: relock {relock} cycles after k0, F within {move:.1f} codes of {before:.2f}")

    # every check is made, so that one miss does not hide another
    misses = []
    if edges[w].run or not edges[k0].run:
        misses.append("RUN does not rise on edge k0 = w + 1")
    # The retained codes give the locked frequency from the first pulse, so the output is enabled with RUN.
    if edges[w].out_en or not all(edge.out_en for edge in edges[k0:k0 + RELOCK_LIMIT + 1]):
        misses.append(f"out_en does not rise with RUN on k0 and stay up (out_en {edges[w].out_en} on w, "
                      f"{edges[k0].out_en} on k0)")
    if edges[k0 + 1].lock:
        misses.append("lock still set at k0 + 1, so relock is not measured by the flag")
    if relock is None:
        misses.append(f"no lock within {RELOCK_LIMIT} cycles of k0")
    if not all(0 < edge.fcode < FINE_TOP for edge in after):
        misses.append("F railed after wake")
    if move > WAKE_CODE_MOVE:
        misses.append(f"F moved {move:.1f} codes from its code before standby")
    if any(edge.sel != window[-1].sel for edge in after):
        misses.append("K changed on wake")
    assert not misses, f"{name}: " + "; ".join(misses)


@cocotb.test()
async def code_load_wake(dut):
    """Code-load of the codes, KDCO and TV that the typical table gives for N = 12, wake on the eighth edge
    after the load write, and lock within the specification's 32 cycles with the loaded codes."""
    name = "code-load and wake"
    n = 12
    harness = await started(dut)
    table, period = harness.table, target_period(n)
    coarse = natural_band(table, period)
    fine = table_code(table, coarse, period)
    word = int(round(fine * (1 << model.FRACTION_BITS)))
    await harness.write(NDIV, n)
    await harness.write(COARSE, coarse)
    await harness.write(FINE, word)
    await harness.write(KDCO, int(round(n * table.step(coarse, fine) / period * KDCO_SCALE)))
    await harness.write(TV, int(round(period / harness.tap * TV_SCALE)))
    loaded = await harness.control(standby=True, extra=LOAD)
    await harness.cycles(FACTOR_EDGES - 2)
    w = await harness.control(standby=False)
    assert w == loaded + FACTOR_EDGES, f"{name}: wake written on edge {w - loaded} after the load"
    await harness.cycles(RELOCK_LIMIT + 4)
    edges = harness.edges
    k0 = w + 1

    misses = []
    if any(edge.run or edge.out_en or edge.lock for edge in edges[loaded:w + 1]):
        misses.append("RUN, out_en or lock high in calibrated standby")
    if not edges[k0].run or edges[w].run:
        misses.append("RUN does not rise on edge k0 = w + 1")
    if any(edge.sel != coarse for edge in edges[k0:]):
        misses.append(f"SEL is not the loaded K = {coarse}")
    relock = next((edge.index - k0 for edge in edges[k0:k0 + RELOCK_LIMIT + 1] if edge.lock), None)
    if relock is None:
        misses.append(f"no lock within {RELOCK_LIMIT} cycles of k0")
    move = max(abs(edge.fcode - fine) for edge in edges[k0:])
    if move > WAKE_CODE_MOVE:
        misses.append(f"F moved {move:.1f} codes from the loaded {fine:.2f}")
    status = await harness.status()
    if not status["cal_valid"]:
        misses.append("cal_valid clear after the code-load")
    if abs(await harness.read(COARSE) - coarse) or (await harness.read(KDCO)) == 0:
        misses.append("COARSE or KDCO does not read back the load")
    cocotb.log.info(f"{name}: K = {coarse}, F = {fine:.3f}, lock {relock} cycles after k0, F within {move:.1f} codes")
    assert not misses, f"{name}: " + "; ".join(misses)


@cocotb.test()
async def ndiv_write_in_standby(dut):
    """Lock at N = 12, standby, NDIV = 8: cal_valid clears, values outside 8 to 12 are refused, and wake runs
    a full cold start to lock at 400 MHz."""
    name = "NDIV write in standby"
    harness = await started(dut)
    await cold_lock(harness, 12, name)
    await held_lock(harness, 12, name)
    assert (await harness.status())["cal_valid"], f"{name}: cal_valid clear in lock"
    await enter_standby(harness, name)

    await harness.write(NDIV, 8)
    status = await harness.status()
    assert not status["cal_valid"], f"{name}: cal_valid still set after the NDIV write"
    for refused in (7, 13, 0, 15):
        await harness.write(NDIV, refused)
        value = await harness.read(NDIV) & 15
        assert value == 8, f"{name}: NDIV reads {value} after a write of {refused}"

    w = await harness.control(standby=False)
    locked = await harness.until(lambda edge: edge.lock or edge.cal_fail, COLD_LIMIT)
    edges = harness.edges
    assert locked and edges[-1].lock, f"{name}: no lock within {COLD_LIMIT} cycles of the wake"
    changed, _ = codes_changed(edges, w, len(edges))
    assert changed, f"{name}: wake closed the loop without a band search"
    assert edges[-1].n == 8, f"{name}: the divider runs at N = {edges[-1].n}"
    await acquired(harness, 8, name)
    assert (await harness.status())["cal_valid"], f"{name}: cal_valid clear after the new calibration"


# review cases R1 and R5

@cocotb.test()
@cocotb.parametrize(corner=("typ", "slow"))
async def band_search_run_low(dut, corner):
    """Through a cold start, RUN is low on the edge before and the edge of every change of SEL or EN."""
    name = f"band search RUN low {corner}"
    harness = await started(dut, corner)
    begin = await cold_lock(harness, 12, name)
    changed, running = codes_changed(harness.edges, begin, len(harness.edges))
    assert len(changed) >= 2, f"{name}: SEL changed only {len(changed)} times in the band search"
    assert not running, f"{name}: SEL or EN changed with RUN high around edges {running[:6]}"


@cocotb.test()
async def out_en_sequence(dut):
    """out_en low through band search and normalization until lock, down before RUN falls for a recalibration
    and for standby, low in standby, and up with RUN on the wake edge k0."""
    name = "out_en sequence"
    harness = await started(dut)
    edges = harness.edges
    misses = []

    begin = await cold_lock(harness, 12, name)
    first = edges[-1].index
    early = [edge.index for edge in edges[begin:first] if edge.out_en]
    if early:
        misses.append(f"out_en rose {first - early[0]} cycles before lock in the cold start")
    await harness.cycles(8)
    if not edges[-1].out_en:
        misses.append("out_en low in lock")

    # NDIV written while running restarts calibration
    await harness.write(NDIV, 10)
    stopped = await harness.until(lambda edge: not edge.run, 8)
    assert stopped, f"{name}: the NDIV write did not stop the ring for a new band search"
    stop = edges[-1].index
    if edges[stop - 1].out_en:
        misses.append("out_en still high on the edge before RUN fell for recalibration")
    await harness.until(lambda edge: edge.lock or edge.cal_fail, COLD_LIMIT)
    assert edges[-1].lock and edges[-1].n == 10, f"{name}: no lock at N = 10 within {COLD_LIMIT} cycles of the write"
    early = [edge.index for edge in edges[stop:-1] if edge.out_en]
    if early:
        misses.append(f"out_en rose {edges[-1].index - early[0]} cycles before lock in the recalibration")

    await harness.cycles(8)
    s = await harness.control(standby=True)
    await harness.cycles(STANDBY_CYCLES)
    if not edges[s].out_en or edges[s + 1].out_en or not edges[s + 1].run:
        misses.append("out_en does not fall on edge s + 1, ahead of RUN")
    if any(edge.out_en for edge in edges[s + 1:]):
        misses.append("out_en rose in standby")
    w = await harness.control(standby=False)
    await harness.cycles(4)
    k0 = w + 1
    if edges[w].out_en or not edges[k0].out_en:
        misses.append("out_en does not rise with RUN on the wake edge k0")
    assert not misses, f"{name}: " + "; ".join(misses)
