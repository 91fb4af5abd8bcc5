import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import j0, j1

from clockgen.measure import (code_for_period, count_errors, crossings, decode_count, line_delay, lock_error_ps,
                              mean_period, mean_step, negative_steps, overlap_pct, periods, phase_error_ui, phase_ui, segment_steps,
                              spur_dbc, step_min, step_ratio, step_response)

F_REF = 50e6
F_CKV = 600e6
T_CKV = 1 / F_CKV
FS = 1e-15
PS = 1e-12


def trapezoid_clock(period, high, edge, cycles, step=10e-12, offset=3.7e-12):
    """A 0 to 1.2 V clock with linear edges, sampled on a uniform grid that misses its corners."""
    time = np.arange(offset, cycles * period, step)
    phase = np.mod(time, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - edge - high) / edge, 0, 1)
    return time, 1.2 * (rise - fall)


def uneven_time(cycles, shortest, longest, seed=1):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(shortest, longest, int(cycles / F_REF / shortest)))))
    return time[time <= cycles / F_REF + 10 * PS]


def phase_modulated_tone(f_carrier, f_ref, upper, lower, cycles):
    time = uneven_time(cycles, 2 * PS, 5 * PS)
    value = (np.cos(2 * np.pi * f_carrier * time) + upper * np.cos(2 * np.pi * (f_carrier + f_ref) * time)
             + lower * np.cos(2 * np.pi * (f_carrier - f_ref) * time))
    return time, value


# crossings and periods

def test_square_wave_period():
    time, value = trapezoid_clock(T_CKV, 0.4 * T_CKV, 50 * PS, 20)
    rises = crossings(time, value, 0.6, "rise")
    assert len(rises) == 20
    assert np.all(np.abs(periods(rises) - T_CKV) < 1 * FS)
    assert abs(rises[0] - 25 * PS) < 1 * FS


def test_rise_and_fall_differ_by_duty():
    time, value = trapezoid_clock(T_CKV, 0.4 * T_CKV - 50 * PS, 50 * PS, 20)
    rises = crossings(time, value, 0.6, "rise")
    falls = crossings(time, value, 0.6, "fall")
    assert len(rises) == len(falls) == 20
    assert np.all(np.abs(falls - rises - 0.4 * T_CKV) < 1 * FS)
    assert np.all(np.abs(rises[1:] - falls[:-1] - 0.6 * T_CKV) < 1 * FS)


def test_sample_on_level_counts_once():
    assert list(crossings([0, 1, 2], [0, 0.6, 0], 0.6, "rise")) == []
    assert list(crossings([0, 1, 2], [0, 0.6, 0], 0.6, "fall")) == []
    assert list(crossings([0, 1, 2], [0, 0.6, 1.2], 0.6, "rise")) == [1.0]
    assert list(crossings([0, 1, 2], [1.2, 0.6, 0], 0.6, "fall")) == [1.0]


def test_crossings_refuses_bad_input():
    with pytest.raises(ValueError, match="'either'"):
        crossings([0, 1], [0, 1], 0.5, "either")
    with pytest.raises(ValueError, match="time: 0 entries"):
        crossings([], [], 0.5, "rise")
    with pytest.raises(ValueError, match="3 samples and value 2"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError, match="not non-decreasing at index 2"):
        crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")


def test_periods():
    assert list(periods([0.0, 1.0, 3.0, 6.0])) == [1.0, 2.0, 3.0]
    with pytest.raises(ValueError, match="edges: 1 entries"):
        periods([1.0])
    with pytest.raises(ValueError, match="not increasing at index 2"):
        periods([0.0, 1.0, 1.0])


# code runs

def test_mean_period_counts_from_start():
    # 1.6 ns periods up to 9.6 ns, then 1.7 ns: each count of periods sees its own
    edges = np.concatenate((np.arange(0, 10e-9, 1.6e-9), 9.6e-9 + np.arange(1, 9) * 1.7e-9))
    assert abs(mean_period(edges, 1e-9, 5) - 1.6e-9) < 1 * FS
    assert abs(mean_period(edges, 9.6e-9, 8) - 1.7e-9) < 1 * FS
    assert abs(mean_period(edges, 8e-9, 2) - 1.65e-9) < 1 * FS


def test_mean_period_refuses_short_or_bad_input():
    edges = np.arange(0, 10e-9, 1e-9)
    with pytest.raises(ValueError, match="4 edges from"):
        mean_period(edges, 5.5e-9, 4)
    with pytest.raises(ValueError, match="count must be"):
        mean_period(edges, 0, 0)
    with pytest.raises(ValueError, match="not increasing"):
        mean_period(edges[::-1], 0, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_code_for_period_between_measured_codes(order):
    codes, periods_ps = np.array([100, 102, 104])[::order], np.array([1660e-12, 1664e-12, 1665e-12])[::order]
    code, bracketed = code_for_period(codes, periods_ps, 1661e-12)
    assert bracketed and abs(code - 100.5) < 1e-9
    # the flatter upper pair must be used above 1664 ps, not the mean slope
    code, bracketed = code_for_period(codes, periods_ps, 1664.5e-12)
    assert bracketed and abs(code - 103.0) < 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_code_for_period_beyond_both_ends(order):
    codes, periods_ps = np.array([100, 102, 104])[::order], np.array([1660e-12, 1664e-12, 1665e-12])[::order]
    code, bracketed = code_for_period(codes, periods_ps, 1666e-12)
    assert not bracketed and abs(code - 106.0) < 1e-9
    code, bracketed = code_for_period(codes, periods_ps, 1658e-12)
    assert not bracketed and abs(code - 99.0) < 1e-9


def test_code_for_period_refuses_bad_tables():
    with pytest.raises(ValueError, match="does not rise"):
        code_for_period([100, 102], [1664e-12, 1660e-12], 1666e-12)
    with pytest.raises(ValueError, match="measured twice"):
        code_for_period([100, 100], [1660e-12, 1664e-12], 1661e-12)
    with pytest.raises(ValueError, match="2 needed"):
        code_for_period([100], [1660e-12], 1661e-12)
    with pytest.raises(ValueError, match="3 codes but 2 periods"):
        code_for_period([100, 101, 102], [1660e-12, 1661e-12], 1661e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_mean_step_spans_lowest_to_highest(order):
    codes, periods_ps = np.array([100, 103, 104, 108])[::order], np.array([1660e-12, 1668e-12, 1663e-12, 1664e-12])[::order]
    assert abs(mean_step(codes, periods_ps) - 0.5e-12) < 1e-21
    with pytest.raises(ValueError, match="every code"):
        mean_step([100, 100], [1660e-12, 1661e-12])


def test_line_delay_takes_first_arrival_after_launch():
    assert abs(line_delay([5e-9, 25e-9], [1e-9, 9.064e-9, 29e-9], 127) - 32e-12) < 1e-18
    with pytest.raises(ValueError, match="no arrival"):
        line_delay([5e-9], [1e-9, 4e-9], 127)
    with pytest.raises(ValueError, match="stages"):
        line_delay([5e-9], [6e-9], 0)


# phase

def test_phase_between_uneven_edges():
    phase = phase_ui([0.5, 2.0, 4.0], [0.0, 1.0, 3.0, 4.0])
    np.testing.assert_allclose(phase, [0.5, 1.5, 3.0], atol=1e-12)


def test_phase_outside_clock_span():
    with pytest.raises(ValueError, match="reference edge 0"):
        phase_ui([-0.1, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="reference edge 1"):
        phase_ui([1.0, 2.1], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="clk_edges: 0 entries"):
        phase_ui([1.0], [])


def test_leading_clock_gives_positive_error():
    ref = 1e-9 + np.arange(10) / F_REF
    clk = np.arange(125) * T_CKV
    clk[60:] -= 10 * PS
    error_ps = phase_error_ui(ref, clk, 12) * T_CKV / PS
    np.testing.assert_allclose(error_ps[:5], 0, atol=1e-3)
    np.testing.assert_allclose(error_ps[5:], 10, atol=1e-3)


def test_lagging_clock_gives_negative_error():
    ref = 1e-9 + np.arange(10) / F_REF
    clk = np.arange(125) * T_CKV
    clk[60:] += 10 * PS
    error_ps = phase_error_ui(ref, clk, 12) * T_CKV / PS
    np.testing.assert_allclose(error_ps[5:], -10, atol=1e-3)


# lock error

def test_lock_error_of_sinusoidal_modulation():
    # 20 ps of phase modulation at F_REF/8, after a 200 ps disturbance that lies before the window
    n, amplitude = 12, 20 * PS
    ideal = np.arange(12 * 16 + 4) * T_CKV
    clk = ideal - amplitude * np.sin(2 * np.pi * F_REF / 8 * ideal)
    clk[ideal < 60e-9] -= 200 * PS
    ref = np.arange(16) / F_REF
    assert lock_error_ps(ref, clk, n) == pytest.approx(20.0, abs=0.05)
    assert lock_error_ps(ref, clk, n, cycles=16) > 100


@pytest.mark.parametrize("early, late", [(15, -25), (-15, 25)])
def test_lock_error_picks_larger_deviation(early, late):
    clk = np.arange(12 * 8 + 4) * T_CKV
    ref = np.arange(8) / F_REF
    clk[12 * 2 - 2:12 * 2 + 3] -= early * PS
    clk[12 * 5 - 2:12 * 5 + 3] -= late * PS
    assert lock_error_ps(ref, clk, 12) == pytest.approx(23.75, abs=0.01)


def test_lock_error_needs_enough_edges():
    with pytest.raises(ValueError, match="7 reference edges, 8 needed"):
        lock_error_ps(np.arange(7) / F_REF, np.arange(100) * T_CKV, 12)


# reference spur

@pytest.mark.parametrize("upper, lower", [(0.01, 0.005), (0.005, 0.01)])
def test_spur_picks_larger_sideband(upper, lower):
    time, value = phase_modulated_tone(F_CKV, F_REF, upper, lower, 10)
    assert spur_dbc(time, value, F_REF, F_CKV) == pytest.approx(-40.0, abs=0.5)


def test_spur_of_phase_modulated_square_clock():
    # Sidebands of the fundamental are J1/J0 of the modulation index, whatever the waveform. The 3 ps edges
    # make the harmonics' own sidebands strong enough to show up if the resampling aliases them.
    beta = 0.02
    time = uneven_time(10, 0.5 * PS, 1.5 * PS)
    theta = 2 * np.pi * F_CKV * time + beta * np.sin(2 * np.pi * F_REF * time)
    value = 0.6 + 0.6 * np.tanh(np.sin(theta) / 0.01)
    expected = 20 * math.log10(j1(beta) / j0(beta))
    assert spur_dbc(time, value, F_REF, F_CKV) == pytest.approx(expected, abs=0.1)


def test_spur_needs_carrier_on_frequency():
    time, value = phase_modulated_tone(580e6, F_REF, 0.01, 0.01, 10)
    with pytest.raises(ValueError, match="strongest line is at 5.8e\\+08 Hz"):
        spur_dbc(time, value, F_REF, F_CKV)


def test_spur_needs_long_record():
    time, value = phase_modulated_tone(F_CKV, F_REF, 0.01, 0.01, 7.5)
    with pytest.raises(ValueError, match="reference cycles, 8 needed"):
        spur_dbc(time, value, F_REF, F_CKV)
    with pytest.raises(ValueError, match="time: 0 entries"):
        spur_dbc([], [], F_REF, F_CKV)


# step response

def test_step_response_last_entry_and_overshoot():
    settle, overshoot = step_response([0, 0.5, 0.85, 1.15, 1.05, 0.98, 1.0, 1.0], 1.0)
    assert settle == pytest.approx(3.5)
    assert overshoot == pytest.approx(0.15)


def test_step_response_counts_last_entry_not_first():
    settle, overshoot = step_response([0, 0.95, 1.12, 1.0, 1.0], 1.0)
    assert settle == pytest.approx(2 + 0.02 / 0.12)
    assert overshoot == pytest.approx(0.12)


def test_step_response_from_below_has_no_overshoot():
    assert step_response([0, 0.4, 0.8, 1.0, 1.0], 1.0) == pytest.approx((2.5, 0.0))


def test_negative_step():
    samples = -3 * np.array([0, 0.5, 0.85, 1.15, 1.05, 0.98, 1.0, 1.0])
    assert step_response(samples, -3.0) == pytest.approx((3.5, 0.15))


def test_second_order_step():
    zeta, damped = 0.646, math.pi / 5
    decay = zeta * damped / math.sqrt(1 - zeta ** 2)

    def response(t):
        return 1 - math.exp(-decay * t) * (math.cos(damped * t) + decay / damped * math.sin(damped * t))

    samples = [3 * response(k) for k in range(40)]
    settle, overshoot = step_response(samples, 3.0)
    assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-9)
    assert overshoot == pytest.approx(0.070, abs=0.001)
    assert settle == pytest.approx(brentq(lambda t: response(t) - 0.9, 1, 5), abs=0.01)


def test_step_response_must_settle():
    with pytest.raises(ValueError, match="ends outside the band"):
        step_response([0, 0.5, 0.7], 1.0)
    with pytest.raises(ValueError, match="ends outside the band"):
        step_response([0, 0.95, 1.0, 1.2], 1.0)
    with pytest.raises(ValueError, match="starts inside the band"):
        step_response([1.0, 1.0], 1.0)
    with pytest.raises(ValueError, match="samples: 0 entries"):
        step_response([], 1.0)


# monotonicity

def test_reversed_period_step_is_flagged():
    table = 1.5e-9 + 1.3 * PS * np.arange(256)
    assert negative_steps(table) == []
    assert step_min(table) == pytest.approx(1.3 * PS)

    table[[100, 101]] = table[[101, 100]]
    table[200] = table[199]
    assert negative_steps(table) == [100]
    assert step_min(table) == pytest.approx(-1.3 * PS)


@pytest.mark.parametrize("first, second", [(-0.5, -0.2), (-0.2, -0.5)])
def test_step_min_picks_worst_reversal(first, second):
    steps = np.full(20, 1.0)
    steps[4], steps[12] = first, second
    table = np.concatenate(([0.0], np.cumsum(steps)))
    assert negative_steps(table) == [4, 12]
    assert step_min(table) == pytest.approx(-0.5)


def test_monotonicity_needs_a_table():
    with pytest.raises(ValueError, match="periods: 1 entries"):
        step_min([1.0])
    with pytest.raises(ValueError, match="periods: 0 entries"):
        negative_steps([])


# fine segments and step ratio

def fine_table(varactor, leg):
    steps = np.concatenate((np.full(128, varactor), np.full(127, leg)))
    return 1.9e-9 + np.concatenate(([0.0], np.cumsum(steps)))


def test_segment_steps_known_answer():
    # A factor of 2 or swapped segments would miss 0.95 ps and 0.6 ps by 0.35 ps or more.
    table = fine_table(0.95 * PS, 0.6 * PS)
    varactor, leg = segment_steps(table, 128)
    assert varactor == pytest.approx(0.95 * PS, abs=1e-4 * PS)
    assert leg == pytest.approx(0.6 * PS, abs=1e-4 * PS)


def test_segment_steps_span_whole_segments():
    # A step of 10.6 ps at F = 128 to 129 belongs to the leg segment alone.
    table = fine_table(1.0 * PS, 1.0 * PS)
    table[129:] += 10 * PS
    assert segment_steps(table, 128) == pytest.approx((1.0 * PS, (1.0 + 10.0 / 127) * PS), abs=1e-6 * PS)


def test_segment_steps_refuse_bad_tables():
    table = fine_table(1.0 * PS, 1.0 * PS)
    with pytest.raises(ValueError, match="no step on one side"):
        segment_steps(table[:129], 128)
    with pytest.raises(ValueError, match="periods: 2 entries"):
        segment_steps(table[:2], 1)
    table[40] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        segment_steps(table, 128)


@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0)])
def test_step_ratio_picks_largest_over_smallest(first, second):
    steps = np.full(30, 1.0)
    steps[6], steps[21] = first, second
    table = np.concatenate(([0.0], np.cumsum(steps))) * PS
    assert step_ratio(table) == pytest.approx(4.0, rel=1e-9)


def test_step_ratio_refuses_bad_tables():
    with pytest.raises(ValueError, match="smallest step is 0"):
        step_ratio([1.0, 2.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="smallest step is -1"):
        step_ratio([1.0, 3.0, 2.0])
    with pytest.raises(ValueError, match="periods: 1 entries"):
        step_ratio([1.0])
    with pytest.raises(ValueError, match="not finite"):
        step_ratio([1.0, np.nan, 3.0])


# fine-coarse overlap

def coarse_fine_table(overlap):
    coarse = 120 * PS
    bottom = 1.5e-9 + coarse * np.arange(16)
    return bottom, bottom + coarse * (1 + np.asarray(overlap) / 100)


def test_overlap_ten_percent():
    bottom, top = coarse_fine_table(np.full(16, 10.0))
    assert overlap_pct(bottom, top) == pytest.approx(10.0, abs=1e-6)


def test_overlap_ignores_last_coarse_code():
    overlap = np.full(16, 10.0)
    overlap[15] = -100
    assert overlap_pct(*coarse_fine_table(overlap)) == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("at_3, at_9", [(5.0, 8.0), (8.0, 5.0)])
def test_overlap_picks_worst(at_3, at_9):
    overlap = np.full(16, 20.0)
    overlap[3], overlap[9] = at_3, at_9
    assert overlap_pct(*coarse_fine_table(overlap)) == pytest.approx(5.0, abs=1e-6)


def test_overlap_refuses_bad_tables():
    bottom, top = coarse_fine_table(np.full(16, 10.0))
    with pytest.raises(ValueError, match="16 coarse codes and period_f255 15"):
        overlap_pct(bottom, top[:15])
    with pytest.raises(ValueError, match="period_f0: 1 entries"):
        overlap_pct(bottom[:1], top[:1])
    with pytest.raises(ValueError, match="period_f0: 0 entries"):
        overlap_pct([], [])
    bottom[7] = bottom[6]
    with pytest.raises(ValueError, match="K = 6 to 7 is not positive"):
        overlap_pct(bottom, top)


# divider count

def divider_capture(n, cycles, start=5):
    """CKV rising edges, CKR edges half a CKV period after each reference edge, and the captured cnt[6:0]."""
    ckv = np.arange(n * cycles + 2) / (n * F_REF)
    ckr = 0.3e-9 + np.arange(1, cycles) / F_REF + 0.5 / (n * F_REF)
    bits = []
    for edge in ckr:
        count = (start + np.searchsorted(ckv, edge, side="right")) % (8 * n)
        wrap, phase = divmod(count, n)
        bits.append(wrap << 4 | (n - 1 - phase))
    return ckv, ckr, bits


@pytest.mark.parametrize("n", [8, 12])
def test_counts_agree_through_wrap(n):
    ckv, ckr, bits = divider_capture(n, 20)
    counts = np.array([decode_count(value, n) for value in bits])
    assert counts.max() > 7 * n - 1 and counts.min() < n
    assert count_errors(ckv, ckr, counts, n) == 0


def test_missing_ckv_edge_is_caught():
    ckv, ckr, bits = divider_capture(12, 20)
    counts = np.array([decode_count(value, 12) for value in bits])
    assert count_errors(np.delete(ckv, 12 * 6 + 3), ckr, counts, 12) == 1


def test_wrong_capture_is_caught():
    ckv, ckr, bits = divider_capture(12, 20)
    counts = np.array([decode_count(value, 12) for value in bits])
    counts[9] = (counts[9] + 1) % 96
    assert count_errors(ckv, ckr, counts, 12) == 2


def test_decode_count():
    assert decode_count(5 << 4 | 3, 12) == 5 * 12 + 8
    assert decode_count(0b0000001, 12) == 10
    assert decode_count(0b1110000, 8) == 7 * 8 + 7
    with pytest.raises(ValueError, match="down = 12"):
        decode_count(12, 12)
    with pytest.raises(ValueError, match="7 bits"):
        decode_count(128, 12)


def test_count_errors_refuses_bad_input():
    ckv, ckr, bits = divider_capture(12, 20)
    counts = np.array([decode_count(value, 12) for value in bits])
    with pytest.raises(ValueError, match="19 ckr edges but 18 counts"):
        count_errors(ckv, ckr, counts[:-1], 12)
    with pytest.raises(ValueError, match="must be integers"):
        count_errors(ckv, ckr, counts.astype(float), 12)
    with pytest.raises(ValueError, match="outside 0 to 95"):
        count_errors(ckv, ckr, counts + 96, 12)
    with pytest.raises(ValueError, match="ckv_edges: 0 entries"):
        count_errors([], ckr, counts, 12)
