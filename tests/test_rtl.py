"""Control logic: compile every source in Icarus and run the directed testbenches."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BENCH_FOLDER = ROOT / "tests" / "rtl"
BENCHES = ["tb_tdc_decoder", "tb_sigma_delta", "tb_code_encoder", "tb_ctrl_modes", "tb_ctrl_loop", "tb_ctrl_reset"]


def tool(name):
    # A missing simulator fails the test instead of skipping it.
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_design(top, extra, output):
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(output), *map(str, SOURCES), *extra],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"iverilog failed for {top}:\n{result.stdout}{result.stderr}"
    return result.stdout + result.stderr


def test_sources_present():
    names = {path.stem for path in SOURCES}
    assert {"ctrl", "control_registers", "clock_gate", "tdc_decoder", "phase_detector", "period_estimator",
            "reciprocal", "pi_filter", "sigma_delta", "code_encoder", "dither_prbs"} <= names


def test_ctrl_compiles_without_warnings(tmp_path):
    assert compile_design("ctrl", [], tmp_path / "ctrl.vvp") == ""


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench, tmp_path):
    source = BENCH_FOLDER / f"{bench}.sv"
    assert source.is_file(), f"missing testbench {source}"
    image = tmp_path / f"{bench}.vvp"
    compile_design(bench, [source], image)

    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600,
                            cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"{bench} exited with {result.returncode}:\n{log}"
    assert "FAIL" not in log and "FATAL" not in log and "ERROR" not in log, log
    assert f"PASS {bench}" in log, f"{bench} gave no verdict:\n{log}"
