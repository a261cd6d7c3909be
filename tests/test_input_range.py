import importlib.util
from pathlib import Path

import pytest

import ngspice

SPEC = importlib.util.spec_from_file_location("input_range", Path(__file__).resolve().parents[1] / "doc" / "input_range.py")
input_range = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(input_range)


def write_run(spec, folder, swing, **changes):
    values = {name: 1.0 for name in input_range.COLUMNS}
    values.update(swing_uapp=swing, **changes)
    path = spec / "decision_margin" / folder / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("".join("%s = %g\n" % item for item in values.items()))


def test_runs_are_ordered_by_corner_and_swing(tmp_path):
    write_run(tmp_path, "tt_swing_2e-05", 20, tap_code=14)
    write_run(tmp_path, "tt_swing_1e-06", 1, tap_code=1)
    write_run(tmp_path, "ss_cold", 20, tap_code=26)
    rows = input_range.rows(tmp_path)
    assert [(row[0], row[1], row[2]) for row in rows] == [("ss_cold", "20", "26"), ("tt", "1", "1"), ("tt", "20", "14")]


def test_a_run_without_its_figures_fails(tmp_path):
    write_run(tmp_path, "tt", 20)
    log = tmp_path / "decision_margin" / "tt" / "command.log"
    log.write_text(log.read_text().replace("margin_one_ua", "margin_one"))
    with pytest.raises(ngspice.SimulationError):
        input_range.rows(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        input_range.rows(tmp_path / "none")
