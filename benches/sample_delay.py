#!/usr/bin/env python3
"""Delay from the clock source to the slicer's sampling instant, the prbs bench's search on its own."""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import ngspice  # noqa: E402
import receiver_runs as runs  # noqa: E402


def main():
    started = time.monotonic()
    folder, common = runs.corner_setup()
    mean = float(os.environ.get("SIGNOFF_SWING", runs.SWING)) / 2
    chain, _, _, measured_zt = runs.front_end(common, folder, mean)
    delay, count = runs.sampling_delay(common, folder, mean, measured_zt, runs.latency(chain))
    print("sample_delay_ps = %.4g" % (delay * 1e12))
    print("sample_delay_runs = %d" % count)
    print("sample_step_ua = %.4g" % (runs.SAMPLE_STEP / measured_zt * 1e6))
    print("run_minutes = %.3g" % ((time.monotonic() - started) / 60))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print("sample_delay bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
