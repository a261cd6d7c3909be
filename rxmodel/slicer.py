"""The slicer as the model sees it: its kick on the input it samples, and what its decision costs.

As the StrongARM's input pair turns on it draws charge from the summer outputs, in part in
proportion to the input and in part not, so the input difference at the sampling instant is
    sampled = gain * input + offset
The offset moves the 1 and the 0 levels alike and leaves the eye read at the instant at gain times
the linear eye. Separately, the decision needs more than the noise alone: the half eye must also
cover the trip point, its spread over mismatch and the window about the trip point in which a bit
that follows the opposite decision does not resolve.
"""
from dataclasses import dataclass

import numpy as np


@dataclass
class Sampler:
    gain: float
    offset: float         # V at the slicer input

    @classmethod
    def from_levels(cls, still, running):
        """Gain and offset from two static inputs, each read at the sampling instant with the clock
        still (the input itself) and running."""
        still = np.asarray(still, dtype=float)
        running = np.asarray(running, dtype=float)
        if still.shape != (2,) or running.shape != (2,):
            raise ValueError("the kick needs two levels, each with the clock still and running")
        if not (np.all(np.isfinite(still)) and np.all(np.isfinite(running))):
            raise ValueError("a level of the kick is not finite")
        if abs(still[1] - still[0]) < 1e-6:
            raise ValueError("the two levels of the kick must differ by more than 1 uV")
        gain = (running[1] - running[0]) / (still[1] - still[0])
        if gain <= 0:
            raise ValueError("the running clock turns the input over (gain %.3g)" % gain)
        return cls(float(gain), float(running[0] - gain * still[0]))

    def sample(self, level):
        return self.gain * np.asarray(level, dtype=float) + self.offset

    def eye(self, eye):
        """The eye read at the sampling instant, from the linear eye."""
        return self.gain * eye


def half_window(up, down, trip):
    """The larger side of the decision window about the trip point (V).

    up is the smallest input that sets a 1 after a 0, down the size of the smallest negative input that
    sets a 0 after a 1, and trip the static trip point, all at the slicer input. The window runs from
    -down to up.
    """
    values = np.array([up, down, trip], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the decision window needs finite up, down and trip values")
    return float(max(up - trip, down + trip, 0.0))


@dataclass
class Decision:
    """What the decision takes from the half eye before the noise does, at the slicer input (V)."""
    trip: float                 # nominal trip point, signed
    mismatch_sigma: float       # sigma of the trip point over mismatch
    half_window: float
    sigmas: float = 3.0

    def __post_init__(self):
        if self.mismatch_sigma < 0 or self.half_window < 0 or self.sigmas < 0:
            raise ValueError("sigma, window and the count of sigmas must not be negative")

    def mismatch(self):
        return self.sigmas * self.mismatch_sigma

    def penalty(self):
        return abs(self.trip) + self.mismatch() + self.half_window
