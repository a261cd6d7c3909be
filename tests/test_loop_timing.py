import numpy as np
import pytest

import loop_delay
import loop_timing
import ngspice
import receiver_runs

SUPPLY = 1.8
EDGE = 1e-9
TAU = 50e-12
T = np.arange(0, 6e-9, 1e-12)


def ramp(start, rising, span=20e-12):
    level = np.clip((T - start) / span + 0.5, 0, 1)
    return SUPPLY * (level if rising else 1 - level)


def waves(decision=True, push=0.0, before=10e-3, after=-30e-3):
    """clk at EDGE, ck 50 ps later and down at 1.5 ns, the slicer at 1.2 ns, the latch at 1.3 ns, and
    the tap step from 1.35 ns with a time constant of TAU; push is a kick at 1.6 ns that decays with TAU."""
    sign = 1 if decision else -1
    slicer = np.where(T < 1.35e-9, sign * before,
                      sign * (after + (before - after) * np.exp(-(T - 1.35e-9) / TAU)))
    late = T >= 1.6e-9
    slicer[late] += sign * push * np.exp(-(T[late] - 1.6e-9) / TAU)
    ck = np.minimum(ramp(EDGE + 50e-12, True), ramp(1.5e-9, False))
    high = np.full_like(T, SUPPLY)
    return {"clk": ramp(EDGE, True), "ck": ck, "sb": ramp(1.2e-9, False) if decision else high,
            "rb": high if decision else ramp(1.2e-9, False),
            "q": ramp(1.3e-9, decision), "qb": ramp(1.3e-9, not decision), "slicer": slicer}


def test_a_step_with_a_known_answer():
    found = loop_timing.measure(T, waves(), SUPPLY, True, EDGE)
    assert found.step == pytest.approx(40e-3, abs=1e-6)
    assert found.settled == pytest.approx(-30e-3, abs=1e-6)
    assert found.delay == pytest.approx(350e-12 + TAU * np.log(10), abs=0.5e-12)
    assert found.first_entry == pytest.approx(found.delay)
    assert found.clock_buffer == pytest.approx(50e-12, abs=0.5e-12)
    assert found.slicer == pytest.approx(150e-12, abs=0.5e-12)
    assert found.precharge == pytest.approx(500e-12, abs=0.5e-12)
    assert found.input == pytest.approx(10e-3)


def test_a_push_out_of_the_band_moves_the_end_to_the_last_entry():
    found = loop_timing.measure(T, waves(push=-8e-3), SUPPLY, True, EDGE)
    assert found.first_entry == pytest.approx(350e-12 + TAU * np.log(10), abs=0.5e-12)
    # the push leaves the band at once, and comes back once the push less what is left of the step is 4 mV
    assert found.delay == pytest.approx(600e-12 + TAU * np.log((8 - 40 * np.exp(-5)) / 4), abs=0.5e-12)


def test_a_decision_to_zero_mirrors_a_decision_to_one():
    one = loop_timing.measure(T, waves(push=-8e-3), SUPPLY, True, EDGE)
    zero = loop_timing.measure(T, waves(False, push=-8e-3), SUPPLY, False, EDGE)
    assert zero.step == pytest.approx(-one.step)
    assert zero.delay == pytest.approx(one.delay, abs=0.5e-12)
    assert zero.latch == pytest.approx(one.latch, abs=0.5e-12)


def test_a_given_start_sets_the_step_and_the_input_is_read_at_ck():
    found = loop_timing.measure(T, waves(), SUPPLY, True, EDGE, start=20e-3)
    assert found.step == pytest.approx(50e-3, abs=1e-6)
    assert found.input == pytest.approx(10e-3)


def test_the_worst_case_is_picked_in_either_order():
    short = loop_timing.measure(T, waves(), SUPPLY, True, EDGE)
    long = loop_timing.measure(T, waves(push=-8e-3), SUPPLY, True, EDGE)
    assert loop_timing.worst({"a": short, "b": long}) == ("b", long)
    assert loop_timing.worst({"b": long, "a": short}) == ("b", long)


def test_a_tap_that_adds_the_postcursor_or_no_decision_is_not_timed():
    with pytest.raises(loop_timing.Undefined):
        loop_timing.measure(T, waves(after=50e-3), SUPPLY, True, EDGE)
    with pytest.raises(loop_timing.Undefined):
        loop_timing.measure(T, waves(False), SUPPLY, True, EDGE)
    step, _ = loop_timing.tap_step(T, waves(after=50e-3), SUPPLY, EDGE)
    assert step == pytest.approx(-40e-3, abs=1e-6)


def test_an_output_still_moving_fails():
    moving = waves()
    moving["slicer"] = moving["slicer"] + 5e-3 * T / T[-1]
    with pytest.raises(ngspice.SimulationError):
        loop_timing.measure(T, moving, SUPPLY, True, EDGE)


def test_a_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        loop_timing.read(tmp_path / "isolated.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 1.8\n1e-12 0 1e-12\n")
    with pytest.raises(ngspice.SimulationError):
        loop_timing.read(garbled)
    backward = tmp_path / "backward.txt"
    backward.write_text("".join(" ".join(["%g %g" % (t, 0)] * 7) + "\n" for t in (0, 2e-12, 1e-12)))
    with pytest.raises(ngspice.SimulationError):
        loop_timing.read(backward)


def test_a_written_waveform_file_reads_back(tmp_path):
    found = waves()
    path = tmp_path / "isolated.txt"
    np.savetxt(path, np.column_stack([column for name in loop_timing.COLUMNS for column in (T, found[name])]))
    t, read = loop_timing.read(path)
    assert loop_timing.measure(t, read, SUPPLY, True, EDGE).delay == pytest.approx(
        loop_timing.measure(T, found, SUPPLY, True, EDGE).delay)


@pytest.mark.parametrize("fixture", sorted(loop_delay.FIXTURES))
def test_the_timing_decks_fill_every_field(tmp_path, monkeypatch, fixture):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_VDDA", raising=False)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.71")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dfe_loop a b\n.ends dfe_loop\n")
    common = receiver_runs.fields(tmp_path / "header.spice", netlist)
    deck = loop_delay.deck(common, fixture, 21, False)
    assert "@" not in deck
    assert "vt4 tap4 0 1.71" in deck and "vt1 tap1 0 0" in deck and "vt0 tap0 0 1.71" in deck
    assert "vdda vdda 0 1.8" in deck and "vddd vddd 0 1.71" in deck
    assert "alterparam previous = 0" in deck and ".param previous = 1" in deck
    assert "circuits/tia.sp" in deck and "circuits/dfe_loop.sp" not in deck
