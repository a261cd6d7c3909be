"""PRBS7 pattern, photocurrent waveform, and what a run of it gives: decisions, errors, eye."""
import numpy as np


def prbs7(count, state=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence (period 127), oldest first."""
    if not 1 <= state <= 0x7F:
        raise ValueError("PRBS7 state must be 1 to 127")
    bits = np.empty(count, dtype=int)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def sample(t, v, instants):
    """Waveform values at the given instants, which must lie inside the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("waveform needs matching time and value arrays")
    if instants.size == 0:
        raise ValueError("no sampling instants")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("sampling instant outside the record")
    return np.interp(instants, t, v)


def decisions(levels, supply):
    """Logic decisions from output levels; a level between 20% and 80% of the supply is no decision (-1)."""
    levels = np.asarray(levels, dtype=float)
    out = np.full(levels.shape, -1, dtype=int)
    out[levels >= 0.8 * supply] = 1
    out[levels <= 0.2 * supply] = 0
    return out


def count_errors(decided, sent):
    """Decision errors against the sent bits; a missing decision (-1) counts as an error."""
    decided = np.asarray(decided, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if decided.size == 0 or decided.shape != sent.shape:
        raise ValueError("decisions and sent bits must be non-empty and of one length")
    return int(np.count_nonzero(decided != sent)), int(decided.size)


def eye_opening(values, sent):
    """Vertical eye at the sampling instant: lowest 1 level minus highest 0 level."""
    values = np.asarray(values, dtype=float)
    sent = np.asarray(sent, dtype=int)
    if values.shape != sent.shape:
        raise ValueError("values and sent bits must be of one length")
    if not (np.any(sent == 1) and np.any(sent == 0)):
        raise ValueError("the eye needs both 1s and 0s")
    return float(values[sent == 1].min() - values[sent == 0].max())


def current_pwl(levels, start, ui, edge, initial):
    """PWL points of a photodiode current that holds `initial` up to start, then one level a bit.

    Each change is a linear ramp of `edge` centred on the bit boundary start + n*ui.
    """
    if edge <= 0 or edge >= ui or start < edge / 2:
        raise ValueError("edges must be shorter than a bit and start after the first half edge")
    points = [(0.0, initial)]
    previous = initial
    for index, level in enumerate(levels):
        boundary = start + index * ui
        if level != previous:
            points += [(boundary - edge / 2, previous), (boundary + edge / 2, level)]
            previous = level
    return points


def rising_zero_after(t, v, start):
    """Time of the first upward zero crossing of v at or after start, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    crossing = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) & (t[1:] >= start))[0]
    if crossing.size == 0:
        raise ValueError("no upward zero crossing after %.4g s" % start)
    k = crossing[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def worst(values, sent, bit):
    """Index of the sent `bit` (1 or 0) whose sampled level lies closest to the threshold."""
    values = np.asarray(values, dtype=float)
    sent = np.asarray(sent, dtype=int)
    if values.shape != sent.shape:
        raise ValueError("values and sent bits must be of one length")
    own = np.nonzero(sent == bit)[0]
    if own.size == 0:
        raise ValueError("no %d among the sent bits" % bit)
    return int(own[np.argmin(values[own] if bit else -values[own])])
