import numpy as np
import pytest

import noise_shares
import rawfile
from ngspice import SimulationError
from test_rawfile import RAW, write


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
