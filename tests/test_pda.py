import numpy as np
import pytest

from rxmodel import pda

UI = 800e-12


def single_pole_pulse(tau, amplitude=0.2, start=1e-9, length=12e-9, step=1e-12):
    t = np.arange(0, length, step)
    local = t - start
    rise = amplitude * (1 - np.exp(-np.clip(local, 0, UI) / tau))
    fall = amplitude * (1 - np.exp(-UI / tau)) * np.exp(-np.clip(local - UI, 0, None) / tau)
    p = np.where(local < 0, 0.0, np.where(local < UI, rise, fall))
    return t, p


def test_single_pole_cursors_match_analysis():
    tau = 400e-12
    t, p = single_pole_pulse(tau)
    h = pda.cursors(t, p, UI, 1e-9 + UI, pre=1, post=4)
    main = 0.2 * (1 - np.exp(-UI / tau)) / 2
    ratio = np.exp(-UI / tau)
    assert h[0] == pytest.approx(0, abs=1e-9)
    assert h[1] == pytest.approx(main, rel=1e-3)
    for k in range(1, 5):
        assert h[1 + k] == pytest.approx(main * ratio ** k, rel=1e-3)


def test_eye_with_exact_tap_is_main_less_remaining_postcursors():
    tau = 400e-12
    t, p = single_pole_pulse(tau)
    h = pda.cursors(t, p, UI, 1e-9 + UI, pre=1, post=10)
    main = h[1]
    ratio = np.exp(-UI / tau)
    expected = 2 * (main - main * sum(ratio ** k for k in range(2, 11)))
    assert pda.eye(h, 1, weight=h[2]) == pytest.approx(expected, rel=1e-6)
    assert pda.eye(h, 1, weight=0) == pytest.approx(expected - 2 * h[2], rel=1e-6)


def test_tap_residue_counts_in_both_directions():
    h = np.array([0.002, 0.050, 0.010, -0.003])
    over = pda.eye(h, 1, weight=0.014)
    under = pda.eye(h, 1, weight=0.006)
    assert over == pytest.approx(2 * (0.050 - 0.004 - 0.002 - 0.003))
    assert under == pytest.approx(over)
    assert pda.eye(h, 1, weight=-0.010) == pytest.approx(2 * (0.050 - 0.020 - 0.005))


def test_best_picks_peak_phase_and_nearest_code():
    tau = 400e-12
    t, p = single_pole_pulse(tau)
    lsb = 1e-3
    weights = lsb * np.arange(32)
    choice = pda.best(t, p, UI, weights, pre=1, post=10)
    main = 0.2 * (1 - np.exp(-UI / tau)) / 2
    h1 = main * np.exp(-UI / tau)
    assert choice.phase == pytest.approx(1e-9 + UI, abs=3e-12)
    assert choice.code == int(round(h1 / lsb))
    assert choice.cursors[1] == pytest.approx(main, rel=1e-2)


def test_best_prefers_the_larger_eye_whichever_code_order():
    tau = 400e-12
    t, p = single_pole_pulse(tau)
    ascending = pda.best(t, p, UI, 1e-3 * np.arange(32), pre=1, post=10)
    descending = pda.best(t, p, UI, 1e-3 * np.arange(31, -1, -1), pre=1, post=10)
    assert descending.code == 31 - ascending.code
    assert descending.eye == pytest.approx(ascending.eye)


def test_short_or_broken_pulse_response_fails():
    t, p = single_pole_pulse(400e-12, length=3e-9)
    with pytest.raises(ValueError):
        pda.best(t, p, UI, [0.0, 1e-3], pre=2, post=12)
    with pytest.raises(ValueError):
        pda.cursors(t[:1], p[:1], UI, 1e-9)
    broken = p.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        pda.cursors(t, broken, UI, 1.8e-9, pre=1, post=1)
    with pytest.raises(ValueError):
        pda.best(t, p, UI, [])
