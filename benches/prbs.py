#!/usr/bin/env python3
"""PRBS7 at 1.25 Gb/s on the transistors at one corner, with the model's tap code and phase."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxmodel import pda, prbs, spice  # noqa: E402

UI = 800e-12
EDGE = 80e-12             # photodiode current rise and fall, 0 to 100%
MEAN = 10e-6
SWING = 20e-6
WARMUP = 20               # bits before the compared period
COMPARED = 127
DECKS = ROOT / "benches" / "prbs"


def fill(name, **values):
    text = (DECKS / name).read_text()
    for key, value in values.items():
        text = text.replace("@%s@" % key, str(value))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise spice.SimulationError("unfilled deck fields in %s: %s" % (name, ", ".join(sorted(set(left)))))
    return text


def current_pwl(levels, start):
    points = prbs.current_pwl(levels, start, UI, EDGE, MEAN)
    return " ".join("%.6g %.6g" % point for point in points)


def tap_weights(common, folder):
    """Signed tap weight of every code at this corner, from the tap_weight bench, in volts."""
    body = (ROOT / "benches" / "tap_weight.sp").read_text().splitlines()
    kept = [line for line in body[1:] if not line.lower().startswith(".include")]
    deck = "\n".join([body[0], ".include %s" % common["HEADER"], ".include %s" % common["NETLIST"]] + kept) + "\n"
    found = spice.figures(spice.run(deck, folder / "taps"))
    if spice.need(found, "tap_bad_ops")[0] != 0:
        raise spice.SimulationError("the tap weight bench could not set q and qb for every code")
    names = ["tap_w%02d_mv" % code for code in range(32)]
    return np.array(spice.need(found, *names)) * 1e-3


def pulse_response(common, folder):
    """Slicer-input response to one 1 among 0s, from the bit's leading edge.

    The same run with 0s alone is subtracted, which removes the clock's feedthrough.
    """
    bit = 8e-9
    stop = bit + 16 * UI
    start = bit - 9 * UI
    grid = np.arange(bit - 3 * UI, stop, 1e-12)
    responses = []
    for name, levels in (("pulse", [0.0] * 9 + [SWING] + [0.0] * 20), ("zeros", [0.0] * 30)):
        deck = fill("pulse.sp", PWL=current_pwl(levels, start), TSTOP="%.4g" % stop,
                    **common)
        spice.run(deck, folder / name)
        t, (v,) = spice.read_table(folder / name / "slicer_input.txt", 1)
        responses.append(prbs.sample(t, v, grid))
    return grid - bit, responses[0] - responses[1]


def sample_run(common, folder, step, edge):
    """One clock edge against a photocurrent step: the decision, None if unresolved."""
    stop = edge + 900e-12
    deck = fill("sample.sp", TSTEP="%.6g" % step, TSTEP0="%.6g" % (step - 10e-12),
                TSTEP1="%.6g" % (step + 10e-12), TEDGE="%.6g" % edge, TEDGE0="%.6g" % (edge - 25e-12),
                TSTOP="%.6g" % stop, **common)
    spice.run(deck, folder)
    t, (clock, slicer, decision) = spice.read_table(folder / "sample.txt", 3)
    decided = None if abs(decision[-1]) < 0.5 else bool(decision[-1] > 0)
    return decided, t, slicer, clock


def sampling_delay(common, folder):
    """Delay from the clk pin edge to the instant at which the slicer samples its input.

    A photocurrent step is moved against one clock edge until the decision flips; at the flip, the
    slicer samples where its input crosses zero.
    """
    edge = 3.5e-9
    runs = iter(range(100))
    flip = prbs.flip_point(lambda step: sample_run(common, folder / ("sample_%d" % next(runs)), step, edge)[0],
                           edge - 800e-12, edge + 400e-12, 10)
    decided, t, slicer, clock = sample_run(common, folder / "sample_flip", flip, edge)
    pin = t[np.nonzero(clock > float(clock[-1]) / 2)[0][0]]
    return prbs.rising_zero_after(t, slicer, flip - 10e-12) - pin


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.read_text().strip():
        raise spice.SimulationError("empty block netlist")
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": str(netlist), "ROOT": str(ROOT)}

    weights = tap_weights(common, folder)
    t, p = pulse_response(common, folder)
    choice = pda.best(t, p, UI, weights)
    delay = sampling_delay(common, folder)

    # clock edge n at the clk pin samples bit n at phase after its leading edge
    start = 5e-9
    total = WARMUP + COMPARED
    bits = prbs.prbs7(total)
    first = start + choice.phase - delay
    shift = int(np.ceil((1e-9 - first) / UI)) if first < 1e-9 else 0
    first += shift * UI
    stop = start + (total + 1) * UI + choice.phase + UI
    code = choice.code
    taps = {"TAP%d" % bit: ("{vdd}" if code >> bit & 1 else "0") for bit in range(5)}
    deck = fill("run.sp", PWL=current_pwl(bits * SWING, start), TSTART="%.4g" % start,
                TFIRST="%.6g" % first, TFIRST0="%.6g" % (first - 25e-12), CODE=code,
                TSTOP="%.6g" % stop, **taps, **common)
    spice.run(deck, folder / "run")
    tr, (dout, slicer, i_analog, i_digital) = spice.read_table(folder / "run" / "prbs.txt", 4)

    compared = np.arange(WARMUP, total)
    edges = start + compared * UI + choice.phase - delay
    # dout of bit n is read at the next clk pin edge, before that edge's decision can reach it
    decided = prbs.decisions(prbs.sample(tr, dout, edges + UI), supply)
    errors, count = prbs.count_errors(decided, bits[compared])
    eye = prbs.eye_opening(prbs.sample(tr, slicer, edges + delay), bits[compared])
    window = (tr >= edges[0]) & (tr <= edges[-1] + UI)
    power = supply * np.trapezoid(i_analog[window] + i_digital[window], tr[window]) / (tr[window][-1] - tr[window][0])

    print("errors = %d" % errors)
    print("bits = %d" % count)
    print("power_mw = %.4g" % (power * 1e3))
    print("tap_code = %d" % code)
    print("tap_weight_mv = %.4g" % (weights[code] * 1e3))
    print("sample_delay_ps = %.4g" % (delay * 1e12))
    print("phase_ps = %.4g" % (choice.phase * 1e12))
    print("main_cursor_mv = %.4g" % (choice.cursors[choice.pre] * 1e3))
    print("first_postcursor_mv = %.4g" % (choice.cursors[choice.pre + 1] * 1e3))
    print("pulse_eye_mv = %.4g" % (choice.eye * 1e3))
    print("transistor_eye_mv = %.4g" % (eye * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print("prbs bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
