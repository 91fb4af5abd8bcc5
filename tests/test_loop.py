"""Exit status of the loop bench, which `make loop` reads from the run folder."""

import pytest

from clockgen.benches import loop
from clockgen.spice import SimulationError


@pytest.fixture
def folder(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    return tmp_path


def test_completed_bench_writes_zero(folder, monkeypatch):
    monkeypatch.setattr(loop, "bench", lambda setting, costs: 0)
    assert loop.main([]) == 0
    assert (folder / loop.STATUS_FILE).read_text() == "0\n"


def test_failed_run_writes_one(folder, monkeypatch):
    def bench(setting, costs):
        raise SimulationError("loop_relock: ngspice reported: Timestep too small")

    monkeypatch.setattr(loop, "bench", bench)
    assert loop.main([]) == 1
    assert (folder / loop.STATUS_FILE).read_text() == "1\n"


def test_unexpected_error_leaves_failure(folder, monkeypatch):
    def bench(setting, costs):
        raise RuntimeError("unparsed output")

    monkeypatch.setattr(loop, "bench", bench)
    with pytest.raises(RuntimeError):
        loop.main([])
    assert (folder / loop.STATUS_FILE).read_text() == "1\n"


def test_failures_counted_by_the_bench_write_one(folder, monkeypatch):
    monkeypatch.setattr(loop, "bench", lambda setting, costs: 1)
    assert loop.main([]) == 1
    assert (folder / loop.STATUS_FILE).read_text() == "1\n"
