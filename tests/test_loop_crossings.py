import importlib.util
from pathlib import Path

import pytest

import ngspice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_crossings", ROOT / "doc" / "loop_crossings.py")
loop_crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_crossings)

RUNS = {ROOT / "signoff" / "rx.toml": ["tt"], ROOT / "signoff" / "crossings.toml": ["ss_low_1v71_hot"]}


def write_run(build, config, folder, text=None, **changes):
    values = {name: 500.0 for name in loop_crossings.FIGURES}
    values.update(model_code=12, **changes)
    path = build / config / "spec" / "dfe_delay" / folder / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text if text is not None else "".join("%s = %g\n" % item for item in values.items()))


def test_every_crossing_has_a_row(tmp_path):
    write_run(tmp_path, "rx", "tt_temp_85.0_vdda_1.71_vddd_1.89", delay_ps=482.8)
    write_run(tmp_path, "crossings", "ss_low_1v71_hot_temp_-40.0_vdda_1.89_vddd_1.71", delay_ps=640)
    write_run(tmp_path, "crossings", "ss_low_1v71_hot_temp_85.0_vdda_1.71_vddd_1.71",
              text="model_code = 6\nloop delay bench failed: missing figures: gain\n")
    rows = {tuple(row[:6]): row for row in loop_crossings.rows(tmp_path, RUNS, [1.71, 1.89], [-40, 85])}
    delay, reason = loop_crossings.COLUMNS.index("delay_ps"), loop_crossings.COLUMNS.index("reason")
    assert len(rows) == 16
    assert rows["tt", "tt", "typical", "1.71", "1.89", "85"][delay] == "482.8"
    assert rows["ss_low_1v71_hot", "ss", "low", "1.89", "1.71", "-40"][delay] == "640"
    failed = rows["ss_low_1v71_hot", "ss", "low", "1.71", "1.71", "85"]
    assert failed[delay] == "" and failed[reason] == "loop delay bench failed: missing figures: gain"
    assert rows["tt", "tt", "typical", "1.89", "1.89", "-40"][reason] == "no run"


def test_a_timed_run_without_its_figures_fails(tmp_path):
    write_run(tmp_path, "rx", "tt_temp_85.0_vdda_1.71_vddd_1.89")
    write_run(tmp_path, "crossings", "ss_low_1v71_hot_temp_85.0_vdda_1.71_vddd_1.71")
    log = tmp_path / "rx" / "spec" / "dfe_delay" / "tt_temp_85.0_vdda_1.71_vddd_1.89" / "command.log"
    log.write_text(log.read_text().replace("latch_ps", "latch"))
    with pytest.raises(ngspice.SimulationError):
        loop_crossings.rows(tmp_path, RUNS, [1.71, 1.89], [-40, 85])
    with pytest.raises(ngspice.SimulationError):
        loop_crossings.rows(tmp_path / "none", RUNS, [1.71, 1.89], [-40, 85])
