#!/usr/bin/env python3
"""PRBS7 at 1.25 Gb/s on the transistors at one corner, with the model's tap code and phase."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxmodel import ber, frontend, pda, prbs, spice  # noqa: E402

UI = 800e-12
EDGE = 80e-12             # photodiode current rise and fall, 0 to 100%
SWING = 20e-6             # peak to peak, unless the run sets SIGNOFF_SWING
WARMUP = 20               # bits before the compared period
COMPARED = 127
BER = 1e-12
FIT_BAND = (10e6, 2.5e9)  # about six times the chain's bandwidth; the offset loop acts far below
NOISE_BAND = (1e6, 10e9)
HISTORY = 8               # bits ahead of the worst one in the decision margin runs
DECKS = ROOT / "benches" / "prbs"


def fill(name, **values):
    text = (DECKS / name).read_text()
    for key, value in values.items():
        text = text.replace("@%s@" % key, str(value))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise spice.SimulationError("unfilled deck fields in %s: %s" % (name, ", ".join(sorted(set(left)))))
    return text


def block_deck(bench, common):
    """A plain bench of the project as a block run of this corner's netlist.

    Its includes of listed cells give way to the header and netlist; other includes keep their
    files, found from the bench's folder.
    """
    listed = set(re.findall(r"^\.subckt\s+(\S+)", Path(common["NETLIST"]).read_text(), re.M | re.I))
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    deck = [lines[0], ".include %s" % common["HEADER"], ".include %s" % common["NETLIST"]]
    for line in lines[1:]:
        found = re.match(r"\.include\s+(\S+)", line, re.I)
        if not found:
            deck.append(line)
            continue
        path = (ROOT / "benches" / found.group(1)).resolve()
        if path.stem not in listed:
            deck.append(".include %s" % path)
    return "\n".join(deck) + "\n"


def current_pwl(levels, start, mean):
    points = prbs.current_pwl(levels, start, UI, EDGE, mean)
    return " ".join("%.6g %.6g" % point for point in points)


def tap_weights(common, folder):
    """Signed tap weight of every code at this corner, from the tap_weight bench, in volts.

    The bench holds the summer and DAC at DC, which the drawn loop's capacitance does not change.
    """
    found = spice.figures(spice.run(block_deck("tap_weight.sp", common), folder / "taps"))
    if spice.need(found, "tap_bad_ops")[0] != 0:
        raise spice.SimulationError("the tap weight bench could not set q and qb for every code")
    names = ["tap_w%02d_mv" % code for code in range(32)]
    return np.array(spice.need(found, *names)) * 1e-3


def slicer_offset(common, folder):
    """Summer-plus-slicer trip point at the summer input, this corner's nominal devices, in volts."""
    found = spice.figures(spice.run(block_deck("offset.sp", common), folder / "offset"))
    return spice.need(found, "offset_mv")[0] * 1e-3


def front_end(common, folder, mean):
    """The model's chain fitted to the receiver's .ac run, and the run's input-referred noise."""
    spice.run(fill("transfer.sp", MEAN="%.6g" % mean, **common), folder / "transfer")
    f, (tia, postamp, slicer) = spice.read_table(folder / "transfer" / "transfer.txt", 3, complex_values=True)
    band = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    chain = frontend.fit_chain(f[band], tia[band], postamp[band], slicer[band])
    fn, (density, _) = spice.read_table(folder / "transfer" / "noise.txt", 2)
    measured = abs(slicer[np.argmin(abs(f - FIT_BAND[0]))])
    return chain, fn, density, measured


def pulse_response(common, folder, swing, mean):
    """Transistor slicer-input response to one 1 among 0s, from the bit's leading edge, clock still.

    The same run with 0s alone is subtracted.
    """
    bit = 8e-9
    stop = bit + 16 * UI
    start = bit - 9 * UI
    grid = np.arange(bit - 3 * UI, stop, 1e-12)
    low = mean - swing / 2
    responses = []
    for name, levels in (("pulse", [low] * 9 + [low + swing] + [low] * 20), ("zeros", [low] * 30)):
        deck = fill("pulse.sp", PWL=current_pwl(levels, start, mean), TSTOP="%.4g" % stop, **common)
        spice.run(deck, folder / name)
        t, (v,) = spice.read_table(folder / name / "slicer_input.txt", 1)
        responses.append(prbs.sample(t, v, grid))
    return grid - bit, responses[0] - responses[1]


def sample_run(common, folder, mean, step, edge, jump):
    """One clock edge against a photocurrent step: the decision, None if unresolved."""
    stop = edge + 900e-12
    deck = fill("sample.sp", TSTEP="%.6g" % step, TSTEP0="%.6g" % (step - 10e-12),
                TSTEP1="%.6g" % (step + 10e-12), TEDGE="%.6g" % edge, TEDGE0="%.6g" % (edge - 25e-12),
                TSTOP="%.6g" % stop, MEAN="%.6g" % mean, BEFORE="%.6g" % (mean - jump),
                AFTER="%.6g" % (mean + jump), **common)
    spice.run(deck, folder)
    t, (slicer, decision) = spice.read_table(folder / "sample.txt", 2)
    decided = None if abs(decision[-1]) < 0.5 else bool(decision[-1] > 0)
    return decided, t, slicer


def sampling_delay(common, folder, mean, jump):
    """Delay from the clock source's 50% point to the instant at which the slicer samples its input.

    A photocurrent step is moved against one clock edge until the decision flips; at the flip, the
    slicer samples where its input crosses zero. Every run places its clock by this delay.
    """
    edge = 3.5e-9
    runs = iter(range(100))
    flip = prbs.flip_point(
        lambda step: sample_run(common, folder / ("sample_%d" % next(runs)), mean, step, edge, jump)[0],
        edge - 800e-12, edge + 400e-12, 10)
    decided, t, slicer = sample_run(common, folder / "sample_flip", mean, flip, edge, jump)
    return prbs.rising_zero_after(t, slicer, flip - 10e-12) - edge


def sampling_gain(common, folder, mean, step, delay):
    """Slicer-input difference at the sampling instant with the clock running, over the same with
    the clock still, for a static input: what the slicer's kick leaves of the signal it samples."""
    edge = 4.6e-9
    instant = edge + delay
    clocks = {"running": "pulse(0 {vdd} %.6g 50p 50p 350p 800p)" % (edge - 2 * UI - 25e-12), "still": "0"}
    values = {}
    for name, source in clocks.items():
        deck = fill("gain.sp", CLOCK=name, SOURCE=source, MEAN="%.6g" % mean, STEP="%.4g" % step,
                    LEVEL="%.6g" % (mean + step), TEDGE="%.6g" % edge, TSAMPLE="%.6g" % instant,
                    TSTOP="%.6g" % (instant + 50e-12), **common)
        values[name] = spice.need(spice.figures(spice.run(deck, folder / ("gain_" + name))), "sampled_v")[0]
    if values["still"] <= 0:
        raise spice.SimulationError("the static input did not reach the slicer with its sign")
    return values["running"] / values["still"]


def prbs_run(common, folder, bits, levels, choice, delay, mean, start=5e-9):
    """Transistor run of the given bits from start, clock edge n sampling bit n at the model's phase.

    Returns the run's waveforms and the clock source edges of every bit.
    """
    first = start + choice.phase - delay
    shift = int(np.ceil((1e-9 - first) / UI)) if first < 1e-9 else 0
    first += shift * UI
    stop = start + (len(bits) + 1) * UI + choice.phase + UI
    code = choice.code
    taps = {"TAP%d" % bit: ("{vdd}" if code >> bit & 1 else "0") for bit in range(5)}
    deck = fill("run.sp", PWL=current_pwl(levels, start, mean), TSTART="%.4g" % start,
                TFIRST="%.6g" % first, TFIRST0="%.6g" % (first - 25e-12), CODE=code,
                MEAN="%.4g" % mean, TSTOP="%.6g" % stop, **taps, **common)
    spice.run(deck, folder)
    waves = spice.read_table(folder / "prbs.txt", 4)
    return waves, start + np.arange(len(bits)) * UI + choice.phase - delay


def decision_margin(common, folder, supply, bits, worst, side, choice, delay, mean, swing, reach):
    """Photocurrent offset (A) at which one of the last bits of a worst pattern errs.

    The pattern is the worst bit with HISTORY bits ahead of it and one after. The offset is added to
    every bit, after the operating point at the mean, and the offset loop is far too slow to take it
    out within the run. side is the sign of the offset that pushes the worst bit toward the
    threshold; an offset of reach must make it err.
    """
    pattern = bits[worst - HISTORY:worst + 2]
    runs = iter(range(100))

    def errs(offset):
        levels = mean - swing / 2 + pattern * swing + side * offset
        (tr, (dout, _, _, _)), edges = prbs_run(common, folder / ("margin_%+d_%d" % (side, next(runs))),
                                                pattern, levels, choice, delay, mean, start=2e-9)
        checked = np.arange(HISTORY - 2, HISTORY + 1)
        decided = prbs.decisions(prbs.sample(tr, dout, edges[checked] + UI), supply)
        return prbs.count_errors(decided, pattern[checked])[0] > 0

    return prbs.error_threshold(errs, reach, 5)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    swing = float(os.environ.get("SIGNOFF_SWING", SWING))
    mean = swing / 2
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.read_text().strip():
        raise spice.SimulationError("empty block netlist")
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": str(netlist), "ROOT": str(ROOT)}

    # block runs and the model
    weights = tap_weights(common, folder)
    chain, fn, density, measured_zt = front_end(common, folder, mean)
    summer_gain = chain.stages[-1].gain
    offset = slicer_offset(common, folder) * summer_gain
    sigma = frontend.output_noise(fn, density, chain.transfer, *NOISE_BAND)
    noise_row = frontend.output_noise(fn, density, chain.transfer, NOISE_BAND[0], 1.25e9) / chain.midband()
    t, p = chain.pulse(UI, EDGE, 3 * UI, 16 * UI)
    choice = pda.best(t, p * swing, UI, weights)
    unit = pda.cursors(t, p, UI, choice.phase)

    delay = sampling_delay(common, folder, mean, 0.075 * swing)
    gain = sampling_gain(common, folder, mean, choice.eye / 2 / chain.midband(), delay)
    model_eye = gain * choice.eye

    sensitivity, sensitivity_code = ber.sensitivity(unit, choice.pre, weights, offset, sigma, BER)
    if sensitivity is None:
        raise spice.SimulationError("no input up to 1 mA pp reaches a BER of %g" % BER)
    lowest, highest = ber.served(unit, choice.pre, weights, choice.code, offset, sigma, BER)
    if lowest is None:
        raise spice.SimulationError("tap code %d reaches a BER of %g at no input up to 1 mA pp"
                                    % (choice.code, BER))

    # transistor pulse, as a cross-check of the model's cursors
    tp, pp = pulse_response(common, folder, swing, mean)
    measured = pda.cursors(tp, pp, UI, choice.phase)

    # PRBS7 on the transistors
    total = WARMUP + COMPARED
    bits = prbs.prbs7(total)
    code = choice.code
    (tr, (dout, slicer, i_analog, i_digital)), edges = prbs_run(
        common, folder / "run", bits, mean - swing / 2 + bits * swing, choice, delay, mean)
    compared = np.arange(WARMUP, total)
    edges = edges[compared]
    # dout of bit n is read at the next clock edge, before that edge's decision can reach it
    decided = prbs.decisions(prbs.sample(tr, dout, edges + UI), supply)
    errors, count = prbs.count_errors(decided, bits[compared])
    sampled = prbs.sample(tr, slicer, edges + delay)
    eye = prbs.eye_opening(sampled, bits[compared])
    window = (tr >= edges[0]) & (tr <= edges[-1] + UI)
    power = supply * np.trapezoid(i_analog[window] + i_digital[window], tr[window]) / (tr[window][-1] - tr[window][0])

    # decision margin at the typical corner: an offset on the worst 1 and the worst 0 until they err
    margins = {}
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        reach = choice.eye / measured_zt
        for side, bit in ((-1, 1), (1, 0)):
            worst = compared[prbs.worst(sampled, bits[compared], bit)]
            margins[bit] = decision_margin(common, folder, supply, bits, worst, side, choice, delay, mean,
                                           swing, reach)

    print("errors = %d" % errors)
    print("bits = %d" % count)
    print("power_mw = %.4g" % (power * 1e3))
    print("swing_uapp = %.4g" % (swing * 1e6))
    print("tap_code = %d" % code)
    print("tap_weight_mv = %.4g" % (weights[code] * 1e3))
    print("sample_delay_ps = %.4g" % (delay * 1e12))
    print("phase_ps = %.4g" % (choice.phase * 1e12))

    print("model_zt_dbohm = %.4g" % (20 * np.log10(chain.midband())))
    print("measured_zt_dbohm = %.4g" % (20 * np.log10(measured_zt)))
    print("model_bw_mhz = %.4g" % (chain.bandwidth() / 1e6))
    print("tia_rt_kohm = %.4g" % (chain.tia.rt / 1e3))
    print("tia_f0_mhz = %.4g" % (chain.tia.f0 / 1e6))
    print("tia_q = %.4g" % chain.tia.q)
    print("tia_zero_ghz = %.4g" % (chain.tia.fz / 1e9))
    print("postamp_gain = %.4g" % abs(chain.stages[0].gain))
    print("postamp_pole_ghz = %.4g" % (chain.stages[0].pole / 1e9))
    print("summer_gain = %.4g" % abs(summer_gain))
    print("summer_pole_ghz = %.4g" % (chain.stages[1].pole / 1e9))
    print("model_noise_mv = %.4g" % (sigma * 1e3))
    print("model_in_rms_na = %.4g" % (noise_row * 1e9))
    print("slicer_offset_mv = %.4g" % (offset * 1e3))
    print("sampling_gain = %.4g" % gain)

    for k, name in ((-1, "precursor"), (0, "main_cursor"), (1, "first_postcursor"), (2, "second_postcursor")):
        print("model_%s_mv = %.4g" % (name, choice.cursors[choice.pre + k] * 1e3))
        print("pulse_%s_mv = %.4g" % (name, measured[choice.pre + k] * 1e3))
    print("linear_eye_mv = %.4g" % (choice.eye * 1e3))
    print("pulse_eye_mv = %.4g" % (pda.eye(measured, choice.pre, weights[code]) * 1e3))
    print("model_eye_mv = %.4g" % (model_eye * 1e3))
    print("transistor_eye_mv = %.4g" % (eye * 1e3))
    print("eye_error_pct = %.4g" % (100 * abs(model_eye - eye) / eye))
    if margins:
        # referred to the slicer input through the small-signal transimpedance, which holds only
        # while the chain is linear; the photocurrent offsets hold at any swing
        print("margin_one_ua = %.4g" % (margins[1] * 1e6))
        print("margin_zero_ua = %.4g" % (margins[0] * 1e6))
        print("margin_one_mv = %.4g" % (margins[1] * measured_zt * 1e3))
        print("margin_zero_mv = %.4g" % (margins[0] * measured_zt * 1e3))
        print("margin_eye_mv = %.4g" % ((margins[1] + margins[0]) * measured_zt * 1e3))
    print("snr_db = %.4g" % ber.snr_db(choice.eye, sigma))
    print("sensitivity_uapp = %.4g" % (sensitivity * 1e6))
    print("sensitivity_code = %d" % sensitivity_code)
    print("code_lowest_uapp = %.4g" % (lowest * 1e6))
    if highest is not None:
        print("code_highest_uapp = %.4g" % (highest * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print("prbs bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
