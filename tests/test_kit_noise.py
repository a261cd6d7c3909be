import os

import numpy as np
import pytest

import ngspice

BOLTZMANN = 1.380649e-23


def test_res_high_po_alone_gives_4kt_over_r(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = "res_high_po noise\n" + ngspice.kit_header("tt", pdk_root) + """
iin 0 a dc 0 ac 1
xr a 0 0 sky130_fd_pr__res_high_po w=0.35 l=7
.control
set num_threads=1
ac lin 1 1meg 1meg
let zmag = abs(v(a))
echo "r_ohm = $&zmag"
noise v(a) iin lin 3 1meg 100meg
setplot noise1
let density = onoise_spectrum[0]
echo "density = $&density"
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, tmp_path))
    resistance, density = ngspice.need(found, "r_ohm", "density")
    assert 5e3 < resistance < 9e3
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert density == pytest.approx(expected, rel=0.03)
