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
    """PWL points of the photodiode current: the mean up to start, then one level a bit."""
    points = [(0.0, MEAN)]
    previous = MEAN
    for index, level in enumerate(levels):
        edge = start + index * UI
        if level != previous:
            points += [(edge - EDGE / 2, previous), (edge + EDGE / 2, level)]
            previous = level
    text = " ".join("%.6g %.6g" % point for point in points)
    return text


def tap_weights(common, folder):
    """Signed tap weight of every code at this corner, from the tap_weight bench, in volts."""
    body = (ROOT / "benches" / "tap_weight.sp").read_text().splitlines()
    kept = [line for line in body[1:] if not line.lower().startswith(".include")]
    deck = "\n".join([body[0], ".include %s" % common["HEADER"], ".include %s" % common["NETLIST"]] + kept) + "\n"
    found = spice.figures(spice.run(deck, folder / "taps"))
    names = ["tap_w%02d_mv" % code for code in range(32)]
    return np.array(spice.need(found, *names)) * 1e-3


def pulse_response(common, folder):
    """Slicer-input response to one 1 among 0s, less the 0 level, from t = the bit's leading edge."""
    bit = 8e-9
    stop = bit + 16 * UI
    levels = [0.0] * 9 + [SWING] + [0.0] * 20
    start = bit - 9 * UI
    deck = fill("pulse.sp", PWL=current_pwl(levels, start), TBIT="%.4g" % bit, TSTOP="%.4g" % stop, **common)
    spice.run(deck, folder / "pulse")
    t, (v,) = spice.read_table(folder / "pulse" / "slicer_input.txt", 1)
    quiet = (t > bit - 6 * UI) & (t < bit - UI)
    # the clock runs, so average the 0 level over whole clock periods
    base = float(np.mean(np.interp(np.arange(bit - 6 * UI, bit - UI, 1e-12), t, v)))
    if not np.any(quiet):
        raise spice.SimulationError("pulse response has no 0 level before the bit")
    keep = t >= bit - 3 * UI
    return t[keep] - bit, v[keep] - base


def decides_one(common, folder, step, edge):
    stop = edge + 900e-12
    deck = fill("sample.sp", TSTEP="%.6g" % step, TSTEP0="%.6g" % (step - 10e-12),
                TSTEP1="%.6g" % (step + 10e-12), TEDGE="%.6g" % edge, TEDGE0="%.6g" % (edge - 25e-12),
                TSTOP="%.6g" % stop, **common)
    spice.run(deck, folder)
    t, (clock, slicer, decision) = spice.read_table(folder / "sample.txt", 3)
    final = decision[-1]
    if abs(final) < 0.5:
        return None, t, slicer, clock
    return bool(final > 0), t, slicer, clock


def sampling_delay(common, folder):
    """Delay from the clk pin edge to the instant at which the slicer samples its input."""
    edge = 3e-9
    early, late = edge - 500e-12, edge + 400e-12
    first, *_ = decides_one(common, folder / "sample_early", early, edge)
    last, *_ = decides_one(common, folder / "sample_late", late, edge)
    if first is not True or last is not False:
        raise spice.SimulationError("step before the edge must give 1 and after it 0, got %s and %s"
                                    % (first, last))
    for index in range(10):
        middle = (early + late) / 2
        decided, t, slicer, clock = decides_one(common, folder / ("sample_%d" % index), middle, edge)
        if decided is None:
            early = late = middle
            break
        if decided:
            early = middle
        else:
            late = middle
    flip = (early + late) / 2
    decided, t, slicer, clock = decides_one(common, folder / "sample_flip", flip, edge)
    half = float(clock[-1]) / 2
    pin = t[np.nonzero(clock > half)[0][0]]
    crossing = np.nonzero((slicer[:-1] < 0) & (slicer[1:] >= 0))[0]
    if crossing.size == 0:
        raise spice.SimulationError("slicer input never crosses zero in the sampling run")
    k = crossing[-1]
    at_zero = t[k] - slicer[k] * (t[k + 1] - t[k]) / (slicer[k + 1] - slicer[k])
    return float(at_zero - pin)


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
    decided = prbs.decisions(prbs.sample(tr, dout, edges + 0.75 * UI), supply)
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
