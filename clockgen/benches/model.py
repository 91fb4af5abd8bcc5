"""Model bench: the DCO codes and TDC step the model uses, measured at this corner, then the model's figures."""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import fine as fine_stage, model, spice
from . import dco
from .common import Setting, background

RATIOS = range(8, 13)
JITTER_RATIO = 12
# The dco bench's pulse, 0.3 of the shortest period, was swallowed at slow on K = 0 from F = 151, where the
# slowed edges of the interpolator leave a short pulse no room. These runs jump between codes, so they take
# half as much again.
PULSE_SCALE = 1.5
# The fine runs' steps are the model's gain. At the dco bench's 20 ps step limit single open-ring steps scatter
# by up to 2.5 ps, and at 10 ps they agree with 5 ps within about 0.05 ps (note "DCO open-ring steps depend on
# the launch schedule").
FINE_STEP_LIMIT = 10e-12
# One simulation at a time: in CI the bench runs beside the loop bench's corners, which set the wall time.
PARALLEL = 1

# The model reads only a few tens of the 256 fine codes at a corner: the band-search code, the normalization's
# codes 32 apart, the codes the loop visits while it locks and tracks, and the loop gain's codes either side of
# the acquired one. The fine-stage deck measures those alone (visited_sweep), starting from every 32nd code,
# and a deck whose every code follows the code below it costs about 1.5 ns of simulated time a slot.
FIRST_CODES = (*range(0, model.FINE_CODES, 32), model.SEARCH_CODE, model.FINE_CODES - 1)
SWEEP_ROUNDS = 6

TDC_STEP = 10e-12
TDC_SPAN_TAPS = 63
REFERENCE_EDGE = 125e-12


def log(message):
    print(message, file=sys.stderr, flush=True)


class Runs:
    """CPU seconds and accepted points of every ngspice run of the bench."""

    def __init__(self, folder):
        self.folder, self.rows = folder, []

    def add(self, name, seconds, logs=None):
        """One row of CPU seconds, with the accepted points of the named logs (the run's own by default)."""
        total = 0
        for each in logs or [name]:
            text = (self.folder / f"{each}.log").read_text(errors="replace")
            points = re.search(r"^No\. of Data Rows\s*:\s*(\d+)", text, re.M)
            if not points:
                raise spice.SimulationError(f"{each}: ngspice printed no count of accepted points")
            total += int(points[1])
        self.rows.append((name, seconds, total))

    def total(self):
        return sum(seconds for _, seconds, _ in self.rows)


# TDC

def tdc_ports(netlist):
    """Port names of the tdc subcircuit in the corner's netlist."""
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+tdc\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise spice.SimulationError(f"{netlist}: no .subckt tdc")
    ports = match[1].replace("\n+", " ").split()
    return [port for port in ports if "=" not in port]


def tdc_step(setting, runs):
    """TDC tap delay and dither step in seconds from the tdc cell alone, and its number of taps."""
    ports = tdc_ports(setting.netlist)
    taps = sum(1 for port in ports if re.fullmatch(r"q\d+", port))
    last = min(TDC_SPAN_TAPS, taps - 1)
    last -= 1 - last % 2
    nodes = {"vdd": "vdd_tdc", "vss": "0"}
    vdd = setting.vdd
    deck = [setting.preamble("TDC tap and dither step for the loop model").rstrip(),
            "",
            ".subckt bench_inv a y vdd vss wn=0.3 wp=0.6",
            "XMP y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} "
            "pd={2*(wp+0.34)*1u}",
            "XMN y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} "
            "pd={2*(wn+0.34)*1u}",
            ".ends bench_inv",
            "",
            # The supply node is not named vdd, because ngspice swaps such a node for the parameter on a long line.
            "Vdd vdd_tdc 0 {vdd}",
            "Vbench vdd_bench 0 {vdd}",
            "",
            "* reference through 50 ohm, dither asserted between its two rising edges",
            f"Vfref fref_source 0 pwl(0 0 0.2n 0 {0.2e-9 + REFERENCE_EDGE:.4g} {vdd:g} 3.5n {vdd:g} "
            f"{3.5e-9 + REFERENCE_EDGE:.4g} 0 4.3n 0 {4.3e-9 + REFERENCE_EDGE:.4g} {vdd:g})",
            "Rfref fref_source fref 50",
            f"Vdith dith_source 0 pwl(0 0 3.9n 0 3.95n {vdd:g})",
            "Rdith dith_source dith_in 1k",
            "Xdith1 dith_in dith_n vdd_bench 0 bench_inv",
            "Xdith2 dith_n dith vdd_bench 0 bench_inv",
            "",
            "* CKR held low by its buffer, so the latches follow their taps and load them as in the loop",
            "Vckr ckr_source 0 {vdd}",
            "Rckr ckr_source ckr_in 1k",
            "Xckr1 ckr_in ckr1 vdd_bench 0 bench_inv wn=0.8 wp=1.6",
            "Xckr2 ckr1 ckr2 vdd_bench 0 bench_inv wn=2 wp=4",
            "Xckr3 ckr2 ckr vdd_bench 0 bench_inv wn=5 wp=10",
            "",
            f"Xdut {' '.join(nodes.get(port, port) for port in ports)} tdc",
            "Cfref_b fref_b 0 8f",
            *[f"Cq{i} q{i} 0 3f" for i in range(taps)],
            "",
            f".tran {TDC_STEP:g} 5n 0 {TDC_STEP:g}",
            f".meas tran t_span trig v(xdut.t0) val={vdd / 2:g} fall=1 targ v(xdut.t{last}) val={vdd / 2:g} rise=1",
            f".meas tran t_plain trig v(fref) val={vdd / 2:g} rise=1 targ v(fref_b) val={vdd / 2:g} rise=1",
            f".meas tran t_dither trig v(fref) val={vdd / 2:g} rise=2 targ v(fref_b) val={vdd / 2:g} rise=2",
            ".end"]
    text, seconds = spice.run("\n".join(deck) + "\n", setting.folder, "model_tdc")
    runs.add("model_tdc", seconds)
    values = spice.measures(text)
    for key in ("t_span", "t_plain", "t_dither"):
        if key not in values:
            raise spice.SimulationError(f"model_tdc: measure {key} is missing from the log")
    tap = values["t_span"] / last
    dither = values["t_dither"] - values["t_plain"]
    if not 0 < dither < 3 * tap:
        raise spice.SimulationError(f"model_tdc: dither step {dither * 1e12:.2f} ps against a {tap * 1e12:.2f} ps tap")
    return tap, dither, taps


# DCO

class FineRuns:
    """Pipelined open-ring periods at chosen fine codes of one coarse code, after one pilot at that code.

    The pilot times F = 0 and 255 one at a time, and the pipeline places each slot by interpolating them.
    A single row for the whole fine range is not enough, because an edge that leaves the ring later than
    planned meets the next code change and is lost (slow corner, K = 1, F = 196).
    """

    def __init__(self, setting, runs):
        self.setting, self.runs, self.pilots = setting, runs, {}

    def pilot(self, coarse):
        if coarse not in self.pilots:
            ends = [(coarse, 0), (coarse, model.FINE_CODES - 1)]
            name = f"model_k{coarse}_pilot"
            rows, seconds = dco._pilot(self.setting, name, ends, [dco._default_bound(coarse)] * 2)
            self.runs.add(name, seconds)
            self.pilots[coarse] = dict(zip(ends, rows)), rows[0]["rise"] + rows[0]["fall"]
        return self.pilots[coarse]

    def measure(self, coarse, codes, name):
        """{fine code: period in seconds} at coarse code, from one run."""
        codes = sorted(codes)
        table, shortest = self.pilot(coarse)

        # The first edge after a jump of several codes reads some picoseconds off, so a code after a jump is
        # led by a copy of itself that is dropped.
        slots, keep = [(coarse, codes[0])] * dco.LEADS, [False] * dco.LEADS
        for index, f in enumerate(codes):
            if index and f - codes[index - 1] > 1:
                slots.append((coarse, f))
                keep.append(False)
            slots.append((coarse, f))
            keep.append(True)
        estimates = [dco._interpolate(table, coarse, f) for _, f in slots]
        reach = [None] + [estimate["va_f"] for estimate in estimates[1:]]
        plan, stop = dco._pipeline(slots, estimates, PULSE_SCALE * dco._pulse(shortest), reach)
        rows, seconds = dco._open_ring(self.setting, name, plan, stop, max_step=FINE_STEP_LIMIT)
        self.runs.add(name, seconds)
        log(f"{name}: K {coarse}, F {' '.join(map(str, codes))}")
        return dict(zip(codes, dco._periods([row for row, flag in zip(rows, keep) if flag])))


def search_sweep(setting, runs):
    """Periods of every coarse code at the band-search code, from one pipelined run after a pilot."""
    name = f"model_coarse_f{model.SEARCH_CODE}"
    ends = [(0, model.SEARCH_CODE), (model.COARSE_CODES - 1, model.SEARCH_CODE)]
    rows, seconds = dco._pilot(setting, f"{name}_pilot", ends, [dco._default_bound(k) for k, _ in ends])
    runs.add(f"{name}_pilot", seconds)
    shortest = rows[0]["rise"] + rows[0]["fall"]
    result, seconds = dco._coarse_runs(setting, name, [model.SEARCH_CODE], dict(zip(ends, rows)), shortest)
    runs.add(name, seconds)
    return dco._periods(result[model.SEARCH_CODE])


def stage_table(search, delays, kind=model.DcoTable):
    """The model's DCO table: each coarse code's band-search period, moved by the fine stage's delay steps.

    Only the fine stage and its drivers' load change with F, and they do so alike at every K, so the steps of
    the fine stage's own sweep stand for every coarse code. delays holds all 256 fine codes in order, or is a
    {fine code: delay} of some codes, the band-search code among them; the table is straight between them.
    """
    search = np.asarray(search, dtype=float)
    if isinstance(delays, dict):
        codes = sorted(delays)
        if any(not isinstance(code, (int, np.integer)) or not 0 <= code < model.FINE_CODES for code in codes):
            raise ValueError(f"a fine code of the sweep lies outside 0 to {model.FINE_CODES - 1}")
        if model.SEARCH_CODE not in delays:
            raise ValueError(f"the sweep holds no delay at the band-search code F = {model.SEARCH_CODE}")
        values = np.array([delays[code] for code in codes], dtype=float)
    else:
        values = np.asarray(delays, dtype=float)
        codes = list(range(values.size))
        if values.shape != (model.FINE_CODES,):
            raise ValueError(f"{values.size} fine delays, {model.FINE_CODES} expected")
    if search.shape != (model.COARSE_CODES,):
        raise ValueError(f"{search.size} band-search periods, {model.COARSE_CODES} expected")
    if not (np.all(np.isfinite(search)) and np.all(np.isfinite(values))):
        raise ValueError("a band-search period or a fine delay is not finite")
    shift = values - values[codes.index(model.SEARCH_CODE)]
    return kind({k: dict(zip(codes, search[k] + shift)) for k in range(model.COARSE_CODES)}, allow_reversed=True)


class ReadTable(model.DcoTable):
    """A DCO table that notes every fine code the model reads from it."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.read = set()

    def period(self, coarse, fine):
        self.read.add(int(fine))
        return super().period(coarse, fine)


def sweep_slots(codes):
    """Slots of a fine-stage deck that measures the given fine codes, and the slot of each code.

    In the full sweep every code follows the code below it, one line moving. Here every run of consecutive
    codes is led by the code below its first, so each measured code still follows a one-line step after the
    jump. Code 0 follows the deck's own lead slots, which hold the first code, as in the full sweep."""
    codes = sorted({int(code) for code in codes})
    if not codes or codes[0] < 0 or codes[-1] >= model.FINE_CODES:
        raise ValueError(f"fine codes to measure must lie in 0 to {model.FINE_CODES - 1}: {codes}")
    slots, where = [], {}
    for code in codes:
        if code > 0 and (not slots or slots[-1] != code - 1):
            slots.append(code - 1)
        where[code] = len(slots)
        slots.append(code)
    return slots, where


def visited_sweep(search, tap, dither, sweep):
    """The fine delays at the codes the model reads, and the model's outcome on them.

    sweep(slots, round) measures a deck's slots and returns their delays. The first deck holds FIRST_CODES.
    The model then runs at every N on the table of the codes measured so far, straight between them, and the
    codes it read there and that are not measured yet make the next deck. Once a round reads only measured
    codes, the model has run exactly as on the full sweep. Returns (delays, table, outcome, rounds)."""
    delays, wanted = {}, set(FIRST_CODES)
    for round_ in range(SWEEP_ROUNDS):
        slots, where = sweep_slots(wanted)
        measured = sweep(slots, round_)
        if len(measured) != len(slots):
            raise ValueError(f"the sweep gave {len(measured)} delays for {len(slots)} slots")
        delays.update({code: float(measured[index]) for code, index in where.items()})
        table = stage_table(search, delays, ReadTable)
        outcome = {ratio: run_model(table, tap, dither, ratio, ratio == JITTER_RATIO) for ratio in RATIOS}
        wanted = table.read - set(delays)
        if not wanted:
            return delays, table, outcome, round_ + 1
    raise spice.SimulationError(f"the model still read {len(wanted)} unmeasured fine codes after {SWEEP_ROUNDS} "
                                f"rounds: {sorted(wanted)}")


def run_model(table, tap, dither, ratio, jitter):
    """Cold start at one N, the z-domain figures at the measured gain, and the quantization jitter if asked."""
    result, loop = model.cold_start(table, tap, ratio, dither_step=dither)
    if not result.locked:
        return result, None, None, None
    gain = model.loop_gain(table, loop.plant, result)
    figures = model.bandwidth(gain)
    seconds = model.quantization_jitter(loop) if jitter else None
    return result, gain, figures, seconds


def main():
    setting = Setting()
    setting.folder.mkdir(parents=True, exist_ok=True)
    runs = Runs(setting.folder)
    started = time.process_time()

    with ThreadPoolExecutor(PARALLEL) as pool:
        tdc = pool.submit(tdc_step, setting, runs)
        search = search_sweep(setting, runs)
        tap, dither, taps = tdc.result()
    log(f"TDC: {taps} taps of {tap * 1e12:.2f} ps, dither step {dither * 1e12:.2f} ps")
    if taps != model.TAPS:
        raise spice.SimulationError(f"the tdc cell has {taps} taps and the logic {model.TAPS}")

    # Coarse codes from the band-search sweep, fine steps from the fine stage's own deck at the codes the
    # model reads
    def sweep(slots, round_):
        name = f"model_fine_{round_}"
        periods, seconds = dco.fine_stage_sweep(setting, fine_stage.GAIN_STEP, fine_stage.GAIN_OPTIONS, slots, name)
        runs.add(name, seconds)
        log(f"{name}: {len(slots)} slots, F {' '.join(map(str, slots))}")
        return periods

    delays, table, outcome, rounds = visited_sweep(search, tap, dither, sweep)

    # A reversed step is the dco bench's row to judge, so the model runs through it and counts it here, between
    # neighbouring measured codes.
    reversed_steps = [f for f in sorted(delays) if f + 1 in delays and delays[f + 1] <= delays[f]]
    for f in reversed_steps:
        log(f"reversed fine step after F {f}")
    with open(setting.folder / "model_table.txt", "w") as record:
        record.write(f"# {setting.corner}, tap {tap * 1e12:.3f} ps, dither {dither * 1e12:.3f} ps, periods in ps\n")
        for k, row in sorted(table.measured.items()):
            record.write(f"K{k} " + " ".join(f"{f}:{p * 1e12:.3f}" for f, p in sorted(row.items())) + "\n")

    failed = []
    for ratio, (result, gain, figures, seconds) in outcome.items():
        if not result.locked:
            failed.append(f"N {ratio}: {result.cal_fail}")
            continue
        log(f"N {ratio}: K {result.coarse}, F {result.fine:.2f}, KDCO {result.kdco:.5f} UI per cycle per code, "
            f"TV {result.tv:.2f} taps, gain ratio {gain:.3f}")
        print(f"cold_lock_us = {result.lock_us:.3f}")
        print(f"bandwidth_mhz = {figures[0] * 1e-6:.4f}")
        print(f"peaking_db = {figures[1]:.4f}")
        print(f"coarse_n{ratio} = {result.coarse}")
        print(f"fine_n{ratio} = {result.fine:.3f}")
        print(f"gain_ratio_n{ratio} = {gain:.4f}")
        if seconds is not None:
            print(f"jitter_quantization_ps = {seconds * 1e12:.3f}")
    print(f"reversed_steps = {len(reversed_steps)}")
    print(f"fine_codes_measured = {len(delays)}")
    print(f"fine_rounds = {rounds}")
    print(f"tap_ps = {tap * 1e12:.3f}")
    print(f"dither_ps = {dither * 1e12:.3f}")
    for name, seconds, points in runs.rows:
        print(f"{name}_cpu_s = {seconds:.1f}")
        print(f"{name}_points = {points}")
    print(f"model_cpu_s = {time.process_time() - started:.1f}")
    print(f"cpu_s = {runs.total():.1f}")
    if failed:
        raise model.CalibrationFailed("; ".join(failed))
    return 0


if __name__ == "__main__":
    background()
    try:
        sys.exit(main())
    except (spice.SimulationError, model.TableError, model.CalibrationFailed, ValueError, OSError) as failure:
        print(f"model bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
