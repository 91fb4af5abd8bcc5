"""Closed-loop bench: presets from the corner's own block runs, then the settling run and the transistor run."""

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

# transistor run: start in lock, then 8 cycles of lock
TRANSISTOR_CYCLES = 9
LOCK_WINDOW = range(1, 9)

# settling run: 1 ns late from reference edge STEP_EDGE on
SETTLING_CYCLES = 18
STEP_EDGE = 3
STEP = 1e-9
SETTLING_STEP = 50e-12

# A looser relative tolerance took a quarter of the Newton iterations out with the same edges. The ring
# runs that pick the presets use it too, so that the preset period is the one the loop run sees.
TOLERANCE = "reltol=3e-3"

CLOCKGEN_PORTS = ["fref", "dith", "run", *bus("sel", 4)[::-1], *bus("en", 16)[::-1], *bus("dcv", 128)[::-1],
                  *bus("itp", 128)[::-1], *bus("n", 4)[::-1], *bus("q", 128)[::-1], *bus("cnt", 7)[::-1],
                  "div_out", "ckr", "fref_b", "ckv", "clk_out", "vdd_pll", "0"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def tap_delay(setting):
    """TDC tap delay at this corner, from the tdc deck's span figure."""
    lines = (ROOT / "benches" / "tdc.sp").read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if "$ROOT/spice/" not in line)
    text, _ = run(setting.preamble("tdc span for the loop") + body, setting.folder, "loop_tdc", minutes=10)
    values = [line.split("=")[1].split()[0] for line in text.split("\n") if line.strip().lower().startswith("span_ns")]
    if not values:
        raise SimulationError("the tdc deck printed no span_ns")
    return float(values[-1]) * 1e-9 / (TAPS - 1)


def presets(setting):
    """Coarse and fine codes for N = 12 and the fine gain there, from closed-ring periods only.

    The coarse code is the one a band search at F = 21 lands on. The fine code and the fine step come from
    two ring periods at that coarse code, and a third run at the chosen code trims the fine code.
    """
    target = REFERENCE_PERIOD / N
    low, high = BAND_SEARCH_CODE, FINE_CODES - 1 - BAND_SEARCH_CODE
    ends = [dco.ring_period(setting, k, low, options=TOLERANCE) for k in (0, 15)]
    if not ends[0] <= target < ends[1]:
        raise SimulationError(f"{target * 1e9:.4f} ns lies outside the coarse range at F = {low}: "
                              f"{ends[0] * 1e9:.4f} to {ends[1] * 1e9:.4f} ns")
    k = int(np.clip((target - ends[0]) // ((ends[1] - ends[0]) / 15), 0, 14))
    periods = {}

    def period(code_k, code_f):
        if (code_k, code_f) not in periods:
            periods[code_k, code_f] = dco.ring_period(setting, code_k, code_f, options=TOLERANCE)
        return periods[code_k, code_f]

    while k > 0 and period(k, low) > target:
        k -= 1
    while k < 15 and period(k + 1, low) <= target:
        k += 1
    # The fine characteristic is curved, so two secant steps on ring periods find the preset code and the
    # local fine step there. A frequency error at start takes the integral path some 60 cycles to remove.
    last, code = low, int(np.clip(round(low + (target - period(k, low)) / ((period(k, high) - period(k, low))
                                                                          / (high - low))), 0, FINE_CODES - 1))
    for _ in range(2):
        if code == last:
            break
        slope = (period(k, code) - period(k, last)) / (code - last)
        if slope <= 0:
            raise SimulationError(f"the ring period falls with the fine code at K = {k} between F = {last} and {code}")
        last, code = code, int(np.clip(round(code + (target - period(k, code)) / slope), 0, FINE_CODES - 1))
    slope = (period(k, code) - period(k, last)) / (code - last) if code != last else slope
    if slope <= 0:
        raise SimulationError(f"the ring period falls with the fine code at K = {k} near F = {code}")

    # The behavioural table passes through the ring period at the preset with the local fine step.
    table = period(k, code) + slope * (np.arange(FINE_CODES) - code)
    return {"k": k, "f": code, "kdco": N * slope / target, "periods": table, "step_ps": slope * 1e12,
            "rings": len(periods) + 2}


def configuration(preset, tap):
    tv = REFERENCE_PERIOD / N / tap
    return {"run_en": 1, "ndiv": N, "preset_k": preset["k"], "preset_f": preset["f"], "kp": round(KP * 2 ** 12),
            "ki": round(KI * 2 ** 16), "norm": min(round(2 ** 6 / preset["kdco"]), 2 ** 16 - 1),
            "tv_inv": round(2 ** 16 / tv), "dither_en": 1}


def supplies_and_reset(vdd):
    # The supply node is not named vdd: ngspice 45 can swap a node named like a parameter for its value
    # far along a long instance line.
    return ["Vdd vdd_pll 0 {vdd}", *loopdeck.reset_source(vdd)]


def simulate(setting, name, lines, stop, probes, max_step):
    """Run a loop deck, write the probes with wrdata, and return the waveforms with CPU time and points."""
    data = setting.folder / f"{name}.dat"
    # Source stepping alone finds the operating point in a fifth of the time that gmin stepping wastes first.
    control = [f".option {TOLERANCE} gminsteps=0", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"tran {max_step} {stop:.6e} 0 {max_step}", f"wrdata {data.name} {' '.join(probes)}",
               "print length(time)", "rusage totiter", ".endc", ".end"]
    started = time.time()
    text, cpu = run("\n".join(lines + control), setting.folder, name, minutes=50)
    points = [line.split("=")[1] for line in text.split("\n") if line.startswith("length(time)")]
    if not points:
        raise SimulationError(f"{name}: ngspice printed no point count")
    log(f"{name}: {cpu:.0f} s CPU, {time.time() - started:.0f} s wall, {float(points[0]):.0f} accepted points")
    return waves.read_wrdata(data), cpu, int(float(points[0]))


def transistor_run(setting, config):
    """Every block on transistors, started in lock from preset codes."""
    vdd = setting.vdd
    edges = loopdeck.reference_edges(TRANSISTOR_CYCLES + 1)
    lines = [setting.preamble("clockgen closed loop on transistors").rstrip(),
             f".include {ROOT}/spice/dco.sp", f".include {ROOT}/spice/clockgen.sp", *supplies_and_reset(vdd),
             *loopdeck.reference_source(edges, vdd),
             f"Xpll {' '.join(CLOCKGEN_PORTS)} clockgen", "Cload clk_out 0 200f",
             *loopdeck.control_logic(setting.folder, vdd, config)]
    probes = ["v(fref)", "v(ckv)", "v(ckr)", "v(clk_out)", *(f"v(cnt{i})" for i in range(7)), "i(Vdd)"]
    # The last window edge plus one reference period must lie inside the run, crossing delay included.
    stop = edges[-1] + 1.5e-9
    return simulate(setting, "loop_transistor", lines, stop, probes, dco.MAX_STEP)


def settling_run(setting, config, periods):
    """Behavioural DCO and divider fitted at this corner, the other blocks on transistors; a 1 ns reference step."""
    vdd = setting.vdd
    edges = loopdeck.reference_edges(SETTLING_CYCLES + 1, late_from=STEP_EDGE, late=STEP)
    lines = [setting.preamble("clockgen settling run, behavioural DCO and divider").rstrip(),
             *supplies_and_reset(vdd), *loopdeck.reference_source(edges, vdd),
             f"Xtdc fref dith ckr {' '.join(f'q{i}' for i in range(128))} fref_b vdd_pll 0 tdc",
             "Xretime fref_b ckv ckr vdd_pll 0 retime", "Xoutbuf ckv clk_out vdd_pll 0 outbuf", "Cload clk_out 0 200f",
             *behavioural.instance(setting.folder, periods, config, vdd)]
    probes = ["v(fref)", "v(ckv)", "v(clk_out)"]
    return simulate(setting, "loop_settling", lines, edges[-1] + 1e-9, probes, SETTLING_STEP), edges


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
    unit = REFERENCE_PERIOD / N
    # The reference steps late, so the clock first leads by STEP and then follows: its delay is the response.
    response = STEP - (phase[STEP_EDGE:] - phase[STEP_EDGE - 1]) * unit
    cycles, overshoot = measure.step_response(response, STEP)
    return cycles, overshoot


def main():
    setting = Setting()
    started = time.process_time()
    try:
        tap = tap_delay(setting)
        preset = presets(setting)
        config = configuration(preset, tap)
        log(f"presets: K = {preset['k']}, F = {preset['f']}, fine step {preset['step_ps']:.3f} ps, "
            f"KDCO {preset['kdco']:.3e} UI/cycle/code, tap {tap * 1e12:.2f} ps, config {config}")

        # The two runs share nothing, so they run side by side to halve the bench's wall time.
        with ThreadPoolExecutor(2) as pool:
            settling = pool.submit(settling_run, setting, config, preset["periods"])
            locked = pool.submit(transistor_run, setting, config)
            (data, cpu_settle, points_settle), edges = settling.result()
            try:
                settle_cycles, overshoot = settle_figure(data, setting, edges)
            except ValueError as error:
                log(f"settling run: no settling time, {error}")
                settle_cycles = overshoot = float("nan")
            data, cpu_lock, points_lock = locked.result()
        lock_error, power, spur, count_errors = lock_figures(data, setting, LOCK_WINDOW)
    except (SimulationError, ValueError, KeyError) as error:
        log(f"loop bench failed: {error}")
        return 1

    print(f"preset_k = {preset['k']}")
    print(f"preset_f = {preset['f']}")
    print(f"settle_cycles = {settle_cycles:.2f}")
    print(f"settle_overshoot_pct = {overshoot * 100:.2f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    # power_mw must count every block, and the logic has no synthesized netlist yet, so only the analog
    # part is printed, under its own name.
    print(f"analog_power_mw = {power:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"count_errors = {count_errors}")
    print(f"settling_cpu_s = {cpu_settle:.0f}")
    print(f"settling_points = {points_settle}")
    print(f"transistor_cpu_s = {cpu_lock:.0f}")
    print(f"transistor_points = {points_lock}")
    print(f"cpu_s = {time.process_time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
