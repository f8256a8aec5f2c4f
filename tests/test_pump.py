# ------------------------------------------------------------------------------
# test_pump.py   pump bench measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from hoyda import spice  # noqa: E402


# mismatch
def test_mismatch_known_answer():
    # 21 and 19 uA differ by 2 uA about a mean of 20 uA
    assert pump.mismatch_pct([21.0], [19.0]) == pytest.approx([10.0])
    assert pump.mismatch_pct([19.0], [21.0]) == pytest.approx([10.0])
    assert pump.mismatch_pct([20.0, 30.0], [20.0, 20.0]) == pytest.approx([0.0, 40.0])


def test_mismatch_sign_of_down_current():
    # a down current passed with the sign of the source current is refused
    with pytest.raises(pump.MeasurementError):
        pump.mismatch_pct([20.0], [-20.0])


def test_worst_mismatch_in_both_orders():
    up = [20.0, 22.0, 20.0]
    down = [20.0, 20.0, 19.0]
    expected = 100 * 2 / 21
    assert pump.worst_mismatch(up, down) == pytest.approx(expected)
    assert pump.worst_mismatch(up[::-1], down[::-1]) == pytest.approx(expected)
    assert pump.worst_mismatch(down, up) == pytest.approx(expected)


def test_mismatch_refuses_bad_input():
    with pytest.raises(pump.MeasurementError):
        pump.mismatch_pct([], [])
    with pytest.raises(pump.MeasurementError):
        pump.mismatch_pct([20.0, 20.0], [20.0])
    with pytest.raises(pump.MeasurementError):
        pump.mismatch_pct([20.0, float("nan")], [20.0, 20.0])


# reset width
def test_overlap_known_answer():
    # up from 10 to 32 ps and dn from 12 to 30 ps overlap for 18 ps
    width = pump.overlap([10e-12], [32e-12], [12e-12], [30e-12])
    assert width == pytest.approx(18e-12)
    assert pump.overlap([12e-12], [30e-12], [10e-12], [32e-12]) == pytest.approx(18e-12)


def test_overlap_refuses_bad_input():
    with pytest.raises(pump.MeasurementError):
        pump.overlap([10e-12], [20e-12], [30e-12], [40e-12])
    with pytest.raises(pump.MeasurementError):
        pump.overlap([10e-12, 260e-12], [30e-12], [10e-12], [30e-12])
    with pytest.raises(pump.MeasurementError):
        pump.overlap([], [], [], [])


# log values
def test_values_read_from_log():
    log = "iup_0 = 1.9e-05 from= 1e-08 to= 2e-08\niup_1 = 2.0e-05 from= 2e-08 to= 3e-08\n"
    assert pump.values(log, "iup", 2) == pytest.approx(np.array([19e-6, 20e-6]))


def test_values_missing_or_garbled():
    with pytest.raises(spice.SimulationError):
        pump.values("iup_0 = 1.9e-05\n", "iup", 2)
    with pytest.raises(spice.SimulationError):
        pump.values("iup_0 = failed\n", "iup", 1)


def test_window_points():
    points = pump.window_points(0.7)
    assert len(points) == 7
    assert points[0] == pytest.approx(0.2)
    assert points[3] == pytest.approx(0.35)
    assert points[-1] == pytest.approx(0.5)
    with pytest.raises(pump.MeasurementError):
        pump.window_points(0.7, count=6)


# balance point
def test_balance_known_answer():
    # drift of -0.3 mV a cycle at zero and a slope of 0.06 mV per ps put balance at 5 ps
    delays = [-2e-12, 0.0, 2e-12]
    drifts = [-0.42e-3, -0.30e-3, -0.18e-3]
    assert pump.balance(delays, drifts) == pytest.approx(5e-12)
    assert pump.balance(delays[:2], drifts[:2]) == pytest.approx(5e-12)


def test_balance_refuses_bad_input():
    with pytest.raises(pump.MeasurementError):
        pump.balance([0.0], [0.0])
    with pytest.raises(pump.MeasurementError):
        pump.balance([-2e-12, 2e-12], [0.1e-3, -0.1e-3])
    with pytest.raises(pump.MeasurementError):
        pump.balance([-2e-12, 2e-12], [0.1e-3, float("nan")])


# reference settling
def settling_current(tau, final=19e-6, period=250e-12, stop=10e-9):
    time = np.linspace(0, stop, 20001)
    return time, final * (1 - np.exp(-time / tau))


def test_settle_time_known_answer():
    # cycle k's mean lies (tau / T) (1 - exp(-T / tau)) exp(-k T / tau) below the end: 2.4% for
    # k = 7 and 1.4% for k = 8 with tau = 2 T
    time, current = settling_current(0.5e-9)
    settle = pump.settle_time(time, current, 250e-12, 10e-9)
    assert settle == pytest.approx(2.0e-9, abs=1e-12)
    # twice the time constant takes twice as long
    time, current = settling_current(1.0e-9)
    assert pump.settle_time(time, current, 250e-12, 10e-9) == pytest.approx(4.0e-9, abs=1e-12)


def test_settle_time_of_a_falling_current():
    time, current = settling_current(0.5e-9)
    assert pump.settle_time(time, 2 * 19e-6 - current, 250e-12, 10e-9) == pytest.approx(2.0e-9, abs=1e-12)


def test_settle_time_refuses_bad_input():
    time, current = settling_current(0.5e-9)
    with pytest.raises(pump.MeasurementError):
        pump.settle_time(time, current, 250e-12, 12e-9)
    with pytest.raises(pump.MeasurementError):
        pump.settle_time(time, np.zeros_like(time), 250e-12, 10e-9)
    with pytest.raises(pump.MeasurementError):
        pump.settle_time(time[:-1], current, 250e-12, 10e-9)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(pump.MeasurementError):
        pump.settle_time(time, bad, 250e-12, 10e-9)
    # still moving at the end of the window
    time, current = settling_current(5e-9)
    with pytest.raises(pump.MeasurementError):
        pump.settle_time(time, current, 250e-12, 10e-9)
