# ------------------------------------------------------------------------------
# test_runtable.py   core-minutes summed from sign-off run folders
# ------------------------------------------------------------------------------

import pytest

from hoyda import runtable


def write_run(root, bench, point, text):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_runs_of_each_bench_add_up(tmp_path):
    write_run(tmp_path, "line", "tt_temp_-40", "fmin_ghz = 1.5\ncore_minutes = 2.25\n")
    write_run(tmp_path, "line", "ss_temp_125", "core_minutes = 3.50\n")
    write_run(tmp_path, "pump", "tt", "core_minutes = 1.0\n")
    rows = {bench: (count, total) for bench, count, total, _ in runtable.table(runtable.collect(tmp_path))}
    assert rows["line"] == (2, pytest.approx(5.75))
    assert rows["pump"] == (1, pytest.approx(1.0))


def test_last_printed_value_counts():
    assert runtable.run_minutes("core_minutes = 1.0\ncore_minutes = 4.0\n") == 4.0


def test_run_without_the_figure_leaves_no_total(tmp_path):
    write_run(tmp_path, "loop", "tt_2.4", "core_minutes = 6.0\n")
    write_run(tmp_path, "loop", "tt_4.0", "locked = 1\n")
    [(_, count, total, allowance)] = runtable.table(runtable.collect(tmp_path))
    assert count == 2 and total is None and allowance == 40


@pytest.mark.parametrize("text", ["core_minutes = lots\n", "core_minutes = nan\n", "core_minutes = -1\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(runtable.RunTableError):
        runtable.run_minutes(text)


def test_missing_or_empty_run_folder_fails(tmp_path):
    with pytest.raises(runtable.RunTableError):
        runtable.collect(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(runtable.RunTableError):
        runtable.collect(tmp_path)
