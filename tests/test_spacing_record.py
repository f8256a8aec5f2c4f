# ------------------------------------------------------------------------------
# test_spacing_record.py   the record of the spacing bench over many seeds
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "spacing_record.py"
spec = importlib.util.spec_from_file_location("spacing_record", BENCH)
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

LOG = """# mismatch: delvtrand 10 mV sigma on every transistor, seeds 1 2
step_error_s1_d40_ps = +3.100
step_error_s1_d60_ps = -7.885
step_error_s2_d40_ps = -2.000
# closed loop, seed 1, 60% input: step errors -1 +1 ps
spacing_confirm_step_error_ps = -8.103
core_minutes = 5.50
failed: seed 2, 60% input: stopped
"""


def test_a_log_gives_steps_failures_check_and_cost(tmp_path):
    path = tmp_path / "tt.log"
    path.write_text(LOG)
    log = record.read_log(path)
    assert log["seeds"] == [1, 2]
    assert log["steps"] == {(1, 40): 3.1, (1, 60): -7.885, (2, 40): -2.0}
    assert log["failed"] == ["seed 2, 60% input: stopped"]
    assert log["confirm"] == (1, 60, -8.103)
    assert log["minutes"] == 5.5


def test_a_log_without_seeds_fails(tmp_path):
    path = tmp_path / "tt.log"
    path.write_text("step_error_s1_d40_ps = +3.1\n")
    with pytest.raises(SystemExit):
        record.read_log(path)


def test_the_table_marks_misses_and_runs_with_no_figure(tmp_path):
    path = tmp_path / "tt.log"
    path.write_text(LOG)
    lines = record.table({"tt": record.read_log(path)}, [40, 60])
    assert "     - -7.885 (miss)" in lines
    assert "     - +3.100" in lines
    assert "     - no figure" in lines
