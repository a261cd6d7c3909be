#!/usr/bin/env python3
"""DFE loop delay at one corner and sample, at tap code 16 and at the code that the model picks."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import loop_timing  # noqa: E402
import ngspice  # noqa: E402
import receiver_runs as runs  # noqa: E402

TARGET = 10e-3            # slicer input at the timed edge
CODE = 16
LIMIT = 5e-12             # step limit of the long transients, within 0.5 ps of 1 ps runs
SETTLE = 4.2e-9           # run on past the timed edge, with no later clock edge
FIXTURES = {
    # deck template and the timed clk edge
    "receiver": ("loop_delay.sp", 4e-9),
    "cell": ("cell_delay.sp", 3e-9),
}
DECISIONS = {True: "one", False: "zero"}


def supplies():
    """vdda and vddd: the corner's supply, unless a run sets either on its own."""
    vdd = os.environ["SIGNOFF_VDD"]
    return float(os.environ.get("SIGNOFF_VDDA", vdd)), float(os.environ.get("SIGNOFF_VDDD", vdd))


def deck(common, fixture, code, decision, limit=LIMIT):
    """The timing deck of one decision at one tap code."""
    template, edge = FIXTURES[fixture]
    vdda, vddd = supplies()
    taps = {"TAP%d" % bit: ("%g" % vddd if code >> bit & 1 else "0") for bit in range(5)}
    return runs.fill(template, CODE=code, DECISION=int(decision), PREVIOUS=int(not decision),
                     OTHER=int(decision), TARGET="%g" % (TARGET if decision else -TARGET), TEDGE="%.6g" % edge,
                     TFROM="%.6g" % (edge - 200e-12), TTRIAL="%.6g" % (edge + 200e-12),
                     TSTOP="%.6g" % (edge + SETTLE), LIMIT="%.3g" % limit, VDDA="%g" % vdda, VDDD="%g" % vddd,
                     **taps, **common)


def timed_runs(common, folder, fixture, code, decision, supply, limit):
    """The isolated and running cases of one decision at one code, as {case: Timing or Undefined}.

    The running case's step starts from the level that the first decision settles to. The output
    read 50 ps before its clk edge still carries that decision's precharge push, which would widen
    the band.
    """
    edge = FIXTURES[fixture][1]
    place = folder / ("code%d_%s" % (code, DECISIONS[decision]))
    found = ngspice.figures(ngspice.run(deck(common, fixture, code, decision, limit), place))
    zero, gain, running_drive = ngspice.need(found, "zero", "gain", "running_drive")

    cases = {}
    for case, start in (("isolated", None), ("running", zero + running_drive * gain)):
        t, waves = loop_timing.read(place / ("%s.txt" % case))
        try:
            cases[case] = loop_timing.measure(t, waves, supply, decision, edge, start)
        except loop_timing.Undefined as reason:
            cases[case] = reason
    return cases, place


def name(decision, case, label):
    return "delay_%s_%s_%s_ps" % (DECISIONS[decision], case, label)


def main():
    started = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fixture", choices=sorted(FIXTURES))
    parser.add_argument("--limit", type=float, default=LIMIT, help="transient step limit, s")
    args = parser.parse_args()
    folder, common = runs.corner_setup()
    # the latch and clock swing to vddd
    supply = supplies()[1]
    edge = FIXTURES[args.fixture][1]

    # two simulations at a time
    pool = ThreadPoolExecutor(2)
    try:
        pinned = {decision: pool.submit(timed_runs, common, folder, args.fixture, CODE, decision, supply, args.limit)
                  for decision in (True, False)}
        model = pool.submit(runs.receiver_model, common, folder / "model", runs.SWING / 2)

        # Print the tap step before anything else can fail, so that a reversed tap still shows here.
        results = {(True, "code16"): pinned[True].result()[0]}
        t, waves = loop_timing.read(pinned[True].result()[1] / "isolated.txt")
        step, _ = loop_timing.tap_step(t, waves, supply, edge)
        print("tap_step_mv = %.4g" % (step * 1e3), flush=True)

        code = model.result().best(runs.SWING).code
        print("model_code = %d" % code, flush=True)
        chosen = {decision: pool.submit(timed_runs, common, folder, args.fixture, code, decision, supply, args.limit)
                  for decision in (True, False) if code != CODE}
        results[False, "code16"] = pinned[False].result()[0]
        for decision in (True, False):
            results[decision, "model"] = chosen[decision].result()[0] if chosen else results[decision, "code16"]
    finally:
        pool.shutdown(cancel_futures=True)

    timed, running = {}, {}
    for label in ("code16", "model"):
        for decision in (True, False):
            for case, found in results[decision, label].items():
                key = name(decision, case, label)
                if isinstance(found, loop_timing.Undefined):
                    print("%s left out: %s" % (key, found), file=sys.stderr)
                    continue
                timed[key] = found
                if case == "running":
                    running[key] = found
                print("%s = %.4g" % (key, found.delay * 1e12))

    # The worst case stands for the loop only if every case could be timed.
    if len(running) == 4:
        print("running_delay_ps = %.4g" % (loop_timing.worst(running)[1].delay * 1e12))
    if len(timed) == 8:
        key, worst = loop_timing.worst(timed)
        print("worst case: %s" % key)
        print("delay_ps = %.4g" % (worst.delay * 1e12))
        print("first_entry_ps = %.4g" % (worst.first_entry * 1e12))
        print("settled_step_mv = %.4g" % (worst.step * 1e3))
        print("settled_mv = %.4g" % (worst.settled * 1e3))
        print("slicer_input_mv = %.4g" % (worst.input * 1e3))
        for part in ("clock_buffer", "slicer", "latch", "summer", "precharge"):
            print("%s_ps = %.4g" % (part, getattr(worst, part) * 1e12))
    print("run_minutes = %.3g" % ((time.monotonic() - started) / 60))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print("loop delay bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
