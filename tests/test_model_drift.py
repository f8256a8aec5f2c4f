# ------------------------------------------------------------------------------
# test_model_drift.py   drift start and drift figures of the model bench
# ------------------------------------------------------------------------------

import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.line import LineTable
from model_cases import linear_line, ideal_params

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

HIGH = 0.44
LOW = 0.26


def drifting_line(hot_factor, band_step=40e-12):
    """A straight line of 250 ps at mid-window in band 0, 1 ns/V, each band code adding
    band_step; the hot row is hot_factor times the cold one."""
    base = ideal_params(band_step=band_step)
    vctrl, table = linear_line(250e-12, 1.0e-9, base.vdd, band_step)
    rows = np.concatenate([table, table * hot_factor])
    return dataclasses.replace(base, line_vctrl=vctrl, line_temps=np.array([-40.0, 125.0]),
                               line_delay=rows).check()


# drift start
@pytest.mark.parametrize("hot_factor, side", [(1.06, HIGH), (0.94, LOW)])
def test_drift_start_crosses_the_threshold_on_the_heat_side(hot_factor, side):
    params = drifting_line(hot_factor)
    rate, band, cold, hot, threshold = bench.drift_start(params)
    assert threshold == pytest.approx(side)
    assert min(abs(cold - threshold), abs(hot - threshold)) >= bench.DRIFT_MARGIN_V
    assert (cold - threshold) * (hot - threshold) < 0
    table = LineTable(params)
    assert table.lock_vctrl(band, rate, bench.DRIFT_FROM_C) == pytest.approx(cold)
    assert band > 0 if side == HIGH else band < 7


def test_drift_start_balances_the_crossing():
    # the line moves 15 ps over the ramp at 1 ns/V, so the best point sits 7.5 mV each side
    params = drifting_line(1.06)
    _, _, cold, hot, threshold = bench.drift_start(params, rates=np.linspace(2.4e9, 4.0e9, 1601))
    assert threshold - cold == pytest.approx(hot - threshold, abs=1.0e-3)


def test_drift_start_picks_the_same_point_in_either_scan_order():
    params = drifting_line(1.06)
    rates = np.linspace(2.4e9, 4.0e9, 41)
    assert bench.drift_start(params, rates) == bench.drift_start(params, rates[::-1])


def test_drift_start_fails_when_the_ramp_moves_nothing():
    with pytest.raises(bench.BenchError):
        bench.drift_start(drifting_line(1.0))
    with pytest.raises(bench.BenchError):
        bench.drift_start(drifting_line(1.06), rates=[])


# drift figures
def entry(ghz, error_ps, tap_ps, moves, locked=True):
    return {"kind": "drift", "fref_ghz": ghz, "locked": locked, "peak_error_s": error_ps * 1e-12,
            "tap_error_s": tap_ps * 1e-12, "half_moves": moves, "lock_drops": 0}


def test_drift_peaks_take_the_worst_in_either_order():
    runs = [entry(2.4, 1.0, 0.5, 0), entry(4.0, 3.0, 0.2, 0), entry(3.1, 2.0, 4.0, 32)]
    assert bench.drift_peaks(runs, 3.1e9) == pytest.approx((3.0, 4.0))
    assert bench.drift_peaks(runs[::-1], 3.1e9) == pytest.approx((3.0, 4.0))


def test_drift_peaks_fail_a_threshold_run_without_a_whole_step():
    runs = [entry(2.4, 1.0, 0.5, 16), entry(3.1, 2.0, 4.0, 15)]
    assert bench.drift_peaks(runs, 3.1e9) == (1000.0, 1000.0)
    assert bench.drift_peaks(runs, 2.4e9) == pytest.approx((2.0, 4.0))


def test_drift_peaks_fail_an_unlocked_run_and_need_runs():
    assert bench.drift_peaks([entry(2.4, 1.0, 0.5, 0, locked=False)], 3.1e9) == (1000.0, 1000.0)
    with pytest.raises(bench.BenchError):
        bench.drift_peaks([], 3.1e9)


def test_drift_figures_need_every_rate():
    runs = [entry(2.4, 1.0, 0.5, 0), entry(3.1, 2.0, 4.0, 32)]
    assert bench.drift_figures(runs, (2.4e9, 3.1e9)) == runs
    with pytest.raises(bench.BenchError):
        bench.drift_figures(runs, (2.4e9, 4.0e9, 3.1e9))
