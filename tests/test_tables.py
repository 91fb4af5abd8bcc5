"""DCO tables: rows from the coarse runs and the fine stage, and the source hashes."""

import numpy as np
import pytest

from clockgen import tables
from clockgen.benches import dco

NS = 1e-9
PS = 1e-12


def fine_delays():
    # uneven steps, 1 ps in the varactors and 2 ps in the legs
    return np.concatenate([np.arange(128) * PS, 127 * PS + np.arange(1, 129) * 2 * PS]) + 0.5 * NS


def test_rows_follow_the_fine_stage_at_each_coarse_code():
    delays = fine_delays()
    offsets = 1.0 * NS + np.arange(dco.COARSE_CODES) * 0.2 * NS
    coarse = {f: offsets + delays[f] for f in dco.COARSE_FINE_CODES}
    rows, residual = tables.stage_rows(coarse, delays)
    assert residual < 1e-18
    assert rows[0][0] == pytest.approx(1.5 * NS, abs=1e-18)
    assert rows[3][255] == pytest.approx(1.6 * NS + 0.5 * NS + 383 * PS, abs=1e-18)
    assert rows[3][128] - rows[3][127] == pytest.approx(2 * PS, abs=1e-18)
    assert rows[3][1] - rows[3][0] == pytest.approx(1 * PS, abs=1e-18)


def test_rows_take_the_mean_offset_in_either_order():
    delays = fine_delays()
    offsets = np.full(dco.COARSE_CODES, 1.0 * NS)
    low = {0: offsets + delays[0], 128: offsets + delays[128] + 3 * PS, 255: offsets + delays[255]}
    high = {255: low[255], 0: low[0], 128: low[128]}
    for coarse in (low, high):
        rows, residual = tables.stage_rows(coarse, delays)
        assert rows[0][0] - delays[0] == pytest.approx(1.0 * NS + 1 * PS, abs=1e-18)
        assert residual == pytest.approx(2 * PS, abs=1e-18)


@pytest.mark.parametrize("delays", [fine_delays()[:200], np.append(fine_delays()[:-1], np.nan)])
def test_garbled_fine_stage_fails(delays):
    coarse = {f: np.full(dco.COARSE_CODES, 1.0 * NS) for f in dco.COARSE_FINE_CODES}
    with pytest.raises(ValueError):
        tables.stage_rows(coarse, delays)


def test_garbled_coarse_run_fails():
    coarse = {f: np.full(dco.COARSE_CODES, 1.0 * NS) for f in dco.COARSE_FINE_CODES}
    coarse[128] = coarse[128][:15]
    with pytest.raises(ValueError):
        tables.stage_rows(coarse, fine_delays())


def test_reversed_steps_are_listed():
    assert tables.reversed_steps({2: {0: 1.0, 1: 2.0, 2: 2.0, 3: 1.5}}) == [[2, 1, 2], [2, 2, 3]]


def copy_sources(root):
    for part in tables.SOURCES.values():
        for name in part:
            target = root / name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes((tables.spice.ROOT / name).read_bytes())


def test_hash_names_the_part_and_the_command(tmp_path):
    copy_sources(tmp_path)
    table = {"sources": tables.sources(tmp_path)}
    tables.check_sources(table, "slow", tmp_path)

    (tmp_path / "spice" / "tdc.sp").write_text((tmp_path / "spice" / "tdc.sp").read_text() + "* edited\n")
    with pytest.raises(tables.StaleTable, match=r"spice/tdc\.sp changed .* --corner slow --part tdc"):
        tables.check_sources(table, "slow", tmp_path)

    (tmp_path / "layout" / "dco_fine.py").write_text("# edited\n")
    with pytest.raises(tables.StaleTable, match=r"make tables CORNER=slow"):
        tables.check_sources(table, "slow", tmp_path)


@pytest.mark.parametrize("table", [{}, {"sources": "abc"}, {"sources": {"dco": {"files": [], "sha256": ""}}}, []])
def test_missing_hashes_fail(tmp_path, table):
    copy_sources(tmp_path)
    with pytest.raises(tables.StaleTable, match="make tables CORNER=typ"):
        tables.check_sources(table, "typ", tmp_path)


def test_missing_source_fails(tmp_path):
    copy_sources(tmp_path)
    table = {"sources": tables.sources(tmp_path)}
    (tmp_path / "spice" / "dco_core.sp").unlink()
    with pytest.raises(tables.StaleTable, match="dco_core.sp is missing"):
        tables.check_sources(table, "typ", tmp_path)
