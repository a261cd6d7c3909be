import numpy as np
import pytest

import noise_shares
import rawfile
from ngspice import SimulationError

RAW = """Title: shares
Date: today
Plotname: Integrated Noise
Flags: real
No. Variables: 8
No. Points: 1
Variables:
\t0\tv(onoise_total)\tvoltage
\t1\tv(onoise_total.m.xrx.xtia.xmn.msky130_fd_pr__nfet_01v8_lvt)\tvoltage
\t2\tv(onoise_total.m.xrx.xtia.xmn.msky130_fd_pr__nfet_01v8_lvt.id)\tvoltage
\t3\tv(onoise_total_r.xrx.xtia.xrf.rbody)\tvoltage
\t4\tv(onoise_total_r.xrx.xtia.xrf.rbody_thermal)\tvoltage
\t5\tv(onoise_total.m.xrx.xoffset.xnsink.msky130_fd_pr__nfet_01v8_lvt)\tvoltage
\t6\tv(onoise_total_r.xrx.xpost.xrp.rbody)\tvoltage
\t7\ti(inoise_total)\tcurrent
Values:
 0\t1.3e-03
\t4e-04
\t4e-04
\t1.0e-03
\t1.0e-03
\t7e-04
\t3e-04
\t9e-08
"""


def write(tmp_path, text):
    path = tmp_path / "totals.raw"
    path.write_text(text)
    return path


def test_shares_group_generators_by_block_and_skip_their_parts(tmp_path):
    totals = rawfile.read_ascii_raw(write(tmp_path, RAW))
    found = noise_shares.shares(totals)
    assert found["tia"] == pytest.approx(np.hypot(4e-4, 1e-3))
    assert found["offset"] == pytest.approx(7e-4)
    assert found["post"] == pytest.approx(3e-4)
    assert set(found) == {"tia", "offset", "post"}


def test_shares_that_do_not_add_up_fail(tmp_path):
    totals = rawfile.read_ascii_raw(write(tmp_path, RAW.replace(" 0\t1.3e-03", " 0\t2.6e-03")))
    with pytest.raises(SimulationError):
        noise_shares.shares(totals)
