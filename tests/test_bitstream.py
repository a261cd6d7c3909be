import numpy as np
import pytest

import bitstream


def test_prbs7_has_period_127_and_balanced_ones():
    bits = bitstream.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs7_longest_run_is_seven_ones():
    bits = "".join(map(str, bitstream.prbs7(254)))
    assert "1111111" in bits and "11111111" not in bits
    assert "000000" in bits and "0000000" not in bits


def test_errors_count_flips_and_missing_decisions():
    sent = np.array([1, 0, 1, 1, 0, 0, 1])
    decided = sent.copy()
    assert bitstream.count_errors(decided, sent) == (0, 7)
    decided[2] = 0
    decided[5] = -1
    assert bitstream.count_errors(decided, sent) == (2, 7)
    assert bitstream.count_errors(1 - sent, sent) == (7, 7)


def test_errors_reject_empty_or_unequal_records():
    with pytest.raises(ValueError):
        bitstream.count_errors([], [])
    with pytest.raises(ValueError):
        bitstream.count_errors([1, 0], [1, 0, 1])


def test_decisions_leave_the_middle_undecided():
    assert list(bitstream.decisions([0.0, 0.3, 0.9, 1.5, 1.8], 1.8)) == [0, 0, -1, 1, 1]


def test_eye_is_worst_one_less_worst_zero_in_either_order():
    sent = np.array([1, 0, 1, 0])
    assert bitstream.eye_opening([0.05, -0.04, 0.08, -0.02], sent) == pytest.approx(0.07)
    assert bitstream.eye_opening([0.08, -0.02, 0.05, -0.04], sent) == pytest.approx(0.07)
    assert bitstream.eye_opening([0.01, 0.03, 0.08, -0.02], sent) == pytest.approx(-0.02)
    with pytest.raises(ValueError):
        bitstream.eye_opening([0.1, 0.2], [1, 1])


def test_sampling_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert bitstream.sample(t, v, [0.5, 1.5]) == pytest.approx([0.5, 0.5])
    with pytest.raises(ValueError):
        bitstream.sample(t, v, [2.5])


def test_current_pwl_ramps_each_change_about_its_boundary():
    points = bitstream.current_pwl([0, 20e-6, 20e-6, 0], 1e-9, 800e-12, 80e-12, 10e-6)
    assert points[0] == (0.0, 10e-6)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[1] == pytest.approx((0.96e-9, 10e-6))
    assert points[2] == pytest.approx((1.04e-9, 0.0))
    assert points[3] == pytest.approx((1.76e-9, 0.0))
    assert points[4] == pytest.approx((1.84e-9, 20e-6))
    assert points[5] == pytest.approx((3.36e-9, 20e-6))
    assert points[6] == pytest.approx((3.44e-9, 0.0))
    assert len(points) == 7


def test_current_pwl_refuses_edges_longer_than_a_bit():
    with pytest.raises(ValueError):
        bitstream.current_pwl([0, 1], 1e-9, 800e-12, 900e-12, 0)


def test_zero_crossing_is_interpolated_and_the_first_after_the_start():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, -1.0, -0.5, 1.5])
    assert bitstream.rising_zero_after(t, v, 0.0) == pytest.approx(0.5)
    assert bitstream.rising_zero_after(t, v, 1.5) == pytest.approx(3.25)
    with pytest.raises(ValueError):
        bitstream.rising_zero_after(t, v, 4.5)
    with pytest.raises(ValueError):
        bitstream.rising_zero_after(t, -np.abs(v), 0.0)


def test_worst_bits_in_either_order():
    sent = [1, 0, 1, 0]
    assert bitstream.worst([0.10, -0.05, 0.08, -0.09], sent, 1) == 2
    assert bitstream.worst([0.08, -0.09, 0.10, -0.05], sent, 1) == 0
    assert bitstream.worst([0.10, -0.05, 0.08, -0.09], sent, 0) == 1
    assert bitstream.worst([0.10, -0.09, 0.08, -0.05], sent, 0) == 3
    with pytest.raises(ValueError):
        bitstream.worst([0.1, 0.2], [1, 1], 0)
