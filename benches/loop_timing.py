"""DFE loop delay from the waveforms of one timed clock edge: clk pin edge to the tap step's last entry
into the band of 10% of its settled value."""
import dataclasses

import numpy as np

import ngspice

BAND = 0.1                # of the settled step
BEFORE = 50e-12           # the step starts this long before the clk pin edge
STILL_SPAN = 1e-9         # the end of the run, over which the output must be still
STILL = 0.1               # of the band: the most that the output may move over STILL_SPAN
RAIL = 50e-3              # the latch has switched within this of its rail
SMALLEST_STEP = 0.5e-3    # the tap_lsb row's lowest LSB; a code with less gives no step to time
COLUMNS = ("clk", "ck", "sb", "rb", "q", "qb", "slicer")


class Undefined(Exception):
    """The run can't be timed by the definition: no decision, or no tap step that removes the postcursor."""


@dataclasses.dataclass
class Timing:
    delay: float          # clk pin edge to the last entry into the band
    first_entry: float
    step: float           # slicer input before the edge, less the settled value
    settled: float
    input: float          # slicer input at the decision
    clock_buffer: float
    slicer: float
    latch: float
    summer: float
    precharge: float


def read(path):
    """A delay run's waveforms, as time and {name: values}."""
    t, columns = ngspice.read_table(path, len(COLUMNS))
    if not np.all(np.diff(t) > 0):
        raise ngspice.SimulationError("time does not rise through %s" % path)
    return t, dict(zip(COLUMNS, columns))


def crossing(t, x, level, after, rising=True):
    """First time after `after` at which x passes level upward (or downward), or None."""
    sign = 1 if rising else -1
    above = sign * (x - level) >= 0
    found = np.nonzero(~above[:-1] & above[1:] & (t[1:] > after))[0]
    if not found.size:
        return None
    k = found[0]
    return max(float(t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])), after)


def clock_edges(t, waves, supply, edge):
    """The clk pin edge near `edge`, the ck edge that follows it and the fall of ck (precharge)."""
    half = supply / 2
    t_clk = crossing(t, waves["clk"], half, edge - 200e-12)
    if t_clk is None:
        raise ngspice.SimulationError("no clk edge near %g ns" % (edge * 1e9))
    t_ck = crossing(t, waves["ck"], half, t_clk)
    t_precharge = crossing(t, waves["ck"], half, t_ck, rising=False) if t_ck else None
    if t_precharge is None:
        raise ngspice.SimulationError("ck did not follow the clk edge near %g ns" % (edge * 1e9))
    return t_clk, t_ck, t_precharge


def settled_value(t, x, band):
    """The output's value at the end of the run, once it has stopped moving."""
    tail = t >= t[-1] - STILL_SPAN
    if t[-1] - t[0] < 2 * STILL_SPAN or tail.sum() < 2:
        raise ngspice.SimulationError("the run is too short to show that the output has settled")
    movement = np.ptp(x[tail])
    if movement >= STILL * band:
        raise ngspice.SimulationError("the output still moves %.3g mV over the last %g ns, against %.3g mV"
                                      % (movement * 1e3, STILL_SPAN * 1e9, STILL * band * 1e3))
    return float(x[-1])


def tap_step(t, waves, supply, edge, start=None):
    """The step (start less settled value) and the settled value of the slicer input.

    start defaults to the slicer input 50 ps before the clk pin edge.
    """
    t_clk = clock_edges(t, waves, supply, edge)[0]
    if start is None:
        start = float(np.interp(t_clk - BEFORE, t, waves["slicer"]))
    rough = abs(start - waves["slicer"][-1])
    final = settled_value(t, waves["slicer"], BAND * max(rough, SMALLEST_STEP))
    return start - final, final


def entries(t, x, final, band, after):
    """Times after `after` at which x comes into the band around final, in order."""
    distance = abs(x - final)
    outside = distance > band
    found = np.nonzero(outside[:-1] & ~outside[1:] & (t[1:] > after))[0]
    return [float(t[k] + (distance[k] - band) * (t[k + 1] - t[k]) / (distance[k] - distance[k + 1]))
            for k in found]


def measure(t, waves, supply, decision, edge, start=None):
    """Timing of the clock edge near `edge`, for a decision to 1 (True) or to 0 (False).

    start is the slicer input that the step starts from (default: 50 ps before the clk pin edge), and
    the input at the decision is read at the ck edge when it is given.
    """
    half = supply / 2
    t_clk, t_ck, t_precharge = clock_edges(t, waves, supply, edge)
    q = waves["q"]
    if (np.interp(t_clk - BEFORE, t, q) > half) == decision:
        raise Undefined("q was already %d before the timed edge" % decision)
    if (q[-1] > half) != decision:
        raise Undefined("the timed edge made no decision to %d" % decision)

    step, final = tap_step(t, waves, supply, edge, start)
    if abs(step) < SMALLEST_STEP:
        raise Undefined("the tap step is only %.3g mV" % (step * 1e3))
    if (step > 0) != decision:
        raise Undefined("the tap step of a decision to %d is %.3g mV, so the tap adds the postcursor"
                        % (decision, step * 1e3))
    found = entries(t, waves["slicer"], final, BAND * abs(step), t_clk - BEFORE)
    if not found:
        raise ngspice.SimulationError("the summer output never enters its band")

    # segments: the slicer's falling output, then the latch within RAIL of both rails
    fallen = crossing(t, waves["sb" if decision else "rb"], half, t_ck, rising=False)
    high, low = ("q", "qb") if decision else ("qb", "q")
    up = crossing(t, waves[high], supply - RAIL, t_ck)
    down = crossing(t, waves[low], RAIL, t_ck, rising=False)
    if None in (fallen, up, down):
        raise Undefined("the slicer or the latch did not switch fully after the timed edge")
    latched = max(up, down)
    sampled = float(np.interp(t_clk - BEFORE if start is None else t_ck, t, waves["slicer"]))
    return Timing(found[-1] - t_clk, found[0] - t_clk, step, final, sampled, t_ck - t_clk, fallen - t_ck,
                  latched - fallen, found[-1] - latched, t_precharge - t_clk)


def worst(cases):
    """Name and timing of the longest delay among {name: Timing}; the first listed wins a tie."""
    name = max(cases, key=lambda key: cases[key].delay)
    return name, cases[name]
