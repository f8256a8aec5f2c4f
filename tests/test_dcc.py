# ------------------------------------------------------------------------------
# test_dcc.py   duty measurement of the dcc bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hoyda import waves

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dcc.py"
spec = importlib.util.spec_from_file_location("dcc_bench", BENCH)
dcc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcc)

VDD = 0.7
PERIOD = 250e-12


def square(time, start, high, period=PERIOD, edge=20e-12):
    """Rail-to-rail clock with linear edges, crossing VDD/2 at start + k*period going up and
    high later going down."""
    points, levels = [0.0], [0.0]
    for rise in np.arange(start, time[-1] + period, period):
        for middle, before, after in ((rise, 0.0, VDD), (rise + high, VDD, 0.0)):
            points += [middle - edge / 2, middle + edge / 2]
            levels += [before, after]
    return np.interp(time, points, levels)


def synthetic(rclk_duty, input_duty=0.4, enable=0.8e-9, delay=110e-12, stop=4e-9):
    time = np.arange(0, stop, 0.25e-12)
    return {
        "time": time,
        "v(fin)": square(time, 0.1e-9, input_duty * PERIOD),
        "v(en)": np.where(time > enable, VDD, 0.0),
        "v(rclk)": square(time, 0.1e-9 + delay, rclk_duty * PERIOD),
    }


# ------------------------------------------------------------------------------
# Duty of a known waveform
# ------------------------------------------------------------------------------

def test_known_duty_is_measured_in_percent():
    duties = dcc.cycle_duties(synthetic(0.45), VDD)
    assert np.allclose(duties, 45.0, atol=0.05)


def test_rclk_low_phase_is_not_taken_for_the_high_phase():
    duties = dcc.cycle_duties(synthetic(0.30), VDD)
    assert np.allclose(duties, 30.0, atol=0.05)


def test_cycles_before_the_third_input_edge_are_skipped():
    data = synthetic(0.45)
    early = data["time"] < 1.5e-9
    data["v(rclk)"] = np.where(early, square(data["time"], 0.21e-9, 0.6 * PERIOD), data["v(rclk)"])
    start = dcc.first_measured_edge(data["time"], data["v(fin)"], data["v(en)"], VDD / 2)
    assert start == pytest.approx(0.1e-9 + 5 * PERIOD, abs=1e-12)
    assert np.allclose(dcc.cycle_duties(data, VDD), 45.0, atol=0.05)


def test_a_stopped_rclk_fails():
    data = synthetic(0.45)
    data["v(rclk)"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveformError):
        dcc.cycle_duties(data, VDD)


# ------------------------------------------------------------------------------
# Worst of the runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_extremes_come_from_every_run_in_either_order(order):
    runs = [np.array([49.2, 50.9]), np.array([48.7, 50.1])]
    results = {k: runs[k] for k in order}
    assert dcc.duty_extremes(results) == (48.7, 50.9)


def test_extremes_of_no_cycles_fail():
    with pytest.raises(waves.WaveformError):
        dcc.duty_extremes({(1, 50): np.array([])})


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(waves.WaveformError):
        dcc.read_run(tmp_path / "absent.dat")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(fin) v(en) v(rclk)\n0 0 0 0\n1e-12 0.7 nan? 0\n")
    with pytest.raises(waves.WaveformError):
        dcc.read_run(path)


def test_waveform_file_without_rclk_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(fin) v(en)\n0 0 0\n1e-12 0.7 0\n")
    with pytest.raises(waves.WaveformError):
        dcc.read_run(path)


# ------------------------------------------------------------------------------
# Edge shift of each finder
# ------------------------------------------------------------------------------

def clock_from_edges(time, rises, falls, edge=20e-12):
    marks = sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls])
    points, levels = [0.0], [0.0]
    for middle, before, after in marks:
        points += [middle - edge / 2, middle + edge / 2]
        levels += [before, after]
    return np.interp(time, points, levels)


def test_edge_shifts_keep_sign_and_finder():
    time = np.arange(0, 4e-9, 0.25e-12)
    rises = 1.0e-9 + PERIOD * np.arange(10)
    falls = rises + PERIOD / 2
    reference = {"time": time, "v(rclk)": clock_from_edges(time, rises, falls)}
    late = rises + np.where(np.arange(10) % 2 == 0, 2e-12, -1e-12)
    shifted = {"time": time, "v(rclk)": clock_from_edges(time, late, falls + 0.5e-12)}
    shifts = dcc.edge_shifts(shifted, reference, VDD, 0.9e-9)
    assert shifts["rise_a"] == pytest.approx(2e-12, abs=0.02e-12)
    assert shifts["rise_b"] == pytest.approx(-1e-12, abs=0.02e-12)
    assert shifts["fall_a"] == pytest.approx(0.5e-12, abs=0.02e-12)
    assert shifts["fall_b"] == pytest.approx(0.5e-12, abs=0.02e-12)
