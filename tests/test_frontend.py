import numpy as np
import pytest

from rxmodel import frontend, pda

UI = 800e-12


def physical_tia(f, gm, ra, rf, cin, ca, cgd):
    """Equation (1) of the tutorial with equations (2) and (3), straight from the device values."""
    s = 2j * np.pi * f
    k1 = cin * (ra + rf) + ca * ra + cgd * rf * (1 + gm * ra)
    k2 = rf * ra * (cin * ca + cin * cgd + cgd * ca)
    return -ra * (gm * rf - 1 - s * cgd * rf) / (1 + gm * ra + s * k1 + s ** 2 * k2)


def one_pole_chain(rt, pole):
    """A TIA whose second pole and zero are far out, behind an inverting unity stage: one pole."""
    far = 1e4 * pole
    f0 = np.sqrt(pole * far)
    q = pole * far / f0 / (pole + far)
    return frontend.FrontEnd(frontend.Tia(rt, f0, q, 1e18), [frontend.Stage(-1.0, 1e18)])


def test_fit_recovers_equation_one():
    gm, ra, rf, cin, ca, cgd = 12e-3, 500.0, 6.5e3, 300e-15, 60e-15, 8e-15
    f = np.geomspace(10e6, 2.5e9, 120)
    fitted = frontend.fit_tia(f, physical_tia(f, gm, ra, rf, cin, ca, cgd))
    k1 = cin * (ra + rf) + ca * ra + cgd * rf * (1 + gm * ra)
    k2 = rf * ra * (cin * ca + cin * cgd + cgd * ca)
    w0 = np.sqrt((1 + gm * ra) / k2)
    assert fitted.rt == pytest.approx(ra * (gm * rf - 1) / (1 + gm * ra), rel=1e-3)
    assert fitted.f0 == pytest.approx(w0 / (2 * np.pi), rel=1e-3)
    assert fitted.q == pytest.approx((1 + gm * ra) / k1 / w0, rel=1e-3)
    assert fitted.fz == pytest.approx((gm * rf - 1) / (cgd * rf) / (2 * np.pi), rel=2e-2)


def test_fit_stage_recovers_gain_and_pole():
    f = np.geomspace(10e6, 2.5e9, 80)
    stage = frontend.Stage(-1.5, 2.4e9)
    fitted = frontend.fit_stage(f, stage.transfer(f))
    assert fitted.gain == pytest.approx(-1.5, rel=1e-4)
    assert fitted.pole == pytest.approx(2.4e9, rel=1e-4)


def test_fit_refuses_garbled_or_wrong_sign_transfer():
    f = np.geomspace(10e6, 2.5e9, 40)
    h = physical_tia(f, 12e-3, 500.0, 6.5e3, 300e-15, 60e-15, 8e-15)
    garbled = h.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        frontend.fit_tia(f, garbled)
    with pytest.raises(ValueError):
        frontend.fit_tia(f, -h)
    with pytest.raises(ValueError):
        frontend.fit_tia(f[:4], h[:4])
    with pytest.raises(ValueError):
        frontend.fit_stage(f[::-1], h)


def test_one_pole_pulse_and_cursors():
    rt, pole = 10e3, 200e6
    tau = 1 / (2 * np.pi * pole)
    chain = one_pole_chain(rt, pole)
    assert chain.midband() == pytest.approx(rt, rel=1e-6)
    assert chain.bandwidth() == pytest.approx(pole, rel=1e-3)
    t, p = chain.pulse(UI, 1e-13, 2 * UI, 8 * UI, step=1e-13)
    main = rt * (1 - np.exp(-UI / tau))
    assert np.interp(UI, t, p) == pytest.approx(main, rel=2e-3)
    h = pda.cursors(t, p, UI, UI, pre=1, post=4)
    assert h[0] == pytest.approx(0, abs=1e-4 * main)
    for k in range(1, 5):
        assert h[1 + k] == pytest.approx(main / 2 * np.exp(-k * UI / tau), rel=5e-3)


def test_inverting_stage_flips_the_pulse():
    chain = one_pole_chain(10e3, 300e6)
    chain.stages[0].gain = 1.0
    t, p = chain.pulse(UI, 80e-12, UI, 4 * UI)
    assert p.max() < 1e-9 < -p.min()


def test_flat_density_integrates_to_known_rms():
    f = np.geomspace(1e6, 20e9, 4000)
    density = np.full(f.size, 3e-12)
    flat = frontend.output_noise(f, density, lambda x: np.full(np.shape(x), 2.0), 1e6, 1e9)
    assert flat == pytest.approx(2 * 3e-12 * np.sqrt(1e9 - 1e6), rel=1e-4)
    pole = 300e6
    through = frontend.output_noise(f, density, lambda x: 1e4 / (1 + 1j * x / pole), 1e6, 20e9)
    exact = 3e-12 * 1e4 * np.sqrt(pole * (np.arctan(20e9 / pole) - np.arctan(1e6 / pole)))
    assert through == pytest.approx(exact, rel=1e-3)


def test_noise_refuses_bad_density_or_band():
    f = np.geomspace(1e6, 1e9, 50)
    with pytest.raises(ValueError):
        frontend.output_noise(f, -np.ones(50), lambda x: 1.0, 1e6, 1e9)
    with pytest.raises(ValueError):
        frontend.output_noise(f, np.ones(50), lambda x: 1.0, 1e6, 2e9)
    with pytest.raises(ValueError):
        frontend.output_noise(f, np.ones(49), lambda x: 1.0, 1e6, 1e9)


def test_fit_chain_recovers_each_stage():
    f = np.geomspace(10e6, 2.5e9, 100)
    tia = frontend.Tia(5.4e3, 690e6, 0.5, 17e9)
    postamp = frontend.Stage(-1.5, 2.5e9)
    summer = frontend.Stage(1.5, 2.7e9)
    h_tia = tia.transfer(f)
    h_postamp = h_tia * postamp.transfer(f)
    chain = frontend.fit_chain(f, h_tia, h_postamp, h_postamp * summer.transfer(f))
    assert chain.tia.rt == pytest.approx(5.4e3, rel=1e-3)
    assert chain.stages[0].gain == pytest.approx(-1.5, rel=1e-4)
    assert chain.stages[1].pole == pytest.approx(2.7e9, rel=1e-4)
    assert chain.midband() == pytest.approx(5.4e3 * 1.5 * 1.5, rel=1e-3)
