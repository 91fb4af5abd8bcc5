"""DCO bench pieces that need no simulator: slot timing, estimates, calibration code, run costs and samples."""

import numpy as np
import pytest

from clockgen import spice
from clockgen.benches import dco

NS = 1e-9
PS = 1e-12


def estimate(rise, fall, va_f=0.4 * NS):
    return {"rise": rise, "fall": fall, "va_r": va_f, "va_f": va_f}


def fine_slots(estimates, pulse=0.3 * NS):
    codes = [(4, f) for f in range(len(estimates))]
    reach = [None] + [e["va_f"] for e in estimates[1:]]
    return dco._pipeline(codes, estimates, pulse, reach)


def test_pulses_grow_by_the_largest_difference_in_the_run():
    # A fall 0.2 ns slower than its rise lengthens every high pulse by 0.2 ns, a rise 0.3 ns slower every low one.
    late = 0.7 * NS
    for order in (1, -1):
        estimates = [estimate(0.5 * NS, 0.7 * NS, late), estimate(0.9 * NS, 0.6 * NS, late)][::order]
        slots, _ = fine_slots(estimates)
        for slot in slots:
            assert slot.rise - slot.fall == pytest.approx(0.5 * NS, abs=0.01 * PS)
        assert slots[1].fall - slots[0].rise == pytest.approx(0.6 * NS, abs=0.01 * PS)


def test_code_waits_until_the_edge_before_has_left_fout():
    # A rise of 1 ns against a fin-to-va delay of 0.4 ns puts each launch 0.73 ns after the rise before it.
    slots, stop = fine_slots([estimate(1.0 * NS, 1.0 * NS)] * 3)
    for before, after in zip(slots, slots[1:]):
        assert after.change == pytest.approx(before.rise + 1.0 * NS + dco.GUARD, abs=0.01 * PS)
        assert after.fall - before.rise == pytest.approx(1.0 * NS - 0.4 * NS + dco.GUARD + dco.SETTLE, abs=0.01 * PS)
    assert stop == pytest.approx(slots[-1].rise + 1.3 * NS, abs=0.01 * PS)


def test_interpolation_is_linear_in_both_codes():
    table = {(0, 0): {"rise": 1.0}, (0, 255): {"rise": 3.0}, (15, 0): {"rise": 4.0}, (15, 255): {"rise": 6.0}}
    assert dco._interpolate(table, 5, 51)["rise"] == pytest.approx(1.0 + 1.0 + 0.4)


def test_calibration_code_is_nearest_f21_in_either_order():
    low = 1.5 * NS + np.arange(16) * 0.2 * NS
    high = low + 0.3 * NS
    # 2 ns lies at F = 21 of K = 2 and at F = 170 of K = 3
    low[2], high[2] = 2 * NS - 24.7 * PS, 2 * NS + 275.3 * PS
    low[3], high[3] = 2 * NS - 200 * PS, 2 * NS + 100 * PS
    assert dco.calibration_code(low, high) == 2
    low[2], low[3] = low[3], low[2]
    high[2], high[3] = high[3], high[2]
    assert dco.calibration_code(low, high) == 3


def test_calibration_code_fails_without_a_range_at_the_target():
    low = np.full(16, 2.5 * NS)
    with pytest.raises(spice.SimulationError):
        dco.calibration_code(low, low + 0.3 * NS)


class Folder:
    folder = "unused"


def test_each_run_logs_its_cpu_and_points(monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("x = 1\nNo. of Data Rows : 6144\n", 111.2))
    log, seconds = dco._simulate(".tran 2e-11 9.7911e-08 0 2e-11\n", Folder(), "dco_coarse")
    assert seconds == 111.2
    assert "dco_coarse: 111.2 s CPU, 6144 accepted points, 97.9 ns" in capsys.readouterr().err


def test_a_log_without_its_point_count_fails(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("x = 1\nNo. of Data Rows: \n", 1.0))
    with pytest.raises(spice.SimulationError):
        dco._simulate(".tran 2e-11 1e-08 0 2e-11\n", Folder(), "dco_fine")


def fine_periods(dip=0.0):
    """1 ps a code over the varactors and 0.6 ps over the legs, with a rise dip ps early at F = 100."""
    periods = 2.0 * NS + np.minimum(np.arange(256), 128) * 1.0 * PS + np.maximum(np.arange(256) - 128, 0) * 0.6 * PS
    periods[100] -= dip * PS
    return periods


def fake_bench(monkeypatch, tmp_path, seed, dip=1.5):
    """Stand-ins for every run, with coarse periods of 200 ps steps and a fine range of 300 ps."""
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_CORNER", "typ"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, value)
    calls = {"rings": [], "fine_sweeps": 0}

    def ring(setting, k, f, **options):
        calls["rings"].append((k, f))
        ring.cpu_s = 10.0
        return 1.0 * NS + k * 0.2 * NS + f * 0.3 * NS / 255

    def row(k, f):
        half = (1.0 * NS + k * 0.2 * NS + f * 0.3 * NS / 255) / 2
        return {"rise": half, "fall": half, "va_r": 0.4 * NS, "va_f": 0.4 * NS, "tap_r": 0.1 * NS, "tap_f": 0.1 * NS}

    def pilot(setting, name, codes, bounds):
        return [row(k, f) for k, f in codes], 20.0

    def coarse(setting, name, fines, table, shortest):
        return {f: [row(k, f) for k in range(16)] for f in fines}, 100.0

    def fine(setting):
        calls["fine_sweeps"] += 1
        return fine_periods(dip), 200.0

    for name, function in (("ring_period", ring), ("_pilot", pilot), ("_coarse_runs", coarse),
                           ("fine_stage_sweep", fine)):
        monkeypatch.setattr(dco, name, function)
    return calls


def test_corner_run_prints_every_row(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, "")
    assert dco.main() == 0
    printed = capsys.readouterr()
    assert calls["rings"] == [(0, 0), (15, 255)]
    assert calls["fine_sweeps"] == 1
    for line in ("fmax_mhz = 1000.00", "fmin_mhz = 232.56", "overlap_pct = 50.00", "cpu_s = 340.0",
                 "step_mean_varactor_ps = 1.0000", "step_mean_leg_ps = 0.6000"):
        assert line in printed.out
    # A period 1.5 ps short at F = 100 makes the step into it -0.5 ps and the step out of it 2.5 ps.
    assert "step_min_ps = -0.5000" in printed.out
    assert "step_ratio" not in printed.out
    assert "no step_ratio: the fine step from F = 99 to 100 is -0.5000 ps" in printed.err


def test_mismatch_sample_measures_only_the_steps(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, "3", dip=0.0)
    assert dco.main() == 0
    printed = capsys.readouterr().out
    assert calls["rings"] == []
    for line in ("step_min_ps = 0.6000", "step_mean_varactor_ps = 1.0000", "step_mean_leg_ps = 0.6000",
                 "step_ratio = 1.667", "cpu_s = 320.0"):
        assert line in printed
    assert "fmax_mhz" not in printed and "fmin_mhz" not in printed and "overlap_pct" not in printed


@pytest.mark.parametrize("order", [1, -1])
def test_step_ratio_line_is_largest_over_smallest_step(order):
    steps = np.array([1.0, 2.5, 1.0, 0.5, 1.0])[::order] * PS
    periods = 2 * NS + np.concatenate(([0.0], np.cumsum(steps)))
    assert dco.step_ratio_line(periods) == "step_ratio = 5.000"


def test_step_ratio_line_names_a_flat_or_reversed_step():
    assert dco.step_ratio_line(np.array([2.0, 3.0, 3.0, 4.0]) * PS) == \
        "no step_ratio: the fine step from F = 1 to 2 is 0.0000 ps"
    assert dco.step_ratio_line(np.array([2.0, 3.0, 4.0, 3.5, 3.7]) * PS) == \
        "no step_ratio: the fine step from F = 2 to 3 is -0.5000 ps"


def test_step_ratio_line_refuses_a_garbled_sweep():
    with pytest.raises(ValueError, match="not finite"):
        dco.step_ratio_line(np.array([2.0, np.nan, 4.0]) * PS)
    with pytest.raises(ValueError, match="1 entries"):
        dco.step_ratio_line(np.array([2.0]) * PS)


class Corner:
    def preamble(self, title):
        return f"{title}\n.include header\n.include cells\n"

    folder = "unused"


def test_fine_stage_sweep_runs_the_fine_deck_on_the_corner_cells(monkeypatch):
    decks, grids = [], []
    monkeypatch.setattr(dco.fine_stage, "deck", lambda **grid: grids.append(grid) or
                        "title\n.include $ROOT/spice/dco_core.sp\n.include $ROOT/spice/dco_fine.sp\nbody\n")
    monkeypatch.setattr(dco.spice, "run", lambda text, folder, name: (decks.append(text) or "log", 3.0))
    monkeypatch.setattr(dco.fine_stage, "samples", lambda log: (np.array([0.0, 1e-9]), None, None))
    monkeypatch.setattr(dco.fine_stage, "delays", lambda time, value, supply: {("rise", 0): 1.0, ("fall", 0): 2.0})
    monkeypatch.setattr(dco.fine_stage, "periods", lambda found: np.array([found["rise", 0] + found["fall", 0]]))
    periods, seconds = dco.fine_stage_sweep(Corner())
    assert decks == ["title\n.include header\n.include cells\nbody\n"]
    assert list(periods) == [3.0] and seconds == 3.0
    # all 256 codes on the fine bench's grid unless the caller asks for another
    assert list(grids[0].pop("codes")) == list(range(256))
    assert grids == [{"max_step": dco.fine_stage.MAX_STEP, "options": dco.fine_stage.OPTIONS, "title": None}]
    dco.fine_stage_sweep(Corner(), 2e-11, "")
    assert grids[1]["max_step"] == 2e-11 and grids[1]["options"] == ""


def test_fine_stage_sweep_of_some_slots_returns_each_slot_in_order(monkeypatch, capsys):
    grids, names = [], []
    monkeypatch.setattr(dco.fine_stage, "deck", lambda **grid: grids.append(grid) or
                        "title\n.include $ROOT/spice/dco_core.sp\n.include $ROOT/spice/dco_fine.sp\nbody\n")
    monkeypatch.setattr(dco.spice, "run", lambda text, folder, name: (names.append(name) or "log", 4.0))
    monkeypatch.setattr(dco.fine_stage, "samples", lambda log: (np.array([0.0, 1e-9]), "value", "supply"))
    monkeypatch.setattr(dco.fine_stage, "slot_periods",
                        lambda time, value, supply, count: np.arange(count) * 1e-12 + 5e-10)
    periods, seconds = dco.fine_stage_sweep(Corner(), 2e-11, "", codes=[40, 41, 96, 96], name="model_fine_0")
    assert grids[0]["codes"] == [40, 41, 96, 96]
    assert grids[0]["title"] == "DCO fine stage, 4 code slots from F = 40"
    assert names == ["model_fine_0"] and seconds == 4.0
    assert list(periods) == pytest.approx([5e-10, 5.01e-10, 5.02e-10, 5.03e-10])
    assert "model_fine_0: 4.0 s CPU" in capsys.readouterr().err


def test_fine_stage_sweep_refuses_a_deck_with_other_includes(monkeypatch):
    monkeypatch.setattr(dco.fine_stage, "deck", lambda **grid: "title\n.include cells.sp\nbody\n")
    with pytest.raises(dco.spice.SimulationError, match="no longer includes"):
        dco.fine_stage_sweep(Corner())
