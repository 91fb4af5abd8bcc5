"""Run a block deck at one corner: python3 -m clockgen.deck benches/divider.sp --corner typ."""

import argparse
import sys
from pathlib import Path

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", default="build/decks")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    lines = deck.read_text().split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    # The deck's relative includes resolve from the project's root.
    body = body.replace("$ROOT", str(spice.ROOT))
    text = f"{title}\n{spice.header(args.corner)}{body}"
    folder = Path(args.out) / f"{deck.stem}_{args.corner}"
    try:
        log, seconds = spice.run(text, folder, deck.stem)
    except spice.SimulationError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
