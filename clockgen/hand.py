"""Run a command bench outside sign-off: python3 -m clockgen.hand --corner typ clockgen.benches.loop."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", default="build/hand")
    parser.add_argument("module")
    parser.add_argument("arguments", nargs="*")
    args = parser.parse_args(argv)

    entry = spice.corner(args.corner)
    folder = Path(args.out).resolve() / f"{args.module.rsplit('.', 1)[-1]}_{'_'.join(args.arguments)}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(args.corner))

    netlist = folder / "cells.spice"
    netlist.write_text(spice.cell_netlists())

    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": args.corner,
                                "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(entry["temp"])}
    log = folder / "command.log"
    with open(log, "w") as stream:
        done = subprocess.run([sys.executable, "-m", args.module, *args.arguments], env=environment,
                              stdout=subprocess.PIPE, stderr=stream, cwd=spice.ROOT, text=True)
    sys.stdout.write(done.stdout)
    print(f"log: {log}", file=sys.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
