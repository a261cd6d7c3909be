import numpy as np
import pytest

from rxmodel import ber

# half-amplitude cursors per A pp of input: precursor, main, first postcursor, second
H = np.array([0.5e3, 5.0e3, 0.9e3, -0.2e3])
PRE = 1
REST = 0.5e3 + 0.2e3


def test_q_of_one_in_a_trillion():
    assert ber.q_for_ber(1e-12) == pytest.approx(7.03, abs=0.01)
    assert ber.ber_for_q(7.034) == pytest.approx(1e-12, rel=0.01)
    with pytest.raises(ValueError):
        ber.q_for_ber(0.7)


def test_snr_of_equation_ten_is_the_full_eye_over_the_noise():
    assert ber.snr_wc_db(0.2, 0.01) == pytest.approx(26.02, abs=0.01)
    assert ber.half_eye_snr_db(0.2, 0.01) == pytest.approx(20.0)
    assert ber.snr_wc_db(0.2, 0.01) - ber.half_eye_snr_db(0.2, 0.01) == pytest.approx(6.02, abs=0.01)
    assert ber.snr_wc_db(-0.1, 0.01) == float("-inf")
    with pytest.raises(ValueError):
        ber.snr_wc_db(0.2, 0)


def test_sensitivity_without_tap_is_analytic():
    sigma, offset = 1e-3, -0.5e-3
    found, code = ber.sensitivity(H, PRE, [0.0], offset, sigma)
    expected = (ber.q_for_ber(1e-12) * sigma + abs(offset)) / (H[1] - H[2] - REST)
    assert code == 0
    assert found == pytest.approx(expected, rel=5e-3)


def test_sensitivity_picks_the_better_code_in_either_order():
    sigma, offset = 1e-3, 0.0
    weight = 2e-6 * H[2]
    # below 2 uA pp the tap over-corrects: the half eye is a*(h0 + h1 - rest) - weight
    expected = (ber.q_for_ber(1e-12) * sigma + weight) / (H[1] + H[2] - REST)
    for weights, best in (([0.0, weight], 1), ([weight, 0.0], 0)):
        found, code = ber.sensitivity(H, PRE, weights, offset, sigma)
        assert code == best
        assert found == pytest.approx(expected, rel=5e-3)


def test_a_large_tap_sets_the_lowest_input_it_serves():
    sigma, offset = 1e-3, 0.0
    weight = 20e-3
    lowest, highest = ber.served(H, PRE, [0.0, weight], 1, offset, sigma)
    # under a large tap the residue is weight - a*h1, so the half eye is a*(h0 + h1 - rest) - weight
    assert lowest == pytest.approx((ber.q_for_ber(1e-12) * sigma + weight) / (H[1] + H[2] - REST), rel=5e-3)
    assert highest is None


def test_an_eye_closed_without_tap_gives_an_upper_end():
    closed = np.array([0.0, 5.0e3, 6.0e3, 0.0])
    weight = 30e-3
    lowest, highest = ber.served(closed, PRE, [weight], 0, 0.0, 1e-3)
    # above the exact-tap amplitude the half eye is weight - a*(h1 - h0), zero at a = weight / (h1 - h0)
    q = ber.q_for_ber(1e-12) * 1e-3
    assert highest == pytest.approx((weight - q) / (closed[2] - closed[1]), rel=5e-3)
    assert lowest == pytest.approx((weight + q) / (closed[1] + closed[2]), rel=5e-3)


def test_margins_refuse_bad_input():
    with pytest.raises(ValueError):
        ber.margins([1e-6, -1e-6], H, PRE, [0.0], 0.0, 1e-3)
    with pytest.raises(ValueError):
        ber.margins([1e-6], H, PRE, [0.0], 0.0, 0.0)


def test_a_decision_penalty_adds_to_the_trip_point():
    sigma = 1e-3
    penalty = 0.5e-3 + 3 * 4e-3 + 1.5e-3
    found, code = ber.sensitivity(H, PRE, [0.0], penalty, sigma)
    assert code == 0
    assert found == pytest.approx((ber.q_for_ber(1e-12) * sigma + 14e-3) / (H[1] - H[2] - REST), rel=5e-3)
    alone, _ = ber.sensitivity(H, PRE, [0.0], 0.5e-3, sigma)
    assert found > 2 * alone
