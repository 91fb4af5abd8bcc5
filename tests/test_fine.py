"""Fine bench: its deck and the step figures from its log, with no simulator."""

import re
from pathlib import Path

import numpy as np
import pytest

from clockgen import fine

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PS = 1e-12


# synthetic log

VDD = 1.2
EDGE_TIME = 25e-12


def synthetic_delays():
    """(fall, rise) delays in ps of a fine stage whose steps are known.

    Varactor steps are 0.6 ps on the falling edge and 0.4 ps on the rising one, leg steps 0.3 and 0.9 ps. The
    step from F = 40 to 41 is 1.5 ps and the one from F = 200 to 201 is 0.25 ps.
    """
    fall, rise = [600.0], [650.0]
    for code in range(1, fine.CODES):
        if code <= fine.LEGS:
            step = (0.9, 0.6) if code == 41 else (0.6, 0.4)
        else:
            step = (0.05, 0.2) if code == 201 else (0.3, 0.9)
        fall.append(fall[-1] + step[0])
        rise.append(rise[-1] + step[1])
    return fall, rise


def synthetic_log(step=5e-12, rows_per_page=55):
    """A log as ngspice prints the deck's table, with tanh edges of fine_out at the synthetic delays."""
    fall, rise = synthetic_delays()
    crossings, levels = [], []
    for code in range(fine.CODES):
        start = fine.launch_time(code)
        crossings += [start + fall[code] * PS, start + fine.RISE_TO_FALL + rise[code] * PS]
        levels += [-1.0, 1.0]
    crossings, levels = np.array(crossings), np.array(levels)
    stop = fine.launch_time(fine.CODES - 1) + fine.RISE_TO_FALL + fine.TAIL
    time = np.arange(0.0, stop, step)
    nearest = np.clip(np.searchsorted(crossings, time - fine.PERIOD / 4), 0, len(crossings) - 1)
    value = VDD / 2 * (1 + np.tanh(levels[nearest] * (time - crossings[nearest]) / EDGE_TIME))
    value[time < crossings[0] - fine.PERIOD / 4] = VDD

    lines = ["Synthetic fine bench log, written by synthetic_log() in tests/test_fine.py", "",
             "Circuit: dco fine stage, fine_out delay over the 256 fine codes", "",
             f"No. of Data Rows : {len(time)}"]
    for index in range(len(time)):
        if index % rows_per_page == 0:
            lines += ["\f", "Index   time            v(fine_out)     v(vdd_fine)     ", "-" * 80]
        lines.append(f"{index}\t{time[index]:.10e}\t{value[index]:.10e}\t{VDD:.10e}\t")
    lines += ["", "Total elapsed time (seconds) = 612.031 ", "Total analysis time (seconds) = 598.4", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def good_log(tmp_path_factory):
    log = tmp_path_factory.mktemp("fine") / "run.log"
    log.write_text(synthetic_log())
    return log


def figures_of(path):
    lines, notes = fine.report(path)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}, notes


def test_known_steps(good_log):
    # A factor of 2, a single edge or a swapped segment would miss these by 0.2 ps or more.
    figures, notes = figures_of(good_log)
    assert figures["step_min_ps"] == pytest.approx(0.25, abs=0.01)
    assert figures["step_mean_varactor_ps"] == pytest.approx((127 * 1.0 + 1.5) / 128, abs=0.01)
    assert figures["step_mean_leg_ps"] == pytest.approx((126 * 1.2 + 0.25) / 127, abs=0.01)
    assert figures["step_max_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["step_ratio"] == pytest.approx(6.0, abs=0.3)
    assert figures["analysis_s"] == pytest.approx(598.4)
    assert notes == ["smallest step from F = 200 to 201"]


def test_crossings_between_time_points(good_log):
    # Each delay is its own edge's, to well under the 0.1 ps that the steps need, though no time point falls
    # on a crossing. A falling edge read for a rising one would be off by about 50 ps.
    found = fine.delays(*fine.samples(good_log.read_text()))
    fall, rise = synthetic_delays()
    for code in (0, 41, 127, 128, 200, 201, 255):
        assert found["fall", code] == pytest.approx(fall[code] * PS, abs=0.005 * PS)
        assert found["rise", code] == pytest.approx(rise[code] * PS, abs=0.005 * PS)


def test_edges_pair_by_code(good_log):
    # Each period is its own code's fall plus rise. A fall paired with the next code's rise would split the
    # 0.25 ps step over two codes and give 0.5 ps as the smallest.
    periods = fine.periods(fine.delays(*fine.samples(good_log.read_text())))
    assert periods[201] - periods[200] == pytest.approx(0.25 * PS, abs=0.01 * PS)


def periods_with_steps(steps):
    return 1.3e-9 + np.concatenate(([0.0], np.cumsum(steps))) * PS


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_smallest_step_in_either_order(first, second):
    steps = np.full(fine.CODES - 1, 1.0)
    steps[50], steps[180] = first, second
    result = fine.figures(periods_with_steps(steps))
    assert result["step_min_ps"] == pytest.approx(0.3, abs=1e-6)
    assert result["step_min_code"] == (50 if first < second else 180)
    assert result["step_ratio"] == pytest.approx(1 / 0.3, rel=1e-6)


def test_negative_step_is_printed_without_a_ratio():
    steps = np.full(fine.CODES - 1, 1.0)
    steps[128] = -0.4
    result = fine.figures(periods_with_steps(steps))
    assert result["step_min_ps"] == pytest.approx(-0.4, abs=1e-6)
    assert result["step_min_code"] == 128
    assert result["step_ratio"] is None
    assert "smallest step is" in result["ratio_note"]


# broken logs

@pytest.mark.parametrize("case, message", [
    ("fine_log_truncated.txt", "before the last code's edges"),
    ("fine_log_garbled.txt", "cannot read the row"),
    ("fine_log_failed.txt", "Error: measure  rise7"),
    ("fine_log_gap.txt", "misses rows"),
    ("fine_log_digits.txt", "fewer than 9 digits"),
    ("fine_log_absent.txt", "no such file"),
])
def test_broken_log_fails(case, message, capsys):
    assert fine.main([str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_unfinished_run_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"^Total analysis time.*$", "", synthetic_log(), flags=re.M))
    assert fine.main([str(log)]) == 1
    assert "did not finish" in capsys.readouterr().err


def test_missing_edge_fails(tmp_path):
    # fine_out held high through both edges of F = 77
    text = synthetic_log()
    start = fine.launch_time(77)
    rows = []
    for line in text.split("\n"):
        fields = line.split("\t")
        if len(fields) == 5 and start < float(fields[1]) < start + fine.PERIOD:
            fields[2] = f"{VDD:.10e}"
        rows.append("\t".join(fields))
    log = tmp_path / "run.log"
    log.write_text("\n".join(rows))
    with pytest.raises(fine.BenchError, match="no falling fine_out edge"):
        fine.report(log)


def test_post_needs_a_log(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fine.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_reads_run_log_in_signoff_dir(good_log, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_log.parent))
    assert fine.main([]) == 0
    assert "step_min_ps = 0.2" in capsys.readouterr().out


# deck

def test_committed_deck_is_generated():
    assert (ROOT / "benches" / "fine.sp").read_text() == fine.deck()


def test_decoder_levels():
    assert fine.levels(0) == ([0] * 128, [0] * 128)
    assert fine.levels(5) == ([1] * 5 + [0] * 123, [0] * 128)
    assert fine.levels(128) == ([1] * 128, [0] * 128)
    assert fine.levels(130) == ([1] * 128, [1] * 2 + [0] * 126)
    assert fine.levels(255) == ([1] * 128, [1] * 127 + [0])


def test_each_line_moves_once_at_its_code():
    text = fine.deck()
    for name, code in (("dcv0", 1), ("dcv127", 128), ("itp0", 129), ("itp126", 255)):
        line = re.search(rf"^B{name} s_{name} 0 (.*)$", text, re.M)[1]
        assert re.findall(r"time-([\d.]+)n", line) == [f"{(fine.launch_time(code) + fine.CHANGE) * 1e9:.6g}"]
    assert re.search(r"^Vitp127 s_itp127 0 0$", text, re.M)
    assert len(re.findall(r"^B(?:dcv|itp)\d+ ", text, re.M)) == 255


def test_measures_follow_the_launch_edges():
    # The rising launch gives a falling fine_out, so fall delays start at the rising launch.
    text = fine.deck()
    start = fine.launch_time(17)
    fall = re.search(r"^\.meas tran fall17 trig at=(\S+)n targ v\(fine_out\) val=\{vdd/2\} fall=1 td=(\S+)n$", text, re.M)
    rise = re.search(r"^\.meas tran rise17 trig at=(\S+)n targ v\(fine_out\) val=\{vdd/2\} rise=1 td=(\S+)n$", text, re.M)
    assert float(fall[1]) == pytest.approx(start * 1e9)
    assert float(rise[1]) == pytest.approx((start + fine.RISE_TO_FALL) * 1e9)
    assert len(re.findall(r"^\.meas tran (?:rise|fall)\d+ ", text, re.M)) == 2 * fine.CODES


def test_launch_is_high_from_rising_to_falling_launch():
    expression = re.search(r"^Blaunch s_launch 0 (.*)$", fine.deck(), re.M)[1]
    omega, middle, level, width = (float(number) for number in re.fullmatch(
        r"V=\{vdd\}\*0\.5\*\(1\+tanh\(\(cos\((\S+)\*\(time-(\S+)n\)\)-(\S+)\)/(\S+)\)\)", expression).groups())

    def launch(time):
        return 0.5 * (1 + np.tanh((np.cos(omega * (time - middle * 1e-9)) - level) / width))

    start = fine.launch_time(3)
    assert launch(start) == pytest.approx(0.5, abs=1e-3)
    assert launch(start + fine.RISE_TO_FALL) == pytest.approx(0.5, abs=1e-3)
    assert launch(start + fine.RISE_TO_FALL / 2) > 0.999
    assert launch(start - fine.FALL_TO_RISE / 2) < 0.001
    assert launch(start + fine.LAUNCH_EDGE / 2) - launch(start - fine.LAUNCH_EDGE / 2) == pytest.approx(0.8, abs=0.02)


def test_gain_grid_is_the_20_ps_deck_with_default_tolerances():
    """The model bench's sweep: 75 steps of 20 ps a code and no loosened tolerances, where the fine bench's
    deck has 40 steps of 37.5 ps with trtol = 100."""
    gain = fine.deck(max_step=fine.GAIN_STEP, options=fine.GAIN_OPTIONS)
    coarse = fine.deck()
    assert "\n.tran 2e-11 389.1n 0 2e-11\n.option acct\n" in gain
    assert "\n.tran 3.75e-11 389.1n 0 3.75e-11\n.option acct trtol=100 vntol=1e-4 abstol=1e-10\n" in coarse
    period = fine.RISE_TO_FALL + fine.FALL_TO_RISE
    assert round(period / fine.GAIN_STEP, 9) == 75 and round(period / fine.MAX_STEP, 9) == 40


# decks whose codes jump or repeat

def test_slots_read_in_order_of_launch(good_log):
    # Slot i is read at launch i whatever code it holds: the first five slots are codes 0 to 4 here, 1250 ps
    # and then 1.0 ps a code longer. A rise paired with the next slot's fall would be 1 ps off.
    periods = fine.slot_periods(*fine.samples(good_log.read_text()), 5)
    fall, rise = synthetic_delays()
    assert periods == pytest.approx([(fall[code] + rise[code]) * PS for code in range(5)], abs=0.005 * PS)
    assert periods[0] == pytest.approx(1250 * PS, abs=0.005 * PS)


def test_slots_beyond_the_table_or_none_fail(good_log):
    time, value, supply = fine.samples(good_log.read_text())
    with pytest.raises(fine.BenchError, match="before the last code's edges"):
        fine.slot_periods(time, value, supply, fine.CODES + 1)
    with pytest.raises(fine.BenchError, match="at least one code slot"):
        fine.slot_periods(time, value, supply, 0)


def test_a_slot_whose_edge_comes_before_its_launch_fails(good_log, monkeypatch):
    time, value, supply = fine.samples(good_log.read_text())
    monkeypatch.setattr(fine, "crossing", lambda time, value, level, start, stop, rising: start - 1e-12)
    with pytest.raises(fine.BenchError, match="slot 0: .* must be positive"):
        fine.slot_periods(time, value, supply, 3)
