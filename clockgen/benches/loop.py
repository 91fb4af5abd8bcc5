"""Closed-loop bench on transistors: retained codes measured on the loop deck, then the lock run and the relock
run side by side."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import logic_power, measure, supply, waves
from ..spice import ROOT, SimulationError, run
from . import dco, loopdeck
from .common import Setting
from .loopdeck import CTRL, DITHER, FINE, OPEN_LOOP, REFERENCE_PERIOD, TAPS, bus

N = 12
BAND_SEARCH_CODE = 21
FINE_CODES = 256

# Register writes up to the wake come on a burst of reference edges CONFIG_PERIOD apart, because the ring
# is stopped and the divider in reset then, and a static reference cycle still costs a quarter of a running
# one at the 33 ps step limit. From the wake edge k0 on the reference runs at 50 MHz.
CONFIG_PERIOD = 2e-9
# The logic derives its 1/KDCO and 1/TV factors within this many edges of the load write.
FACTOR_EDGES = 8

# lock run: wake with the retained codes, then 8 cycles of lock
LOCK_WINDOW = range(1, 9)

# relock run: standby, wake, every reference edge from k0 + STEP_EDGE 1 ns late, until the lock flag rises
STEP_EDGE = 2
STEP = 1e-9
# The run ends when the lock flag rises, and at the row's limit at the latest. Its response is read over every
# reference edge the run holds past the step. The model's dither starts from the logic's LFSR state on the wake
# edge, which takes the 15 bits registered on edges k0 to k0 + 14, so a lock flag that rose before edge k0 + 15
# would hold the run on to there (the flag needs eight cycles in its window after the loop has settled, and rose
# 19 to 20 cycles after the wake in the runs so far).
RELOCK_LIMIT = 32
DITHER_EDGES = 15
MIN_RESPONSE = DITHER_EDGES - STEP_EDGE + 1
# fine codes either side of the retained one in the model's table
MODEL_WINDOW = 20

# Code run on the loop deck: the logic holds the fine code open loop at one code from the wake edge k0 and
# at a second one from edge k0 + 1. Each code is timed over N periods, a whole divider cycle, because the
# divider's load on CKV changes with its state and moves single periods by up to 2 ps. Edge k0 + 1 comes as
# soon as the first code has had its N periods. The loop deck's code lies a few codes from the ring's estimate
# (221.2 against 219 at typical), so the two codes are eight apart to bracket it in one run.
CODE_SPAN = 8
CODE_RUNS = 2
CODE_START = 2e-9
CODE_SETTLE = 1e-9

# Loop decks. A looser relative tolerance took a quarter of the Newton iterations out with the same edges,
# and a 33 ps step limit 7 % more. KLU comes with every deck's header. XSPICE lowers the truncation
# tolerance trtol to 1 for the whole circuit, and keeping the default of 7 took 30 % off the code run.
LOOP_STEP = 33e-12
TOLERANCE = "reltol=3e-3"
TRUNCATION = 7

# The logic's own supply node, and the delay from FREF to FREF_B through the receiver, about two inverters.
LOGIC_SUPPLY = "vdd_logic"
RECEIVER_DELAY = 0.1e-9

CLOCKGEN_PORTS = ["fref", "dith", "run", "out_en", *bus("sel", 4)[::-1], *bus("en", 16)[::-1], *bus("dcv", 128)[::-1],
                  *bus("itp", 128)[::-1], *bus("n", 4)[::-1], *bus("q", TAPS)[::-1], *bus("cnt", 7)[::-1],
                  "div_out", "ckr", "fref_b", "ckv", "clk_out", "vdd_pll", "0"]


def log(message):
    print(message, file=sys.stderr, flush=True)


class Costs:
    """CPU seconds of every ngspice run of the bench, by kind."""

    def __init__(self):
        self.seconds = {}

    def add(self, kind, seconds):
        self.seconds[kind] = self.seconds.get(kind, 0.0) + seconds

    def total(self):
        return sum(self.seconds.values())


def ring_estimate(setting, costs, target):
    """Coarse code for the target period and a first fine code, from closed-ring periods of the DCO alone.

    The coarse code is the one a band search at F = 21 lands on. The fine code comes from two secant steps
    on ring periods at that coarse code, because the fine characteristic is curved.
    """
    periods = {}

    def period(code_k, code_f):
        if (code_k, code_f) not in periods:
            periods[code_k, code_f] = dco.ring_period(setting, code_k, code_f, options=TOLERANCE, max_step=LOOP_STEP)
            costs.add("ring", dco.ring_period.cpu_s)
        return periods[code_k, code_f]

    low, high = BAND_SEARCH_CODE, FINE_CODES - 1 - BAND_SEARCH_CODE
    ends = [period(k, low) for k in (0, 15)]
    if not ends[0] <= target < ends[1]:
        raise SimulationError(f"{target * 1e9:.4f} ns lies outside the coarse range at F = {low}: "
                              f"{ends[0] * 1e9:.4f} to {ends[1] * 1e9:.4f} ns")
    k = int(np.clip((target - ends[0]) // ((ends[1] - ends[0]) / 15), 0, 14))
    while k > 0 and period(k, low) > target:
        k -= 1
    while k < 15 and period(k + 1, low) <= target:
        k += 1

    last = low
    code = int(np.clip(round(low + (target - period(k, low)) / ((period(k, high) - period(k, low)) / (high - low))),
                       0, FINE_CODES - 1))
    for _ in range(2):
        if code == last:
            break
        slope = (period(k, code) - period(k, last)) / (code - last)
        if slope <= 0:
            raise SimulationError(f"the ring period falls with the fine code at K = {k} between F = {last} and {code}")
        last, code = code, int(np.clip(round(code + (target - period(k, code)) / slope), 0, FINE_CODES - 1))
    return k, code, len(periods)


class Schedule:
    """Reference edges and register writes of one run.

    The code-load writes, the wake write (on edge `wake`) and RUN's rise on edge k0 = wake + 1 come on the
    burst edges, and `running` edges REFERENCE_PERIOD apart follow k0. Edges from k0 + late_from on come
    `late` seconds late.
    """

    def __init__(self, n, k, fine, kdco, tv, running, mode=0, late_from=None, late=0.0):
        load = loopdeck.code_load(n, k, fine, kdco, tv)
        self.writes = dict(enumerate(load))
        self.wake = len(load) + FACTOR_EDGES
        self.k0 = self.wake + 1
        self.writes[self.wake] = (CTRL, DITHER | mode)
        burst = [loopdeck.REFERENCE_START + index * CONFIG_PERIOD for index in range(self.k0)]
        first = burst[-1] + CONFIG_PERIOD
        self.edges = burst + [first + index * REFERENCE_PERIOD for index in range(running + 1)]
        if late_from is not None:
            self.edges = [edge + (late if index >= self.k0 + late_from else 0.0)
                          for index, edge in enumerate(self.edges)]

    def retime(self, index, time):
        """Move edge index and every later edge so that edge index comes at time."""
        shift = time - self.edges[index]
        self.edges = self.edges[:index] + [edge + shift for edge in self.edges[index:]]


def supplies_and_reset(vdd, logic=None, edges=()):
    """The IP's supply network and the logic's reset. The logic, where its synthesis is given, has its own
    pad and network and draws its FREF_B-synchronous current there: on the IP's supply its 80 pC a cycle
    would pull vdd_pll down by about 170 mV after every reference edge (see the note on the supply network)."""
    lines = [*supply.network_lines(vdd), *loopdeck.reset_source(vdd)]
    if logic is not None:
        lines += [*supply.network_lines(vdd, LOGIC_SUPPLY, "logic"),
                  *logic_power.current_lines(logic, edges, node=LOGIC_SUPPLY, delay=RECEIVER_DELAY)]
    return lines


def simulate(setting, name, lines, stop, probes, max_step, stop_when=None):
    """Run a loop deck, write the probes with wrdata, and return the waveforms with CPU time and points.

    stop_when, a node, ends the run early once its voltage passes half the supply."""
    data = setting.folder / f"{name}.dat"
    # Source stepping fails on the 180-tap deck and its transient fallback never converges, while dynamic
    # gmin stepping finds the operating point in well under a minute.
    control = [f".option {TOLERANCE}", ".control", f"set xtrtol={TRUNCATION}", "set wr_singlescale",
               "set wr_vecnames", "option numdgt=12"]
    if stop_when:
        control.append(f"stop when v({stop_when}) > {setting.vdd / 2:g}")
    control += [f"tran {max_step} {stop:.6e} 0 {max_step}", f"wrdata {data.name} {' '.join(probes)}",
                "print length(time)", "rusage totiter", ".endc", ".end"]
    started = time.time()
    text, cpu = run("\n".join(lines + control), setting.folder, name)
    points = [line.split("=")[1] for line in text.split("\n") if line.startswith("length(time)")]
    if not points:
        raise SimulationError(f"{name}: ngspice printed no point count")
    log(f"{name}: {cpu:.0f} s CPU, {time.time() - started:.0f} s wall, {float(points[0]):.0f} accepted points")
    return waves.read_wrdata(data), cpu, int(float(points[0]))


def loop_deck(setting, title, schedule, ndiv, name, logic=None):
    """Every block on transistors, with the logic between them."""
    vdd = setting.vdd
    return [setting.preamble(title).rstrip(),
            f".include {ROOT}/spice/dco.sp", f".include {ROOT}/spice/clockgen.sp",
            *supplies_and_reset(vdd, logic, schedule.edges),
            *loopdeck.reference_source(schedule.edges, vdd),
            f"Xpll {' '.join(CLOCKGEN_PORTS)} clockgen", "Cload clk_out 0 200f", *loopdeck.q_loads(),
            *loopdeck.control_logic(setting.folder, vdd, schedule.writes, ndiv, name)]


def code_run(setting, n, k, codes, tap, index):
    """CKV periods at two fine codes and the TDC tap, on the loop deck with the loop open."""
    target = REFERENCE_PERIOD / n
    # The gain and period registers take no part while the loop is open, so rough values serve.
    schedule = Schedule(n, k, codes[0], n * 1.5e-12 / target, target / tap, 1, mode=OPEN_LOOP)
    schedule.writes[schedule.k0] = (FINE, round(codes[1] * 2 ** loopdeck.FINE_FRACTION))
    schedule.retime(schedule.k0 + 1, schedule.edges[schedule.k0] + CODE_START + (n + 1) * target)
    name = f"loop_code_n{n}_{index}"
    lines = loop_deck(setting, f"clockgen code run at N = {n}, K = {k}, F = {codes[0]} and {codes[1]}", schedule,
                      n, f"code_cosim_n{n}_{index}")
    probes = ["v(fref)", "v(ckv)", "v(xpll.xtdc.t0)", f"v(xpll.xtdc.t{TAPS - 1})"]
    stop = schedule.edges[schedule.k0 + 1] + CODE_SETTLE + (n + 1.5) * target
    data, cpu, points = simulate(setting, name, lines, stop, probes, LOOP_STEP)

    level = setting.vdd / 2
    fref = measure.crossings(data["time"], data["v(fref)"], level, "rise")
    ckv = measure.crossings(data["time"], data["v(ckv)"], level, "rise")
    if len(fref) != len(schedule.edges):
        raise SimulationError(f"{name}: {len(fref)} reference edges, {len(schedule.edges)} expected")
    wake, switch = fref[schedule.k0], fref[schedule.k0 + 1]
    first = measure.mean_period(ckv, wake + CODE_START, n)
    second = measure.mean_period(ckv, switch + CODE_SETTLE, n)
    # The codes take the second code on edge k0 + 1, so the first periods must end before it.
    if ckv[np.searchsorted(ckv, wake + CODE_START) + n] > switch:
        raise SimulationError(f"{name}: the periods of the first code run past reference edge k0 + 1")
    tap = measure.line_delay(measure.crossings(data["time"], data["v(xpll.xtdc.t0)"], level, "fall"),
                             measure.crossings(data["time"], data[f"v(xpll.xtdc.t{TAPS - 1})"], level, "rise"), TAPS - 1)
    return (first, second), tap, cpu, points


def retained_code(setting, n, k, estimate, costs):
    """Fine code with its fraction for N x FREF on the loop deck, the mean fine step around it and the tap.

    Each code run holds two codes CODE_SPAN apart. The code comes from the neighbouring measured codes whose
    periods bracket the target. Where none do, the next run is centred on the code extrapolated from the
    outermost pair, which is then the answer if the runs are used up.
    """
    target = REFERENCE_PERIOD / n
    measured = {}
    centre = estimate
    tap = 30e-12
    for index in range(CODE_RUNS):
        low = int(np.clip(centre - CODE_SPAN // 2, 0, FINE_CODES - 1 - CODE_SPAN))
        codes = (low, low + CODE_SPAN)
        periods, tap, cpu, points = code_run(setting, n, k, codes, tap, index)
        costs.add("code", cpu)
        log(f"code run N = {n}, {index}: {cpu:.0f} s CPU, {points} accepted points")
        measured.update(zip(codes, periods))
        code, bracketed = measure.code_for_period(list(measured), list(measured.values()), target)
        log(f"code run N = {n}, {index}: F = {codes[0]} and {codes[1]} give {periods[0] * 1e12:.3f} and "
            f"{periods[1] * 1e12:.3f} ps, so F = {code:.3f} for {target * 1e12:.3f} ps"
            f"{'' if bracketed else ', outside the measured codes'}")
        if bracketed:
            break
        centre = int(round(code))
    if not 0 <= code <= FINE_CODES - 1:
        raise SimulationError(f"the loop deck needs F = {code:.3f} at K = {k}, outside the fine range")

    # The loop moves F over a few codes around the retained one, so its gain is the mean step there.
    step = measure.mean_step(list(measured), list(measured.values()))
    kdco = n * step / target
    return {"k": k, "f": code, "step": step, "kdco": kdco, "tap": tap, "tv": target / tap,
            "codes": sorted(measured), "code_runs": index + 1}


PROBES = ["v(fref)", "v(ckv)", "v(ckr)", "v(clk_out)", "v(lock)", "v(dith)", *(f"v(cnt{i})" for i in range(7)),
          "i(Vdd)", "i(Vlogic)"]


def lock_run(setting, preset, logic):
    """Wake from calibrated standby with the retained codes and no phase error."""
    schedule = Schedule(N, preset["k"], preset["f"], preset["kdco"], preset["tv"], LOCK_WINDOW.stop)
    lines = loop_deck(setting, "clockgen lock run on transistors", schedule, N, "lock_cosim", logic)
    # The last window edge plus one reference period must lie inside the run, crossing delay included.
    stop = schedule.edges[-1] + 1.5e-9
    return simulate(setting, "loop_lock", lines, stop, PROBES, LOOP_STEP), schedule


def relock_run(setting, preset, logic):
    """Wake from standby with the retained codes, every reference edge from k0 + STEP_EDGE 1 ns late."""
    schedule = Schedule(N, preset["k"], preset["f"], preset["kdco"], preset["tv"], RELOCK_LIMIT + 1,
                        late_from=STEP_EDGE, late=STEP)
    k0 = schedule.k0
    # A bench-only marker rises once edge k0 + DITHER_EDGES has a CKV edge after it (up to a period and a half
    # later), so the run stops at the lock flag, or at that marker if the flag is earlier.
    held = schedule.edges[k0 + DITHER_EDGES] + 1.5 * REFERENCE_PERIOD / N + 0.5e-9
    lines = loop_deck(setting, "clockgen relock run on transistors", schedule, N, "relock_cosim", logic)
    lines += [f"Vheld held 0 PWL(0 0 {held:.6e} 0 {held + 1e-12:.6e} 1)", "Bdone done 0 V = v(held) * v(lock)"]
    stop = schedule.edges[k0 + RELOCK_LIMIT] + 1.5e-9
    return simulate(setting, "loop_relock", lines, stop, PROBES, LOOP_STEP, stop_when="done"), schedule


def edges_of(data, setting, name):
    return measure.crossings(data["time"], data[f"v({name})"], setting.vdd / 2, "rise")


def count_check(data, setting, start, stop):
    """Captured counts against the CKV edges between start and stop: the number of disagreements."""
    time_axis = data["time"]
    level = setting.vdd / 2
    ckv = edges_of(data, setting, "ckv")
    ckr = edges_of(data, setting, "ckr")
    ckr = ckr[(ckr > start) & (ckr < stop)]
    counts = []
    for edge in ckr:
        sample = np.searchsorted(time_axis, edge)
        word = sum(int(data[f"v(cnt{i})"][sample] > level) << i for i in range(7))
        counts.append(measure.decode_count(word, N))
    return measure.count_errors(ckv, ckr, counts, N), len(ckr)


def lock_figures(data, setting, schedule):
    time_axis = data["time"]
    fref = edges_of(data, setting, "fref")
    clk = edges_of(data, setting, "clk_out")
    if len(fref) != len(schedule.edges):
        raise SimulationError(f"lock run: {len(fref)} reference edges, {len(schedule.edges)} expected")
    window = fref[schedule.k0 + LOCK_WINDOW.start:schedule.k0 + LOCK_WINDOW.stop]
    lock_error = measure.lock_error_ps(window, clk, N, cycles=len(window))

    # The spur record reaches a little past both ends, so that it spans eight whole reference cycles.
    start, stop = window[0], window[-1] + REFERENCE_PERIOD
    inside = (time_axis >= start - 0.2e-9) & (time_axis <= stop + 0.2e-9)
    exact = (time_axis >= start) & (time_axis <= stop)
    span = time_axis[exact][-1] - time_axis[exact][0]
    power = -np.trapezoid(data["i(Vdd)"][exact], time_axis[exact]) / span * setting.vdd
    logic = -np.trapezoid(data["i(Vlogic)"][exact], time_axis[exact]) / span * setting.vdd
    spur = measure.spur_dbc(time_axis[inside], data["v(clk_out)"][inside], 1 / REFERENCE_PERIOD, N / REFERENCE_PERIOD)
    errors, captures = count_check(data, setting, fref[schedule.k0], stop)
    return lock_error, power * 1e3, logic * 1e3, spur, errors, captures


def relock_figures(data, setting, schedule):
    fref = edges_of(data, setting, "fref")
    # CLK_OUT starts only once the output enable has passed the buffer's synchronizer, so the response is
    # taken on CKV, whose delay to CLK_OUT is constant.
    ckv = edges_of(data, setting, "ckv")
    k0 = schedule.k0
    lock = edges_of(data, setting, "lock")
    lock = lock[lock > fref[k0]]
    if len(lock) == 0:
        relock = None
    else:
        relock = int(np.searchsorted(fref, lock[0]) - 1 - k0)

    # The reference steps late, so the clock first leads by STEP and then follows: its delay is the response,
    # read at every reference edge past the step that has a CKV edge after it before the run ends.
    last = response_end(fref, ckv, k0)
    reference = fref[k0 + 1:last + 1]
    phase = measure.phase_error_ui(reference, ckv, N)
    target = REFERENCE_PERIOD / N
    response = STEP - (phase[STEP_EDGE - 1:] - phase[STEP_EDGE - 2]) * target
    try:
        settle, overshoot = measure.step_response(response, STEP)
    except ValueError as error:
        log(f"relock run: no settling time before the run's end, {error}")
        settle = overshoot = None
    errors, captures = count_check(data, setting, fref[k0], fref[last])
    return (relock, response, settle, overshoot, errors, captures,
            dither_state(data, setting, fref[:last + 1], k0))


def response_end(fref, ckv, k0):
    """Index of the last reference edge of the relock response: the last one with a CKV edge after it.
    The run holds at least MIN_RESPONSE edges past the step, so fewer means it stopped early."""
    last = int(np.searchsorted(fref, ckv[-1], side="left")) - 1 if len(ckv) else -1
    if last - (k0 + STEP_EDGE) + 1 < MIN_RESPONSE:
        raise SimulationError(f"relock run: {max(last - (k0 + STEP_EDGE) + 1, 0)} reference edges past the step "
                              f"before the run's end, {MIN_RESPONSE} needed")
    return last


def dither_state(data, setting, fref, k0):
    """The logic's dither LFSR state on edge k0, from the dith bit it registered on each edge from k0 to the
    last of fref.

    The clock of the dither runs on every register write of the code-load as well, so the state on the wake
    is not the reset seed, and the model must start its dither from the same state."""
    from ..model import Prbs

    time_axis, dith = data["time"], data["v(dith)"]
    # The bit registered on edge j is read half a reference period later, before edge j + 1. The run may
    # stop soon after the last edge, so its bit is left out.
    samples = np.searchsorted(time_axis, fref[k0:-1] + REFERENCE_PERIOD / 2)
    if not len(samples) or samples[-1] >= len(time_axis):
        raise SimulationError("relock run: the dither bits run past the end of the run")
    return Prbs.state_of(int(dith[sample] > setting.vdd / 2) for sample in samples)


def model_table(setting, preset, costs):
    """The model's DCO table for the relock comparison.

    It holds the open-ring periods of MODEL_WINDOW codes either side of the retained code,
    measured by the model bench's open-ring fine runs, and fitted to the loop deck: the retained code gives N x FREF,
    and the mean step over the code runs' codes equals the one they measured. The open ring runs about 1 %
    off the loop deck, and its short launch pulses read fine steps low (see the note on the open-ring step
    error), so only its shape around the code is kept.
    """
    from .. import model
    from . import model as model_bench

    runs = model_bench.Runs(setting.folder)
    centre = int(round(preset["f"]))
    codes = range(max(0, centre - MODEL_WINDOW), min(FINE_CODES, centre + MODEL_WINDOW + 1))
    periods = model_bench.FineRuns(setting, runs).measure(preset["k"], codes, "relock_model_codes")
    costs.add("model", runs.total())
    codes, values = zip(*sorted(periods.items()))
    at_code = np.interp(preset["f"], codes, values)
    low, high = preset["codes"][0], preset["codes"][-1]
    open_step = (np.interp(high, codes, values) - np.interp(low, codes, values)) / (high - low)
    scale = preset["step"] / open_step
    table = model.DcoTable({preset["k"]: {f: REFERENCE_PERIOD / N + (p - at_code) * scale
                                          for f, p in zip(codes, values)}}, allow_reversed=True)
    log(f"model table: open-ring steps scaled by {scale:.4f} to the loop deck's")
    return table


def model_comparison(preset, table, response, settle, overshoot, prbs_state):
    """Settling and overshoot errors of the transistors against the model's run of the same start, in %,
    with the model's period offset in seconds.

    The model's logic takes the KDCO and TV that the run loaded and the dither state the run had on its wake,
    and runs as many cycles past the step as the run's response holds. Its DCO starts at the period that the
    run's drift over the two cycles before the loop acts shows, because the retained code meets N x FREF on
    the code runs only to about a code.
    """
    from .. import model

    reference, offset = model.anchored_relock_response(response, table, preset["tap"], N, preset["k"], preset["f"],
                                                       preset["kdco"], preset["tv"], prbs_state=prbs_state,
                                                       step=STEP, cycles=len(response) - 1)
    settle_error = agreement_pct(settle, reference.settle_cycles, SETTLE_RESOLUTION)
    overshoot_error = agreement_pct(overshoot, reference.overshoot, OVERSHOOT_RESOLUTION)
    return reference, offset, settle_error, overshoot_error


# the printed resolution of settle_cycles and of overshoot_pct as a fraction of the step
SETTLE_RESOLUTION = 0.01
OVERSHOOT_RESOLUTION = 1e-4


def agreement_pct(transistors, model, resolution):
    """|transistors - model| over the model's figure in %. A model figure below the printed resolution
    counts as that resolution, so that both zero agree and a zero model against a real figure fails."""
    return abs(transistors - model) / max(abs(model), resolution) * 100


def prepare(setting, costs):
    """Retained codes for N on the loop deck, and the logic's supply charge from its synthesis."""
    background = ThreadPoolExecutor(1)
    try:
        # The logic's synthesis runs beside the code runs, which do not need it.
        synthesis = background.submit(logic_power.logic_power, setting.corner, setting.folder)
        k, estimate, rings = ring_estimate(setting, costs, REFERENCE_PERIOD / N)
        log(f"ring estimate: K = {k}, F = {estimate} from {rings} ring runs")
        preset = retained_code(setting, N, k, estimate, costs)
        log(f"retained codes: K = {k}, F = {preset['f']:.3f}, fine step {preset['step'] * 1e12:.3f} ps, "
            f"KDCO {preset['kdco']:.4e} UI/cycle/code, tap {preset['tap'] * 1e12:.2f} ps, TV {preset['tv']:.2f}")
        logic = synthesis.result()
    finally:
        background.shutdown(cancel_futures=True)
    log(f"logic: {logic.charge * 1e12:.2f} pC a reference cycle and {logic.leakage * 1e6:.2f} uA of leakage "
        f"from {logic.liberty.name}")
    print(f"preset_k = {preset['k']}")
    print(f"preset_f = {preset['f']:.4f}")
    print(f"fine_step_ps = {preset['step'] * 1e12:.4f}")
    print(f"tap_ps = {preset['tap'] * 1e12:.3f}")
    print(f"code_runs = {preset['code_runs']}")
    return preset, logic


def report_costs(costs):
    for kind, seconds in costs.seconds.items():
        print(f"{kind}_cpu_s = {seconds:.0f}")
    print(f"cpu_s = {costs.total():.0f}")


def lock_figures_print(data, setting, schedule, points):
    """Lock, spur, power and count figures from the lock run; returns the count errors."""
    lock_error, power, logic_mw, spur, count_errors, captures = lock_figures(data, setting, schedule)
    print(f"lock_error_ps = {lock_error:.2f}")
    # power_mw must count the logic from the flow's power report, so the analog part and the logic's
    # synthesis estimate are printed under their own names.
    print(f"analog_power_mw = {power:.3f}")
    print(f"logic_estimate_mw = {logic_mw:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"count_errors = {count_errors}")
    print(f"count_captures = {captures}")
    print(f"lock_points = {points}")
    if count_errors:
        log(f"lock run: {count_errors} of {captures} captured counts disagree with the CKV edges between their "
            "CKR edges")
    return count_errors


def relock_figures_print(data, setting, schedule, points, preset, table):
    """Relock, settling and overshoot from the relock run, against the model's run of the same start.
    Returns the number of failures (count errors, or no comparison with the model)."""
    relock, response, settle, overshoot, count_errors, captures, prbs_state = relock_figures(data, setting, schedule)
    if relock is not None:
        print(f"relock_cycles = {relock}")
    else:
        log(f"relock run: the lock flag did not rise within {RELOCK_LIMIT} cycles of the wake")
    if settle is not None:
        print(f"settle_cycles = {settle:.2f}")
        print(f"overshoot_pct = {overshoot * 100:.2f}")
    print(f"relock_count_errors = {count_errors}")
    print(f"relock_count_captures = {captures}")
    print(f"relock_points = {points}")
    log(f"relock run: dither state {prbs_state:#06x} on the wake edge")

    failures = 0
    try:
        if settle is None:
            raise ValueError("the relock run gave no settling time")
        reference, offset, settle_error, overshoot_error = model_comparison(preset, table, response, settle,
                                                                            overshoot, prbs_state)
        log(f"model: DCO period {offset * 1e12:+.3f} ps from the retained code's, from the drift before the loop acts")
        print(f"model_offset_ps = {offset * 1e12:.3f}")
        print(f"model_settle_cycles = {reference.settle_cycles:.2f}")
        print(f"model_overshoot_pct = {reference.overshoot * 100:.2f}")
        print(f"settle_error_pct = {settle_error:.1f}")
        print(f"overshoot_error_pct = {overshoot_error:.1f}")
    except (ImportError, AttributeError, ValueError) as error:
        log(f"relock run: no model response to compare with: {error}")
        failures += 1
    if count_errors:
        log(f"relock run: {count_errors} of {captures} captured counts disagree with the CKV edges between "
            "their CKR edges")
        failures += 1
    return failures


def bench(setting, costs):
    """Retained codes, then the lock run and the relock run side by side; the model's table is measured
    beside the relock run once the lock run is done."""
    preset, logic = prepare(setting, costs)
    with ThreadPoolExecutor(2) as runs:
        relock = runs.submit(relock_run, setting, preset, logic)

        def lock_then_table():
            result = lock_run(setting, preset, logic)
            return result, model_table(setting, preset, costs)

        lock = runs.submit(lock_then_table)
        ((lock_data, lock_cpu, lock_points), lock_schedule), table = lock.result()
        (relock_data, relock_cpu, relock_points), relock_schedule = relock.result()
    costs.add("lock", lock_cpu)
    costs.add("relock", relock_cpu)

    failures = lock_figures_print(lock_data, setting, lock_schedule, lock_points)
    failures += relock_figures_print(relock_data, setting, relock_schedule, relock_points, preset, table)
    report_costs(costs)
    if failures:
        log("loop bench failed: see the messages above")
        return 1
    return 0


# The bench's exit status, for `make loop`: signoff sim exits 1 for a missed row as for a failed bench.
STATUS_FILE = "bench_status"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log(f"usage: python3 -m clockgen.benches.loop, not {' '.join(argv)}")
        return 2
    setting = Setting()
    costs = Costs()
    status = 1
    try:
        status = bench(setting, costs)
    except (SimulationError, ValueError, KeyError, logic_power.LogicPowerError) as error:
        log(f"loop bench failed: {error}")
    finally:
        sys.stdout.flush()
        Path(setting.folder, STATUS_FILE).write_text(f"{status}\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
