from pathlib import Path

import pytest

import ngspice
import receiver_runs

CELLS = ["tia", "tia_dummy", "offset_loop", "bias", "postamp", "dfe_loop"]


@pytest.fixture
def common(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(".subckt %s a b\n.ends %s\n" % (cell, cell) for cell in CELLS))
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n")
    return receiver_runs.fields(header, netlist)


def includes(deck):
    return [Path(line.split()[1]).name for line in deck.splitlines() if line.startswith(".include")]


def test_a_block_deck_keeps_the_drawn_loop_children_out(common):
    deck = receiver_runs.block_deck("offset.sp", common)
    assert includes(deck) == ["header.spice", "cells.spice", "rx_frontend.sp", "dfe_fixture.sp"]
    assert deck.splitlines()[0].startswith("Summer-plus-slicer offset")
    assert "tran 10p 3.9n" in deck


def test_a_block_deck_brings_a_schematic_child_that_something_instantiates(common):
    netlist = Path(common["NETLIST"])
    netlist.write_text(netlist.read_text().replace(".subckt dfe_loop a b\n", ".subckt dfe_loop a b\nx1 a b summer\n"))
    assert "summer.sp" in includes(receiver_runs.block_deck("offset.sp", common))
    assert "slicer.sp" not in includes(receiver_runs.block_deck("offset.sp", common))


def test_a_seed_header_switches_mismatch_on_with_its_seed(common, tmp_path):
    path = receiver_runs.seed_header(common, 7, tmp_path / "seeds")
    text = path.read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1" not in text
    assert receiver_runs.block_deck("offset.sp", common, path).splitlines()[1] == ".include %s" % path


def test_a_header_without_a_mismatch_switch_fails(common, tmp_path):
    Path(common["HEADER"]).write_text(".temp 27\n.param vdd=1.8\n")
    with pytest.raises(ngspice.SimulationError):
        receiver_runs.seed_header(common, 1, tmp_path)


def test_the_front_end_comes_from_its_schematics_where_the_netlist_lacks_it(common, tmp_path):
    assert common["SCHEMATICS"] == ""
    alone = tmp_path / "alone.spice"
    alone.write_text(".subckt dfe_loop a b\n.ends dfe_loop\n")
    found = includes(receiver_runs.fields(common["HEADER"], alone)["SCHEMATICS"])
    assert found == ["bias.sp", "tia.sp", "tia_dummy.sp", "postamp.sp", "offset_loop.sp"]
    assert "@" not in receiver_runs.fill("transfer.sp", MEAN="1e-05", **common)


def test_fill_refuses_a_field_left_open(common):
    with pytest.raises(ngspice.SimulationError):
        receiver_runs.fill("taps.sp", **common)
    assert "@" not in receiver_runs.fill("taps.sp", MEAN="1e-05", **common)


def test_latency_of_one_pole_is_its_time_constant_times_ln2():
    from rxmodel import frontend
    pole = 300e6
    far = 1e4 * pole
    f0 = (pole * far) ** 0.5
    chain = frontend.FrontEnd(frontend.Tia(10e3, f0, pole * far / f0 / (pole + far), 1e18),
                              [frontend.Stage(-1.0, 1e18)])
    tau = 1 / (2 * 3.141592653589793 * pole)
    # a ramp of 80 ps centred on the step adds about 0.5 ps
    assert receiver_runs.latency(chain) == pytest.approx(tau * 0.6931, rel=0.01)
    chain.stages[0].gain = 1.0
    with pytest.raises(ValueError):
        receiver_runs.latency(chain)
