import numpy as np
import pytest

from rxmodel import slicer


def test_kick_gain_and_offset_from_two_levels_in_either_order():
    # sampled = 0.9 * input + 2 mV
    still = [0.09, -0.09]
    running = [0.9 * 0.09 + 2e-3, -0.9 * 0.09 + 2e-3]
    for order in (slice(None), slice(None, None, -1)):
        sampler = slicer.Sampler.from_levels(np.array(still)[order], np.array(running)[order])
        assert sampler.gain == pytest.approx(0.9)
        assert sampler.offset == pytest.approx(2e-3)
    assert sampler.sample(0.05) == pytest.approx(0.047)
    assert sampler.eye(0.18) == pytest.approx(0.162)


def test_an_offset_is_not_taken_for_gain():
    # a ratio at one level reads 1.47 where the gain is 0.9 and 1.7 mV moves both levels alike
    sampler = slicer.Sampler.from_levels([3e-3, -3e-3], [0.9 * 3e-3 + 1.7e-3, -0.9 * 3e-3 + 1.7e-3])
    assert (0.9 * 3e-3 + 1.7e-3) / 3e-3 == pytest.approx(1.467, abs=1e-3)
    assert sampler.eye(6e-3) == pytest.approx(0.9 * 6e-3)


def test_kick_refuses_bad_levels():
    with pytest.raises(ValueError):
        slicer.Sampler.from_levels([0.05, 0.05], [0.04, 0.04])
    with pytest.raises(ValueError):
        slicer.Sampler.from_levels([0.05], [0.04])
    with pytest.raises(ValueError):
        slicer.Sampler.from_levels([0.05, -0.05], [np.nan, -0.04])
    with pytest.raises(ValueError):
        slicer.Sampler.from_levels([0.05, -0.05], [-0.04, 0.04])


def test_half_window_takes_the_larger_side_about_the_trip_point():
    # window from -0.6 to +1.25 mV about a trip point of -0.4 mV: 1.65 up, 0.2 down
    assert slicer.half_window(1.25e-3, 0.6e-3, -0.4e-3) == pytest.approx(1.65e-3)
    # the same window mirrored
    assert slicer.half_window(0.6e-3, 1.25e-3, 0.4e-3) == pytest.approx(1.65e-3)
    # a slicer that favours a changed decision has no window left
    assert slicer.half_window(-0.5e-3, -0.5e-3, 0.0) == 0.0
    with pytest.raises(ValueError):
        slicer.half_window(float("nan"), 0.6e-3, 0.0)


def test_decision_penalty_sums_trip_three_sigma_and_window():
    decision = slicer.Decision(-0.4e-3, 5.7e-3, 1.65e-3)
    assert decision.mismatch() == pytest.approx(17.1e-3)
    assert decision.penalty() == pytest.approx(0.4e-3 + 17.1e-3 + 1.65e-3)
    assert slicer.Decision(0.4e-3, 5.7e-3, 1.65e-3).penalty() == pytest.approx(decision.penalty())
    with pytest.raises(ValueError):
        slicer.Decision(0.0, -1e-3, 0.0)
