#!/usr/bin/env python3
"""PRBS7 at 1.25 Gb/s on the transistors at one corner, with the model's tap code and phase."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import bitstream  # noqa: E402
import ngspice  # noqa: E402
import receiver_runs as runs  # noqa: E402
from receiver_runs import COMPARED, NOISE_BAND, SWING, UI, WARMUP  # noqa: E402
from rxmodel import ber, frontend, pda, slicer  # noqa: E402

BER = 1e-12
SEEDS = 10                # fixed mismatch seeds of the trip point; the offset row takes 30 at tt


def main():
    started = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--margin", action="store_true",
                        help="also search the offset at which the worst 1 and the worst 0 err")
    args = parser.parse_args()
    folder, common = runs.corner_setup()
    supply = float(os.environ["SIGNOFF_VDD"])
    swing = float(os.environ.get("SIGNOFF_SWING", SWING))
    mean = swing / 2

    # The slicer runs that only the sensitivity needs go to a second worker, beside the chain that
    # leads to PRBS7, so that the bench runs two simulations at a time.
    side = ThreadPoolExecutor(1)
    try:
        window = side.submit(runs.decision_window, common, folder / "min_input")
        trip = side.submit(runs.trip_point, common, folder / "offset")
        pulse = side.submit(runs.pulse_response, common, folder, swing, mean)
        seeds = [side.submit(runs.trip_point, common, folder / ("offset_seed%d" % seed),
                             runs.seed_header(common, seed, folder / "headers"))
                 for seed in range(1, SEEDS + 1)]

        # block runs and the model
        model = runs.receiver_model(common, folder, mean)
        weights, chain, measured_zt = model.weights, model.chain, model.zt
        fn, density = model.noise_f, model.noise_density
        sigma = frontend.output_noise(fn, density, chain.transfer, *NOISE_BAND)
        noise_row = frontend.output_noise(fn, density, chain.transfer, NOISE_BAND[0], 1.25e9) / chain.midband()
        choice = model.best(swing)
        unit = pda.cursors(model.t, model.pulse, UI, choice.phase)
        pin_code = model.best(SWING).code

        # where the slicer samples, and what its kick leaves of the input there
        delay, delay_runs = runs.sampling_delay(common, folder, mean, measured_zt, runs.latency(chain))
        still, running = runs.kick_levels(common, folder, mean, choice.eye / 2 / chain.midband(), delay)
        sampler = slicer.Sampler.from_levels(still, running)
        model_eye = sampler.eye(choice.eye)

        # PRBS7 on the transistors
        total = WARMUP + COMPARED
        bits = bitstream.prbs7(total)
        code = choice.code
        (tr, (dout, slicer_input, i_analog, i_digital)), edges = runs.prbs_run(
            common, folder / "run", bits, mean - swing / 2 + bits * swing, choice, delay, mean)
        compared = np.arange(WARMUP, total)
        edges = edges[compared]
        # dout of bit n is read at the next clock edge, before that edge's decision can reach it
        decided = bitstream.decisions(bitstream.sample(tr, dout, edges + UI), supply)
        errors, count = bitstream.count_errors(decided, bits[compared])
        sampled = bitstream.sample(tr, slicer_input, edges + delay)
        eye = bitstream.eye_opening(sampled, bits[compared])
        window_span = (tr >= edges[0]) & (tr <= edges[-1] + UI)
        power = supply * np.trapezoid(i_analog[window_span] + i_digital[window_span], tr[window_span]) \
            / (tr[window_span][-1] - tr[window_span][0])

        # decision margin, on request: an offset on the worst 1 and the worst 0 until they err
        margins = {}
        if args.margin:
            reach = choice.eye / measured_zt
            worst = {bit: compared[bitstream.worst(sampled, bits[compared], bit)] for bit in (0, 1)}
            zero = side.submit(runs.decision_margin, common, folder, supply, bits, worst[0], 1, choice, delay,
                               mean, swing, reach)
            margins[1] = runs.decision_margin(common, folder, supply, bits, worst[1], -1, choice, delay, mean,
                                              swing, reach)
            margins[0] = zero.result()

        # the slicer's share of the sensitivity
        summer_gain = chain.stages[-1].gain
        trip_point = trip.result() * summer_gain
        spread = [seed.result() for seed in seeds]
        up, down = window.result()
        tp, pp = pulse.result()
    finally:
        side.shutdown(cancel_futures=True)
    offset_sigma = float(np.std(spread, ddof=1))
    if offset_sigma <= 0:
        raise ngspice.SimulationError("the mismatch seeds gave one trip point, so the kit's mismatch did not act")
    decision = slicer.Decision(trip_point, offset_sigma * abs(summer_gain), slicer.half_window(up, down, trip_point))
    penalty = decision.penalty()

    sensitivity, sensitivity_code = ber.sensitivity(unit, choice.pre, weights, penalty, sigma, BER)
    if sensitivity is None:
        raise ngspice.SimulationError("no input up to 1 mA pp reaches a BER of %g" % BER)
    pin_lowest, _ = ber.served(unit, choice.pre, weights, pin_code, penalty, sigma, BER)
    lowest, highest = ber.served(unit, choice.pre, weights, code, penalty, sigma, BER)
    if pin_lowest is None or lowest is None:
        raise ngspice.SimulationError("tap code %d or %d reaches a BER of %g at no input up to 1 mA pp"
                                      % (pin_code, code, BER))
    trip_only, _ = ber.sensitivity(unit, choice.pre, weights, trip_point, sigma, BER)

    # transistor pulse, as a cross-check of the model's cursors
    measured = pda.cursors(tp, pp, UI, choice.phase)

    print("errors = %d" % errors)
    print("bits = %d" % count)
    print("power_mw = %.4g" % (power * 1e3))
    print("swing_uapp = %.4g" % (swing * 1e6))
    print("tap_code = %d" % code)
    print("tap_weight_mv = %.4g" % (weights[code] * 1e3))
    print("sample_delay_ps = %.4g" % (delay * 1e12))
    print("sample_delay_runs = %d" % delay_runs)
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
    print("sampling_gain = %.4g" % sampler.gain)
    print("sampling_offset_mv = %.4g" % (sampler.offset * 1e3))
    print("sampled_one_ratio = %.4g" % (running[0] / still[0]))
    print("sampled_zero_ratio = %.4g" % (running[1] / still[1]))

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
    print("snr_wc_db = %.4g" % ber.snr_wc_db(choice.eye, sigma))
    print("half_eye_snr_db = %.4g" % ber.half_eye_snr_db(choice.eye, sigma))

    # the sensitivity and its terms at the slicer input; the slicer's own noise is in none of them
    print("slicer_offset_mv = %.4g" % (trip_point * 1e3))
    print("offset_seeds = %d" % len(spread))
    # the seeds' trip points at the summer input, as the offset row reads them
    print("seed_offset_mean_mv = %.4g" % (np.mean(spread) * 1e3))
    print("seed_offset_sigma_mv = %.4g" % (offset_sigma * 1e3))
    print("mismatch_3sigma_mv = %.4g" % (decision.mismatch() * 1e3))
    print("window_up_mv = %.4g" % (up * 1e3))
    print("window_down_mv = %.4g" % (down * 1e3))
    print("half_window_mv = %.4g" % (decision.half_window * 1e3))
    print("decision_penalty_mv = %.4g" % (penalty * 1e3))
    print("sensitivity_uapp = %.4g" % (sensitivity * 1e6))
    print("sensitivity_code = %d" % sensitivity_code)
    print("pin_code = %d" % pin_code)
    print("sensitivity_pin_uapp = %.4g" % (pin_lowest * 1e6))
    print("sensitivity_trip_only_uapp = %.4g" % (trip_only * 1e6))
    print("code_lowest_uapp = %.4g" % (lowest * 1e6))
    if highest is not None:
        print("code_highest_uapp = %.4g" % (highest * 1e6))
    print("run_minutes = %.3g" % ((time.monotonic() - started) / 60))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print("prbs bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
