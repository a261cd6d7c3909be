import numpy as np
import pytest

from rxmodel import prbs


def test_prbs7_has_period_127_and_balanced_ones():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs7_longest_run_is_seven_ones():
    bits = "".join(map(str, prbs.prbs7(254)))
    assert "1111111" in bits and "11111111" not in bits
    assert "000000" in bits and "0000000" not in bits


def test_errors_count_flips_and_missing_decisions():
    sent = np.array([1, 0, 1, 1, 0, 0, 1])
    decided = sent.copy()
    assert prbs.count_errors(decided, sent) == (0, 7)
    decided[2] = 0
    decided[5] = -1
    assert prbs.count_errors(decided, sent) == (2, 7)
    assert prbs.count_errors(1 - sent, sent) == (7, 7)


def test_errors_reject_empty_or_unequal_records():
    with pytest.raises(ValueError):
        prbs.count_errors([], [])
    with pytest.raises(ValueError):
        prbs.count_errors([1, 0], [1, 0, 1])


def test_decisions_leave_the_middle_undecided():
    assert list(prbs.decisions([0.0, 0.3, 0.9, 1.5, 1.8], 1.8)) == [0, 0, -1, 1, 1]


def test_eye_is_worst_one_less_worst_zero_in_either_order():
    sent = np.array([1, 0, 1, 0])
    assert prbs.eye_opening([0.05, -0.04, 0.08, -0.02], sent) == pytest.approx(0.07)
    assert prbs.eye_opening([0.08, -0.02, 0.05, -0.04], sent) == pytest.approx(0.07)
    assert prbs.eye_opening([0.01, 0.03, 0.08, -0.02], sent) == pytest.approx(-0.02)
    with pytest.raises(ValueError):
        prbs.eye_opening([0.1, 0.2], [1, 1])


def test_sampling_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert prbs.sample(t, v, [0.5, 1.5]) == pytest.approx([0.5, 0.5])
    with pytest.raises(ValueError):
        prbs.sample(t, v, [2.5])
