# ------------------------------------------------------------------------------
# test_stage_edges.py   lock points read from the line bench's figures
# ------------------------------------------------------------------------------

import pytest

from hoyda import spice

edges = spice.bench_module("stage_edges")

PRINTED = """band0_v000_ghz = 4.1000
lock_4g0_band = 1
lock_4g0_pct = 29.2000
kline_4g0_ps_per_v = -210.0000
lock_2g4_band = 6
lock_2g4_pct = 54.1000
core_minutes = 4.90
"""


def test_lock_points_from_the_line_figures():
    locks = edges.line_locks(PRINTED, 0.7)
    assert locks[4.0][0] == 1 and locks[4.0][1] == pytest.approx(0.2 + 0.292 * 0.3)
    assert locks[2.4][0] == 6 and locks[2.4][1] == pytest.approx(0.2 + 0.541 * 0.3)


def test_a_missing_rate_fails():
    text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith("lock_2g4_pct"))
    with pytest.raises(spice.SimulationError, match="lock_2g4"):
        edges.line_locks(text, 0.7)


def test_two_runs_in_one_file_fail():
    with pytest.raises(spice.SimulationError, match="single"):
        edges.line_locks(PRINTED + PRINTED, 0.7)


def test_a_band_outside_the_line_fails():
    with pytest.raises(spice.SimulationError, match="not a band"):
        edges.line_locks(PRINTED.replace("lock_4g0_band = 1", "lock_4g0_band = 9"), 0.7)
