"""Closed-loop deck pieces: reference timing and the fine-code tables that stand in for the encoder."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from clockgen.benches import loopdeck

ROOT = Path(__file__).resolve().parent.parent


def test_late_reference_edges_move_from_their_edge_on():
    plain = loopdeck.reference_edges(8)
    late = loopdeck.reference_edges(8, late_from=3, late=1e-9)
    assert late[:3] == plain[:3]
    assert all(abs((b - a) - 1e-9) < 1e-18 for a, b in zip(plain[3:], late[3:]))
    assert abs(plain[1] - plain[0] - 20e-9) < 1e-18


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
