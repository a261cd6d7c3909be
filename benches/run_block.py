#!/usr/bin/env python3
"""Run a design bench of benches/blocks at one kit corner, in build/blocks/BENCH/CORNER/."""
import argparse
import os
import sys
from pathlib import Path

import ngspice as spice

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", help="tt, ss_hot, ss_cold, ff_cold or ff_hot")
    parser.add_argument("--cross", metavar="P,V,T,RC",
                        help="a crossing in place of a corner, such as ss,1.71,-40,low")
    args = parser.parse_args()

    if args.cross:
        process, supply, temperature, rescap = args.cross.split(",")
        corner = (process, float(supply), float(temperature), rescap)
        label = args.cross.replace(",", "_")
    else:
        corner = args.corner
        label = args.corner
    deck = args.deck.resolve()
    lines = deck.read_text().splitlines()
    header = spice.kit_header(corner, os.environ.get("PDK_ROOT", "/opt/pdk"))

    # includes are made absolute, because the run folder is elsewhere
    body = []
    for line in lines[1:]:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = ".include %s" % (deck.parent / words[1]).resolve()
        body.append(line)
    folder = ROOT / "build" / "blocks" / deck.stem / label
    log = spice.run("\n".join([lines[0], header] + body) + "\n", folder)
    for name, value in spice.figures(log).items():
        print("%s = %.6g" % (name, value))
    print("run folder: %s" % folder.relative_to(ROOT))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print("run_block: %s" % error, file=sys.stderr)
        sys.exit(1)
