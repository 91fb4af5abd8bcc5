"""DCO bench: range, overlap and monotonicity from single-edge delays through the open ring."""

import sys

import numpy as np

from .. import measure, spice
from .common import Setting

FINE_CODES = 256
COARSE_CODES = 16
TARGET_PERIOD = 2e-9
CALIBRATION_FINE = 21

EDGE = 50e-12
LAUNCH_EDGE = 100e-12
SOURCE_OHMS = 2000
LAUNCH_OHMS = 1000
CKV_LOAD = "25f"
MAX_STEP = "20p"

# Generous delay bounds for the pilot runs, which must hold at the slow corner.
PILOT_BASE = 1.2e-9
PILOT_PER_K = 0.25e-9

# Open-ring slot timing. The AND line shrinks a pulse by its rise and fall mismatch, and the mux swallows
# what is left below about 0.3 ns, so a coarse slot launches pulses as long as half its own period and
# no pulse is shorter than PULSE.
SETTLE = 0.25e-9
PULSE = 0.6e-9
MARGIN = 0.15e-9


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

    changes is a list of (time, k, f), the first at time zero. A line that never moves gets a DC source.
    """
    lines = ["* control lines"]
    history = [(time, _levels(k, f)) for time, k, f in changes]
    for name, first in history[0][1].items():
        points = [(0.0, first)]
        for time, levels in history[1:]:
            if levels[name] != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, levels[name])]
        if len(points) == 1:
            lines.append(f"V{name} s_{name} 0 {first * vdd:g}")
        else:
            lines.append(f"V{name} s_{name} 0 pwl(" + " ".join(f"{t:.6g} {v * vdd:g}" for t, v in points) + ")")
        lines.append(f"R{name} s_{name} {name} {SOURCE_OHMS}")
    return "\n".join(lines)


class Slot:
    def __init__(self, k, f, change, rise, fall, bound):
        self.k, self.f = k, f
        self.change, self.rise, self.fall, self.bound = change, rise, fall, bound


def _run_open_ring(setting, name, slots, stop):
    """Rise, fall and va delays of every slot through the open ring, from one transient.

    The first pulse after the static start runs about 16 ps slow, so callers lead with a slot that they drop.
    """
    vdd = setting.vdd
    half = vdd / 2
    sel, en, dcv, itp = _ports()

    # The launch inverter turns each low-going source edge into a rising edge at fin.
    points = [(0.0, vdd)]
    for slot in slots:
        points += [(slot.rise - LAUNCH_EDGE, vdd), (slot.rise, 0.0), (slot.fall - LAUNCH_EDGE, 0.0), (slot.fall, vdd)]
    launch = " ".join(f"{t:.6g} {v:g}" for t, v in points)

    deck = [setting.preamble(f"DCO open ring, {name}").rstrip("\n"),
            "Vdd vdd 0 {vdd}",
            "",
            _controls(vdd, [(0.0, slots[0].k, slots[0].f)] + [(s.change, s.k, s.f) for s in slots[1:]]),
            "",
            "* launch edges into the ring NAND",
            f"Vlaunch s_launch 0 pwl({launch})",
            f"Rlaunch s_launch launch {LAUNCH_OHMS}",
            "XMNL fin launch 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u",
            "XMPL fin launch vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u",
            "",
            "* DCO opened between fine_out and the ring NAND",
            f"Xcore run {sel} {en} fin va vb ckv vdd 0 dco_core",
            f"Xfine va vb {dcv} {itp} fout vdd 0 dco_fine",
            f"Cckv ckv 0 {CKV_LOAD}",
            "",
            "* fine_out loaded like the ring NAND and its wire",
            "XMNO1 fo_y fout fo_m 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
            "XMNO2 fo_m vdd 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
            "XMPO1 fo_y fout vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
            "XMPO2 fo_y vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
            "Cfo_y fo_y 0 8f",
            "Cw_fout fout 0 3f",
            "",
            f".tran {MAX_STEP} {stop:.6g}",
            ""]

    # A rising launch gives a rising va and a falling fout.
    for index, slot in enumerate(slots):
        start, second = slot.rise - LAUNCH_EDGE, slot.fall - LAUNCH_EDGE
        deck.append(f".meas tran dr{index} trig v(fin) val={half:g} rise=1 td={start:.6g} "
                    f"targ v(fout) val={half:g} fall=1 td={start:.6g}")
        deck.append(f".meas tran df{index} trig v(fin) val={half:g} fall=1 td={second:.6g} "
                    f"targ v(fout) val={half:g} rise=1 td={second:.6g}")
        deck.append(f".meas tran ar{index} trig v(fin) val={half:g} rise=1 td={start:.6g} "
                    f"targ v(va) val={half:g} rise=1 td={start:.6g}")
    deck.append(".end")

    log, seconds = spice.run("\n".join(deck) + "\n", setting.folder, name)
    values = spice.measures(log)
    result = []
    for index, slot in enumerate(slots):
        try:
            rise, fall, to_va = values[f"dr{index}"], values[f"df{index}"], values[f"ar{index}"]
        except KeyError as missing:
            raise spice.SimulationError(f"{name}: measure {missing} is missing from the log") from None
        for delay in (rise, fall, to_va):
            if not 0 < delay < slot.bound:
                raise spice.SimulationError(f"{name}: slot {index} (K = {slot.k}, F = {slot.f}) measured "
                                            f"{delay:.4g} s, outside 0 to {slot.bound:.4g} s")
        result.append((rise, fall, to_va))
    return np.array(result), seconds


def _sequential(setting, name, codes, bounds, pulses):
    """One slot after another, each waiting for its edges to leave the ring."""
    slots, time = [], 0.1e-9
    for (k, f), bound, pulse in zip(codes[:1] + codes, bounds[:1] + bounds, pulses[:1] + pulses):
        # Raising en sends a wave down the newly enabled gates, so a new K waits one full delay.
        settle = bound if slots and k != slots[-1].k else SETTLE
        rise = time + max(settle, pulse)
        fall = rise + pulse
        slots.append(Slot(k, f, time, rise, fall, bound))
        time = fall + bound + MARGIN
    delays, cpu = _run_open_ring(setting, name, slots, time)
    return delays[1:], cpu


def _pilot(setting, name, codes):
    """Edge delays at a few codes, with bounds that hold at every corner."""
    bounds = [PILOT_BASE + PILOT_PER_K * k for k, _ in codes]
    return _sequential(setting, name, codes, bounds, [0.8 * bound for bound in bounds])


def fine_sweep(setting, k):
    """Open-ring periods in seconds for F = 0 to 255 at coarse code k."""
    pilot, pilot_cpu = _pilot(setting, f"dco_fine_k{k}_pilot", [(k, 0), (k, FINE_CODES - 1)])
    longest = pilot[:, :2].max()
    to_va = pilot[:, 2].min()
    after_va = longest - to_va
    bound = 1.5 * longest

    # Pipelined slots: a code changes once the previous falling edge has left the fine stage, and the next
    # rising edge is launched early so that it reaches va just after the change has settled.
    pulse = max(PULSE, longest, after_va + 2 * MARGIN)
    slots, change = [], 0.1e-9
    for f in [0, *range(FINE_CODES)]:
        rise = max(change + SETTLE - to_va + MARGIN, slots[-1].fall + pulse if slots else pulse)
        fall = rise + pulse
        slots.append(Slot(k, f, change, rise, fall, bound))
        change = fall + longest + MARGIN
    delays, cpu = _run_open_ring(setting, f"dco_fine_k{k}", slots, change + MARGIN)
    fine_sweep.cpu_s = pilot_cpu + cpu
    return delays[1:, 0] + delays[1:, 1]


def coarse_sweep(setting, f):
    """Open-ring periods in seconds for K = 0 to 15 at fine code f."""
    ends = [(0, f), (COARSE_CODES - 1, f)]
    pilot, pilot_cpu = _pilot(setting, f"dco_coarse_f{f}_pilot", ends)
    low, high = pilot[0, :2].max(), pilot[1, :2].max()
    delays = [low + (high - low) * k / (COARSE_CODES - 1) for k in range(COARSE_CODES)]
    bounds = [1.3 * delay for delay in delays]
    pulses = [max(PULSE, delay) for delay in delays]
    codes = [(k, f) for k in range(COARSE_CODES)]
    delays, cpu = _sequential(setting, f"dco_coarse_f{f}", codes, bounds, pulses)
    coarse_sweep.cpu_s = pilot_cpu + cpu
    return delays[:, 0] + delays[:, 1]


def ring_period(setting, k, f, estimate=None):
    """Closed-ring period in seconds at codes k and f, from the second to the third rising CKV edge.

    estimate, an open-ring period at the same codes, shortens the run; without it the stop time holds at
    every corner.
    """
    sel, en, dcv, itp = _ports()
    vdd = setting.vdd
    name = f"dco_ring_k{k}_f{f}"
    longest = 1.2 * estimate if estimate else 2 * (PILOT_BASE + PILOT_PER_K * k)
    stop = 0.3e-9 + 2.6 * longest

    deck = [setting.preamble(f"DCO ring, K = {k}, F = {f}").rstrip("\n"),
            "Vdd vdd 0 {vdd}",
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
             f"Xcore run {sel} {en} fine_out va vb ckv vdd 0 dco_core",
             f"Xfine va vb {dcv} {itp} fine_out vdd 0 dco_fine",
             f"Cckv ckv 0 {CKV_LOAD}",
             "",
             f".tran {MAX_STEP} {stop:.6g}",
             f".meas tran period trig v(ckv) val={vdd / 2:g} rise=2 targ v(ckv) val={vdd / 2:g} rise=3",
             f".meas tran ckv_rise trig v(ckv) val={0.1 * vdd:g} rise=2 targ v(ckv) val={0.9 * vdd:g} rise=2",
             ".end"]
    log, seconds = spice.run("\n".join(deck) + "\n", setting.folder, name)
    values = spice.measures(log)
    if "period" not in values or "ckv_rise" not in values:
        raise spice.SimulationError(f"{name}: period or ckv_rise missing from the log")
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


def main():
    setting = Setting()
    setting.folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0

    # Coarse steps, then every fine step at the code the band search picks
    coarse = {}
    for f in (0, 128, 255):
        coarse[f] = coarse_sweep(setting, f)
        cpu += coarse_sweep.cpu_s
    k = calibration_code(coarse[0], coarse[255])
    fine = fine_sweep(setting, k)
    cpu += fine_sweep.cpu_s

    # Range from the ring itself
    fastest = ring_period(setting, 0, 0, coarse[0][0])
    cpu += ring_period.cpu_s
    slowest = ring_period(setting, COARSE_CODES - 1, FINE_CODES - 1, coarse[255][-1])
    cpu += ring_period.cpu_s

    step = min(measure.step_min(periods) for periods in [fine, *coarse.values()])
    overlap = measure.overlap_pct(coarse[0], coarse[255])

    with open(setting.folder / "dco_periods.txt", "w") as table:
        table.write(f"# {setting.corner}, periods in ps, fine sweep at K = {k}\n")
        for f, periods in coarse.items():
            table.write(f"coarse_f{f} " + " ".join(f"{p * 1e12:.3f}" for p in periods) + "\n")
        table.write(f"fine_k{k} " + " ".join(f"{p * 1e12:.3f}" for p in fine) + "\n")
        table.write(f"ring_k0_f0 {fastest * 1e12:.3f}\nring_k15_f255 {slowest * 1e12:.3f}\n")

    print(f"fmax_mhz = {1e-6 / fastest:.2f}")
    print(f"fmin_mhz = {1e-6 / slowest:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"step_min_ps = {step * 1e12:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"dco bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
