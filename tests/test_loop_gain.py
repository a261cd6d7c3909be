import numpy as np
import pytest

import loop_gain


def two_pole_probe(f, gm, r_out, c_out, c_load, r_load):
    """Node voltages of a probed loop: amplifier -gm*v(y) with output R||C at x and load R||C at y,
    solved as the probe sees them."""
    s = 2j * np.pi * f
    y_out = 1 / r_out + s * c_out
    y_load = 1 / r_load + s * c_load
    # admittance matrix of the rest of the circuit, rows x and y: i_x = Yxx vx + Yxy vy
    y_xx, y_xy, y_yx, y_yy = y_out, gm, 0, y_load
    # run 1: vy - vx = 1, no injection; 0 = i_x + I, I = i_y
    v_y1 = (y_xx + y_yx) / (y_xx + y_yx + y_xy + y_yy)
    v_x1 = v_y1 - 1
    # run 2: vx = vy = v, 1 = i_x + I, I = i_y
    v2 = 1 / (y_xx + y_xy + y_yx + y_yy)
    through = (y_yx + y_yy) * v2
    return v_x1, v_y1, -through, gm / (y_out + y_load)


def test_unilateral_two_pole_loop_gives_its_return_ratio():
    f = np.logspace(3, 11, 801)
    v_x, v_y, i_probe, true_gain = two_pole_probe(f, 10e-3, 10e3, 1e-12, 2e-12, 5e3)
    gain = loop_gain.loop_gain(v_x, v_y, i_probe)
    assert np.allclose(gain, true_gain, rtol=1e-9)


def test_margin_of_a_known_two_pole_loop():
    f = np.logspace(3, 11, 4001)
    dc_gain, pole1, pole2 = 100.0, 1e6, 2e8
    gain = dc_gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    crossing, phase_margin, dc_db = loop_gain.margin(f, gain)
    w = 2 * np.pi * crossing
    assert abs(gain[np.argmin(abs(f - crossing))]) == pytest.approx(1, rel=0.02)
    expected = 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    assert phase_margin == pytest.approx(expected, abs=0.2)
    assert 40 < phase_margin < 70
    assert dc_db == pytest.approx(40, abs=0.01)
    assert w > 0


def test_margin_refuses_a_loop_that_never_crosses():
    f = np.logspace(3, 6, 10)
    with pytest.raises(ValueError):
        loop_gain.margin(f, 100 * np.ones(10))
    with pytest.raises(ValueError):
        loop_gain.margin(f, 0.5 * np.ones(10))


def test_corner_of_a_single_pole():
    f = np.logspace(2, 8, 2001)
    response = 3 / (1 + 1j * f / 4e3)
    assert loop_gain.corner(f, response) == pytest.approx(4e3, rel=0.01)
    with pytest.raises(ValueError):
        loop_gain.corner(f, np.ones(f.size))
