"""Edge, phase, spectrum and code-table measurements on simulated waveforms."""

import math

import numpy as np
from scipy.signal.windows import hann

SPUR_MIN_CYCLES = 8
SPUR_OVERSAMPLE = 128
SPUR_SEARCH_BINS = 2


def _series(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if len(array) < minimum:
        raise ValueError(f"{name}: {len(array)} entries, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains a value that is not finite")
    return array


def _increasing(array, name, strict=True):
    steps = np.diff(array)
    bad = np.nonzero(steps <= 0 if strict else steps < 0)[0]
    if len(bad):
        order = "increasing" if strict else "non-decreasing"
        first = bad[0]
        raise ValueError(f"{name}: not {order} at index {first + 1} ({array[first]:.6g} then {array[first + 1]:.6g})")


def crossings(time, value, level, edge):
    """Times where value crosses level on a 'rise' or 'fall' edge, interpolated linearly between samples."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = _series(time, "time", 2)
    value = _series(value, "value", 2)
    if len(time) != len(value):
        raise ValueError(f"time has {len(time)} samples and value {len(value)}")
    _increasing(time, "time", strict=False)

    # A sample exactly at the level counts as below, so rises and falls always alternate.
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    """Differences of successive edge times."""
    edges = _series(edges, "edges", 2)
    _increasing(edges, "edges")
    return np.diff(edges)


def mean_period(edges, start, count):
    """Mean of count successive periods from the first edge at or after start."""
    edges = _series(edges, "edges")
    _increasing(edges, "edges")
    if count < 1:
        raise ValueError(f"count must be 1 or more, not {count}")
    first = int(np.searchsorted(edges, start))
    if first + count >= len(edges):
        raise ValueError(f"{len(edges) - first} edges from {start:.6g} on, {count + 1} needed for {count} periods")
    return float((edges[first + count] - edges[first]) / count)


def code_for_period(codes, periods, target):
    """Fractional code at which the period, straight between neighbouring measured codes, equals target.

    Returns (code, bracketed). Where target lies beyond every measured period, the code comes from the
    outermost pair on that side and bracketed is False.
    """
    codes = _series(codes, "codes", 2)
    periods = _series(periods, "periods", 2)
    if len(codes) != len(periods):
        raise ValueError(f"{len(codes)} codes but {len(periods)} periods")
    order = np.argsort(codes, kind="stable")
    codes, periods = codes[order], periods[order]
    repeated = np.nonzero(np.diff(codes) == 0)[0]
    if len(repeated):
        raise ValueError(f"code {codes[repeated[0]]:g} is measured twice")

    def through(index):
        slope = (periods[index + 1] - periods[index]) / (codes[index + 1] - codes[index])
        if not slope > 0:
            raise ValueError(f"the period does not rise from code {codes[index]:g} ({periods[index]:.6g}) to code "
                             f"{codes[index + 1]:g} ({periods[index + 1]:.6g})")
        return float(codes[index] + (target - periods[index]) / slope)

    for index in range(len(codes) - 1):
        if periods[index] <= target <= periods[index + 1]:
            return through(index), True
    return through(len(codes) - 2 if target > periods[-1] else 0), False


def mean_step(codes, periods):
    """Period step per code between the lowest and the highest measured code."""
    codes = _series(codes, "codes", 2)
    periods = _series(periods, "periods", 2)
    if len(codes) != len(periods):
        raise ValueError(f"{len(codes)} codes but {len(periods)} periods")
    low, high = np.argmin(codes), np.argmax(codes)
    if codes[low] == codes[high]:
        raise ValueError(f"every code is {codes[low]:g}")
    return float((periods[high] - periods[low]) / (codes[high] - codes[low]))


def line_delay(launch_edges, arrival_edges, stages):
    """Delay per stage of a chain, from the first launch edge to the first arrival after it."""
    launch = _series(launch_edges, "launch_edges")
    arrival = _series(arrival_edges, "arrival_edges")
    if stages < 1:
        raise ValueError(f"stages must be 1 or more, not {stages}")
    later = arrival[arrival > launch[0]]
    if len(later) == 0:
        raise ValueError(f"no arrival after the launch at {launch[0]:.6g}")
    return float((later[0] - launch[0]) / stages)


def phase_ui(ref_edges, clk_edges):
    """Clock phase in cycles since the first clock edge, at each reference edge."""
    ref_edges = _series(ref_edges, "ref_edges")
    clk_edges = _series(clk_edges, "clk_edges", 2)
    _increasing(clk_edges, "clk_edges")
    outside = (ref_edges < clk_edges[0]) | (ref_edges > clk_edges[-1])
    if np.any(outside):
        first = np.nonzero(outside)[0][0]
        raise ValueError(f"reference edge {first} at {ref_edges[first]:.6g} lies outside the clock edges "
                         f"({clk_edges[0]:.6g} to {clk_edges[-1]:.6g})")

    index = np.searchsorted(clk_edges, ref_edges, side="right") - 1
    index = np.minimum(index, len(clk_edges) - 2)
    fraction = (ref_edges - clk_edges[index]) / (clk_edges[index + 1] - clk_edges[index])
    return index + fraction


def phase_error_ui(ref_edges, clk_edges, n):
    """Phase error in UI at each reference edge, zero at the first and positive when the clock leads."""
    phase = phase_ui(ref_edges, clk_edges)
    error = phase - n * np.arange(len(phase))
    return error - error[0]


def lock_error_ps(ref_edges, clk_edges, n, cycles=8):
    """Largest deviation of the phase error from its mean over the last reference edges, in ps."""
    if cycles < 2:
        raise ValueError(f"cycles must be 2 or more, not {cycles}")
    ref_edges = _series(ref_edges, "ref_edges")
    if len(ref_edges) < cycles:
        raise ValueError(f"{len(ref_edges)} reference edges, {cycles} needed")

    window = ref_edges[-cycles:]
    phase = phase_ui(window, clk_edges)
    error = phase - n * np.arange(cycles)
    period = (window[-1] - window[0]) / (phase[-1] - phase[0])
    return float(np.max(np.abs(error - error.mean())) * period * 1e12)


def _cell_averages(time, value, start, step, count):
    # Each sample is the exact mean of the piecewise-linear waveform over its cell.
    widths = np.diff(time)
    slopes = np.divide(np.diff(value), widths, out=np.zeros_like(widths), where=widths > 0)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[:-1] + value[1:]) * widths)))
    bounds = start + step * np.arange(count + 1)
    segment = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, len(time) - 2)
    offset = bounds - time[segment]
    cumulative = integral[segment] + value[segment] * offset + 0.5 * slopes[segment] * offset ** 2
    return np.diff(cumulative) / step


def spur_dbc(time, value, f_ref, f_carrier):
    """Larger reference sideband of the carrier, in dBc."""
    time = _series(time, "time", 2)
    value = _series(value, "value", 2)
    if len(time) != len(value):
        raise ValueError(f"time has {len(time)} samples and value {len(value)}")
    _increasing(time, "time", strict=False)
    if not 0 < f_ref < f_carrier:
        raise ValueError(f"need 0 < f_ref < f_carrier, got f_ref={f_ref:.6g} and f_carrier={f_carrier:.6g}")

    # Trim the record to whole reference cycles, so a locked carrier and its sidebands fall on bins.
    cycles = math.floor((time[-1] - time[0]) * f_ref + 1e-6)
    if cycles < SPUR_MIN_CYCLES:
        raise ValueError(f"record spans {(time[-1] - time[0]) * f_ref:.3f} reference cycles, "
                         f"{SPUR_MIN_CYCLES} needed to resolve the sidebands")

    # Resample by cell averaging rather than point sampling. The harmonics of a square clock carry reference
    # sidebands as large as the fundamental's, and point sampling aliases them onto it.
    per_cycle = math.ceil(SPUR_OVERSAMPLE * f_carrier / f_ref)
    step = 1.0 / (per_cycle * f_ref)
    samples = _cell_averages(time, value, time[0], step, cycles * per_cycle)

    # Windowed spectrum
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * hann(len(samples), sym=False)))
    resolution = f_ref / cycles

    def bins(frequency):
        center = round(frequency / resolution)
        return slice(max(center - SPUR_SEARCH_BINS, 1), min(center + SPUR_SEARCH_BINS, len(spectrum) - 1) + 1)

    def peak(frequency):
        return spectrum[bins(frequency)].max()

    # Refuse a record whose strongest line is not the carrier, because a clock off frequency would be
    # measured against leakage.
    strongest = int(np.argmax(spectrum))
    window = bins(f_carrier)
    if not window.start <= strongest < window.stop:
        raise ValueError(f"strongest line is at {strongest * resolution:.6g} Hz, not at the carrier {f_carrier:.6g} Hz")
    carrier = peak(f_carrier)
    sideband = max(peak(f_carrier - f_ref), peak(f_carrier + f_ref))
    if sideband <= 0:
        raise ValueError("both sidebands are exactly zero, no spur level to give")
    return float(20 * np.log10(sideband / carrier))


def step_response(samples, step, band=0.1):
    """Settling cycle (last entry into the band around step) and overshoot fraction of a sampled step response."""
    samples = _series(samples, "samples", 2)
    if step == 0:
        raise ValueError("step must not be zero")
    if not 0 < band < 1:
        raise ValueError(f"band must lie between 0 and 1, not {band}")

    # Last entry into the band
    limit = band * abs(step)
    outside = np.nonzero(np.abs(samples - step) > limit)[0]
    if len(outside) == 0:
        raise ValueError("response starts inside the band, no step to settle from")
    last = outside[-1]
    if last == len(samples) - 1:
        raise ValueError(f"response ends outside the band of {band:g} x step ({samples[-1]:.6g} against {step:.6g})")
    edge = step + limit if samples[last] > step else step - limit
    settle = last + (edge - samples[last]) / (samples[last + 1] - samples[last])

    overshoot = max(0.0, float(np.max((samples - step) / step)))
    return float(settle), overshoot


def step_min(periods):
    """Smallest successive difference of a period sequence, negative where the period falls."""
    periods = _series(periods, "periods", 2)
    return float(np.min(np.diff(periods)))


def negative_steps(periods):
    """Indices i where periods[i+1] < periods[i]."""
    periods = _series(periods, "periods", 2)
    return [int(i) for i in np.nonzero(np.diff(periods) < 0)[0]]


def segment_steps(periods, split):
    """Mean period steps from code 0 to split and from split to the last code, as a pair."""
    periods = _series(periods, "periods", 3)
    if not 0 < split < len(periods) - 1:
        raise ValueError(f"split {split} leaves no step on one side of {len(periods)} codes")
    below = (periods[split] - periods[0]) / split
    above = (periods[-1] - periods[split]) / (len(periods) - 1 - split)
    return float(below), float(above)


def step_ratio(periods):
    """Largest over smallest successive difference of a period sequence."""
    steps = np.diff(_series(periods, "periods", 2))
    smallest = steps.min()
    if not smallest > 0:
        raise ValueError(f"smallest step is {smallest:.6g} at index {int(np.argmin(steps))}, no ratio to give")
    return float(steps.max() / smallest)


def overlap_pct(period_f0, period_f255):
    """Smallest overlap in percent of the fine range over the coarse step, over K = 0 to 14."""
    low = _series(period_f0, "period_f0", 2)
    high = _series(period_f255, "period_f255", 2)
    if len(low) != len(high):
        raise ValueError(f"period_f0 has {len(low)} coarse codes and period_f255 {len(high)}")

    coarse = np.diff(low)
    bad = np.nonzero(coarse <= 0)[0]
    if len(bad):
        raise ValueError(f"coarse step from K = {bad[0]} to {bad[0] + 1} is not positive ({coarse[bad[0]]:.6g})")
    fine = (high - low)[:-1]
    return float(np.min(100 * (fine / coarse - 1)))


def decode_count(bits, n):
    """Count E = wrap x N + (N - 1 - down) from the captured cnt[6:0], cnt0 the LSB."""
    bits, n = int(bits), int(n)
    if not 0 <= bits < 128:
        raise ValueError(f"count capture {bits} does not fit in 7 bits")
    down, wrap = bits & 15, bits >> 4
    if down > n - 1:
        raise ValueError(f"count capture {bits:07b} holds down = {down}, which a divide-by-{n} never reaches")
    return wrap * n + (n - 1 - down)


def count_errors(ckv_edges, ckr_edges, counts, n):
    """Number of CKR intervals whose CKV rising-edge count disagrees with the captured count change."""
    ckv_edges = _series(ckv_edges, "ckv_edges")
    ckr_edges = _series(ckr_edges, "ckr_edges", 2)
    _increasing(ckv_edges, "ckv_edges")
    _increasing(ckr_edges, "ckr_edges")
    counts = np.asarray(counts)
    if counts.shape != ckr_edges.shape:
        raise ValueError(f"{len(ckr_edges)} ckr edges but {counts.size} counts")
    if not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("counts must be integers (decode them with decode_count)")
    if np.any((counts < 0) | (counts >= 8 * n)):
        raise ValueError(f"a count lies outside 0 to {8 * n - 1}")

    # An interval holding 8N edges or more reads short through the wrap, so it counts as a disagreement.
    seen = np.diff(np.searchsorted(ckv_edges, ckr_edges, side="right"))
    expected = np.diff(counts) % (8 * n)
    return int(np.count_nonzero(seen != expected))
