"""DCO bench: range and overlap from the ring, and monotonicity from the coarse runs and the fine stage's sweep."""

import re
import sys

import numpy as np

from .. import fine as fine_stage
from .. import measure, spice
from .common import Setting, background

FINE_CODES = 256
COARSE_CODES = 16
COARSE_FINE_CODES = (0, 128, 255)
TARGET_PERIOD = 2e-9
CALIBRATION_FINE = 21

MAX_STEP = 20e-12
EDGE = 50e-12
LAUNCH_EDGE = 100e-12
SOURCE_OHMS = 2000
LAUNCH_OHMS = 1000
CKV_LOAD = "25f"
SUPPLY = "vdd_dco"

# Closed-ring bound on the period, generous enough for the slow corner.
RING_BASE = 2.4e-9
RING_PER_K = 0.37e-9

# Open-ring slot timing. Edges follow each other through the line, so a code is only set between the last
# edge of the previous code leaving fine_out and the next edge reaching the first node that the code acts on.
PULSE_FRACTION = 0.3
GUARD = 30e-12
SETTLE = 100e-12
SELECT_LAG = 150e-12
SELECT_SETTLE = 500e-12
BOUNDARY = 1e-9
LEADS = 2


def _simulate(deck, setting, name):
    """Run one deck and log its CPU seconds and accepted time points. Returns (log, CPU seconds)."""
    log, seconds = spice.run(deck, setting.folder, name)
    rows = re.search(r"^No\. of Data Rows\s*:\s*(\d+)", log, re.M)
    if not rows:
        raise spice.SimulationError(f"{name}: ngspice printed no count of accepted points")
    stop = re.search(r"^\.tran\s+\S+\s+(\S+)", deck, re.M)[1]
    print(f"{name}: {seconds:.1f} s CPU, {rows[1]} accepted points, {float(stop) * 1e9:.1f} ns",
          file=sys.stderr, flush=True)
    return log, seconds


def _levels(k, f):
    """Level of every control line at coarse code k and fine code f."""
    levels = {"run": 1}
    for i in range(4):
        levels[f"sel{i}"] = (k >> i) & 1
    for i in range(16):
        levels[f"en{i}"] = int(i <= k)
    for i in range(128):
        levels[f"dcv{i}"] = int(i < min(f, 128))
        levels[f"itp{i}"] = int(i < max(f - 128, 0))
    return levels


def _ports():
    sel = " ".join(f"sel{i}" for i in range(4))
    en = " ".join(f"en{i}" for i in range(16))
    dcv = " ".join(f"dcv{i}" for i in range(128))
    itp = " ".join(f"itp{i}" for i in range(128))
    return sel, en, dcv, itp


def _controls(vdd, changes):
    """Control lines driven like logic outputs: a PWL source with 50 ps edges behind a resistor.

    changes is a list of (time, k, f), the first at time zero. The select lines follow the enables by
    SELECT_LAG, so that a newly enabled tap has settled before a mux switches to it.
    """
    lines = ["* control lines"]
    history = [(time, _levels(k, f)) for time, k, f in changes]
    for name, first in history[0][1].items():
        lag = SELECT_LAG if name.startswith("sel") else 0.0
        points = [(0.0, first)]
        for time, levels in history[1:]:
            if levels[name] != points[-1][1]:
                points += [(time + lag, points[-1][1]), (time + lag + EDGE, levels[name])]
        if len(points) == 1:
            lines.append(f"V{name} s_{name} 0 {first * vdd:g}")
        else:
            lines.append(f"V{name} s_{name} 0 pwl(" + " ".join(f"{t:.6g} {v * vdd:g}" for t, v in points) + ")")
        lines.append(f"R{name} s_{name} {name} {SOURCE_OHMS}")
    return "\n".join(lines)


class Slot:
    """One code in an open-ring run: its control change, its two launches and where to look for its edges."""

    def __init__(self, k, f, change, rise, fall, expect=None, window=None):
        # expect holds the expected delay of every measure by name, None in a run one code at a time
        self.k, self.f = k, f
        self.change, self.rise, self.fall = change, rise, fall
        self.expect, self.window = expect, window


def _open_ring(setting, name, slots, stop, taps=(), max_step=MAX_STEP):
    """Rise and fall delays of every slot from fin to fout, and from fin to va and to the A tap if asked.

    A rising fin gives a falling p0, a rising va and a falling fout.
    """
    vdd = setting.vdd
    half = vdd / 2
    sel, en, dcv, itp = _ports()

    # Each slot launches a falling fin edge and then a rising one, so the line rests low between slots.
    points = [(0.0, 0.0)]
    for slot in slots:
        points += [(slot.fall - LAUNCH_EDGE, 0.0), (slot.fall, vdd), (slot.rise - LAUNCH_EDGE, vdd), (slot.rise, 0.0)]
    launch = " ".join(f"{t:.6g} {v:g}" for t, v in points)

    saved = ["v(fin)", "v(fout)", "v(va)", *[f"v(xcore.p{k})" for k in sorted({slot.k for slot in slots})]]
    deck = [setting.preamble(f"DCO open ring, {name}").rstrip("\n"),
            ".option method=trap",
            f"V{SUPPLY} {SUPPLY} 0 {{vdd}}",
            "",
            _controls(vdd, [(0.0, slots[0].k, slots[0].f)] + [(s.change, s.k, s.f) for s in slots[1:]]),
            "",
            "* launch edges into the ring NAND",
            f"Vlaunch s_launch 0 pwl({launch})",
            f"Rlaunch s_launch launch {LAUNCH_OHMS}",
            f"XMNL fin launch 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u",
            f"XMPL fin launch {SUPPLY} {SUPPLY} sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u",
            "",
            "* DCO opened between fine_out and the ring NAND",
            f"Xcore run {sel} {en} fin va vb ckv {SUPPLY} 0 dco_core",
            f"Xfine va vb {dcv} {itp} fout {SUPPLY} 0 dco_fine",
            f"Cckv ckv 0 {CKV_LOAD}",
            "",
            "* fout loaded like the ring NAND and its wire",
            "XMNO1 fo_y fout fo_m 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
            f"XMNO2 fo_m {SUPPLY} 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
            f"XMPO1 fo_y fout {SUPPLY} {SUPPLY} sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
            f"XMPO2 fo_y {SUPPLY} {SUPPLY} {SUPPLY} sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
            "Cfo_y fo_y 0 8f",
            "Cw_fout fout 0 3f",
            "",
            f".tran {max_step:g} {stop:.6g} 0 {max_step:g}",
            ".save " + " ".join(saved),
            ""]

    for index, slot in enumerate(slots):
        starts = (slot.rise - LAUNCH_EDGE, slot.fall - LAUNCH_EDGE)
        for edge, trig, targ, start in (("r", "rise", "fall", starts[0]), ("f", "fall", "rise", starts[1])):
            # In a pipelined run the previous edges are still on their way, so each target has a window.
            def target(key):
                return start if slot.expect is None else start + slot.expect[key] - slot.window

            deck.append(f".meas tran d{edge}{index} trig v(fin) val={half:g} {trig}=1 td={start:.6g} "
                        f"targ v(fout) val={half:g} {targ}=1 td={target('rise' if edge == 'r' else 'fall'):.6g}")
            if slot.k in taps:
                deck.append(f".meas tran a{edge}{index} trig v(fin) val={half:g} {trig}=1 td={start:.6g} "
                            f"targ v(va) val={half:g} {trig}=1 td={target('va_' + edge):.6g}")
            if slot.k in taps and slot.expect is None:
                deck.append(f".meas tran t{edge}{index} trig v(fin) val={half:g} {trig}=1 td={start:.6g} "
                            f"targ v(xcore.p{slot.k}) val={half:g} {targ}=1 td={start:.6g}")
    deck.append(".end")

    log, seconds = _simulate("\n".join(deck) + "\n", setting, name)
    values = spice.measures(log)

    def value(key, index, slot):
        if key not in values:
            raise spice.SimulationError(f"{name}: measure {key} is missing from the log")
        delay = values[key]
        if not delay > 0:
            raise spice.SimulationError(f"{name}: slot {index} (K = {slot.k}, F = {slot.f}) measured {key} = {delay:.4g} s")
        return delay

    result = []
    for index, slot in enumerate(slots):
        row = {"rise": value(f"dr{index}", index, slot), "fall": value(f"df{index}", index, slot)}
        if slot.k in taps:
            for edge in ("r", "f"):
                row[f"va_{edge}"] = value(f"a{edge}{index}", index, slot)
                if slot.expect is None:
                    row[f"tap_{edge}"] = value(f"t{edge}{index}", index, slot)
        if slot.expect is not None:
            for key, delay in row.items():
                if abs(delay - slot.expect[key]) >= slot.window:
                    raise spice.SimulationError(f"{name}: slot {index} (K = {slot.k}, F = {slot.f}) measured {key} = "
                                                f"{delay:.4g} s, {slot.window:.3g} s or more from the expected "
                                                f"{slot.expect[key]:.4g} s")
        result.append(row)
    return result, seconds


def _pilot(setting, name, codes, bounds):
    """Edge delays at a few codes, one code at a time, each edge given its bound to leave the ring.

    The first pulse after the static start runs slow, so a copy of the first code leads and is dropped.
    """
    slots, time = [], 0.1e-9
    for (k, f), bound in zip(codes[:1] + codes, bounds[:1] + bounds):
        settle = 0.5 * bound if slots and k != slots[-1].k else 0.3e-9
        fall = time + settle
        rise = fall + 0.6 * bound
        slots.append(Slot(k, f, time, rise, fall))
        time = rise + bound
    rows, cpu = _open_ring(setting, name, slots, time, taps={k for k, _ in codes})
    for (k, f), bound, row in zip(codes, bounds, rows[1:]):
        if max(row["rise"], row["fall"]) >= bound:
            raise spice.SimulationError(f"{name}: K = {k}, F = {f} measured {row['rise']:.4g} and "
                                        f"{row['fall']:.4g} s against a bound of {bound:.4g} s")
    return rows[1:], cpu


def _default_bound(k):
    return 0.75 * (RING_BASE + RING_PER_K * k)


def _interpolate(table, k, f):
    """Estimated row at (k, f) from rows at two coarse codes and two or three fine codes, linear in each."""
    ks = sorted({key[0] for key in table})
    fs = sorted({key[1] for key in table})
    if len(ks) == 1:
        k0 = k1 = ks[0]
    else:
        k0, k1 = ks[0], ks[-1]
    upper = next((code for code in fs if code >= f), fs[-1])
    lower = max((code for code in fs if code <= f), default=fs[0])

    def at(kk):
        low, high = table[kk, lower], table[kk, upper]
        share = 0.0 if upper == lower else (f - lower) / (upper - lower)
        return {key: low[key] + share * (high[key] - low[key]) for key in low}

    first, last = at(k0), at(k1)
    share = 0.0 if k1 == k0 else (k - k0) / (k1 - k0)
    return {key: first[key] + share * (last[key] - first[key]) for key in first}


def _pipeline(codes, estimates, pulse, reach, lag=0.0, settle=SETTLE):
    """Slots that follow each other through the line at the shortest pulse the path carries.

    estimates[i] holds the expected delays of code i, and reach[i] the time after its falling fin edge at
    which that edge meets the first node the code acts on. A code is set once the rising edge of the code
    before has left fout, while every tap is low, so a mux never switches between taps at different levels.
    A code whose reach is None follows a change that disturbs the whole ring (a new fine code in a coarse
    sweep, or K back to 0); it waits BOUNDARY and leads with a copy that the caller drops.
    """
    high = pulse + max(max(e["fall"] - e["rise"] for e in estimates), 0.0)
    low = pulse + max(max(e["rise"] - e["fall"] for e in estimates), 0.0)
    window = 0.8 * pulse
    slots, previous = [], None
    for (k, f), estimate, meet in zip(codes, estimates, reach):
        if previous is None:
            change, fall = 0.0, 0.3e-9
        else:
            change = previous.rise + previous.expect["rise"] + GUARD
            fall = max(previous.rise + low, change + lag + settle - (meet if meet is not None else -BOUNDARY))
        slot = Slot(k, f, change, fall + high, fall, estimate, window)
        slots.append(slot)
        previous = slot
    stop = previous.rise + previous.expect["rise"] + pulse
    return slots, stop


def _pulse(shortest):
    return PULSE_FRACTION * shortest


def _coarse_runs(setting, name, fines, pilot, shortest):
    """Rows for K = 0 to 15 at each fine code in fines, from one transient."""
    codes, estimates, reach, keep = [], [], [], []
    for f in fines:
        for index, k in enumerate([0] * LEADS + list(range(COARSE_CODES))):
            estimate = _interpolate(pilot, k, f)
            codes.append((k, f))
            estimates.append(estimate)
            reach.append(None if index == 0 else estimate["tap_f"])
            keep.append(index >= LEADS)
    # The next edge reaches its A tap 0.5 ns after the select lines move. With 0.25 ns the first edge of every
    # odd K still read one AND delay short, because the predecode had not yet moved the mux off the tap below.
    slots, stop = _pipeline(codes, estimates, _pulse(shortest), reach, SELECT_LAG, SELECT_SETTLE)
    rows, cpu = _open_ring(setting, name, slots, stop, taps=set(range(COARSE_CODES)))
    kept = [row for row, flag in zip(rows, keep) if flag]
    result = {}
    for index, f in enumerate(fines):
        result[f] = kept[index * COARSE_CODES:(index + 1) * COARSE_CODES]
    return result, cpu


def _fine_run(setting, name, k, table, shortest, max_step=MAX_STEP):
    """Rows for F = 0 to 255 at coarse code k, from one transient."""
    codes = [(k, 0)] * LEADS + [(k, f) for f in range(FINE_CODES)]
    estimates = [_interpolate(table, k, f) for _, f in codes]
    reach = [None] + [estimate["va_f"] for estimate in estimates[1:]]
    slots, stop = _pipeline(codes, estimates, _pulse(shortest), reach)
    rows, cpu = _open_ring(setting, name, slots, stop, max_step=max_step)
    return rows[LEADS:], cpu


def fine_stage_sweep(setting, max_step=fine_stage.MAX_STEP, options=fine_stage.OPTIONS, codes=None,
                     name="dco_fine_stage"):
    """Rise plus fall delay in seconds of every fine code through the fine stage and the core's own drivers.

    Only the fine stage and the va and vb drivers' load change with F, so these delays step exactly as the
    ring period does. The deck is the fine stage's own bench (clockgen.fine), here on this corner's cells.
    With codes, a list in which codes may jump or repeat, the deck holds those slots instead, and the delay
    of every slot is returned in order.
    """
    slots = None if codes is None else [int(code) for code in codes]
    title = None if slots is None else f"DCO fine stage, {len(slots)} code slots from F = {slots[0]}"
    title, body = fine_stage.deck(codes=range(fine_stage.CODES) if slots is None else slots, max_step=max_step,
                                  options=options, title=title).split("\n", 1)
    includes = ".include $ROOT/spice/dco_core.sp\n.include $ROOT/spice/dco_fine.sp\n"
    if includes not in body:
        raise spice.SimulationError("the fine stage deck no longer includes the cells where this bench expects")
    log, seconds = spice.run(setting.preamble(title) + body.replace(includes, ""), setting.folder, name)
    time, value, supply = fine_stage.samples(log)
    print(f"{name}: {seconds:.1f} s CPU, {len(time)} accepted points, {time[-1] * 1e9:.1f} ns",
          file=sys.stderr, flush=True)
    if slots is None:
        return fine_stage.periods(fine_stage.delays(time, value, supply)), seconds
    return fine_stage.slot_periods(time, value, supply, len(slots)), seconds


def _periods(rows):
    return np.array([row["rise"] + row["fall"] for row in rows])


def coarse_sweep(setting, f):
    """Open-ring periods in seconds for K = 0 to 15 at fine code f."""
    ends = [(0, f), (COARSE_CODES - 1, f)]
    rows, pilot_cpu = _pilot(setting, f"dco_coarse_f{f}_pilot", ends, [_default_bound(k) for k, _ in ends])
    pilot = {code: row for code, row in zip(ends, rows)}
    shortest = rows[0]["rise"] + rows[0]["fall"]
    result, cpu = _coarse_runs(setting, f"dco_coarse_f{f}", [f], pilot, shortest)
    coarse_sweep.cpu_s = pilot_cpu + cpu
    return _periods(result[f])


def fine_sweep(setting, k, max_step=MAX_STEP):
    """Open-ring periods in seconds for F = 0 to 255 at coarse code k."""
    ends = [(k, 0), (k, FINE_CODES - 1)]
    rows, pilot_cpu = _pilot(setting, f"dco_fine_k{k}_pilot", ends, [_default_bound(k)] * 2)
    table = {code: row for code, row in zip(ends, rows)}
    shortest = rows[0]["rise"] + rows[0]["fall"]
    result, cpu = _fine_run(setting, f"dco_fine_k{k}", k, table, shortest, max_step)
    fine_sweep.cpu_s = pilot_cpu + cpu
    return _periods(result)


def ring_period(setting, k, f, estimate=None, options="", max_step=MAX_STEP):
    """Closed-ring period in seconds at codes k and f, from the second to the third rising CKV edge.

    estimate, a period at the same codes, shortens the run; without it the stop time holds at every corner.
    options and max_step are for a caller that must match its own run's tolerances.
    """
    sel, en, dcv, itp = _ports()
    vdd = setting.vdd
    name = f"dco_ring_k{k}_f{f}"
    longest = 1.2 * estimate if estimate else RING_BASE + RING_PER_K * k
    stop = 0.3e-9 + 2.6 * longest

    deck = [setting.preamble(f"DCO ring, K = {k}, F = {f}").rstrip("\n"),
            f".option method=trap {options}".rstrip(),
            f"V{SUPPLY} {SUPPLY} 0 {{vdd}}",
            "",
            "* control lines, run rises after 0.1 ns"]
    for line, level in _levels(k, f).items():
        if line == "run":
            deck.append(f"Vrun s_run 0 pwl(0 0 0.1n 0 {0.1e-9 + EDGE:.6g} {vdd:g})")
        else:
            deck.append(f"V{line} s_{line} 0 {level * vdd:g}")
        deck.append(f"R{line} s_{line} {line} {SOURCE_OHMS}")
    deck += ["",
             "* DCO",
             f"Xcore run {sel} {en} fine_out va vb ckv {SUPPLY} 0 dco_core",
             f"Xfine va vb {dcv} {itp} fine_out {SUPPLY} 0 dco_fine",
             f"Cckv ckv 0 {CKV_LOAD}",
             "",
             f".tran {max_step:g} {stop:.6g} 0 {max_step:g}",
             ".save v(ckv)",
             f".meas tran period trig v(ckv) val={vdd / 2:g} rise=2 targ v(ckv) val={vdd / 2:g} rise=3",
             f".meas tran ckv_rise trig v(ckv) val={0.1 * vdd:g} rise=2 targ v(ckv) val={0.9 * vdd:g} rise=2",
             ".end"]
    log, seconds = _simulate("\n".join(deck) + "\n", setting, name)
    values = spice.measures(log)
    if "period" not in values or "ckv_rise" not in values:
        raise spice.SimulationError(f"{name}: period or ckv_rise missing from the log")
    if not 0 < values["period"] < longest:
        raise spice.SimulationError(f"{name}: period {values['period']:.4g} s outside 0 to {longest:.4g} s")
    ring_period.cpu_s = seconds
    ring_period.ckv_rise = values["ckv_rise"]
    return values["period"]


def calibration_code(period_f0, period_f255):
    """Coarse code whose fine range holds the target period nearest F = 21, as the band search lands."""
    best, distance = None, None
    for k in range(COARSE_CODES):
        low, high = period_f0[k], period_f255[k]
        if not low <= TARGET_PERIOD <= high:
            continue
        code = (TARGET_PERIOD - low) / (high - low) * (FINE_CODES - 1)
        if distance is None or abs(code - CALIBRATION_FINE) < distance:
            best, distance = k, abs(code - CALIBRATION_FINE)
    if best is None:
        raise spice.SimulationError(f"no coarse code holds {TARGET_PERIOD * 1e9:g} ns in its fine range")
    return best


def step_ratio_line(periods):
    """The step_ratio line of a fine sweep, or the reason why it has none."""
    smallest = measure.step_min(periods)
    if smallest > 0:
        return f"step_ratio = {measure.step_ratio(periods):.3f}"
    first = int(np.argmin(np.diff(periods)))
    return f"no step_ratio: the fine step from F = {first} to {first + 1} is {smallest * 1e12:.4f} ps"


def main():
    setting = Setting()
    setting.folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0

    # A mismatch sample is read for step_min_ps alone, so it runs no ring. Its pilot takes the bounds that hold
    # at every corner, and its pulses follow the open-ring period at K = 0, F = 0 in place of the ring's.
    sample = bool(setting.seed)
    corners = [(0, 0), (0, FINE_CODES - 1), (COARSE_CODES - 1, FINE_CODES - 1), (COARSE_CODES - 1, 0)]
    if sample:
        bounds = [_default_bound(k) for k, _ in corners]
    else:
        fastest = ring_period(setting, 0, 0)
        cpu += ring_period.cpu_s
        slowest = ring_period(setting, COARSE_CODES - 1, FINE_CODES - 1)
        cpu += ring_period.cpu_s
        step = (slowest - fastest) / (COARSE_CODES + 1)
        bounds = [0.8 * (fastest + k * step + (2 * step if f else 0)) for k, f in corners]

    # Edge delays at the corners of the code space, each edge bounded by its ring period
    rows, seconds = _pilot(setting, "dco_pilot", corners, bounds)
    cpu += seconds
    pilot = {code: row for code, row in zip(corners, rows)}
    shortest = rows[0]["rise"] + rows[0]["fall"] if sample else fastest

    # Coarse steps through the ring, then every fine step through the fine stage
    rows_by_f, seconds = _coarse_runs(setting, "dco_coarse", COARSE_FINE_CODES, pilot, shortest)
    cpu += seconds
    coarse = {f: _periods(rows) for f, rows in rows_by_f.items()}
    fine, seconds = fine_stage_sweep(setting)
    cpu += seconds
    varactor, leg = measure.segment_steps(fine, FINE_CODES // 2)

    step = min(measure.step_min(periods) for periods in [fine, *coarse.values()])

    with open(setting.folder / "dco_periods.txt", "w") as table:
        run = f"{setting.corner} sample {setting.seed}" if sample else setting.corner
        table.write(f"# {run}, open-ring periods of the coarse runs and rise plus fall delays of the fine stage, in ps\n")
        for f, periods in coarse.items():
            table.write(f"coarse_f{f} " + " ".join(f"{p * 1e12:.3f}" for p in periods) + "\n")
        table.write("fine_stage " + " ".join(f"{p * 1e12:.3f}" for p in fine) + "\n")
        if not sample:
            table.write(f"ring_k0_f0 {fastest * 1e12:.3f}\nring_k15_f255 {slowest * 1e12:.3f}\n")

    if not sample:
        print(f"fmax_mhz = {1e-6 / fastest:.2f}")
        print(f"fmin_mhz = {1e-6 / slowest:.2f}")
        print(f"overlap_pct = {measure.overlap_pct(coarse[0], coarse[FINE_CODES - 1]):.2f}")
    print(f"step_min_ps = {step * 1e12:.4f}")
    print(f"step_mean_varactor_ps = {varactor * 1e12:.4f}")
    print(f"step_mean_leg_ps = {leg * 1e12:.4f}")
    ratio = step_ratio_line(fine)
    if ratio.startswith("step_ratio"):
        print(ratio)
    else:
        print(ratio, file=sys.stderr)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    background()
    try:
        sys.exit(main())
    except (spice.SimulationError, fine_stage.BenchError, ValueError, OSError) as failure:
        print(f"dco bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
