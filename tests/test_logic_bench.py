"""Logic bench: reading the cocotb results and the reset record, and failing when a run can't be judged."""

import shutil
from pathlib import Path

import pytest

from clockgen import tables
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
    monkeypatch.setattr(logic, "check_tables", lambda: None)
    monkeypatch.setattr(logic, "simulate", lambda folder: run)

    assert logic.main() == 0
    out, err = capsys.readouterr()
    assert "failures = 1\n" in out
    assert "unknown_outputs = 3\n" in out
    assert "cases = 3\n" in out
    assert "MISS  lock_corner_typ_n_12" in err


def test_run_without_results_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "check_tables", lambda: None)
    monkeypatch.setattr(logic, "simulate", lambda folder: tmp_path)
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "check_tables", lambda: None)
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
    monkeypatch.setattr(logic, "check_tables", lambda: None)
    monkeypatch.setattr(logic, "sources", lambda: [broken])
    assert logic.main() == 1
    out, err = capsys.readouterr()
    assert "failures =" not in out
    assert "build of ctrl failed" in err


def copy_tree(root):
    """The tree's table sources and its three DCO tables."""
    names = [name for part in tables.SOURCES.values() for name in part]
    names += [f"tests/cases/dco_table_{corner}.json" for corner in tables.CORNERS]
    for name in names:
        target = root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((logic.ROOT / name).read_bytes())


def test_tables_of_the_tree_are_fresh_and_an_edited_fine_stage_makes_them_stale(tmp_path):
    copy_tree(tmp_path)
    logic.check_tables(tmp_path)

    netlist = tmp_path / "spice" / "dco_fine.sp"
    netlist.write_text(netlist.read_text().replace("\n", "\n* edited\n", 1))
    stale = r"dco_table_typ\.json is stale: .*dco_fine\.sp.*'make tables CORNER=typ'"
    with pytest.raises(logic.BenchError, match=stale):
        logic.check_tables(tmp_path)


def test_missing_table_fails(tmp_path):
    copy_tree(tmp_path)
    (tmp_path / "tests" / "cases" / "dco_table_typ.json").unlink()
    with pytest.raises(logic.BenchError, match="make tables CORNER=typ"):
        logic.check_tables(tmp_path)


def test_stale_table_stops_the_bench(tmp_path, monkeypatch, capsys):
    def stale():
        raise logic.BenchError("dco_table_slow.json is stale: run 'make tables CORNER=slow'")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "check_tables", stale)
    monkeypatch.setattr(logic, "simulate", lambda folder: pytest.fail("the bench simulated on a stale table"))
    assert logic.main() == 1
    out, err = capsys.readouterr()
    assert "failures =" not in out
    assert "make tables CORNER=slow" in err
