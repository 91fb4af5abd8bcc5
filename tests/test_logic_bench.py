"""Logic bench: reading the cocotb results and the reset record, and failing when a run can't be judged."""

import shutil
from pathlib import Path

import pytest

from clockgen.benches import logic

CASES = Path(__file__).resolve().parent / "cases"


def test_one_miss_counts_one():
    cases = logic.read_results(CASES / "logic_results_one_miss.xml")
    assert len(cases) == 3
    assert [name for name, passed, _ in cases if not passed] == ["lock_corner_typ_n_12"]
    assert cases[1][2] == "lock typ N = 12: no lock within 1000 cycles of the start write"


def test_error_counts_as_miss():
    cases = logic.read_results(CASES / "logic_results_error.xml")
    assert [name for name, passed, _ in cases if not passed] == ["band_search_run_low_corner_typ"]
    assert [name for name, passed, _ in cases if passed] == ["reset_outputs_known"]


@pytest.mark.parametrize("name", ["logic_results_missing.xml", "logic_results_truncated.xml",
                                  "logic_results_no_case.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(logic.BenchError):
        logic.read_results(CASES / name)


def test_unknown_count():
    assert logic.read_unknown(CASES / "logic_unknown_three.json") == 3


@pytest.mark.parametrize("name", ["logic_unknown_missing.json", "logic_unknown_garbled.json",
                                  "logic_results_one_miss.xml"])
def test_unreadable_unknown_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_unknown(CASES / name)


def test_figures_and_misses_printed(tmp_path, monkeypatch, capsys):
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASES / "logic_results_one_miss.xml", run / logic.RESULTS)
    shutil.copy(CASES / "logic_unknown_three.json", run / logic.UNKNOWN_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda folder: run)

    assert logic.main() == 0
    out, err = capsys.readouterr()
    assert "failures = 1\n" in out
    assert "unknown_outputs = 3\n" in out
    assert "cases = 3\n" in out
    assert "MISS  lock_corner_typ_n_12" in err


def test_run_without_results_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda folder: tmp_path)
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    assert logic.main() == 1
    out, err = capsys.readouterr()
    assert "failures =" not in out
    assert "iverilog is not installed" in err


def test_build_failure_fails(tmp_path, monkeypatch, capsys):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    broken = tmp_path / "ctrl.sv"
    broken.write_text("module ctrl (input logic a; endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "sources", lambda: [broken])
    assert logic.main() == 1
    out, err = capsys.readouterr()
    assert "failures =" not in out
    assert "build of ctrl failed" in err
