import pytest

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


def test_missing_or_garbled_rawfile_fails(tmp_path):
    with pytest.raises(SimulationError):
        rawfile.read_ascii_raw(tmp_path / "none.raw")
    with pytest.raises(SimulationError):
        rawfile.read_ascii_raw(write(tmp_path, RAW.replace("\t9e-08\n", "")))
    with pytest.raises(SimulationError):
        rawfile.read_ascii_raw(write(tmp_path, RAW.replace("\t3e-04", "\tthree")))
    with pytest.raises(SimulationError):
        rawfile.read_ascii_raw(write(tmp_path, RAW.replace("No. Points: 1", "No. Points: x")))


def test_complex_rawfile_reads_pairs(tmp_path):
    text = ("Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\n"
            "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nValues:\n 0\t1e7,0\n\t0.5,-0.25\n")
    table = rawfile.read_ascii_raw(write(tmp_path, text))
    assert table["v(out)"][0] == pytest.approx(0.5 - 0.25j)
    assert rawfile.bare("v(out)") == "out"
