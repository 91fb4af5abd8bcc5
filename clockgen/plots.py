"""Datasheet plots from bench run folders: python3 -m clockgen.plots dco|lock|relock RUN_FOLDER OUT_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, waves  # noqa: E402
from .benches.loopdeck import REFERENCE_PERIOD  # noqa: E402

N = 12


def periods_table(path):
    """{name: periods in ps} and the header line of a dco bench's dco_periods.txt."""
    lines = Path(path).read_text().split("\n")
    table = {}
    for line in lines[1:]:
        if line.strip():
            name, *values = line.split()
            table[name] = np.array([float(value) for value in values])
    if not table:
        raise ValueError(f"{path} holds no periods")
    return lines[0].lstrip("# "), table


def tuning(dco_folder, out):
    title, table = periods_table(Path(dco_folder) / "dco_periods.txt")
    figure, (coarse, fine) = plt.subplots(1, 2, figsize=(8, 3.2))
    for name in ("coarse_f0", "coarse_f128", "coarse_f255"):
        coarse.plot(range(16), 1e6 / table[name], marker=".", label=f"F = {name.removeprefix('coarse_f')}")
    coarse.set(xlabel="coarse code K", ylabel="frequency (MHz)")
    coarse.legend()
    if "fine_stage" not in table:
        raise ValueError("the dco bench's table holds no fine_stage sweep")
    delays = table["fine_stage"]
    fine.plot(range(256), delays - delays[0], linewidth=1)
    fine.set(xlabel="fine code F", ylabel="period change from F = 0 (ps)")
    figure.suptitle(f"DCO tuning, coarse in the open ring, fine through the extracted fine stage "
                    f"({title.split(',')[0]})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def lock(loop_folder, vdd, out):
    data = waves.read_wrdata(Path(loop_folder) / "loop_lock.dat")
    fref = measure.crossings(data["time"], data["v(fref)"], vdd / 2, "rise")
    clk = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rise")
    fref = fref[(fref > clk[0]) & (fref < clk[-1])]
    error = measure.phase_error_ui(fref, clk, N) * REFERENCE_PERIOD / N * 1e12
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(range(1, len(error) + 1), error - error.mean(), marker="o")
    axis.set(xlabel="reference edge", ylabel="phase error at CLK_OUT (ps)",
             title="Lock at typical, lock run, N = 12")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def relock(relock_folder, vdd, out):
    """CKV's delay after the 1 ns reference step of the relock run, from the wake edge k0 on."""
    data = waves.read_wrdata(Path(relock_folder) / "loop_relock.dat")
    fref = measure.crossings(data["time"], data["v(fref)"], vdd / 2, "rise")
    ckv = measure.crossings(data["time"], data["v(ckv)"], vdd / 2, "rise")
    lock_flag = measure.crossings(data["time"], data["v(lock)"], vdd / 2, "rise")
    # k0 is the first reference edge after which CKV runs
    k0 = int(np.searchsorted(fref, ckv[0])) - 1
    reference = fref[k0 + 1:]
    reference = reference[reference < ckv[-1]]
    phase = measure.phase_error_ui(reference, ckv, N)
    response = (1e-9 - (phase[1:] - phase[0]) * REFERENCE_PERIOD / N) * 1e12
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(range(2, len(response) + 2), response, marker="o", label="CKV delay")
    axis.axhline(1000, color="gray", linewidth=0.8)
    axis.axhspan(900, 1100, color="gray", alpha=0.15, label="10 % band")
    if len(lock_flag):
        axis.axvline(int(np.searchsorted(fref, lock_flag[0])) - 1 - k0, color="green", linestyle="--",
                     label="lock flag")
    axis.set(xlabel="reference edges after the wake edge k0", ylabel="delay after the step (ps)",
             title="Relock from standby at typical, N = 12")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    plots = {"dco": (tuning, "dco_tuning_typ.png"), "lock": (lock, "lock_typ.png"), "relock": (relock, "relock_typ.png")}
    if len(argv) != 3 or argv[0] not in plots:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    function, name = plots[argv[0]]
    if argv[0] == "dco":
        function(argv[1], out / name)
    else:
        function(argv[1], 1.2, out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
