#!/usr/bin/env python3
"""Input-referred noise shares by block, from the integrated noise of each generator."""
import os
import sys
from pathlib import Path

import ngspice as spice
import noise_shares
import rawfile


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    totals = rawfile.read_ascii_raw(folder / "noise_totals.raw")
    midband = rawfile.read_ascii_raw(folder / "midband.raw")
    zt = abs(midband["v(xrx.xdfe.outp)"][0] - midband["v(xrx.xdfe.outn)"][0])
    for block, value in sorted(noise_shares.shares(totals).items(), key=lambda item: -item[1]):
        print("share_%s_na = %.4g" % (block, value / zt * 1e9))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print("noise shares failed: %s" % error, file=sys.stderr)
        sys.exit(1)
