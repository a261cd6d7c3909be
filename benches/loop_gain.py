"""Loop gain by double injection (Middlebrook's general feedback theorem).

The loop is opened by a series voltage source `vp y x` (y feeds the loop, x is where it returns)
and a current source injecting into x. Run 1 drives vp alone, run 2 the current source alone:
    Tv = -v(x) / v(y)                   (run 1)
    Ti = (1 - I) / I, I = -i(vp)        (run 2, I flows through the probe from x to y)
    T  = (Tv * Ti - 1) / (Tv + Ti + 2)
T is positive at low frequency for negative feedback; the phase margin is 180 + arg(T) at |T| = 1.
"""
import numpy as np


def loop_gain(v_x, v_y, i_probe):
    """Complex loop gain from run 1's v(x), v(y) and run 2's i(vp)."""
    v_x, v_y, i_probe = (np.asarray(a, dtype=complex) for a in (v_x, v_y, i_probe))
    if not (v_x.shape == v_y.shape == i_probe.shape) or v_x.size < 2:
        raise ValueError("loop gain needs three complex arrays of one length")
    through = -i_probe
    t_voltage = -v_x / v_y
    t_current = (1 - through) / through
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def margin(f, gain):
    """Unity-gain frequency (Hz), phase margin (deg) and low-frequency gain (dB) of a loop gain."""
    f = np.asarray(f, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if f.shape != gain.shape or f.size < 2 or not np.all(np.diff(f) > 0):
        raise ValueError("frequency must increase and match the gain")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("loop gain holds a non-finite value")
    if magnitude[0] <= 1:
        raise ValueError("loop gain is not above 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to 1 in the swept range")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    span = np.log(magnitude[k - 1]) - np.log(magnitude[k])
    share = np.log(magnitude[k - 1]) / span
    log_f = np.log(f[k - 1]) + share * (np.log(f[k]) - np.log(f[k - 1]))
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # DC loop gain is positive real: the phase starts near 0 (or 360 after unwrap of a sign flip)
    crossing_phase -= 360 * np.round(phase[0] / 360)
    return float(np.exp(log_f)), float(180 + crossing_phase), float(20 * np.log10(magnitude[0]))


def corner(f, response):
    """-3 dB frequency of a low-pass response, relative to its value at the lowest frequency."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if f.shape != magnitude.shape or f.size < 2 or magnitude[0] <= 0:
        raise ValueError("response must match the frequency and start above zero")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB in the swept range")
    k = below[0]
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(f[k - 1]) + share * (np.log(f[k]) - np.log(f[k - 1]))))
