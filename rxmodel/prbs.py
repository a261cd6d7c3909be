"""PRBS7 pattern and the measurements of a PRBS run: decisions, errors, eye."""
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
