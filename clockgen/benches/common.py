"""What a command bench gets from sign-off: header, cell netlist, run folder and corner."""

import os
import sys
from pathlib import Path


class Setting:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"{sys.argv[0]}: {', '.join(missing)} not set; run the bench through "
                             "'signoff sim signoff/clockgen.toml BENCH --corner typ'")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")

    def preamble(self, title):
        """Title, corner header and cells, for a deck of this bench."""
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n"


# Sign-off starts the benches side by side, and the loop bench's relock runs set the wall time, so the other
# command benches simulate at a lower priority and take the cores the loop bench leaves.
BACKGROUND_NICENESS = 10


def background():
    """Lower the priority of this bench and of every simulation it starts."""
    os.nice(BACKGROUND_NICENESS)
