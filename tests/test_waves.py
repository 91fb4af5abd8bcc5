from pathlib import Path

import numpy as np
import pytest

from clockgen.waves import WavesError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_vectors_by_name():
    waves = read_wrdata(CASES / "wrdata_good.txt")
    assert list(waves) == ["time", "v(ckv)", "v(fref_b)"]
    np.testing.assert_array_equal(waves["time"], [0, 0.5e-9, 1e-9, 1.5e-9])
    np.testing.assert_array_equal(waves["v(ckv)"], [0, 1.2, 0, 1.2])
    np.testing.assert_array_equal(waves["v(fref_b)"], [1.2, 1.2, 0, 0])


def test_missing_file():
    with pytest.raises(WavesError, match="no_such_run.txt"):
        read_wrdata(CASES / "no_such_run.txt")


def test_empty_file():
    with pytest.raises(WavesError, match=r"wrdata_empty.txt:1: empty"):
        read_wrdata(CASES / "wrdata_empty.txt")


def test_header_without_rows():
    with pytest.raises(WavesError, match=r"wrdata_header_only.txt:1: header without data"):
        read_wrdata(CASES / "wrdata_header_only.txt")


def test_truncated_row():
    with pytest.raises(WavesError, match=r"wrdata_truncated.txt:4: 2 values, expected 3"):
        read_wrdata(CASES / "wrdata_truncated.txt")


def test_garbled_token():
    with pytest.raises(WavesError, match=r"wrdata_token.txt:3: '1.2000000\?e\+00' is not a number"):
        read_wrdata(CASES / "wrdata_token.txt")


def test_nan_token():
    with pytest.raises(WavesError, match=r"wrdata_nan.txt:3: 'nan' is not a finite number"):
        read_wrdata(CASES / "wrdata_nan.txt")


def test_error_is_a_value_error():
    assert issubclass(WavesError, ValueError)
