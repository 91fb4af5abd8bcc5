"""Sampled loop model: plant captures, modulator, dither, band search, transfer and table checks."""

import math
from pathlib import Path

import numpy as np
import pytest

from clockgen import measure, model

CASES = Path(__file__).resolve().parent / "cases"
COARSE_STEP = 190e-12
FINE_STEP = 1.2 * COARSE_STEP / 255
TAP = 32e-12


def linear_table(base=1.05e-9):
    """Evenly stepped DCO with a fine range of 1.2 coarse steps."""
    return model.DcoTable({k: {f: base + COARSE_STEP * k + FINE_STEP * f for f in range(256)} for k in range(16)})


def flat_table(period):
    return model.DcoTable({0: {0: period, 255: period + 255e-15}})


def locked_loop(n=12, dither=True, fine=52.25):
    table = linear_table()
    target = model.REFERENCE_PERIOD / n
    plant = model.Plant(table, TAP, n)
    loop = model.Loop(plant, dither)
    loop.close(3, fine, n * FINE_STEP / target, target / TAP)
    return loop


# plant

def test_plant_capture_at_wake_and_after_a_late_edge():
    plant = model.Plant(flat_table(2e-9), 30e-12, 10, dither=20e-12)

    # Ring restarts half a period before its first rising edge, CKR on the falling edge after it
    first = plant.edge(1, 0, 0, 1)
    assert first.running and first.edges == 1
    assert first.taps == 66
    assert measure.decode_count(first.cnt, 10) == 10
    assert first.cnt == 0b001_1001

    # Edge 1 comes 0.5 ns late and 20 ps of dither later still, 10.26 periods on, and CKR comes at 10.5
    second = plant.edge(1, 0, 0, 0, late=0.5e-9)
    assert second.edges == 11
    assert second.taps == 49
    assert measure.decode_count(second.cnt, 10) == 20
    assert list(second.q[:second.taps]) == [1] * second.taps and not second.q[second.taps:].any()
    assert model.decode_taps(second.q) == second.taps
    assert model.q_word(second.q) == (1 << second.taps) - 1


def test_plant_holds_the_count_and_reads_all_ones_while_stopped():
    plant = model.Plant(flat_table(2e-9), 30e-12, 10)
    running = plant.edge(1, 0, 0, 0)
    stopped = plant.edge(0, 0, 0, 0)
    assert not stopped.running
    assert stopped.cnt == running.cnt
    assert stopped.q.all() and len(stopped.q) == plant.taps

    # Wake restarts the ring and the divider from the RUN edge
    woken = plant.edge(1, 0, 0, 0)
    assert (woken.edges, woken.taps) == (running.edges, running.taps)


def test_reading_saturates_at_the_end_of_the_line():
    plant = model.Plant(flat_table(9e-9), 30e-12, 8, taps=100)
    assert plant.edge(1, 0, 0, 0).taps == 100


def test_count_word_wraps_after_8n_edges():
    assert model.count_word(0, 12) == 0b000_0000
    assert [measure.decode_count(model.count_word(edges, 9), 9) for edges in (1, 71, 72)] == [9, 7, 8]


def test_table_missing_code_raises():
    table = model.DcoTable({3: {20: 2e-9, 40: 2.02e-9}})
    assert table.period(3, 30) == pytest.approx(2.01e-9)
    with pytest.raises(model.MissingCode):
        table.period(3, 41)
    with pytest.raises(model.MissingCode):
        table.period(4, 30)


# tables that must fail

def test_reversed_step_fails():
    with pytest.raises(model.TableError, match="K = 1.*F = 2"):
        model.DcoTable.load(CASES / "dco_table_reversed.json")
    assert model.DcoTable.load(CASES / "dco_table_reversed.json", allow_reversed=True).period(1, 3) == 1.1502e-9


@pytest.mark.parametrize("name", ["dco_table_garbled.json", "dco_table_truncated.json", "no_such_table.json"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises((model.TableError, OSError)):
        model.DcoTable.load(CASES / name)


@pytest.mark.parametrize("periods", [{}, {"0": {}}, {"16": {"0": 1e-9}}, {"0": {"300": 1e-9}},
                                     {"0": {"0": float("nan")}}, {"0": {"1.5": 1e-9}}, {"0": {"0": -1e-9}}])
def test_bad_entries_fail(periods):
    with pytest.raises(model.TableError):
        model.DcoTable.from_dict({"periods": periods})


# logic pieces

def test_modulator_average_equals_filter_output():
    for code in (100.3, 20.0 + 1 / 4096, 254.9):
        modulator = model.Modulator()
        word = model.fine_word(code)
        codes = [modulator.step(word) for _ in range(4096)]
        assert np.mean(codes) == pytest.approx(word / 4096, abs=1e-12)
        assert set(codes) <= {math.floor(code), math.floor(code) + 1}


def test_prbs_matches_the_lfsr_and_its_enable():
    prbs = model.Prbs()
    bits = [prbs.step() for _ in range(2 * 32767)]
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[0] == (model.PRBS_SEED >> 14) & 1
    assert not any(model.Prbs(enable=False).step() for _ in range(100))


def test_prbs_state_is_found_from_its_bits():
    for state in (model.PRBS_SEED, 0x0001, 0x7FFF, 0x2B6C):
        prbs = model.Prbs(state)
        assert model.Prbs.state_of([prbs.step() for _ in range(24)]) == state
    # a state one step on is another answer, so the first edge is the one found
    prbs = model.Prbs()
    prbs.step()
    assert model.Prbs.state_of([prbs.step() for _ in range(20)]) != model.PRBS_SEED


def test_prbs_state_refuses_short_garbled_or_stuck_bits():
    bits = [model.Prbs().step() for _ in range(24)]
    with pytest.raises(ValueError):
        model.Prbs.state_of(bits[:14])
    with pytest.raises(ValueError):
        model.Prbs.state_of(bits[:20] + [1 - bits[20]] + bits[21:])
    with pytest.raises(ValueError):
        model.Prbs.state_of([0] * 20)
    with pytest.raises(ValueError):
        model.Prbs.state_of(bits[:19] + [2])


# loop

def test_z_transfer_gives_the_design_point():
    bandwidth, peaking = model.bandwidth()
    assert bandwidth == pytest.approx(2.0e6, rel=0.01)
    assert peaking == pytest.approx(0.62, abs=0.02)
    assert model.bandwidth(1.1)[0] > bandwidth > model.bandwidth(0.9)[0]


def sine_gain(frequency, amplitude=0.4e-9, cycles=4096, settle=500):
    loop = locked_loop()
    n, target = loop.n, model.REFERENCE_PERIOD / loop.n
    offsets, phases = [], []
    for j in range(cycles + settle):
        loop.late = amplitude * math.sin(2 * math.pi * frequency * j * model.REFERENCE_PERIOD)
        loop.track()
        if j >= settle:
            offsets.append(loop.late)
            phases.append(loop.history[-1][1] - n * j)

    # DCO delay that follows the reference: the edge offset less the DCO phase gained at the edge
    offsets = np.array(offsets)
    delay = offsets - (np.array(phases) - np.mean(phases)) * target
    tone = np.exp(-2j * math.pi * frequency * np.arange(cycles) * model.REFERENCE_PERIOD)
    return abs(np.sum(delay * tone)) / abs(np.sum(offsets * tone))


def test_bandwidth_matches_a_sine_injected_in_the_time_domain():
    frequencies = np.array([1.6e6, 1.8e6, 2.0e6, 2.2e6, 2.4e6])
    gains = np.array([sine_gain(f) for f in frequencies])
    assert np.all(np.diff(gains) < 0)
    crossing = np.interp(-1 / math.sqrt(2), -gains, frequencies)
    assert crossing == pytest.approx(model.bandwidth()[0], rel=0.05)


def tone_share(dither):
    loop = locked_loop(dither=dither)
    model.output_phase(loop, 500)
    phase = model.output_phase(loop, 4096)
    power = np.abs(np.fft.rfft((phase - phase.mean()) * np.hanning(len(phase)))) ** 2
    peak = int(np.argmax(power[1:])) + 1
    return power[max(peak - 3, 1):peak + 4].sum() / power[1:].sum()


def test_undithered_loop_limit_cycles_and_dithered_loop_does_not():
    assert tone_share(False) > 0.4
    assert tone_share(True) < 0.1


@pytest.mark.parametrize("offset, coarse, fine", [(+0.5e6, 5, 23.2), (-0.5e6, 4, 231.0)])
def test_band_search_resolves_targets_either_side_of_a_boundary(offset, coarse, fine):
    # The DCO at K = 5, F = 21 runs `offset` from the 500 MHz target.
    n = 10
    base = 1 / (n / model.REFERENCE_PERIOD + offset) - 5 * COARSE_STEP - 21 * FINE_STEP
    result, loop = model.cold_start(linear_table(base), TAP, n)
    assert result.locked, result.cal_fail
    assert result.coarse == coarse
    assert result.fine == pytest.approx(fine, abs=1.0)
    assert result.kdco == pytest.approx(n * FINE_STEP / (model.REFERENCE_PERIOD / n), rel=0.05)
    assert result.lock_us < 20


def test_target_beyond_the_range_fails_calibration():
    short = model.DcoTable({k: {f: 0.8e-9 + 80e-12 * k + 0.4e-12 * f for f in range(256)} for k in range(16)})
    result, _ = model.cold_start(short, TAP, 8)
    assert not result.locked and "beyond the fine range" in result.cal_fail
    result, _ = model.cold_start(linear_table(1.7e-9), TAP, 12)
    assert not result.locked and "slower" in result.cal_fail


def test_loop_gain_ratio_follows_kdco_and_tv():
    result, loop = model.cold_start(linear_table(), TAP, 12)
    assert model.loop_gain(loop.plant.table, loop.plant, result) == pytest.approx(1.0, abs=0.03)


def test_relock_response_settles_with_the_design_overshoot():
    target = model.REFERENCE_PERIOD / 12
    step = model.relock_response(linear_table(), TAP, 12, 3, 52.25, 12 * FINE_STEP / target, target / TAP)
    assert len(step.response) == 17
    assert abs(step.response[0]) < 0.1e-9
    assert 3 < step.settle_cycles < 16
    assert 0.02 < step.overshoot < 0.15



def test_wake_edge_registers_the_integer_code_as_the_logic_does():
    # The logic's modulator steps on RUN from the previous edge, so a fraction of one half gives
    # F, F, F + 1 from the wake edge on, where a modulator stepping on the wake edge would give F, F + 1.
    target = model.REFERENCE_PERIOD / 12
    plant = model.Plant(linear_table(), TAP, 12)
    loop = model.Loop(plant)
    loop.close(3, 52.5, 12 * FINE_STEP / target, target / TAP)
    for _ in range(2):
        loop.track(run=False)
    for _ in range(3):
        loop.track()
    assert [entry[2] for entry in loop.history[-3:]] == [52, 52, 53]



@pytest.mark.parametrize("offset", [0.8e-12, -0.5e-12])
def test_anchored_relock_finds_the_start_period_error(offset):
    target = model.REFERENCE_PERIOD / 12
    args = (TAP, 12, 3, 52.25, 12 * FINE_STEP / target, target / TAP)
    measured = model.relock_response(linear_table().shifted(offset), *args).response
    step, found = model.anchored_relock_response(measured, linear_table(), *args)
    assert found == pytest.approx(offset, rel=0.02)
    # a quantizer decision may still flip later in the window, so the figures are compared there
    assert np.allclose(step.response[:2], measured[:2], atol=1e-13)
    plain = model.relock_response(linear_table().shifted(offset), *args)
    assert step.settle_cycles == pytest.approx(plain.settle_cycles, rel=0.02)
    assert step.overshoot == pytest.approx(plain.overshoot, abs=0.005)


def test_anchored_relock_refuses_a_short_or_garbled_response():
    target = model.REFERENCE_PERIOD / 12
    args = (TAP, 12, 3, 52.25, 12 * FINE_STEP / target, target / TAP)
    with pytest.raises(ValueError):
        model.anchored_relock_response([0.0], linear_table(), *args)
    with pytest.raises(ValueError):
        model.anchored_relock_response([0.0, float("nan"), 1e-10], linear_table(), *args)


# model bench pieces

def test_tdc_ports_follow_continuation_lines(tmp_path):
    from clockgen.benches import model as bench
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tdc_tap a y vdd vss\n.ends\n.subckt tdc fref dith ckr\n+ q0 q1 q2\n+ fref_b vdd vss\n"
                       "Xtap0 fref_b t0 vdd vss tdc_tap\n.ends\n")
    assert bench.tdc_ports(netlist) == ["fref", "dith", "ckr", "q0", "q1", "q2", "fref_b", "vdd", "vss"]
    netlist.write_text(".subckt dco_core a b\n.ends\n")
    with pytest.raises(Exception, match="no .subckt tdc"):
        bench.tdc_ports(netlist)


def test_run_without_a_point_count_fails(tmp_path):
    from clockgen.benches import model as bench
    runs = bench.Runs(tmp_path)
    (tmp_path / "good.log").write_text("Note: something\nNo. of Data Rows : 1234\n")
    (tmp_path / "bad.log").write_text("Note: something\n")
    runs.add("good", 12.5)
    assert runs.rows == [("good", 12.5, 1234)]
    with pytest.raises(Exception, match="no count of accepted points"):
        runs.add("bad", 1.0)


def test_stage_table_moves_each_band_search_period_by_the_fine_steps():
    from clockgen.benches import model as bench
    search = 1e-9 + 0.2e-9 * np.arange(16)
    delays = 0.5e-9 + 1e-12 * np.arange(256)
    table = bench.stage_table(search, delays)
    # At the band-search code each coarse code keeps its own period, and 10 codes up it is 10 ps longer.
    assert table.measured[5][model.SEARCH_CODE] == pytest.approx(search[5], abs=1e-18)
    assert table.measured[5][model.SEARCH_CODE + 10] - search[5] == pytest.approx(10e-12, rel=1e-9)
    assert table.measured[0][0] == pytest.approx(search[0] - model.SEARCH_CODE * 1e-12, rel=1e-12)


def test_stage_table_keeps_a_reversed_step_for_the_model_to_run_through():
    from clockgen.benches import model as bench
    delays = 0.5e-9 + 1e-12 * np.arange(256)
    delays[100] -= 3e-12
    table = bench.stage_table(1e-9 + 0.2e-9 * np.arange(16), delays)
    assert table.measured[2][100] < table.measured[2][99]


def test_stage_table_refuses_short_or_garbled_sweeps():
    from clockgen.benches import model as bench
    search, delays = 1e-9 + 0.2e-9 * np.arange(16), 0.5e-9 + 1e-12 * np.arange(256)
    with pytest.raises(ValueError, match="expected"):
        bench.stage_table(search[:15], delays)
    with pytest.raises(ValueError, match="expected"):
        bench.stage_table(search, delays[:255])
    delays[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        bench.stage_table(search, delays)


def test_stage_table_from_some_codes_is_straight_between_them():
    from clockgen.benches import model as bench
    search = 1e-9 + 0.2e-9 * np.arange(16)
    delays = {0: 0.5e-9, model.SEARCH_CODE: 0.5e-9 + 21e-12, 255: 0.5e-9 + 21e-12 + 2 * 234e-12}
    table = bench.stage_table(search, delays)
    # each K keeps its band-search period at F = 21; above it the steps are 2 ps and below it 1 ps
    assert table.period(5, model.SEARCH_CODE) == pytest.approx(search[5], abs=1e-18)
    assert table.period(5, 255) - search[5] == pytest.approx(468e-12, rel=1e-9)
    assert table.period(5, 100) - search[5] == pytest.approx(158e-12, rel=1e-9)
    assert table.period(5, 0) == pytest.approx(search[5] - 21e-12, rel=1e-12)
    assert sorted(table.measured[9]) == [0, model.SEARCH_CODE, 255]


def test_stage_table_from_some_codes_refuses_a_sweep_without_the_search_code_or_out_of_range():
    from clockgen.benches import model as bench
    search = 1e-9 + 0.2e-9 * np.arange(16)
    with pytest.raises(ValueError, match="band-search code"):
        bench.stage_table(search, {0: 0.5e-9, 255: 0.8e-9})
    with pytest.raises(ValueError, match="outside 0 to 255"):
        bench.stage_table(search, {model.SEARCH_CODE: 0.5e-9, 256: 0.8e-9})
    with pytest.raises(ValueError, match="not finite"):
        bench.stage_table(search, {model.SEARCH_CODE: 0.5e-9, 40: float("nan")})


def test_sweep_slots_lead_each_run_of_codes_by_the_code_below():
    from clockgen.benches import model as bench
    slots, where = bench.sweep_slots([255, 22, 5, 0, 21, 1, 32, 22])
    assert slots == [0, 1, 4, 5, 20, 21, 22, 31, 32, 254, 255]
    assert where == {0: 0, 1: 1, 5: 3, 21: 5, 22: 6, 32: 8, 255: 10}
    assert all(slots[index] == code for code, index in where.items())


@pytest.mark.parametrize("codes", [[], [-1, 4], [3, 256]])
def test_sweep_slots_refuse_no_codes_or_codes_off_the_line(codes):
    from clockgen.benches import model as bench
    with pytest.raises(ValueError, match="must lie in 0 to 255"):
        bench.sweep_slots(codes)


def curved_delays():
    """Fine delays of the linear table's steps, bent so that a straight line between distant codes is off."""
    codes = np.arange(256)
    return 0.5e-9 + FINE_STEP * codes + 0.3 * FINE_STEP * np.sin(codes / 9.0)


def visited_inputs():
    from clockgen.benches import model as bench
    delays = curved_delays()
    search = 1.05e-9 + COARSE_STEP * np.arange(16) + delays[model.SEARCH_CODE] - 0.5e-9
    decks = []

    def sweep(slots, round_):
        decks.append((round_, list(slots)))
        return delays[slots]
    return bench, delays, search, decks, sweep


def outcome_figures(outcome):
    return {ratio: (result.locked, result.coarse, result.fine, result.lock_cycle, result.kdco, result.tv,
                    figures, gain, seconds)
            for ratio, (result, gain, figures, seconds) in outcome.items()}


def test_visited_sweep_gives_the_full_tables_outcome_from_fewer_codes():
    bench, delays, search, decks, sweep = visited_inputs()
    found, table, outcome, rounds = bench.visited_sweep(search, TAP, TAP / 4, sweep)
    full = bench.stage_table(search, delays)
    expected = {ratio: bench.run_model(full, TAP, TAP / 4, ratio, ratio == bench.JITTER_RATIO)
                for ratio in bench.RATIOS}
    assert outcome_figures(outcome) == outcome_figures(expected)
    assert all(result.locked for result, *_ in outcome.values())
    # more than one round, every code read measured, each at its own delay, and far fewer than 256
    assert rounds == len(decks) >= 2 and [round_ for round_, _ in decks] == list(range(rounds))
    assert table.read <= set(found) and len(found) < 128
    assert all(found[code] == delays[code] for code in found)
    assert set(bench.FIRST_CODES) <= set(found)


def test_visited_sweep_that_does_not_close_fails(monkeypatch):
    bench, delays, search, decks, sweep = visited_inputs()
    monkeypatch.setattr(bench, "SWEEP_ROUNDS", 1)
    with pytest.raises(bench.spice.SimulationError, match="unmeasured fine codes after 1 rounds"):
        bench.visited_sweep(search, TAP, TAP / 4, sweep)


def test_visited_sweep_refuses_a_deck_with_too_few_delays():
    bench, delays, search, decks, _ = visited_inputs()
    with pytest.raises(ValueError, match="delays for"):
        bench.visited_sweep(search, TAP, TAP / 4, lambda slots, round_: delays[slots][:-1])
