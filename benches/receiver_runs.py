"""Transistor runs of the receiver that the model and the PRBS7 benches need, at one corner."""
import dataclasses
import os
import re
from pathlib import Path

import numpy as np

import bisection
import bitstream
import ngspice
from rxmodel import frontend, pda

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "prbs"
UI = 800e-12
EDGE = 80e-12             # photodiode current rise and fall, 0 to 100%
SWING = 20e-6             # peak to peak, unless the run sets SIGNOFF_SWING
WARMUP = 20               # bits before the compared period
COMPARED = 127
FIT_BAND = (10e6, 2.5e9)  # about six times the chain's bandwidth; the offset loop acts far below
NOISE_BAND = (1e6, 10e9)
HISTORY = 8               # bits ahead of the worst one in the decision margin runs
SAMPLE_STEP = 0.16        # V at the slicer input, from -80 to +80 mV, for the sampling-instant search
SAMPLE_EDGE = 3.5e-9
FRONT_END = ("bias", "tia", "tia_dummy", "postamp", "offset_loop")


def corner_setup():
    """The sign-off's settings for a command bench, as the decks' common fields."""
    return Path(os.environ["SIGNOFF_DIR"]), fields(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def fields(header, netlist):
    """The fields that every deck here takes from the corner.

    The drawn cell's own configuration lists it alone, so the front-end blocks that its netlist lacks
    come in from their schematics.
    """
    text = Path(netlist).read_text()
    if not text.strip():
        raise ngspice.SimulationError("empty block netlist")
    held = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    missing = [cell for cell in FRONT_END if cell not in held]
    return {"HEADER": str(header), "NETLIST": str(netlist), "ROOT": str(ROOT),
            "SCHEMATICS": "\n".join(".include %s" % (ROOT / "circuits" / ("%s.sp" % cell)) for cell in missing)}


def fill(name, **values):
    text = (DECKS / name).read_text()
    for key, value in values.items():
        text = text.replace("@%s@" % key, str(value))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise ngspice.SimulationError("unfilled deck fields in %s: %s" % (name, ", ".join(sorted(set(left)))))
    return text


def block_deck(bench, common, header=None):
    """A plain bench of the project as a block run of this corner's netlist.

    Its includes of cells in the netlist give way to the header and netlist. Another include of
    circuits/ is kept only where the deck, the netlist or a kept file instantiates its cell, so that
    the children of a drawn cell never come in from their schematics beside its extraction.
    """
    netlist = Path(common["NETLIST"]).read_text()
    listed = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\.include\s", line, re.I)]
    wanted = []
    for line in lines[1:]:
        found = re.match(r"\.include\s+(\S+)", line, re.I)
        if found:
            path = (ROOT / "benches" / found.group(1)).resolve()
            if path.stem not in listed:
                wanted.append(path)
    text = "\n".join(body) + netlist
    kept = [path for path in wanted if path.parent != ROOT / "circuits"]
    text += "".join(path.read_text() for path in kept)
    candidates = [path for path in wanted if path.parent == ROOT / "circuits"]
    added = True
    while added:
        added = False
        for path in candidates:
            if path not in kept and re.search(r"(?im)^x\S*\s.*\s%s(\s|$)" % re.escape(path.stem), text):
                kept.append(path)
                text += path.read_text()
                added = True
    deck = [lines[0], ".include %s" % (header or common["HEADER"]), ".include %s" % common["NETLIST"]]
    deck += [".include %s" % path for path in wanted if path in kept]
    return "\n".join(deck + body) + "\n"


def seed_header(common, seed, folder):
    """The corner's header with the kit's mismatch switched on and one fixed seed, as a file."""
    text = Path(common["HEADER"]).read_text()
    switched, found = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    seeded, placed = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+", ".option seed=%d" % seed, switched)
    if found != 1 or placed != 1:
        raise ngspice.SimulationError("the corner's header has no mismatch switch or seed to set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("header_seed%d.spice" % seed)
    path.write_text(seeded)
    return path


def current_pwl(levels, start, mean):
    points = bitstream.current_pwl(levels, start, UI, EDGE, mean)
    return " ".join("%.6g %.6g" % point for point in points)


def tap_weights(common, folder, mean):
    """Signed tap weight of every code (V, half the step at the slicer input), through the drawn loop.

    The latch outputs are held at the rails at DC, so the tap pair and DAC are the extraction's.
    """
    found = ngspice.figures(ngspice.run(fill("taps.sp", MEAN="%.6g" % mean, **common), folder / "taps"))
    return np.array(ngspice.need(found, *["tap_w%02d_mv" % code for code in range(32)])) * 1e-3


def trip_point(common, folder, header=None):
    """Summer-plus-slicer trip point at the summer input (V), from the offset row's deck."""
    found = ngspice.figures(ngspice.run(block_deck("offset.sp", common, header), folder))
    return ngspice.need(found, "offset_mv")[0] * 1e-3


def decision_window(common, folder, steps=6):
    """Smallest slicer inputs that set a 1 after a 0 and a 0 after a 1 (V), from the min_input deck.

    Six bisection steps place each edge to about 0.6 mV, which is enough for the sensitivity and
    saves a third of the deck's runs against the min_input row's own ten.
    """
    deck = block_deck("min_input.sp", common)
    if "set steps = 10\n" not in deck:
        raise ngspice.SimulationError("the min_input deck no longer sets its bisection steps")
    deck = deck.replace("set steps = 10\n", "set steps = %d\n" % steps)
    found = ngspice.figures(ngspice.run(deck, folder))
    up, down = ngspice.need(found, "min_input_up_mv", "min_input_down_mv")
    return up * 1e-3, down * 1e-3


@dataclasses.dataclass
class Model:
    weights: np.ndarray   # signed tap weight of every code
    chain: frontend.FrontEnd
    noise_f: np.ndarray
    noise_density: np.ndarray
    zt: float             # measured transimpedance at the fit's lowest frequency
    t: np.ndarray
    pulse: np.ndarray     # the chain's response to one UI of unit photocurrent

    def best(self, swing):
        """The tap code and sampling phase that the model picks at a swing."""
        return pda.best(self.t, self.pulse * swing, UI, self.weights)


def receiver_model(common, folder, mean):
    """The model of this corner and sample, from its own runs of the receiver at a mean photocurrent."""
    weights = tap_weights(common, folder, mean)
    chain, fn, density, zt = front_end(common, folder, mean)
    t, p = chain.pulse(UI, EDGE, 3 * UI, 16 * UI)
    return Model(weights, chain, fn, density, zt, t, p)


def front_end(common, folder, mean):
    """The model's chain fitted to the receiver's .ac run, and the run's input-referred noise."""
    ngspice.run(fill("transfer.sp", MEAN="%.6g" % mean, **common), folder / "transfer")
    f, (tia, postamp, slicer) = ngspice.read_table(folder / "transfer" / "transfer.txt", 3, complex_values=True)
    band = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    chain = frontend.fit_chain(f[band], tia[band], postamp[band], slicer[band])
    fn, (density, _) = ngspice.read_table(folder / "transfer" / "noise.txt", 2)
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
        ngspice.run(deck, folder / name)
        t, (v,) = ngspice.read_table(folder / name / "slicer_input.txt", 1)
        responses.append(bitstream.sample(t, v, grid))
    return grid - bit, responses[0] - responses[1]


def latency(chain):
    """Time from a photocurrent step's midpoint to the slicer input's midpoint, from the model."""
    t, p = chain.pulse(8e-9, EDGE, EDGE, 6e-9)
    final = p[np.argmin(abs(t - 6e-9))]
    if final <= 0:
        raise ValueError("the model's chain inverts the photocurrent")
    return float(t[np.nonzero(p >= final / 2)[0][0]])


def sample_run(common, folder, mean, jump, step):
    """One clock edge against a photocurrent step of 2*jump about mean at `step`.

    Returns the decision (None if unresolved) and the slicer input's rising zero crossing.
    """
    edge = SAMPLE_EDGE
    deck = fill("sample.sp", TSTEP="%.6g" % step, TSTEP0="%.6g" % (step - EDGE / 2),
                TSTEP1="%.6g" % (step + EDGE / 2), TEDGE="%.6g" % edge, TEDGE0="%.6g" % (edge - 25e-12),
                TSTOP="%.6g" % (edge + 900e-12), MEAN="%.6g" % mean, BEFORE="%.6g" % (mean - jump),
                AFTER="%.6g" % (mean + jump), **common)
    ngspice.run(deck, folder)
    t, (slicer, decision) = ngspice.read_table(folder / "sample.txt", 2)
    decided = None if abs(decision[-1]) < 0.5 else bool(decision[-1] > 0)
    return decided, bitstream.rising_zero_after(t, slicer, step - EDGE / 2)


def sampling_delay(common, folder, mean, zt, lag):
    """Delay from the clock source's 50% point to the instant at which the slicer samples its input.

    A photocurrent step of SAMPLE_STEP at the slicer input (through the transimpedance zt, whatever
    the swing) is placed against one clock edge, lag ahead of where its zero crossing should fall;
    the decision flips where the crossing passes the sampling instant. Every run places its clock by
    this delay. The trip point shifts the flip by its size over the crossing's slope, about 1 ps a
    0.15 mV.
    """
    jump = SAMPLE_STEP / 2 / zt
    mean = max(mean, jump)
    state = {"lag": lag, "runs": 0}

    def run(target):
        step = SAMPLE_EDGE + target - state["lag"]
        state["runs"] += 1
        decided, crossing = sample_run(common, folder / ("sample_%d" % state["runs"]), mean, jump, step)
        state["lag"] = crossing - step
        return decided, crossing - SAMPLE_EDGE

    delay = bisection.sampling_instant(run, 100e-12, 100e-12, 4e-12)
    return delay, state["runs"]


def kick_levels(common, folder, mean, step, delay):
    """Slicer-input difference at the sampling instant for static inputs of mean + step and mean - step,
    with the clock still and running: (still, running), each the + level and the - level."""
    edge = 4.6e-9
    instant = edge + delay
    # the still clock leaves a smooth waveform, which a 5 ps step limit follows within 0.01 mV
    clocks = {"running": ("pulse(0 {vdd} %.6g 50p 50p 350p 800p)" % (edge - 2 * UI - 25e-12), ""),
              "still": ("0", "0 5p")}
    values = {}
    for name, (source, limit) in clocks.items():
        for sign, label in ((1, "one"), (-1, "zero")):
            deck = fill("gain.sp", CLOCK=name, SOURCE=source, LIMIT=limit, MEAN="%.6g" % mean,
                        STEP="%.4g" % (sign * step),
                        LEVEL="%.6g" % (mean + sign * step), TEDGE="%.6g" % edge, TSAMPLE="%.6g" % instant,
                        TSTOP="%.6g" % (instant + 50e-12), **common)
            log = ngspice.run(deck, folder / ("kick_%s_%s" % (name, label)))
            values[name, sign] = ngspice.need(ngspice.figures(log), "sampled_v")[0]
    still = [values["still", 1], values["still", -1]]
    if not still[0] > still[1]:
        raise ngspice.SimulationError("the larger photocurrent gave the lower slicer input")
    return still, [values["running", 1], values["running", -1]]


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
    ngspice.run(deck, folder)
    waves = ngspice.read_table(folder / "prbs.txt", 4)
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
        decided = bitstream.decisions(bitstream.sample(tr, dout, edges[checked] + UI), supply)
        return bitstream.count_errors(decided, pattern[checked])[0] > 0

    return bisection.error_threshold(errs, reach, 5)
