"""Peak distortion analysis of a sampled pulse response with a one-tap DFE.

The pulse response p(t) is the slicer-input response to one unit interval of full-swing input
(a 1 among 0s, minus the all-0 level). In symbol terms d = +-1 the cursors are h = p / 2, and the
tap weight w of code c is in the same units: the tap adds -w * d[n-1] at the slicer input.
The worst-case vertical eye (full opening, 1 level minus 0 level) is
    eye = 2 * (h0 - |h1 - w| - sum(|h_k|, k < 0 or k > 1))
which is equation (13) of the optical receiver tutorial (Radi et al., Section II-C) with the
first postcursor left as the residue of an imperfect tap.
"""
from dataclasses import dataclass

import numpy as np


@dataclass
class Choice:
    phase: float          # sampling instant after the bit's leading 50% point, s
    code: int
    eye: float            # worst-case vertical eye, V
    cursors: np.ndarray   # h at phase + k*ui for k = -pre .. post, V
    pre: int


def cursors(t, p, ui, phase, pre=2, post=12):
    """Half-amplitude cursors h_k = p(phase + k*ui) / 2 for k = -pre .. post."""
    t = np.asarray(t, dtype=float)
    p = np.asarray(p, dtype=float)
    if t.ndim != 1 or t.shape != p.shape or t.size < 2:
        raise ValueError("pulse response needs matching 1-D time and value arrays")
    if not np.all(np.diff(t) > 0):
        raise ValueError("pulse response time must increase")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(p))):
        raise ValueError("pulse response holds a non-finite value")
    instants = phase + ui * np.arange(-pre, post + 1)
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError("cursor instants %.3g to %.3g s fall outside the pulse response %.3g to %.3g s"
                         % (instants[0], instants[-1], t[0], t[-1]))
    return np.interp(instants, t, p) / 2


def eye(h, pre, weight=0.0):
    """Worst-case vertical eye from half-amplitude cursors, one DFE tap of the given weight."""
    h = np.asarray(h, dtype=float)
    if h.size < pre + 2:
        raise ValueError("need the main cursor and the first postcursor")
    main = h[pre]
    rest = np.delete(h, [pre, pre + 1])
    return 2 * (main - abs(h[pre + 1] - weight) - np.sum(np.abs(rest)))


def best(t, p, ui, weights, pre=2, post=12, step=1e-12):
    """Sampling phase and tap code that maximise the worst-case eye.

    The phase is searched over one unit interval centred on the pulse peak; weights[c] is the
    tap weight of code c in half-amplitude units. Ties keep the earlier phase and lower code.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or weights.size == 0 or not np.all(np.isfinite(weights)):
        raise ValueError("tap weights must be a non-empty finite 1-D array")
    t = np.asarray(t, dtype=float)
    p = np.asarray(p, dtype=float)
    peak = t[int(np.argmax(p))]
    phases = np.arange(peak - ui / 2, peak + ui / 2 + step / 2, step)
    found = None
    for phase in phases:
        if phase - pre * ui < t[0] or phase + post * ui > t[-1]:
            continue
        h = cursors(t, p, ui, phase, pre, post)
        eyes = [eye(h, pre, w) for w in weights]
        code = int(np.argmax(eyes))
        if found is None or eyes[code] > found.eye:
            found = Choice(phase, code, eyes[code], h, pre)
    if found is None:
        raise ValueError("pulse response too short for %d pre- and %d postcursors" % (pre, post))
    return found
