"""Run a command bench outside sign-off: python3 -m clockgen.hand --corner typ clockgen.benches.loop."""

import argparse
import os
import subprocess
import sys
import tomllib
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

    # The leaf cells as sign-off lists them, schematics with their estimated wire loads.
    library = tomllib.loads(spice.CONFIGURATION.read_text())["library"]
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ROOT / library["schematic"].format(cell=cell)).read_text()
                               for cell in library["cells"]))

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
