"""Closed-loop deck pieces: reference timing and the fine-code tables that stand in for the encoder."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from clockgen.benches import loop, loopdeck

ROOT = Path(__file__).resolve().parent.parent


def test_reference_source_has_100_ps_edges_and_half_duty():
    line = loopdeck.reference_source([5e-9], 1.2)[0]
    numbers = [float(word) for word in re.findall(r"[-+]?\d\.\d+e[-+]\d+|\b\d+(?:\.\d+)?\b", line.split("PWL(")[1])]
    times, levels = numbers[0::2], numbers[1::2]
    rise = times[levels.index(1.2)] - times[levels.index(1.2) - 1]
    assert abs(rise - 125e-12) < 1e-15
    assert abs(times[-1] - times[-2] - 125e-12) < 1e-15
    assert abs(times[-2] - 15e-9) < 1e-15


def tables():
    found = {}
    for line in loopdeck.thermometer_tables():
        match = re.match(r'\.model lut_(dcv|itp)(\d+) d_lut table_values="([01]{256})"', line)
        if match:
            found[match[1], int(match[2])] = match[3]
    return found


def test_tables_cover_every_line_once():
    found = tables()
    assert len(found) == 256
    assert {line for name, line in found if name == "dcv"} == set(range(128))


def test_tables_equal_the_encoder_for_every_code(tmp_path):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")
    image = tmp_path / "dump.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "dump_code_encoder", "-o", str(image),
                    str(ROOT / "rtl" / "code_encoder.sv"), str(ROOT / "tests" / "rtl" / "dump_code_encoder.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    rows = [line.split() for line in output.split("\n") if re.match(r"\d+ [01]{128} [01]{128}$", line)]
    assert len(rows) == 256
    found = tables()
    for code, dcv, itp in rows:
        for line in range(128):
            # The dumped vectors print MSB first; a d_lut table is indexed by the code.
            assert found["dcv", line][int(code)] == dcv[127 - line], (code, line)
            assert found["itp", line][int(code)] == itp[127 - line], (code, line)


def test_bus_is_msb_first():
    assert loopdeck.bus("q", 3) == ["q2", "q1", "q0"]


def test_burst_edges_get_half_their_gap():
    line = loopdeck.reference_source([5e-9, 9e-9, 29e-9], 1.2)[0]
    numbers = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    times, levels = numbers[0::2], numbers[1::2]
    falls = [times[i] for i in range(1, len(times)) if levels[i - 1] == 1.2 and levels[i] == 1.2]
    assert falls == pytest.approx([7e-9, 19e-9, 39e-9], abs=1e-15)


def test_edges_closer_than_two_transitions_fail():
    with pytest.raises(loopdeck.SimulationError):
        loopdeck.reference_source([5e-9, 5.2e-9], 1.2)


def test_q_groups_put_the_short_group_on_top(monkeypatch):
    monkeypatch.setattr(loopdeck, "TAPS", 180)
    assert loopdeck.q_groups() == [("q5", 20), ("q4", 32), ("q3", 32), ("q2", 32), ("q1", 32), ("q0", 32)]
    monkeypatch.setattr(loopdeck, "TAPS", 128)
    assert [width for _, width in loopdeck.q_groups()] == [32, 32, 32, 32]


def test_code_load_scales_every_register():
    writes = dict(loopdeck.code_load(12, 5, 100.375, 0.0125, 52.25))
    assert writes[loopdeck.NDIV] == 12
    assert writes[loopdeck.COARSE] == 5
    assert writes[loopdeck.FINE] == 100 * 4096 + 1536
    assert writes[loopdeck.KDCO] == round(0.0125 * 2 ** 20)
    assert writes[loopdeck.TV] == 52 * 256 + 64
    assert writes[loopdeck.CTRL] & loopdeck.LOAD and writes[loopdeck.CTRL] & loopdeck.STANDBY
    # NDIV comes first, because an NDIV write clears the calibration-valid flag
    assert loopdeck.code_load(12, 5, 100.375, 0.0125, 52.25)[0][0] == loopdeck.NDIV
    assert loopdeck.code_load(12, 5, 100.375, 0.0125, 52.25)[-1][0] == loopdeck.CTRL


@pytest.mark.parametrize("fine, kdco, tv", [(256.0, 0.01, 50), (-1, 0.01, 50), (100, 0.0, 50), (100, 0.07, 50),
                                            (100, 0.01, 300)])
def test_code_load_refuses_values_outside_the_registers(fine, kdco, tv):
    with pytest.raises(loopdeck.SimulationError):
        loopdeck.code_load(12, 5, fine, kdco, tv)


def test_write_lines_name_their_edges():
    text = loopdeck.write_lines({3: (loopdeck.FINE, 409600), 0: (loopdeck.NDIV, 12)})
    lines = text.split("\n")
    assert lines[0].strip().startswith("8'd0:") and "4'd1" in lines[0] and "32'd12;" in lines[0]
    assert lines[1].strip().startswith("8'd3:") and "4'd5" in lines[1] and "32'd409600;" in lines[1]
    with pytest.raises(loopdeck.SimulationError):
        loopdeck.write_lines({300: (0, 1)})


def test_schedule_bursts_the_writes_then_runs_at_the_reference_rate():
    schedule = loop.Schedule(12, 5, 100.5, 0.0125, 52.0, running=4, late_from=None)
    load = loopdeck.code_load(12, 5, 100.5, 0.0125, 52.0)
    assert schedule.wake == len(load) + loop.FACTOR_EDGES and schedule.k0 == schedule.wake + 1
    assert [schedule.writes[index] for index in range(len(load))] == load
    assert schedule.writes[schedule.wake] == (loopdeck.CTRL, loopdeck.DITHER)
    gaps = [b - a for a, b in zip(schedule.edges, schedule.edges[1:])]
    assert gaps[:schedule.k0] == pytest.approx([loop.CONFIG_PERIOD] * schedule.k0, abs=1e-15)
    assert gaps[schedule.k0:] == pytest.approx([20e-9] * 4, abs=1e-15)
    assert len(schedule.edges) == schedule.k0 + 5


def test_schedule_moves_every_edge_from_the_step_on():
    plain = loop.Schedule(12, 5, 100.5, 0.0125, 52.0, running=6)
    late = loop.Schedule(12, 5, 100.5, 0.0125, 52.0, running=6, late_from=2, late=1e-9)
    shift = [b - a for a, b in zip(plain.edges, late.edges)]
    assert shift[:plain.k0 + 2] == pytest.approx([0.0] * (plain.k0 + 2), abs=1e-18)
    assert shift[plain.k0 + 2:] == pytest.approx([1e-9] * (len(shift) - plain.k0 - 2), abs=1e-18)


def dither_record(state, k0, edges, vdd=1.2, skip=0):
    """Reference edges and a dith waveform whose bit after edge j is the generator's bit j - k0."""
    from clockgen.model import Prbs

    fref = np.array([index * loop.REFERENCE_PERIOD for index in range(k0 + edges)])
    generator = Prbs(state)
    for _ in range(skip):
        generator.step()
    bits = [0] * k0 + [generator.step() for _ in range(edges)]
    time = np.arange(0, fref[-1] + loop.REFERENCE_PERIOD, 0.5e-9)
    # dith settles 0.5 ns after its edge
    index = np.clip(np.searchsorted(fref, time - 0.5e-9, side="right") - 1, 0, None)
    return fref, {"time": time, "v(dith)": np.array(bits)[index] * vdd}


class Supply:
    vdd = 1.2


# a relock run that ends 16 cycles past the step
CYCLES = 16


def test_dither_state_is_read_on_the_wake_edge():
    k0, edges = 5, loop.STEP_EDGE + CYCLES + 1
    fref, data = dither_record(0x2B6C, k0, edges)
    assert loop.dither_state(data, Supply(), fref, k0) == 0x2B6C
    # the relock run stops about 2 ns after its last edge
    end = data["time"] <= fref[k0 + loop.STEP_EDGE + CYCLES] + 2e-9
    assert loop.dither_state({"time": data["time"][end], "v(dith)": data["v(dith)"][end]}, Supply(), fref, k0) == 0x2B6C
    # one edge later gives the state one step on, so an edge swapped for its neighbour is caught
    fref, data = dither_record(0x2B6C, k0, edges, skip=1)
    assert loop.dither_state(data, Supply(), fref, k0) != 0x2B6C


def test_dither_state_fails_on_a_short_or_stuck_record():
    k0, edges = 5, loop.STEP_EDGE + CYCLES + 1
    fref, data = dither_record(0x2B6C, k0, edges)
    short = {"time": data["time"][data["time"] < fref[-3]], "v(dith)": data["v(dith)"][data["time"] < fref[-3]]}
    with pytest.raises(loop.SimulationError):
        loop.dither_state(short, Supply(), fref, k0)
    with pytest.raises(ValueError):
        loop.dither_state({"time": data["time"], "v(dith)": data["v(dith)"] * 0}, Supply(), fref, k0)


def test_response_ends_on_the_last_reference_edge_with_a_clock_edge_after_it():
    k0 = 5
    fref = np.arange(k0 + 20) * loop.REFERENCE_PERIOD
    # the clock runs to 3 ns past edge k0 + 17, so that edge is the last one read
    ckv = np.arange(0, fref[k0 + 17] + 3e-9, loop.REFERENCE_PERIOD / loop.N)
    assert loop.response_end(fref, ckv, k0) == k0 + 17
    # a clock edge exactly on a reference edge does not count as after it
    assert loop.response_end(fref, ckv[ckv <= fref[k0 + 16]], k0) == k0 + 15


def test_response_end_fails_on_a_run_that_stopped_early():
    k0 = 5
    fref = np.arange(k0 + 20) * loop.REFERENCE_PERIOD
    ckv = np.arange(0, fref[k0 + 14] + 3e-9, loop.REFERENCE_PERIOD / loop.N)
    assert loop.MIN_RESPONSE == 14
    with pytest.raises(loop.SimulationError):
        loop.response_end(fref, ckv, k0)
    with pytest.raises(loop.SimulationError):
        loop.response_end(fref, np.array([]), k0)


def test_agreement_is_taken_against_the_model_in_both_orders():
    assert loop.agreement_pct(0.03, 0.02, loop.OVERSHOOT_RESOLUTION) == pytest.approx(50.0)
    assert loop.agreement_pct(0.02, 0.03, loop.OVERSHOOT_RESOLUTION) == pytest.approx(100 / 3)
    assert loop.agreement_pct(10.68, 8.64, loop.SETTLE_RESOLUTION) == pytest.approx(23.61, abs=0.01)


def test_agreement_with_a_zero_model_figure():
    assert loop.agreement_pct(0.0, 0.0, loop.OVERSHOOT_RESOLUTION) == 0.0
    assert loop.agreement_pct(0.0031, 0.0, loop.OVERSHOOT_RESOLUTION) > 20
