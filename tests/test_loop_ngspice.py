import numpy as np
import pytest

import loop_gain
import ngspice

DECK = """loop probe check
g1 x 0 y 0 10m
ro x 0 10k
co x 0 1p
rl y 0 5k
cl y 0 2p
vp y x dc 0 ac 1
ip 0 x dc 0 ac 0
.control
set num_threads=1
ac dec 20 1k 10g
wrdata run1.txt v(x) v(y)
alter vp ac = 0
alter ip ac = 1
ac dec 20 1k 10g
wrdata run2.txt i(vp)
.endc
.end
"""


def test_probe_signs_in_ngspice_give_the_known_loop_gain(tmp_path):
    ngspice.run(DECK, tmp_path)
    f, (v_x, v_y) = ngspice.read_table(tmp_path / "run1.txt", 2, complex_values=True)
    f2, (i_probe,) = ngspice.read_table(tmp_path / "run2.txt", 1, complex_values=True)
    assert np.array_equal(f, f2)
    gain = loop_gain.loop_gain(v_x, v_y, i_probe)
    s = 2j * np.pi * f
    expected = 10e-3 / (1 / 10e3 + s * 1e-12 + 1 / 5e3 + s * 2e-12)
    assert np.allclose(gain, expected, rtol=1e-4)
    crossing, phase_margin, dc_db = loop_gain.margin(f, gain)
    assert dc_db == pytest.approx(20 * np.log10(33.33), abs=0.01)
    pole = (1 / 10e3 + 1 / 5e3) / (2 * np.pi * 3e-12)
    assert crossing == pytest.approx(pole * np.sqrt(33.33 ** 2 - 1), rel=0.01)
    assert phase_margin == pytest.approx(180 - np.degrees(np.arctan(crossing / pole)), abs=0.2)
