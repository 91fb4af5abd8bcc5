"""Closed-loop bench: presets from the corner's own block runs and the loop deck, then the settling run and
the transistor run."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import measure, waves
from ..spice import ROOT, SimulationError, run
from . import behavioural, dco, loopdeck
from .common import Setting
from .loopdeck import REFERENCE_PERIOD, bus

N = 12
KP, KI = 0.165, 2.5e-3
BAND_SEARCH_CODE = 21
FINE_CODES = 256
TAPS = 128
TARGET = REFERENCE_PERIOD / N

# transistor run: start in lock, then 8 cycles of lock
TRANSISTOR_CYCLES = 9
LOCK_WINDOW = range(1, 9)

# settling run: 1 ns late from reference edge STEP_EDGE on
SETTLING_CYCLES = 18
STEP_EDGE = 3
STEP = 1e-9
SETTLING_STEP = 50e-12

# Code run on the loop deck: the FINE register holds one code from reference edge 0 and a second one from
# edge 1. The loop takes its first sample at edge 2, so both codes act open-loop. Each code is timed over N
# periods, a whole divider cycle, because the divider's load on CKV changes with its state and moves single
# periods by up to 2 ps. Edge 1 comes as soon as the first code has had its N periods.
CODE_SPAN = 4
CODE_RUNS = 2
CODE_START = 2e-9
CODE_SETTLE = 1e-9
CODE_EDGE = CODE_START + (N + 1) * TARGET

# Loop decks. A looser relative tolerance took a quarter of the Newton iterations out with the same edges,
# and a 33 ps step limit 7 % more. KLU comes with every deck's header. XSPICE lowers the truncation
# tolerance trtol to 1 for the whole circuit, and keeping the default of 7 took 30 % off the code run.
LOOP_STEP = 33e-12
TOLERANCE = "reltol=3e-3"
TRUNCATION = 7

CLOCKGEN_PORTS = ["fref", "dith", "run", *bus("sel", 4)[::-1], *bus("en", 16)[::-1], *bus("dcv", 128)[::-1],
                  *bus("itp", 128)[::-1], *bus("n", 4)[::-1], *bus("q", 128)[::-1], *bus("cnt", 7)[::-1],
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


def ring_estimate(setting, costs):
    """Coarse code for N = 12 and a first fine code, from closed-ring periods of the DCO alone.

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
    if not ends[0] <= TARGET < ends[1]:
        raise SimulationError(f"{TARGET * 1e9:.4f} ns lies outside the coarse range at F = {low}: "
                              f"{ends[0] * 1e9:.4f} to {ends[1] * 1e9:.4f} ns")
    k = int(np.clip((TARGET - ends[0]) // ((ends[1] - ends[0]) / 15), 0, 14))
    while k > 0 and period(k, low) > TARGET:
        k -= 1
    while k < 15 and period(k + 1, low) <= TARGET:
        k += 1

    last = low
    code = int(np.clip(round(low + (TARGET - period(k, low)) / ((period(k, high) - period(k, low)) / (high - low))),
                       0, FINE_CODES - 1))
    for _ in range(2):
        if code == last:
            break
        slope = (period(k, code) - period(k, last)) / (code - last)
        if slope <= 0:
            raise SimulationError(f"the ring period falls with the fine code at K = {k} between F = {last} and {code}")
        last, code = code, int(np.clip(round(code + (TARGET - period(k, code)) / slope), 0, FINE_CODES - 1))
    return k, code, len(periods)


def configuration(k, fine, kdco, tap):
    """Register values of a run; fine is one code, or the two codes of a code run."""
    tv = TARGET / tap
    return {"run_en": 1, "ndiv": N, "preset_k": k, "fine": fine, "kp": round(KP * 2 ** 12), "ki": round(KI * 2 ** 16),
            "norm": min(round(2 ** 6 / kdco), 2 ** 16 - 1), "tv_inv": round(2 ** 16 / tv), "dither_en": 1}


def supplies_and_reset(vdd):
    # The supply node is not named vdd: ngspice 45 can swap a node named like a parameter for its value
    # far along a long instance line.
    return ["Vdd vdd_pll 0 {vdd}", *loopdeck.reset_source(vdd)]


def simulate(setting, name, lines, stop, probes, max_step):
    """Run a loop deck, write the probes with wrdata, and return the waveforms with CPU time and points."""
    data = setting.folder / f"{name}.dat"
    # Source stepping alone finds the operating point in a fifth of the time that gmin stepping wastes first.
    control = [f".option {TOLERANCE} gminsteps=0", ".control", f"set xtrtol={TRUNCATION}", "set wr_singlescale",
               "set wr_vecnames", "option numdgt=12", f"tran {max_step} {stop:.6e} 0 {max_step}",
               f"wrdata {data.name} {' '.join(probes)}", "print length(time)", "rusage totiter", ".endc", ".end"]
    started = time.time()
    text, cpu = run("\n".join(lines + control), setting.folder, name)
    points = [line.split("=")[1] for line in text.split("\n") if line.startswith("length(time)")]
    if not points:
        raise SimulationError(f"{name}: ngspice printed no point count")
    log(f"{name}: {cpu:.0f} s CPU, {time.time() - started:.0f} s wall, {float(points[0]):.0f} accepted points")
    return waves.read_wrdata(data), cpu, int(float(points[0]))


def loop_deck(setting, title, edges, config, name):
    """Every block on transistors, with the logic between them."""
    vdd = setting.vdd
    return [setting.preamble(title).rstrip(),
            f".include {ROOT}/spice/dco.sp", f".include {ROOT}/spice/clockgen.sp", *supplies_and_reset(vdd),
            *loopdeck.reference_source(edges, vdd),
            f"Xpll {' '.join(CLOCKGEN_PORTS)} clockgen", "Cload clk_out 0 200f", *loopdeck.q_loads(),
            *loopdeck.control_logic(setting.folder, vdd, config, name)]


def code_run(setting, k, codes, index):
    """CKV periods at two fine codes and the TDC tap, on the loop deck with the loop still open."""
    edges = [loopdeck.REFERENCE_START, loopdeck.REFERENCE_START + CODE_EDGE]
    # The gain and tap registers take no part while the loop is open, so any value in range serves.
    config = configuration(k, codes, 0.01, 30e-12)
    lines = loop_deck(setting, f"clockgen code run at K = {k}, F = {codes[0]} and {codes[1]}", edges, config,
                      f"code_cosim{index}")
    probes = ["v(fref)", "v(ckv)", "v(xpll.xtdc.t0)", "v(xpll.xtdc.t127)"]
    stop = edges[1] + CODE_SETTLE + (N + 1.5) * TARGET
    data, cpu, points = simulate(setting, f"loop_code{index}", lines, stop, probes, LOOP_STEP)

    level = setting.vdd / 2
    fref = measure.crossings(data["time"], data["v(fref)"], level, "rise")
    ckv = measure.crossings(data["time"], data["v(ckv)"], level, "rise")
    if len(fref) < 2:
        raise SimulationError(f"loop_code{index}: {len(fref)} reference edges, 2 expected")
    first = measure.mean_period(ckv, fref[0] + CODE_START, N)
    second = measure.mean_period(ckv, fref[1] + CODE_SETTLE, N)
    # The code registers take the second code on reference edge 1, so the first periods must end before it.
    if ckv[np.searchsorted(ckv, fref[0] + CODE_START) + N] > fref[1]:
        raise SimulationError(f"loop_code{index}: the periods of the first code run past reference edge 1")
    tap = measure.line_delay(measure.crossings(data["time"], data["v(xpll.xtdc.t0)"], level, "fall"),
                             measure.crossings(data["time"], data["v(xpll.xtdc.t127)"], level, "rise"), TAPS - 1)
    return (first, second), tap, cpu, points


def retained_code(setting, k, estimate, costs):
    """Fine code with its fraction for N x FREF on the loop deck, and the mean fine step around it.

    Each code run holds two codes CODE_SPAN apart. The code comes from the neighbouring measured codes whose
    periods bracket the target. Where none do, the next run is centred on the code extrapolated from the
    outermost pair, which is then the answer if the runs are used up.
    """
    measured = {}
    centre = estimate
    for index in range(CODE_RUNS):
        low = int(np.clip(centre - CODE_SPAN // 2, 0, FINE_CODES - 1 - CODE_SPAN))
        codes = (low, low + CODE_SPAN)
        periods, tap, cpu, points = code_run(setting, k, codes, index)
        costs.add("code", cpu)
        measured.update(zip(codes, periods))
        code, bracketed = measure.code_for_period(list(measured), list(measured.values()), TARGET)
        log(f"code run {index}: F = {codes[0]} and {codes[1]} give {periods[0] * 1e12:.3f} and "
            f"{periods[1] * 1e12:.3f} ps, so F = {code:.3f} for {TARGET * 1e12:.3f} ps"
            f"{'' if bracketed else ', outside the measured codes'}")
        if bracketed:
            break
        centre = int(round(code))
    if not 0 <= code <= FINE_CODES - 1:
        raise SimulationError(f"the loop deck needs F = {code:.3f} at K = {k}, outside the fine range")

    # The loop moves F over a few codes around the retained one, so its gain is the mean step there.
    step = measure.mean_step(list(measured), list(measured.values()))
    return {"k": k, "f": code, "step": step, "tap": tap, "code_runs": index + 1, "bracketed": bracketed}


def transistor_run(setting, config):
    """Every block on transistors, started in lock from the retained codes."""
    edges = loopdeck.reference_edges(TRANSISTOR_CYCLES + 1)
    lines = loop_deck(setting, "clockgen closed loop on transistors", edges, config, "ctrl_cosim")
    probes = ["v(fref)", "v(ckv)", "v(ckr)", "v(clk_out)", *(f"v(cnt{i})" for i in range(7)), "i(Vdd)"]
    # The last window edge plus one reference period must lie inside the run, crossing delay included.
    stop = edges[-1] + 1.5e-9
    return simulate(setting, "loop_transistor", lines, stop, probes, LOOP_STEP)


def settling_run(setting, config, periods):
    """Behavioural DCO and divider fitted at this corner, the other blocks on transistors; a 1 ns reference step."""
    vdd = setting.vdd
    edges = loopdeck.reference_edges(SETTLING_CYCLES + 1, late_from=STEP_EDGE, late=STEP)
    lines = [setting.preamble("clockgen settling run, behavioural DCO and divider").rstrip(),
             *supplies_and_reset(vdd), *loopdeck.reference_source(edges, vdd),
             f"Xtdc fref dith ckr {' '.join(f'q{i}' for i in range(128))} fref_b vdd_pll 0 tdc",
             "Xretime fref_b ckv ckr vdd_pll 0 retime", "Xoutbuf ckv clk_out vdd_pll 0 outbuf", "Cload clk_out 0 200f",
             *loopdeck.q_loads(), *behavioural.instance(setting.folder, periods, config, vdd)]
    probes = ["v(fref)", "v(ckv)", "v(clk_out)"]
    # A clock edge must follow the last reference edge, output buffer delay included.
    return simulate(setting, "loop_settling", lines, edges[-1] + 1.5e-9, probes, SETTLING_STEP), edges


def lock_figures(data, setting, window_edges):
    level = setting.vdd / 2
    time_axis = data["time"]
    fref = measure.crossings(time_axis, data["v(fref)"], level, "rise")
    clk = measure.crossings(time_axis, data["v(clk_out)"], level, "rise")
    window = fref[window_edges.start:window_edges.stop]
    lock_error = measure.lock_error_ps(window, clk, N, cycles=len(window))

    # The spur record reaches a little past both ends, so that it spans eight whole reference cycles.
    start, stop = window[0], window[-1] + REFERENCE_PERIOD
    inside = (time_axis >= start - 0.2e-9) & (time_axis <= stop + 0.2e-9)
    exact = (time_axis >= start) & (time_axis <= stop)
    power = -np.trapezoid(data["i(Vdd)"][exact], time_axis[exact]) / (time_axis[exact][-1] - time_axis[exact][0]) * setting.vdd
    spur = measure.spur_dbc(time_axis[inside], data["v(clk_out)"][inside], 1 / REFERENCE_PERIOD, N / REFERENCE_PERIOD)

    ckv = measure.crossings(time_axis, data["v(ckv)"], level, "rise")
    ckr = measure.crossings(time_axis, data["v(ckr)"], level, "rise")
    ckr = ckr[(ckr > window[0] - REFERENCE_PERIOD) & (ckr < stop)]
    counts = []
    for edge in ckr:
        sample = np.searchsorted(time_axis, edge + 100e-12)
        word = sum(int(data[f"v(cnt{i})"][sample] > level) << i for i in range(7))
        counts.append(measure.decode_count(word, N))
    errors = measure.count_errors(ckv, ckr, counts, N)
    return lock_error, power * 1e3, spur, errors


def settle_figure(data, setting, edges):
    level = setting.vdd / 2
    fref = measure.crossings(data["time"], data["v(fref)"], level, "rise")
    clk = measure.crossings(data["time"], data["v(clk_out)"], level, "rise")
    phase = measure.phase_error_ui(fref, clk, N)
    # The reference steps late, so the clock first leads by STEP and then follows: its delay is the response.
    response = STEP - (phase[STEP_EDGE:] - phase[STEP_EDGE - 1]) * TARGET
    cycles, overshoot = measure.step_response(response, STEP)
    return cycles, overshoot


def main():
    setting = Setting()
    costs = Costs()
    try:
        k, estimate, rings = ring_estimate(setting, costs)
        log(f"ring estimate: K = {k}, F = {estimate} from {rings} ring runs")
        preset = retained_code(setting, k, estimate, costs)
        kdco = N * preset["step"] / TARGET
        config = configuration(k, (preset["f"],), kdco, preset["tap"])
        log(f"retained codes: K = {k}, F = {preset['f']:.3f}, fine step {preset['step'] * 1e12:.3f} ps, "
            f"KDCO {kdco:.3e} UI/cycle/code, tap {preset['tap'] * 1e12:.2f} ps, config {config}")

        # The behavioural table passes through the target period at the retained code with the local step.
        table = TARGET + preset["step"] * (np.arange(FINE_CODES) - preset["f"])

        # The two runs share nothing, so they run side by side to halve the bench's wall time.
        with ThreadPoolExecutor(2) as pool:
            settling = pool.submit(settling_run, setting, config, table)
            locked = pool.submit(transistor_run, setting, config)
            (data, cpu_settle, points_settle), edges = settling.result()
            try:
                settle_cycles, overshoot = settle_figure(data, setting, edges)
            except ValueError as error:
                log(f"settling run: no settling time, {error}")
                settle_cycles = overshoot = float("nan")
            data, cpu_lock, points_lock = locked.result()
        costs.add("settling", cpu_settle)
        costs.add("transistor", cpu_lock)
        lock_error, power, spur, count_errors = lock_figures(data, setting, LOCK_WINDOW)
    except (SimulationError, ValueError, KeyError) as error:
        log(f"loop bench failed: {error}")
        return 1

    print(f"preset_k = {k}")
    print(f"preset_f = {preset['f']:.4f}")
    print(f"fine_step_ps = {preset['step'] * 1e12:.4f}")
    print(f"tap_ps = {preset['tap'] * 1e12:.3f}")
    print(f"settle_cycles = {settle_cycles:.2f}")
    print(f"settle_overshoot_pct = {overshoot * 100:.2f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    # power_mw must count every block, and the logic has no synthesized netlist yet, so only the analog
    # part is printed, under its own name.
    print(f"analog_power_mw = {power:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"count_errors = {count_errors}")
    print(f"code_runs = {preset['code_runs']}")
    print(f"code_bracketed = {int(preset['bracketed'])}")
    print(f"settling_cpu_s = {cpu_settle:.0f}")
    print(f"settling_points = {points_settle}")
    print(f"transistor_cpu_s = {cpu_lock:.0f}")
    print(f"transistor_points = {points_lock}")
    for kind in ("ring", "code"):
        print(f"{kind}_cpu_s = {costs.seconds.get(kind, 0.0):.0f}")
    print(f"cpu_s = {costs.total():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
