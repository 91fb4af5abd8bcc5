"""DCO tables for the logic bench: every coarse and fine code from the dco bench's own runs at one corner,
with the TDC step, and a hash of the netlists that made each part."""

import argparse
import hashlib
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import spice
from .benches import dco, model as bench
from .benches.common import Setting
from .model import DcoTable

COMMAND = "python3 -m clockgen.tables --corner {corner}"
MAKE = {"dco": "make tables CORNER={corner}", "tdc": "python3 -m clockgen.tables --corner {corner} --part tdc"}
OUTPUT = spice.ROOT / "tests" / "cases" / "dco_table_{corner}.json"
CORNERS = ("typ", "slow", "fast")

# Files that each part of a table is simulated from. The fine stage is simulated from its extracted
# netlist, which is made from the layout script, so the script is hashed in place of the netlist that build/
# holds. dco.sp is not simulated by the open ring, but it wires the two stages, so an edit there is taken
# to change the ring too.
SOURCES = {
    "dco": ("spice/dco_core.sp", "spice/dco_fine.sp", "spice/dco.sp", "layout/dco_fine.py"),
    "tdc": ("spice/tdc.sp",),
}


class StaleTable(RuntimeError):
    pass


def digest(part, root=spice.ROOT):
    """SHA-256 over the path and contents of every file of one part."""
    hasher = hashlib.sha256()
    for name in SOURCES[part]:
        path = Path(root, name)
        if not path.is_file():
            raise StaleTable(f"{name} is missing, so the table's {part} part can't be checked")
        hasher.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return hasher.hexdigest()


def sources(root=spice.ROOT):
    return {part: {"files": list(SOURCES[part]), "sha256": digest(part, root)} for part in SOURCES}


def check_sources(table, corner, root=spice.ROOT):
    """Raise StaleTable naming the command to rerun when the tree's files no longer hash as the table records."""
    recorded = table.get("sources") if isinstance(table, dict) else None
    if not isinstance(recorded, dict):
        raise StaleTable(f"dco_table_{corner}.json records no source hashes; run '{MAKE['dco'].format(corner=corner)}'")
    stale = []
    for part in SOURCES:
        entry = recorded.get(part)
        if not isinstance(entry, dict) or entry.get("files") != list(SOURCES[part]):
            stale.append(f"the {part} part lists other files than {', '.join(SOURCES[part])}; "
                         f"run '{MAKE['dco'].format(corner=corner)}'")
        elif entry.get("sha256") != digest(part, root):
            stale.append(f"{', '.join(SOURCES[part])} changed since the {part} part was made; "
                         f"run '{MAKE[part].format(corner=corner)}'")
    if stale:
        raise StaleTable(f"dco_table_{corner}.json is stale: " + "; ".join(stale))


def corner_setting(corner, folder):
    """Header and cell netlist as sign-off writes them for a bench run at this corner."""
    folder.mkdir(parents=True, exist_ok=True)
    entry = spice.corner(corner)
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n" + spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("* The cells of the DCO tables\n" + spice.cell_netlists())
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                      SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(entry["vdd"]), SIGNOFF_TEMP=str(entry["temp"]))
    return Setting()


def stage_rows(coarse, delays):
    """Periods of every code: the fine stage's delays, moved at each K onto its coarse runs.

    Only the fine stage and its drivers' load change with F, so the fine stage's delays step as the ring
    period does, and each K differs from them by a constant. That constant is the mean difference at the
    coarse runs' fine codes. Returns the rows and the largest distance of a coarse run from its row.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (dco.FINE_CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"{delays.size} fine-stage delays, {dco.FINE_CODES} finite ones expected")
    codes = sorted(coarse)
    measured = np.array([np.asarray(coarse[f], dtype=float) for f in codes])
    if measured.shape != (len(codes), dco.COARSE_CODES) or not np.all(np.isfinite(measured)):
        raise ValueError(f"coarse runs of shape {measured.shape}, {dco.COARSE_CODES} finite periods each expected")
    offsets = (measured - delays[codes][:, None]).mean(axis=0)
    rows = offsets[:, None] + delays[None, :]
    residual = float(np.max(np.abs(rows[:, codes].T - measured)))
    return {k: {f: float(rows[k, f]) for f in range(dco.FINE_CODES)} for k in range(dco.COARSE_CODES)}, residual


def reversed_steps(periods):
    found = []
    for k, row in periods.items():
        codes = sorted(row)
        found += [[k, a, b] for a, b in zip(codes, codes[1:]) if row[b] <= row[a]]
    return found


def build_dco(corner, setting, runs):
    coarse = {}
    for fine in dco.COARSE_FINE_CODES:
        coarse[fine] = dco.coarse_sweep(setting, fine)
        runs.add(f"dco_coarse_f{fine}", dco.coarse_sweep.cpu_s, [f"dco_coarse_f{fine}_pilot", f"dco_coarse_f{fine}"])
    delays, seconds = dco.fine_stage_sweep(setting)
    runs.add("dco_fine_stage", seconds, ["dco_fine_stage"])
    periods, residual = stage_rows(coarse, delays)
    return {
        "source": "coarse runs of the dco bench (open ring, rise plus fall) at F = "
                  f"{', '.join(map(str, dco.COARSE_FINE_CODES))}, fine steps from the fine stage's own deck at a "
                  f"{dco.fine_stage.MAX_STEP * 1e12:g} ps step limit, fine stage "
                  f"{'extracted from its layout' if spice.drawn('dco_fine') else 'schematic'}, other blocks schematic",
        "calibration_code": dco.calibration_code(coarse[0], coarse[dco.FINE_CODES - 1]),
        "coarse_runs": {str(f): [float(p) for p in row] for f, row in coarse.items()},
        "fine_stage_s": [float(d) for d in delays],
        "anchor_residual_s": residual,
        "reversed_steps": reversed_steps(periods),
        "periods": {str(k): {str(f): p for f, p in sorted(row.items())} for k, row in sorted(periods.items())},
    }


def build_tdc(setting, runs):
    tap, dither, taps = bench.tdc_step(setting, runs)
    return {"tap_s": tap, "dither_s": dither, "taps": taps}


def build(corner, folder, parts):
    path = OUTPUT.with_name(OUTPUT.name.format(corner=corner))
    hashes = sources()
    setting = corner_setting(corner, folder)
    runs = bench.Runs(setting.folder)
    started = time.time()

    # A part not rerun is kept from the table in the tree, hash and all.
    partial = set(parts) != set(SOURCES)
    table = json.loads(path.read_text()) if partial else {}
    if partial and not isinstance(table.get("sources"), dict):
        raise ValueError(f"{path.name} records no source hashes, so every part must be rerun")
    table.update(generated=f"generated by '{COMMAND.format(corner=corner)}'; do not edit",
                 command=COMMAND.format(corner=corner), corner=corner)
    table.setdefault("sources", {})
    table.setdefault("cpu_s", {})
    table.setdefault("points", {})
    # The TDC part takes seconds, so it runs first and a broken tdc cell stops the run early.
    for part in sorted(parts, reverse=True):
        table.update(build_dco(corner, setting, runs) if part == "dco" else build_tdc(setting, runs))
        table["sources"][part] = hashes[part]
    for name, seconds, points in runs.rows:
        table["cpu_s"][name] = round(seconds, 1)
        table["points"][name] = points
    DcoTable.from_dict(table, allow_reversed=True)

    order = ["generated", "command", "corner", "sources", "source", "calibration_code", "tap_s", "dither_s", "taps",
             "anchor_residual_s", "reversed_steps", "cpu_s", "points", "coarse_runs", "fine_stage_s", "periods"]
    path.write_text(json.dumps({key: table[key] for key in order if key in table}, indent=1) + "\n")
    print(f"{path.name}: {', '.join(parts)} rerun, tap {table['tap_s'] * 1e12:.2f} ps, "
          f"{len(table['reversed_steps'])} reversed steps, coarse runs within "
          f"{table['anchor_residual_s'] * 1e12:.2f} ps of the rows, {runs.total():.0f} s CPU, "
          f"{time.time() - started:.0f} s wall")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--folder", help="run folder (build/tables/CORNER by default)")
    parser.add_argument("--part", choices=sorted(SOURCES), action="append",
                        help="rerun only this part and keep the rest of the table (every part by default)")
    args = parser.parse_args()
    folder = Path(os.path.abspath(args.folder)) if args.folder else spice.ROOT / "build" / "tables" / args.corner
    try:
        build(args.corner, folder, args.part or list(SOURCES))
    except (spice.SimulationError, StaleTable, ValueError, OSError) as failure:
        print(f"tables stopped: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
