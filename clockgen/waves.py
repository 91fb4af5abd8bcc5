"""Waveforms written by ngspice."""

import math
from pathlib import Path

import numpy as np


class WavesError(ValueError):
    pass


def read_wrdata(path):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into {name: array}, with the scale as 'time'."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WavesError(f"{path}: cannot read waveform file ({error.strerror})") from None

    # Header
    lines = text.split("\n")
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise WavesError(f"{path}:1: empty waveform file")
    header_line, names = numbered[0]
    if names[0] != "time":
        raise WavesError(f"{path}:{header_line}: scale is {names[0]!r}, expected 'time' from a transient run")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WavesError(f"{path}:{header_line}: vector {repeated[0]!r} appears twice in the header")

    # Rows
    rows = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(names):
            raise WavesError(f"{path}:{number}: {len(tokens)} values, expected {len(names)}")
        row = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise WavesError(f"{path}:{number}: {token!r} is not a number") from None
            if not math.isfinite(value):
                raise WavesError(f"{path}:{number}: {token!r} is not a finite number")
            row.append(value)
        rows.append(row)
    if not rows:
        raise WavesError(f"{path}:{header_line}: header without data rows")

    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}
