"""Worst-case SNR, bit error ratio and sensitivity of a one-tap DFE receiver.

The cursors h (half the pulse response, per amp peak-to-peak of input) scale with the input
amplitude, while a tap weight is fixed in volts, so the eye of code c at amplitude a is
    eye(a, c) = 2 * (a*h0 - |a*h1 - w_c| - a * sum(|h_k|, k < 0 or k > 1))
Before the noise, the decision takes an offset from the half eye (the trip point alone, or with
the spread over mismatch and the decision window, see slicer.Decision), and Gaussian noise of
sigma closes the rest:
    BER = Q(x) with x = (eye/2 - |offset|) / sigma
The worst-case SNR of the tutorial's equation (10) is 20 log10(eye / sigma), the full eye over the
rms noise; half the eye over the noise, the Q of the worst bit, is 6 dB under it.
"""
import numpy as np
from scipy import special

from . import pda


def q_for_ber(ber):
    """Gaussian Q factor at which the tail probability equals ber."""
    if not 0 < ber < 0.5:
        raise ValueError("BER must lie between 0 and 0.5")
    return float(np.sqrt(2) * special.erfcinv(2 * ber))


def ber_for_q(q):
    return float(0.5 * special.erfc(np.asarray(q, dtype=float) / np.sqrt(2)))


def snr_wc_db(eye, sigma):
    """Worst-case SNR of equation (10): the full vertical eye over the rms noise, in dB."""
    if sigma <= 0:
        raise ValueError("noise must be positive")
    if eye <= 0:
        return float("-inf")
    return float(20 * np.log10(eye / sigma))


def half_eye_snr_db(eye, sigma):
    """Half the vertical eye over the rms noise, in dB: the worst bit's Q with no offset, 6 dB under
    equation (10)."""
    return snr_wc_db(eye / 2, sigma)


def margins(amplitudes, h, pre, weights, offset, sigma):
    """Decision margin in noise sigmas, (eye/2 - |offset|) / sigma, of every code at every amplitude.

    amplitudes in A pp, h in V per A pp, weights, offset and sigma in V. Returns an array
    [amplitude, code].
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if sigma <= 0:
        raise ValueError("noise must be positive")
    if amplitudes.ndim != 1 or np.any(amplitudes <= 0):
        raise ValueError("amplitudes must be positive")
    eyes = np.array([[pda.eye(a * np.asarray(h), pre, w) for w in weights] for a in amplitudes])
    return (eyes / 2 - abs(offset)) / sigma


def sensitivity(h, pre, weights, offset, sigma, ber=1e-12, low=1e-8, high=1e-3, points=4000):
    """Smallest input (A pp) at which the best code reaches the BER, and that code.

    The amplitude is searched on a logarithmic grid from low to high; None where no amplitude of
    the grid reaches it.
    """
    amplitudes = np.geomspace(low, high, points)
    table = margins(amplitudes, h, pre, weights, offset, sigma)
    rows = np.nonzero((table >= q_for_ber(ber)).any(axis=1))[0]
    if rows.size == 0:
        return None, None
    first = rows[0]
    return float(amplitudes[first]), int(np.argmax(table[first]))


def served(h, pre, weights, code, offset, sigma, ber=1e-12, low=1e-8, high=1e-3, points=4000):
    """Lowest and highest input (A pp) at which one code still reaches the BER.

    The highest is None where the code serves up to the grid's end, as it does at every larger
    amplitude when the eye without a tap is open. Both are None where it serves none.
    """
    amplitudes = np.geomspace(low, high, points)
    reached = margins(amplitudes, h, pre, [weights[code]], offset, sigma)[:, 0] >= q_for_ber(ber)
    where = np.nonzero(reached)[0]
    if where.size == 0:
        return None, None
    highest = None if where[-1] == amplitudes.size - 1 else float(amplitudes[where[-1]])
    return float(amplitudes[where[0]]), highest
