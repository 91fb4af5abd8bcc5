"""Supply network of the loop decks: package and bond wire from the 1.2 V source, and the on-chip decoupling."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import logic_power, spice, waves

NODE = "vdd_pll"
SOURCE_NODE = "vdd_board"
PACKAGE_INDUCTANCE = 1e-9
PACKAGE_RESISTANCE = 0.2

# MIM decoupling: an 8 x 8 array of the kit's cap_cmim at 70 um square, under the PCell's 8 pF limit.
DECAP_SIDE = 70e-6
DECAP_UNITS = 64
MIM_AREA_CAPACITANCE = 1.5e-3      # F/m^2, cap_carea at typical
MIM_EDGE_CAPACITANCE = 40e-12      # F/m, CJSW of cmim_core
MIM_CORNER_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# Ring current of the ripple deck: a triangle at every CKV edge carrying the analog supply current
CLOCK_FREQUENCY = 600e6
RING_PULSE = 100e-12
ANALOG_POWER = {"typ": 1.66e-3, "slow": 1.41e-3, "fast": 2.00e-3}

REFERENCE_PERIOD = 20e-9
REFERENCE_START = 5e-9
RIPPLE_CYCLES = 12
RIPPLE_SETTLE = 4
RIPPLE_STEP = 5e-12


class SupplyError(RuntimeError):
    pass


def decap_capacitance(corner="typ"):
    """Capacitance of the decoupling array at a corner of the locked limits."""
    factor = MIM_CORNER_FACTOR[spice.corner(corner).get("cap", "typ")]
    unit = MIM_AREA_CAPACITANCE * factor * DECAP_SIDE ** 2 + MIM_EDGE_CAPACITANCE * 4 * DECAP_SIDE
    return DECAP_UNITS * unit


def network_lines(vdd, node=NODE, name=""):
    """The 1.2 V source named Vdd, the package and bond wire, and the MIM array on the IP's supply node.

    name, where given, makes a second network of its own (source V<name>, its own pad and array)."""
    if node == "vdd":
        raise SupplyError("the IP's supply node must not be named vdd, which ngspice can take for the parameter")
    side = f"{DECAP_SIDE * 1e6:g}u"
    source = f"{name}_board" if name else SOURCE_NODE
    package = f"{name}_package" if name else "vdd_package"
    lines = [f"V{name or 'dd'} {source} 0 {vdd:g}",
             f"Lpackage{name} {source} {package} {PACKAGE_INDUCTANCE:g}   ; bond wire and package",
             f"Rpackage{name} {package} {node} {PACKAGE_RESISTANCE:g}   ; bond wire and package"]
    for unit in range(DECAP_UNITS):
        reason = "   ; resonance with the package near 230 MHz, between the reference and the clock" if unit == 0 else ""
        lines.append(f"Xdecap{name}{unit} {node} 0 cap_cmim w={side} l={side}{reason}")
    return lines


def ring_current_lines(corner, node=NODE, name="ring"):
    """A stand-in for the analog blocks: a triangle of current at every CKV edge, averaging their power."""
    vdd = float(spice.corner(corner)["vdd"])
    period = 1 / CLOCK_FREQUENCY
    charge = ANALOG_POWER[corner] / vdd * period / 2
    peak = 2 * charge / RING_PULSE
    half = RING_PULSE / 2
    # ngspice reads a pulse width of 0 as not given and holds the pulse to the end, so it gets 1 fs.
    return [f"I{name}_rise {node} 0 PULSE(0 {peak:.6e} 0 {half:g} {half:g} 1f {period:.6e})",
            f"I{name}_fall {node} 0 PULSE(0 {peak:.6e} {period / 2:.6e} {half:g} {half:g} 1f {period:.6e})"]


def reference_edges(cycles=RIPPLE_CYCLES):
    return [REFERENCE_START + cycle * REFERENCE_PERIOD for cycle in range(cycles)]


def ripple(time, value, f_ref, frequencies, start):
    """Ripple amplitudes (peak) at the given frequencies, mean and peak-to-peak, over whole reference cycles.

    Each frequency must be a harmonic of f_ref, so that it falls on a bin of the record.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must be equal one-dimensional series")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise ValueError("the record holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    cycles = math.floor((time[-1] - start) * f_ref + 1e-6)
    if cycles < 1 or start < time[0]:
        raise ValueError(f"no whole reference cycle between {start:g} s and the end of the record")
    points = 2 ** math.ceil(math.log2(40 * max(frequencies) / f_ref)) * cycles
    grid = start + np.arange(points) * (cycles / f_ref / points)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) / points
    result = {"mean": float(samples.mean()), "peak_to_peak": float(samples.max() - samples.min())}
    for frequency in frequencies:
        harmonic = frequency / f_ref
        if abs(harmonic - round(harmonic)) > 1e-6 or round(harmonic) < 1:
            raise ValueError(f"{frequency:g} Hz is not a harmonic of {f_ref:g} Hz")
        result[frequency] = float(2 * abs(spectrum[round(harmonic) * cycles]))
    return result


def ripple_deck(corner, power, folder):
    """Run the supply network with the ring's and the logic's currents and return the ripple at vdd_pll."""
    vdd = float(spice.corner(corner)["vdd"])
    edges = reference_edges()
    stop = edges[-1] + REFERENCE_PERIOD
    data = Path(folder) / "ripple.dat"
    lines = ["clockgen supply network with the ring's and the logic's currents", spice.header(corner).rstrip(),
             *network_lines(vdd), *ring_current_lines(corner), *logic_power.current_lines(power, edges),
             ".control", f"tran {RIPPLE_STEP:g} {stop:.6e} 0 {RIPPLE_STEP:g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"wrdata {data.name} v({NODE}) i(Vdd)", ".endc", ".end"]
    _, cpu = spice.run("\n".join(lines), folder, "ripple")
    wave = waves.read_wrdata(data)
    harmonics = [1 / REFERENCE_PERIOD * k for k in range(1, 24)]
    start = edges[RIPPLE_SETTLE] - 1e-9
    figures = ripple(wave["time"], wave[f"v({NODE})"], 1 / REFERENCE_PERIOD,
                     harmonics + [CLOCK_FREQUENCY, 2 * CLOCK_FREQUENCY], start)
    window = wave["time"] >= start
    figures["supply_current"] = -float(np.mean(wave["i(Vdd)"][window]))
    figures["cpu"] = cpu
    return figures


def impedance_deck(corner, folder):
    """Small-signal impedance at vdd_pll with the source shorted: resonance and its peak."""
    vdd = float(spice.corner(corner)["vdd"])
    lines = ["clockgen supply network impedance", spice.header(corner).rstrip(), *network_lines(vdd),
             f"Iprobe 0 {NODE} DC 0 AC 1",
             ".control", "ac dec 200 1e6 3e9",
             f"meas ac peak_ohm max vm({NODE})",
             f"meas ac resonance_hz when vp({NODE})=0 cross=1",
             f"meas ac reference_ohm find vm({NODE}) at={1 / REFERENCE_PERIOD:g}",
             f"meas ac clock_ohm find vm({NODE}) at={CLOCK_FREQUENCY:g}",
             ".endc", ".end"]
    text, cpu = spice.run("\n".join(lines), folder, "impedance")
    figures = spice.measures(text)
    missing = [name for name in ("peak_ohm", "resonance_hz", "reference_ohm", "clock_ohm") if name not in figures]
    if missing:
        raise SupplyError(f"impedance deck printed no {', '.join(missing)}")
    figures["cpu"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ripple at vdd_pll with the supply network")
    parser.add_argument("--corner", default="typ", choices=sorted(ANALOG_POWER))
    parser.add_argument("--out", default="build/supply")
    args = parser.parse_args(argv)
    folder = Path(args.out) / args.corner
    try:
        power = logic_power.logic_power(args.corner, folder)
        impedance = impedance_deck(args.corner, folder)
        figures = ripple_deck(args.corner, power, folder)
    except (logic_power.LogicPowerError, spice.SimulationError, SupplyError, waves.WavesError, ValueError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1

    f_ref = 1 / REFERENCE_PERIOD
    harmonics = {round(frequency / f_ref): figures[frequency] for frequency in figures
                 if isinstance(frequency, float) and frequency < CLOCK_FREQUENCY - 1}
    worst = max(harmonics, key=harmonics.get)
    print(f"decap_pf = {decap_capacitance(args.corner) * 1e12:.1f}")
    print(f"resonance_mhz = {impedance['resonance_hz'] / 1e6:.1f}")
    print(f"peak_impedance_ohm = {impedance['peak_ohm']:.3f}")
    print(f"impedance_at_reference_ohm = {impedance['reference_ohm']:.4f}")
    print(f"impedance_at_clock_ohm = {impedance['clock_ohm']:.4f}")
    print(f"logic_charge_pc = {power.charge * 1e12:.3f}")
    print(f"logic_leakage_ua = {power.leakage * 1e6:.3f}")
    print(f"supply_current_ma = {figures['supply_current'] * 1e3:.4f}")
    print(f"supply_mean_v = {figures['mean']:.5f}")
    print(f"ripple_peak_to_peak_mv = {figures['peak_to_peak'] * 1e3:.3f}")
    print(f"ripple_reference_mv = {figures[f_ref] * 1e3:.4f}")
    print(f"ripple_worst_harmonic = {worst}")
    print(f"ripple_worst_harmonic_mv = {harmonics[worst] * 1e3:.4f}")
    print(f"ripple_clock_mv = {figures[CLOCK_FREQUENCY] * 1e3:.4f}")
    print(f"ripple_twice_clock_mv = {figures[2 * CLOCK_FREQUENCY] * 1e3:.4f}")
    print(f"cpu_s = {figures['cpu'] + impedance['cpu']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
