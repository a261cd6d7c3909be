import numpy as np
import pytest

import ngspice


def test_figures_read_name_value_lines_only():
    log = "Circuit: x\nzt_dbohm = 80.5\nbw_mhz=4.3e+02\nnote: done = yes\n  eye_mv = -3.5  \n"
    assert ngspice.figures(log) == {"zt_dbohm": 80.5, "bw_mhz": 430.0, "eye_mv": -3.5}


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.need({"a": 1.0}, "a", "b")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9 0.5\n2e-9 nan-ish\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1e-9 0.5 1e-9\n2e-9 0.6 2e-9\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(short, 1)
    infinite = tmp_path / "inf.txt"
    infinite.write_text("1e-9 0.5\n2e-9 inf\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(infinite, 1)


def test_table_reads_real_and_complex(tmp_path):
    real = tmp_path / "real.txt"
    real.write_text("0 1 0 2\n1 3 1 4\n")
    x, (a, b) = ngspice.read_table(real, 2)
    assert list(x) == [0, 1] and list(a) == [1, 3] and list(b) == [2, 4]
    cplx = tmp_path / "cplx.txt"
    cplx.write_text("1 1 2\n2 3 4\n")
    x, (a,) = ngspice.read_table(cplx, 1, complex_values=True)
    assert np.allclose(a, [1 + 2j, 3 + 4j])


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("broken\nx1 a b nosuchcell\n.end\n", tmp_path)


def test_kit_header_takes_a_crossing_or_a_corner(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    crossing = ngspice.kit_header(("fs", 1.71, -40, "high"), tmp_path)
    assert "parameters_fet_fs.spice" in crossing and "corners/fs.spice" in crossing
    assert "res_high__cap_high.spice" in crossing and "parameters_res_high.spice" in crossing
    assert ".temp -40" in crossing and ".param vdd=1.71" in crossing
    corner = ngspice.kit_header("ss_hot", tmp_path)
    assert "parameters_fet_ss.spice" in corner and ".temp 85" in corner and "res_high__cap_high" in corner
    typical = ngspice.kit_header("tt", tmp_path)
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_kit_header_refuses_an_unknown_passive_corner_or_kit(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    with pytest.raises(ValueError):
        ngspice.kit_header(("tt", 1.8, 27, "medium"), tmp_path)
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_header("tt", tmp_path / "nokit")


def test_run_gives_ngspice_the_signoff_settings(tmp_path):
    ngspice.run("settings\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"ok = 1\"\n.endc\n.end\n", tmp_path)
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()
