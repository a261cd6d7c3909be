#!/usr/bin/env python3
"""Phase margin from a double-injection loop bench: run1.txt holds v(x) and v(y), run2.txt i(vprobe).
A lowpass.txt, where the bench writes one, holds the control node and the two inputs of a low-pass."""
import os
import sys
from pathlib import Path

import loop_gain as loop
import ngspice as spice


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    f, (v_x, v_y) = spice.read_table(folder / "run1.txt", 2, complex_values=True)
    f2, (i_probe,) = spice.read_table(folder / "run2.txt", 1, complex_values=True)
    if f.shape != f2.shape or abs(f - f2).max() > 1e-6 * f.max():
        raise spice.SimulationError("the two injection runs have different frequencies")
    crossing, phase_margin, dc_db = loop.margin(f, loop.loop_gain(v_x, v_y, i_probe))
    print("pm_deg = %.4g" % phase_margin)
    print("unity_gain_mhz = %.4g" % (crossing / 1e6))
    print("loop_gain_db = %.4g" % dc_db)
    lowpass = folder / "lowpass.txt"
    if lowpass.exists():
        f3, (control, plus, minus) = spice.read_table(lowpass, 3, complex_values=True)
        print("corner_mhz = %.4g" % (loop.corner(f3, control / (plus - minus)) / 1e6))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
