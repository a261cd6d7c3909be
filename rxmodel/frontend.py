"""Small-signal front end: the shunt-feedback TIA and the stages after it, and its pulse response.

The TIA is equation (1) of the optical receiver tutorial (Radi et al., Section II), written with
its midband transimpedance, natural frequency, quality factor and right-half-plane zero:
    Z(s) = -Rt * (1 - s/wz) / (1 + s/(Q*w0) + s^2/w0^2)
    Rt = Ra*(gm*Rf - 1) / (1 + gm*Ra),  w0^2 = (1 + gm*Ra) / K2,  Q*w0 = (1 + gm*Ra) / K1,
    wz = (gm*Rf - 1) / (Cgd*Rf)
with K1 and K2 from equations (2) and (3). The post-amplifier and the summer are each a gain and one
pole. All four are fitted to the receiver's own .ac transfer at the corner.
"""
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, signal


@dataclass
class Stage:
    gain: float           # midband gain, signed, V/V
    pole: float           # Hz

    def transfer(self, f):
        return self.gain / (1 + 1j * np.asarray(f, dtype=float) / self.pole)


@dataclass
class Tia:
    rt: float             # midband transimpedance, ohm; positive for an inverting TIA
    f0: float             # natural frequency, Hz
    q: float
    fz: float             # right-half-plane zero, Hz

    def transfer(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        w0 = 2 * np.pi * self.f0
        return -self.rt * (1 - s / (2 * np.pi * self.fz)) / (1 + s / (self.q * w0) + (s / w0) ** 2)


@dataclass
class FrontEnd:
    tia: Tia
    stages: list = field(default_factory=list)

    def transfer(self, f):
        """Slicer-input voltage per photodiode current, V/A."""
        h = self.tia.transfer(f)
        for stage in self.stages:
            h = h * stage.transfer(f)
        return h

    def midband(self):
        return float(np.real(self.transfer(0.0)))

    def bandwidth(self):
        """-3 dB frequency of the whole chain, Hz."""
        edge = abs(self.midband()) / np.sqrt(2)
        return optimize.brentq(lambda f: abs(self.transfer(f)) - edge, 1e3, 1e12)

    def system(self):
        """The chain as a linear system in nanoseconds (s in rad/ns), for a well-scaled simulation."""
        ns = 1e-9
        w0 = 2 * np.pi * self.tia.f0 * ns
        wz = 2 * np.pi * self.tia.fz * ns
        numerator = np.array([self.tia.rt / wz, -self.tia.rt])
        denominator = np.array([1 / w0 ** 2, 1 / (self.tia.q * w0), 1.0])
        for stage in self.stages:
            numerator = np.polymul(numerator, [stage.gain])
            denominator = np.polymul(denominator, [1 / (2 * np.pi * stage.pole * ns), 1.0])
        return signal.lti(numerator, denominator)

    def pulse(self, ui, edge, before, after, step=1e-12):
        """Response to one bit of 1 A from a steady 0, from `before` ahead of its leading edge to `after`.

        The bit has linear edges of `edge` (0 to 100%) centred on its boundaries, as the benches
        drive it. Time is from the leading boundary.
        """
        if not 0 < edge < ui:
            raise ValueError("the edge must be shorter than the bit")
        t = np.arange(-before, after + step / 2, step)
        bit = np.interp(t, [-edge / 2, edge / 2, ui - edge / 2, ui + edge / 2], [0.0, 1.0, 1.0, 0.0])
        _, y, _ = signal.lsim(self.system(), bit, (t - t[0]) * 1e9)
        return t, y


def _check_response(f, h):
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 8:
        raise ValueError("a transfer needs at least 8 points of frequency and value")
    if not (np.all(np.diff(f) > 0) and np.all(np.isfinite(h)) and np.all(np.abs(h) > 0)):
        raise ValueError("a transfer needs rising frequencies and finite, non-zero values")
    return f, h


def fit_tia(f, h):
    """Rt, f0, Q and fz of equation (1) from a sampled TIA transfer (V/A), by relative least squares."""
    f, h = _check_response(f, h)
    rt = -float(np.real(h[0]))
    if rt <= 0:
        raise ValueError("the TIA's midband transimpedance must be inverting")
    edge = f[np.nonzero(np.abs(h) < abs(h[0]) / np.sqrt(2))[0]]
    if edge.size == 0:
        raise ValueError("the TIA transfer never falls 3 dB")

    def model(x):
        return Tia(rt * np.exp(x[0]), edge[0] * np.exp(x[1]), np.exp(x[2]), 100 * edge[0] * np.exp(x[3]))

    def residual(x):
        error = model(x).transfer(f) / h - 1
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, [0.0, 0.0, np.log(0.7), 0.0], x_scale=1.0, max_nfev=2000)
    if not found.success:
        raise ValueError("the TIA fit did not converge: %s" % found.message)
    return model(found.x)


def fit_stage(f, h):
    """Gain and pole of one stage from its sampled transfer (V/V), by relative least squares."""
    f, h = _check_response(f, h)
    gain = float(np.real(h[0]))
    edge = f[np.nonzero(np.abs(h) < abs(h[0]) / np.sqrt(2))[0]]
    start = edge[0] if edge.size else f[-1]

    def residual(x):
        error = Stage(gain * np.exp(x[0]), start * np.exp(x[1])).transfer(f) / h - 1
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, [0.0, 0.0], max_nfev=2000)
    if not found.success:
        raise ValueError("the stage fit did not converge: %s" % found.message)
    return Stage(gain * np.exp(found.x[0]), start * np.exp(found.x[1]))


def fit_chain(f, tia, postamp, slicer):
    """The chain from the sampled transfers (per photodiode current) at the TIA output, the
    post-amplifier output and the slicer input, each stage fitted on its own."""
    return FrontEnd(fit_tia(f, tia), [fit_stage(f, np.asarray(postamp) / np.asarray(tia)),
                                      fit_stage(f, np.asarray(slicer) / np.asarray(postamp))])


def output_noise(f, input_density, transfer, low, high):
    """RMS noise (V) of an input-referred current density (A/rtHz) through a transfer, low to high Hz."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(input_density, dtype=float)
    if f.shape != density.shape or f.size < 2 or not np.all(np.diff(f) > 0):
        raise ValueError("noise density needs rising frequencies of one length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density must be finite and not negative")
    # the simulator writes its sweep's end points to about six digits
    if low < f[0] * (1 - 1e-5) or high > f[-1] * (1 + 1e-5) or low >= high:
        raise ValueError("integration band %.3g to %.3g Hz outside the run %.3g to %.3g Hz" % (low, high, f[0], f[-1]))
    inside = (f > low) & (f < high)
    grid = np.concatenate([[low], f[inside], [high]])
    power = np.interp(np.log(grid), np.log(f), density) ** 2 * np.abs(transfer(grid)) ** 2
    return float(np.sqrt(np.trapezoid(power, grid)))
